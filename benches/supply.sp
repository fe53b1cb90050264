* ostmix bench supply: 1 nH bond wire and pad to vcc, and the 100 uA reference current
* The bond wire is 1 mm of 25 um gold, 0.12 ohm at 1 GHz, and the pad is 80 um square.
.param lbond=1n
vsup vsup 0 {vdd}
rsup vsup vboard 0.1
lbond vboard vbond {lbond}
rbond vbond vcc 0.12
cpad vcc 0 60f
iiref vsup iref dc 100u
riref vsup iref 1meg
