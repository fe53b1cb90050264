* probe list test: harness with the top level and a load
.include top.sp
vsup vcc 0 3.3
xdut vcc 0 in_p in_n
+ out top
xload out 0 load
.control
xignored a b top
.endc
