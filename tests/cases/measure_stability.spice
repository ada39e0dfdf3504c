stability known two-pole loops against common mode
.param low=-0.4 high=0 open=1.2 slope=0.5 gain_mid=10
.param buffer_p2=120meg gm_p2=20meg mirror_pole=200meg flat_at=-1
.param bias_gain=0.5 bias_pole=5meg bias_q=0.3

* common mode and dac switch, the sources that the bench alters
vin src 0 0.9
vstrobe strobe_src 0 1.8

* buffer loop, 60 dB with its first pole at 40 kHz and a second pole that moves with common
* mode and with the dac switch; the second stage's conductances scale that pole at a fixed capacitance
.subckt input_model
rmirror mirror 0 1k
cmirror mirror 0 {1/(6.28318530718*1k*mirror_pole)}
.ends input_model
.subckt buffer_model inn out cm strobe
xinput input_model
bscale scale 0 v = (1 + low*max(0.9 - v(cm), 0)/0.7 + high*max(v(cm) - 0.9, 0)/0.7)*(v(strobe)/1.8 + open*(1 - v(strobe)/1.8))
g1 x 0 inn 0 1m
r1 x 0 1meg
c1 x 0 3.97887p
b2 0 out i = 1m*v(scale)*v(x)
bload out 0 i = 1m*v(scale)*v(out)
c2 out 0 {1/(6.28318530718*1k*buffer_p2)}
.ends buffer_model
xbuf inn out src strobe_src buffer_model
vprobe out inn dc 0 ac 1
iprobe 0 inn dc 0 ac 0
imirror 0 xbuf.xinput.mirror dc 0 ac 0

* n-tail share, 0.1 of ib at 0.8 V rising to all of it at 1.25 V
vsn sn 0 0.4
bsn sn 0 i = 10u*min(max((v(src) - 0.75)/0.5, 1e-4), 1)
vsp sp 0 0.9
isp 0 sp dc 10u

* gm loop, poles at 1 MHz and gm_p2, gain gain_mid at 1.2 V tilted by slope,
* and flat to beyond the sweep at flat_at
bgain gain 0 v = gain_mid*(1 + slope*(v(src) - 1.2)/0.4)
bflat flat 0 v = abs(v(src) - flat_at) < 0.01 ? 1e6 : 1
bg1 y 0 i = 1m*v(flat)*v(gain)*v(ntail2)
bl1 y 0 i = 1m*v(flat)*v(y)
cg1 y 0 {1/(6.28318530718*1meg*1k)}
bg2 0 gmctl2 i = 1m*v(flat)*v(y)
bl2 gmctl2 0 i = 1m*v(flat)*v(gmctl2)
cg2 gmctl2 0 {1/(6.28318530718*1k*gm_p2)}
vgprobe gmctl2 ntail2 dc 0 ac 1
igprobe 0 ntail2 dc 0 ac 0

* bias loop, positive feedback: two inverting stages of a second-order low pass
* whose dc gain is bias_gain and whose peak rises above it as bias_q passes 0.707
gb1 z 0 nbias_loop 0 1m
rb1 z 0 1k
lb1 z zl {1k*bias_q/(6.28318530718*bias_pole)}
cb1 zl 0 {1/(6.28318530718*bias_pole*1k*bias_q)}
gb2 0 nbias zl 0 {-bias_gain*1m}
rb2 nbias 0 1k
vbprobe nbias nbias_loop dc 0 ac 0
ibprobe 0 nbias_loop dc 0 ac 0
.end
