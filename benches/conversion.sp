* ostmix conversion: IF -30 dBm at 1 GHz, LO 0 dBm at 29.5 GHz, 60 GHz USB gain and supply power
.include harness.sp
.option method=gear reltol=1e-4
.param tstop=8n
.csparam lo_dbm={plo_dbm} tstop={tstop} lo_hz={flo}
.save v(rf_p) v(rf_n) i(vsup) v(vsup) v(vcc) v(xdut.ilo_p) v(xdut.ilo_n) v(xdut.qlo_p) v(xdut.qlo_n)
.save v(xdut.ifb_p) v(xdut.ifb_n) v(xdut.fol) v(xdut.out_p) v(xdut.out_n)
.save v(xdut.xcore.c_p) v(xdut.xcore.c_n) v(xdut.xcore.m_p) v(xdut.xcore.m_n) v(xdut.xcore.e_p) v(xdut.xcore.e_n)
.save v(xdut.xbufi.e_p) v(xdut.xbufi.e_n) v(xdut.xbufi.b_p) v(xdut.xbufi.b_n)
.save v(xdut.xbufq.e_p) v(xdut.xbufq.e_n) v(xdut.xbufq.b_p) v(xdut.xbufq.b_n)

.control
set wr_singlescale
set wr_vecnames
tran 0.5p $&tstop 0 0.5p
wrdata rf_0.txt v(rf_p) v(rf_n)

* the two measured periods are the last two
let t_start = tstop - 4n
let t_mid = tstop - 2n
let t_end = tstop

* supply power over the two measured periods
meas tran isup avg i(vsup) from=$&t_start to=$&t_end
meas tran vsupply avg v(vsup) from=$&t_start to=$&t_end
let supply_mw = -isup*vsupply*1000
print supply_mw

* follower bias at the operating point
meas tran fol_v find v(xdut.fol) at=0
meas tran follower_i_v find v(xdut.xbufi.e_p) at=0
meas tran follower_q_v find v(xdut.xbufq.e_p) at=0

* quad drive, peak differential over the last period
let drive_i = v(xdut.ilo_p) - v(xdut.ilo_n)
let drive_q = v(xdut.qlo_p) - v(xdut.qlo_n)
meas tran swing_i pp drive_i from=$&t_mid to=$&t_end
meas tran swing_q pp drive_q from=$&t_mid to=$&t_end
let swing_i_mv = swing_i*500
let swing_q_mv = swing_q*500
print lo_dbm swing_i_mv swing_q_mv

* lowest Vce and Vcb of each npn level over the two measured periods
define lower(a, b) (a + b - abs(a - b))/2
define upper(a, b) (a + b + abs(a - b))/2
let vce_if = lower(v(xdut.xcore.c_p) - v(xdut.xcore.e_p), v(xdut.xcore.c_n) - v(xdut.xcore.e_n))
let vcb_if = lower(v(xdut.xcore.c_p) - v(xdut.ifb_p), v(xdut.xcore.c_n) - v(xdut.ifb_n))
let vce_q = lower(lower(v(xdut.xcore.m_p) - v(xdut.xcore.c_p), v(xdut.xcore.m_n) - v(xdut.xcore.c_p)), lower(v(xdut.xcore.m_n) - v(xdut.xcore.c_n), v(xdut.xcore.m_p) - v(xdut.xcore.c_n)))
let vcb_q = lower(lower(v(xdut.xcore.m_p) - v(xdut.qlo_p), v(xdut.xcore.m_n) - v(xdut.qlo_n)), lower(v(xdut.xcore.m_n) - v(xdut.qlo_p), v(xdut.xcore.m_p) - v(xdut.qlo_n)))
let vce_i = lower(lower(v(xdut.out_p) - v(xdut.xcore.m_p), v(xdut.out_n) - v(xdut.xcore.m_p)), lower(v(xdut.out_n) - v(xdut.xcore.m_n), v(xdut.out_p) - v(xdut.xcore.m_n)))
let vcb_i = lower(lower(v(xdut.out_p) - v(xdut.ilo_p), v(xdut.out_n) - v(xdut.ilo_n)), lower(v(xdut.out_n) - v(xdut.ilo_p), v(xdut.out_p) - v(xdut.ilo_n)))
let vce_fol = v(vcc) - upper(upper(v(xdut.xbufi.e_p), v(xdut.xbufi.e_n)), upper(v(xdut.xbufq.e_p), v(xdut.xbufq.e_n)))
let vcb_fol = v(vcc) - upper(upper(v(xdut.xbufi.b_p), v(xdut.xbufi.b_n)), upper(v(xdut.xbufq.b_p), v(xdut.xbufq.b_n)))
meas tran vce_min_if_v min vce_if from=$&t_start to=$&t_end
meas tran vcb_min_if_v min vcb_if from=$&t_start to=$&t_end
meas tran vce_min_q_v min vce_q from=$&t_start to=$&t_end
meas tran vcb_min_q_v min vcb_q from=$&t_start to=$&t_end
meas tran vce_min_i_v min vce_i from=$&t_start to=$&t_end
meas tran vcb_min_i_v min vcb_i from=$&t_start to=$&t_end
meas tran vce_min_fol_v min vce_fol from=$&t_start to=$&t_end
meas tran vcb_min_fol_v min vcb_fol from=$&t_start to=$&t_end

* lowest drain voltage of the two tail sinks over the same periods. On the schematic core and
* with a capacitance-only extraction each sink's drain is the e_p or e_n net itself, so the
* figure leaves out the drop along the drawn drain runs (7.5 mV at 6.69 mA, from the table that
* layout/ostmix_core.py prints), and the sinks' own Vds is that much lower. With a resistive
* extraction e_p and e_n are read where the IF emitters meet their plates, still before the run.
let vds_sink = lower(v(xdut.xcore.e_p), v(xdut.xcore.e_n))
meas tran sink_vds_min_v min vds_sink from=$&t_start to=$&t_end

* Printed again, so that a measure that found nothing voids the run instead of keeping an old value
print vce_min_if_v vcb_min_if_v vce_min_q_v vcb_min_q_v vce_min_i_v vcb_min_i_v vce_min_fol_v vcb_min_fol_v sink_vds_min_v

* bias drift of the quad bases, common mode, last period against the one before
let cm_i = (v(xdut.ilo_p) + v(xdut.ilo_n))/2
let cm_q = (v(xdut.qlo_p) + v(xdut.qlo_n))/2
meas tran cm_i_early avg cm_i from=$&t_start to=$&t_mid
meas tran cm_i_late avg cm_i from=$&t_mid to=$&t_end
meas tran cm_q_early avg cm_q from=$&t_start to=$&t_mid
meas tran cm_q_late avg cm_q from=$&t_mid to=$&t_end
let drift_i_mv_per_ns = (cm_i_late - cm_i_early)*1e3/2
let drift_q_mv_per_ns = (cm_q_late - cm_q_early)*1e3/2
print drift_i_mv_per_ns drift_q_mv_per_ns

echo "period 2e-9" > stimulus.txt
echo "f_if 1e9" >> stimulus.txt
echo "f_lo $&lo_hz" >> stimulus.txt
echo "load_ohm 100" >> stimulus.txt
echo "if_dbm_0 $&pif_level" >> stimulus.txt
.endc
