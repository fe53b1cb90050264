* ostmix_load: tuned collector load, common-mode trap and output coupling
.subckt ostmix_load vcc gnd out_p out_n rf_p rf_n

* coils, 41 pH resonates out_p and out_n with the trap capacitors at 60 GHz
xlp vcc out_p gnd ostmix_coil l=41p q=10 f0=60e9
xln vcc out_n gnd ostmix_coil l=41p q=10 f0=60e9

* common-mode trap, series resonant at 2fLO
* The I-quad emitters follow the full-wave LO, so their capacitance draws a large common-mode
* 59 GHz current that the tanks would turn into 0.3 V of collector swing. Differential signals
* see 50 fF to the virtual ground at cm.
xct_p out_p cm cap_cmim w=5.77u l=5.77u
xct_n out_n cm cap_cmim w=5.77u l=5.77u
xlcm cm gnd gnd ostmix_coil l=73p q=10 f0=59e9

* output coupling, 1 pF (2.7 ohm at 60 GHz)
xcout_p out_p rf_p cap_cmim w=25.8u l=25.8u
xcout_n out_n rf_n cap_cmim w=25.8u l=25.8u

* wire estimate
cw_cm cm gnd 3f
cw_rf_p rf_p gnd 5f
cw_rf_n rf_n gnd 5f
.ends ostmix_load
