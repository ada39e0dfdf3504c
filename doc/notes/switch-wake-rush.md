# Charger rush at wake lifted the bottom plate

With the charger's drain on vdd, the first hold phase after wake started with top near vss and the lvt charger fully on. Its current of several mA charged the 1 pF boost capacitor in about 0.1 ns and lifted the bottom plate by 0.35 V through the capacitor, which forward-biased the gate and pass_gate diffusions in the bottom-plate well at ff.

The charger's drain and gate are now both fed from awake, the output of a kit inv_1, through the pfet xcharge_feed. The inverter and the feed limit the rush, and xbottom_off was widened to W = 8 um, so the bottom plate now rises by under 20 mV at wake. In sleep the same connection leaves the charger off with its drain at vss, so it leaks top down rather than towards vdd, and the vdd-to-gate pair of the charger no longer exists.
