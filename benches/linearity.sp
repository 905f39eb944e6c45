* fuku_channel linearity: the shaped peak at 8 charges from 0 to 300 fC ("fuku-tiles: architecture", section 4)
* The pulse bench's circuit: a 1 ns current pulse into the input (positive charge), the 10 pF
* detector, 1 pF at the output, R_P of 64.3 kOhm from vdd to rp, sample high (the rebalance loop
* closed, as in a window; its crossover lies far under the band). First the shared trim
* search at 100 fC (benches/trim_search.inc), then the charges of benches/linearity.inc. The post
* script (analysis/linearity.py) fits them with analysis/inl.py and prints inl_pct.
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
