Mixer core layout
=================

The core (the ostmix_core subcircuit) is drawn by layout/ostmix_core.py, which places the
kit's npn13G2, nmosHV, rppd, cmim and ptap1 cells one at a time and draws the wiring as plain
shapes. ``make layout`` writes build/gds/ostmix_core.gds and prints the wire resistance of
every signal path against its budget. When a path is over its budget the script writes no GDS
and exits with an error. The instance counts of the IF pair and both quads, the degeneration
resistor's w and l and the number and size of the bypass capacitors are set at the top of the
script, and LVS holds them to the schematic.

.. figure:: ostmix_core_layout.png

   The drawn core, 200.1 um by 547.8 um (109,595 um2), made by ``make layout-png``
   (layout/render.py). From the top: I quad, Q quad, IF pair, degeneration resistors, emitter
   bypass, tail sinks and the mirror tree, with the sinks' drain runs down both edges.

Floorplan
---------

The three npn arrays are stacked and share sixteen columns at a 6.7 um pitch. Every column of
an array holds one device, repeated down the rows (four rows in the I quad and the IF pair,
two in the Q quad), and carries three vertical straps in bands of its own: the emitter on
Metal2, which is the PCell's own emitter pad, the base on Metal3 on one side and the collector
on Metal2 on the other. The left half of the core is drawn as the mirror image of the right,
with the p and n nets of out, m, c, e and d swapped, so the bands face the other way there.

The column plans are chosen so that the emitter strap of every upper device lands on the
collector strap of the device below it, in the same column:

* between the I and Q quads, each I-quad emitter strap runs down on Metal2 and Metal3 to a
  Metal2 jog just over the Q quad, where the Q-quad collector strap of its column comes up;
* between the Q quad and the IF pair, each half's Q emitters and IF collectors meet on one
  Metal2 plate (c_p on the left, c_n on the right);
* under the IF pair, each half's emitters land on a Metal2 to Metal4 plate over the upper
  terminal of its degeneration resistor (e_p on the left, e_n on the right).

So the IF, LO and output currents flow down the columns and hardly at all across the core.
The m nets still need joining across the columns, because at any LO phase only one of each
Q pair conducts. Their Metal5 bars share two tracks and change places in the middle, m_p on
the upper track on the left and m_n on the right, which keeps the two halves mirror images.
m_p crosses on Metal5 and m_n under it on Metal4, whose bridge lands on the lower track through
two columns of Via4 cuts and on the upper track both through its own cuts and through
the tap of the middle m_n column, which it runs into. On the other side it starts 0.24 um from
the Metal4 tap of the m_p column beside it (M4.e).

The output and base bars of both quads are TopMetal1 laid over the rows: ilo_p, out_p, out_n
and ilo_n from the top of the I quad, qlo_p and qlo_n over the Q quad's two rows. Each bar
runs on to its own side of the core as the port, the p nets to the left edge and the n nets
to the right. The bars are as narrow as their budgets allow, because most of their
capacitance is fringe to whatever lies beside and below them: 5 um for out, 2.6 um for ilo
and 2 um for qlo. The output stubs widen to 10 um towards the middle rows, where the bars of
the other side have ended, and the ilo stubs to 5 um. The ilo bars are wide enough for two
TopVia1 cuts a tap, so that with the planted swapped base (half of ilo_p's columns lost) the
script still stays within the base budget and writes the GDS that LVS must reject. Every collector and base strap is tapped up to its bar part way along its own
column, and each tap stays on its own strap (a collector tap is Metal3 to Metal5 on the 0.8 um
collector band, 6 um long, a base tap Metal4 and Metal5 on the base band, 3 um long in the I
quad and 4 um in the Q quad), with one column of TopVia1 cuts under the bar. Note that a tap
drawn wider, over the emitter strap beside it, couples the LO and output nets to m through
Metal3 lying directly on the Metal2 emitter, as the wider taps of the earlier drawing did. Grounded Metal5 shields lie just beyond the I quad's
two outer rows, so that ilo_p and ilo_n have the same neighbours. The IF base bars are one a
half, ifb_p on the left and ifb_n on the right, between the Q quad and the IF pair, 1.5 um
further from the Q quad than the cell rules ask so that qlo_n sees less of them.

Each degeneration resistor (rppd, 80 um by 0.5 um) lies flat under its half of the IF pair.
Its lower terminal is stacked from Metal1 to TopMetal1 over its whole width and goes straight
down on TopMetal1 onto the top plates of the bypass column beneath it. The bypass is two
columns of three cmim plates, d_p on the top plates on the left and d_n on the right. In every
row two bridges cross the 12 um gap between the columns, d_n in the upper half of the row from
the left bottom plates to the right top plates, and d_p in the lower half the other way round.

The tail sinks are cut into ten equal slices each (w=140u, ng=2, two 70 um fingers with the
drain between two sources), placed in two rows as a b a b over b a b a with the right half
mirrored. Magic extracts one device a finger and every extracted device slows the whole-mixer
transients, which is why the fingers are long rather than many. Each drain rises on a Metal2
plate as wide as its slice to two Metal4 and Metal5 buses, which run out to the drain runs:
12 um of Metal2 to Metal5 down each edge, from the emitter plate past the resistor and the
bypass to the sinks. So the runs carry the sinks' DC and no signal current, and the bypass
adds nothing to their drop. The bias reaches the tail gates on a Metal3 trunk down the middle
from the mirror tree at the bottom.

Substrate ties are ptap strips across the core above the I quad, in each gap between the
arrays, under the IF pair and under each tail row, joined by Metal1 rails at both edges. A
strip under a tail row reaches only the lower 20 um of its 70 um fingers (LU.b), so each row
also has three ptap columns up its height, at both ends and in the centre gap, each 1.4 um
clear of the slices and joined to its strip on Metal1. No part of a slice is then more than
12.3 um from a tie.

Matching and symmetry
---------------------

.. list-table::
   :header-rows: 1

   * - block
     - columns 0 to 15, left to right
     - symmetry
   * - I quad
     - xqi1, xqi3, xqi4, xqi2, xqi2, xqi4, xqi3, xqi1, xqi3, xqi1, xqi2, xqi4, xqi4, xqi2,
       xqi1, xqi3, four rows each
     - every device has its centroid in the middle of the array; column k mirrors column 15-k
       with m and out swapped (xqi1 with xqi3, xqi2 with xqi4)
   * - Q quad
     - xqq1, xqq2, xqq2, xqq1, xqq1, xqq2, xqq2, xqq1, then xqq3, xqq4, xqq4, xqq3, xqq3, xqq4,
       xqq4, xqq3, two rows each
     - each switching pair has its centroid in the middle of its half; the halves mirror with
       c and m swapped
   * - IF pair
     - xqif_p in the left eight columns, xqif_n in the right eight, four rows each
     - mirror images with p and n swapped; the two sides' centroids lie 53.6 um apart
   * - tail sinks
     - 20 slices interdigitated in two rows
     - drain buses in opposite order in the two rows
   * - bypass
     - two columns of three, d_p on top in the left column and d_n on top in the right one
     - columns mirror each other, with one bridge of each net in every row

The IF pair's sides sit in the two halves so that each can land on its own resistor across
the resistor's whole width. The split keeps the wiring of the two sides mirror images, and its
cost is that the two sides match only as well as the two halves of the die. Three of the six
bypass capacitors face the other way in the schematic, which lets the plate columns mirror
each other without changing the circuit. There are no dummy devices.

The extracted capacitances show how far the pairs agree (fF, ``make netcap`` at commit 3d4b862
on the capacitance-only extraction). The extraction holds 2.58 pF of wiring capacitance in all
(ostmix_core.wiring_fF of ``make signoff`` at the same commit).

==============  ========  ========  ==========
nets            p         n         difference
==============  ========  ========  ==========
out_p, out_n    85.01     85.04     -0.03
m_p, m_n        109.16    109.75    -0.59
c_p, c_n        87.37     87.38     -0.01
e_p, e_n        567.44    573.54    -6.09
d_p, d_n        321.90    319.24    +2.66
ilo_p, ilo_n    71.31     72.68     -1.37
qlo_p, qlo_n    41.92     42.46     -0.54
ifb_p, ifb_n    69.22     69.80     -0.58
==============  ========  ========  ==========

The couplings that turn the m nets' common-mode 2fLO into output are out_p and out_n to each m
net: 10.01 fF and 10.32 fF to m_p, 10.32 fF and 10.01 fF to m_n. The I bases couple to m_p
with 7.78 fF (ilo_p) and 8.59 fF (ilo_n), and to m_n with 7.80 fF and 8.62 fF. The balance of
m_p against m_n matters most. When the m bars were drawn one above the other, m_p over m_n,
m_p had 3.1 fF more than m_n, and the conversion bench at tt with the core extracted
(capacitance only, no mismatch) gave a 2fLO output of -39.4 dBm. With the tracks changing places in the middle the
same run gave -64.5 dBm on the earlier drawing with 16 IF devices a side.

Wire resistance
---------------

The script builds a resistor network of each path from the geometry it has just drawn: every
strip as its squares times the kit's typical sheet resistance, every via array as one cut's
resistance over the number of cuts, the npn PCell's own eight emitter Via1 cuts included. The
values come from the kit's libs.tech/parasitics/itf/sg13g2_typ.itf (0.110 ohm/sq on Metal1,
0.088 on Metal2 to Metal5, 0.018 on TopMetal1; 9 ohm a cut on Via1 to Via4 and 2.2 on TopVia1).
The rppd's own contacts are left out, because its model carries them. The current of a path
is shared equally by the device terminals at each end, and the figure is the drop from the
mean of one end to the mean of the other per ampere. For a strip tapped at equal currents that
is its power-equivalent resistance. The arithmetic is in ostmix/wires.py and is tested in
tests/test_wires.py.

``make layout`` prints the table below (ohm), and fails when a budgeted figure is over. The
budgets split the 0.5 dB that the wiring may cost the conversion gain.

====================  ===============================  ========  ======
path                  from, to                         wire      budget
====================  ===============================  ========  ======
e_p + d_p             IF emitters to the bypass        0.177     0.2
e_n + d_n             IF emitters to the bypass        0.177     0.2
out_p, out_n          I collectors to the port         0.457     0.5
m_p, m_n              I emitters to Q collectors       0.318     0.5
c_p, c_n              Q emitters to IF collectors      0.353     0.5
ilo_p, ilo_n          I bases to the port              1.087     2.0
                                                       1.111
qlo_p, qlo_n          Q bases to the port              1.266     2.0
                                                       1.273
====================  ===============================  ========  ======

Of the IF emitter path, 0.124 ohm lies between the emitters and the resistor (0.035 ohm of it
in the PCells' emitter cuts) and 0.053 ohm between the resistor and the bypass plates.

The budgeted m and c figures count every Q device as conducting. At one LO phase only one
device of each Q pair does, and the script prints that case too: 1.090 ohm on m_p with xqq1
alone on, 1.116 ohm on m_n with xqq3 alone on, and 0.516 ohm on c_p and c_n. The m current
then comes from one half of the core only, because xqq1 and xqq4 must sit over the IF sides
whose collectors they take, and half of it crosses the middle on the m tracks, where the
crossing is narrow (a 1 um Metal5 riser for m_p, Via4 cuts at both ends of the Metal4 bridge
for m_n). Both m figures are over the 0.5 ohm budget. A resistive extraction cannot show it,
since the m nets touch npn terminals only. Interleaving the IF sides column by column
would keep the m current local, but then the two resistors would have to share the space under
the pair.

Each sink's drain run, from its drain fingers through its buses and the edge run to the IF
emitters, is 1.128 ohm (e_p) and 1.121 ohm (e_n), 7.5 mV at the 6.69 mA of one sink.

Ports
-----

============  ==========  ====================================================
port          metal       place
============  ==========  ====================================================
out_p, out_n  TopMetal1   left and right edge, at the second and third I rows
ilo_p, ilo_n  TopMetal1   left edge at the top I row, right edge at the bottom one
qlo_p, qlo_n  TopMetal1   left edge at the upper Q row, right edge at the lower one
ifb_p, ifb_n  TopMetal1   left and right edge, between the Q quad and the IF pair
iref          Metal2      reference drain, at the bottom
ilad          Metal2      ladder mirror drain, at the bottom
nbias         Metal1      mirror gate bar, at the bottom
gnd           Metal1      top substrate strip
vcc           Metal1      a short stub at the top left; nothing in the core uses it
============  ==========  ====================================================

The probed inner nets are labelled where the device terminals meet the route, p and n at
mirror positions: e_p and e_n on the emitter plates where the IF columns land, c_p and c_n on
the c plates, m_p and m_n on the upper m track, and d_p and d_n on the resistors' lower stacks.
A resistive extraction ties each npn terminal to its net's label, so the resistance it finds
runs from these points.

Checks
------

``make layout`` then ``signoff run signoff/ostmix_core.toml`` runs the kit's DRC, LVS, the
extraction and the conversion bench with the core extracted, and the planted swapped base
(tests/faults/layout_swapped_base.patch), which LVS catches.

The kit's deck applies LU.b to whole active shapes, so it passes a finger with one end beside a
tie however long the finger is, and its M1.e and Mn.e report no pair of wide lines closer than
their space (0.21 um on Metal1 and 0.225 um on Metal2 and Metal4 over a 3 um run, each drawn
alone and run through the deck's run_drc.py with its full rule set). ``make layout`` therefore
checks those three rules as their text states them (ostmix/layout_rules.py, with unit tests on
small drawn cases): every part of N+ active outside NWell within 20 um of a substrate tie, and
the space beside lines wider than 0.3 um on Metal1 and 0.39 um on Metal2 to Metal5. It writes
no GDS if it finds a miss. The kit's deck with its full rule set, density rules left out (the
core is not a finished tile), was also run outside make on the core of commit 3d4b862 and
found no violation.

Sign-off keeps the capacitance-only extraction. ``make rc-check`` runs the conversion bench
with the core extracted with resistance at tt and fast_hot and sets each gain beside the
capacitance-only one. On the core of commit e23db70, which had neither the tie columns nor the
moved bridge edge, with the load and the LO base coils tuned to its wiring, it gave:

==========  ===========  ==========  ==========
corner      resistance   c only      difference
==========  ===========  ==========  ==========
tt          4.901 dB     5.175 dB    -0.274 dB
fast_hot    3.445 dB     3.729 dB    -0.285 dB
==========  ===========  ==========  ==========

The conversion bench also prints the tail sinks' lowest drain voltage, read on e_p and e_n
(sink_vds_min_v), so the sinks themselves keep 7.5 mV less (the drain runs above). On the
capacitance-only extraction the e nets keep 0.372 V at tt and 0.286 V at the lowest crossing,
slow transistors and passives, hot and 3.0 V (``make crossings`` at commit e23db70), so the
sinks keep about 0.279 V there, under the 0.3 V of the plan (listed in signoff/pending). With no mismatch the capacitance-only extraction gives a 2fLO output of
-60.9 dBm at tt (``make leakage-nominal`` at commit e23db70); it was not run with resistance.
