* benches/trim_search.inc: the shared trim search, the code whose peak is nearest 50 ns.
* the deck defines .param trim_code and q_fc, trim0 and trim1 following trim_code, a charge from
* 10 ns following q_fc, and the net out; this prints trim_peak_ns_C of each code it runs and trim_code
.control
let trim_gap = 1e9
let trim_best = -1
let trim_t0 = 10e-9
let trim_skipped = 0
let trim_ok1 = 0
let trim_ok2 = 0
let trim_p1 = 0
let trim_p2 = 0
let trim_need0 = 1
let trim_need3 = 1
* Codes 1 and 2 first. The trim adds conductance with the code, so the peak moves one way with
* it: when 50 ns lies between their peaks the nearer wins, else only the neighbour beyond the
* nearer one can be nearer still. A skipped or equal pair runs all four codes.
foreach trim_c 1 2 0 3
  let trim_go = 1
  if $trim_c = 0
    let trim_go = trim_need0
  end
  if $trim_c = 3
    let trim_go = trim_need3
  end
  if trim_go > 0.5
    alterparam trim_code = $trim_c
    reset
    * at most 0.5 ns: at tt, code 0, the peak came 0.12 ns from a 0.1 ns step's, in half the time
    tran 0.5n 150n
    * An output outside 0 to 1.3 V at the operating point is one of the kit resistor's spurious DC
    * solutions (signoff/channel.toml, [spice]); noopiter finds the real one at tt, ss and ff, not
    * in every faulted circuit (shaper_third_squares at ss, code 3: 8.5 V). Skip the code, name it.
    let trim_base = v(out)[0]
    if trim_base < 0 or trim_base > 1.3
      echo "trim_search: code $trim_c skipped, its output at $&trim_base V at the operating point"
      let trim_skipped = trim_skipped + 1
    else
      * max_at never fails: an output still rising at 150 ns is a peak 140 ns after the pulse
      meas tran trim_tpk max_at v(out) from=10n to=150n
      let trim_pk_ns = (trim_tpk - trim_t0) * 1e9
      echo "trim_peak_ns_$trim_c = $&trim_pk_ns"
      let trim_d = abs(trim_pk_ns - 50)
      * on a tie the lower code stays
      if trim_d < trim_gap or (trim_d = trim_gap and $trim_c < trim_best)
        let trim_gap = trim_d
        let trim_best = $trim_c
      end
      if $trim_c = 1
        let trim_ok1 = 1
        let trim_p1 = trim_pk_ns
      end
      if $trim_c = 2
        let trim_ok2 = 1
        let trim_p2 = trim_pk_ns
      end
    end
    destroy all
  end
  if $trim_c = 2
    if trim_ok1 > 0.5 and trim_ok2 > 0.5 and trim_p1 <> trim_p2
      let trim_d1 = trim_p1 - 50
      let trim_d2 = trim_p2 - 50
      if trim_d1 * trim_d2 <= 0
        let trim_need0 = 0
        let trim_need3 = 0
      else
        if abs(trim_d1) < abs(trim_d2)
          let trim_need3 = 0
        else
          let trim_need0 = 0
        end
      end
    end
  end
end
echo "trim_skipped = $&trim_skipped"
if trim_best < 0
  echo "trim_search: every code has a spurious operating point"
  quit 1
end
echo "trim_code = $&trim_best"
alterparam trim_code = $&trim_best
reset
.endc
