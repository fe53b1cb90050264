* probe list test: a top level with no npn
.subckt top vcc gnd in_p in_n out
xr1 vcc out gnd rppd w=1u l=2u
.ends top
