* ostmix leakage: 2fLO output at 59 GHz with the IF source at rest, LO 0 dBm unless plo_dbm is set
.include harness.sp
.option method=gear reltol=1e-4
.param ifon=0
.csparam lo_dbm={plo_dbm} lo_hz={flo}
.save v(rf_p) v(rf_n)

.control
set wr_singlescale
set wr_vecnames
tran 0.5p 8n 0 0.5p
wrdata rf_0.txt v(rf_p) v(rf_n)

* the settling floor is 1% of the amplitude of the lo_leakage limit, -35 dBm
echo "period 2e-9" > stimulus.txt
echo "f_if 1e9" >> stimulus.txt
echo "f_lo $&lo_hz" >> stimulus.txt
echo "load_ohm 100" >> stimulus.txt
echo "floor_dbm -35" >> stimulus.txt
.endc
