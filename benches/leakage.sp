* fuku_channel leakage: the baseline shift with 50 nA of detector leakage, after rebalance ("fuku-tiles: architecture", section 4)
* The pulse bench's circuit (10 pF detector, 1 pF load, R_P from vdd) with the sequencer inside
* (benches/sequencer.inc): rst_n rises at 150 ns, en high, no veto, so a 2 us window opens every
* 20 us from 0.25 us. The loop starts from its own operating point with sample low, as at power-up,
* so the windows do all of the settling. Two runs of 400 us, without leakage and with 50 nA into the
* input from 2 us on; each level is the mean over 390 to 399 us, in the hold after the twentieth
* window. The leakage comes on after the operating point (its ramp from 1 to 2 us): an operating
* point with 50 nA at ss found the kit resistor's spurious solution (sh_x at 66 V) in a scratch run.
* shift_mv is the output's shift (the row baseline); csa_shift_mv the CSA output's (own row
* baseline_leak, second review of the plan, case 1); csa_drift_mv how far the CSA output still
* moved over the last period with 50 nA (370 to 379 us against 390 to 399 us).
* The trim is held at code 0 (trim0 and trim1 low), with no trim search. The output follows the CSA
* output's DC level through R_pz, R1 and R2, as R2 / (R_pz + R1); that ratio is largest at code 0,
* so the output's shift is largest there.
* An operating point with the output outside 0 to 1.3 V or the CSA output outside 0.3 to 1.2 V is
* one of the kit resistor's spurious DC solutions (signoff/channel.toml, [spice]): the deck exits 1,
* as it does when either cannot be read.
.param ileak_na=0
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
vtrim0 trim0 0 0
vtrim1 trim1 0 0
ileak 0 in pwl(0 0 1u 0 2u {ileak_na*1e-9})
xdut in out rp trim0 trim1 sample vdd 0 fuku_channel
vrst rst_n 0 pwl(0 0 149n 0 150n {vdd})
ven en 0 {vdd}
vveto veto 0 0
.include $ROOT/benches/sequencer.inc
adac [d_seq] [sample] leak_dac
.model leak_dac dac_bridge (out_low=0 out_high={vdd})
.save v(out) v(xdut.csa_out) v(xdut.hold) v(sample)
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
