fuku-tiles: design review record
================================

The cases of "Cases from a second review of the plan" that held for the plan as written.
Each was checked against the plan by its arithmetic, redone here
("fuku-tiles: rules for the channel parts not built yet", section 5).
Only case 4 could be run today; its run is the fit's test (``make pytest``).
The other parts are not built yet: their rules are in the rules document,
and their rows are on signoff/pending.

Second review of the plan
-------------------------

1. The baseline row passes with the rebalance loop dead
   With the loop dead, 50 nA of leakage moves the shaper's output by leakage x gain x e x
   peaking time: 10 mV at 1.5 mV/fC and 50 ns, 16 mV at 2.0 mV/fC and 60 ns.
   Both are under the 30 mV limit. The CSA output moves 250 mV through 5 MOhm, and at ss a
   300 fC pulse then runs into the load. No bench has leakage, and no fault kills the loop.

   State: not built yet.
   Rule: rules document, section 2 (own check: with 50 nA, after rebalance, the CSA output within
   30 mV of its level without leakage, and INL within 1.0 %).
   Pending: ``fuku:checks:baseline_leak``, ``fuku:faults:stuck_sample``.

2. Time-scaling the rebalance period hides hold-capacitor droop
   The bench holds about 20 us; the loop holds 40 ms. With 1 pF and 10 pA at 85 C, the droop is
   0.2 mV in the bench and 400 mV in use: enough to move a 50 nA source by decades.

   State: not built yet.
   Rule: rules document, section 3 (a run at each corner that holds one full 40 ms period with
   50 nA of leakage; the 30 mV limit on output and CSA baselines at its end).
   Pending: ``fuku:benches:hold_droop``.

3. Veto rising inside an open rebalance window
   "Skipped while veto is high" reads two ways. If veto is tested only at the window's start,
   sample stays open through a 300 fC hit, and the loop takes in about 61 mV us: a 30 mV mean
   error over a 2 us window, part of it held for the next period. Whether a skipped window is
   retried is not said.

   State: not built yet.
   Rule: rules document, section 1 (veto high forces sample low at once, also inside a window;
   a cut or skipped window restarts in full when veto falls).
   Pending: ``fuku:rtl:veto_in_window``.

4. INL divided by the output with its baseline
   Divided by the output at 300 fC (0.8 V with a 0.5 V baseline and 1.0 mV/fC) in place of the
   signal (0.3 V), a 6 mV bow reads 0.75 % and passes where it is 2.0 % and fails.

   State: fixed. analysis/inl.py divides by peak minus baseline at 300 fC.
   Test: tests/test_inl.py, a 0.5 V baseline with a bow just past 1.0 % of the 0.3 V signal,
   which must fail, and one just inside, which must pass.
   Rule: rules document, section 4.
