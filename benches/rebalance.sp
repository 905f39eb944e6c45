* fuku_rebalance: the hold over one real 40 ms period, in the channel's other blocks
.param pin=0 pin_v=0
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
vtrim0 trim0 0 0
vtrim1 trim1 0 0
* 50 nA after the operating point: with it there, ss found the kit resistor's spurious solution
ileak 0 in pwl(0 {pin*50n} 1u {pin*50n} 2u 50n)
* no clock, so the steps grow to the hold's time scale; 100 ns edges, because 10 ns stopped
* the transient on the temperature-true netlist at ff (timestep too small)
vsample sample 0 pwl(0 {vdd*(1-pin)} 100u {vdd*(1-pin)} 100.1u 0
+ 40.1m 0 40.1001m {vdd} 40.11m {vdd} 40.1101m 0)
xcsa in vdd 0 vcas load_ref csa_out fuku_csa
xbias out rp vdd 0 csa_out load_ref ea_tail buf_tail amp_hi vcas vbl fuku_bias
xshaper out trim0 trim1 0 csa_out amp_hi vcas fuku_shaper
xfollower out vdd 0 amp_hi fuku_follower
xdut in sample vdd 0 vbl csa_out ea_tail hold buf_tail fuku_rebalance
* the droop's second calculation: once pinned, leak_fa x 40 ms / c_hold_pf at the hold's
* operating point, less what a bare node's rshunt draws (vpin_shunt)
epin pin_e 0 hold 0 {1-pin}
vpin pin_n pin_e dc {pin*pin_v} ac {pin}
rpin hold pin_n 1
vpin_shunt pin_shunt 0 dc {pin*pin_v}
.save v(out) v(csa_out) v(hold) i(vpin) i(vpin_shunt)
* a spurious operating point of the kit resistor stops the deck (signoff/channel.toml, [spice])
.control
stop after 20000
tran 1m 40.2m 0 1m
let op_ok = 0
let op_out = v(out)[0]
let op_csa = v(csa_out)[0]
if op_out >= 0 and op_out <= 1.3 and op_csa >= 0.3 and op_csa <= 1.2
  let op_ok = 1
end
if op_ok < 0.5
  echo "rebalance: a spurious operating point, or none: the output at $&op_out V, the CSA output at $&op_csa V"
  quit 1
end
echo "droop_tstop_ms = 40.2"
let droop_n = length(time)
let droop_end_ms = time[droop_n - 1] * 1e3
echo "droop_points = $&droop_n"
echo "droop_end_ms = $&droop_end_ms"
meas tran droop_cref find v(csa_out) at=0.9u
meas tran droop_oref find v(out) at=0.9u
meas tran droop_h0 find v(hold) at=101.1u
meas tran droop_h1 find v(hold) at=40.099m
meas tran droop_c1 find v(csa_out) at=40.099m
meas tran droop_o1 find v(out) at=40.099m
let droop_mv = (droop_h0 - droop_h1) * 1e3
let hold_csa_mv = abs(droop_c1 - droop_cref) * 1e3
let hold_out_mv = abs(droop_o1 - droop_oref) * 1e3
echo "csa_ref_v = $&droop_cref"
echo "out_ref_v = $&droop_oref"
echo "droop_mv = $&droop_mv"
echo "hold_csa_mv = $&hold_csa_mv"
echo "hold_out_mv = $&hold_out_mv"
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
