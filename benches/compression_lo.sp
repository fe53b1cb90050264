* ostmix compression at the LO level plo_dbm, a design run outside CI (make lo-range)
* The compression deck reaches plo_dbm only inside an expression of the bench sources, which
* signoff sim does not find, so it refuses --at plo_dbm. Naming the level here lets it run.
.csparam lo_dbm={plo_dbm}
.include compression.sp
