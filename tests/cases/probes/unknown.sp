* probe list test: a cell with an undefined subcircuit
.subckt ampcell supply ground a b y
xpair supply a b tail ground mystery
.ends ampcell
