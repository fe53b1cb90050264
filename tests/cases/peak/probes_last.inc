* stress peak test probes, largest collector-emitter voltage last
* probe xdut.xcell.xq3 v(spk) v(xdut.xcell.low)
* probe xdut.xcell.xq2 v(xdut.mid) v(xdut.xcell.half)
* probe xdut.xq1 v(col) 0
