* ports: two subckts with 2 and 3 ports, each instantiated with the other count.
* Written by hand for tests/test_spicenet.py.
.subckt two a b
r1 a b 1k
.ends
.subckt three a b c
r1 a b 1k
r2 b c 1k
.ends
.subckt top_ok x y z
xa x y two
xb x y z three
.ends
.subckt top_more x y z
xt x y z two
.ends
.subckt top_fewer x y
xt x y three
.ends
.subckt wrap x y z
xo x y z top_more
.ends
.subckt loop a b
xself a b loop
.ends
