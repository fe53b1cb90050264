* ostmix conversion: IF -30 dBm at 1 GHz, LO 0 dBm at 29.5 GHz, 60 GHz USB gain and supply power
.include harness.sp
.option method=gear reltol=1e-4
.csparam lo_dbm={plo_dbm}
.save v(rf_p) v(rf_n) i(vsup) v(vsup) v(xdut.ilo_p) v(xdut.ilo_n) v(xdut.qlo_p) v(xdut.qlo_n)
.save v(xdut.ifb_p) v(xdut.ifb_n) v(xdut.fol) v(xdut.xbufi.e_p) v(xdut.xbufq.e_p)
* IF pair collector currents
.save @q.xdut.xcore.xqif_p1.qnpn13g2[ic] @q.xdut.xcore.xqif_p2.qnpn13g2[ic] @q.xdut.xcore.xqif_p3.qnpn13g2[ic] @q.xdut.xcore.xqif_p4.qnpn13g2[ic] @q.xdut.xcore.xqif_p5.qnpn13g2[ic] @q.xdut.xcore.xqif_p6.qnpn13g2[ic] @q.xdut.xcore.xqif_p7.qnpn13g2[ic] @q.xdut.xcore.xqif_p8.qnpn13g2[ic] @q.xdut.xcore.xqif_p9.qnpn13g2[ic] @q.xdut.xcore.xqif_p10.qnpn13g2[ic] @q.xdut.xcore.xqif_p11.qnpn13g2[ic] @q.xdut.xcore.xqif_p12.qnpn13g2[ic] @q.xdut.xcore.xqif_p13.qnpn13g2[ic] @q.xdut.xcore.xqif_p14.qnpn13g2[ic] @q.xdut.xcore.xqif_p15.qnpn13g2[ic] @q.xdut.xcore.xqif_p16.qnpn13g2[ic] @q.xdut.xcore.xqif_n1.qnpn13g2[ic] @q.xdut.xcore.xqif_n2.qnpn13g2[ic] @q.xdut.xcore.xqif_n3.qnpn13g2[ic] @q.xdut.xcore.xqif_n4.qnpn13g2[ic] @q.xdut.xcore.xqif_n5.qnpn13g2[ic] @q.xdut.xcore.xqif_n6.qnpn13g2[ic] @q.xdut.xcore.xqif_n7.qnpn13g2[ic] @q.xdut.xcore.xqif_n8.qnpn13g2[ic] @q.xdut.xcore.xqif_n9.qnpn13g2[ic] @q.xdut.xcore.xqif_n10.qnpn13g2[ic] @q.xdut.xcore.xqif_n11.qnpn13g2[ic] @q.xdut.xcore.xqif_n12.qnpn13g2[ic] @q.xdut.xcore.xqif_n13.qnpn13g2[ic] @q.xdut.xcore.xqif_n14.qnpn13g2[ic] @q.xdut.xcore.xqif_n15.qnpn13g2[ic] @q.xdut.xcore.xqif_n16.qnpn13g2[ic]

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

* follower bias at the operating point
meas tran fol_v find v(xdut.fol) at=0
meas tran follower_i_v find v(xdut.xbufi.e_p) at=0
meas tran follower_q_v find v(xdut.xbufq.e_p) at=0

* quad drive, peak differential over the last period
let drive_i = v(xdut.ilo_p) - v(xdut.ilo_n)
let drive_q = v(xdut.qlo_p) - v(xdut.qlo_n)
meas tran swing_i pp drive_i from=6n to=8n
meas tran swing_q pp drive_q from=6n to=8n
let swing_i_mv = swing_i*500
let swing_q_mv = swing_q*500
print lo_dbm swing_i_mv swing_q_mv

* emitter resistance of one IF side, R_tot = v_bd / i_cd at 1 GHz over the two measured periods
let icd = @q.xdut.xcore.xqif_p1.qnpn13g2[ic] + @q.xdut.xcore.xqif_p2.qnpn13g2[ic] + @q.xdut.xcore.xqif_p3.qnpn13g2[ic] + @q.xdut.xcore.xqif_p4.qnpn13g2[ic] + @q.xdut.xcore.xqif_p5.qnpn13g2[ic] + @q.xdut.xcore.xqif_p6.qnpn13g2[ic] + @q.xdut.xcore.xqif_p7.qnpn13g2[ic] + @q.xdut.xcore.xqif_p8.qnpn13g2[ic] + @q.xdut.xcore.xqif_p9.qnpn13g2[ic] + @q.xdut.xcore.xqif_p10.qnpn13g2[ic] + @q.xdut.xcore.xqif_p11.qnpn13g2[ic] + @q.xdut.xcore.xqif_p12.qnpn13g2[ic] + @q.xdut.xcore.xqif_p13.qnpn13g2[ic] + @q.xdut.xcore.xqif_p14.qnpn13g2[ic] + @q.xdut.xcore.xqif_p15.qnpn13g2[ic] + @q.xdut.xcore.xqif_p16.qnpn13g2[ic] - (@q.xdut.xcore.xqif_n1.qnpn13g2[ic] + @q.xdut.xcore.xqif_n2.qnpn13g2[ic] + @q.xdut.xcore.xqif_n3.qnpn13g2[ic] + @q.xdut.xcore.xqif_n4.qnpn13g2[ic] + @q.xdut.xcore.xqif_n5.qnpn13g2[ic] + @q.xdut.xcore.xqif_n6.qnpn13g2[ic] + @q.xdut.xcore.xqif_n7.qnpn13g2[ic] + @q.xdut.xcore.xqif_n8.qnpn13g2[ic] + @q.xdut.xcore.xqif_n9.qnpn13g2[ic] + @q.xdut.xcore.xqif_n10.qnpn13g2[ic] + @q.xdut.xcore.xqif_n11.qnpn13g2[ic] + @q.xdut.xcore.xqif_n12.qnpn13g2[ic] + @q.xdut.xcore.xqif_n13.qnpn13g2[ic] + @q.xdut.xcore.xqif_n14.qnpn13g2[ic] + @q.xdut.xcore.xqif_n15.qnpn13g2[ic] + @q.xdut.xcore.xqif_n16.qnpn13g2[ic])
let vbd = v(xdut.ifb_p) - v(xdut.ifb_n)
linearize icd vbd
let wave = 2*pi*1e9*time
let window = time ge 4n
let share = mean(window)
let ic_cos = mean(window*icd*cos(wave))/share
let ic_sin = mean(window*icd*sin(wave))/share
let vb_cos = mean(window*vbd*cos(wave))/share
let vb_sin = mean(window*vbd*sin(wave))/share
let rtot_ohm = sqrt(vb_cos^2 + vb_sin^2)/sqrt(ic_cos^2 + ic_sin^2)
print rtot_ohm

echo "period 2e-9" > stimulus.txt
echo "f_if 1e9" >> stimulus.txt
echo "f_lo 29.5e9" >> stimulus.txt
echo "load_ohm 100" >> stimulus.txt
echo "if_dbm_0 $&pif_level" >> stimulus.txt
.endc
