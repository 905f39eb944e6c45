* fuku_channel veto_tail: a 300 fC hit, veto held 12 us, then the window that waited
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
vtrim0 trim0 0 0
vtrim1 trim1 0 0
* 50 nA after the operating point: with it there, ss found the kit resistor's spurious solution
ileak 0 in pwl(0 0 1u 0 2u 50n)
iq 0 in pulse(0 300u 95u 10p 10p 990p 1)
xdut in out rp trim0 trim1 sample vdd 0 fuku_channel
vrst rst_n 0 pwl(0 0 149n 0 150n {vdd})
ven en 0 {vdd}
* 12 us is about 6 r_t Cf of the CSA output at ss
vveto veto 0 pwl(0 0 94.98u 0 94.99u {vdd} 106.99u {vdd} 107u 0)
.include $ROOT/benches/sequencer.inc
* sample held high to 60 us, so the loop starts settled
vsettle settle 0 pwl(0 {vdd} 60u {vdd} 60.01u 0)
aveto_adc [settle] [d_settle] veto_adc
.model veto_adc adc_bridge (in_low={vdd/2} in_high={vdd/2})
aveto_or [d_seq d_settle] d_sample veto_or
.model veto_or d_or (rise_delay=1e-10 fall_delay=1e-10)
aveto_dac [d_sample] [sample] veto_dac
.model veto_dac dac_bridge (out_low=0 out_high={vdd})
.save v(out) v(xdut.csa_out) v(sample)
* a spurious operating point of the kit resistor stops the deck (signoff/channel.toml, [spice])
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
