# Noise bench counted the sampled noise twice

The noise bench took the whole track-mode .noise total at the array and added the kT/C of the hold and array capacitors on top. At tt and 0.9 V the .noise total (251.7 uV) already held 34.5 uV from the sampling switch and 56.6 uV from the array switch, so the sampled noise was counted twice. The bench also ran at 0.9 V alone, where the N pair is off.

Cause. A .noise run in track sees the switches as resistors, and their noise at the array is the same noise that kT/C stands for once the switches open.

Fix. The bench runs .noise at 0.3, 0.9 and 1.5 V with a summary count, so ngspice lists each element's integrated noise, and model/noise.py keeps only the elements of the buffer and the bias. The held figure is that share added in power to the kT/C of the 2 pF and 1 pF capacitors, at the worst level. The model's noise deck is split the same way, keeping its own buffer and bias instances. In a `signoff sim signoff/isahold.toml noise` run on the drawn core (extracted, bias schematic) before any noise redesign, the held noise was 307.5 / 275.1 / 355.7 uV at tt / ss / ff, worst at 0.3 V at every corner, where the buffer's share at tt is 297 uV against 243 uV at 0.9 V and 229 uV at 1.5 V. The earlier single figure (264 uV at tt) was low, not high, because 0.9 V is not the worst level.
