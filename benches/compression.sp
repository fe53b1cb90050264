* ostmix compression: 60 GHz USB gain at IF -30 dBm, then at IF -20 dBm
.include harness.sp
.option method=gear reltol=1e-4
.csparam lo_hz={flo}
.csparam lo_dbm={plo_dbm}
.save v(rf_p) v(rf_n)

.control
set wr_singlescale
set wr_vecnames
echo "period 2e-9" > stimulus.txt
echo "f_if 1e9" >> stimulus.txt
echo "f_lo $&lo_hz" >> stimulus.txt
echo "load_ohm 100" >> stimulus.txt

alterparam pif_dbm=-30
reset
tran 0.5p 8n 0 0.5p
wrdata rf_0.txt v(rf_p) v(rf_n)
echo "if_dbm_0 $&pif_level" >> stimulus.txt

alterparam pif_dbm=-20
reset
tran 0.5p 8n 0 0.5p
wrdata rf_1.txt v(rf_p) v(rf_n)
echo "if_dbm_1 $&pif_level" >> stimulus.txt
.endc
