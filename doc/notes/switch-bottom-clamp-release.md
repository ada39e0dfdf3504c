# Delayed bottom clamp let the plate go at the start of track

To slow the end of the hold edge, the strong clamps on the gate and the bottom plate were first delayed by a dlygate4sd3 on release. At the start of track, release falls two delay cells after the clock edge, before the gate has risen, so the delayed release also dropped bottom_low early. The bottom plate then floated while the gate drew its charge from the boost capacitor, and the bottom-to-pass_gate junction reached 0.55 V at ff.

The clamps now use gate_low and its delayed copy gate_low_late. bottom_low rises one delay after gate_low at the hold edge and still falls together with gate_low when the gate rises, as before. The strong gate clamp (settled) is release and gate_low_late, so it falls with release at the start of track.
