# Cascode gates on vdd failed the pair limit at ff

The gates of xdis_cas, xsense and xstart_cas were on vdd, and the charger's drain and gate on awake, which is vdd while the macro is enabled. Each of these devices has a terminal on a node that is briefly pulled below vss: start_stack and pass_gate by the starter's channel charge at wake, the gate, gate_sense and discharge by the starter's kick at the start of track, and the bottom plate by the gate current that it returns through xbottom_off. The dips are 14 to 38 mV at ff, and with vdd at 1.89 V any dip at all puts more than 1.89 V across the device, so max_pair_v read 1.928 V.

The three cascode gates now sit on cascode_gate, which a long pfet and two diode-connected nfets hold 55 mV (ss) to 135 mV (ff) below vdd. The bias draws 0.16 to 0.5 uA, also in sleep, because the wake dip on start_stack comes before any enable-gated bias could settle. A 0.2 pF capacitor to vdd keeps the kicks through the cascodes' gate capacitance off the bias. The lower gate also lowers start_stack in track by the same amount, which helps the hold-edge junction of xstart_cas.

The charger cannot use this bias, because it draws about 0.5 pC from its supply in each hold phase. It is fed from awake through xcharge_feed (about 2 kohm), and a diode bleeder of 1.3 to 4.8 uA, off in sleep, holds charge_supply 20 to 45 mV below vdd (ss to ff), which covers the 14 mV dip of the bottom plate at ff. The feed slows the refill of the top plate, so the charger was widened from 4 to 6 um to keep the boost, and the on-resistance at ss rose by about 2%.

A pull-down on awake switched on at the start of track was tried first. The rising edge of its own gate lifted awake by 45 mV at the moment the bottom plate dipped, so the pair rose to 1.98 V, and it was removed.
