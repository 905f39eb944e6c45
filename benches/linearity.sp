* fuku_channel linearity: the shaped peak at 8 charges from 0 to 300 fC ("fuku-tiles: architecture", section 4)
* The pulse bench's circuit: a 1 ns current pulse into the input (positive charge), the 10 pF
* detector, 1 pF at the output, R_P of 64.3 kOhm from vdd to rp, buf_tail and ea_tail (the
* rebalance loop's bias, not joined yet) tied to vdd. First the shared trim search at 100 fC
* (benches/trim_search.inc); then, at the chosen code, one run a charge. Each run prints
* `lin_point <charge fC> <peak V>`, the greatest output after the pulse's start; the 0 fC run also
* prints the output before the pulse, lin_baseline_v. The post script (analysis/linearity.py)
* fits them with analysis/inl.py and prints inl_pct.
.param trim_code=0 q_fc=100
vdd vdd 0 {vdd}
rp vdd rp 64.3k
cdet in 0 10p
cload out 0 1p
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
iq 0 in pulse(0 {q_fc*1e-6} 10n 10p 10p 990p 1)
xdut in out rp trim0 trim1 vdd vdd vdd 0 fuku_channel
.save v(out)
.include $ROOT/benches/trim_search.inc
.control
foreach lin_q 0 25 50 100 150 200 250 300
  alterparam q_fc = $lin_q
  reset
  tran 0.1n 150n
  meas tran lin_vpk max v(out) from=10n to=150n
  echo "lin_point $lin_q $&lin_vpk"
  if $lin_q = 0
    meas tran lin_vb avg v(out) from=5n to=10n
    echo "lin_baseline_v = $&lin_vb"
  end
  destroy all
end
.endc
.end
