* fuku_channel linearity: the shaped peak at 8 charges from 0 to 300 fC
.param trim_code=0 q_fc=100
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
iq 0 in pulse(0 {q_fc*1e-6} 10n 10p 10p 990p 1)
xdut in out rp trim0 trim1 vdd vdd 0 fuku_channel
.save v(out)
.include $ROOT/benches/trim_search.inc
.include $ROOT/benches/linearity.inc
.end
