* stray_ends: an .ends with no .subckt.
.subckt a x y
r1 x y 1k
.ends
.ends
