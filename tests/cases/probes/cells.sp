* probe list test: two levels of cells
.subckt ampcell supply ground a b y params: gain=1
xpair supply a b tail ground pair
xq1 supply y
+ tail ground npn13g2 nx=1 ; emitter on an internal net
.ends ampcell

.subckt pair top ip in tail sub
XQA top ip tail sub npn13G2 Nx=1
xqb nb in tail sub npn13g2 Nx = 1
xcap nb top cap_cmim w=5u l=5u
.ends pair
