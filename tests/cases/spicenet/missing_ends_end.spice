* missing_ends_end: a subckt that runs into .end.
.subckt a x y
r1 x y 1k
.end
