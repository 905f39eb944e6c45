* fuku_channel baseline: the output's baseline, for its spread over mismatch samples (stretch row baseline_sigma)
* The pulse bench's circuit at its operating point, with sample high, so that the rebalance loop
* holds the CSA output at V_bl, and no leakage (with 50 nA the output moves 1.0 mV at tt, the
* leakage bench). out_mv is the output in mV. The row runs this bench at tt for each sample.
* The trim is held at code 1, the code the trim search chooses at tt (the pulse bench), with no
* search: the output's baseline sits R2 x the DC through R_pz and R1 under the amplifier's input,
* so it depends on the code.
* An operating point with the output outside 0 to 1.3 V or the CSA output outside 0.3 to 1.2 V is
* one of the kit resistor's spurious DC solutions (signoff/channel.toml, [spice]): the deck exits 1,
* as it does when either cannot be read.
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
xdut in out rp trim0 trim1 vdd vdd 0 fuku_channel
.control
op
let op_ok = 0
let op_out = v(out)
let op_csa = v(xdut.csa_out)
if op_out >= 0 and op_out <= 1.3 and op_csa >= 0.3 and op_csa <= 1.2
  let op_ok = 1
end
if op_ok < 0.5
  echo "baseline: a spurious operating point, or none: the output at $&op_out V, the CSA output at $&op_csa V"
  quit 1
end
let out_mv = v(out) * 1e3
let csa_mv = v(xdut.csa_out) * 1e3
echo "out_mv = $&out_mv"
echo "csa_mv = $&csa_mv"
.endc
.end
