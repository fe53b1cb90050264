* ostmix_load: tuned collector load, common-mode trap and output coupling
.subckt ostmix_load vcc gnd out_p out_n rf_p rf_n

* coils, 24 pH puts the peak of the output transimpedance near 60 GHz with the extracted core,
* whose wiring adds 85 fF on each of out_p and out_n
xlp vcc out_p gnd ostmix_coil l=24p q=10 f0=60e9
xln vcc out_n gnd ostmix_coil l=24p q=10 f0=60e9

* common-mode trap, series resonant at 2fLO
* The I-quad emitters follow the full-wave LO, so their capacitance draws a large common-mode
* 59 GHz current that the tanks would turn into 0.3 V of collector swing. Differential signals
* see 50 fF to the virtual ground at cm.
xct_p out_p cm cap_cmim w=5.77u l=5.77u
xct_n out_n cm cap_cmim w=5.77u l=5.77u
xlcm cm gnd gnd ostmix_coil l=73p q=10 f0=59e9

* supply decoupling at the coils
* Each of the three decoupling sites (here and at each LO buffer) damps the 1 nH bond wire
* against all 22.5 pF with 20 ohm, three times the wire's 6.7 ohm, so the supply peaks
* near 11 ohm at 1.2 GHz. The 1 pF beside it holds vcc down at 60 GHz.
xcdec vcc dec cap_cmim w=70.7u l=70.7u
xrdec dec gnd gnd rppd w=10u l=0.5u
xchf vcc gnd cap_cmim w=25.8u l=25.8u

* output coupling, 1 pF (2.7 ohm at 60 GHz)
xcout_p out_p rf_p cap_cmim w=25.8u l=25.8u
xcout_n out_n rf_n cap_cmim w=25.8u l=25.8u

* wire estimate
cw_out_p out_p gnd 25f
cw_out_n out_n gnd 25f
cw_cm cm gnd 3f
cw_rf_p rf_p gnd 5f
cw_rf_n rf_n gnd 5f

* bottom plates of the output coupling, from the kit's cap_rfcmim oxide term at this size
cbp_rf_p rf_p gnd 10f
cbp_rf_n rf_n gnd 10f

* differential shunt across the outputs
* The 2fLO leakage scales with the differential load just as the gain does, and the IF pair has
* gain to spare, so the shunt trades some of both. It carries no DC. It stays the last device
* of the cell, so that the kit's mismatch draws of every other device do not move with it.
xrsh out_p out_n gnd rppd w=2u l=0.96u
.ends ostmix_load
