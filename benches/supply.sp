* fuku_channel supply: quiescent current, R_P's included
.param trim_code=0 q_fc=100
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
iq 0 in pulse(0 {q_fc*1e-6} 10n 10p 10p 990p 1)
* sample high: the error amplifier draws its tail only in a window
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
