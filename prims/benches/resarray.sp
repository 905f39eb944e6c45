* fuku resarray ratio bench: res_xhigh_po -w 0.69 -units 8 -ratio 1:30 -dummies 1
* 0.1 V across A (a0 to a1) and across B (b0 to b1), each low end at 0 V with sub, each
* current read by its own source: R = 0.1 V / I. Prints r_a_kohm, r_b_kohm (one unit of A, and
* B), ratio = R_B / R_A and ratio_err_pct = |R_B / R_A / 30 - 1| x 100.
* A and B each see 0.1 V end to end, so their voltage terms differ only by the field in a unit.
* signoff supplies the models, the corner, temperature and the cell.

Xdut a0 a1 b0 b1 0 fuku_resarray_res_xhigh_po_w0p69_u8_r1x30_d1

Va a0 0 0.1
Vb b0 0 0.1
Vma a1 0 0
Vmb b1 0 0

.control
op
let r_a_kohm = 0.1 / i(Vma) / 1000
let r_b_kohm = 0.1 / i(Vmb) / 1000
let ratio = i(Vma) / i(Vmb)
let ratio_err_pct = abs(ratio / 30 - 1) * 100
print r_a_kohm
print r_b_kohm
print ratio
print ratio_err_pct
.endc
.end
