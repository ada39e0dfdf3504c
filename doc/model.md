# Behavioural model

The behavioural model in model/ describes the macro from the hold edge to the settled array, and the sampled tone, with a few equations whose parameters are fitted to block runs at the same corner. It is run as the command bench `model` of signoff/isahold.toml (`build/venv/bin/python -m model.bench`), once at each corner. The bench simulates its blocks through signoff's header and netlist, so the sampling switch, the hold capacitor and the buffer are the extracted layouts and the bias is its schematic, exactly as in the other benches.

## Equations

The held output after a hold edge at t = 0 is the sum of five parts (model/isahold_model.py, `hold_edge`).

| part | equation | parameters |
|---|---|---|
| static value | vout = v + e(v) with v = vin + pedestal(vin) | pedestal at five levels, the buffer's static error e (output minus input) every 20 mV over 0.2 to 1.6 V |
| array kick | the array error e falls at de/dt = -e/tau_a, at most at the slew rate; the output error o follows do/dt = -o/tau_u + c de/dt with tau_u = 1/(2 pi fu) | slew rate, switch pole tau_a and coupling c in each direction, fu at three levels |
| hold node relaxation | a exp(-(t - ts)/tau_h) after the strobe at ts | a and tau_h at five levels, strobe delay |
| input moving in hold | k dvin, with the output lagging by d exp(-t/tau_d) | feedthrough k, lag d and tau_d at five levels |
| buffer recovery | r dcm exp(-(t - ts)/tau_r), after the input moved by dcm during the track phase before | r and tau_r in each direction |

The array kick is the two-pole linear settling of the specification. The switch pole and the closed-loop pole of the buffer are in series, and the slew limit of the output stage applies first. The settling time is the last time that the error leaves a 0.5 mV band around its value 99.5 ns after the edge, as the settle bench measures it.

Tracking is a single pole with a level-dependent time constant, (200 ohm + Ron(v)) C(v), where Ron and C are the switch's on-resistance and the hold node's capacitance at the node voltage. The switch opens a time (the aperture) after the clock edge that depends on the level and on whether the input rises or falls, so a moving input is sampled at vin(t + ta(v, sign of dvin/dt)). The held tone takes the node voltage at each hold edge, adds the input's slope times the aperture, the pedestal, the feedthrough of the input's move over the hold phase and the buffer's static error, and its SFDR is read from an FFT of coherently sampled values. The bench also reads the same tone with the static error held at its mean (`sfdr_sampling_db`) and with the apertures set to zero (`sfdr_fixed_instant_db`), which tells the sampling network's share of the spurs from the buffer's.

Held noise is the kT/C of the 2 pF hold and 1 pF array capacitors at the corner temperature with the buffer's and bias's share of a .noise run added in power, at the worst of 0.3, 0.9 and 1.5 V. The array switch's share of that run is left out, because the array's kT/C already stands for it (Noise bench counted the sampled noise twice). ngspice has no periodic noise analysis, so this is an estimate. Supply coupling is the transfer from vdd to the array in hold, at 10 MHz, times 50 mVpp.

## Block runs

| deck (model/decks/) | circuit | parameters |
|---|---|---|
| track | core and array, the array following the input, five levels, a 10 mV step in each track and a move of the input 50 ns into each hold, then the five levels passed by a rising and then by a falling 5 mV/ns ramp at the hold edge | pedestal, Ron and C (area time constant and charge of the step), strobe delay, relaxation, feedthrough and lag, and the rising and falling apertures from the ramps against the still levels |
| static | the static bench itself, a dc sweep of the buffer in unity gain | the buffer's static error against level |
| kick | buffer, bias and hold capacitor behind a kit transmission gate, input moved 100 ns before the array switch closes 1.2 V away, with and without the kick | slew rate, switch pole and coupling from the difference of the two runs, recovery from the run without the kick |
| loop | buffer with the array switch closed, Tian probe at 0.3, 0.9 and 1.5 V | fu, phase margin and loop gain |
| noise | buffer from a stiff source at 0.3, 0.9 and 1.5 V, array switch closed | the buffer's and bias's share of the output noise, split by element in model/noise.py |
| supply | core in hold at 0.9 V, clock low | supply transfer at 10 MHz |
| settle | the settle bench itself | the transistors' settling time |
| tone (tt only) | core and array, 15 cycles in 32 samples, full scale | the transistors' SFDR |

The kick run drives the hold node through a kit transmission gate so that the buffer has the same history as in the macro (its input moved at the start of the track phase). The gate's own pedestal is common to both runs and drops out of the kick.

## Figures

The bench prints, at each corner, `model_settle_ns` and `transistor_settle_ns` and their difference `settle_error_pct` (the model_agreement row, at most 10%), `sfdr_db` for 31 cycles in 64 samples on the model (the stretch row), the same tone with the buffer's static error held flat (`sfdr_sampling_db`) and with the sampling instant held fixed (`sfdr_fixed_instant_db`), and at tt `transistor_sfdr_db` for the short transistor tone beside `model_short_sfdr_db` for the same tone on the model and their difference `tone_gap_db` (the project rows transistor_tone and tone_model_gap). It also prints the fitted figures that the datasheet quotes: fu at 0.9 V, loop gain, slew rates, the largest on-resistance, the aperture's spread over the levels and both directions, pedestal and held error at 0.3, 0.9 and 1.5 V, held noise and held ripple.

These figures come from the model bench in the `signoff run signoff/isahold.toml` of one `.ci/run` of a clean clone, with the drawn blocks extracted and the bias from its schematic.

| figure | tt | ss | ff |
|---|---|---|---|
| model settling (ns) | 56.5 | 40.2 | 35.8 |
| transistors' settling (ns) | 58.9 | 42.5 | 35.2 |
| settle_error_pct (%, at most 10) | 4.0 | 5.3 | 1.8 |
| fu at 0.9 V (MHz) | 27.4 | 21.5 | 35.6 |
| loop gain at 1 kHz (dB) | 80.0 | 77.2 | 63.3 |
| slew rate of the array, up and down (V/us) | 487, 473 | 327, 319 | 672, 660 |
| largest on-resistance (ohm) | 184 | 281 | 203 |
| aperture's spread over the levels, rising and falling (ps) | 750 | 1172 | 983 |
| pedestal at 0.3 / 0.9 / 1.5 V (mV) | 0.60 / -1.88 / -2.23 | 2.32 / -0.26 / -0.34 | -2.38 / -3.21 / -3.22 |
| held error at 0.3 / 0.9 / 1.5 V (mV) | 0.92 / -1.51 / 0.15 | 2.74 / 0.54 / 2.45 | -1.32 / -2.44 / 0.39 |
| held noise, estimate (uV rms) | 307 | 275 | 355 |
| held ripple for 50 mVpp at 10 MHz (mVpp) | 1.32 | 2.04 | 1.25 |
| SFDR, 31 cycles in 64 samples (dB) | 48.8 | 49.1 | 46.6 |
| the same, static error held flat (dB) | 49.1 | 49.3 | 47.3 |
| the same, sampling instant held fixed (dB) | 57.2 | 56.6 | 53.7 |

At tt the transistors' tone of 15 cycles in 32 samples gives 49.2 dB SFDR and the model 49.1 dB for the same tone, 0.16 dB apart. The sampling instant sets the SFDR at every corner, and the buffer's static error the figure that would remain without it. The held error includes the buffer's static error against level. The model's held ripple is the supply transfer in hold at a single frequency, and it lies below the psr bench's 2.93 / 3.37 / 3.61 mVpp, which also holds the ripple's effect on the clock buffer and the hold edge. The model's noise is the noise bench's estimate at its worst level from a smaller circuit, within 1 uV of the noise bench's 307 / 275 / 356 uV.

## Known limits

The model keeps the parts that set the settling time at 0.5 mV, which are the slow parts after the kick (the hold node's relaxation, the input's feedthrough and the buffer's recovery), rather than the kick itself, which is over within about 25 ns. Each of these is fitted at five levels and interpolated, so a sample between the levels is an interpolation, not a simulation. The aperture is measured at one slope (5 mV/ns, about half the near-Nyquist tone's largest) in each direction and taken as linear in the slope. The static error is that of the buffer alone in a dc sweep, so the model's tone holds the buffer's bend where the pairs hand over but not its dynamic error in track. The attempts that led to this form are in doc/notes/model-settling-attempts.md and doc/notes/model-tone-aperture.md.
