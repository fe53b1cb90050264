* ostmix_enable: power-down switches for the reference mirror and the ladder
.subckt ostmix_enable vcc gnd en nbias gnd_sw bif

* en inverter, its only load the pull-down gate
xmen_p en_b en vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmen_n en_b en gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* mirror pull-down, 20u/0.45u
* In standby it sinks the whole 100 uA reference, and its 70 ohm holds nbias near 7 mV, so
* that the sinks (5 mm of width in all) stay in weak inversion. Two 10 um fingers, one inner
* drain 0.38 um wide, two outer sources 0.34 um wide.
xmpd nbias en_b gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* ladder ground switch, 1000u/0.45u
* About 1.4 ohm at 3.0 to 3.6 V of gate (1.2 ohm slow_cold, 1.5 ohm fast_hot), so the ladder's
* ground end sits 2.2 mV above gnd at tt. Fifty fingers of 20 um: 25 inner drains 0.38 um wide,
* 24 inner sources 0.38 um wide and two outer sources 0.34 um wide.
xmsw gnd_sw en gnd gnd sg13_hv_nmos w=1000u l=0.45u ng=50 ad=190p as=196p pd=1019u ps=1059.6u

* IF tap pull-up, 100u/1u
* When en falls, the Q tap reaches vcc within a few ns, but the IF tap would follow through its
* 40 pF of IF coupling for half a microsecond. The IF-pair collectors rise with the Q tap while
* the emitters wait for the IF tap, which gave 1.70 V of Vce at fast_hot and 3.6 V. A few tens of
* ohms lifts the tap within a few ns. While en is high its gate sits a bond-wire drop above its
* source, so at 0.45 um it still leaked into the tap at fast_hot; 1 um keeps it off.
* Ten fingers of 10 um: five inner drains, four inner and two outer sources.
xmpre bif en vcc vcc sg13_hv_pmos w=100u l=1u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
.ends ostmix_enable
