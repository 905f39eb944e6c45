* ends_name: an .ends that names another subckt.
.subckt a x y
r1 x y 1k
.ends b
