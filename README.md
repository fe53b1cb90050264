# ostmix

ostmix is a 60 GHz subharmonic up-conversion mixer for the transmit path of a 57 to 64 GHz
point-to-point backhaul chip on IHP SG13G2. It takes a 1 GHz differential IF and a 29.5 GHz
half-rate LO of 0 dBm, and drives a 100 ohm differential PA-driver input at 60 GHz. The core is a
three-level stacked-LO Gilbert cell: the IF pair steers its current into a Q quad driven at
90/270 degrees, whose collectors feed an I quad driven at 0/180 degrees, so the IF current is
switched at twice the LO rate. A lumped LC hybrid makes the four LO phases, two emitter-follower
buffers drive the quads, and a resistor-diode ladder splits any change of the 3.0 to 3.6 V
supply equally over the three npn levels. The core is drawn by a script from the kit's cells,
and every figure below is simulated with that layout extracted in place of the core's schematic.
ostmix has no logic. Bias comes from the reference current, and no register, mode or trim is
specified, so there is no logic bench or digital flow.

```
                    +---------------+  I+/I-  +-------------+ cmim, base coil
 lo, 50 ohm ------->| ostmix_hybrid |-------->| ostmix_lobuf|--------------> I-quad bases
                    | LC balun and  |  Q+/Q-  +-------------+
                    | quadrature    |-------->| ostmix_lobuf|--------------> Q-quad bases
                    +---------------+         +-------------+
                +-------------+   +--------------------------+   +--------------+
 if_p, if_n --->| ostmix_ifin |-->| ostmix_core              |-->| ostmix_load  |--> rf_p, rf_n
 100 ohm diff.  | cmim, 2x50  |   | IF pair, Q quad, I quad, |   | Q 10 coils,  |    PA-driver
                +-------------+   | split sinks, mirrors     |   | CM trap, cmim|    input
                      ^           +--------------------------+   +--------------+
                      |                ^ iref        | mirrored current
                +------------------------------------v---+
 vcc ---------->| ostmix_ladder: taps at 2/3, 1/3 and 0   |--> I, Q and IF bases, follower bias
                +-----------------------------------------+
```

## Results

Every transistor row is judged with the core drawn and extracted (capacitance only) in place of
its schematic, and the rest of the mixer as schematic with estimated wire loads. The model rows
come from the Verilog-A model fitted in the same run (see Model below). The figures come from
the clean-clone CI run of `signoff run signoff/ostmix.toml` at commit d367b1c, which ran the
core's extracted netlist in every bench. signoff's own table calls them "met on the schematic" because
the other five cells have no layout. The gain is transducer gain into the PA-driver model, at
IF -30 dBm and LO 0 dBm.

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| conversion gain, 60 GHz USB | at least 0 dB | 7.61 dB | 7.94 dB | 6.19 dB |
| supply power | at most 120 mW at tt | 103.1 mW | | |
| gain change, IF -30 to -20 dBm | at most 1 dB | 0.20 dB | 0.13 dB | 0.12 dB |
| peak Vce of every npn, at 3.6 V | at most 1.5 V | 1.396 V | 1.377 V | 1.417 V |
| 2fLO output, IF off, worst of 8 samples | at most -35 dBm | -44.4 dBm | | |
| LO-path ringing 5 ns after a 50 mV step | at most 1 mV | 7.2e-5 mV | 9.9e-5 mV | 4.6e-5 mV |
| output P1dB (stretch) | at least -14 dBm | -7.5 dBm | -6.8 dBm | -7.2 dBm |
| gain variation 57 to 64 GHz (model) | at most 3 dB | 0.86 dB | 1.52 dB | 1.08 dB |
| model against extracted transistors, conversion gain | within 1 dB at tt | 0.30 dB | | |
| LO power for gain within 1 dB of peak (model, stretch) | at most -3 dBm | +2.64 dBm, not met | +2.83 dBm, not met | +1.67 dBm, not met |

`signoff run signoff/ostmix_core.toml` judges the drawn core alone. DRC finds no violation, LVS
matches, and core_conversion_gain (the same conversion bench with the core extracted) is
7.61 dB, 7.94 dB and 6.19 dB at tt, slow_cold and fast_hot. That configuration ends in
SIGNOFF PASS, and so does the whole mixer's. The model's gain at the operating point is 7.91 dB
at tt against the transistors' 7.61 dB, and 8.45 dB and 6.31 dB at slow_cold and fast_hot. The
stretch row lo_power_1db is not met at any corner and gates nothing, and signoff/pending lists
it with its cause. doc/datasheet.rst gives every row at every corner with its source.

## Model

model/ostmix.va is a continuous-time Verilog-A model of the whole mixer, with the same ports as
the ostmix subcircuit, compiled by OpenVAF (`make model`). The IF port drives a tanh
transconductor, two second-order sections make the I and Q drives from the LO port, the product
of two tanh switches on those drives converts the IF current, and the converted current flows
into a parallel tank at each output. The transconductor's offset gives the 2fLO leakage.

The model bench (`python3 -m ostmix.model_bench`, run by signoff at each corner) fits every
parameter from transistor runs of the same cells in the same run:

| block run | parameters |
|---|---|
| AC of the whole mixer at rest: LO port to both quad drives, 28 to 32 GHz | r_lo, c_lo, and gain, centre and Q of the I and Q sections, fitted on both magnitudes and on the angle between the drives |
| same run: collector current to the output, 57 to 64 GHz, with the PA-driver load taken off | r_o, f_o, q_o of each output's tank |
| same run: IF port and IF-pair bases at 1 GHz; operating point | r_if, c_if, a_if; i_vcc, r_iref |
| IF pair with both quads steered: AC at 1 GHz, and 1 GHz transients at IF -30 to -5 dBm | gm_if, v_c |
| the whole mixer in place at LO -6, -3 and +3 dBm, IF -30 dBm at a tenth of fLO | v_sw, g_sw |

It then simulates the model between the bench sources (benches/sources.sp) for the gain at the
operating point, the RF band from 57 to 64 GHz (LO 28.0 to 31.5 GHz) and the LO sweep from
-12 to +10 dBm, and at tt it runs the conversion bench on the transistors for model_agreement.
Note that 0 dBm is not one of the fitted LO levels, so the agreement is a check of the
composition and not of a fitted point. The bench also prints how well each block was fitted
(lo_i_fit_db, lo_q_fit_db, lo_phase_fit_deg, load_fit_db, compression_fit_db,
switching_fit_db). The switching fit is the weak one: the quads' conversion keeps rising with
the LO drive faster than two tanh switches do, and the model's LO sweep above +3 dBm is an
extrapolation. The model knows no compression on the output side, and it holds with the 100 ohm
PA-driver load it was fitted with. doc/failures.rst tells how the fit came to be as it is.

The block decks are in ostmix/model_blocks.py, the fits in ostmix/model_fit.py (tested on
synthetic responses of known centre, Q, switching and tone in tests/test_model_fit.py), and the
model's own runs in ostmix/model_sim.py. `make datasheet` runs the model's band, LO and two-tone
sweeps with the parameters of the last sign-off run and draws doc/datasheet.rst's plots.

## Layout

![the drawn core](doc/ostmix_core_layout.png)

The core is 171.7 um by 581.0 um (99,733 um2), drawn by layout/ostmix_core.py from the kit's
npn13G2, nmosHV, rppd and cmim cells, with the quads and the IF pair in common centroid, the
tail sinks interdigitated and each differential pair routed as a mirror image. doc/layout.rst
describes the floorplan and the matching. The picture is made by `make layout-png`
(layout/render.py). DRC is clean and LVS matches in the CI run above. The extraction holds
capacitance only, 1.69 pF of wiring in all.

The matched nets of the extracted core (`make netcap`, fF, p net against n net):

| nets | p | n | difference |
|---|---|---|---|
| out_p, out_n | 43.51 | 43.55 | -0.03 |
| m_p, m_n | 85.84 | 85.62 | +0.22 |
| c_p, c_n | 66.92 | 66.98 | -0.06 |
| e_p, e_n | 260.28 | 260.14 | +0.14 |
| d_p, d_n | 243.33 | 244.88 | -1.55 |
| ilo_p, ilo_n | 29.83 | 29.49 | +0.34 |
| qlo_p, qlo_n | 18.08 | 17.89 | +0.19 |
| ifb_p, ifb_n | 34.38 | 34.79 | -0.40 |
| ilo_p to m_p, ilo_n to m_p | 5.27 | 5.35 | -0.08 |
| ilo_n to m_n, ilo_p to m_n | 5.27 | 5.35 | -0.08 |

With no mismatch the extracted core gives a 2fLO output of -59.4 dBm at tt with the IF off
(`make leakage-nominal`), which is the layout's own imbalance. These two are figures, not rows.

## Runs outside CI

These runs were made once on the extracted core (R_tot on the schematic) and are recorded here.

| run | what it shows |
|---|---|
| `make crossings` | the table below |
| `make leakage-64` | 0 of 64 samples over -35 dBm, worst -35.7 dBm (sample 51), median -46.8 dBm, rms 2fLO amplitude 2.82 mV |
| `make lo-swing` | quad drive 495 mV (I) and 540 mV (Q) at LO 0 dBm, 357 mV and 385 mV at -3 dBm, where the gain falls from 7.61 dB to 5.30 dB |
| `make stress-lo3` | 1.495 V at LO +3 dBm, slow_cold and 3.6 V, set by the Q follower |
| `make settle-16ns` | quad-base drift over 12 to 16 ns at slow_cold, -0.33 mV/ns (I) and -0.14 mV/ns (Q); gain 7.94 dB, as at 8 ns |
| `make lo-ac` | load peak at 60.1, 58.3 and 62.1 GHz at tt, slow_cold and fast_hot, 57 and 64 GHz within 1.05 dB of 60 GHz; no zero crossing of Im(Zs + Zin) at any follower input from 1 to 150 GHz at any corner; vcc impedance peaks at 9.5 to 11.3 ohm near 1.1 GHz behind the 1 nH bond wire |
| `make rtot` | emitter resistance of one IF side 9.40, 9.23 and 9.58 ohm at tt, slow_cold and fast_hot (schematic, since the extracted core no longer names the IF devices) |

The crossings are corners that the locked ones do not reach, defined in benches/design.toml.
Each runs the conversion and stability benches, and the high-supply one also the stress bench.
Every row that these benches judge is met at every crossing.

| crossing | gain_db | supply_mw | swing_i_mv | swing_q_mv | vce_min_q_v | vcb_min_q_v | ring_mv | vce_peak_v |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 7.937 | 89.36 | 446.9 | 590.4 | 0.5747 | -0.3615 | 9.897e-05 | not run |
| fast_hot_3v0 | 6.22 | 93.42 | 519 | 483.6 | 0.6475 | -0.1925 | 4.563e-05 | not run |
| fast_wcs_hot_3v0 | 6.881 | 91.6 | 491.2 | 576.8 | 0.6135 | -0.2058 | 9.86e-05 | not run |
| slow_bcs_cold_3v6 | 7.338 | 114.9 | 485.2 | 494.1 | 0.7959 | -0.1668 | 4.575e-05 | 1.387 (vdd=3.6) |

## Cells

| file | contents |
|---|---|
| circuits/ostmix.sp | top level, included by every bench |
| circuits/ostmix_core.sp | IF pair (16 x Nx=1 a side) with rppd degeneration and 45 pF between the split sinks, Q quad (8 x Nx=1 a device), I quad (16 x Nx=1 a device), two 1400 um tail sinks, mirror tree from iref; drawn by layout/ostmix_core.py |
| circuits/ostmix_lobuf.sp | differential emitter follower, 4 mA a side, base stoppers, emitter feed resistors, 2 pF output coupling, a coil across the quad bases, supply decoupling |
| circuits/ostmix_hybrid.sp | 50 ohm to four outputs at 0, 90, 180 and 270 degrees, one LC section a phase, terminations to the follower bias |
| circuits/ostmix_ifin.sp | IF coupling and 100 ohm differential termination to the IF bias tap |
| circuits/ostmix_ladder.sp | resistor-diode ladder from vcc, taps for the three npn levels and the followers, 1.5 kohm (I) and 1 kohm (Q) base feeds |
| circuits/ostmix_load.sp | 28 pH Q 10 coils from vcc, a series LC trap for the common-mode 2fLO, 1 pF output coupling, supply decoupling |
| circuits/ostmix_coil.sp | lumped coil: L, the series R for its Q at f0, and a winding capacitance that grows with the square root of L |

Every size has its reason beside the device. The npn sizes come from the fT tables under
tables/, which `python3 -m ostmix.ft_table` writes from the kit's models. The nets outside the
core carry estimated wire loads, and the core's come from its extraction.

## Ports

| port | direction | condition |
|---|---|---|
| vcc, gnd | supply | 3.0 to 3.6 V, 3.3 V nominal, -40 to 85 C |
| if_p, if_n | input | 1 GHz, -30 dBm nominal, -20 dBm largest, from 100 ohm differential |
| lo | input | 29.5 GHz, 0 dBm from 50 ohm |
| rf_p, rf_n | output | 57 to 64 GHz into 100 ohm differential |
| iref | input | 100 uA into the pin |

The benches feed vcc through a 1 nH bond wire with its resistance and 60 fF of pad.

## Running

The main job, the conversion bench at the typical corner:

    make conversion

The tests, which is also what CI runs (generated files and the core's GDS remade, unit tests of
the measurement code, then the whole sign-off of both configurations):

    make check

`make` alone lists the other targets. Three planted faults guard the design: a slipped decimal
in the follower bias resistor (tests/faults/ladder_follower_bias.patch), which the stress row
catches, the I buffer's tank coil entered as 40p instead of 400p
(tests/faults/lobuf_tank_value.patch), which moves the model's figures and which
model_agreement catches, and an I-quad device drawn with its base on the wrong LO phase
(tests/faults/layout_swapped_base.patch), which LVS catches. ostmix has no logic, so there is
no logic fault.

One whole-circuit transient with the core extracted (the conversion deck, 8 ns with a 0.5 ps
largest step) took 99 s of wall time on one thread of the AMD EPYC host used here, extraction
and post script included. That is over the plan's budget of 90 s. The schematic core ran in
about 40 s, and the extracted core's devices and capacitors make up the difference.

The last clean-clone CI run (.ci/run with an empty HOME, commit d367b1c) passed with SIGNOFF
PASS on both configurations, but took 1986 s of wall time on 8 cores, over the aim of 1800 s:
1772 s for the spec checks and 192 s for the planted faults. The run of commit a7d78f5, with the
same benches and the model bench's block runs already four at a time, took 1719 s, and the
core's own configuration, whose benches did not change between the two, took 319 s then and
450 s now. So the machine ran about a third slower in the last run, and the aim is met only on
a quiet machine. The P1dB bench, five transients in a row at each corner, is still the largest
part. The run of commit e3d9c0b, with the model bench's block runs one after another, took
1858 s.

## Tools

The project needs ngspice (45 was used), OpenVAF, KLayout's Python module, Magic and netgen
(through signoff), Python 3 with numpy, matplotlib and pytest, make, and `signoff`, the sign-off
command installed on this machine. `signoff run signoff/ostmix.toml` runs every bench at the three
locked corners and with eight mismatch samples, with the core extracted, and holds each figure
to the specification. `signoff run signoff/ostmix_core.toml` checks the drawn core (DRC, LVS,
extraction) and its one row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that all that failed is listed in signoff/pending, and it is not a sign-off.

## Documents

- doc/datasheet.rst: the datasheet for integrating ostmix. Its results table, model figures and
  plots are generated by `make datasheet` from the last sign-off run.
- doc/layout.rst: the drawn core, its floorplan, matching and extracted capacitances.
- doc/design_review.rst: the findings of the design review, with the run that covers each.
- doc/failures.rst: design failures met so far, with their causes and fixes.
- signoff/pending: every figure not met yet and every part not built yet.
