* res_bad: resistor leaves that resistors() must refuse, one a top cell.
* Written by hand for tests/test_spicenet.py.
.subckt no_width a b vss
xr a b vss sky130_fd_pr__res_xhigh_po l=3
.ends
.subckt no_length a b vss
xr a b vss sky130_fd_pr__res_xhigh_po_0p35
.ends
.subckt neither a b vss
xr a b vss sky130_fd_pr__res_xhigh_po
.ends
.subckt wide_suffix a b vss
xr a b vss sky130_fd_pr__res_xhigh_po_0p69 w=0.35 l=3
.ends
.subckt wide_param a b vss
xr a b vss sky130_fd_pr__res_xhigh_po_0p35 w=0.69 l=3
.ends
.subckt expr_length a b vss
xr a b vss sky130_fd_pr__res_xhigh_po_0p35 l={2*lu}
.ends
.subckt unit_length a b vss
xr a b vss sky130_fd_pr__res_xhigh_po_0p35 l=3u
.ends
