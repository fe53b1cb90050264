* ostmix bench harness: the mixer in transistors between the bench sources and the PA-driver load
.include ../circuits/ostmix.sp
.include sources.sp

xdut vcc 0 if_p if_n lo rf_p rf_n iref en ostmix
