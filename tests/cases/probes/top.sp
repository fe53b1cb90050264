* probe list test: top level
.subckt top vcc gnd in_p in_n out
xamp vcc gnd in_p in_n mid ampcell gain=2
XQ0 out mid gnd gnd npn13G2 Nx=1
xr1 vcc out gnd rppd w=1u l=2u
.ends top
