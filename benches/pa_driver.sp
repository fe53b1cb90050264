* PA-driver input model: 50 ohm and 20 fF from each input to the AC ground
.subckt pa_driver in_p in_n gnd
rp in_p gnd 50
cp in_p gnd 20f
rn in_n gnd 50
cn in_n gnd 20f
.ends pa_driver
