Design failures
===============

Each entry names the run that showed the failure, its cause and the fix. All runs are on the
schematic at the typical corner unless stated.

LO hybrid unbalanced by the follower input
------------------------------------------

The first hybrid put 0.30 V on the I outputs and 0.98 V on the Q outputs (peak differential at
0 dBm, AC run of the whole circuit at its operating point). Its shunt arms had been computed for
bare 200 ohm terminations. The follower base with its stopper looks like -1.4 mS in parallel
with 28 fF at 29.5 GHz, which detuned every arm. We measured that admittance in the same AC run,
absorbed the capacitance into each arm and set the terminations so that the total is 200 ohm.
The outputs then came within 5% of each other.

LO buffer loaded by its own sink
--------------------------------

With the 800 um sink drain tied straight to the follower emitter, only 68% of the base swing
reached the quad bases. The sink drain adds about 0.3 pF at the emitter. A 150 ohm rppd between
emitter and sink, later 300 ohm, hides it. The drop is 1.2 V at 4 mA, which leaves the sink
0.65 V of drain voltage at 3.0 V and slow_cold.

I-quad collectors swinging with the common-mode 2fLO
----------------------------------------------------

The first stress run at 3.6 V gave 1.498 V on the I quad against the 1.5 V limit. The I-quad
emitters follow the full-wave rectified LO, so their capacitance draws a common-mode current at
59 GHz, and the two Q 10 tanks turn it into 0.34 V of collector swing (3.20 V to 3.88 V at
3.6 V). Because the tanks are single ended, they resonate for common mode as well. A series LC
trap from the two outputs (50 fF from each output to a 73 pH coil to ground) gives the common
mode a low impedance at 2fLO while the differential signal only sees 50 fF to a virtual
ground. The peak fell to 1.43 V, and to 1.39 V once the I quad and the load were resized.

2fLO leakage from I-quad area mismatch
--------------------------------------

The lo_leakage row failed in one of its eight samples from the first run on. The table lists
each attempt (leakage bench, 8 samples at tt, worst sample).

=====  ============================================================  ==========  ==============
try    I quad and LO drive                                           I drive     worst sample
=====  ============================================================  ==========  ==============
1      8 instances a device, 2 pF coupling                           422 mV      -34.3 dBm
2      16 instances a device, same buffer                            330 mV      -36.0 dBm
3      16 instances, tanks across the quad bases, 300 ohm emitter    474 mV      -33.8 dBm
       feeds
4      as 3, load coils retuned to 41 pH                             473 mV      -33.0 dBm
=====  ============================================================  ==========  ==============

The failing sample is sample 2 each time. We took it apart by running a nominal circuit with
the npn areas of that sample copied into one group of devices at a time. The I quad alone
reproduces the leakage (-33.7 dBm), while the IF pair (-59 dBm), the Q quad (-66 dBm) and every
MOS and passive mismatch together (-66 dBm) do not. In that sample the two I devices on rf_p are
3% small and the two on rf_n 4% large, a 2.8 sigma draw of exactly the combination that
unbalances the outputs.

The kit applies one area draw to the saturation current, the resistances and the junction
capacitances of each instance. Splitting the effect in a copy of the model showed that the
capacitances give most of the leakage and the saturation current and resistances the rest,
in quadrature. The capacitive part rises with LO drive (+3.5 dB for +3 dB of LO) and with
the square root of the instance count, while the static part falls with both. More instances
or more drive therefore buy little. Try 2 passed only because its drive had fallen below the
400 mV that the I quad needs.

A 64-sample run of design 4 (``make leakage-64``) gave 2 of 64 samples over the limit
(-33.0 dBm and -33.6 dBm), a median of -46 dBm and an rms 2fLO amplitude of 3.7 mV against
the limit's 7.95 mV. The row stays open in signoff/pending.

With the core drawn and extracted, the same 64-sample run (``make leakage-64``) gave no sample
over the limit. The worst is -35.7 dBm (sample 51), the median -46.8 dBm and the rms 2fLO
amplitude 2.82 mV, and the eight CI samples reach -44.4 dBm at worst. With no mismatch the
extracted core gives -59.4 dBm (``make leakage-nominal``), so the layout adds little of its own.
That run did not show a better layout. The extracted netlist holds the devices in another
order, with 24 dummies among them, so every sample is a different draw, and over seeds 1 to 8 the
I-quad output area imbalance happened to be small (rms 0.41 against an expected 0.80). The eight
CI samples were a benign draw, and 0.7 dB is all the margin that the 64 samples showed. The IF
stage redesign below is the fix.

Q-quad headroom with the LO on
------------------------------

The conversion bench at slow_cold (3.0 V), once it printed the lowest Vce and Vcb of each npn
level, gave 0.481 V and -0.479 V on the Q quad against 0.820 V and -0.068 V on the IF pair. The
ladder split the DC headroom evenly, but with the LO on the Q-quad collectors follow the
I-quad emitters, which sit a Vbe under the higher I base and swing down at every crossing. We
lowered the Q tap so that the Q bases sit 49 mV lower at the same slopes, and gave the taps half
their source resistance for the drift below. The Q quad now keeps 0.545 V and -0.415 V, and the
IF pair 0.771 V and -0.117 V.

Follower over 1.5 V at LO +3 dBm
--------------------------------

The stress bench at slow_cold, 3.6 V and LO +3 dBm gave 1.594 V on the Q follower
(xbufq.xqf_p1), against 1.460 V at LO 0 dBm. Its Vce is the bias drop under vcc (0.19 V), a
cold Vbe (0.95 V) and the downward emitter swing (0.46 V at +3 dBm), and the drop does not
depend on the supply. We raised the follower bias to 0.08 V under vcc. The same run gives
1.482 V on the Q follower and 1.487 V on the Q quad, which now sets the peak.

Quad bases drifting after the LO starts
---------------------------------------

The conversion bench at slow_cold showed the I-quad base common mode moving -1.47 mV/ns over
4 to 8 ns, and -0.58 mV/ns over 12 to 16 ns in a 16 ns run. The quad-base levels written out
from the same deck showed the cause. The I follower emitters rise 17 mV as soon as the LO starts,
the 2 pF couplings pass the step to the bases, and the bases return through the 2 kohm feeds
and twice the tap's source resistance, a time constant near 8.5 ns. The attempts below were each
run on the conversion deck at slow_cold with the base levels written out. The drift is taken
over 4 to 8 ns from those records, and it differs from the bench's own figure by up to
0.13 mV/ns, which is about the resolution of a 2 ns mean.

=====  ==========================================================  ===========  ==========
try    change                                                      drift        I drive
=====  ==========================================================  ===========  ==========
0      first circuit                                               -1.57 mV/ns  424.7 mV
1      taps of a third of the source resistance                    -1.36 mV/ns  424.5 mV
2      feeds of 1 kohm                                             -1.69 mV/ns  417.9 mV
3      as 1, with feeds of 1.5 kohm (I) and 1 kohm (Q)             -1.04 mV/ns  422.0 mV
4      as 3, taps of half the source resistance                    -1.36 mV/ns  422.0 mV
=====  ==========================================================  ===========  ==========

Try 3 settled best (-0.18 mV/ns over 12 to 16 ns), but its larger ladder currents lifted the
slope of the IF tap to 0.053, outside the 0.05 that the ladder must hold. Try 4 is kept, with
slopes of 0.694, 0.361 and 0.046. The window of 4 to 8 ns lies near every one of these time
constants, so its slope hardly moves. Only a time constant under about 2 ns would cut it. That
needs under 0.9 kohm from each base to a tap of almost no source resistance, which this ladder
could only give at several mA more supply current. What the change buys is a smaller remainder,
and ``make settle-16ns`` bounds it at -0.39 mV/ns over 12 to 16 ns (-0.58 mV/ns before).

Hybrid unbalanced by the winding capacitance of its coils
---------------------------------------------------------

Once the coil model's winding capacitance followed the inductance (20 fF at 1.1 nH instead of
4 fF), an AC run of the whole circuit at its operating point gave 421 mV on the I quad and
579 mV on the Q quad at 29.5 GHz and LO 0 dBm, against 483 mV and 538 mV before. The coils add
8 to 10 fF at each hybrid output, and the lowpass line to q_p, which has no shunt arm to
shrink, peaked to 346 mV single ended against 267 mV on the other outputs. Re-sizing the three
shunt arms for the new capacitance brought the I quad only to 462 mV, with Q over I at 1.18
and 93 degrees between them. We then shortened the q_p coil from 763 pH to 700 pH to take back
its phase, and set the terminations to 229 ohm on the I outputs, 177 ohm on q_p and 216 ohm on
q_n. ``make lo-swing`` now gives 478 mV and 529 mV.

Load pulled below the band by the output wire and plate
-------------------------------------------------------

With 25 fF of wire on out_p and out_n and 10 fF of cmim bottom plate at rf_p and rf_n, the
transimpedance from the collectors to the PA-driver input peaked at 54.0 GHz instead of
59.0 GHz, and 60 GHz sat 1.05 dB below the peak (AC of the whole circuit at its operating
point, the injection that the lo_ac bench now makes). The 41 pH coils had been tuned against
5 fF. At 33 pH the peak is at 60.2 GHz, and 57 and 64 GHz are within 0.45 dB of 60 GHz. The
smaller coil also has less parallel resistance beside the 50 ohm load, and the gain at tt fell
from 6.11 dB to 5.93 dB over these changes and those of the hybrid together.

Supply resonance behind the bond wire
-------------------------------------

With the 1 nH bond wire and 60 fF pad in place of the ideal 0.1 ohm supply, and no
decoupling on chip, vcc saw 34 ohm at 4.1 GHz and 11.8 ohm at 59 GHz (AC of the supply at the
operating point). The circuit's own capacitance on vcc resonates the wire, and nothing damps
it. Each of the load and the two LO buffers now carries 7.5 pF in series with 20 ohm and 1 pF
beside it. The lo_ac bench gives a 10.5 ohm peak at 1.08 GHz and 0.91 ohm at 59 GHz at tt. The
stability bench did not see the undamped case: it rang 4.2e-5 mV with or without the
decoupling.

Layout failures
---------------

These came up while the core was drawn by script. DRC is the kit's deck as signoff runs it, and
LVS and extraction are signoff's (Magic and netgen).

Tail slices turned upside down
    The right half of the tail rows was meant to mirror the left half, but the slices were placed
    with ``DTrans(0, True)``, which mirrors about the x axis. The slices came out upside down with
    their contacts on the ptap strip below (Cnt and CntB errors by the hundred). A mirror about
    the y axis is rotation code 2 with the mirror flag, which the script now uses.

npn pitch left a pSD sliver
    At a column pitch of 7.0 um the pSD boxes of two npn13G2 cells are 0.30 um apart, under the
    0.31 um of pSD.b. At 6.7 um they abut and merge, and the deck passes.

Large via arrays
    Via stacks of three by three cuts or more failed V2.b1 to V4.b1, which ask for 0.29 um
    between cuts in such arrays instead of 0.22 um. The via helper widens the pitch whenever an
    array reaches three cuts both ways.

One extracted device a tail finger
    The tail sinks were first drawn as ten slices of seven 20 um fingers each. Magic extracts
    one device a gate finger, so the two sinks came out as 140 devices and the extracted core
    held 305 in all. Every whole-mixer transient paid for it: a 2 ns cut of the conversion deck
    took 69 s on the extracted core, 43 s with the sink fingers merged back into two devices
    and 33 s on the schematic. We redrew each slice as two fingers of 70 um, 20 a sink, which
    brings the extracted core down to 205 devices. Setting the finger count alone broke the
    rows, because their spacing was fixed for 20 um fingers. The upper row then overlapped the
    IF pair, with 906 CntB.b2 errors among many others and the ports shorted through the
    substrate in LVS. The tail rows now take every height from the finger count.

Unequal wiring on the quad outputs
    The first LVS-clean layout extracted 9.4 fF from ilo_n to out_p against 5.8 fF from ilo_p to
    out_n, and 3.7 fF more from out_n to ground than from out_p. Every row had its tracks in the
    same orientation, so three row boundaries paired the outer base track of one row with the
    outer collector track of the next, twice in one combination and once in the other, and the
    top and bottom rows faced the substrate strips with different nets. Flipping the lower two
    rows of each array about the array's middle, with the partner devices and their tracks
    swapped, made the two halves mirror images: both couplings then extracted at 5.58 fF and
    both outputs at 28.77 fF to ground. The emitter nets m_p and m_n, and c_p and c_n, still
    differed by 2 fF, because the flip maps each emitter row onto one of the same net. Splitting
    every row into a half for each side, mirrored left to right, brought them within 0.8 fF and
    1.4 fF.

Wiring capacitance of the first extracted core
    The first drawn core, simulated from its extraction inside the whole mixer at tt, gave
    -5.39 dB of conversion gain, 301 mV of I-quad drive, 402 mV of Q-quad drive and a 2fLO
    output of -40.0 dBm (conversion bench), and the load's peak fell to 43 GHz (lo_ac bench).
    With the schematic core the same benches give 6.01 dB, 472 mV, 522 mV, -69.4 dBm and a
    peak at 60.9 GHz. The extraction held 145 fF on out_p, 65.6 fF of it to out_n and 33.2 fF
    to ground, and 64.4 fF from ilo_p to ilo_n and 57.3 fF from m_p to m_n. A coupling between
    the two sides of a pair counts twice for a differential signal.

    Each half row then held both devices of its emitter net, so it needed both collector nets
    and both base nets, on Metal2 tracks 0.5 um apart that ran about 80 um from the middle to
    spines at the far edge, and out_p sat beside ilo_p on a Metal4 bar across the whole core.
    We gave each half row one device, joined its collectors and bases on Metal1 along the
    contact bars, ran the quad base lines straight through the middle, gave the narrow arrays
    spines of their own, and moved the bars to Metal5 over the ground strips. The matching
    moved with it, and ground strips at one distance from every base line, spines placed
    symmetric about the middle and some padded spines brought every pair back within 1 fF.

    The extraction now holds 43.5 fF on out_p (26.5 fF to ground, under 1 fF to out_n), 29.8 fF
    on ilo_p and 85.8 fF on m_p. The same benches at tt give 6.87 dB, 494 mV on the I quad,
    540 mV on the Q quad, a 2fLO output of -62.5 dBm and a load peak at 55.4 GHz. The gain and
    the drive come out above the schematic's, which we have not yet taken apart. The 2fLO
    output fell with the difference between out_p's and out_n's coupling to the m nets, which
    swing at 2fLO in common mode. About 0.7 fF gave -48.6 dBm, 0.32 fF -53.6 dBm and 0.05 fF
    -62.5 dBm. The load was tuned for about 5 fF of wire in the core, so the band sits low. The
    out and m nets are still above 15 fF to ground, and the Metal5 bars across the I quad and
    the long m spines are the largest pieces left.

Model fitted from drive magnitudes alone
----------------------------------------

The first fit of the model (model bench at tt) gave 7.95 dB of fitted conversion on the blocks
but -0.92 dB from the model, 8.5 dB under the extracted transistors' 7.61 dB. Its LO sweep
peaked at -4 dBm and fell above it, and with hard switching the gain dropped to -9.6 dB. The I
and Q sections had each been fitted to the magnitude of its drive alone, with a bandpass on I
and a lowpass on Q. The fits were good to 0.002 dB, but they left the two drives only 6 degrees
apart at fLO, where the hybrid puts them 84 degrees apart. The product of two switches in phase
has no 2fLO term. Both drives are now bandpass sections, fitted together on both magnitudes and
on the angle between them. The angle comes within 1.6 degrees and the magnitudes within
0.04 dB over 28 to 32 GHz, and the same run then gave 7.95 dB from the model.

Quads driven from ideal sources
-------------------------------

The first switching block drove the core's quad bases from ideal quadrature sources at the
drive that the whole mixer puts on them at LO 0 dBm (492 and 534 mV, measured in the mixer's own
transient), with the ladder, the IF input and the load as in the mixer. It gave -24.1 dBm at
60 GHz where the mixer gives -22.45 dBm, and lost only 0.8 dB for 3 dB less drive where the
mixer loses 2.3 dB. The bond wire, the buffers' sinks on nbias and the IF frequency were each
put back in turn and changed nothing. The base drive was the same, so the difference lies in
what the bases see beyond their drive: the buffers' tanks and couplings against the ideal
sources' short. The block is now the mixer in place at LO -6, -3 and +3 dBm, with the IF at a
tenth of fLO so that 0.68 ns holds whole cycles of every product, and the model's conversion
against LO drive is fitted to those runs.

The same runs show that two tanh switches do not follow the quads well. The conversion rises by
1.6 dB from LO -6 to -3 dBm and by another 3.9 dB to +3 dBm, and it goes above the 4/pi of
hard switching against the statically steered current, so the fitted g_sw comes out near 1.4.
The switching fit misses by 0.6 dB rms (switching_fit_db), and the model's LO sweep above
+3 dBm is an extrapolation.

IF-pair transfer at DC
----------------------

The first IF-pair block swept a DC offset at the pair's bases with the quads steered, to fit
a tanh. The pair has split sinks with 45 pF between its emitters, so at DC its differential
transconductance is 1.8 mS, against 109 mS at 1 GHz, and the transfer curved upwards. The
compression is now fitted to the pair's 1 GHz output at IF -30, -15, -10 and -5 dBm (a
describing function of tanh), and the steered transconductance is taken from AC at 1 GHz.

IF source level in the block runs
---------------------------------

The block decks first set the IF source from 8 x 50 ohm x P instead of 8 x 100 ohm x P for the
100 ohm differential source, so each switching run was driven 3 dB below IF -30 dBm while the
composition assumed -30 dBm. The first composed gain came out 3 dB low. The level now follows
sources.sp.

Operating point with forced base bias at fast_hot
-------------------------------------------------

The IF-pair block first held the quad bases at the resting voltages of the whole mixer with
ideal sources. At fast_hot (3.6 V, 85 C) ngspice found no operating point (gmin and source
stepping failed, then the transient start). The bases are now fed from the ladder as in the
mixer, with the steering in series.

Planted model faults that the band does not see
------------------------------------------------

The first planted model fault left the load coils at 41 pH, the value before the wire estimates
and the extraction. The model tracked it (f_o 51.8 GHz at tt, 0.15 dB from the transistors), but
the gain variation over 57 to 64 GHz came out 2.89, 2.80 and 2.62 dB at tt, slow_cold and
fast_hot, under the 3 dB limit. The PA driver's 50 ohm a side loads the tank to a Q near 3, so a
detuned tank spreads about 3 dB at most across the band, and a 0.1 pF output coupling in place
of 1 pF (AC of the load alone) spread it by only 1.09 dB. Slips in the LO path move the I and Q
drives in opposite directions across 28 to 32 GHz, and their product stays within 1.6 dB
(AC of the whole mixer at rest with either buffer's coil off by ten, or 200p on I). Model bench
runs at tt gave a variation of 0.92 dB with the two buffers' coils swapped, 1.53 dB with the
q_p termination at 1.77 kohm, 0.72 dB with the q_n arm coil at 34.6 pH, and 1.39 dB with the I
buffer's coil at 40 pH.

The last of these is kept as the planted fault (tests/faults/lobuf_tank_value.patch), because
the I and Q drives end up 167 to 178 degrees apart, where the mixer gives -9.56 dB and the model
-6.53 dB (model bench at tt with the patch, after the hard-switching fix below). model_agreement
catches it at 3.03 dB. With the Q buffer's coil at 50 pH the LO input
turned slightly inductive (-5.8 fF), and the model bench stopped because the model's input is a
shunt R and C. It now keeps the conductance alone and says so.

Hard-switching run under the planted fault
------------------------------------------

The clean-clone CI run of commit 3b8378d failed its planted model fault. Under the fault the
model bench stopped on its hard-switching run (the model at LO 0 dBm with v_sw = 0.1 mV, used
only as the top of the LO curve for lo_power_1db), which was unsettled by 0.25 dB between its
two measured periods. With the drives fitted 167 to 178 degrees apart, two sign switches leave
pulses a step or two wide at 0.5 ps, and every figure of the bench was lost with that one run.
The limit is now worked out from the model's own drives and the 2fLO coefficient of the
switches, which is all that changes the USB. On the tt parameters of the same run it gives
9.777 dB against 9.788 dB simulated, and lo_power_1db moves from +2.68 to +2.64 dBm.

Wire resistance hidden from the first drawn core
------------------------------------------------

The first drawn core was signed off with a capacitance-only extraction, which cannot see a wire in
series with a signal path. Its IF emitters reached the degeneration resistors through 0.8 um
Metal3 spines about 198 um long, past both tail rows, and the IF signal current flowed along
them. Extracted with resistance, the IF emitters saw 24.7 ohm (e_p) and 31.0 ohm (e_n) on top of
the 9 ohm of R_tot, and the conversion gain fell from 7.61 to -3.79 dB at tt. We redrew the core
so that each half of the IF pair lands straight on its own resistor, the resistor's lower terminal
stacks straight up onto the bypass plates, and the long edge runs carry only the sinks' DC. The
layout script now prints every signal path's wire resistance against its budget and refuses to
write a GDS when one is over, and ``make rc-check`` extracts the core with resistance.

Wide bars on the redrawn core
-----------------------------

The first redraw joined every column with 200 um Metal5 and TopMetal1 bars 1.7 um apart. out,
ilo, qlo and m reached 160 to 250 fF, the quad drive fell to 310 mV and the capacitance-only gain
to -2.4 dB at tt. Trimming the bars to the array width, narrowing the straps and taking the
collectors and their joins on Metal2 brought the wiring to 2.58 pF in all (out 102 fF, m 140 fF,
ilo 89 fF, qlo 63 fF), against 1.69 pF for the first core. That was still heavy for the tanks
tuned on the first core: the load peaked at 53.4 GHz and the I drive fell (lo_ac bench at tt).
A second pass spent the resistance budgets' slack on capacitance. The I-quad bars went to 5 um
(out) and 2.6 um (ilo), each tap got its own strap, and the Q base bars left the gap between the
quads for one 2 um TopMetal1 bar over each Q row. That gave out 85 fF, m 109 fF, ilo 72 fF and
qlo 42 fF, with every path within budget. Taps confined to their straps first put out at
0.756 ohm, because a 0.8 um band holds only two columns of Via2 to Via4 cuts, so the lower cuts
now run 6 um along the strap beyond the bar. Base straps on Metal4, a 7.5 um column pitch and 2 um
m tracks were tried and gave 2 to 6 fF or went over a budget. What remains is mostly the column
straps and the cells themselves.

Unequal bars and the nominal 2fLO
---------------------------------

Output bars at two heights gave out_p 14 fF more than out_n, and with no mismatch the 2fLO output
rose to -36 dBm. Every collector strap now runs past both bars, and the bars lie over the I rows.
The same fault came back at -39.4 dBm when the m bars sat one above the other, and letting the two
m tracks change places in the middle brought it to -64.5 dBm. Q base bars that crossed in the
middle left qlo 1.15 fF out of balance, and one straight bar a row brought it to 0.54 fF. The
planted swapped-base fault then stopped building, because half of ilo_p's columns lost their
taps and ilo_p came to 2.23 ohm against 2 ohm, so the script refused the GDS and LVS never saw
it. The ilo bars are now wide enough for two TopVia1 cuts a tap (1.09 ohm, 1.77 ohm under the
fault).

Q follower over 1.5 V at LO +5 dBm
----------------------------------

The stress bench at slow_cold, 3.6 V and LO +5 dBm gave 1.604 V on the Q follower, a cold Vbe
plus 0.55 V of downward emitter swing. We limited the Q buffer's drive by its sink current.
Through the 2 pF coupling a follower cannot pull its emitter down faster than its sink allows,
so above about +1 dBm it conducts only near the base peaks and its emitter rises with the drive.
These attempts were run on the first drawn core and dropped:

- 2 mA in both buffers: the I drive at -3 dBm fell 10% and the Q follower still reached 1.502 V.
- 6 mA in the I buffer: the Q quad rose (1.486 V against 1.475 V), because the I drive grew
  faster than its common mode fell.
- a series 2fLO trap at the quad bases of both buffers: the starved follower makes the common
  mode itself, so it fell only from 0.116 V to 0.106 V, for 2.2 dB less gain at tt.
- anti-parallel diode-connected npn13G2 across the follower bases: 1.462 V with two diodes each
  way at fast_hot, but their capacitance detuned the hybrid's I arms and cost 1.0 to 1.8 dB.

1.2 mA in the Q buffer and 4 mA in the I buffer was kept for that core. On the redrawn core the
heavier Q bases starved the 1.2 mA follower far earlier, and the Q quad saw only 269 mV at LO
0 dBm with 1.22 dB of gain at tt (conversion bench). With the base coils retuned to the new
wiring, the Q sink was chosen between 1.2 mA (Vcb -0.358 V at LO +3 dBm and slow_cold, 4.85 dB
at tt) and 1.6 mA (-0.408 V, 5.19 dB) at 1.4 mA (-0.385 V, 5.08 dB).

IF stage for leakage margin
---------------------------

The leakage follows the load resistance dB for dB, as the gain does, so we raised the IF
transconductance per milliampere and gave the surplus back through a shunt across the outputs.
Cutting the degeneration from 2.5 to 0.5 ohm gave 7.36 dB against 5.00 dB with 32 IF devices a
side on the schematic core, but the redrawn core has one resistor under each half of the IF pair,
and at 400 um wide the IF emitter path came to 0.79 ohm against its 0.2 ohm budget. The
degeneration stays at 2.5 ohm and the IF pair was doubled to 32 devices a side instead. With
0.5 ohm and a 100 ohm shunt the schematic core reached -34.83 dBm at LO +3 dBm (sample 13 of
64), over the limit, against -38.45 dBm at LO 0 dBm, so the shunt was chosen on the extracted
core. The leakage bench first stopped with a sign-off error at ``--at plo_dbm=3``, because it
reached the LO level only through the bench sources; it now names it in a .csparam.

Bench slips found on the way
----------------------------

The LO AC bench repeats the top level so that it can cut a source into each follower input. It
still held the old base coils and no sink width when the buffers changed, so its figures were of
a circuit that no longer existed. It was brought up to the top level, and its comment says that
both must change together. The crossings table read each bench's figures by bench and corner
alone, so a run at LO -3 dBm overwrote the 0 dBm figures of the same corner without an error. It
now keeps each run's settings apart, and a column can name one (``conversion.gain_db@plo_dbm=-3``).
The rc-check's reader had the same fault and reads only the run at the operating point.
When the enable cell came in, the LO AC bench's copy of the top level was missed once more, and
the ladder's new return port left its ladder one node short until the copy was brought up with
the return and the enable cell.


IF pair over 1.5 V on entering standby
--------------------------------------

The first power-down cell held only the mirror pull-down and the ladder's ground switch. When en
fell, the Q tap reached vcc within a few nanoseconds, but the IF tap could only follow through its
1.93 kohm source into the 40 pF of IF coupling. The IF-pair collectors rose with the Q-quad
emitters while the IF emitters waited for their bases, and the IF pair reached 1.58, 1.65 and
1.70 V of Vce at slow_cold, tt and fast_hot, 3.6 V, about 5 ns after the edge (standby bench,
extracted core). The settled standby state was never the problem: every npn stays at 0.65 V or
less there. A 100u/0.45u sg13_hv_pmos from vcc to the IF tap, gated by en, now lifts the tap with
the Q tap. The largest Vce from en falling on is then 1.23, 1.22 and 1.21 V at those corners, set
by the I quad in the first nanosecond, while the mixer is still biased.

Compression bench refused at another LO level
---------------------------------------------

``signoff sim signoff/ostmix.toml compression --at plo_dbm=3`` stopped with a sign-off error,
"the deck of bench compression never uses {plo_dbm}". The compression deck reaches the LO level
only through the bench sources, inside ``pow(10, plo_dbm/10)``, and signoff's check of the deck
does not read the name there. The leakage deck had the same fault and names the level in a
.csparam. The LO range run of commit 97e0888 used a small wrapper deck that named the level and included
the compression deck unchanged. The compression deck now names plo_dbm in a .csparam itself,
and the wrapper is gone.


Model across the band
---------------------

The spectrum benches wrote ``f_lo 29.5e9`` into stimulus.txt whatever LO they ran at, so a
conversion run at ``--at flo=28e9`` read its bins 3 GHz off and failed as unsettled. Each of the
conversion, compression, leakage and p1db decks now hands the simulated fLO to its post script
through ``.csparam lo_hz={flo}``. At tt with LO 0 dBm the extracted core then gives 4.74 dB at
57 GHz, 5.08 dB at 60 GHz and 3.72 dB at 64 GHz (commit 8fa28e0), while the model fitted as it
stood gave 5.23, 5.33 and 4.55 dB.

We looked for the cause in a diagnostic run of the whole mixer at fLO 28.0, 29.5 and 31.5 GHz
at tt and fast_hot, with ammeters between the core and the load and six small test currents
(50 uA) injected at the outputs on bins that no mixing product reaches (the deck was kept in
build/ and not in the project). Its findings:

- The output tank while the quads switch is 0.11 to 0.34 dB above the tank at rest, and its
  shape across the band differs by at most 0.13 dB. The load fitted at rest is not the cause.
- The collector current at the USB follows the product of two tanh switches driven with the
  drives measured in the same run to within 0.1 dB at tt (0.13 dB at 64 GHz at fast_hot).
- The drives while switching are not the drives at rest. At tt the Q drive is 426, 474 and
  433 mV at fLO 28.0, 29.5 and 31.5 GHz, where the sections fitted at rest give 468, 515 and
  580 mV, and the angle between the drives is 96.4, 96.4 and 107.1 degrees against 87.8, 91.5
  and 92.1. The Q buffer's 1.4 mA sink limits the drive, more so at the top of the band, and the
  I drive is 6% above its value at rest.

So the cause is the LO drive while the quads convert. Two forms that keep each section linear
failed to fit it. A memoryless limiter behind each section, with the sections fitted to the
drives measured in place at the band edges and at 29.5 GHz, left 0.47 dB rms on the Q drive and
0.71 dB of conversion error at a band edge, because the Q drive peaks inside the band with
hardly any phase turn and the angle at fast_hot is lowest in mid-band (106.7, 103.5 and 107.7
degrees), which no pair of second-order sections gives. A slew-rate limit behind the sections
fitted at rest missed the Q drive by 0.62 dB rms and turned the angle the wrong way. The model
keeps the limiters and fits its sections to the drives in place with the product of the two
switches held first (within 0.01 dB at each fitted frequency), which leaves the drives
themselves 0.2 to 0.7 dB rms and the angle 9 to 13 degrees rms from the measured ones. The
switching fit takes the band-edge runs too, since they are at LO 0 dBm, where the three levels
at 29.5 GHz alone left the model 0.17 dB (tt) and 0.25 dB (fast_hot) high at 60 GHz.

The first band-edge runs stopped in the fit: at fLO 28 GHz twenty LO periods are not a whole
number of 0.5 ps steps, so the record held 42.013 cycles of the USB. The runs in place now
step at 1/(64 fLO).


Every transient 2.3 times slower at fast_hot
--------------------------------------------

With the first enable cell the whole mixer's sign-off took 1806 s, against about 900 s before.
Every transient at fast_hot ran 2.2 to 2.3 times longer (the conversion bench 223 s against 102 s
on the circuit without the enable, same gain within 0.02 dB), while tt and slow_cold were
unchanged, and the P1dB bench at fast_hot alone took 1209 s. Replacing any one of the enable's
three devices by a resistor brought the run back to 80 to 88 s, so no single device was the
cause. The IF-tap pull-up, though, leaked into the tap while en was high at fast_hot: its gate
sits only a bond-wire drop above its source, and without it the gain moved by 0.014 dB. Its gate
was lengthened from 0.45 to 1 um, which keeps it off and brought the conversion bench at fast_hot
to 67 s and the sign-off to 867 s. The pull-up still holds every npn under 1.22 V on entering
standby. The cause of the slow steps themselves was not found, so a later change to the enable
should be timed at fast_hot again.


Tank-coil fault no longer caught by the agreement row
-----------------------------------------------------

Once the model was fitted to the mixer in place at the band edges, the planted fault of the I
tank coil entered as 30p gave -12.27 dB on the transistors and -11.28 dB on the model at tt,
0.995 dB apart, just inside model_agreement's 1 dB. The fitted model now follows even that
circuit. The fault stays in as a listed miss in signoff/pending, and a second entry of the same
patch is held to the model's own gain row (model_gain, at least 0 dB), which it fails at every
corner. In the same merge the model's enable test drove en from a source named as the bench
sources' own enable source, and ngspice stopped on the duplicate name until the test's source
was renamed.


Gain below 0 dB at 64 GHz, slow and hot
---------------------------------------

The conversion rows ran at 60 GHz, the band check ran the transistors at tt and fast_hot, and no
crossing was slow and hot. The slow process with wcs passives at 3.0 V and 85 C gave 3.39 dB at
57 GHz but -0.35 dB at 64 GHz (conversion bench, gear at 0.5 ps, extracted core), and -0.06 dB at
a trapezoidal 0.125 ps step, where the tone has converged. The gain fell steadily from 59 to
64 GHz. Two rows now hold the conversion gain at both band edges at that corner (bench
conversion_band), and the crossings and the band check include it.

An AC run of the whole mixer at its operating point showed the cause. Across fLO 28.0 to
31.5 GHz the hybrid's I output falls 3.3 dB at the I follower base and its Q output rises 1.6 dB
at the Q follower base. The Q tank was centred at fLO (400p), so above it the Q quad's base
looked capacitive and drew more than the Q follower's 1.4 mA sink could give. The Q follower
base carried 746 mV at 31.5 GHz and its emitter only 354 mV, and the angle between the drives
opened to 107 degrees. The table gives the settings tried with the conversion deck at that
corner (gear at 0.5 ps).

==================================  ========  ========  ============================================
setting                             57 GHz    64 GHz    other
==================================  ========  ========  ============================================
as it was (Q coil 400p)             3.39 dB   -0.35 dB  fast_hot 57 GHz 2.57 dB
I coil 260p                         3.07 dB   -0.50 dB  fast_hot 57 GHz 2.15 dB
load coils 22p                      2.91 dB   +0.21 dB  tt 60 GHz 4.86 dB
Q sink 1.7 mA                       3.56 dB   +0.37 dB  tt 60 GHz 5.23 dB
Q coil 340p                         3.66 dB   +1.01 dB  fast_hot 57 GHz 2.81 dB
Q coil 320p                         3.68 dB   +1.32 dB  fast_hot 57 GHz 2.87 dB
Q coil 320p, hybrid I arms x 0.9    3.66 dB   +1.85 dB  fast_hot 57 GHz 2.12 dB, LO -3 dBm 1.30 dB
Q coil 300p (kept)                  3.66 dB   +1.54 dB  fast_hot 57 GHz 2.94 dB
Q coil 280p                         3.58 dB   +1.68 dB  angle 26 degrees from 90 at 57 GHz
Q coil 260p                         3.39 dB   +1.74 dB  angle 32 degrees from 90 at 57 GHz
==================================  ========  ========  ============================================

The LO -3 dBm figure is the project's row at 60 GHz and fast_hot, 1.13 dB as it was and 1.86 dB
with the coil kept.

With the Q coil at 300p the Q tank sits near 33.5 GHz, above the band, and the 64 GHz gain is
+1.81 dB at a trapezoidal 0.25 ps step and +1.82 dB at 0.125 ps. Every row of the sign-off
holds with it, most with more margin than before.


Sparse solver reordering at fast_hot
------------------------------------

With the Q coil at 300p every transient at fast_hot slowed down three to four times. The
conversion bench there took 220 s against 64 s at tt, the P1dB bench 1183 s, and the whole
mixer's spec checks 1619 s against 654 s before. ngspice's ``rusage all`` gave the same count
of iterations and time points as with the 400p coil, but 116 s of matrix factor time against
12.5 s. The sparse solver had met a small pivot and reordered the matrix into one with far more
fill. ``pivrel=1e-6`` brought the run to 147 s, and ``.option klu`` to 54 s. Every configuration
now solves with KLU ([spice] options). A sign-off of the same circuit with both solvers gave every
figure within 0.003 of each other, and the spec checks took 584 s with KLU. The slowdown of the
first enable cell was also confined to fast_hot, but that circuit was not rerun to see whether
it had the same cause.


Side effects of the band-edge rows and the Q coil
-------------------------------------------------

The band-edge rows were first written on the conversion bench. Any ``signoff sim`` of that
bench at a chosen corner then also ran them at that corner, taken to 85 C and the band edges
(``make conversion`` went from 2 runs to 4). They now run on conversion_band, the same deck
under a name of its own.

With the Q coil above the band the model reads high at 64 GHz, by 0.53 dB at tt and 0.66 dB at
slow_cold (``make band-check`` at commit e23db70), over the check's 0.5 dB. The model bench's
own band-edge figure shows the same (band_edge_fit_db 0.68 and 0.87 dB). The cause was not
looked into, and signoff/pending lists it.

The planted tank-coil fault is caught by model_agreement again (1.41 dB at tt), but its second
entry, on model_gain, errors. Under the fault the model bench stops at fast_hot, because a run
of the faulty mixer in place changes 0.104 dB between its measured periods against the 0.1 dB
settling bound, so the row has no value there. The entry stays in as a listed miss.


Sink fingers beyond the tie reach, and the m_n bridge beside a wide tap
-----------------------------------------------------------------------

The core of commit 8fc2f8f broke two of the kit's rules that the kit's deck passes there (see
Checks in doc/layout.rst). The 70 um sink fingers had a ptap strip only below each row, so the
upper part of each of the 20 slices lay more than 20 um from a tie (LU.b). The m_n bridge on
Metal4 started 0.225 um from the Metal4 tap of the m_p column beside it, both wider than
0.39 um, over the track's 3 um (M4.e asks 0.24 um). Each tail row now has three ptap columns up
its height and the bridge starts 0.24 um from the tap. ``make layout`` checks both rules over
every part of the core and writes no GDS on a miss; on a copy of the script with the old bridge
edge and no columns it names the same 20 parts and the same pair.
