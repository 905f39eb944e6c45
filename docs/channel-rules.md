# fuku-tiles: rules for the channel parts

This page holds the rules from the four cases of "Cases from a second review of the plan" that
the channel's parts keep. All four are built. Case 4 is fixed in the INL fit. Case 3 is the
sequencer, rtl/rebalance_seq.v, and its Icarus bench (`make rtl-bench`). Cases 1 and 2 are the own
rows of signoff/channel.toml and their benches (README, "The rebalance loop").

Nothing here was simulated. The numbers in the last section were recomputed with python3 and
numpy from the figures of the issue and of "fuku-tiles: architecture".

## 1. Sequencer: veto inside a window (case 3)

Ports as in "fuku-tiles: architecture", section 3 (Sequencer): clk, rst_n, en, veto in; sample out.

- Veto high forces sample low at once. Sample is the window state gated by not-veto, so no
  clock edge passes with both high. This holds inside an open window too.
- A window cut by veto, or due while veto is high, is pending. At the first clock edge with veto
  low, a full window of W cycles starts. A cut window does not resume its remainder.
- At most one window is pending. A veto longer than P cycles still gives one window at its fall.
- The period count restarts when a window starts. So the next window is due P cycles later.

Why a full window at once, not at the next period:
- The hold node has held since the last window. Waiting for the next period makes the hold up to
  two periods, about 80 ms in the real loop. That doubles the droop of section 3.
- At a high hit rate, veto may cover the period's window start again and again. The fall of
  veto is the first clean time, so the window takes it.
- A cut window has moved the hold node part-way. A full window ends with the loop settled.

The cost: the window may open right after a hit. So veto must cover the pulse's tail. An ideal
CR-RC of tau 50 ns falls under 1% of its peak 382 ns after the charge, and under 0.1% after
512 ns. The datasheet states how long veto must stay high after a hit.

Icarus bench (self-checking) tests both cases:
- Veto rises inside an open window (0.5 us after it opens, time-scaled to cycles): sample falls in
  the same time step, stays low while veto is high, then is high for exactly W cycles from the
  first clock edge with veto low.
- Veto high across a window's start: no sample while it is high; one full window of W cycles at
  its fall; one window only for a veto longer than P.
- A monitor fails the bench whenever sample and veto are high together, at any time step, not
  only at clock edges.
- A planted sequencer that tests veto only at the window's start must fail the bench.

## 2. Baseline: an own check with the loop working (case 1)

The row `baseline` (leakage.shift_mv, at most 30 mV) passes with the loop dead. With sample stuck
low, the output moves only 10.2 to 16.3 mV. The CSA output moves 250 mV, and large pulses then
compress at ss. So an own check stands beside the row, at each corner:

- 50 nA at the input; after the sequencer's windows settle, the CSA output's baseline is within
  30 mV of its level in the same run with no leakage (same corner, same sample).
- With the same 50 nA on, INL over at least 7 charges from 0 to 300 fC is at most 1.0%,
  measured by analysis/inl.py.
- A planted fault holds sample low (stuck-low sample). It must fail this check. It is a patch of
  rtl/ in tests/faults, built with `make views rtl` (DR-16).

## 3. Hold droop over a full period (case 2)

The time-scaled benches hold for about 20 us. The real loop holds for 40 ms. A run at each corner
(tt, ss, ff) covers the difference:

- Settle the loop with 50 nA at the input.
- Then hold for one full 40 ms period, in real time, not scaled: sample low, 50 nA still on.
- At its end, the output baseline and the CSA baseline are each within 30 mV of their no-leakage
  levels.

With the rule of section 1, the longest hold is one period plus the veto's length.

The arithmetic of the case: droop = I t / C. With 1 pF and 10 pA (the issue's figure for switch
and junction leakage at 85 C, not measured here): 0.2 mV over 20 us, 400 mV over 40 ms, a factor
of 2000.

The hold node's design must answer it. What the numbers ask:

| quantity | figure | assumption |
|---|---|---|
| allowed change of the correction current | 6 nA, 12% of 50 nA | 30 mV at the CSA over Rf = 5 MOhm (the issue's example) |
| droop for 12% in a subthreshold source | 4.9 mV | kT/q = 30.86 mV at 85 C, slope factor n = 1.4 |
| 400 mV in that source | 4.0 decades | same |
| hold capacitor for 4.9 mV over 40 ms at 10 pA | 82 pF | |
| hold capacitor for 10 mV over 40 ms at 10 pA | 40 pF, 20000 um2 of MIM | 2.0 fF/um2, the plan's 0.8 pF in four 10 um units |

40 pF alone takes half of the 40000 um2 area row. So the answer is likely a mix: a larger hold
capacitor, a low-leakage switch, or a transconductor whose output current is insensitive to
hold-node droop (a linear one, where the current follows the voltage over a resistance, rather
than an exponential one).

The built loop takes all three: 2.14 pF, a switch whose far end and n-well the hold buffer keeps
at the hold level, and a correction source degenerated by res_xhigh_po. The kit's models give the
hold node 18 / 85 / 16 fA at tt / ss / ff, so it falls 0.34 / 1.36 / 0.33 mV over 40 ms.

## 4. INL divisor (case 4)

INL is the largest distance of the signal (peak - baseline) from the least-squares line through at
least 7 charges from 0 to 300 fC, over the signal (peak - baseline) at 300 fC. The baseline is the
output's level before the pulse, in the same run.

"fuku-tiles: architecture", section 4 (bench definitions, INL) still says "over the output at
300 fC". That divides by the baseline too: 0.5 V baseline, 1.0 mV/fC, a 6 mV distance reads 0.75%
where it is 2.0% of the 0.3 V signal.

Done in analysis/inl.py: `inl_pct(charges_fc, peaks_v, baseline_v)` and
`python -m analysis.inl FILE`. tests/test_inl.py holds case 4: 1.05% must read over 1.0%, 0.95%
under; the old divisor would read 0.394% on the first.

## 5. Arithmetic recomputed

Recomputed with python3 and numpy:

| case | quantity | issue's figure | recomputed |
|---|---|---|---|
| 1 | output shift, dead loop: 50 nA x 1.5 mV/fC x e x 50 ns | 10 mV | 10.19 mV |
| 1 | same at 2.0 mV/fC and 60 ns | 16 mV | 16.31 mV |
| 1 | CSA shift: 50 nA x 5 MOhm | 250 mV | 250 mV |
| 1 | 300 fC step at ss on 0.8 pF x 1.136 | 0.33 V | 0.330 V |
| 1 | CSA at ss: 0.5 + 0.25 + 0.33 V, left of 1.14 V | 1.08 V, 60 mV | 1.080 V, 60 mV |
| 2 | droop, 10 pA on 1 pF, 20 us | 0.2 mV | 0.2 mV |
| 2 | same over 40 ms | 400 mV | 400 mV |
| 2 | ratio of the holds | 2000 | 2000 |
| 3 | pulse area: 300 fC x 1.5 mV/fC x e x 50 ns | 61 mV us | 61.16 mV us |
| 3 | mean over a 2 us window | 30 mV | 30.58 mV |
| 3 | CR-RC tail under 1% / 0.1% of peak | - | 7.64 / 10.23 tau: 382 / 512 ns at 50 ns |
| 4 | 6 mV over 0.3 V / over 0.8 V | 2.0% / 0.75% | 2.0% / 0.75% |

The +13.6% on the MIM at ss is from "fuku-tiles: architecture", section 2 (kit and simulator
facts). The 5 MOhm feedback resistance and the 10 pA leakage are the issue's examples. Each
case's arithmetic holds.
