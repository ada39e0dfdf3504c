# Kit well diode stalls the transient

The first switch netlist modelled each isolated p-well with sky130_fd_pr__model__parasitic__diode_pw2dn to the deep n-well on vdd and sky130_fd_pr__model__parasitic__diode_ps2dn to the substrate, with area and perimeter in um. Every transient stopped with "timestep too small" within the first 100 ns, and a single pw2dn driven through 10 kohm from a 1 ns ramp failed the same way. The model gives a series resistance of 900e-12 ohm, scaled by the area, so the internal node is almost shorted to the ideal supply. Removing only rs made the single-diode run pass, and a 100 ohm resistor between the cathode and the supply did as well, but the project cannot edit the kit or rely on every deck adding such a resistor.

The wells are now carried as estimated cap_mim_m3_1 capacitance from each well to vdd, sized from the pw2dn area and sidewall capacitance at the estimated well size (about 35 fF for the switch well). The stress bench reports any forward bias of a well from the node voltages, but no diode current flows in the schematic. Once the switch is drawn the extracted junctions replace these estimates.
