* ostmix_core: IF pair, Q and I switching quads, split tail sinks and mirror tree
.subckt ostmix_core out_p out_n ilo_p ilo_n qlo_p qlo_n ifb_p ifb_n iref nbias ilad vcc gnd

* IF pair, 32 x Nx=1 per side
* 0.21 mA each, 3.3 mA/um2, fT 156 GHz (tables/ft_tt.csv, Vce 0.8 row); re 28.5/32 = 0.9 ohm
* The 2fLO leakage does not depend on the IF transconductance, so every ohm taken out of R_tot
* is gain that the load shunt gives back as leakage margin.
xqif_p1 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p2 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p3 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p4 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p5 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p6 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p7 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p8 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p9 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p10 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p11 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p12 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p13 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p14 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p15 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p16 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p17 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p18 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p19 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p20 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p21 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p22 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p23 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p24 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p25 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p26 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p27 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p28 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p29 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p30 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p31 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_p32 c_p ifb_p e_p gnd npn13G2 Nx=1
xqif_n1 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n2 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n3 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n4 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n5 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n6 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n7 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n8 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n9 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n10 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n11 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n12 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n13 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n14 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n15 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n16 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n17 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n18 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n19 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n20 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n21 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n22 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n23 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n24 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n25 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n26 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n27 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n28 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n29 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n30 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n31 c_n ifb_n e_n gnd npn13G2 Nx=1
xqif_n32 c_n ifb_n e_n gnd npn13G2 Nx=1

* degeneration, 2.5 ohm each half, so R_tot = 2.5 + 0.9 + 3.9 = 7.3 ohm at tt by hand, 8.2 ohm simulated
* A wider resistor would give more gain, but it no longer fits under the drawn IF pair.
xrdeg_p e_p d_p gnd rppd w=80u l=0.5u
xrdeg_n d_n e_n gnd rppd w=80u l=0.5u
* 6 x 7.5 pF = 45 pF keeps the DC balance on the sinks and adds under 2 ohm a side at 1 GHz
* Half of them face the other way, so that the drawn plate columns are mirror images.
xcdeg1 d_p d_n cap_cmim w=70.7u l=70.7u
xcdeg2 d_p d_n cap_cmim w=70.7u l=70.7u
xcdeg3 d_p d_n cap_cmim w=70.7u l=70.7u
xcdeg4 d_n d_p cap_cmim w=70.7u l=70.7u
xcdeg5 d_n d_p cap_cmim w=70.7u l=70.7u
xcdeg6 d_n d_p cap_cmim w=70.7u l=70.7u

* Q quad, 8 x Nx=1 per device
* 0.84 mA each when on, 13.4 mA/um2, fT 286 GHz (tables/ft_tt.csv, Vce 0.8 row)
xqq1_1 m_p qlo_p c_p gnd npn13G2 Nx=1
xqq1_2 m_p qlo_p c_p gnd npn13G2 Nx=1
xqq1_3 m_p qlo_p c_p gnd npn13G2 Nx=1
xqq1_4 m_p qlo_p c_p gnd npn13G2 Nx=1
xqq1_5 m_p qlo_p c_p gnd npn13G2 Nx=1
xqq1_6 m_p qlo_p c_p gnd npn13G2 Nx=1
xqq1_7 m_p qlo_p c_p gnd npn13G2 Nx=1
xqq1_8 m_p qlo_p c_p gnd npn13G2 Nx=1
xqq2_1 m_n qlo_n c_p gnd npn13G2 Nx=1
xqq2_2 m_n qlo_n c_p gnd npn13G2 Nx=1
xqq2_3 m_n qlo_n c_p gnd npn13G2 Nx=1
xqq2_4 m_n qlo_n c_p gnd npn13G2 Nx=1
xqq2_5 m_n qlo_n c_p gnd npn13G2 Nx=1
xqq2_6 m_n qlo_n c_p gnd npn13G2 Nx=1
xqq2_7 m_n qlo_n c_p gnd npn13G2 Nx=1
xqq2_8 m_n qlo_n c_p gnd npn13G2 Nx=1
xqq3_1 m_n qlo_p c_n gnd npn13G2 Nx=1
xqq3_2 m_n qlo_p c_n gnd npn13G2 Nx=1
xqq3_3 m_n qlo_p c_n gnd npn13G2 Nx=1
xqq3_4 m_n qlo_p c_n gnd npn13G2 Nx=1
xqq3_5 m_n qlo_p c_n gnd npn13G2 Nx=1
xqq3_6 m_n qlo_p c_n gnd npn13G2 Nx=1
xqq3_7 m_n qlo_p c_n gnd npn13G2 Nx=1
xqq3_8 m_n qlo_p c_n gnd npn13G2 Nx=1
xqq4_1 m_p qlo_n c_n gnd npn13G2 Nx=1
xqq4_2 m_p qlo_n c_n gnd npn13G2 Nx=1
xqq4_3 m_p qlo_n c_n gnd npn13G2 Nx=1
xqq4_4 m_p qlo_n c_n gnd npn13G2 Nx=1
xqq4_5 m_p qlo_n c_n gnd npn13G2 Nx=1
xqq4_6 m_p qlo_n c_n gnd npn13G2 Nx=1
xqq4_7 m_p qlo_n c_n gnd npn13G2 Nx=1
xqq4_8 m_p qlo_n c_n gnd npn13G2 Nx=1

* I quad, 16 x Nx=1 per device, each instance with its own mismatch draw
* More instances would not help the 2fLO leakage, since the kit's area draw also moves
* each instance's junction capacitance (doc/failures.rst).
* 0.42 mA each when on, 6.7 mA/um2, fT 228 GHz (tables/ft_tt.csv, Vce 1.2 row)
xqi1_1 out_p ilo_p m_p gnd npn13G2 Nx=1
xqi1_2 out_p ilo_p m_p gnd npn13G2 Nx=1
xqi1_3 out_p ilo_p m_p gnd npn13G2 Nx=1
xqi1_4 out_p ilo_p m_p gnd npn13G2 Nx=1
xqi1_5 out_p ilo_p m_p gnd npn13G2 Nx=1
xqi1_6 out_p ilo_p m_p gnd npn13G2 Nx=1
xqi1_7 out_p ilo_p m_p gnd npn13G2 Nx=1
xqi1_8 out_p ilo_p m_p gnd npn13G2 Nx=1
xqi1_9 out_p ilo_p m_p gnd npn13G2 Nx=1
xqi1_10 out_p ilo_p m_p gnd npn13G2 Nx=1
xqi1_11 out_p ilo_p m_p gnd npn13G2 Nx=1
xqi1_12 out_p ilo_p m_p gnd npn13G2 Nx=1
xqi1_13 out_p ilo_p m_p gnd npn13G2 Nx=1
xqi1_14 out_p ilo_p m_p gnd npn13G2 Nx=1
xqi1_15 out_p ilo_p m_p gnd npn13G2 Nx=1
xqi1_16 out_p ilo_p m_p gnd npn13G2 Nx=1
xqi2_1 out_n ilo_n m_p gnd npn13G2 Nx=1
xqi2_2 out_n ilo_n m_p gnd npn13G2 Nx=1
xqi2_3 out_n ilo_n m_p gnd npn13G2 Nx=1
xqi2_4 out_n ilo_n m_p gnd npn13G2 Nx=1
xqi2_5 out_n ilo_n m_p gnd npn13G2 Nx=1
xqi2_6 out_n ilo_n m_p gnd npn13G2 Nx=1
xqi2_7 out_n ilo_n m_p gnd npn13G2 Nx=1
xqi2_8 out_n ilo_n m_p gnd npn13G2 Nx=1
xqi2_9 out_n ilo_n m_p gnd npn13G2 Nx=1
xqi2_10 out_n ilo_n m_p gnd npn13G2 Nx=1
xqi2_11 out_n ilo_n m_p gnd npn13G2 Nx=1
xqi2_12 out_n ilo_n m_p gnd npn13G2 Nx=1
xqi2_13 out_n ilo_n m_p gnd npn13G2 Nx=1
xqi2_14 out_n ilo_n m_p gnd npn13G2 Nx=1
xqi2_15 out_n ilo_n m_p gnd npn13G2 Nx=1
xqi2_16 out_n ilo_n m_p gnd npn13G2 Nx=1
xqi3_1 out_n ilo_p m_n gnd npn13G2 Nx=1
xqi3_2 out_n ilo_p m_n gnd npn13G2 Nx=1
xqi3_3 out_n ilo_p m_n gnd npn13G2 Nx=1
xqi3_4 out_n ilo_p m_n gnd npn13G2 Nx=1
xqi3_5 out_n ilo_p m_n gnd npn13G2 Nx=1
xqi3_6 out_n ilo_p m_n gnd npn13G2 Nx=1
xqi3_7 out_n ilo_p m_n gnd npn13G2 Nx=1
xqi3_8 out_n ilo_p m_n gnd npn13G2 Nx=1
xqi3_9 out_n ilo_p m_n gnd npn13G2 Nx=1
xqi3_10 out_n ilo_p m_n gnd npn13G2 Nx=1
xqi3_11 out_n ilo_p m_n gnd npn13G2 Nx=1
xqi3_12 out_n ilo_p m_n gnd npn13G2 Nx=1
xqi3_13 out_n ilo_p m_n gnd npn13G2 Nx=1
xqi3_14 out_n ilo_p m_n gnd npn13G2 Nx=1
xqi3_15 out_n ilo_p m_n gnd npn13G2 Nx=1
xqi3_16 out_n ilo_p m_n gnd npn13G2 Nx=1
xqi4_1 out_p ilo_n m_n gnd npn13G2 Nx=1
xqi4_2 out_p ilo_n m_n gnd npn13G2 Nx=1
xqi4_3 out_p ilo_n m_n gnd npn13G2 Nx=1
xqi4_4 out_p ilo_n m_n gnd npn13G2 Nx=1
xqi4_5 out_p ilo_n m_n gnd npn13G2 Nx=1
xqi4_6 out_p ilo_n m_n gnd npn13G2 Nx=1
xqi4_7 out_p ilo_n m_n gnd npn13G2 Nx=1
xqi4_8 out_p ilo_n m_n gnd npn13G2 Nx=1
xqi4_9 out_p ilo_n m_n gnd npn13G2 Nx=1
xqi4_10 out_p ilo_n m_n gnd npn13G2 Nx=1
xqi4_11 out_p ilo_n m_n gnd npn13G2 Nx=1
xqi4_12 out_p ilo_n m_n gnd npn13G2 Nx=1
xqi4_13 out_p ilo_n m_n gnd npn13G2 Nx=1
xqi4_14 out_p ilo_n m_n gnd npn13G2 Nx=1
xqi4_15 out_p ilo_n m_n gnd npn13G2 Nx=1
xqi4_16 out_p ilo_n m_n gnd npn13G2 Nx=1

* mirror tree, 100 uA per 20u/1u
xmref iref nbias gnd gnd sg13_hv_nmos w=20u l=1u ad=6p as=6p pd=41u ps=41u
xrref iref nbias gnd rppd w=1u l=7.4u
xcnbias nbias gnd cap_cmim w=26u l=26u
* 1000 um2 and more for matching; w=1400u gives 6.69 mA at 0.35 V against the 0.94 V reference drain
* Drawn as ten slices of two 70 um fingers, source drain source: ten inner drains 0.38 um wide and
* twenty outer sources 0.34 um wide, perimeters all round.
xmtail_p e_p nbias gnd gnd sg13_hv_nmos w=1400u l=1u ng=20 ad=266p as=476p pd=1407.6u ps=2813.6u
xmtail_n e_n nbias gnd gnd sg13_hv_nmos w=1400u l=1u ng=20 ad=266p as=476p pd=1407.6u ps=2813.6u
xmlad ilad nbias gnd gnd sg13_hv_nmos w=40u l=1u ng=2 ad=12p as=12p pd=42u ps=42u

* The drawn core's extraction carries its wiring; it has no wire estimates of its own.
.ends ostmix_core
