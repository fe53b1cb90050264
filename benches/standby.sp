* ostmix standby: en falls with the LO and IF at rest, supply current into vcc and Vce of every npn
.include harness.sp
.include stress_probes.inc
.option method=gear reltol=1e-4

* The LO stays at rest. An LO running in standby lifts the floating follower emitters on its
* peaks, which lowers every Vce (0.354 V against 0.405 V at fast_hot and 3.6 V), and at rest the
* standby state can settle at a coarse step.
.param en_start=1 en_end=0 t_enable=10n loon=0 ifon=0
.save i(lbond) v(en) v(xdut.nbias) v(xdut.bif) v(xdut.fol) v(xdut.xen.en_b)

.control
tran 1n 4u 0 2n
write stress.raw

* Standby current is the bond wire's, into the vcc pin. The bench's 100 uA reference comes from
* vsup beside it and keeps running, and in standby the mirror's pull-down returns it to gnd.
* The floating follower emitters charge for microseconds, so the current still falls slowly;
* it is averaged over the last 0.4 us.
meas tran ivcc avg i(lbond) from=3.6u to=4u
let standby_ua = ivcc*1e6
print standby_ua

* standby bias
meas tran nbias_v find v(xdut.nbias) at=4u
meas tran bif_v find v(xdut.bif) at=4u
.endc
