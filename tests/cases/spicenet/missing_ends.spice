* missing_ends: a subckt that never ends.
.subckt a x y
r1 x y 1k
