* ostmix wake-up: en rises from standby with the LO off, then a conversion from the woken state
.include harness.sp
.include stress_probes.inc
.option method=gear reltol=1e-4
.param en_end=1 t_enable=20n loon=0 ifon=0
.csparam t_enable={t_enable} lo_frequency={flo}

* The conversion starts from the bias at the moment of waking. Each slow node is held at its
* woken value during the operating point and then released, which needs .ic without uic.
.param woken=0 ic_ilo_p=0 ic_ilo_n=0 ic_qlo_p=0 ic_qlo_n=0 ic_ifb_p=0 ic_ifb_n=0 ic_bif=0
.param ic_fi_p=0 ic_fi_n=0 ic_fq_p=0 ic_fq_n=0
.if (woken == 1)
.ic v(xdut.ilo_p)={ic_ilo_p} v(xdut.ilo_n)={ic_ilo_n} v(xdut.qlo_p)={ic_qlo_p} v(xdut.qlo_n)={ic_qlo_n}
.ic v(xdut.ifb_p)={ic_ifb_p} v(xdut.ifb_n)={ic_ifb_n} v(xdut.bif)={ic_bif}
.ic v(xdut.xbufi.e_p)={ic_fi_p} v(xdut.xbufi.e_n)={ic_fi_n} v(xdut.xbufq.e_p)={ic_fq_p} v(xdut.xbufq.e_n)={ic_fq_n}
.endif

.save v(rf_p) v(rf_n) v(en) v(xdut.ilo_p) v(xdut.ilo_n) v(xdut.qlo_p) v(xdut.qlo_n)
.save v(xdut.ifb_p) v(xdut.ifb_n) v(xdut.bif) v(xdut.fol) v(xdut.nbias)
.save v(xdut.xbufi.e_p) v(xdut.xbufi.e_n) v(xdut.xbufq.e_p) v(xdut.xbufq.e_n)
.save v(xdut.xcore.e_p) v(xdut.xcore.e_n)

.control
set wr_singlescale
set wr_vecnames
define upper(a, b) (a + b + abs(a - b))/2

* settled bias: the operating point with en high, LO and IF at rest
op
let cm_i = (v(xdut.ilo_p) + v(xdut.ilo_n))/2
let cm_q = (v(xdut.qlo_p) + v(xdut.qlo_n))/2
let ifb_p = v(xdut.ifb_p)
let ifb_n = v(xdut.ifb_n)
let bif = v(xdut.bif)
let fol = v(xdut.fol)
let nbias = v(xdut.nbias)
let fi_p = v(xdut.xbufi.e_p)
let fi_n = v(xdut.xbufi.e_n)
let fq_p = v(xdut.xbufq.e_p)
let fq_n = v(xdut.xbufq.e_n)
let e_p = v(xdut.xcore.e_p)
let e_n = v(xdut.xcore.e_n)

* wake-up from the standby operating point, 1.5 us after the edge at a 2 ns step
alterparam en_start=0
reset
tran 1n 1.52u 0 2n
write stress.raw
let dev = abs((v(xdut.ilo_p) + v(xdut.ilo_n))/2 - op1.cm_i)
let dev = upper(dev, abs((v(xdut.qlo_p) + v(xdut.qlo_n))/2 - op1.cm_q))
let dev = upper(dev, abs(v(xdut.ifb_p) - op1.ifb_p))
let dev = upper(dev, abs(v(xdut.ifb_n) - op1.ifb_n))
let dev = upper(dev, abs(v(xdut.bif) - op1.bif))
let dev = upper(dev, abs(v(xdut.fol) - op1.fol))
let dev = upper(dev, abs(v(xdut.nbias) - op1.nbias))
let dev = upper(dev, abs(v(xdut.xbufi.e_p) - op1.fi_p))
let dev = upper(dev, abs(v(xdut.xbufi.e_n) - op1.fi_n))
let dev = upper(dev, abs(v(xdut.xbufq.e_p) - op1.fq_p))
let dev = upper(dev, abs(v(xdut.xbufq.e_n) - op1.fq_n))
let dev = upper(dev, abs(v(xdut.xcore.e_p) - op1.e_p))
let dev = upper(dev, abs(v(xdut.xcore.e_n) - op1.e_n))

* Woken is the last time point at which any node is 10 mV or more from its settled value, so the
* figure errs late by up to one step. A run that never settles gives the whole 1.5 us.
let woken_at = vecmax(time*(dev ge 0.01))
let wake_us = (woken_at - t_enable)*1e6
let residual_mv = dev[length(dev) - 1]*1e3
print wake_us residual_mv

* the bias at that moment
meas tran at_ilo_p find v(xdut.ilo_p) at=$&woken_at
meas tran at_ilo_n find v(xdut.ilo_n) at=$&woken_at
meas tran at_qlo_p find v(xdut.qlo_p) at=$&woken_at
meas tran at_qlo_n find v(xdut.qlo_n) at=$&woken_at
meas tran at_ifb_p find v(xdut.ifb_p) at=$&woken_at
meas tran at_ifb_n find v(xdut.ifb_n) at=$&woken_at
meas tran at_bif find v(xdut.bif) at=$&woken_at
meas tran at_fi_p find v(xdut.xbufi.e_p) at=$&woken_at
meas tran at_fi_n find v(xdut.xbufi.e_n) at=$&woken_at
meas tran at_fq_p find v(xdut.xbufq.e_p) at=$&woken_at
meas tran at_fq_n find v(xdut.xbufq.e_n) at=$&woken_at

* conversion from the woken state, LO 0 dBm and IF -30 dBm, as in the conversion bench
alterparam en_start=1
alterparam loon=1
alterparam ifon=1
alterparam woken=1
alterparam ic_ilo_p=$&at_ilo_p
alterparam ic_ilo_n=$&at_ilo_n
alterparam ic_qlo_p=$&at_qlo_p
alterparam ic_qlo_n=$&at_qlo_n
alterparam ic_ifb_p=$&at_ifb_p
alterparam ic_ifb_n=$&at_ifb_n
alterparam ic_bif=$&at_bif
alterparam ic_fi_p=$&at_fi_p
alterparam ic_fi_n=$&at_fi_n
alterparam ic_fq_p=$&at_fq_p
alterparam ic_fq_n=$&at_fq_n
reset
tran 0.5p 8n 0 0.5p
wrdata rf_0.txt v(rf_p) v(rf_n)

echo "period 2e-9" > stimulus.txt
echo "f_if 1e9" >> stimulus.txt
echo "f_lo $&lo_frequency" >> stimulus.txt
echo "load_ohm 100" >> stimulus.txt
echo "if_dbm_0 $&pif_level" >> stimulus.txt
.endc
