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
One pin, en, powers the whole mixer down (see Power-down). ostmix has no register or trim, and
its enable is one inverter and three switches, so there is no logic bench or digital flow.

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
                       ^ ground return      ^ nbias, IF tap
                +------------------------------------------+
 en ----------->| ostmix_enable: ladder ground switch,       |
                | mirror pull-down, IF-tap pull-up           |
                +------------------------------------------+
```

## Results

Every transistor row is judged with the core drawn and extracted (capacitance only) in place of
its schematic, and the rest of the mixer as schematic with estimated wire loads. The model rows
come from the Verilog-A model fitted in the same run (see Model below). The figures come from
`make signoff` (both configurations) at commit 28d7161 in the working tree, which ran the
core's extracted netlist in every bench. signoff's own table calls them "met on the schematic"
because the other six cells have no layout. The gain is transducer gain into the PA-driver
model, at IF -30 dBm and LO 0 dBm, with en high.

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| conversion gain, 60 GHz USB | at least 0 dB | 5.09 dB | 5.97 dB | 3.52 dB |
| supply power | at most 120 mW at tt | 86.4 mW | | |
| gain change, IF -30 to -20 dBm | at most 1 dB | 0.24 dB | 0.33 dB | 0.20 dB |
| peak Vce of every npn, at 3.6 V | at most 1.5 V | 1.387 V | 1.346 V | 1.397 V |
| 2fLO output, IF off, worst of 8 samples | at most -35 dBm | -51.6 dBm | | |
| LO-path ringing 5 ns after a 50 mV step | at most 1 mV | 5.9e-5 mV | 8.1e-5 mV | 3.7e-5 mV |
| output P1dB (stretch) | at least -14 dBm | -11.4 dBm | -11.4 dBm | -11.8 dBm |
| gain variation 57 to 64 GHz (model) | at most 3 dB | 1.51 dB | 2.68 dB | 0.80 dB |
| model against extracted transistors, conversion gain | within 1 dB at tt | 0.11 dB | | |
| LO power for gain within 1 dB of peak (model, stretch) | at most -3 dBm | +3.22 dBm, not met | +2.55 dBm, not met | +3.70 dBm, not met |
| conversion gain at LO -3 dBm (project row) | at least 0 dB | 2.59 dB | 3.50 dB | 1.13 dB |
| peak Vce of every npn at LO +5 dBm, 3.6 V (project row) | at most 1.5 V at slow_cold | | 1.450 V | |
| conversion gain, model (project row) | at least 0 dB | 5.20 dB | 6.03 dB | 3.71 dB |
| standby current into vcc, en low (project row) | at most 10 uA | 0.023 uA | 0.018 uA | 0.052 uA |
| peak Vce of every npn from en falling, 3.6 V (project row) | at most 1.5 V | 1.206 V | 1.217 V | 1.191 V |
| wake-up to every bias node within 10 mV (project row) | at most 1 us | 0.434 us | 0.502 us | 0.367 us |
| peak Vce of every npn while waking, 3.6 V (project row) | at most 1.5 V | 1.396 V | 1.259 V | 1.379 V |
| conversion gain from the woken state (project row) | at least 0 dB | 5.09 dB | 5.96 dB | 3.52 dB |

The rows marked as the project's are in signoff/ostmix.toml, not the specification's. The
2fLO row holds 8 fixed-seed samples in CI. Those 8 draws say little on their own, so the row's
margin is read from 64 samples (`make leakage-64`, extracted core, commit a258a5f, before the
enable cell, which was placed last so that every earlier draw keeps its value): the worst of 64
is -42.40 dBm at LO 0 dBm and -39.01 dBm at LO +3 dBm.

`signoff run signoff/ostmix_core.toml` judges the drawn core alone. DRC finds no violation, LVS
matches, and core_conversion_gain (the same conversion bench with the core extracted) is
5.09 dB, 5.97 dB and 3.52 dB at tt, slow_cold and fast_hot. That configuration ends in SIGNOFF
PASS. The whole mixer's ends in SIGNOFF OPEN, because one planted fault is a listed miss: the
I tank coil entered as 30p no longer fails model_agreement, since the model that is now fitted
at the band edges follows even that circuit to within 0.995 dB. The same patch is caught by the
model's gain row (see Running). Every spec row of both configurations is met. The stretch row
lo_power_1db is not met at any corner and gates nothing. signoff/pending lists both, with the
other open items, and doc/datasheet.rst gives every row at every corner with its source.

## Power-down

With en low, a pull-down holds the mirror reference (nbias) near 7 mV, which stops the tail
sinks, the follower sinks and the ladder's mirrored current, and a 1000 um switch opens the
ladder at its ground end. The taps then rise to vcc with the collectors, and no npn is left
with a large Vce. Opening the ladder at its vcc end instead would leave the I quad and the
followers with most of the supply across them, which the planted fault
tests/faults/ladder_switched_at_vcc.patch shows (2.19 V at fast_hot, 3.6 V). A pull-up lifts
the IF bias tap with the other taps on the way into standby, because the slow IF tap alone
took the IF pair to 1.70 V. The 100 uA reference keeps running and returns to gnd through the
iref pin, so the standby current in the table above is the current into the vcc pin alone.

On waking, the IF bias tap sets the time, as it falls from vcc through 1.93 kohm into the 40 pF
of IF coupling (0.37 to 0.50 us over the corners, half the 1 us limit); the mirror is back in
about 0.22 us. The wake-up bench follows 13 bias nodes at a 2 ns step with the LO off, then
holds the slow nodes at their values at the moment of waking and runs the conversion bench's
8 ns from there, which gives the last row of the table. The standby bench takes about 10 s a
run and the wake-up bench 75 to 200 s. doc/datasheet.rst describes both benches. The model's
standby current (i_off) comes from an operating point with en low, 0.7 nA at tt and 28 nA at
fast_hot. The standby bench reads 23 and 52 nA there, as an average over 3.6 to 4 us of a transient
rather than an operating point. Both are far under the 10 uA row.

## Model

model/ostmix.va is a continuous-time Verilog-A model of the whole mixer, with the same ports as
the ostmix subcircuit, compiled by OpenVAF (`make model`). The IF port drives a tanh
transconductor, two second-order sections make the I and Q drives from the LO port, each drive
passes a limiter (l tanh(v/l)), the product of two tanh switches on those drives converts the IF
current, and the converted current flows into a parallel tank at each output. The
transconductor's offset gives the 2fLO leakage. With en under half the supply the model
converts nothing and draws its standby current.

The model bench (`python3 -m ostmix.model_bench`, run by signoff at each corner) fits every
parameter from transistor runs of the same cells in the same run:

| block run | parameters |
|---|---|
| AC of the whole mixer at rest: LO port impedance at 29.5 GHz | r_lo, c_lo |
| same run: collector current to the output, 57 to 64 GHz, with the PA-driver load taken off | r_o, f_o, q_o of each output's tank |
| same run: IF port and IF-pair bases at 1 GHz; operating point | r_if, c_if, a_if; i_vcc, r_iref |
| IF pair with both quads steered: AC at 1 GHz, and 1 GHz transients at IF -30 to -5 dBm | gm_if, v_c |
| the whole mixer in place, IF -30 dBm at a tenth of fLO: LO -6, -3 and +3 dBm at fLO 29.5 GHz, and LO 0 dBm at fLO 28.0 and 31.5 GHz (the band edges); both quad drives and the USB of each run | gain, centre and Q of the I and Q sections, the limits l_i and l_q, v_sw, g_sw |
| operating point of the whole mixer with en low | i_off |

Earlier the band shape came from the output tanks fitted at rest, and the
model read +1.14 dB high at 57 GHz at tt in a review run. Runs with ammeters at the core's
outputs and small test tones on the loads showed that the tank keeps its shape within 0.13 dB
while the quads switch. The error was in the drives: while the quads convert, the Q buffer's
1.4 mA sink limits the Q drive more at the top of the band (426, 474 and 433 mV at fLO 28.0,
29.5 and 31.5 GHz at tt, where the sections fitted at rest gave 468, 515 and 580 mV), and the
angle between the drives opens from 96 to 107 degrees. So the sections and the switching are
now fitted to the mixer in place at the band edges, and each drive ends in a limiter. The
sections are fitted so that the product of the two switches matches across the band, and they
miss the drives themselves by up to 1.5 dB (the Q drive at slow_cold), which the bench prints as
drive_i_fit_db, drive_q_fit_db and drive_phase_fit_deg.

It then simulates the model between the bench sources (benches/sources.sp) for the gain at the
operating point, the RF band from 57 to 64 GHz (LO 28.0 to 31.5 GHz) and the LO sweep from
-12 to +10 dBm, and at tt it runs the conversion bench on the transistors for model_agreement.
Note that LO 0 dBm at fLO 29.5 GHz is not one of the fitted runs, so the agreement is a check of
the composition and not of a fitted point. Above LO +3 dBm the LO sweep is an extrapolation. The
model knows no compression on the output side, and it holds with the 100 ohm PA-driver load it
was fitted with. doc/failures.rst tells how the fit came to be as it is.

`make band-check` sets the model beside the extracted transistors (conversion bench) at five
points of the band, at tt and fast_hot, LO 0 dBm and IF -30 dBm. 58 and 62 GHz are points that
no fit uses. It fails on an error over 0.5 dB. It was run at commit 97fa30e, which has the model
of this README and the circuit before the power-down mode (the enable moves the gain by 0.01 dB
at tt), and wrote doc/band_check.csv, whose transistor points the datasheet's band plot draws.
The last column is the transistors' gain at LO -3 dBm at the same point.

| corner | RF | fLO | transistors | model | error | transistors at LO -3 dBm |
|---|---|---|---|---|---|---|
| tt | 57 GHz | 28.0 GHz | 4.74 dB | 4.98 dB | +0.25 dB | 2.40 dB |
| tt | 58 GHz | 28.5 GHz | 4.99 dB | 5.21 dB | +0.22 dB | 2.58 dB |
| tt | 60 GHz | 29.5 GHz | 5.08 dB | 5.18 dB | +0.11 dB | 2.60 dB |
| tt | 62 GHz | 30.5 GHz | 4.67 dB | 4.65 dB | -0.02 dB | 2.12 dB |
| tt | 64 GHz | 31.5 GHz | 3.72 dB | 3.77 dB | +0.05 dB | 1.23 dB |
| fast_hot | 57 GHz | 28.0 GHz | 2.57 dB | 2.93 dB | +0.36 dB | 0.42 dB |
| fast_hot | 58 GHz | 28.5 GHz | 2.98 dB | 3.30 dB | +0.32 dB | 0.75 dB |
| fast_hot | 60 GHz | 29.5 GHz | 3.51 dB | 3.70 dB | +0.19 dB | 1.14 dB |
| fast_hot | 62 GHz | 30.5 GHz | 3.58 dB | 3.67 dB | +0.09 dB | 1.15 dB |
| fast_hot | 64 GHz | 31.5 GHz | 3.20 dB | 3.28 dB | +0.08 dB | 0.75 dB |

The transistors vary 1.36 dB across the band at tt and 1.02 dB at fast_hot. At slow_cold, which
the check does not run, conversion runs made while the fit was developed (commit 8fa28e0) give
6.36, 5.97 and 3.76 dB at 57, 60 and 64 GHz, a 2.60 dB spread, and the model's band_flatness of 2.68 dB follows them, so the
3 dB row has only about 0.3 dB of margin there. The lowest gain at LO -3 dBm in the band is
0.42 dB, at 57 GHz at fast_hot.

The block decks are in ostmix/model_blocks.py, the fits in ostmix/model_fit.py (tested on
synthetic responses of known centre, Q, switching and tone in tests/test_model_fit.py), and the
model's own runs in ostmix/model_sim.py. `make datasheet` runs the model's band, LO and two-tone
sweeps with the parameters of the last sign-off run and draws doc/datasheet.rst's plots.

## Layout

![the drawn core](doc/ostmix_core_layout.png)

The core is 200.1 um by 547.8 um (109,595 um2), drawn by layout/ostmix_core.py from the kit's
npn13G2, nmosHV, rppd and cmim cells. The I quad, the Q quad and the IF pair are stacked in
sixteen shared columns, so the IF, LO and output currents run down the columns onto the device
below and hardly at all across the core. Each half of the IF pair lands straight on its own
degeneration resistor, whose lower terminal stacks onto the bypass plates, and the long runs
down the core's edges carry only the tail sinks' DC. The left half is the mirror image of the
right, and the sinks are interdigitated. doc/layout.rst describes the floorplan and the
matching. The picture is made by `make layout-png` (layout/render.py). DRC is clean and LVS
matches in the CI run above. Sign-off extracts capacitance only, 2.57 pF of wiring in all.

Because that extraction cannot see a wire in series with a signal path, `make layout` prints
each path's wire resistance from the drawn geometry, at the kit's typical sheet and via
resistance with the PCells' own cuts counted, and writes no GDS when a path is over its budget:

| path | wire | budget |
|---|---|---|
| IF emitters to degeneration to bypass, each side | 0.177 ohm | 0.2 ohm |
| out_p, out_n | 0.457 ohm | 0.5 ohm |
| m_p, m_n (both Q devices of a side conducting) | 0.318 ohm | 0.5 ohm |
| c_p, c_n | 0.353 ohm | 0.5 ohm |
| ilo_p, ilo_n | 1.087, 1.111 ohm | 2 ohm |
| qlo_p, qlo_n | 1.266, 1.273 ohm | 2 ohm |
| tail sink drain runs | 1.128, 1.121 ohm (7.5 mV at 6.69 mA) | |

With one Q device conducting, the m path is 1.09 and 1.12 ohm, over the 0.5 ohm of its budget.
The script prints that figure too but does not gate on it, and signoff/pending lists it.
`make rc-check` extracts the core with resistance and runs the conversion bench beside the
capacitance-only one (see Runs outside CI).

The matched nets of the extracted core (`make netcap`, fF, p net against n net):

| nets | p | n | difference |
|---|---|---|---|
| out_p, out_n | 85.01 | 85.04 | -0.03 |
| m_p, m_n | 109.21 | 109.80 | -0.59 |
| c_p, c_n | 87.37 | 87.38 | -0.01 |
| e_p, e_n | 567.24 | 573.34 | -6.09 |
| d_p, d_n | 321.90 | 319.24 | +2.66 |
| ilo_p, ilo_n | 71.31 | 72.68 | -1.37 |
| qlo_p, qlo_n | 41.92 | 42.46 | -0.54 |
| ifb_p, ifb_n | 69.22 | 69.80 | -0.58 |
| ilo_p to m_p, ilo_n to m_p | 7.78 | 8.59 | -0.81 |
| ilo_n to m_n, ilo_p to m_n | 8.62 | 7.80 | +0.82 |
| out_p to ilo_p, out_n to ilo_n | 13.37 | 14.02 | -0.65 |
| out_p to ilo_n, out_n to ilo_p | 6.97 | 6.29 | +0.69 |

The wide metal that keeps the resistances low costs capacitance: out, m, ilo and qlo carry 85,
109, 72 and 42 fF against 44, 86, 30 and 18 fF on the first drawn core, and the load and LO base
coils are tuned for the present values. With no mismatch the extracted core gives a 2fLO output
of -59.8 dBm at tt with the IF off (`make leakage-nominal`), which is the layout's own
imbalance. These are figures, not rows.

## Runs outside CI

These runs were made once at commit a258a5f on the extracted core (capacitance only unless
stated) and are recorded here, except the band check and the LO range, whose commits are named.
Both came before the power-down mode and were not repeated after it. The enable changed the gain
at tt by 0.011 dB (conversion bench before and after, commits 61c4ac1 and 649a015).

| run | what it shows |
|---|---|
| `make rc-check` | the core extracted with resistance: 4.830 dB against 5.077 dB with capacitance only at tt (-0.247 dB), 3.259 dB against 3.511 dB at fast_hot (-0.252 dB), within the 0.5 dB that the wiring budgets allow |
| `make leakage-64` | LO 0 dBm: 0 of 64 samples over -35 dBm and none over -38 dBm, worst -42.40 dBm (sample 42), median -52.69 dBm, rms 2fLO amplitude 1.34 mV against the limit's 7.95 mV |
| `make leakage-64 PLO_DBM=3` | LO +3 dBm: 0 of 64 samples over -35 dBm, worst -39.01 dBm (sample 42), median -49.73 dBm, rms 2fLO amplitude 2.07 mV |
| `make lo-swing` | quad drive, gain and Q-quad Vcb from LO -3 to +5 dBm at tt and slow_cold; its +5 dBm figures are in the LO range paragraph below |
| `make stress-lo` | peak Vce at 3.6 V, the table below; at LO +5 dBm the Q quad passes 1.5 V at tt and fast_hot, so the target fails |
| `make crossings` | the crossings table below; every row is met |
| `make settle-16ns` | quad-base drift over 12 to 16 ns at slow_cold, -0.31 mV/ns (I) and -0.95 mV/ns (Q); gain 5.97 dB, the same as at 8 ns. The Q drift is the starved Q follower's emitter, which rises with the drive |
| `make lo-ac` | load peak at 59.6, 58.0 and 61.2 GHz at tt, slow_cold and fast_hot, 57 and 64 GHz within 0.83 dB of 60 GHz; no zero crossing of Im(Zs + Zin) at any follower input from 1 to 150 GHz at any corner; vcc impedance peaks at 9.5 to 11.3 ohm near 1.1 GHz behind the 1 nH bond wire |
| `make rtot` | emitter resistance of one IF side 8.10, 7.68 and 8.51 ohm at tt, slow_cold and fast_hot, on the schematic, since the extracted core no longer names the IF devices; the drawn IF emitter path adds 0.177 ohm a side (layout table), and `make rc-check` measures the whole wiring |
| `make leakage-nominal`, `make netcap` | the figures under Layout |
| `make band-check` | the model beside the extracted transistors at five band points, the table under Model (commit 97fa30e); 11 minutes on 3 cores |
| `make lo-range` | every spectrum row at LO -3, 0 and +3 dBm at the three corners, the table below (commit 97e0888) |

`make lo-range` runs the conversion, compression, stress (at 3.6 V) and leakage (no mismatch)
benches at LO -3, 0 and +3 dBm at the three corners, prints the table below and fails on a
missing figure or a missed limit. It was run at commit 97e0888, before the power-down mode, on
the whole mixer with the core extracted, and wrote doc/lo_range.csv, whose gains the datasheet's
LO plot draws beside the model's curves. The whole target took 1239 s of wall time on 3 cores.
Every figure meets the specification's limit from -3 to +3 dBm at every corner. The narrowest
margins are the gain at fast_hot and -3 dBm (1.14 dB) and the stress at fast_hot and +3 dBm
(1.477 V, Q quad). The compression column is the size of the gain change from IF -30 to -20 dBm,
and at -3 dBm the gain grows slightly with the IF level, since the quads are not yet fully
switched. The 2fLO column has no mismatch, so it is the layout's own imbalance.

| corner | LO | gain | gain change | peak Vce, 3.6 V | 2fLO, no mismatch | I drive | Q drive | lowest Vcb, Q quad |
|---|---|---|---|---|---|---|---|---|
| tt | -3 dBm | 2.60 dB | 0.07 dB | 1.314 V | -62.70 dBm | 350 mV | 359 mV | -0.062 V |
| tt | 0 dBm | 5.08 dB | 0.24 dB | 1.387 V | -59.84 dBm | 490 mV | 478 mV | -0.128 V |
| tt | +3 dBm | 6.69 dB | 0.27 dB | 1.460 V | -56.36 dBm | 677 mV | 591 mV | -0.178 V |
| slow_cold | -3 dBm | 3.51 dB | 0.23 dB | 1.300 V | -63.84 dBm | 311 mV | 386 mV | -0.276 V |
| slow_cold | 0 dBm | 5.97 dB | 0.33 dB | 1.346 V | -61.06 dBm | 436 mV | 488 mV | -0.346 V |
| slow_cold | +3 dBm | 7.51 dB | 0.31 dB | 1.414 V | -58.23 dBm | 602 mV | 571 mV | -0.385 V |
| fast_hot | -3 dBm | 1.14 dB | 0.04 dB | 1.325 V | -62.87 dBm | 372 mV | 319 mV | +0.128 V |
| fast_hot | 0 dBm | 3.51 dB | 0.20 dB | 1.398 V | -61.24 dBm | 521 mV | 431 mV | +0.097 V |
| fast_hot | +3 dBm | 5.23 dB | 0.22 dB | 1.477 V | -59.94 dBm | 721 mV | 562 mV | +0.051 V |

The drive, Vcb and Vce columns are at the corner's own supply (3.0 V at slow_cold), except the
peak Vce. At LO +5 dBm (`make lo-swing` at commit a258a5f) the gain is 7.22 dB at tt and 8.01 dB
at slow_cold, the drives 825 and 652 mV at tt, and the Q quad's lowest Vcb at slow_cold -0.406 V.

Peak Vce of each npn level at 3.6 V and IF -20 dBm (`make stress-lo`, stress bench):

| LO, corner | I follower | Q follower | I quad | Q quad | IF pair | ladder diodes |
|---|---|---|---|---|---|---|
| +3 dBm, tt | 1.242 V | 1.167 V | 1.327 V | 1.460 V | 1.202 V | 0.851 V |
| +3 dBm, slow_cold | 1.290 V | 1.186 V | 1.346 V | 1.414 V | 1.218 V | 0.905 V |
| +3 dBm, fast_hot | 1.202 V | 1.134 V | 1.285 V | 1.477 V | 1.179 V | 0.801 V |
| +5 dBm, tt | 1.309 V | 1.136 V | 1.299 V | 1.512 V | 1.259 V | 0.851 V |
| +5 dBm, slow_cold | 1.344 V | 1.137 V | 1.326 V | 1.451 V | 1.280 V | 0.905 V |
| +5 dBm, fast_hot | 1.280 V | 1.149 V | 1.266 V | 1.536 V | 1.230 V | 0.801 V |

The crossings are corners that the locked ones do not reach, defined in benches/design.toml.
Each runs the conversion bench (at LO 0 and -3 dBm) and the stability bench, and the
high-supply one also the stress bench (at LO 0 and +5 dBm). Every row that these benches judge
is met at every crossing. sink_vds_min_v is read on the e nets, so the sinks themselves keep
7.5 mV less (the drain runs of the layout table).

| crossing | gain_db | gain_db at -3 dBm | supply_mw | swing_i_mv | swing_q_mv | vce_min_q_v | vcb_min_q_v | sink_vds_min_v | ring_mv | vce_peak_v | vce_peak_v at +5 dBm |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 5.969 | 3.506 | 75.03 | 436.1 | 488.4 | 0.5993 | -0.3458 | 0.3714 | 8.089e-05 | not run | not run |
| fast_hot_3v0 | 3.465 | 1.143 | 78.23 | 518.5 | 425.2 | 0.7291 | -0.09256 | 0.3449 | 3.755e-05 | not run | not run |
| fast_wcs_hot_3v0 | 4.309 | 2.331 | 76.81 | 486.3 | 534.4 | 0.6284 | -0.1942 | 0.3351 | 8.109e-05 | not run | not run |
| slow_bcs_cold_3v6 | 5.062 | 2.794 | 96.28 | 476.8 | 412.3 | 0.8749 | -0.06083 | 0.408 | 3.73e-05 | 1.372 | 1.487 |

## Cells

| file | contents |
|---|---|
| circuits/ostmix.sp | top level, included by every bench |
| circuits/ostmix_core.sp | IF pair (32 x Nx=1 a side) with 2.5 ohm rppd degeneration and 45 pF between the split sinks, Q quad (8 x Nx=1 a device), I quad (16 x Nx=1 a device), two 1400 um tail sinks, mirror tree from iref; drawn by layout/ostmix_core.py |
| circuits/ostmix_lobuf.sp | differential emitter follower, base stoppers, emitter feed resistors, 2 pF output coupling with its plate estimates, a coil across the quad bases, supply decoupling; its sink (4 mA a side for the I quad, 1.4 mA for the Q quad) limits the drive above about +1 dBm |
| circuits/ostmix_hybrid.sp | 50 ohm to four outputs at 0, 90, 180 and 270 degrees, one LC section a phase, terminations to the follower bias |
| circuits/ostmix_ifin.sp | IF coupling and 100 ohm differential termination to the IF bias tap |
| circuits/ostmix_ladder.sp | resistor-diode ladder from vcc, taps for the three npn levels and the followers, 1.5 kohm (I) and 1 kohm (Q) base feeds; its ground end returns through the enable's switch |
| circuits/ostmix_enable.sp | en inverter, a 20 um pull-down on the mirror reference, a 1000 um ground switch for the ladder and a 100 um pull-up on the IF bias tap; the last instance of the top level, so that the kit's mismatch draws of every other device stay where they were |
| circuits/ostmix_load.sp | 24 pH Q 10 coils from vcc, a series LC trap for the common-mode 2fLO, 1 pF output coupling, supply decoupling, a 160 ohm rppd across the outputs that trades gain for 2fLO margin |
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
| en | input | CMOS level on the mixer's supply, high for on; 1.2 pF (en low) to 2.4 pF (en high) |

The benches feed vcc through a 1 nH bond wire with its resistance and 60 fF of pad.

## Running

The main job, the conversion bench at the typical corner:

    make conversion

The tests, which is also what CI runs (generated files and the core's GDS remade, unit tests of
the measurement code, then the whole sign-off of both configurations):

    make check

`make` alone lists the other targets. Every target that simulates draws the core's GDS
first. Four planted faults guard the design:

| fault | slip | caught by |
|---|---|---|
| tests/faults/ladder_follower_bias.patch | a slipped decimal in the follower bias resistor | vce_peak |
| tests/faults/lobuf_tank_value.patch | the I buffer's tank coil entered as 30p instead of 300p, which moves the model's figures | model_gain (model); model_agreement no longer catches it, a listed miss in signoff/pending |
| tests/faults/ladder_switched_at_vcc.patch | the ladder switched at its vcc end instead of its ground end | standby_vce |
| tests/faults/layout_swapped_base.patch | an I-quad device drawn with its base on the wrong LO phase | LVS |

The tank-coil fault drops the gain to -12.27 dB on the transistors and -11.28 dB on the model at
tt. The model is now fitted to the quad drives of the mixer in place, so it follows even that
circuit to within 0.995 dB, just inside model_agreement's 1 dB. The model's own gain row
(model_gain, the specification's 0 dB on the model's figure) catches it at every corner. ostmix
has no logic, so there is no logic fault.

One whole-circuit transient with the core extracted (the conversion deck, 8 ns with a 0.5 ps
largest step) takes about 63 s of wall time on one thread of the AMD EPYC host used here,
extraction and post script included (eight such runs at once on 8 cores took 63 s), within the
plan's budget of 90 s.

`make signoff` at commit 28d7161 took 867 s of wall time on 8 cores, both configurations
at once. The whole mixer's spec checks took 654 s and its planted faults 210 s. The standby and
wake-up benches add about 10 s and 75 to 200 s a run, and the model bench's two band-edge runs
about 30 s a corner. An earlier run at commit d012b45 took 1806 s, because the first enable cell
left every transient at fast_hot 2.3 times slower (doc/failures.rst). The clean-clone CI run
of commit bca4303 (.ci/run with an empty HOME and ../shared beside it) exited 0 in 980 s of wall
time against the aim of 1800 s, with the same verdicts: SIGNOFF OPEN on the whole mixer (the
listed fault miss) and SIGNOFF PASS on the core.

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
