* ostmix_ladder: supply-tracking bias taps for the three npn levels and the follower bias
.subckt ostmix_ladder vcc gnd ilad fol bi_p bi_n bq_p bq_n bif

* Every tap mixes vcc with the two-diode node s through rppd, so its slope is a resistor ratio
* (2/3, 1/3, 0). The diode in the I branch lifts that tap by a third of a Vbe to put the I-quad
* bases near vcc.

* two-diode node, 4 x Nx=1 a level near 1 mA to keep re out of its slope
xrtop vcc s gnd rppd w=1u l=7.47u
xdstk1_1 s s smid gnd npn13G2 Nx=1
xdstk1_2 s s smid gnd npn13G2 Nx=1
xdstk1_3 s s smid gnd npn13G2 Nx=1
xdstk1_4 s s smid gnd npn13G2 Nx=1
xdstk2_1 smid smid gnd gnd npn13G2 Nx=1
xdstk2_2 smid smid gnd gnd npn13G2 Nx=1
xdstk2_3 smid smid gnd gnd npn13G2 Nx=1
xdstk2_4 smid smid gnd gnd npn13G2 Nx=1

* I tap, 200 uA
xri1 vcc ti gnd rppd w=1u l=4.95u
xdi ti ti xi gnd npn13G2 Nx=1
xri2 xi s gnd rppd w=1u l=9.67u

* Q tap, 1/3 to vcc and 0.6 to s
xrq1 vcc tq gnd rppd w=1u l=15.21u
xrq2 tq s gnd rppd w=1u l=7.66u
xrq3 tq gnd gnd rppd w=1u l=115.81u

* IF tap, 0.7 of s (tail sink Vds near 0.35 V)
xrb s bif gnd rppd w=1u l=9.79u
xrc bif gnd gnd rppd w=1u l=28.36u

* follower bias, 0.15 V under vcc from the mirrored ilad current
xrfol vcc fol gnd rppd w=2u l=5.05u
xrx fol ilad gnd rppd w=1u l=3.60u

* base feeds, 2 kohm
xrf_bi_p ti bi_p gnd rppd w=1u l=7.47u
xrf_bi_n ti bi_n gnd rppd w=1u l=7.47u
xrf_bq_p tq bq_p gnd rppd w=1u l=7.47u
xrf_bq_n tq bq_n gnd rppd w=1u l=7.47u
.ends ostmix_ladder
