# Starter kick pulled the gate below vss

At the start of track the starter pulls pass_gate from top to vss within about 0.1 ns. Through the gate capacitance of xtie and xpass this pulled the gate, the bottom plate and the well down by up to 60 mV, because the discharge path had already been released by the same clock edge. Devices with vdd on their gate (xdis_cas, xsense) then saw more than vdd between gate and drain.

The discharge path now stays on for two dlygate4sd3 delays after track begins (discharge_on), release and strobe follow the same delayed phase, and the bottom-plate clamp follows gate_low rather than the clock. The starter device xstart_on was reduced to minimum size so that its own gate edge kicks start_stack less. The gate now dips by about 20 mV at the start of track at every corner, against 60 mV before.
