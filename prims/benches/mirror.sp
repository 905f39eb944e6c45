* fuku mirror ratio bench: pfet_01v8_lvt -l 0.5 -ratio 1:25 -centroid, 4 uA in, 100 uA out
* Prints ratio_err_pct = |I(d1) / (25 * I(d0)) - 1| * 100 with d1 held at d0's voltage.
* signoff supplies vdd, the models, the corner, temperature and the cell.

Xdut d0 d1 d0 s s fuku_mirror_pfet_01v8_lvt_w1_l0p5_r1x25_cc_d1

* sources and bodies at vdd; the reference a diode (d0 is its gate g) into a 4 uA sink
Vsup s 0 {vdd}
Iref d0 0 4u

* the output held at the reference's voltage; Vmo measures the current out of d1
Eout d1x 0 d0 0 1
Vmo d1x d1 0

.control
op
let iout_ua = -i(Vmo) * 1e6
let ratio   = -i(Vmo) / 4e-6
let ratio_err_pct = abs(ratio / 25 - 1) * 100
let vd0_v = v(d0)
print iout_ua
print ratio
print ratio_err_pct
print vd0_v
.endc
.end
