Design review
=============

The plan was reviewed before any circuit was drawn up, by reading it against the requirements
and the locked limits and by hand calculation. Each finding below gives the failing case, its
severity, the fix taken into the plan, the test or run that covers it and what that test or run
shows now. DR11 came from a second reading of the plan and the limits, DR13 to DR21 from the
review of the first circuit in transistors, DR22 to DR26 from the review of the drawn core,
DR27 to DR34 from the review of the work planned beyond the specification, DR35 to DR39, DR44 and
DR45 from the review of the LO limiting amplifiers, DR40 to DR43 from the review of the redrawn
core, and DR46 to DR49 from the review of the down-conversion companion. Results are
from the schematic at the typical corner unless a corner is named, and from the extracted core
from DR22 on. A run that has not been made yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 22 18 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result now
   * - DR1
     - The kit gives every npn13G2 instance a 10% area sigma whatever its size. A plain
       degenerated pair then leaks -25 to -22 dBm of 2fLO at one sigma, and the I quad adds
       more at 300 mV of drive.
     - serious
     - Split MOS tail sinks with 45 pF between the emitters, so that DC balance rests on
       1400 um2 sinks. Quad devices built from repeated Nx=1 instances (16 for each I-quad
       device, 8 for each Q-quad device). I quad driven with 400 mV or more.
     - lo_leakage row, 8 fixed seeds at tt in CI; ``make leakage-64`` outside CI
     - Met on the extracted core. ``make leakage-64`` gives a worst of -42.25 dBm at LO 0 dBm and
       -38.13 dBm at LO +3 dBm (sample 42 both times, commit e23db70) and an rms 2fLO amplitude of 1.44 mV
       against the limit's 7.95 mV, after the IF stage redesign of DR13 and DR23. On the
       schematic the worst of 8 was -33.0 dBm and 64 samples gave 2 over the limit (rms
       3.7 mV). The I-quad area mismatch dominates, through the junction capacitances more
       than through the saturation current (doc/failures.rst).
   * - DR2
     - The gain budget left out the npn's own emitter resistance, so R_tot was 19 to 25 ohm and
       the gain near -0.5 dB at typical.
     - serious
     - R_tot of one side held under 10 ohm: 16 Nx=1 instances a side (1.8 ohm), 2.5 ohm of
       rppd and Vt/Ic.
     - function_typical and conversion_gain rows; ``make rtot``, on the schematic, since the
       extracted core no longer names the IF devices whose currents it needs
     - Met. With 32 instances a side ``make rtot`` gives 8.10 ohm at tt, 7.68 ohm at slow_cold
       and 8.51 ohm at fast_hot, on the schematic. The drawn core adds 0.177 ohm a side of wire
       in the IF emitter path (DR22), which the capacitance-only extraction cannot see and
       ``make rc-check`` measures.
   * - DR3
     - A four-way split into 50 ohm leaves 200 to 225 mV on the quads, and the gain would fall
       2 dB at -3 dBm.
     - serious
     - The hybrid drives 200 ohm per output and absorbs the follower input capacitance. Coils
       across the quad bases resonate their capacitance.
     - ``make lo-swing`` (conversion bench at 0 and -3 dBm); later the lo_power_1db row
     - Met. On the schematic at 0 dBm the I quad saw 470 mV and the Q quad 525 mV, and at
       -3 dBm 346 mV and 375 mV, with 6.12 dB of gain at both levels. With the core extracted,
       ``make lo-swing`` gives 495 mV and 540 mV at 0 dBm, and 357 mV and 385 mV at -3 dBm,
       where the gain falls from 7.61 dB to 5.30 dB. The drawn core needs more LO than the
       schematic did. The lo_power_1db stretch row (model) puts the gain within 1 dB of its
       peak at LO +2.64 dBm at tt and +2.83 dBm at slow_cold, against at most -3 dBm, so it is
       not met (clean-clone CI run of commit d367b1c).
   * - DR4
     - Followers with their bases 0.35 V under vcc reach 1.47 to 1.53 V at slow_cold and 3.6 V.
     - serious
     - Follower bases 0.15 V under vcc. The stress bench probes every npn and names the device
       that sets the peak.
     - vce_peak row at 3.6 V at every corner; a stress run at LO +3 dBm outside CI
     - Met at every corner: 1.432 V at tt, set by the Q quad (xqq1) since the change of
       DR14. The stress run showed a further fault, the common-mode 2fLO swing of the I-quad
       collectors (DR12). The +3 dBm run is recorded under DR15.
   * - DR5
     - With the IF off, the 60 GHz bin holds only residue, which fails a 0.1 dB settling test,
       so the leakage row could never pass.
     - serious
     - Settling is judged on the reported tone, with a floor of 1% of the limit's amplitude.
     - tests/test_spectrum.py (IF-off record, unsettled tone under the floor)
     - Passes.
   * - DR6
     - No cell set the follower base level, so with the hybrid terminations to ground the
       followers would sit at 0 V.
     - minor
     - The hybrid terminations return to the follower bias node, 0.15 V under vcc.
     - conversion bench, operating point (fol_v, follower_i_v, follower_q_v)
     - Met. fol is at 3.22 V and the follower emitters at 2.34 V (follower bias of DR15).
   * - DR7
     - A follower with an inductive source has a negative input resistance, about -500 ohm at
       29.5 GHz, which no stopper that keeps the drive can cancel.
     - minor
     - Judged with the hybrid in place: Re(Zs + Zin) above zero wherever Im(Zs + Zin) crosses
       zero, 1 to 150 GHz.
     - stability row at every corner; an AC run of the LO path at the corners
     - Stability row met at tt: 4.3e-5 mV of ringing 5 ns after a step that moves the quad
       bases by 22 mV. With the base coils the follower input conductance at 29.5 GHz is
       +0.07 mS. The 1 to 150 GHz AC run has not been made.
   * - DR8
     - The gain's worst case is hot with wcs passives, not slow_cold, because rsil rises
       3100 ppm/K.
     - minor
     - Degeneration in rppd, and the gain budget held at that crossing.
     - ``make crossings``; the conversion_band rows at 57 and 64 GHz, slow and hot, 3.0 V
     - Met. The gain is lowest at the top of the band when slow and hot at 3.0 V, where 64 GHz
       read -0.35 dB with the Q base coil centred at fLO and reads 1.54 dB with it above the
       band (doc/failures.rst).
   * - DR9
     - A P1dB sweep that ends before the 1 dB point returns its last step.
     - minor
     - Levels up to 0 dBm, and a search with no crossing fails.
     - tests/test_spectrum.py (curve that never compresses)
     - Passes. The p1db bench gives -4.5 dBm at tt.
   * - DR10
     - The CI run count did not add up.
     - minor
     - P1dB at five levels, about 40 transient runs in CI.
     - .ci/run prints its wall time, and the README records it
     - See the README.
   * - DR11
     - gain_delta_db and agreement_db had no sign convention. A signed later-minus-earlier
       change of -3 dB passes a maximum of 1.0 dB however hard the mixer compresses, and a
       model 4 dB low would pass the agreement row.
     - serious
     - Both are absolute differences in dB.
     - tests/test_spectrum.py (gain change of +3 dB and -3 dB both print 3.0); the model
       bench (ostmix/model_bench.py) prints agreement_db as abs(model - transistors)
     - gain_delta_db passes its tests. agreement_db is 0.30 dB at tt (model 7.91 dB, extracted
       transistors 7.61 dB, clean-clone CI run of commit d367b1c).
   * - DR12
     - Found in the first stress run. The I-quad emitters follow the full-wave LO, and the
       single-ended collector tanks resonate for common mode too, so the collectors swung
       0.34 V at 2fLO and the I quad peaked at 1.498 V.
     - serious
     - A series LC common-mode trap at the load, tuned to 2fLO.
     - vce_peak row
     - Met. The I quad peaks at 1.366 V at tt and 1.396 V at slow_cold (stress bench, 3.6 V).
   * - DR13
     - The 2fLO leakage comes from the I-quad base-emitter capacitance. An off device still
       passes displacement current into the shared emitter node, taken from its partner's
       collector, so the 2fLO output current is about A w (4/3 pi) times the capacitance
       difference between the two diagonals. With 473 mV of drive and 64 Nx=1 instances
       (about 2.4 fF each, 10% area sigma each) that is about 70 uA sigma, against 3.7 mV rms
       measured over 64 samples. This term grows with drive and with the square root of the
       instance count, while the static term falls with both.
     - serious
     - Deferred until the rest of the specification is built. The plan is to raise the IF
       transconductance (less degeneration, a larger bypass, the compression row checked)
       and spend the surplus gain on load resistance, judging each step on 64 samples, since
       the kit draws mismatch per instance in netlist order and any inserted device
       reshuffles the 8 CI samples. The drawn core is common centroid with mirrored routing
       so that the layout adds no diagonal imbalance of its own.
     - lo_leakage row; ``make leakage-64``; the 4 fF check below
     - Met with margin. The IF pair went to 32 instances a side (R_tot 8.10 ohm at tt) and a
       160 ohm rppd across the outputs gives the surplus gain back, so leakage minus gain went
       from about -43 dB to -47.4 dB at tt (worst of 64 at LO 0 dBm, -42.25 dBm, against
       5.17 dB of gain, commit e23db70). See DR23 and DR29. The 4 fF check was run on the schematic at tt with
       the leakage bench's 8 samples and a plain 4 fF capacitor added in a copy of the core.
       Beside the base-emitter junction of xqi2 it moved sample 2 from -33.0 to -29.7 dBm.
       Beside xqi1 it cancelled part of that sample's imbalance (-37.4 dBm), and every other
       sample gathered near -37.5 dBm, which is the -37.6 dBm that the formula gives for
       4 fF alone.
   * - DR14
     - At slow_cold and 3.0 V with the LO on, the Q-quad collectors swing down with the I-quad
       emitters, and the Q quad fell to 0.481 V of Vce and -0.479 V of Vcb (conversion bench
       at slow_cold), while the IF pair kept 0.82 V.
     - minor
     - Q tap lowered so that the Q bases sit 49 mV lower, with the ladder's slopes kept
       (0.694, 0.361 and 0.046 against 2/3, 1/3 and 0, from operating points at 3.0 and 3.6 V
       at slow_cold). The conversion bench prints the lowest Vce and Vcb of every npn level
       over the two measured periods (vce_min_if_v to vcb_min_fol_v).
     - conversion bench at every corner
     - Improved. At slow_cold the Q quad keeps 0.545 V of Vce and -0.415 V of Vcb, the IF pair
       0.771 V and -0.117 V, the I quad 0.666 V and -0.234 V. The Q-quad Vcb is still 15 mV
       under the plan's -0.4 V, and a lower Q tap would take the Q-quad peak at LO +3 dBm and
       3.6 V (1.487 V, DR15) over 1.5 V. At tt the Q quad keeps 0.697 V and -0.199 V. These
       are schematic figures. With the core extracted, ``make crossings`` gives the Q quad
       0.575 V and -0.362 V at slow_cold, and at least 0.614 V and -0.206 V at the other
       crossings.
   * - DR15
     - The Q follower peaked at 1.460 V at slow_cold and 3.6 V. A cold follower carries
       0.95 V of Vbe, 0.19 V of bias drop and the emitter swing, so the stress run at
       LO +3 dBm gave 1.594 V (xbufq.xqf_p1).
     - minor
     - Follower bias raised by 105 mV to 0.08 V under vcc. The follower Vcb then reaches
       -0.24 V at slow_cold and 3.0 V with LO 0 dBm.
     - vce_peak row; ``make stress-lo`` (stress bench at 3.6 V, LO +3 and +5 dBm)
     - Met. At LO +3 dBm the peak is 1.487 V, set by the Q quad (xqq2), and the Q follower
       reaches 1.482 V. At LO 0 dBm and 3.6 V the vce_peak row gives 1.432 V at tt,
       1.410 V at slow_cold and 1.438 V at fast_hot, each set by the Q quad. ``make lo-swing``
       gives 470 mV on the I quad and 525 mV on the Q quad at tt (346 mV and 375 mV at
       -3 dBm), and the conversion bench 422 mV and 572 mV at slow_cold. At slow_cold and 3.6 V
       with LO 0 dBm the followers peak at 1.348 V, against 1.460 V before. With the core
       extracted, the stress at +3 dBm and slow_cold gave 1.495 V, set by the Q follower
       (xbufq.xqf_n1). With the drive limit of DR26 ``make stress-lo`` gives 1.414 V there, set
       by the Q quad, and 1.460 V and 1.477 V at tt and fast_hot.
   * - DR16
     - The LO onset lifts the I follower emitters by 17 mV, and the 2 pF couplings pass it to
       the quad bases, which relax through the 2 kohm feeds and twice the tap's 0.9 kohm
       source. The I-quad base common mode still moved 1.47 mV/ns at 8 ns and 0.58 mV/ns at
       16 ns at slow_cold.
     - minor
     - Taps of half the source resistance, feeds of 1.5 kohm (I) and 1 kohm (Q). The
       common-mode time constant falls from about 8.5 ns to 5.3 ns, and the I drive from
       424.7 mV to 422.0 mV at slow_cold.
     - conversion bench (drift_i_mv_per_ns and drift_q_mv_per_ns over the two measured
       periods); ``make settle-16ns``
     - Bounded. Over 12 to 16 ns the I-base common mode moves -0.39 mV/ns and the Q-base
       -0.13 mV/ns. Over 4 to 8 ns the drift is -1.49 mV/ns at slow_cold, -1.41 mV/ns at tt
       and -1.10 mV/ns at fast_hot, no better than before, because that window lies near the
       time constant. The lowest I-quad Vce moves by 9 mV from the 8 ns run to the 16 ns run.
       With the core extracted, the 16 ns run at slow_cold gives -0.31 mV/ns and
       -0.37 mV/ns over 12 to 16 ns, and a gain of 6.06 dB, the same as at 8 ns (``make
       settle-16ns`` at commit e23db70).
   * - DR17
     - No supply decoupling on chip, and the benches fed vcc from an ideal source through
       0.1 ohm. Behind a 1 nH bond wire with 60 fF of pad, vcc sees 34 ohm at 4.1 GHz and
       11.8 ohm at 59 GHz (AC of the whole circuit at its operating point).
     - minor
     - 7.5 pF cap_cmim in series with a 20 ohm rppd, and 1 pF beside it, at the load coils
       and at each LO buffer's collectors. The three 20 ohm branches together damp the bond
       wire against 22.5 pF. The harness and the lo_ac bench feed vcc through 0.1 ohm, a
       1 nH bond wire with 0.12 ohm and 60 fF of pad.
     - lo_ac bench at every corner (supply_z_peak_ohm); stability, stress and leakage rerun
       with the supply model
     - vcc peaks at 10.5 ohm at 1.08 GHz and is 0.91 ohm at 59 GHz (9.7 and 11.6 ohm peaks
       at slow_cold and fast_hot, 7.1 ohm at 1.9 GHz with a 0.5 nH wire). Ringing
       4.2e-5 mV, 4.2e-5 mV and 4.0e-5 mV at tt, slow_cold and fast_hot, the same as without
       the decoupling, so the ring row does not see the supply. Peak Vce at 3.6 V is 1.378 V
       (Q quad), 1.464 V (Q follower) and 1.382 V (Q quad). Leakage at tt, worst of 8, is
       -38.1 dBm, but the new devices ahead of the core reshuffle the mismatch draws, so
       this says nothing about DR13. The 64-sample run (``make leakage-64``) still has 1 of
       64 over the limit (-34.0 dBm), a median of -44.0 dBm and an rms peak amplitude of
       3.66 mV, as before.
   * - DR18
     - The coil model gave every coil 4 fF of winding capacitance, from 41 pH to 1.1 nH.
       With the capacitance scaled to the coil, the hybrid lost its balance. At 29.5 GHz
       and LO 0 dBm the quad drive went from 483 mV (I) and 538 mV (Q) to 421 mV and
       579 mV (AC at the operating point).
     - minor
     - The winding capacitance goes with the square root of the inductance, 20 fF at
       1.1 nH and 3.9 fF at 41 pH, as for a planar spiral of fixed track and spacing. The
       hybrid's output arms absorb the extra capacitance, its -45 degree coil is 700 pH and
       its terminations are 229 ohm (I), 177 ohm (q_p) and 216 ohm (q_n).
     - ``make lo-swing``
     - Met. At 0 dBm the I quad sees 478 mV and the Q quad 529 mV (Q over I 1.108, against
       1.114 before). At -3 dBm they see 352 mV and 378 mV. Across the corners at 0 dBm the
       I quad sees 426 mV at slow_cold and 511 mV at fast_hot.
   * - DR19
     - 5 fF on out_p and out_n and no bottom plate on the output cmim. With 25 fF on each
       output and 10 fF of plate at each RF pad, the load's peak fell from 59.0 to 54.0 GHz
       and 60 GHz sat 1.05 dB below it (AC at the operating point, differential current
       into out_p and out_n, output across the PA-driver model).
     - minor
     - 25 fF on out_p and out_n in the load cell, 10 fF of plate at rf_p and rf_n (the oxide
       term of the kit's cap_rfcmim at 25.8 um), load coils from 41 pH to 33 pH. The core
       keeps its own 5 fF estimates until its layout is extracted.
     - lo_ac bench at every corner (load_peak_ghz, load_57_db, load_64_db); conversion
       bench
     - The load peaks at 60.2 GHz at tt, with 57 and 64 GHz 0.37 dB and 0.45 dB below
       60 GHz. The peak moves to 58.1 GHz at slow_cold and 62.6 GHz at fast_hot. Gain at
       60 GHz is 5.93 dB, 7.12 dB and 4.42 dB at tt, slow_cold and fast_hot, supply power
       103.95 mW at tt. The extracted core replaced the core's own estimates with 43.5 fF on
       each of out_p and out_n, and the load coils went to 28 pH. The lo_ac bench then puts
       the peak at 60.1 GHz at tt, 58.3 GHz at slow_cold and 62.1 GHz at fast_hot, with 57
       and 64 GHz within 1.05 dB of 60 GHz at every corner.
   * - DR20
     - The stability row runs with gear at 0.5 ps, which damps modes at 100 to 150 GHz, so
       its 4e-5 mV of ringing proves little.
     - minor
     - An AC run of the LO path from 1 to 150 GHz, with a series source cut in front of
       each follower input, gives Zs + Zin directly. A mode would show as Re at or below
       zero where Im crosses zero.
     - lo_ac bench at every corner (crossings_i, crossings_q, x_margin_i_ohm,
       x_margin_q_ohm); tests/test_loop_impedance.py
     - No crossing at any corner (``make lo-ac`` at commit e23db70). Im(Zs + Zin) stays
       negative from 1 to 150 GHz at all four inputs, so no series resonance exists for the
       follower's negative resistance to feed. Re is at or below zero only below 7 to 10 GHz,
       where Im is below -736 ohm. Im comes closest to zero at i_n at 150 GHz (-52 to
       -54 ohm, Re +25 to +30 ohm) and at q_p near 56 to 60 GHz (-66 to -85 ohm, Re +141 to
       +159 ohm). Before the hybrid of DR18, q_p came to -12 ohm at slow_cold.
   * - DR21
     - Comments disagreed with the circuit (sink drain voltage, base coil capacitance, tail
       current), and the fT table generator named the kit's path.
     - minor
     - Comments corrected to the present circuit. ``python3 -m ostmix.ft_table`` reads the kit
       from PDK_ROOT and stops with a message when it is not set.
     - reading; ``make tables``
     - Corrected. ``make tables`` reproduces the committed tables exactly, and with PDK_ROOT
       unset the generator stops with "PDK_ROOT is not set".
   * - DR22
     - The IF emitter path of the first drawn core ran along wire that the capacitance-only
       extraction cannot see. Each emitter spine was one 0.8 um Metal3 strip about 198 um long
       from the IF pair past both tail rows to the degeneration resistor. Extracted with
       resistance, the IF emitters saw 24.7 ohm (e_p) and 31.0 ohm (e_n) more, R_tot went from
       9 to about 35 ohm and the gain fell to -3.79, -3.69 and -4.94 dB at tt, slow_cold and
       fast_hot.
     - serious
     - The core redrawn so that each half of the IF pair lands straight on its degeneration
       resistor, the resistor's lower terminal stacks onto the bypass plates, and the long edge
       runs carry only the sinks' DC. Straps on upper metal join the stacked arrays. The layout
       script prints every signal path's resistance against its budget and writes no GDS when
       one is over.
     - ``make rc-check``; the path table printed by layout/ostmix_core.py
     - Met. The IF emitter path is 0.177 ohm a side (budget 0.2). ``make rc-check`` gives
       4.901 dB against 5.175 dB at tt (-0.274 dB) and 3.445 dB against 3.729 dB at fast_hot
       (-0.285 dB) at commit e23db70, against -11.4 dB of difference on the first core.
   * - DR23
     - The 8 CI seeds are a benign draw for the extracted netlist, whose device order and
       dummies move the kit's per-instance draws. Over seeds 1 to 8 the I-quad output area
       imbalance has an rms of 0.41 against an expected 0.80, so the CI row showed -44.4 dBm
       while 64 samples reached -35.7 dBm.
     - serious
     - The IF stage redesigned (DR13). The docs quote the 64-sample figure beside the CI row.
     - ``make leakage-64`` on the extracted core, worst of 64 at most -38 dBm
     - Met with margin on 64 samples. The IF pair has 32 devices a side and a 160 ohm rppd
       across the outputs. ``make leakage-64`` gives a worst of -42.25 dBm (sample 42) at LO 0 dBm and -38.13 dBm
       (sample 42) at LO +3 dBm (extracted core, commit e23db70). The README quotes these beside the CI row.
   * - DR24
     - The quad bases carried no estimate for the 2 pF couplings' plates or routes, and the
       qlo ports sat 52.5 um inside the core outline. With 16 fF of plate and 10 fF of route on
       each base the gain fell from 7.61 to 7.23 dB at tt.
     - minor
     - Plate and route estimates in ostmix_lobuf (see DR34). The Q ports come out at the
       core's edge.
     - conversion bench
     - Met. 6 fF of top plate and route on each quad base. The Q ports sit on the core's
       side edges. The gain is 5.08 dB at tt with the lighter redrawn core and the retuned
       coils (conversion bench).
   * - DR25
     - The model misses the extracted transistors across the band (+1.14 dB at 57 GHz at tt)
       and understates their variation across 57 to 64 GHz (2.44 dB against 1.08 dB at
       fast_hot), so the band row has less margin than it shows.
     - serious
     - The cause is the LO drive while the quads convert, not the load: the Q buffer's sink
       limits the Q drive more at the top of the band, and the angle between the drives opens
       from 96 to 107 degrees at fLO 31.5 GHz (tt), while the output tank keeps its shape at rest
       within 0.13 dB (doc/failures.rst). Each of the model's LO sections ends in a drive limiter,
       and the sections, limits and switching are fitted to the quad drives and conversion of
       the mixer in place at LO -6, -3 and +3 dBm at 29.5 GHz and at LO 0 dBm at fLO 28.0 and
       31.5 GHz, two whole-mixer runs more at each corner.
     - ``make band-check``; the model bench prints band_edge_fit_db
     - Not met at 64 GHz (``make band-check`` at commit e23db70, model against extracted core,
       LO 0 dBm, three corners). The model is within 0.46 dB of the transistors at every band
       point but 64 GHz at tt (+0.53 dB) and slow_cold (+0.66 dB), listed in signoff/pending.
       Across the five points the transistors vary 0.94, 1.86 and 0.87 dB at tt, slow_cold and
       fast_hot, and the model's band_flatness is 0.49, 1.12 and 0.88 dB, all under the
       specification's 3 dB.
   * - DR26
     - The Q follower peaks at 1.604 V at LO +5 dBm (slow_cold, 3.6 V, IF -20 dBm), about
       55 mV per dB of LO above +3 dBm.
     - serious
     - The Q buffer's drive is limited by its sink. At 1.4 mA its follower cannot pull the
       emitter down as fast as the load asks above about +1 dBm, so its emitter rises with the
       drive. The I buffer's 4 mA already runs short near 0 dBm into the heavy I quad.
     - stress bench at LO +5 dBm, slow_cold and 3.6 V
     - Met at slow_cold. At LO +5 dBm, 3.6 V and IF -20 dBm the followers peak at 1.306 V (I)
       and 1.259 V (Q) (``make stress-lo`` at commit e23db70). The gain at LO -3 dBm is 3.37,
       4.44 and 1.86 dB at tt, slow_cold and fast_hot (conversion bench, rows of the project's
       own).
   * - DR27
     - The wiring budgets spent more than the 0.5 dB that the resistive check allows. The
       PCell's own emitter cuts already make 0.16 ohm a side.
     - serious
     - The 0.5 dB split into ohms: 0.2 ohm a side in the IF emitter path, 0.5 ohm on out, m
       and c, 2 ohm on the quad bases, at typical sheet and via resistance.
     - the path table of layout/ostmix_core.py; ``make rc-check``
     - Met on every budgeted path (the table in doc/layout.rst). The m path with one Q
       device conducting is 1.09 and 1.12 ohm, over 0.5 ohm. It has no budget of its own and the
       resistive extraction cannot show it, because the m nets touch npn terminals only.
   * - DR28
     - At LO +5 dBm the Q quad passes 1.5 V too (1.525 V, slow_cold, 3.6 V). Its peak is the
       I-tap to Q-tap difference plus the single-ended I drive, so a collector drop in the
       followers leaves it where it is.
     - serious
     - The drive limit of DR26. The Q sink was chosen at 1.4 mA between the Vcb at +3 dBm and
       the gain.
     - stress at LO +5 dBm; conversion at LO +3 dBm, slow_cold, 3.0 V
     - Met at slow_cold and tt, open at fast_hot. At LO +5 dBm, slow_cold and 3.6 V every level
       stays under 1.5 V (Q quad 1.390 V, I quad 1.344 V, IF pair 1.250 V, followers 1.306 V,
       ladder diodes 0.906 V), and the Q quad reaches 1.461 V at tt and 1.513 V at fast_hot
       (``make stress-lo`` at commit e23db70), the last listed in signoff/pending. At LO +3 dBm
       every corner is met (1.370 to 1.456 V). The Q quad's lowest Vcb at +3 dBm, slow_cold and
       3.0 V is -0.355 V (``make lo-swing``).
   * - DR29
     - The capacitive leakage rises 3.5 dB for 3 dB of LO, so a target at LO 0 dBm alone does
       not hold at +3 dBm.
     - serious
     - The drive limit of DR28 stops the growth above 0 dBm. Targets at both LO levels, and
       the gain and leakage trade recorded where both cannot be met.
     - ``make leakage-64`` at LO 0 and +3 dBm
     - Met. With the drive limit the Q drive grows 2.4 dB from LO 0 to +5 dBm at slow_cold. The
       worst of 64 samples is -42.25 dBm at LO 0 dBm and -38.13 dBm at LO +3 dBm, 4.1 dB
       apart (commit e23db70). The trade, with only the 160 ohm shunt changed (extracted core, on the redrawn
       core before the lighter wiring and the buffer retune): no shunt 7.03 dB at fast_hot
       with an estimated -40.1 and -37.0 dBm, 220 ohm 4.66 dB with -42.3 and -39.2 dBm,
       160 ohm 3.92 dB with -43.21 and -40.15 dBm from 64-sample runs, 130 ohm 3.33 dB with
       -43.9 and -40.9 dBm. The estimates shift the 160 ohm runs by each setting's change of
       nominal 2fLO. 160 ohm is the point chosen, the most margin that leaves fast_hot near
       1 dB over the 3 dB aim.
   * - DR30
     - Power-down by opening the ladder at its vcc end would leave the I quad and the
       followers at 3.6 V of Vce in standby.
     - serious
     - The ladder is opened at its ground end by a 1000 um sg13_hv_nmos, and a pull-down on
       nbias stops every sink. A 100 um sg13_hv_pmos lifts the IF bias tap with the other taps
       when en falls, since the slow IF tap alone took the IF pair to 1.70 V on the way into
       standby (Design failures, "IF pair over 1.5 V on entering standby").
     - standby_current and standby_vce rows (standby bench, each corner, and 3.6 V for the
       Vce); the planted fault of the ladder switched at its vcc end
     - Met on the extracted core in ``make signoff`` at commit e23db70. Standby current into vcc
       0.018 to 0.052 uA. Peak Vce from en falling on 1.217 V at 3.6 V (slow_cold, the I quad in
       the first nanosecond), and at most 0.649 V once settled (I followers, slow_cold). With the ladder
       switched at its vcc end the followers reach 2.19 V at fast_hot (commit 649a015, a
       scratch copy with the fault's patch).
   * - DR31
     - The tail-sink Vds floor is lowest at fast transistors, hot and 3.0 V (0.329 V on the
       schematic), and the first drawn core's DC routes dropped 40 to 52 mV more.
     - minor
     - The sink drain runs widened to 1.13 ohm, a 7.5 mV drop at the tail current. Doubling
       the IF pair lowered its Vbe and raised the sinks' drain.
     - conversion bench (sink_vds_min_v); ``make crossings``
     - Not met at one crossing. The conversion bench prints sink_vds_min_v. At the crossing of
       slow transistors and passives, hot and 3.0 V it is 0.286 V, about 0.279 V at the sink
       once the route drop is taken off, listed in signoff/pending. The next lowest is 0.337 V,
       with fast transistors and slow passives, hot and 3.0 V (``make crossings`` at commit
       e23db70, extracted core).
   * - DR32
     - A wake-up from power-down is set by the IF bias tap (about 78 ns, 0.37 us to 10 mV),
       and a wake-up transient at the 0.5 ps step would take about 100 minutes.
     - minor
     - The wake-up bench follows the bias with the LO off at a 2 ns step, then runs one 8 ns
       conversion at 0.5 ps from the woken state. It was budgeted at under two minutes of CPU a
       corner and takes 55 to 67 s in the sign-off run at commit e23db70, with the other benches
       beside it. The IF tap is neither precharged nor buffered, because it
       leaves the wake-up at half its limit, and a precharge to its working level would draw a
       divider's current in standby.
     - wake_up, wake_vce and wake_conversion_gain rows (wake-up bench, each corner, and 3.6 V
       for the Vce)
     - Met on the extracted core in ``make signoff`` at commit e23db70. Wake-up 0.434, 0.501
       and 0.367 us at tt, slow_cold and fast_hot, set by the IF tap (0.525 us at slow_cold and
       3.6 V). Gain from the woken state 5.17, 6.06 and 3.73 dB. Peak Vce while waking 1.396 V
       (Q quad, tt, 3.6 V).
   * - DR33
     - A band fit checked only at the points it was fitted on is circular.
     - minor
     - The band check adds 58 and 62 GHz, which no fit uses. The two runs in place at the band
       edges are counted against the CI time.
     - ``make band-check``
     - Met at 58 and 62 GHz (``make band-check`` at commit e23db70, model against extracted
       core): +0.04 and +0.27 dB at tt, -0.07 and +0.46 dB at slow_cold, +0.18 and +0.23 dB at
       fast_hot. The model bench takes
       74, 71 and 80 s of wall time at tt, slow_cold and fast_hot against 69, 44 and 48 s
       before, each run alone on the same machine.
   * - DR34
     - DR24's estimate put the couplings' bottom plates on the quad bases, while a drawn
       buffer puts them on the follower side; 20 fF moved on a 116 to 146 fF base detunes the
       base tank by 6.5 to 8%.
     - minor
     - The couplings' top plate (first terminal of cap_cmim) faces the quad base, with 6 fF
       of plate and route there, and the 20 fF bottom plate sits on the follower emitter.
     - conversion bench
     - Met. The I base coil (300p) is tuned for the redrawn core's base wiring and the plates,
       and the Q coil (300p) sits above the band. The quads see 494 mV (I) and 465 mV (Q) at LO
       0 dBm at tt (``make lo-swing`` at commit e23db70).
   * - DR35
     - A limiter with 8 dB of small-signal gain is not limiting: at LO -3 dBm it would give about
       0.68 of its +8 dBm drive, and about 990 mV of I drive at +8 dBm.
     - serious
     - An undegenerated pair as a current switch (ostmix_loamp), held to a drive at -3 dBm of at
       least 97% of the drive at +8 dBm.
     - conversion bench at LO -3, +5 and +8 dBm; lo_power_1db
     - Not built yet, listed in signoff/pending.
   * - DR36
     - The saturated drive left no margin for stress and leakage at +8 dBm (Q quad about
       1.51 V at fast_hot, 3.6 V).
     - serious
     - The level set about 1 dB under today's +3 dBm drive, every npn in the +8 dBm stress list.
     - stress at LO +8 dBm; ``make leakage-64`` at LO 0 and +5 dBm
     - Not built yet, listed in signoff/pending.
   * - DR37
     - The model's switching fit rests on one point behind a limiter.
     - serious
     - Switching fitted from the core at set drives, the limiter from LO -12 to +8 dBm.
     - model bench fit figures; a transistor LO sweep at tt
     - Not built yet, listed in signoff/pending.
   * - DR38
     - A power-down of ostmix would stop the companion's LO, and both quad sets double the
       follower current.
     - serious
     - The LO chain's enable and power share are decided in the companion's plan; until then en
       gates the whole chain, as it does now.
     - the companion's review
     - Open until the companion is planned in detail, listed in signoff/pending. en turns off
       the whole LO chain today (standby bench).
   * - DR39
     - A limiter tail mirrored from the fixed iref follows the rppd sheet (1.6 to 1.9 dB of
       drive spread).
     - serious
     - The tail from a voltage across rppd in the same cell.
     - conversion bench at the corners and crossings
     - Not built yet, listed in signoff/pending.
   * - DR40
     - ``make rc-check`` sees half the wiring, since the resistive extraction ties every npn
       terminal to its label; with the npn-side figures added the loss is -0.50 dB, not -0.25 dB.
     - serious
     - Gate m and c on their one-device figures; add the npn-side wire figures to the check.
     - ``make rc-check``; the layout table
     - Not built yet, listed in signoff/pending.
   * - DR41
     - The spectrum benches wrote an LO of 29.5 GHz whatever LO they ran at, so a run at
       ``--at flo=28e9`` read the wrong bins or failed as unsettled.
     - moderate
     - The conversion, compression, leakage and p1db decks write the simulated fLO
       (``.csparam lo_hz={flo}``). The band check also judges the LO -3 dBm gain at each band
       point.
     - ``make band-check`` (conversion bench at fLO 28.0 to 31.5 GHz, LO 0 and -3 dBm)
     - Met at commit e23db70. The conversion bench settles at every band point (4.87 dB at
       57 GHz at tt, extracted core). At LO -3 dBm the lowest gain over the band is 2.50 dB at
       64 GHz at tt, 2.87 dB at 64 GHz at slow_cold and 1.15 dB at 57 GHz at fast_hot, above
       the project's 0 dB.
   * - DR42
     - At LO +5 dBm the Q-base bias still drifts 9 to 13 mV/ns at 8 ns, and the Q quad's peak
       Vce is 20 to 37 mV higher at 24 ns.
     - moderate
     - Faster settling of the couplings' bias, and a drift row at LO 0 and +8 dBm.
     - conversion and stress benches; one 24 ns run
     - Not built yet, listed in signoff/pending.
   * - DR43
     - The m and c budgets show the figure with both Q devices on; c's one-device 0.516 ohm is
       listed nowhere; a comment in ostmix_lobuf gives the Q sink's Vds wrongly.
     - minor
     - One-device figures in the table and the pending list; the comment corrected.
     - the layout table; reading
     - Not built yet, listed in signoff/pending.
   * - DR44
     - Limiter inputs wired straight to the hybrid would forward-bias the base-collector
       junction by 0.56 to 1.0 V.
     - serious
     - Inputs coupled through capacitors to a tap that follows vcc one for one.
     - conversion at +8 dBm, slow_cold, 3.0 V; stress at +8 dBm
     - Not built yet, listed in signoff/pending.
   * - DR45
     - A resistor load to vcc centres the limiter's outputs 0.38 V under vcc and takes the I
       follower to about 1.62 V.
     - serious
     - A coil across the outputs carries the DC, with a shunt rppd setting the level.
     - conversion bench; stress bench
     - Not built yet, listed in signoff/pending.
   * - DR46
     - The companion's RF pair at 3 mA a side cannot give 0 dBm of IIP3 with gain.
     - serious
     - The RF stage sized from the IIP3 row (about 4.6 mA a side).
     - the companion's two-tone bench
     - Not built yet, listed in signoff/pending.
   * - DR47
     - A resistive IF load leaves the companion's stack short at slow_cold and 3.0 V.
     - serious
     - PMOS current-source loads with a common-mode loop.
     - the companion's conversion and loop benches
     - Not built yet, listed in signoff/pending.
   * - DR48
     - The LO chain's bias is made inside the transmit core, so the receive mode has no LO
       with the transmit core off.
     - serious
     - A bias cell outside both cores with three gated branches.
     - the companion's mode benches
     - Not built yet, listed in signoff/pending.
   * - DR49
     - A mode-change bench with the LO on for 1 us would take about 2 hours a run.
     - serious
     - Bias followed at a coarse step, then a short conversion, as the wake-up bench does here.
     - the companion's mode bench; the CI time
     - Not built yet, listed in signoff/pending.
