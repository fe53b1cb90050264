* ostmix stress: collector-emitter voltage of every npn, IF -20 dBm, LO 0 dBm unless plo_dbm is set
.include harness.sp
.include stress_probes.inc
.option method=gear reltol=1e-4
.param pif_dbm=-20
.csparam lo_dbm={plo_dbm}

.control
tran 0.5p 8n 0 0.5p
write stress.raw
print lo_dbm
.endc
