* ostmix_load: tuned collector load and output coupling
.subckt ostmix_load vcc gnd out_p out_n rf_p rf_n

* coils, 85 pH resonates out_p and out_n at 60 GHz (AC of the loaded core)
xlp vcc out_p gnd ostmix_coil l=85p q=10 f0=60e9
xln vcc out_n gnd ostmix_coil l=85p q=10 f0=60e9

* output coupling, 1 pF (2.7 ohm at 60 GHz)
xcout_p out_p rf_p cap_cmim w=25.8u l=25.8u
xcout_n out_n rf_n cap_cmim w=25.8u l=25.8u

* wire estimate
cw_rf_p rf_p gnd 5f
cw_rf_n rf_n gnd 5f
.ends ostmix_load
