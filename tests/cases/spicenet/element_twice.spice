* element_twice: two elements of one name, in two cases.
.subckt a x y
R1 x y 1k
r1 x y 2k
.ends
