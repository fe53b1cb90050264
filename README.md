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
`make signoff` (both configurations) at commit 3d4b862, which ran the core's extracted netlist
in every bench. signoff's own table calls them "met on the schematic" because the other six
cells have no layout. The gain is transducer gain into the PA-driver model, at IF -30 dBm and
LO 0 dBm, with en high.

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| conversion gain, 60 GHz USB | at least 0 dB | 5.17 dB | 6.06 dB | 3.73 dB |
| supply power | at most 120 mW at tt | 86.3 mW | | |
| gain change, IF -30 to -20 dBm | at most 1 dB | 0.07 dB | 0.02 dB | 0.11 dB |
| peak Vce of every npn, at 3.6 V | at most 1.5 V | 1.363 V | 1.333 V | 1.376 V |
| 2fLO output, IF off, worst of 8 samples | at most -35 dBm | -51.8 dBm | | |
| LO-path ringing 5 ns after a 50 mV step | at most 1 mV | 4.5e-5 mV | 6.1e-5 mV | 2.8e-5 mV |
| output P1dB (stretch) | at least -14 dBm | -10.1 dBm | -9.9 dBm | -10.3 dBm |
| gain variation 57 to 64 GHz (model) | at most 3 dB | 0.49 dB | 1.12 dB | 0.88 dB |
| model against extracted transistors, conversion gain | within 1 dB at tt | 0.08 dB | | |
| LO power for gain within 1 dB of peak (model, stretch) | at most -3 dBm | +2.09 dBm, not met | +1.97 dBm, not met | +2.28 dBm, not met |
| conversion gain at LO -3 dBm (project row) | at least 0 dB | 3.37 dB | 4.44 dB | 1.86 dB |
| peak Vce of every npn at LO +5 dBm, 3.6 V (project row) | at most 1.5 V at slow_cold | | 1.390 V | |
| conversion gain at 57 GHz, 85 C (project row) | at least 0 dB at slow_cold | | 3.66 dB | |
| conversion gain at 64 GHz, 85 C (project row) | at least 0 dB at slow_cold | | 1.54 dB | |
| conversion gain, model (project row) | at least 0 dB | 5.26 dB | 6.20 dB | 3.89 dB |
| standby current into vcc, en low (project row) | at most 10 uA | 0.023 uA | 0.018 uA | 0.052 uA |
| peak Vce of every npn from en falling, 3.6 V (project row) | at most 1.5 V | 1.206 V | 1.217 V | 1.191 V |
| wake-up to every bias node within 10 mV (project row) | at most 1 us | 0.434 us | 0.502 us | 0.367 us |
| peak Vce of every npn while waking, 3.6 V (project row) | at most 1.5 V | 1.396 V | 1.258 V | 1.380 V |
| conversion gain from the woken state (project row) | at least 0 dB | 5.17 dB | 6.06 dB | 3.73 dB |

The rows marked as the project's are in signoff/ostmix.toml, not the specification's. The rows
at 57 and 64 GHz take slow_cold's process, passives and 3.0 V supply to 85 C, the corner where
the gain across the band is lowest (see Runs outside CI). The 2fLO row holds 8 fixed-seed
samples in CI. Those 8 draws say little on their own, so the row's margin is read from 64
samples (`make leakage-64`, extracted core, commit e23db70): the worst of 64 is -42.25 dBm at LO
0 dBm and -38.13 dBm at LO +3 dBm.

`signoff run signoff/ostmix_core.toml` judges the drawn core alone. DRC finds no violation, LVS
matches, and core_conversion_gain (the same conversion bench with the core extracted) is
5.17 dB, 6.06 dB and 3.73 dB at tt, slow_cold and fast_hot. That configuration ends in SIGNOFF
PASS. The whole mixer's ends in SIGNOFF OPEN, because one planted fault entry is a listed miss:
under the I tank coil entered as 30p the model's gain falls far below 0 dB at tt and slow_cold,
but at fast_hot the model bench stops, because a run of the faulty mixer in place does not
settle, so signoff counts the model_gain row as errored rather than failed. The same patch is
caught by model_agreement (see Running). Every spec row of both configurations is met. The
stretch row lo_power_1db is not met at any corner and gates nothing. signoff/pending lists
both, with the other open items, and doc/datasheet.rst gives every row at every corner with its
source.

## Power-down

With en low, a pull-down holds the mirror reference (nbias) near 7 mV, which stops the tail
sinks, the follower sinks and the ladder's mirrored current, and a 1000 um switch opens the
ladder at its ground end. The taps then rise to vcc with the collectors, and no npn is left
with a large Vce. Opening the ladder at its vcc end instead would leave the I quad and the
followers with most of the supply across them, which the planted fault
tests/faults/ladder_switched_at_vcc.patch shows (2.19 V at fast_hot, 3.6 V, standby bench on a
patched copy at commit 649a015, extracted core). A pull-up lifts the IF bias tap with the other
taps on the way into standby, because the slow IF tap alone took the IF pair to 1.70 V (standby
bench with the first power-down cell, extracted core, doc/failures.rst). The 100 uA reference keeps running and returns to gnd through the
iref pin, so the standby current in the table above is the current into the vcc pin alone.

On waking, the IF bias tap sets the time, as it falls from vcc through 1.93 kohm into the 40 pF
of IF coupling (0.37 to 0.50 us over the corners, half the 1 us limit), and the mirror reference
is within 10 mV after 0.22 us (wake-up bench of `make signoff` at commit e23db70, extracted
core). The wake-up bench follows 13 bias nodes at a 2 ns step with the LO off, then
holds the slow nodes at their values at the moment of waking and runs the conversion bench's
8 ns from there, which gives the last row of the table. In that sign-off, with both
configurations sharing 8 cores, the standby bench took 4 to 7 s a run and the wake-up bench 55
to 67 s. doc/datasheet.rst describes both benches. The model's standby current (i_off) comes
from an operating point with en low, 0.7 nA at tt and 28 nA at fast_hot (model bench, same
run). The standby bench reads 23 and 52 nA there (extracted core), as an average over 3.6 to 4 us of a transient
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

The band shape comes from the LO drives while the quads convert, not from the output tank, which
kept its shape within 0.13 dB while the quads switched in a diagnostic run at commit 8fa28e0
(extracted core, before the Q base coil was moved above the band; doc/failures.rst, "Model
across the band"). So the sections and the switching are fitted to the mixer in place at the band edges,
and each drive ends in a limiter. The sections are fitted so that the product of the two
switches matches across the band, and they miss the drives themselves by up to 0.53 dB (the I
drive at slow_cold) and the angle between them by up to 2.3 degrees in `make signoff` at commit
e23db70, which the bench prints as drive_i_fit_db, drive_q_fit_db and drive_phase_fit_deg.

It then simulates the model between the bench sources (benches/sources.sp) for the gain at the
operating point, the RF band from 57 to 64 GHz (LO 28.0 to 31.5 GHz) and the LO sweep from
-12 to +10 dBm, and at tt it runs the conversion bench on the transistors for model_agreement.
Note that LO 0 dBm at fLO 29.5 GHz is not one of the fitted runs, so the agreement is a check of
the composition and not of a fitted point. Above LO +3 dBm the LO sweep is an extrapolation. The
model knows no compression on the output side, and it holds with the 100 ohm PA-driver load it
was fitted with. doc/failures.rst tells how the fit came to be as it is.

`make band-check` sets the model beside the extracted transistors (conversion bench) at five
points of the band, at the three corners, LO 0 dBm and IF -30 dBm. 58 and 62 GHz are points
that no fit uses. It fails on a model error over 0.5 dB, or on a gain under 0 dB at LO -3 dBm.
It was run at commit e23db70 and wrote doc/band_check.csv, whose transistor points the
datasheet's band plot draws. The last column is the transistors' gain at LO -3 dBm at the same
point.

| corner | RF | fLO | transistors | model | error | transistors at LO -3 dBm |
|---|---|---|---|---|---|---|
| tt | 57 GHz | 28.0 GHz | 4.87 dB | 4.93 dB | +0.06 dB | 3.05 dB |
| tt | 58 GHz | 28.5 GHz | 5.08 dB | 5.11 dB | +0.04 dB | 3.25 dB |
| tt | 60 GHz | 29.5 GHz | 5.17 dB | 5.26 dB | +0.09 dB | 3.37 dB |
| tt | 62 GHz | 30.5 GHz | 4.86 dB | 5.13 dB | +0.27 dB | 3.12 dB |
| tt | 64 GHz | 31.5 GHz | 4.23 dB | 4.77 dB | +0.53 dB | 2.50 dB |
| slow_cold | 57 GHz | 28.0 GHz | 6.41 dB | 6.31 dB | -0.09 dB | 4.61 dB |
| slow_cold | 58 GHz | 28.5 GHz | 6.42 dB | 6.35 dB | -0.07 dB | 4.65 dB |
| slow_cold | 60 GHz | 29.5 GHz | 6.06 dB | 6.20 dB | +0.13 dB | 4.44 dB |
| slow_cold | 62 GHz | 30.5 GHz | 5.35 dB | 5.80 dB | +0.46 dB | 3.84 dB |
| slow_cold | 64 GHz | 31.5 GHz | 4.56 dB | 5.23 dB | +0.66 dB | 2.87 dB |
| fast_hot | 57 GHz | 28.0 GHz | 2.94 dB | 3.16 dB | +0.22 dB | 1.15 dB |
| fast_hot | 58 GHz | 28.5 GHz | 3.29 dB | 3.47 dB | +0.18 dB | 1.46 dB |
| fast_hot | 60 GHz | 29.5 GHz | 3.73 dB | 3.89 dB | +0.16 dB | 1.86 dB |
| fast_hot | 62 GHz | 30.5 GHz | 3.81 dB | 4.04 dB | +0.23 dB | 1.93 dB |
| fast_hot | 64 GHz | 31.5 GHz | 3.57 dB | 3.92 dB | +0.35 dB | 1.68 dB |

The transistors vary 0.94 dB across the band at tt, 1.86 dB at slow_cold and 0.87 dB at
fast_hot, so the specification's 3 dB holds on the transistors too. The model reads high at the
top of the band, by 0.53 dB at tt and 0.66 dB at slow_cold at 64 GHz, so the check fails there,
and its band_flatness (0.49 and 1.12 dB, model, `make signoff` at commit e23db70) understates the
transistors' spread. signoff/pending
lists it. The lowest gain at LO -3 dBm in the band is 1.15 dB, at 57 GHz at fast_hot.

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
matches in `make signoff` at commit 3d4b862. `make layout` also checks the substrate-tie reach
(LU.b) and the space beside wide lines (M1.e and Mn.e) over every part of the core, which the
kit's deck does not do in full (doc/layout.rst, Checks), and finds no miss. Sign-off extracts
capacitance only, 2.58 pF of wiring in all.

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
109, 72 and 42 fF against 44, 86, 30 and 18 fF on the first drawn core, and the load and the I
base coil are tuned for the present values. With no mismatch the extracted core gives a 2fLO
output of -60.9 dBm at tt with the IF off (`make leakage-nominal` at commit e23db70), which is
the layout's own imbalance. These are figures, not rows.

## Runs outside CI

These runs were made at commit e23db70 on the extracted core (capacitance only unless stated)
and are recorded here, except `make rtot`, whose commit is named.

| run | what it shows |
|---|---|
| `make rc-check` | the core extracted with resistance: 4.901 dB against 5.175 dB with capacitance only at tt (-0.274 dB), 3.445 dB against 3.729 dB at fast_hot (-0.285 dB), within the 0.5 dB that the wiring budgets allow |
| `make leakage-64` | LO 0 dBm: 0 of 64 samples over -35 dBm and none over -38 dBm, worst -42.25 dBm (sample 42), median -52.42 dBm, rms 2fLO amplitude 1.44 mV against the limit's 7.95 mV |
| `make leakage-64 PLO_DBM=3` | LO +3 dBm: 0 of 64 samples over -35 dBm, worst -38.13 dBm (sample 42), median -49.06 dBm, rms 2fLO amplitude 2.16 mV |
| `make lo-swing` | quad drive, gain and Q-quad Vcb from LO -3 to +5 dBm at tt and slow_cold; its +5 dBm figures are in the LO range paragraph below |
| `make stress-lo` | peak Vce at 3.6 V, the table below; at LO +5 dBm the Q quad passes 1.5 V at fast_hot, so the target fails |
| `make crossings` | the crossings table below; every row is met, and the sinks' drain at slow_hot_3v0 is under the plan's 0.3 V |
| `make settle-16ns` | quad-base drift over 12 to 16 ns at slow_cold, -0.31 mV/ns (I) and -0.37 mV/ns (Q) at LO 0 dBm; gain 6.06 dB, the same as at 8 ns |
| `make lo-ac` | load peak at 59.6, 58.0 and 61.2 GHz at tt, slow_cold and fast_hot, 57 and 64 GHz within 0.83 dB of 60 GHz; no zero crossing of Im(Zs + Zin) at any follower input from 1 to 150 GHz at any corner (wherever Re(Zs + Zin) is at or below zero, \|Im\| stays above 787 ohm at the I inputs and 736 ohm at the Q inputs); small-signal Q drive peaking at 34.8 to 36.9 GHz; vcc impedance peaks at 9.6 to 11.3 ohm near 1.1 GHz behind the 1 nH bond wire |
| `make rtot` | emitter resistance of one IF side 8.10, 7.68 and 8.51 ohm at tt, slow_cold and fast_hot, on the schematic at commit a258a5f, since the extracted core no longer names the IF devices; the IF side has not changed since. The drawn IF emitter path adds 0.177 ohm a side (layout table), and `make rc-check` measures the whole wiring |
| `make leakage-nominal`, `make netcap` | the figures under Layout |
| `make band-check` | the model beside the extracted transistors at five band points at the three corners, the table under Model; 752 s on 3 cores |
| `make lo-range` | every spectrum row at LO -3, 0 and +3 dBm at the three corners, the table below; 1015 s on 3 cores |

`make lo-range` runs the conversion, compression, stress (at 3.6 V) and leakage (no mismatch)
benches at LO -3, 0 and +3 dBm at the three corners, prints the table below and fails on a
missing figure or a missed limit. It wrote doc/lo_range.csv, whose gains the datasheet's LO plot
draws beside the model's curves. Every figure meets the specification's limit from -3 to
+3 dBm at every corner. The narrowest margins are the gain at fast_hot and -3 dBm (1.86 dB) and
the stress at fast_hot and +3 dBm (1.456 V, Q quad). The compression column is the size of the
gain change from IF -30 to -20 dBm. The 2fLO column has no mismatch, so it is the layout's own
imbalance.

| corner | LO | gain | gain change | peak Vce, 3.6 V | 2fLO, no mismatch | I drive | Q drive | lowest Vcb, Q quad |
|---|---|---|---|---|---|---|---|---|
| tt | -3 dBm | 3.37 dB | 0.02 dB | 1.302 V | -65.06 dBm | 355 mV | 343 mV | -0.030 V |
| tt | 0 dBm | 5.17 dB | 0.07 dB | 1.363 V | -60.92 dBm | 494 mV | 465 mV | -0.092 V |
| tt | +3 dBm | 6.81 dB | 0.23 dB | 1.420 V | -57.82 dBm | 670 mV | 590 mV | -0.144 V |
| slow_cold | -3 dBm | 4.44 dB | 0.03 dB | 1.300 V | -64.19 dBm | 320 mV | 380 mV | -0.246 V |
| slow_cold | 0 dBm | 6.06 dB | 0.02 dB | 1.333 V | -59.05 dBm | 444 mV | 517 mV | -0.315 V |
| slow_cold | +3 dBm | 7.81 dB | 0.33 dB | 1.371 V | -56.04 dBm | 597 mV | 635 mV | -0.355 V |
| fast_hot | -3 dBm | 1.86 dB | 0.03 dB | 1.311 V | -66.17 dBm | 375 mV | 302 mV | +0.151 V |
| fast_hot | 0 dBm | 3.73 dB | 0.11 dB | 1.376 V | -63.60 dBm | 522 mV | 404 mV | +0.129 V |
| fast_hot | +3 dBm | 5.36 dB | 0.20 dB | 1.456 V | -68.20 dBm | 713 mV | 518 mV | +0.094 V |

The drive, Vcb and Vce columns are at the corner's own supply (3.0 V at slow_cold), except the
peak Vce. At LO +5 dBm (`make lo-swing`) the gain is 7.39 dB at tt and 8.31 dB at slow_cold,
the drives 797 and 643 mV at tt, and the Q quad's lowest Vcb at slow_cold -0.356 V.

Peak Vce of each npn level at 3.6 V and IF -20 dBm (`make stress-lo`, stress bench):

| LO, corner | I follower | Q follower | I quad | Q quad | IF pair | ladder diodes |
|---|---|---|---|---|---|---|
| +3 dBm, tt | 1.224 V | 1.207 V | 1.335 V | 1.420 V | 1.166 V | 0.851 V |
| +3 dBm, slow_cold | 1.269 V | 1.292 V | 1.353 V | 1.370 V | 1.194 V | 0.905 V |
| +3 dBm, fast_hot | 1.184 V | 1.110 V | 1.294 V | 1.456 V | 1.134 V | 0.801 V |
| +5 dBm, tt | 1.271 V | 1.182 V | 1.319 V | 1.461 V | 1.216 V | 0.851 V |
| +5 dBm, slow_cold | 1.306 V | 1.259 V | 1.344 V | 1.390 V | 1.250 V | 0.906 V |
| +5 dBm, fast_hot | 1.236 V | 1.112 V | 1.279 V | 1.513 V | 1.180 V | 0.801 V |

The crossings are corners that the locked ones do not reach, defined in benches/design.toml.
Each runs the conversion bench (at LO 0 and -3 dBm) and the stability bench, and the
high-supply one also the stress bench (at LO 0 and +5 dBm). Every row that these benches judge
is met at every crossing. sink_vds_min_v is read on the e nets, so the sinks themselves keep
7.5 mV less (the drain runs of the layout table). At slow_hot_3v0 that leaves the sinks about
0.279 V, under the 0.3 V that the plan sets at every corner and crossing, and signoff/pending
lists it.

| crossing | gain_db | gain_db at -3 dBm | supply_mw | swing_i_mv | swing_q_mv | vce_min_q_v | vcb_min_q_v | sink_vds_min_v | ring_mv | vce_peak_v | vce_peak_v at +5 dBm |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 6.064 | 4.443 | 74.92 | 444.1 | 516.8 | 0.6164 | -0.3151 | 0.3724 | 6.066e-05 | not run | not run |
| fast_hot_3v0 | 3.731 | 1.865 | 78.22 | 518.8 | 400.5 | 0.7446 | -0.06088 | 0.3501 | 2.816e-05 | not run | not run |
| fast_wcs_hot_3v0 | 4.613 | 3.133 | 76.83 | 490.6 | 483.2 | 0.6732 | -0.1355 | 0.3369 | 6.081e-05 | not run | not run |
| slow_bcs_cold_3v6 | 5.649 | 3.497 | 96.21 | 480.3 | 420.4 | 0.8872 | -0.04347 | 0.4122 | 2.797e-05 | 1.357 | 1.447 |
| slow_hot_3v0 | 3.32 | 1.469 | 74.8 | 420.7 | 486 | 0.6831 | -0.1429 | 0.2863 | 6.071e-05 | not run | not run |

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
| vcc, gnd | supply | 3.0 to 3.6 V, 3.3 V nominal, -40 to 85 C. vcc must rise from 0 V over 1 us or longer. Ramps of 100 ns and 10 ns fail, because they take the IF pair's Vce above 1.5 V while the IF bias tap charges the IF coupling, and holding en low through a 10 ns ramp does not prevent it. |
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
| tests/faults/lobuf_tank_value.patch | the I buffer's tank coil entered as 30p instead of 300p, which moves the model's figures | model_agreement (model); a second entry on model_gain is a listed miss in signoff/pending |
| tests/faults/ladder_switched_at_vcc.patch | the ladder switched at its vcc end instead of its ground end | standby_vce |
| tests/faults/layout_swapped_base.patch | an I-quad device drawn with its base on the wrong LO phase | LVS |

In the planted-fault runs of `make signoff` at commit e23db70, the tank-coil fault drops the
gain to -12.75 dB on the extracted transistors and -11.35 dB on the model at tt, 1.41 dB apart, so model_agreement catches it. The model's own gain row (model_gain, the
specification's 0 dB on the model's figure) is -11.35 and -11.92 dB at tt and slow_cold under
the fault, but at fast_hot the model bench stops, because the faulty mixer's run in place at
60 GHz changes 0.104 dB between its two measured periods against the spectrum's 0.1 dB
settling bound. signoff counts that entry as errored, not caught, and it stays in as a listed
miss. ostmix has no logic, so there is no logic fault.

One whole-circuit transient with the core extracted (the conversion deck, 8 ns with a 0.5 ps
largest step) takes about 54 to 64 s of wall time on one thread of the AMD EPYC host used here,
extraction and post script included, within the plan's budget of 90 s. Every configuration
solves with KLU, because the sparse solver's own reordering made each step at fast_hot up to
ten times as costly to factor (doc/failures.rst).

`make signoff` at commit e23db70 took 743 s of wall time on 8 cores, both configurations
at once. The whole mixer's spec checks took 568 s and its planted faults 172 s.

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
