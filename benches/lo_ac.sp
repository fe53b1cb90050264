* ostmix passives AC: loop impedance at each follower input, supply impedance, quad drive and load band, LO and IF at rest
.include pa_driver.sp

* supply, the same bond wire and pad as the harness
.include supply.sp
iprobe 0 vcc dc 0 ac 0

* sources at rest through their own impedances
rifp if_p 0 50
rifn if_n 0 50
vlo los 0 dc 0 ac 0
rlo los lo 50

* the top level, with a series source cut in front of each follower input
* The stopper is in series with the base, so the loop sum is the same as at the base itself.
* These lines copy the top level of circuits/ostmix.sp; change both together.
xlad vcc 0 ilad fol ilo_p ilo_n qlo_p qlo_n bif lad_gnd ostmix_ladder
xifin if_p if_n ifb_p ifb_n bif 0 ostmix_ifin
xhyb lo ib_p ib_n qb_p qb_n fol 0 ostmix_hybrid
vcut_i_p ib_p fi_p dc 0 ac 0
vcut_i_n ib_n fi_n dc 0 ac 0
vcut_q_p qb_p fq_p dc 0 ac 0
vcut_q_n qb_n fq_n dc 0 ac 0
xbufi vcc 0 fi_p fi_n ilo_p ilo_n nbias ostmix_lobuf ltank=300p wsink=800u
xbufq vcc 0 fq_p fq_n qlo_p qlo_n nbias ostmix_lobuf ltank=300p wsink=280u
xcore out_p out_n ilo_p ilo_n qlo_p qlo_n ifb_p ifb_n iref nbias ilad vcc 0 ostmix_core
xload vcc 0 out_p out_n rf_p rf_n ostmix_load
xen vcc 0 en nbias lad_gnd bif ostmix_enable
ren vsup en 100
xpa rf_p rf_n 0 pa_driver

* differential current at the collectors, for the load's band
iload out_n out_p dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op

* one cut driven at a time; the current leaves the source's plus node into the hybrid side
foreach cut i_p i_n q_p q_n
  alter @vcut_{$cut}[acmag] = 1
  ac lin 1491 1g 150g
  let loop_z = -1/i(vcut_{$cut})
  let re_z = real(loop_z)
  let im_z = imag(loop_z)
  wrdata loop_{$cut}.txt re_z im_z
  alter @vcut_{$cut}[acmag] = 0
end

* supply impedance at vcc, decoupling and bond wire together
alter @iprobe[acmag] = 1
ac dec 200 0.1g 150g
let supply_z = mag(v(vcc))
let supply_z_peak_ohm = vecmax(supply_z)
let at_peak = supply_z ge supply_z_peak_ohm
let supply_z_peak_ghz = mean(at_peak*real(frequency))/mean(at_peak)/1e9
meas ac supply_z_lo_ohm find supply_z at=29.5g
meas ac supply_z_rf_ohm find supply_z at=59g
print supply_z_peak_ohm supply_z_peak_ghz
alter @iprobe[acmag] = 0

* small-signal quad drive per volt of LO source, and the frequency where each base tank peaks
alter @vlo[acmag] = 1
ac lin 401 20g 40g
let drive_i = mag(v(ilo_p) - v(ilo_n))
let drive_q = mag(v(qlo_p) - v(qlo_n))
let at_peak = drive_i ge vecmax(drive_i)
let drive_i_peak_ghz = mean(at_peak*real(frequency))/mean(at_peak)/1e9
let at_peak = drive_q ge vecmax(drive_q)
let drive_q_peak_ghz = mean(at_peak*real(frequency))/mean(at_peak)/1e9
meas ac drive_i_gain find drive_i at=29.5g
meas ac drive_q_gain find drive_q at=29.5g
print drive_i_peak_ghz drive_q_peak_ghz drive_i_gain drive_q_gain
alter @vlo[acmag] = 0

* load transimpedance to the PA-driver input, 57 and 64 GHz against 60 GHz
alter @iload[acmag] = 1
ac lin 401 40g 80g
let load_z = mag(v(rf_p) - v(rf_n))
let at_peak = load_z ge vecmax(load_z)
let load_peak_ghz = mean(at_peak*real(frequency))/mean(at_peak)/1e9
meas ac load_z_57 find load_z at=57g
meas ac load_z_60 find load_z at=60g
meas ac load_z_64 find load_z at=64g
let load_57_db = 20*log10(load_z_57/load_z_60)
let load_64_db = 20*log10(load_z_64/load_z_60)
print load_peak_ghz load_57_db load_64_db
.endc
