* stress peak test probes with a net the raw file lacks
* probe xdut.xq1 v(col) 0
* probe xdut.xcell.xq4 v(xdut.xcell.nowhere) 0
