* ostmix_ifin: IF coupling and 100 ohm differential termination
.subckt ostmix_ifin if_p if_n b_p b_n ctap gnd

* coupling, 3 x 6.7 pF a side (8 ohm at 1 GHz)
xcin_p1 if_p b_p cap_cmim w=66.7u l=66.7u
xcin_p2 if_p b_p cap_cmim w=66.7u l=66.7u
xcin_p3 if_p b_p cap_cmim w=66.7u l=66.7u
xcin_n1 if_n b_n cap_cmim w=66.7u l=66.7u
xcin_n2 if_n b_n cap_cmim w=66.7u l=66.7u
xcin_n3 if_n b_n cap_cmim w=66.7u l=66.7u

* termination, 50 ohm to the bias center tap
xrt_p b_p ctap gnd rppd w=4u l=0.5u
xrt_n b_n ctap gnd rppd w=4u l=0.5u
.ends ostmix_ifin
