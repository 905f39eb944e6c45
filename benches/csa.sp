* fuku_csa: the CSA block's step and rise at 100 fC, in the channel's other blocks, trim code 1
.param q_fc=100
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
* the window held open, so the loop sets the baseline
vsample sample 0 {vdd}
iq 0 in pulse(0 {q_fc*1e-6} 10n 10p 10p 990p 1)
xdut in vdd 0 vcas load_ref csa_out fuku_csa
xbias out rp vdd 0 csa_out load_ref ea_tail buf_tail amp_hi vcas vbl fuku_bias
xshaper out trim0 trim1 0 csa_out amp_hi vcas fuku_shaper
xfollower out vdd 0 amp_hi fuku_follower
xrebalance in sample vdd 0 vbl csa_out ea_tail hold buf_tail fuku_rebalance
.save v(csa_out)
.control
tran 0.1n 150n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata csa.txt v(csa_out)
.endc
.end
