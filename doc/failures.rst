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
