* fuku_channel noise: ENC from .noise and the transient's gain ("fuku-tiles: architecture", section 4)
* The bench of the pulse (benches/pulse.sp): 10 pF detector at the input, 1 pF at the output, the
* external R_P, sample high (the rebalance loop closed). First the shared trim search (benches/trim_search.inc),
* then, at the chosen code:
* - the gain: the 100 fC pulse; the output's baseline (at 9.9 ns) and peak are printed as noise_base_v
*   and noise_peak_v, and the post divides their difference by the charge;
* - .noise at the output from 1 kHz to 10 GHz, 50 points a decade, every device's integrated output
*   noise written to noise_totals.txt for the post (analysis/noise.py), which prints enc_e.
* The detector's 50 nA leakage enters as shot noise only, with no DC current: the thermal noise of
* rshot (1 Ohm) drives gshot into the input, gshot^2 4 k T0 rshot = 2 q I at T0 = 300.15 K. rshot is
* at the corner's temperature T, so the post scales its share by T0 / T. (An instance temp= on rshot
* was not used: in this ngspice, temp=27 gave the noise of 327.15 K at every corner; a scratch run.)
.param trim_code=0 q_fc=100 ileak_na=50
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
iq 0 in dc 0 ac 1 pulse(0 {q_fc*1e-6} 10n 10p 10p 990p 1)
rshot nshot 0 1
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
noise v(out) iq dec 50 1k 10G 1
setplot noise2
print all > noise_totals.txt
.endc
.end
