# ostmix

ostmix is a 60 GHz subharmonic up-conversion mixer for the transmit path of a 57 to 64 GHz
point-to-point backhaul chip on IHP SG13G2. It takes a 1 GHz differential IF and a 29.5 GHz
half-rate LO of 0 dBm, and drives a 100 ohm differential PA-driver input at 60 GHz. The core is a
three-level stacked-LO Gilbert cell: the IF pair steers its current into a Q quad driven at
90/270 degrees, whose collectors feed an I quad driven at 0/180 degrees, so the IF current is
switched at twice the LO rate. A lumped LC hybrid makes the four LO phases, two emitter-follower
buffers drive the quads, and a resistor-diode ladder splits any change of the 3.0 to 3.6 V
supply equally over the three npn levels.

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

All figures below come from the schematic in transistors (kit devices, estimated wire loads),
simulated by the runs named in the last column. Nothing is extracted yet, and the model does
not exist yet. The gain is transducer gain into the PA-driver model, at IF -30 dBm and LO 0 dBm.

| figure | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| conversion gain, 60 GHz USB | at least 0 dB | 6.11 dB | 7.25 dB | 4.90 dB | `signoff run`, conversion |
| supply power | at most 120 mW at tt | 104.0 mW | 90.9 mW | 117.6 mW | `signoff run`, conversion |
| gain change, IF -30 to -20 dBm | at most 1 dB | 0.03 dB | 0.18 dB | 0.11 dB | `signoff run`, compression |
| peak Vce of every npn, at 3.6 V | at most 1.5 V | 1.386 V (I quad) | 1.460 V (Q follower) | 1.380 V (Q quad) | `signoff run`, stress |
| 2fLO output, IF off, worst of 8 samples | at most -35 dBm | -33.0 dBm, unmet | | | `signoff run`, leakage |
| LO-path ringing 5 ns after a 50 mV step | at most 1 mV | 4.3e-5 mV | 4.3e-5 mV | 4.0e-5 mV | `signoff run`, stability |
| output P1dB (stretch) | at least -14 dBm | -4.5 dBm | -4.6 dBm | -5.3 dBm | `signoff run`, p1db |
| gain variation 57 to 64 GHz | at most 3 dB (model) | not built | | | |
| model against transistors | within 1 dB (model) | not built | | | |
| LO power for gain within 1 dB of peak (stretch) | at most -3 dBm (model) | not built | | | |

Other figures printed by the same runs at tt:

| figure | value | run |
|---|---|---|
| emitter resistance of one IF side, R_tot | 9.17 ohm | conversion |
| I-quad and Q-quad drive, peak differential, LO 0 dBm | 473 mV and 527 mV | `make lo-swing` |
| the same at LO -3 dBm | 348 mV and 377 mV, gain 6.13 dB | `make lo-swing` |
| 2fLO output over 64 mismatch samples | 2 of 64 over -35 dBm, worst -33.0 dBm, rms amplitude 3.7 mV | `make leakage-64` |

The 2fLO leakage row is not met. One sample in eight fails, and the longer run puts the failure
rate near 3% a sample. The cause is the I quad's area mismatch, which the kit applies to the
junction capacitances as well as the saturation current. doc/failures.rst has the analysis and
the attempts, and signoff/pending lists the row.

## Cells

| file | contents |
|---|---|
| circuits/ostmix.sp | top level, included by every bench |
| circuits/ostmix_core.sp | IF pair (16 x Nx=1 a side) with rppd degeneration and 45 pF between the split sinks, Q quad (8 x Nx=1 a device), I quad (16 x Nx=1 a device), mirror tree from iref |
| circuits/ostmix_lobuf.sp | differential emitter follower, 4 mA a side, base stoppers, emitter feed resistors, 2 pF output coupling, a coil across the quad bases |
| circuits/ostmix_hybrid.sp | 50 ohm to four 200 ohm outputs at 0, 90, 180 and 270 degrees, one LC section a phase, terminations to the follower bias |
| circuits/ostmix_ifin.sp | IF coupling and 100 ohm differential termination to the IF bias tap |
| circuits/ostmix_ladder.sp | resistor-diode ladder from vcc, taps for the three npn levels and the followers, 2 kohm rppd base feeds |
| circuits/ostmix_load.sp | Q 10 coils from vcc, a series LC trap for the common-mode 2fLO, 1 pF output coupling |
| circuits/ostmix_coil.sp | lumped coil: L, the series R for its Q at f0, and half the winding capacitance at each end |

Every size has its reason beside the device. The npn sizes come from the fT tables under
tables/, which `python3 -m ostmix.ft_table` writes from the kit's models.

## Ports

| port | direction | condition |
|---|---|---|
| vcc, gnd | supply | 3.0 to 3.6 V, 3.3 V nominal, -40 to 85 C |
| if_p, if_n | input | 1 GHz, -30 dBm nominal, -20 dBm largest, from 100 ohm differential |
| lo | input | 29.5 GHz, 0 dBm from 50 ohm |
| rf_p, rf_n | output | 57 to 64 GHz into 100 ohm differential |
| iref | input | 100 uA into the pin |

## Running

The main job, the conversion bench at the typical corner:

    make conversion

The tests, which is also what CI runs (generated files remade and compared, unit tests of the
measurement code, then the whole sign-off):

    make check

`make lo-swing` prints the quad drive at LO 0 and -3 dBm, and `make leakage-64` runs the
leakage bench over 64 mismatch samples. Both are outside CI.

One whole-circuit transient (the conversion deck, 8 ns with a 0.5 ps largest step) took 39.5 s
on one thread of the AMD EPYC host used here, against a budget of 90 s. The last CI run on a
clean clone (.ci/run with an empty HOME) took 365 s of wall time on 8 cores, against an aim of
30 minutes. It ended in SIGNOFF OPEN, with the three rows of signoff/pending open.

## Tools

The project needs ngspice (45 was used), Python 3 with numpy and pytest, make, and `signoff`,
the sign-off command installed on this machine. `signoff run signoff/ostmix.toml` runs every
bench at the three locked corners and with eight mismatch samples, and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is listed in signoff/pending, and it is not a sign-off.

## Documents

- doc/design_review.rst: the findings of the design review, with the run that covers each.
- doc/failures.rst: design failures met so far, with their causes and fixes.
- signoff/pending: every figure not met yet and every part not built yet.
