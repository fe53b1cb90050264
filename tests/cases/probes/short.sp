* probe list test: a port count mismatch
.subckt ampcell supply ground a b y
xpair supply a b tail pair
.ends ampcell

.subckt pair top ip in tail sub
XQA top ip tail sub npn13G2 Nx=1
.ends pair
