# Cascode gate noise reached the held output

The noise bench estimated 336 uV held at tt against the 200 uV stretch row, with 327 uV from the buffer and the sampling network. Splitting the .noise result by device showed that the four devices that set the cascode gate lines (xcb1 to xcb4) gave about 175 uV of it, more than the fold sources. The cascodes follow their gate voltage at cp and cn, where the fold sources and the mirror present a high impedance, and the Miller capacitors carry that voltage to out. Only the output branch has Miller capacitors, so the two sides do not cancel.

Each gate line now has 1 pF of cap_mim_m3_1 to its own rail (ncas to vss, pcas to vdd), which puts the corner of each diode's noise at a few MHz. Together with the lower gm of the fold sources and the larger Miller capacitors of the offset work, the estimate fell to 240 uV held (227 uV from the buffer and the sampling network). The fold sources (about 160 uV) and the top mirror (about 90 uV) are now the largest terms, and the row stays unmet.
