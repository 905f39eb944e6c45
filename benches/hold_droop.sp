* fuku_channel hold_droop: the rebalance loop's hold over real 40 ms periods (second review of the plan, case 2; DR-18, DR-19)
* The pulse bench's circuit with 50 nA into the input. No clock runs: sample comes from the source
* vsample, so that ngspice's steps grow to the hold's own time scale. Sample is high from the
* operating point to 100 us, so the loop is closed there: the operating point holds the levels
* without leakage (csa_ref_v, out_ref_v at 0.9 us), then the 50 nA comes on from 1 to 2 us and the
* loop settles it. Then a hold of 40 ms, and four real windows of 10 us and four of 50 us, each
* after a 40 ms hold. The leakage is switched on after the operating point because at ss an
* operating point with 50 nA and the loop closed found the kit resistor's spurious solution
* (sh_x at 66 V, the CSA output at 4.3 V; scratch runs).
* Sample's edges take 100 ns: with 10 ns the transient on the temperature-true netlist at ff
* stopped at the first one (timestep too small; the crossings study).
* The run is bounded by a count of time points (stop after 20000; some 710 are used). It prints
* droop_tstop_ms, the time it is to reach, and droop_end_ms, the time it reached; the post fails a
* run that stopped short.
* Figures, against the levels without leakage:
*   hold_csa_mv, hold_out_mv   the CSA output and the output at the end of the first hold
*   droop_mv                   the hold node's fall over that hold, from 1 us after sample falls
*   droop_window K US V        the CSA output 8 us after window K (US long) closes; the post
*                              (analysis/hold_droop.py) prints window_csa_mv and window_growth
* Then a second simulation of the droop at the hold node's operating point. Until then epin
* follows the hold node, so that rpin carries nothing; then it holds the node at its level 1 us
* after sample fell, with sample low and 50 nA on. leak_fa is the current vpin gives it (op), less
* what vpin_shunt gives a bare node at the same level (the rshunt of every node, which pin_n has
* too), c_hold_pf what it sees at 1 kHz (ac), and droop_hand_mv = leak_fa x 40 ms / c_hold_pf.
* leak_fa is positive for a current out of the node, the sense in which droop_mv is positive.
* That operating point with 50 nA found the real solution at tt, ss and ff: the hold node is held
* there.
* An operating point with the output outside 0 to 1.3 V or the CSA output outside 0.3 to 1.2 V is
* one of the kit resistor's spurious DC solutions (signoff/channel.toml, [spice]): the deck exits 1,
* as it does when either cannot be read.
.param pin=0 pin_v=0
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
vtrim0 trim0 0 0
vtrim1 trim1 0 0
ileak 0 in pwl(0 {pin*50n} 1u {pin*50n} 2u 50n)
vsample sample 0 pwl(0 {vdd*(1-pin)} 100u {vdd*(1-pin)} 100.1u 0
+ 40.1m 0 40.1001m {vdd} 40.11m {vdd} 40.1101m 0
+ 80.11m 0 80.1101m {vdd} 80.12m {vdd} 80.1201m 0
+ 120.12m 0 120.1201m {vdd} 120.13m {vdd} 120.1301m 0
+ 160.13m 0 160.1301m {vdd} 160.14m {vdd} 160.1401m 0
+ 200.14m 0 200.1401m {vdd} 200.19m {vdd} 200.1901m 0
+ 240.19m 0 240.1901m {vdd} 240.24m {vdd} 240.2401m 0
+ 280.24m 0 280.2401m {vdd} 280.29m {vdd} 280.2901m 0
+ 320.29m 0 320.2901m {vdd} 320.34m {vdd} 320.3401m 0)
xdut in out rp trim0 trim1 sample vdd 0 fuku_channel
epin pin_e 0 xdut.hold 0 {1-pin}
vpin pin_n pin_e dc {pin*pin_v} ac {pin}
rpin xdut.hold pin_n 1
vpin_shunt pin_shunt 0 dc {pin*pin_v}
.save v(out) v(xdut.csa_out) v(xdut.hold) i(vpin) i(vpin_shunt)
.control
stop after 20000
tran 1m 320.35m 0 1m
let op_ok = 0
let op_out = v(out)[0]
let op_csa = v(xdut.csa_out)[0]
if op_out >= 0 and op_out <= 1.3 and op_csa >= 0.3 and op_csa <= 1.2
  let op_ok = 1
end
if op_ok < 0.5
  echo "hold_droop: a spurious operating point, or none: the output at $&op_out V, the CSA output at $&op_csa V"
  quit 1
end
echo "droop_tstop_ms = 320.35"
let droop_n = length(time)
let droop_end_ms = time[droop_n - 1] * 1e3
echo "droop_points = $&droop_n"
echo "droop_end_ms = $&droop_end_ms"
meas tran droop_cref find v(xdut.csa_out) at=0.9u
meas tran droop_oref find v(out) at=0.9u
meas tran droop_h0 find v(xdut.hold) at=101.1u
meas tran droop_h1 find v(xdut.hold) at=40.099m
meas tran droop_c1 find v(xdut.csa_out) at=40.099m
meas tran droop_o1 find v(out) at=40.099m
let droop_mv = (droop_h0 - droop_h1) * 1e3
let hold_csa_mv = abs(droop_c1 - droop_cref) * 1e3
let hold_out_mv = abs(droop_o1 - droop_oref) * 1e3
echo "csa_ref_v = $&droop_cref"
echo "out_ref_v = $&droop_oref"
echo "droop_mv = $&droop_mv"
echo "hold_csa_mv = $&hold_csa_mv"
echo "hold_out_mv = $&hold_out_mv"
set droop_k = 1
foreach droop_at 40.118m 80.128m 120.138m 160.148m 200.198m 240.248m 280.298m 320.348m
  meas tran droop_ck find v(xdut.csa_out) at=$droop_at
  if $droop_k < 5
    echo "droop_window $droop_k 10 $&droop_ck"
  else
    echo "droop_window $droop_k 50 $&droop_ck"
  end
  let droop_next = $droop_k + 1
  set droop_k = $&droop_next
end
set droop_pin_v = $&droop_h0
destroy all
alterparam pin = 1
alterparam pin_v = $droop_pin_v
reset
op
let leak_fa = (i(vpin_shunt) - i(vpin)) * 1e15
echo "leak_fa = $&leak_fa"
set droop_leak = $&leak_fa
ac lin 1 1k 1k
let c_hold_pf = -imag(i(vpin)) / (2 * pi * 1k) * 1e12
echo "c_hold_pf = $&c_hold_pf"
let droop_hand_mv = $droop_leak * 1e-15 * 40e-3 / (c_hold_pf * 1e-12) * 1e3
echo "droop_hand_mv = $&droop_hand_mv"
.endc
.end
