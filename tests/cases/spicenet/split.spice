* split: the input device of cell top in four pieces, written by hand for tests/test_spicenet.py.
* Gates on in, in__1, in__2 at the top and on in__3 two levels down (xdeep.xlevel2.m1).
* Not on the net: xdrain (drain on in), xinx and mplain (gate on inx), xres, cin, rin,
* xm2 (drain on a net `in` local to level2) and m3 (gate on it).
.option scale=1e-6
.include nowhere.spice
.param unused=1
vtop in 0 1
.SUBCKT Top IN out VDD vss
XIN1 d1 IN vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35
xin2 d1 in__1 vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=5 l=0.35 $ continuation
Xin3 d1
+ In__2 vss
* a comment between a line and its continuation
+ vss Sky130_FD_PR__nfet_01v8_lvt w = 5 l = 0.35 ; a comment
xdeep in__3 vss Level1
xdrain in d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xinx d1 inx vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
mplain d1 inx vss vss nch w=1 l=1
xload out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xres in d1 vss sky130_fd_pr__res_xhigh_po_0p69 l=2
cin in vss 1p
rin in__1 in 10
xlocal d1 vss level1
.ENDS top

.global vpwr

.subckt level1 g s
xlevel2 mid g s LEVEL2
.ends level1

.subckt level2 d g s
M1 d g s s nch w=1 l=1
xm2 in d s s sky130_fd_pr__nfet_01v8 w=1 l=1
M3 d in s s nch w=1 l=1
xm4 vpwr d vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=1
c1 d 0 1f
.ends
.end
