* fuku pair offset bench: nfet_01v8_lvt -w 2 -l 0.5 -nf 16 ABBA -dummies 2, 20 uA a side
* Prints vos_mv = v(gb) - v(ga) in mV when I(da) = I(db); one mismatch sample a run.
* signoff supplies vdd, the models, temperature, seed and the cell.

Xdut da db ga gb s 0 fuku_pair_nfet_01v8_lvt_w2_l0p5_nf16_abba_d2

* supply; both drains held at 0.75*vdd through zero-volt ammeters
Vsup vsup 0 {vdd}
Vd   vd   0 {0.75*vdd}
Vma  vd   da 0
Vmb  vd   db 0

* tail: 40 uA, 20 uA a side
Itail s 0 40u

* gate A at a fixed common mode (source near 0.2 V at tt)
Vga ga 0 {0.6*vdd}

* loop: gb rises until I(da) = I(db); 1e8 V/A, bounded to +-0.3 V about ga.
* gb up -> I(db) up, I(da) down -> gb down: negative feedback.
Bloop gb 0 V = v(ga) + 0.3*tanh(1e8*(i(Vma) - i(Vmb))/0.3)

.control
op
let vos_mv  = (v(gb) - v(ga)) * 1000
let id_a_ua = i(Vma) * 1e6
let id_b_ua = i(Vmb) * 1e6
let vs_v    = v(s)
print vos_mv
print id_a_ua
print id_b_ua
print vs_v
.endc
.end
