* ostmix_lobuf: differential emitter-follower LO buffer, its drive limited by its sink current
.subckt ostmix_lobuf vcc gnd in_p in_n out_p out_n nbias ltank=400p wsink=800u

* base stoppers, 20 ohm against the follower's negative input resistance
xrs_p in_p b_p gnd rppd w=10u l=0.5u
xrs_n in_n b_n gnd rppd w=10u l=0.5u

* followers, 4 x Nx=1 a side
* At 4 mA of sink 16 mA/um2, fT 306 GHz (tables/ft_tt.csv, Vce 1.2 row); at 1.4 mA
* 5.6 mA/um2, fT about 210 GHz. Vce near 1.0 V.
xqf_p1 vcc b_p e_p gnd npn13G2 Nx=1
xqf_p2 vcc b_p e_p gnd npn13G2 Nx=1
xqf_p3 vcc b_p e_p gnd npn13G2 Nx=1
xqf_p4 vcc b_p e_p gnd npn13G2 Nx=1
xqf_n1 vcc b_n e_n gnd npn13G2 Nx=1
xqf_n2 vcc b_n e_n gnd npn13G2 Nx=1
xqf_n3 vcc b_n e_n gnd npn13G2 Nx=1
xqf_n4 vcc b_n e_n gnd npn13G2 Nx=1

* 300 ohm hides the sink's 0.3 pF drain from the emitter
* At slow_cold and 3.0 V it drops 1.31 V at 4 mA, which leaves the sink 0.66 V. At 1.4 mA
* the sink keeps about 0.4 V (0.44 V simulated at 1.2 mA, less 60 mV across the feed by hand).
xre_p e_p s_p gnd rppd w=8u l=9.1u
xre_n e_n s_n gnd rppd w=8u l=9.1u

* sinks, 5 mA per mm of width from the 20u/1u reference of the core's mirror
* The sink current is the drive limit. Through the 2 pF coupling the follower cannot pull its
* emitter down faster than the sink allows, so once the load asks for more it conducts only
* near its base peaks. The drive then grows towards twice the sink current into the load, and
* the emitter rises with the drive, which holds the follower's peak Vce down.
xmf_p s_p nbias gnd gnd sg13_hv_nmos w={wsink} l=1u ng=40 ad={0.3u*wsink} as={0.3u*wsink} pd={wsink+40u} ps={wsink+40u}
xmf_n s_n nbias gnd gnd sg13_hv_nmos w={wsink} l=1u ng=40 ad={0.3u*wsink} as={0.3u*wsink} pd={wsink+40u} ps={wsink+40u}

* output coupling, 2 pF against about 0.15 pF of I-quad base
* The top plate (first terminal) faces the quad base, so that the bottom plate's 20 fF to
* substrate hangs on the follower emitter instead of detuning the base tank by 6.5 to 8%.
xco_p out_p e_p cap_cmim w=36.5u l=36.5u
xco_n out_n e_n cap_cmim w=36.5u l=36.5u

* coil across the quad bases, resonating their input capacitance at fLO
xltank out_p out_n gnd ostmix_coil l={ltank} q=12 f0=29.5e9

* collector decoupling, 7.5 pF with 20 ohm against the bond wire and 1 pF at the LO
xcdec vcc dec cap_cmim w=70.7u l=70.7u
xrdec dec gnd gnd rppd w=10u l=0.5u
xchf vcc gnd cap_cmim w=25.8u l=25.8u

* wire estimate
cw_b_p b_p gnd 3f
cw_b_n b_n gnd 3f
cw_e_p e_p gnd 5f
cw_e_n e_n gnd 5f

* coupling plates and routes, estimated until the buffer is drawn
ctp_p out_p gnd 6f
ctp_n out_n gnd 6f
cbp_p e_p gnd 20f
cbp_n e_n gnd 20f
.ends ostmix_lobuf
