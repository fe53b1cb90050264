* stress peak test: known collector and emitter voltages from resistors and sources
* xq1 sees col (peak 1.3 V at 1.5 ns), xq2 sees col/9 and xq3 sees spk/2 (1.5 V at 0.5 ns)
.include probes_first.inc

vcol col 0 pwl(0 0.8 1.5n 1.3 3n 0.8)
vspk spk 0 pwl(0 0.5 0.4n 0.5 0.5n 3 0.6n 0.5 3n 0.5)
xdut col spk 0 chip

.subckt chip col spk gnd
r1 col mid 1k
r2 mid gnd 1k
xcell mid spk gnd cell
.ends chip

.subckt cell in spk gnd
r3 in half 1k
r4 half gnd 3k
r5 spk low 1k
r6 low gnd 1k
.ends cell

.control
set num_threads=1
tran 5p 3n 0 5p
write stress.raw
set filetype=ascii
write stress_ascii.raw
.endc
.end
