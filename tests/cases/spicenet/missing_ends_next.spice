* missing_ends_next: a subckt that runs into the next one.
.subckt a x y
r1 x y 1k
.subckt b x y
r1 x y 1k
.ends
