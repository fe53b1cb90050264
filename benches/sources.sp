* ostmix bench sources: supply, reference, IF and LO sources, PA-driver load
.include pa_driver.sp

* stimulus levels, available power of each source
.param pif_dbm=-30 plo_dbm=0 ifon=1 loon=1 lostep=0
.param aif={ifon*sqrt(200e-3*pow(10, pif_dbm/10))}
.param alo={loon*sqrt(400e-3*pow(10, plo_dbm/10))}
.csparam pif_level={pif_dbm}

* tone frequencies, and a second IF tone that only two-tone runs turn on
.param fif=1g flo=29.5g fif2=1.01g if2on=0
.param aif2={if2on*aif}

* supply and reference
.include supply.sp

* enable, a CMOS level on the same supply through 100 ohm with a 1 ns edge
* It stays high unless a bench lowers en_start (before t_enable) or en_end (after it). The
* default edge lies beyond every run, so that it sets no breakpoint.
.param en_start=1 en_end=1 t_enable=1
ven ens 0 pwl(0 {en_start*vdd} {t_enable} {en_start*vdd} {t_enable+1n} {en_end*vdd})
ren ens en 100

* IF, 100 ohm differential
vifp ifs_p ifs2_p dc 0 sin(0 {aif} {fif})
vifn ifs_n ifs2_n dc 0 sin(0 {-aif} {fif})
vif2p ifs2_p 0 dc 0 sin(0 {aif2} {fif2})
vif2n ifs2_n 0 dc 0 sin(0 {-aif2} {fif2})
rifp ifs_p if_p 50
rifn ifs_n if_n 50

* LO, 50 ohm single ended; it starts once every npn is biased
vlo los lostep_node dc 0 sin(0 {alo} {flo} 100p)
vlostep lostep_node 0 pwl(0 0 1n 0 1.02n {lostep})
rlo los lo 50

xpa rf_p rf_n 0 pa_driver
