* fuku_channel supply: quiescent supply current ("fuku-tiles: architecture", section 4)
* The bench of the pulse (benches/pulse.sp): 10 pF detector at the input, 1 pF at the output, the
* external R_P from vdd to rp (its current is I_P, the channel's reference), sample high: the
* rebalance loop's error amplifier draws its tail only in a window, so this is its larger current.
* First the shared trim search (benches/trim_search.inc), then the operating point at the
* chosen code: idd_ua is the current the vdd source gives, R_P's included, with no charge.
.param trim_code=0 q_fc=100
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
iq 0 in pulse(0 {q_fc*1e-6} 10n 10p 10p 990p 1)
xdut in out rp trim0 trim1 vdd vdd 0 fuku_channel
.include $ROOT/benches/trim_search.inc
.control
op
let idd_ua = -i(vdd) * 1e6
let irp_ua = (v(vdd) - v(rp)) / 64.3k * 1e6
echo "idd_ua = $&idd_ua"
echo "irp_ua = $&irp_ua"
.endc
.end
