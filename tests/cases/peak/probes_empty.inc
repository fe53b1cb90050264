* stress peak test probes with no device
.save v(col)
