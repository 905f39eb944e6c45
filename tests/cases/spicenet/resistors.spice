* resistors: widths from the cell's suffix and from w=, written by hand for tests/test_spicenet.py.
* The 0p69 wrapper is defined here, so its x0 is the leaf and takes l from the instance.
.subckt sky130_fd_pr__res_xhigh_po_0p69 r0 r1 sub params: l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.69
.ends
.subckt bank a b vss
XA1 a m vss sky130_fd_pr__res_xhigh_po_0p69 l=1.38
xa2 m b vss SKY130_FD_PR__RES_XHIGH_PO_1P41 L=10
xa3 a b vss sky130_fd_pr__res_xhigh_po_0p35 l = 3.5
xa4 a b vss sky130_fd_pr__res_xhigh_po
+ w=5.73 l=20
xa5 a b vss sky130_fd_pr__res_high_po_0p35 l=3.5
r1 a b 1k
xdefault a b vss sky130_fd_pr__res_xhigh_po_0p69
.ends
