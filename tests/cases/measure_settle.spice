settle known exponential recovery after each dac kick
.param kick=1.2 tau_fall=5n tau_rise=8n tail=0 tau_tail=40n history_low=0.1m history_high=-0.2m out_low=0.05m out_high=0.4m
.param edge_fall=300.05n edge_rise=500.05n

* array at 1.5 V kicked to a 0.3 V sample, then at 0.3 V kicked to 1.5 V, each with
* a slow undershoot of size tail, then two 0.9 V samples after 0.3 V and after 1.5 V
bdac dac 0 v = time < edge_fall ? 1.5 :
+ time < 400n ? 1.5 - kick*(1 - exp(-(time - edge_fall)/tau_fall)) - tail*exp(-(time - edge_fall)/tau_tail) :
+ time < edge_rise ? 0.3 :
+ time < 600n ? 0.3 + kick*(1 - exp(-(time - edge_rise)/tau_rise)) + tail*exp(-(time - edge_rise)/tau_tail) :
+ time < 700.05n ? 0.3 :
+ time < 800n ? 0.9 + history_low - 0.6*exp(-(time - 700.05n)/5n) :
+ time < 900.05n ? 1.5 :
+ 0.9 + history_high + 0.6*exp(-(time - 900.05n)/5n)
rdac dac 0 1meg

* buffer output, settled ahead of the array
bout vout 0 v = time < 700.05n ? 0.9 :
+ time < 900.05n ? 0.9 + out_low :
+ 0.9 + out_high
rout vout 0 1meg
.end
