* fuku_channel baseline: the output's baseline, for its spread over mismatch samples (stretch row baseline_sigma)
* The pulse bench's circuit at its operating point, with sample high, so that the rebalance loop
* holds the CSA output at V_bl, and no leakage (with 50 nA the output moves 1.0 mV at tt, the
* leakage bench). out_mv is the output in mV. The row runs this bench at tt for each sample.
* The trim is held at code 1, the code the trim search chooses at tt (the pulse bench), with no
* search: the output's baseline sits R2 x the DC through R_pz and R1 under the amplifier's input,
* so it depends on the code.
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
xdut in out rp trim0 trim1 vdd vdd 0 fuku_channel
.control
op
let out_mv = v(out) * 1e3
let csa_mv = v(xdut.csa_out) * 1e3
echo "out_mv = $&out_mv"
echo "csa_mv = $&csa_mv"
.endc
.end
