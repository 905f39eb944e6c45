* kind: an element kind that is not read.
.subckt a x y
v1 x y 1
.ends
