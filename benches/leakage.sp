* fuku_channel leakage: the baseline shift with 50 nA, after the sequencer's windows
.param ileak_na=0
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
* code 0, where the output follows the CSA output's DC level most
vtrim0 trim0 0 0
vtrim1 trim1 0 0
* 50 nA after the operating point: with it there, ss found the kit resistor's spurious solution
ileak 0 in pwl(0 0 1u 0 2u {ileak_na*1e-9})
xdut in out rp trim0 trim1 sample vdd 0 fuku_channel
vrst rst_n 0 pwl(0 0 149n 0 150n {vdd})
ven en 0 {vdd}
vveto veto 0 0
.include $ROOT/benches/sequencer.inc
adac [d_seq] [sample] leak_dac
.model leak_dac dac_bridge (out_low=0 out_high={vdd})
.save v(out) v(xdut.csa_out) v(xdut.hold) v(sample)
* a spurious operating point of the kit resistor stops the deck (signoff/channel.toml, [spice])
* At ff the gmin stepping settled in r_t's spurious solution (the CSA output at 5.6 V, r_t at
* -728 V), and a .nodeset does not reach it under noopiter. Source stepping finds the real one.
.option gminsteps=0 srcsteps=20
.control
foreach leak_na 0 50
  alterparam ileak_na = $leak_na
  reset
  tran 1u 400u 0 1u
  let op_ok = 0
  let op_out = v(out)[0]
  let op_csa = v(xdut.csa_out)[0]
  if op_out >= 0 and op_out <= 1.3 and op_csa >= 0.3 and op_csa <= 1.2
    let op_ok = 1
  end
  if op_ok < 0.5
    echo "leakage: a spurious operating point, or none: the output at $&op_out V, the CSA output at $&op_csa V"
    quit 1
  end
  meas tran leak_out avg v(out) from=390u to=399u
  meas tran leak_csa avg v(xdut.csa_out) from=390u to=399u
  meas tran leak_csa_prev avg v(xdut.csa_out) from=370u to=379u
  meas tran leak_hold avg v(xdut.hold) from=390u to=399u
  set leak_out_$leak_na = $&leak_out
  set leak_csa_$leak_na = $&leak_csa
  let leak_drift = abs(leak_csa - leak_csa_prev) * 1e3
  echo "out_base_v_$leak_na = $&leak_out"
  echo "csa_base_v_$leak_na = $&leak_csa"
  echo "hold_v_$leak_na = $&leak_hold"
  echo "csa_drift_mv_$leak_na = $&leak_drift"
  destroy all
end
let shift_mv = abs($leak_out_50 - $leak_out_0) * 1e3
let csa_shift_mv = abs($leak_csa_50 - $leak_csa_0) * 1e3
echo "shift_mv = $&shift_mv"
echo "csa_shift_mv = $&csa_shift_mv"
.endc
.end
