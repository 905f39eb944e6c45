* fuku_channel baseline: the output's baseline at its operating point, loop closed
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
* code 1, the trim search's code at tt: the baseline depends on the code
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
xdut in out rp trim0 trim1 vdd vdd 0 fuku_channel
* a spurious operating point of the kit resistor stops the deck (signoff/channel.toml, [spice])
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
