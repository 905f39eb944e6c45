* magic_pieces: a gate on a piece of `in` named as Magic 8.3.629 extresist names it (NET.tN).
* Written by hand for tests/test_spicenet.py, in the form of that extraction; not extraction output.
.subckt cut in d s
x0 s.t0 in.t0 d.t0 w.t0 sky130_fd_pr__nfet_01v8 w=1 l=0.4
r0 in in.t0 4639
r1 d d.t0 96
r2 s s.t0 75
c0 in 0 6f
.ends
