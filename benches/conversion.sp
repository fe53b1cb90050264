* ostmix conversion: IF -30 dBm at 1 GHz, LO 0 dBm at 29.5 GHz, 60 GHz USB gain and supply power
.include harness.sp
.option method=gear reltol=1e-4
.save v(rf_p) v(rf_n) i(vsup) v(vsup) v(xdut.ilo_p) v(xdut.ilo_n) v(xdut.qlo_p) v(xdut.qlo_n)

.control
set wr_singlescale
set wr_vecnames
tran 0.5p 8n 0 0.5p
wrdata rf_0.txt v(rf_p) v(rf_n)

* supply power over the two measured periods
meas tran isup avg i(vsup) from=4n to=8n
meas tran vsupply avg v(vsup) from=4n to=8n
let supply_mw = -isup*vsupply*1000
print supply_mw

* quad drive, peak differential over the last period
let drive_i = v(xdut.ilo_p) - v(xdut.ilo_n)
let drive_q = v(xdut.qlo_p) - v(xdut.qlo_n)
meas tran swing_i pp drive_i from=6n to=8n
meas tran swing_q pp drive_q from=6n to=8n
let swing_i_mv = swing_i*500
let swing_q_mv = swing_q*500
print swing_i_mv swing_q_mv

echo "period 2e-9" > stimulus.txt
echo "f_if 1e9" >> stimulus.txt
echo "f_lo 29.5e9" >> stimulus.txt
echo "load_ohm 100" >> stimulus.txt
echo "if_dbm_0 $&pif_level" >> stimulus.txt
.endc
