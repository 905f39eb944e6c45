* duplicate: one subckt defined twice, in two cases.
.subckt Cell x y
r1 x y 1k
.ends
.SUBCKT cell x y
r1 x y 2k
.ends
