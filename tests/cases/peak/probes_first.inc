* stress peak test probes, largest collector-emitter voltage first
* probe xdut.xq1 v(col) 0
* probe xdut.xcell.xq2 v(xdut.mid) v(xdut.xcell.half)
* probe xdut.xcell.xq3 v(spk) v(xdut.xcell.low)
.save v(col) v(spk) v(xdut.mid) v(xdut.xcell.half) v(xdut.xcell.low)
