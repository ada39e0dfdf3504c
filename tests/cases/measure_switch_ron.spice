switch_ron known resistance from vin to hold in each track
.param rlow=250 rmid=250 rhigh=250

vinput source 0 pwl(0 1.6 155n 1.6 155.1n 0.2 355n 0.2 355.1n 0.9 555n 0.9 555.1n 1.6)
rsource source vin 200

* switch as a resistor with its own value at each input level
bswitch vin hold i = v(vin, hold) / (time < 355n ? {rlow} : (time < 555n ? {rmid} : {rhigh}))
chold hold 0 2p

iload hold 0 pwl(0 0 255n 0 256n 100u 295n 100u 296n 0 455n 0 456n 100u 495n 100u 496n 0
+ 655n 0 656n 100u 695n 100u 696n 0)
.end
