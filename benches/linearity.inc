* benches/linearity.inc: the charges of the linearity benches, at the code the trim search chose.
* One run a charge, 0 to 300 fC; each prints `lin_point <charge fC> <peak V>`, the greatest output
* after the pulse's start, and the 0 fC run also prints the output before the pulse,
* lin_baseline_v. The deck that includes it defines q_fc, the charge source at 10 ns and out.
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
