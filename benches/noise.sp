* fuku_channel noise: ENC from .noise and the transient's gain
.param trim_code=0 q_fc=100 ileak_na=50
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
iq 0 in dc 0 ac 1 pulse(0 {q_fc*1e-6} 10n 10p 10p 990p 1)
rshot nshot 0 1
* 50 nA as shot noise only: rshot's thermal noise through gshot is 2 q I at 300.15 K,
* and the post scales it to the corner's temperature. An instance temp= on rshot gave
* 327.15 K at every corner in this ngspice.
gshot 0 in nshot 0 {sqrt(2*1.602176634e-19*ileak_na*1e-9/(4*1.380649e-23*300.15*1))}
xdut in out rp trim0 trim1 vdd vdd 0 fuku_channel
.include $ROOT/benches/trim_search.inc
.control
tran 0.1n 150n
meas tran noise_base find v(out) at=9.9n
meas tran noise_peak max v(out) from=10n to=150n
echo "noise_base_v = $&noise_base"
echo "noise_peak_v = $&noise_peak"
destroy all
* ngspice runs no .noise under KLU, signoff/channel.toml's solver; the transients above keep it.
* 20 points a decade: 927.09 e at tt on the schematic against 927.71 e at 50 (6faa34e's tree).
option sparse
noise v(out) iq dec 20 1k 10G 1
setplot noise2
print all > noise_totals.txt
.endc
.end
