# fuku-tiles: design review record

The cases of "Cases from a second review of the plan" that held for the plan as written.
Each was checked against the plan by its arithmetic, redone here
("fuku-tiles: rules for the channel parts", section 5).
Cases 4 and 3 run today: case 4 in the fit's test (`make pytest`), case 3 in the sequencer's
Icarus bench (`make rtl`) and its faults (`make signoff-channel`).
Cases 1 and 2 run in `make signoff-channel`, on the schematic, as the own rows of
signoff/channel.toml.

## Second review of the plan

### 1. The baseline row passes with the rebalance loop dead

With the loop dead, 50 nA of leakage moves the shaper's output by leakage x gain x e x
peaking time: 10 mV at 1.5 mV/fC and 50 ns, 16 mV at 2.0 mV/fC and 60 ns.
Both are under the 30 mV limit. The CSA output moves 250 mV through 5 MOhm, and at ss a
300 fC pulse then runs into the load. No bench has leakage, and no fault kills the loop.

- State: covered on the schematic. The own rows baseline_leak (benches/leakage.sp, the CSA
  output's shift after the sequencer's windows) and baseline_leak_inl (benches/leak_linearity.sp,
  INL with 50 nA on) read 6.36 / 8.47 / 5.11 mV and 0.33 / 0.48 / 0.33 % at tt / ss / ff.
- Fault: tests/faults/stuck_sample.patch, sample tied low in rtl/, fails baseline_leak (66.7 to
  89.6 mV). The row baseline passes it (14.1 mV at ss), as the case says.
- Rule: rules document, section 2.

### 2. Time-scaling the rebalance period hides hold-capacitor droop

The bench holds about 20 us; the loop holds 40 ms. With 1 pF and 10 pA at 85 C, the droop is
0.2 mV in the bench and 400 mV in use: enough to move a 50 nA source by decades.

- State: covered on the schematic. benches/hold_droop.sp holds a real 40 ms period with 50 nA
  and no clock: the CSA output and the output end 6.33 / 8.36 / 5.17 mV and 1.00 / 1.32 / 0.82 mV
  from their levels without leakage at tt / ss / ff. The hold is 2.14 pF behind a buffered switch,
  and the correction source is degenerated, so 1.36 mV of droop at ss moves the CSA output little.
- Rule: rules document, section 3.

### 3. Veto rising inside an open rebalance window

"Skipped while veto is high" reads two ways. If veto is tested only at the window's start,
sample stays open through a 300 fC hit, and the loop takes in about 61 mV us: a 30 mV mean
error over a 2 us window, part of it held for the next period. Whether a skipped window is
retried is not said.

- State: fixed. rtl/rebalance_seq.v gates the window state by not-veto, and by a flop that veto
  sets at once, so sample falls in the time step veto rises. A cut or skipped window is pending,
  and starts in full, W cycles, at the first clock edge with veto low.
- Test: rtl/tb_rebalance_seq.v (`make rtl`): veto 0.5 us into an open window, a 40 ns veto
  between two clock edges, veto across a window's start shorter and longer than P, and a monitor
  of sample and veto at every time step. Each edge is checked to the time step.
- Faults: tests/faults/seq_veto_at_start.patch (veto tested only at a window's start) and
  seq_resume_remainder.patch (a cut window resumes its remainder), [[fault]] entries of
  signoff/channel.toml; each must make `make rtl-bench` fail.
- Rule: rules document, section 1.

### 4. INL divided by the output with its baseline

Divided by the output at 300 fC (0.8 V with a 0.5 V baseline and 1.0 mV/fC) in place of the
signal (0.3 V), a 6 mV bow reads 0.75 % and passes where it is 2.0 % and fails.

- State: fixed. analysis/inl.py divides by peak minus baseline at 300 fC.
- Test: tests/test_inl.py, a 0.5 V baseline with a bow just past 1.0 % of the 0.3 V signal,
  which must fail, and one just inside, which must pass.
- Rule: rules document, section 4.
