* ostmix stability: LO-path ringing 5 ns after a 50 mV step at the LO input, IF and LO at rest
.include harness.sp
.option method=gear reltol=1e-4
.param ifon=0 loon=0 lostep=0.05
.save v(xdut.ilo_p) v(xdut.ilo_n) v(xdut.qlo_p) v(xdut.qlo_n)

.control
tran 0.5p 7.1n 0 0.5p

* peak-to-peak quad drive just after the step, and over one nanosecond 5 ns later
let drive_i = v(xdut.ilo_p) - v(xdut.ilo_n)
let drive_q = v(xdut.qlo_p) - v(xdut.qlo_n)
meas tran ring_i pp drive_i from=6.02n to=7.02n
meas tran ring_q pp drive_q from=6.02n to=7.02n
meas tran kick_i pp drive_i from=1n to=2n
meas tran kick_q pp drive_q from=1n to=2n
let kick_mv = kick_i*1000
let ring_i_mv = ring_i*1000
let ring_q_mv = ring_q*1000
let ring_mv = ring_i_mv
if ring_q_mv > ring_i_mv
  let ring_mv = ring_q_mv
end
print kick_mv ring_i_mv ring_q_mv ring_mv
.endc
