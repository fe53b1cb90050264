* ostmix_coil: lumped on-chip coil (the kit has no inductor model)
* Series R sets the quality factor q at f0; half the winding capacitance cp sits at each end.
.subckt ostmix_coil a b sub l=100p q=10 f0=60e9 cp=4f
ls a mid {l}
rs mid b {6.2832*f0*l/q}
ca a sub {cp/2}
cb b sub {cp/2}
.ends ostmix_coil
