* benches/trim_search.inc: the shared trim search ("fuku-tiles: architecture", section 4, bench
* definitions). Runs the charge of the deck at each code of trim[1:0] and keeps the code whose
* output peak, from the pulse's start, is nearest 50 ns; the deck's own .control then runs at it.
* The deck that includes it, before its own .control, defines:
*   .param trim_code=0 q_fc=100             the code, and the charge in fC
*   sources on trim0 and trim1 that follow trim_code, a charge source that follows q_fc and
*   starts at 10 ns, and the output net out.
* It prints trim_peak_ns_0 to trim_peak_ns_3 (each code's peak, ns from the pulse's start) and
* trim_code. max_at finds the greatest output in the window for any waveform, so no measure of
* the search fails in a faulted run: an output still rising at 150 ns counts as a peak 140 ns
* after the pulse's start, and the search goes on. On a tie the lower code is kept.
* The search steps at most 0.5 ns (at tt, code 0, its peak came 0.12 ns from a 0.1 ns step's, in
* half the time; a scratch run); the deck's own run keeps its own step.
* An operating point with the output outside 0 to 1.3 V is one of the kit resistor's spurious DC
* solutions (signoff/channel.toml, [spice]). That code is skipped and named, its peak not printed,
* and trim_skipped counts the codes skipped; with every code skipped the deck exits 1. noopiter
* finds the real point at tt, ss and ff for all four codes, but not for every faulted circuit (the
* fault shaper_third_squares at ss, code 3: the output at 8.5 V).
.control
let trim_gap = 1e9
let trim_best = -1
let trim_t0 = 10e-9
let trim_skipped = 0
foreach trim_c 0 1 2 3
  alterparam trim_code = $trim_c
  reset
  tran 0.5n 150n
  let trim_base = v(out)[0]
  if trim_base < 0 or trim_base > 1.3
    echo "trim_search: code $trim_c skipped, its output at $&trim_base V at the operating point"
    let trim_skipped = trim_skipped + 1
  else
    meas tran trim_tpk max_at v(out) from=10n to=150n
    let trim_pk_ns = (trim_tpk - trim_t0) * 1e9
    echo "trim_peak_ns_$trim_c = $&trim_pk_ns"
    let trim_d = abs(trim_pk_ns - 50)
    if trim_d < trim_gap
      let trim_gap = trim_d
      let trim_best = $trim_c
    end
  end
  destroy all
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
