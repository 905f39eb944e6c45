* fuku_channel veto_tail: a 300 fC hit, veto held for the datasheet's time, then one window (DR-17)
* The pulse bench's circuit with 50 nA into the input and the sequencer inside
* (benches/sequencer.inc), its windows every 20 us from 0.25 us. The loop starts settled: an OR
* gate holds sample high from the operating point to 60 us, the 50 nA coming on from 1 to 2 us
* (after the operating point, as in benches/hold_droop.sp). The hit comes at 95 us; veto rises 10 ns
* before it and stays high for 12 us (veto_hold_us), so the window due at 100.25 us waits and opens
* at veto's fall. The loop senses the CSA output, which decays with r_t Cf (about 1.9 us at ss);
* 12 us is about 6 of those at ss.
* Figures: veto_window_us, when that window opened; veto_csa_mv and veto_out_mv, how far the CSA
* output and the output sit, over 117 to 119.9 us (8 us after the window), from their levels over
* 90 to 94.9 us (before the hit).
* The trim is held at code 0, where the output follows the CSA output's DC level most (as in
* benches/leakage.sp).
* An operating point with the output outside 0 to 1.3 V or the CSA output outside 0.3 to 1.2 V is
* one of the kit resistor's spurious DC solutions (signoff/channel.toml, [spice]): the deck exits 1,
* as it does when either cannot be read.
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
vtrim0 trim0 0 0
vtrim1 trim1 0 0
ileak 0 in pwl(0 0 1u 0 2u 50n)
iq 0 in pulse(0 300u 95u 10p 10p 990p 1)
xdut in out rp trim0 trim1 sample vdd 0 fuku_channel
vrst rst_n 0 pwl(0 0 149n 0 150n {vdd})
ven en 0 {vdd}
vveto veto 0 pwl(0 0 94.98u 0 94.99u {vdd} 106.99u {vdd} 107u 0)
.include $ROOT/benches/sequencer.inc
vsettle settle 0 pwl(0 {vdd} 60u {vdd} 60.01u 0)
aveto_adc [settle] [d_settle] veto_adc
.model veto_adc adc_bridge (in_low={vdd/2} in_high={vdd/2})
aveto_or [d_seq d_settle] d_sample veto_or
.model veto_or d_or (rise_delay=1e-10 fall_delay=1e-10)
aveto_dac [d_sample] [sample] veto_dac
.model veto_dac dac_bridge (out_low=0 out_high={vdd})
.save v(out) v(xdut.csa_out) v(sample)
.control
tran 1u 120u 0 1u
let op_ok = 0
let op_out = v(out)[0]
let op_csa = v(xdut.csa_out)[0]
if op_out >= 0 and op_out <= 1.3 and op_csa >= 0.3 and op_csa <= 1.2
  let op_ok = 1
end
if op_ok < 0.5
  echo "veto_tail: a spurious operating point, or none: the output at $&op_out V, the CSA output at $&op_csa V"
  quit 1
end
meas tran veto_rise when v(sample)=0.5 rise=3
meas tran veto_csa0 avg v(xdut.csa_out) from=90u to=94.9u
meas tran veto_out0 avg v(out) from=90u to=94.9u
meas tran veto_csa1 avg v(xdut.csa_out) from=117u to=119.9u
meas tran veto_out1 avg v(out) from=117u to=119.9u
let veto_window_us = veto_rise * 1e6
let veto_csa_mv = abs(veto_csa1 - veto_csa0) * 1e3
let veto_out_mv = abs(veto_out1 - veto_out0) * 1e3
echo "veto_hold_us = 12"
echo "veto_window_us = $&veto_window_us"
echo "veto_csa_mv = $&veto_csa_mv"
echo "veto_out_mv = $&veto_out_mv"
.endc
.end
