fuku-tiles: review table
========================

Each finding of "fuku-tiles: design review of the architecture" and each case of its second
review of the plan, with the test or run that covers it. Severity is what the case would break
if left: high where a row or a fault would read wrong, medium where a run or a check would fail
or mislead without a wrong figure. Figures name their run in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - DR-1
     - sizing faults never reach the netlist
     - high
     - netlist built from sizes.json by the fuku:: calls
     - tcltest netlist-*; [[rebuilt]]; faults shaper_third_squares, input_tenth_width
   * - DR-2
     - one extracted device per finger, m= shares a draw
     - medium
     - one instance per finger or unit, never m=
     - tcltest spice-1, mirror-spice-1, mim-spice-1
   * - DR-3
     - enc_check could not compute its figure
     - high
     - own command bench, fingers counted on in and in__*
     - bench enc_check; tests/test_enc_check.py; make second
   * - DR-4
     - guardring -around csa_in found no instance
     - medium
     - every call places a named instance
     - tcltest session-*, guardring-bad-*; lvs of fuku_ringed_* and fuku_csa; make guardcheck
   * - DR-5
     - an opened feedback MiM crashed the pulse deck
     - medium
     - each figure measured on its own, --may-fail; probed nets are block ports
     - tests/test_pulse.py; tcltest netlist-good-3; lvs of the five blocks and fuku_channel, each port labelled; fault feedback_mim_open fails lvs of fuku_csa, its gain entry waits for the extraction's benches in CI
   * - DR-6
     - no passive tau holds 40 to 60 ns at ss and ff
     - high
     - 2-bit trim, the shared trim search (two or three codes)
     - bench pulse, spec:peaking; tests/test_trim_search.py, one known miss
   * - DR-7
     - on-chip res_xhigh_po reference breaks idd and ENC
     - high
     - external R_P, branches as ratios of I_P
     - bench supply, spec:idd; make second
   * - DR-8
     - a 1:25 load mirror adds 1350 e
     - high
     - split gate with an RC filter on the reference
     - bench noise, spec:enc; tests/test_channel.py
   * - DR-9
     - discrete-bin models fail over 100 um
     - medium
     - signoff's continuous model set, no model lines in decks
     - make signoff-prims
   * - DR-10
     - generators accepted sizes the kit cannot simulate
     - medium
     - model ranges in fuku/rules.tcl
     - tcltest cases just past each range
   * - DR-11
     - the output follower's noise is not shaped
     - medium
     - C_out of 2 pF at the output
     - bench noise, spec:enc
   * - DR-12
     - the tenth-width input device may not fail ENC
     - medium
     - the fault kept, its ENC predicted at each corner
     - fault input_tenth_width fails spec:enc
   * - DR-13
     - CI ran the benches seven times
     - medium
     - make test runs make views, never make channel
     - .ci/run
   * - DR-14
     - the leakage bench needs the sequencer
     - medium
     - sequencer first, then d_cosim in the decks
     - make rtl-bench, make cosim; bench leakage
   * - DR-15
     - the shaper's kT/C noise alone breaks ENC
     - high
     - shaper capacitors sized from the ENC; body noise added
     - bench noise; tests/test_noise.py; make second
   * - DR-16
     - the stuck-sample fault never reached the circuit
     - high
     - model named under $ROOT, built with make views rtl
     - fault stuck_sample fails spec:baseline_leak
   * - DR-17
     - veto's time came from the wrong node
     - medium
     - veto held 12 us, about 6 r_t Cf at ss
     - bench veto_tail, own rows veto_tail_*
   * - DR-18
     - the scaled window tests a different loop
     - high
     - crossover x r_t Cf at most 0.5; real windows
     - bench hold_droop, own rows hold_droop_windows, hold_droop_growth
   * - DR-19
     - a clocked 40 ms transient overruns the run
     - medium
     - no clock in the hold, a count of time points
     - bench hold_droop; make second compares the droop
   * - DR-20
     - resistors keep their value over temperature
     - high
     - crossings with temperature-true resistors
     - make crossings, doc/crossings.md; tests/test_restemp.py
   * - Case 1
     - the baseline row passes with the loop dead
     - high
     - own check on the CSA output with 50 nA
     - own rows baseline_leak, baseline_leak_inl; fault stuck_sample
   * - Case 2
     - time-scaling hides the hold's droop
     - high
     - a real 40 ms hold, C_h 2.14 pF, buffered switch
     - bench hold_droop, own rows hold_droop_*; bench rebalance on the extracted blocks
   * - Case 3
     - veto rising inside an open window
     - medium
     - sample gated by veto at once, a cut window restarts
     - make rtl-bench; faults seq_veto_at_start, seq_resume_remainder
   * - Case 4
     - INL divided by the output with its baseline
     - high
     - divide by peak minus baseline at 300 fC
     - tests/test_inl.py
