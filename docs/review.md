# fuku-tiles: review table

One row for each finding of "fuku-tiles: design review of the architecture": the test or run
that covers it, and its state. "fuku-tiles: architecture", section 5, asks for this table.

States:
- covered: the project has a test or run for it. Whether that passes is what CI and signoff
  record.
- fixed: the cause was changed, and a test holds the change.
- not built yet: the part does not exist yet. Its rule is in the plan, or in "fuku-tiles: rules
  for the channel parts", and its row is in signoff/pending.

All six primitives are drawn. Each catalog guard ring is also drawn in its context
(`fuku::ringed`), so that lvs judges whether the ring is the body net of what it encloses.

## Design review of the architecture

| DR | finding | test or run | state |
|---|---|---|---|
| DR-1 | sizing faults never reach the measured netlist | `make views` writes the netlist of fuku_channel from the committed design/sizes.json and design/netlist/wiring.tcl, each part drawn by its fuku:: call and its subcircuit the .spice that call writes (design/netlist/netlist.tcl; tcltest netlist-good-1 to 4, netlist-bad-1 to 10); signoff simulates build/netlist/fuku_channel.spice, and [[rebuilt]] holds the committed design/netlist/fuku_channel.spice to it; the fault shaper_third_squares, planted in design/sizes.json and built with `make views`, fails spec:peaking (peaking/schematic 32.5 ns at ff after the trim search, `make signoff-channel` at 3bcd395); so does input_tenth_width spec:enc | the netlist and its fault covered; the floorplan (step 5): not built yet |
| DR-2 | extraction gives one device per finger; `m=` shares one mismatch draw | fuku/mos.tcl, pair.tcl, mirror.tcl and mimarray.tcl write one instance per finger or unit, never `m=`; tcltest spice-1, mirror-spice-1, mim-spice-1 | covered |
| DR-3 | enc_check could not compute its figure | analysis/enc_check.py, a command bench of signoff/channel.toml on $SIGNOFF_NETLIST: it runs its own noise and gain measurement (the noise bench's deck), sums g_m, gate capacitance and output noise over every MOS whose gate is on `in` or a piece `in__*` (analysis/spicenet.py), requires their count to equal csa.in's -nf in design/sizes.json, and evaluates the step-1 model there (design/sizing/sizing.py, model_at); tests/test_enc_check.py: a device split into pieces (in, in__1, in__2 and a finger two levels down), no device on the net, a count one over and one under; on the schematic: 112 devices, model_dev_pct 1.6 / 1.4 / 3.8 % at tt / ss / ff (`make signoff-channel` at 3bcd395); `make second`: the summed g_m 5.161 mS and gate capacitance 1.158 pF against one instance of w 560 um, nf 112 (+0.1 %, +0.0 %) | covered on the schematic; on the extraction (step 5): not built yet |
| DR-4 | `-around csa_in` found no instance | tcltest: every generator places an instance under `-name` and restores the edit cell (session-1 to 3, mirror-session-1, mim-session-1, guardring-session-1); `-around` a missing instance stops (guardring-bad-1, -8, -9); the ring's cell name holds the enclosed cell's (guardring-names-1); the catalog's `fuku::guardring -around csa_in -kind psub`; the ring in its context: `fuku::ringed -around csa_in -kind psub` in the catalog, its name holds the kind and the enclosed cell (ringed-session-1, ringed-same-1), and lvs of the three catalog context cells in `make signoff-prims` | covered |
| DR-5 | an opened feedback MiM crashed the deck | the pulse bench's post (analysis/pulse.py) measures each figure on its own; `--may-fail rise_ns,csa_step_mv,peak_ns` leaves out a figure a faulted run misses and still prints gain, taken at the window's greatest sample where the output has no peak (tests/test_pulse.py, test_may_fail_*); the probed nets have names in the netlist (csa_out, out; tcltest netlist-good-3) | may_fail covered; the labels in the top cell and the opened-MiM fault (step 5): not built yet |
| DR-6 | no passive tau holds 40 to 60 ns at ss and ff | 2-bit peaking trim: `fuku::resarray -taps` brings out taps (tcltest res-taps-1, res-spice-2; the large catalog cell through `make signoff-prims`); sizing (`make sizes`, "fuku_channel: step-2 sizing and its predictions", section 4): R1 and R2 each a fixed branch with trim[0]'s and trim[1]'s branches switched in parallel at the amplifier's input, R falling to 0.75, 0.57, 0.48 of code 0; the shared trim search (benches/trim_search.inc) runs first in the pulse and linearity benches and keeps the code whose peak is nearest 50 ns; on the schematic it chose 1 / 3 / 0 at tt / ss / ff, as sizing predicts, peaks 53.8 / 50.8 / 50.8 ns (`make signoff-channel`; `make second` compares the code at tt). The trim does not use -taps: a series trim of taps puts its switches on nodes that move with the output | covered on the schematic; after extraction (step 5): not built yet |
| DR-7 | an on-chip res_xhigh_po reference breaks idd at ff, ENC at ss | external R_P, 64.3 kOhm from vdd to pin rp, into n1.d0, a bench element in every bench; every branch a ratio of equal fingers of I_P; sizing prints each branch current at tt, ss and ff ("fuku_channel: step-2 sizing and its predictions", section 2); the supply bench, the rebalance loop included: 427 / 390 / 458 uA at tt / ss / ff (`make signoff-channel` at 0ff5d55); `make second` compares tt with sizing's branches (-2.8 %) | covered on the schematic |
| DR-8 | a 1:25 load mirror adds about 1350 e | `fuku::mirror -gate split`: the reference on its own gate g0 (tcltest mirror-spice-1; the large catalog cell through `make signoff-prims`); the N^2 term with and without the gate filter in `make model` ("fuku_channel: the step-1 ENC model", section 4; tests/test_channel.py: N^2 S_ref = N S_load, the filter takes out over 95 %); in design/sizes.json the CSA load is 1:24 with -gate split and a res_xhigh_po and MIM filter, and so are bias p1 and, since the noise bench, bias n1 (its R_P diode gave 227 e unfiltered, through n2's gate); in the noise bench the CSA load gives 314 / 415 / 231 e at tt / ss / ff and its filter resistor 20 / 22 / 19 e; the model gives the two 304 e at tt (`make signoff-channel` at 3bcd395; `make second` compares them) | covered on the schematic |
| DR-9 | discrete-bin models fail over 100 um | decks use the model set signoff supplies: no model lines in the decks; `make signoff-prims` | covered |
| DR-10 | generators accepted sizes the kit cannot simulate | fuku/rules.tcl model ranges; tcltest cases just past each edge (mos, pair, mirror; mimarray's unit of 2 to 30 um; resarray's five widths and least length) | covered |
| DR-11 | the output follower's noise is not shaped | 1 pF output load in every bench; a MIM from the output to ground, C_out 2 pF (design/sizes.json, follower.c_out): with it the follower and its sink n2.d1 give 117 and 146 e at tt, without it 197 and 248 e (the noise bench, `make signoff-channel` at 3bcd395, and a scratch run of the step-3 netlist); sizing's model leaves the follower out (it sits inside the shaper amplifier's loop), so the model misses these two terms; its agreement with .noise at tt holds them offset by the correction source it counts and the netlist lacks (README, step 4) | the noise in the bench covered; the follower term of the model: open, named |
| DR-12 | the tenth-width device may not fail ENC | `make model` and `make sizes` print the faulted ENC beside the design's (sizing now 1079 / 1350 / 839 e at tt / ss / ff); the [[fault]] input_tenth_width (tests/faults/, csa.in at 0.5 um a finger, `build = "make views"`) fails spec:enc: 2233 / 4515 / 1097 e at tt / ss / ff (`make signoff-channel` at 3bcd395). It fails by more than its noise: the narrow device's V_GS raises the CSA's baseline from 0.86 to 1.05 V at tt, the load leaves saturation and the gain falls to a quarter | covered |
| DR-13 | CI ran the benches seven times | `make test` runs `make views`, never `make channel` | covered |
| DR-14 | the leakage bench needs the sequencer | rtl/rebalance_seq.v with its self-checking Icarus bench (`make rtl-bench`: nine cases and a monitor); its three planted bugs are [[fault]] entries of signoff/channel.toml, each failing `make rtl-bench`; the same RTL inside ngspice through d_cosim, its edges within 10 ns of Icarus's on one stimulus (`make cosim`); benches/leakage.sp, veto_tail.sp and seq_cosim.sp include it through benches/sequencer.inc, a 10 MHz digital clock; the leakage bench: shift_mv 1.00 / 1.33 / 0.81 mV and csa_shift_mv 6.36 / 8.47 / 5.11 mV at tt / ss / ff (`make signoff-channel` at 0ff5d55) | covered on the schematic |
| DR-15 | the shaper's kT/C noise alone breaks spec:enc | `make model` prints the CR's and the RC's kT/C in electrons at each corner ("fuku_channel: the step-1 ENC model", section 4; hand check in tests/test_channel.py); sizing sizes the shaper's capacitors from the ENC (C1 15 and C2 4 units of 12 um MIM); the kit's res_xhigh_po body has no noise in ngspice's .noise, so the noise bench's post adds it from the heads' noise and R_body / R_head of each geometry (analysis/noise.py; tests/test_noise.py, the replica's ratio against the kit's equations): the CR's resistors and switches give 323 e at tt against the model's 335 e (`make second`), all bodies 452 / 485 / 399 e at tt / ss / ff (`make signoff-channel` at 3bcd395) | covered on the schematic |
| DR-16 | the stuck-sample fault never reached the simulated circuit | tests/faults/stuck_sample.patch in rtl/, `build = "make views rtl"`; the decks name the compiled model as $ROOT/build/rtl/rebalance_seq.so and include the d_cosim line that `make rtl` writes from Verilator's inputs.h (build/rtl/rebalance_seq_ports.inc), since the fault reorders the model's inputs; the fault fails spec:baseline_leak, 66.7 to 89.6 mV, while the row baseline passes it (14.1 mV at ss) (`make signoff-channel` at 0ff5d55) | covered |
| DR-17 | veto's time came from the wrong node | the loop senses the CSA output, whose tail decays with r_t Cf (about 1.9 us at ss); veto is held 12 us, about 6 of those at ss, and the datasheet will state it; benches/veto_tail.sp: a 300 fC hit, veto 12 us, the waiting window opened at 107.05 us; both baselines 8 us after it: CSA 0.18 / 0.20 / 0.10 mV, output 0.04 / 0.05 / 0.02 mV at tt / ss / ff (own rows veto_tail_csa, veto_tail_out; `make signoff-channel` at 0ff5d55) | covered on the schematic; the datasheet: not built yet |
| DR-18 | the scaled window tests a different loop | sizing keeps crossover x r_t Cf at 0.31 / 0.28 / 0.33 at tt / ss / ff (at most 0.5; docs/sizing.md, section 7); benches/hold_droop.sp runs 4 real windows of 10 us and 4 of 50 us, each after a 40 ms hold: the CSA output within 6.36 / 8.12 / 5.09 mV at its worst, and not growing (window_growth 0.01 at every corner; analysis/hold_droop.py, tests/test_hold_droop.py) | covered on the schematic |
| DR-19 | a clocked 40 ms transient overruns the run | benches/hold_droop.sp has no clock: sample comes from a source in the deck; its transient is bounded by 20000 time points and the post fails a run that stopped short; 16 to 31 s a corner; the droop 0.336 / 1.359 / 0.331 mV at tt / ss / ff against the deck's I_leak x 40 ms / C_hold at the hold node's operating point, 0.339 / 1.391 / 0.333 mV; `make second` compares tt (within 25 %) | covered on the schematic |

## Second review of the plan

The four cases of "Cases from a second review of the plan" held for the plan as written.
Each is entered in "fuku-tiles: design review record", section "Second review of the plan",
with its state: case 4 fixed (analysis/inl.py, tests/test_inl.py), case 3 fixed (rtl/rebalance_seq.v,
its Icarus bench and the fault seq_veto_at_start), case 1 covered on the schematic (the own rows
baseline_leak and baseline_leak_inl, the fault stuck_sample) and case 2 covered on the schematic
(the own rows hold_droop_*).
