* fuku_channel pulse: rise, peaking time and gain at 100 fC
.param trim_code=0 q_fc=100
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
iq 0 in pulse(0 {q_fc*1e-6} 10n 10p 10p 990p 1)
xdut in out rp trim0 trim1 vdd vdd 0 fuku_channel
.save v(out) v(xdut.csa_out)
.include $ROOT/benches/trim_search.inc
.control
tran 0.1n 150n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pulse.txt v(out) v(xdut.csa_out)
.endc
.end
