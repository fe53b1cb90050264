* ostmix_ladder: supply-tracking bias taps for the three npn levels and the follower bias
.subckt ostmix_ladder vcc gnd ilad fol bi_p bi_n bq_p bq_n bif gnd_sw

* Every tap mixes vcc with the two-diode node s through rppd, so its slope is a resistor ratio
* (2/3, 1/3, 0). The diode in the I branch lifts that tap by a third of a Vbe to put the I-quad
* bases near vcc.
* Every return to ground (the diode stack, xrq3 and xrc) goes through gnd_sw, which the enable
* cell opens in standby. The taps then rise to vcc and no npn of the mixer is left with a
* large Vce, where opening the ladder at vcc would leave the I quad and the followers at vcc.

* two-diode node, 4 x Nx=1 a level near 1 mA to keep re out of its slope
xrtop vcc s gnd rppd w=1u l=10.6u
xdstk1_1 s s smid gnd npn13G2 Nx=1
xdstk1_2 s s smid gnd npn13G2 Nx=1
xdstk1_3 s s smid gnd npn13G2 Nx=1
xdstk1_4 s s smid gnd npn13G2 Nx=1
xdstk2_1 smid smid gnd_sw gnd npn13G2 Nx=1
xdstk2_2 smid smid gnd_sw gnd npn13G2 Nx=1
xdstk2_3 smid smid gnd_sw gnd npn13G2 Nx=1
xdstk2_4 smid smid gnd_sw gnd npn13G2 Nx=1

* I tap, 0.42 mA at 3.3 V, so that its 0.45 kohm source lets the coupled bases settle
xri1 vcc ti gnd rppd w=2u l=4.95u
xdi ti ti xi gnd npn13G2 Nx=1
xri2 xi s gnd rppd w=2u l=9.67u

* Q tap, 1/3 to vcc and 0.59 to s, 0.65 kohm source
* The Q bases sit 50 mV lower than an equal split of the headroom would put them, because with
* the LO on the Q-quad collectors swing down with the I-quad emitters. The IF pair gives up
* that margin, which it has to spare.
xrq1 vcc tq gnd rppd w=2u l=15.15u
xrq2 tq s gnd rppd w=2u l=8.15u
xrq3 tq gnd_sw gnd rppd w=2u l=60.25u

* IF tap, 0.7 of s (tail sink Vds near 0.35 V)
xrb s bif gnd rppd w=1u l=9.79u
xrc bif gnd_sw gnd rppd w=1u l=28.36u

* follower bias, 0.08 V under vcc from the mirrored ilad current
* A cold follower carries 0.95 V of Vbe and 0.46 V of emitter swing at LO +3 dBm, so every
* 10 mV taken here comes off its peak Vce.
xrfol vcc fol gnd rppd w=2u l=2.03u
xrx fol ilad gnd rppd w=1u l=3.60u

* base feeds, 1.5 kohm (I) and 1 kohm (Q), against the 2 pF output couplings
* The LO onset lifts the I follower emitters by 17 mV, and the bases settle through these
* feeds and the tap. Lower I feeds would load the I drive, which has 5% to spare at slow_cold.
xrf_bi_p ti bi_p gnd rppd w=1u l=5.5u
xrf_bi_n ti bi_n gnd rppd w=1u l=5.5u
xrf_bq_p tq bq_p gnd rppd w=1u l=3.6u
xrf_bq_n tq bq_n gnd rppd w=1u l=3.6u
.ends ostmix_ladder
