aperture known sampling instants against a clock that reaches the macro late
.param rise_0p2=1.2n rise_0p55=1.1n rise_0p9=1.05n rise_1p25=1.0n rise_1p6=0.95n
.param fall_0p2=1.25n fall_0p55=1.15n fall_0p9=1.1n fall_1p25=1.02n fall_1p6=0.9n
.param ped_0p2=-1m ped_0p55=-1.5m ped_0p9=-2m ped_1p25=-2.5m ped_1p6=-3m
.param skew=0.2n

* each ramp is held at its level plus the slope times its instant after the clock, the still levels at their pedestal
.subckt core source
bhold hold 0 v = time < 503.05n ? v(source) : time < 595.05n ? {0.2 + 5e6*(skew + rise_0p2) + ped_0p2} :
+ time < 703.05n ? v(source) : time < 795.05n ? {0.2 + -5e6*(skew + fall_0p2) + ped_0p2} :
+ time < 903.05n ? v(source) : time < 995.05n ? {0.2 + ped_0p2} :
+ time < 1103.05n ? v(source) : time < 1195.05n ? {0.55 + 5e6*(skew + rise_0p55) + ped_0p55} :
+ time < 1303.05n ? v(source) : time < 1395.05n ? {0.55 + -5e6*(skew + fall_0p55) + ped_0p55} :
+ time < 1503.05n ? v(source) : time < 1595.05n ? {0.55 + ped_0p55} :
+ time < 1703.05n ? v(source) : time < 1795.05n ? {0.9 + 5e6*(skew + rise_0p9) + ped_0p9} :
+ time < 1903.05n ? v(source) : time < 1995.05n ? {0.9 + -5e6*(skew + fall_0p9) + ped_0p9} :
+ time < 2103.05n ? v(source) : time < 2195.05n ? {0.9 + ped_0p9} :
+ time < 2303.05n ? v(source) : time < 2395.05n ? {1.25 + 5e6*(skew + rise_1p25) + ped_1p25} :
+ time < 2503.05n ? v(source) : time < 2595.05n ? {1.25 + -5e6*(skew + fall_1p25) + ped_1p25} :
+ time < 2703.05n ? v(source) : time < 2795.05n ? {1.25 + ped_1p25} :
+ time < 2903.05n ? v(source) : time < 2995.05n ? {1.6 + 5e6*(skew + rise_1p6) + ped_1p6} :
+ time < 3103.05n ? v(source) : time < 3195.05n ? {1.6 + -5e6*(skew + fall_1p6) + ped_1p6} :
+ time < 3303.05n ? v(source) : time < 3395.05n ? {1.6 + ped_1p6} :
+ v(source)
rhold hold 0 1meg
.ends core
xdut vsource core

* the bench's source, and a clock whose falling edge crosses half the supply skew after the nominal edge
vramp vsource 0 pwl(0 0.9 392.05n 0.9 392.15n 0.15 490.05n 0.15 504.05n 0.22 592.05n 0.22 592.15n 0.25
+ 690.05n 0.25 704.05n 0.18 792.05n 0.18 792.15n 0.2 992.05n 0.2 992.15n 0.5 1090.05n 0.5 1104.05n 0.57
+ 1192.05n 0.57 1192.15n 0.6 1290.05n 0.6 1304.05n 0.53 1392.05n 0.53 1392.15n 0.55 1592.05n 0.55
+ 1592.15n 0.85 1690.05n 0.85 1704.05n 0.92 1792.05n 0.92 1792.15n 0.95 1890.05n 0.95 1904.05n 0.88
+ 1992.05n 0.88 1992.15n 0.9 2192.05n 0.9 2192.15n 1.2 2290.05n 1.2 2304.05n 1.27 2392.05n 1.27
+ 2392.15n 1.3 2490.05n 1.3 2504.05n 1.23 2592.05n 1.23 2592.15n 1.25 2792.05n 1.25 2792.15n 1.55
+ 2890.05n 1.55 2904.05n 1.62 2992.05n 1.62 2992.15n 1.65 3090.05n 1.65 3104.05n 1.58 3192.05n 1.58
+ 3192.15n 1.6 3392.05n 1.6)
rramp vsource 0 1meg
vclk clk_buf 0 pulse(0 1.8 {skew} 100p 100p 99.9n 200n)
vdda vdda 0 1.8
.end
