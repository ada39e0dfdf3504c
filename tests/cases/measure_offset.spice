offset known held errors and pedestals
.param off_low=2m off_mid=-3m off_high=5m
.param ped_low=-1m ped_mid=-2.5m ped_high=-4m
.param through=0.2m droop=0

* hold node tracks each sample and steps by its pedestal at the hold edge, and the last held
* sample droops from its pedestal on and moves by the feedthrough of the input's step
.subckt core
bhold hold 0 v = v(held) + {droop}*max(time - 700.5e-9, 0)
vheld held 0 pwl(0 0.3 100.05n 0.3 100.5n {0.3+ped_low} 200n {0.3+ped_low}
+ 205n 0.9 300.05n 0.9 300.5n {0.9+ped_mid} 400n {0.9+ped_mid}
+ 405n 1.5 500.05n 1.5 500.5n {1.5+ped_high} 600n {1.5+ped_high}
+ 605n 0.3 700.05n 0.3 700.5n {0.3+ped_low} 730n {0.3+ped_low} 731n {0.3+ped_low+through} 800n {0.3+ped_low+through})
rhold hold 0 1meg
rheld held 0 1meg
.ends core
xdut core

* array takes each held value, and the sample before while tracking
vdac dac 0 pwl(0 1.5 100.05n 1.5 110n {0.3+off_low} 200n {0.3+off_low}
+ 205n 0.3 300.05n 0.3 310n {0.9+off_mid} 400n {0.9+off_mid}
+ 405n 0.9 500.05n 0.9 510n {1.5+off_high} 600n {1.5+off_high} 605n 1.5 800n 1.5)
rdac dac 0 1meg
.end
