* ostmix_hybrid: lumped LO balun and quadrature network, 50 ohm in, 200 ohm per output
.subckt ostmix_hybrid lo i_p i_n q_p q_n fol gnd

* input coupling, 1 pF
xcin lo h cap_cmim w=25.8u l=25.8u

* four one-section lines of 200 ohm from h, at +45, -135, -45 and +135 degrees
* Their shunt arms at h cancel in pairs and are left out. Each shunt arm at an output
* also cancels the follower's input capacitance, about 15 fF. At q_p that capacitance
* alone is close to the 11 fF arm, so q_p has none.
xci_p h i_p cap_cmim w=5.04u l=5.04u
xlsi_p i_p fol gnd ostmix_coil l=1.10n q=12 f0=29.5e9
xli_n h i_n gnd ostmix_coil l=763p q=12 f0=29.5e9
xcsi_n i_n fol cap_cmim w=5.76u l=5.76u
xlq_p h q_p gnd ostmix_coil l=763p q=12 f0=29.5e9
xcq_n h q_n cap_cmim w=5.04u l=5.04u
xlsq_n q_n fol gnd ostmix_coil l=362p q=12 f0=29.5e9

* terminations to the follower bias, 200 ohm
xrt_ip i_p fol gnd rppd w=2u l=1.30u
xrt_in i_n fol gnd rppd w=2u l=1.30u
xrt_qp q_p fol gnd rppd w=2u l=1.30u
xrt_qn q_n fol gnd rppd w=2u l=1.30u

* follower bias decoupling, 4 pF
xcfol fol gnd cap_cmim w=51.6u l=51.6u

* wire estimate
cw_h h gnd 5f
.ends ostmix_hybrid
