hold_cap known capacitor at the hold node
.param chold=2p rsource=200 rleak=1e12

vsource source 0 dc 0.9 ac 1
rsource source feed {rsource}
vsense feed hold dc 0
chold hold 0 {chold}
rleak hold 0 {rleak}
.end
