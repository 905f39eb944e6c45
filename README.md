# fuku-tiles

fuku-tiles is two things on sky130A (fuku-tiles: architecture, introduction):

- **fuku**, a Magic Tcl library of area-lean layout primitives: `fuku::mos`, `fuku::pair`,
  `fuku::mirror`, `fuku::resarray`, `fuku::mimarray`, `fuku::guardring`.
  Each call draws one cell into `build/mag/<cell>.mag` from paint layers. It writes the matching
  subcircuit `build/mag/<cell>.spice` from the same parameters. It places an instance at the box,
  named by `-name`. It returns a dict: cell, instance, file, spice, width_um, height_um, area_um2.
  The cell name is a pure function of the parameters (fuku-tiles: architecture, section 2).
- **fuku_channel**, a detector read-out channel built only from those primitives: a
  charge-sensitive preamplifier, a CR-RC shaper with a 2-bit peaking trim, an output follower
  and a gated baseline rebalance (fuku-tiles: architecture, section 3). Its schematic and
  benches are built; its layout is not yet.

## Set-up

    make channel
    make test

Kit: `PDK_ROOT` (default `/opt/pdk`) must hold `sky130A`. Tools on PATH: magic, netgen,
ngspice (with its vlnggen script), klayout, iverilog, verilator, a C++ compiler, signoff.

Today `make channel` builds the primitives and the netlist of fuku_channel, says that its layout
is not built yet, and prints signoff/pending. `make test` runs the unit tests, the sequencer's
benches, the primitives and the sign-off runs.
CI runs `bash .ci/run`: it checks the tools and the kit, installs missing Debian packages,
builds the venv, runs `make test` with an empty HOME, and prints signoff/pending last.

## A Magic session

Inside `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`
(fuku-tiles: architecture, introduction and section 2):

    source fuku/fuku.tcl
    load demo
    fuku::mos -dev nfet_01v8_lvt -w 5 -l 0.35 -nf 40 -name csa_in
    fuku::pair -dev nfet_01v8_lvt -w 2 -l 0.5 -nf 16 -pattern ABBA -dummies 2
    fuku::mirror -dev pfet_01v8_lvt -l 0.5 -ratio 1:25 -centroid
    fuku::resarray -dev res_xhigh_po -w 0.69 -units 8 -ratio 1:30 -dummies 1
    fuku::mimarray -unit_um 10 -count 4 -centroid
    fuku::guardring -around csa_in -kind psub

All six exist. Each call draws its cell into build/mag, places an instance at the box and names
it with -name; `fuku::guardring` places its ring around the instance it names with -around.
A bad parameter stops with `fuku: <call>: <what is wrong>` and writes nothing.

A bare ring holds no device, so lvs cannot judge it. `fuku::ringed` draws a ring in its context:

    fuku::ringed -around csa_in -kind psub

It writes `fuku_ringed_<kind>_<enclosed cell>`: the enclosed cell, and its ring placed as
`fuku::guardring -around` places it. Its subcircuit is the enclosed one with its body on the
ring's b. A psub ring takes nfets only: ring and body meet in the substrate. An nwell ring takes
pfets only: its n-well is its own, and the cell draws a metal1 strap from the enclosed body pin
to the ring. lvs then judges that ring and body are one net. Whether the ring is closed is the
closure check's to say (fuku::guardring), not lvs's: a ring cut on one side is still one net.

## Step 1: the ENC model

    make model

It prints "fuku_channel: the step-1 ENC model" and writes it to doc/model.md: Gola et al.'s
eq. (2) and (3) on the paper's own example, the MOS form term by term at tt, ss and ff, the
input device's optimum width and current, N_opt, and the input device at a tenth of its width
(DR-12). Device figures come from design/model/devices.json, which `make devices` writes from
ngspice on the kit's models (the combined continuous set, as signoff loads it), one run folder
and one thread a run under build/model/. The point is the first split of fuku-tiles:
architecture, section 3; each value the plan does not give is printed as an assumption. Sizing
(step 2) owns the final values.

## Step 2: sizing

    make sizes

It writes design/sizes.json, the single source of the netlist (step 3) and the layout (step 5)
(DR-1): every part of every block of fuku_channel, with the options of the fuku:: call that draws
it. Its first field names the command; a second run gives the same bytes. It prints "fuku_channel:
step-2 sizing and its predictions" and writes it to doc/sizing.md: each row it can predict (ENC,
idd, gain, peaking, rise, area) at tt, ss and ff with its limit and margin, every branch current,
the ENC term by term (the step-1 model's terms on these sizes, and the terms it lacks for this
circuit), the peaking time of each trim code and the code nearest 50 ns at each corner, the
CSA's headroom, the hold over a real 40 ms period, and each primitive's area from its generator.
These are hand predictions; the benches of step 4 decide.

### The circuit

The channel is a CSA, one band-pass shaper stage, an output follower, a bias network and the
rebalance loop. It follows fuku-tiles: architecture, section 3, except where noted here.

The CSA's input device (csa_in) sits in a psub guard ring, under a cascode and a pfet load
mirror. The load's reference is on a split gate behind an RC filter (DR-8). A native follower
inside the loop closes the capacitive feedback (Gola et al., section 4), so the CSA output drives
the shaper's low input resistance linearly. Cf is four 10 um MIM units. The DC feedback is a
T-network of res_xhigh_po: r_a from the output to a node m, r_b from m to the input and r_c from
m to ground. It puts the output's baseline at V_GS(input) x (1 + r_a / r_c), about 0.85 V, so
the output swings down. We take the charge as positive (current into the input), which is the
polarity the shaper needs.

The shaper is one inverting band-pass stage. C1 and R1 in series lead from the CSA output into
the amplifier's input, R_pz across C1 cancels the CSA's decay, and R2 with C2 feeds back from the
output. The peak gain is C1/C2 over the ideal CR-RC's 1/e. R1 and R2 each have a fixed branch and
two trimmed branches in parallel. The nfet switches of trim[1:0] are placed at the amplifier's
input, where the signal does not swing (DR-6). The amplifier has the CSA's form (nfet input,
cascode, pfet current-source load and a native follower inside its loop), and that follower is
the output follower, which drives the output and its 1 pF load. A MIM from the output to ground
(C_out, DR-11) filters the noise of the output follower and its sink, which no shaper pole does.

In the bias network the external R_P sets I_P into an nfet diode (Gola et al., section 4, DR-7),
and every branch mirrors I_P by a ratio of equal fingers. The pfet master (p1) has a split,
filtered gate like the CSA load's and feeds the shaper amplifier. The nfet master's outputs and n2
sit on n1_g behind nf_r and nf_c, to keep the noise of the R_P diode and of R_P out of every
branch. V_cas (both cascode gates) comes from a cascode replica on a resistor, with a MIM to
ground.

V_bl, the rebalance target, is a V_GS multiplier on a replica of one input-device finger. The
devices table holds V_DS = 0.4 V only, so it cannot show that the replica (at V_DS = V_bl, about
0.85 V) has about 20 mV less V_GS than the input device (at about 0.2 V). With r_top : r_bot at
15 : 20, scratch operating points of the wired loop put V_bl 8 to 10 mV under the CSA's baseline,
and with no leakage the loop ran into its floor. At 17 : 20 V_bl sits about 40 mV over the
baseline at every corner, and in those runs the settled loop held the CSA output within 4 mV of
V_bl, with and without 50 nA. The predictions subtract the measured difference (REPLICA_DIBL) times
1 + r_top / r_bot, and the standing correction current is that offset over r_t (about 1.59 MOhm
at tt).

The rebalance loop follows Britton et al., section III, and is described in "The rebalance loop".
Five choices in it came from scratch runs:

| choice | reason |
|---|---|
| sw_a and sw_ap as a transmission gate, sw_b a pfet | at ss an nfet switch could not pass a hold level of 0.875 V with 1.14 V on its gate |
| sw_b's n-well on the middle node | the hold node's only junction is then p+ in that well, with the buffer's few mV across it between windows |
| sw_b at L 2 um | at ff, 85 C and 1.14 V (the crossings) the buffer's 10.6 mV across a 0.35 um switch leaked 10.9 pA into the hold, and the CSA moved 56 mV over 40 ms; at 2 um the leak is 37 fA |
| correction source at L 16 um | the hold level stays between 0.6 and 0.9 V, where the error amplifier's output and the hold buffer's input work (0.615 / 0.596 / 0.634 V with no leakage, 0.852 / 0.876 / 0.829 V with 50 nA, at tt / ss / ff) |
| hold buffer's tail from n3.d2 (I_P/96) | at I_P/4 from n2 the tail device had only 5 to 60 mV of V_DS at those levels |

    make sizes-check

It draws every part's call in Magic from the committed design/sizes.json, through the loader
that steps 3 and 5 use (design/sizing/sizes.tcl: `fuku::sizes::load`, `fuku::sizes::parts`,
`fuku::sizes::command`). A call that fuku refuses, or an area that differs from the file's, fails.

## Step 3: the netlist

    make views
    make netlist

`make views` writes build/netlist/fuku_channel.spice from the committed design/sizes.json, in
Magic (design/netlist/views.tcl, `fuku::netlist -sizes F -out F`). Each part is drawn by its
fuku:: call, through the loader that the layout will use, and its subcircuit is the .spice that
the call writes. design/netlist/wiring.tcl joins the parts' ports into nets: one line a part.
A part with no line, a port left unwired, a name that is no port, or a net on one port only is
refused, and no netlist is written. signoff simulates that file. `make netlist` copies it to
design/netlist/fuku_channel.spice, the committed view; signoff's `rebuilt` check holds the two
equal.

fuku_channel's ports:

| port | use |
|---|---|
| in | the detector, 10 pF in the benches |
| out | the shaped output |
| rp | R_P, 64.3 kOhm from vdd (Gola et al., section 4), a bench element; I_P, the channel's reference |
| trim0, trim1 | the peaking trim, code 2 trim1 + trim0 |
| sample | the rebalance window, from the sequencer (rtl/); high closes the loop |
| vdd, vss | 1.2 V supply |

The nets that benches probe have names: csa_out (the CSA output), out (the shaper output, the
output follower's source) and hold (the rebalance's hold capacitor).

fuku_channel is five block subcircuits joined at the top: fuku_csa, fuku_bias, fuku_shaper,
fuku_follower and fuku_rebalance, each holding its parts as x<part>. A block's ports are the
channel's ports it reaches, then every net it shares with another block or that a bench probes
(`probed` in wiring.tcl), so csa_out and hold keep their names at the top. `make views` also
writes each block alone, with the subcircuits of its parts, as build/netlist/fuku_<block>.spice:
the schematic that a block's layout is held to.

| block | ports |
|---|---|
| fuku_csa | in vdd vss vcas load_ref csa_out |
| fuku_bias | out rp vdd vss csa_out load_ref ea_tail buf_tail amp_hi vcas vbl |
| fuku_shaper | out trim0 trim1 vss csa_out amp_hi vcas |
| fuku_follower | out vdd vss amp_hi |
| fuku_rebalance | in sample vdd vss vbl csa_out ea_tail hold buf_tail |

Splitting the netlist into blocks moved no figure: `signoff run signoff/channel.toml` gave the
same 52 values in spec/values.csv on the flat netlist (at 86064cc) and on the blocks (the tree of
86064cc with the split only).

## Step 4: the benches

Every bench first runs the shared trim search (benches/trim_search.inc): the 100 fC pulse at the
codes of trim[1:0], and the code whose output peak, from the pulse's start, is nearest 50 ns. The
trim adds conductance with the code, so the peak moves one way with it. The search runs codes 1
and 2; when 50 ns lies between their peaks the nearer wins, else it runs the neighbour beyond the
nearer one (code 0 or 3). A skipped code or two equal peaks run all four. A trim whose peaks do
not move one way could keep a code further from 50 ns: tests/test_trim_search.py holds that case
as a known miss. The deck prints the peak of each code it ran and trim_code, then runs at that
code. Each has the 10 pF detector at the input, 1 pF at the output and R_P from vdd.

signoff runs each bench's post from the project's root with SIGNOFF_DIR set to the run's folder.
To run a post by hand, give it the folder with `--dir DIR`. A post prints its figures as
`name = value`. On any failure (a missing or garbled file, a value that is not a finite number) it
exits 1 with one line on stderr and prints no figure.

- benches/pulse.sp: 100 fC in 1 ns into the input at t0 = 10 ns. The deck writes pulse.txt with
  wrdata (columns time, v(out), v(xdut.csa_out)). Its post runs as

      build/venv/bin/python -m analysis.pulse [--dir DIR] [--t0-ns 10] [--end-ns 150] [--charge-fc 100] [--may-fail NAME,...]

  and prints, in this order:

  | figure | meaning |
  |---|---|
  | rise_ns | 10-90 % of the CSA output's falling step |
  | peak_ns | the output's peak, from t0 |
  | gain_mv_fc | (output peak - output baseline) / charge |
  | out_baseline_v | the output's mean over the 5 ns before t0 |
  | csa_step_mv | the CSA output's step |

  `--may-fail` names the figures a faulted run may miss (DR-5). Such a figure is left out with one
  line on stderr, and the others are printed. With no peak in the window, gain_mv_fc is taken at
  the window's greatest sample.
- benches/linearity.sp: 8 charges from 0 to 300 fC. The deck prints `lin_baseline_v = X` and a
  line `lin_point CHARGE_FC PEAK_V` a charge. Its post, `build/venv/bin/python -m
  analysis.linearity [--dir DIR]`, prints inl_pct and lin_signal_300_mv (peak - baseline at
  300 fC). It needs at least 7 points. The INL is the largest distance of the signal (peak -
  baseline) from its least-squares line, over the signal at 300 fC, in %. The baseline is not in
  the divisor. The same fit runs by hand as `python -m analysis.inl FILE`, where FILE holds one
  line `baseline_v = X` and lines `charge_fc peak_v` (blank lines and `#` lines are skipped).
- benches/noise.sp: the gain at 100 fC, then .noise at the output from 1 kHz to 10 GHz. The
  detector's 50 nA is shot noise only, with no DC current. The deck writes every device's integrated output noise (rms V) to noise_totals.txt. Its post,
  `build/venv/bin/python -m analysis.noise [--dir DIR] [--charge-fc 100] [--top 6]`, also reads
  run.log, cells.spice and run.sp in the run folder, and prints:

  | figure | meaning |
  |---|---|
  | enc_e | the ENC, res_xhigh_po bodies included |
  | enc_0na_e | the same without rshot (no leakage) |
  | enc_kit_e | ngspice's total alone, without the bodies |
  | enc_bodies_e | the res_xhigh_po bodies alone |
  | noise_gain_uv_e | the gain, (peak - base) / charge, in uV per electron |
  | contrib_<part>_e | the `--top` largest parts (csa_in, csa_load, rshot ...), each with its resistors' bodies |

  The detector's 50 nA is the thermal noise of rshot, which equals 2 q I at 300.15 K. rshot sits
  at the run's temperature T, so the post scales its share by 300.15 K / T.
- analysis/enc_check.py, a command bench on signoff's netlist (DR-3): it counts the devices whose
  gate is on `in` or a piece `in__*` (their count must be csa.in's 112 fingers), runs the noise
  bench's deck and their operating point, and evaluates the step-1 model there with their summed
  g_m and gate capacitance. It prints model_dev_pct. signoff runs it once a corner as `build/venv/bin/python -m analysis.enc_check`, with
  SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_TEMP set. It also
  prints enc_e, model_enc_e and the input devices' count, summed g_m and gate capacitance, noise,
  V_GS and V_DS. It writes enc_check.json in the run folder with the model's terms and the .noise
  ENC of each part, for `make second`.
- benches/supply.sp: idd_ua at the operating point, R_P's current included.
- benches/psrr.sp: 1 V ac on vdd, R_P moving with it; psrr_1mhz_db at 1 MHz (a stretch row).

These decks tie sample high, so the rebalance loop is closed and its error amplifier draws its
tail. The loop's own benches are in "The rebalance loop" below.

The noise post and enc_check read the netlist with analysis/spicenet.py. It walks the subcircuits
from a top cell down to their M, R and C elements and the kit's devices. It follows no `.include`,
evaluates no expression and takes no title line, so it must be given a netlist, not a deck. A
piece of a net is named `NET__*`. Magic's extresist names pieces NET.tN and NET.nN, which are not
counted yet.

**The kit's res_xhigh_po has no thermal noise in .noise.** Its body is a resistor whose value
follows V(t1, t2); ngspice runs it as a behavioural source, without noise, and counts only its two
heads (about 112 Ohm each at 0.35 um, against 51 kOhm of body for 20 squares). The heads are in
series with the body, so the post scales each resistor's head noise by R_body / R_head, measured
for each geometry in a replica deck with the run's own header. At tt the bodies add 452 e in
quadrature (enc_kit_e 825 e, enc_e 941 e). tests/test_noise.py checks the replica's ratio against
the kit's equations.

**Nor its temperature coefficient.** The same behavioural body drops the card's tc1 and tc2
(DR-20). A 0.35 x 20 um resistor at tt reads 147.3 kOhm at -40, 25 and 85 C, where the card gives
172.6 and 126.9 kOhm. So ss (res high, 85 C) and ff (res low, -40 C) hold the resistors 15 % off
where silicon sits near typical, and res low hot (-28 %) or res high cold (+33 %) are never
simulated. `make crossings` runs the benches a second time with every body at its true value
(see "The crossings").

**A spurious DC solution.** The same body turns to a negative resistance past about 28 V across
it. At trim code 1, tt, ngspice's operating point settled at sh_x = -65 V with the output stuck at
1.12 V, and the trim search skipped that code. signoff/channel.toml's [spice] adds
`rshunt=1e14` (1e-14 S from every node to ground); the real solution is then found at every code.
With the rebalance loop closed, ngspice's first Newton solve fails at every corner, and the gmin
stepping that followed started from its last iterate: at ss, code 3, it settled with the input at
4 V and the shaper at 1e11 V, and the search chose code 2 (58.7 ns, 1.3 ns inside the row). The
[spice] options also carry `noopiter`, which starts the gmin stepping from zero; it finds the real
point at all four codes at tt, ss and ff. It does not for every faulted circuit: with the fault
shaper_third_squares at ss, code 3 still settled with the output at 8.5 V. So the trim search
skips a code whose operating point puts the output outside 0 to 1.3 V, names it, and prints
trim_skipped; with every code skipped the deck exits 1.

After the new n3 and C1 the leakage deck's operating point at ff settled in r_t's spurious
solution (the CSA output at 5.6 V, r_t at -728 V), where a `.nodeset` on the CSA output did
nothing under `noopiter`. The deck now finds its operating point by source stepping
(`.option gminsteps=0 srcsteps=20`), which gives the same figures at tt and ss as before.

**The solver.** signoff/channel.toml and signoff/blocks.toml run ngspice with `klu`, its KLU
sparse solver. It gives the same figures on the schematic (every figure of `signoff run
signoff/channel.toml` within 3.2e-5 of its value with the default solver, on the tree of
b0ecf29), and it runs the extracted blocks' benches four times faster (the bench csa at tt:
51 s against 207 s on one core). ngspice runs no `.noise` under KLU, so benches/noise.sp, and
enc_check's copy of it, switch back with `.option sparse`.

Figures on the schematic (`signoff run signoff/channel.toml` on the tree of 6faa34e: bias n3 at
24:1:1, C1 of 16 units; each row also holds on the extracted netlist, which step 5 brings):

| row | limit | tt | ss | ff | least margin |
|---|---|---|---|---|---|
| trim code | nearest 50 ns | 1 | 3 | 0 | |
| rise_ns | at most 15 ns | 8.09 | 10.36 | 6.35 | 4.6 ns (ss) |
| peak_ns | 40 to 60 ns | 52.50 | 51.52 | 52.60 | 7.4 ns (ff) |
| gain_mv_fc | 1.0 to 2.0 mV/fC | 1.481 | 1.251 | 1.712 | 0.25 mV/fC (ss) |
| inl_pct | at most 1.0 % | 0.43 | 0.56 | 0.42 | 0.44 % (ss) |
| enc_e | at most 1200 e | 928 | 1128 | 743 | 72 e (ss) |
| enc_0na_e | (datasheet) | 916 | 1121 | 727 | |
| model_dev_pct | at most 30 % | 0.8 | 2.6 | 3.3 | 26.7 % (ff) |
| idd_ua | at most 500 uA | 427 | 390 | 458 | 42 uA (ff) |
| shift_mv (baseline) | at most 30 mV | 1.15 | 1.52 | 0.91 | 28.5 mV (ss) |
| psrr_1mhz_db (stretch) | at least 40 dB | 19.6 | 18.9 | 19.8 | missed |
| baseline sigma (stretch) | at most 5 mV | 3.23 | | | 1.8 mV |

The run before the new n3 and C1 (d2a948a) gave 933 / 1136 / 747 e, 1.45 / 1.23 / 1.68 mV/fC
and 52.6 / 51.4 / 52.8 ns; C1/C2 went from 15/4 to 16/4, and `make sizes` re-chose R1, R2 and
R_pz around it.

With the loop in the netlist, ENC gained its correction source (the noise bench's run before the
loop gave 941 / 1149 / 752 e at 3bcd395) and idd its error amplifier and hold buffer. PSRR lost
about 5 dB (24.6 / 23.7 / 24.9 dB before); its path is not found yet (signoff/pending). The model's
agreement at tt holds terms that offset: it lacks the bias network's and the output follower's
noise (bias p1 184 e, bias n2 146 e, the follower 117 e at tt, the run at 3bcd395).

**What the noise bench changed.** The first run, on the netlist of step 3, gave 1398 e at tt
(1227 e from ngspice alone). Its largest parts were the bias network's: V_cas (p1.d2, the V_cas
diode and vcas_r, about 960 e together), n1's R_P diode (227 e through n2's gate to the output
follower's sink), and the output follower and its sink (197 and 248 e). Scratch runs at ss, one
change at a time, then the sizing (design/sizing/sizing.py says each):

| change | ENC ss | INL ss |
|---|---|---|
| step 3's netlist | 1732 e | 0.49 % |
| a MIM from V_cas to ground, 2 pF; n1's gate split and filtered, n2 on it | 1310 e | |
| and 2 pF from the output to ground (C_out) | 1264 e | |
| and the CSA load at L 4 um (8 um: 1156 e, but V_DSsat 0.37 V at ss) | 1203 e | |
| sizing with all of these: C_cc of the amplifier doubles for C_out | 1174 e | 1.63 % |
| amplifier C_cc 2.6 pF, its load 8 I_P, 1.2 pF more at csa_hi | 1148 e | 0.65 % |
| sizing: K_AMP 8, ZETA_AMP 0.29, the CSA compensated for an 8 ns rise at tt | 1149 e | 0.79 % |

The last line is the committed design. The CSA's slower loop is the shaper's third pole: it takes
the input device's noise above the CR-RC's band, and the rise stays within its row. Area grows to
30105 um2 (sizing's prediction; limit 40000 um2).

**The fault input_tenth_width** (csa.in at 0.5 um a finger, tests/faults/): 2233 / 4515 / 1097 e
at tt / ss / ff, caught by spec:enc at tt and ss. Not by the noise alone, as DR-12 expected
(sizing: 1079 / 1350 / 839 e): the narrow device's V_GS rises from 0.51 to 0.62 V at tt, so the
CSA's baseline (V_GS x 1.7) rises from 0.86 to 1.05 V; the load keeps 0.17 V of V_SD against its
V_DSsat of 0.25 V, the CSA's open-loop gain falls, and the gain falls to a quarter.
shaper_third_squares (R2's part at 7 of its 19 squares a unit) is caught by spec:peaking: 33.0 ns
at ff after the trim search (6faa34e).

`make second` (analysis/second.py) checks the figures at tt against hand figures from the sizing.
It reads signoff's spec/values.csv, the pulse, linearity and hold_droop run logs, enc_check.json
and design/sizes.json (`--spec` and `--sizes` change the folders).

| comparison | hand figure | within |
|---|---|---|
| gain | Q/Cf x the charge kept on Cf x C1/C2 x the band-pass's peak | 30 % |
| rise | root sum of squares of the CSA's bandwidth- and slew-limited rise | 30 % |
| trim code | sizing's code, in the pulse and linearity runs | equal |
| idd | the sum of sizing's branch currents | 10 % |
| enc_check's g_m and gate capacitance | one nfet_01v8_lvt of the input device's whole width and fingers, in its own run | 5 % each |
| the model's three largest ENC terms | the .noise of the parts each term stands for | 30 % each |
| the hold node's droop over 40 ms | its leakage x 40 ms over the capacitance it sees | 25 %, same sign |

It prints one line a comparison, the codes at ss and ff (which gate nothing), and `second: N of M
agree`. It exits 1 when one does not agree or an input is missing.

## The rebalance sequencer

    make rtl
    make rtl-bench
    make cosim

rtl/rebalance_seq.v gives the rebalance its windows: sample high for W cycles every P cycles,
with veto, en and rst_n as fuku-tiles: architecture, section 3 (Sequencer), rules. Its clock is
10 MHz; W = 20 and P = 200 give 2 us every 20 us, Britton et al.'s 10 to 50 us every 40 ms,
time-scaled. 
| port | direction | behaviour |
|---|---|---|
| clk | in | 10 MHz in the benches |
| rst_n | in | asynchronous. Low clears the window, the pending window and both counts. The first window starts at the first clock edge after it rises. |
| en | in | synchronous. Low at a clock edge ends the window, clears the pending one and skips those due. The period count runs on, so the windows keep their schedule when en rises. |
| veto | in | asynchronous. High forces sample low at once. It must not change at clk's rising edge. |
| sample | out | high for the window |

W (default 20) and P (default 200) are in clock cycles, and P must exceed W or the build stops. A
window that veto cuts, or that falls due while veto is high, waits and then runs in full from the
first clock edge with veto low. The period count restarts when a window starts. At most one window
waits, however long the veto, and a veto that rises and falls between two clock edges also cuts
the window.

At 100 ns a cycle the window is set in 5 % steps, veto's 0.5 us is 5 cycles, and a real window
(100 to 500 cycles) and a real period (400000 cycles) fit counters of 9 and 19 bits. A 1 MHz clock
would leave a 2-cycle window. A faster one would only add clock events to every deck that runs
the sequencer, because veto acts at once and not at the clock.

`make rtl` compiles it for ngspice's d_cosim with Verilator (`ngspice vlnggen`, into
build/rtl/rebalance_seq.so). d_cosim takes the inputs in the order of Verilator's inputs.h, which
follows the optimised logic rather than the port list (with sample stuck low, en comes before
veto), so `make rtl` also writes the decks' d_cosim line from inputs.h, into
build/rtl/rebalance_seq_ports.inc. benches/sequencer.inc includes it and names the model as
$ROOT/build/rtl/rebalance_seq.so, so a copy of the project simulates its own build (DR-16).
`make rtl-bench` runs the self-checking Icarus bench, rtl/tb_rebalance_seq.v:
nine cases and a monitor of sample and veto at every time step. It prints each case's result
and the count of checks; a failure exits 1. Three planted bugs of tests/faults/ (veto tested
only at a window's start, a window of W - 1 cycles, a cut window that resumes its remainder) are
[[fault]] entries of signoff/channel.toml: signoff applies each to a copy and runs
`make rtl-bench`, which must fail.

`make cosim` runs benches/seq_cosim.sp, the same RTL inside ngspice through d_cosim with adc and
dac bridges at 1.2 V, and rtl/tb_seq_replay.v in Icarus, on one stimulus file,
benches/seq_cosim.stim. analysis/edges.py compares sample's edges: the same count and
direction, each within a tenth of the clock period (10 ns), or it fails.

The comparison runs as
`build/venv/bin/python -m analysis.edges --spice SPICE_LOG --icarus ICARUS_LOG --period-ns 100`.
Both logs hold `edges = N` once and `rise_K = T` or `fall_K = T` for K = 1 to N, in ns. It prints
a row an edge, then edges, worst_dev_ns, tolerance_ns and `edges: PASS` or `edges: FAIL: reason`,
and exits 1 on a failure. An error in either log, no edge, a repeated or missing K, or counts that
differ also fail.

## The rebalance loop

The loop follows Britton et al., section III. In a window (sample high) the error amplifier, a
pair with a mirror load whose tail is switched by sample, compares the CSA output with V_bl and
drives the hold capacitor through sw_a and sw_ap, then sw_b. Between windows sw_a and sw_ap open
and sw_c lets the hold buffer, a unity-gain follower of the hold node, drive the middle node
between the switches. sw_b then has only the buffer's offset across it, and its n-well sits on
that middle node too. The hold is two 23 um MIM units (2.14 pF at tt). It sets the gate of the correction source,
an nfet_01v8_lvt of 0.42 / 16 um degenerated by res_xhigh_po, which sinks the detector's leakage
from the input.

V_bl comes from the bias network: a replica V_GS times 1 + 17/20 (bias vbl and vbl_r). It sits
about 40 mV over the CSA's own baseline, so the correction source always carries a standing
current and stays working with no leakage. Sizing puts the loop's crossover x r_t Cf at
0.31 / 0.28 / 0.33 at tt / ss / ff (DR-18 asks at most 0.5). The error amplifier's and the
buffer's tails are I_P/96 each, from bias n3. doc/sizing.md, section 7, gives the hold's hand
figures.

In the benches the sequencer runs from a 10 MHz digital clock, W = 20 and P = 200: a 2 us window
every 20 us. An analog pulse clock put about 270 time points a microsecond into the transient.

| bench | what it runs | figures |
|---|---|---|
| benches/leakage.sp | the sequencer, 400 us without and with 50 nA (on from 1 to 2 us), trim code 0 | shift_mv (row baseline), csa_shift_mv (own row baseline_leak) |
| benches/leak_linearity.sp | the loop settled with 50 nA, then the 8 charges of the linearity bench in the hold | inl_pct (own row baseline_leak_inl) |
| benches/hold_droop.sp | no clock: sample from a source; a real 40 ms hold, then 4 windows of 10 us and 4 of 50 us, each after a 40 ms hold; at most 20000 time points | hold_csa_mv, hold_out_mv, window_csa_mv, window_growth, droop_mv, droop_hand_mv |
| benches/veto_tail.sp | a 300 fC hit at 95 us, veto held 12 us, then the window that waited | veto_csa_mv, veto_out_mv |
| benches/baseline.sp | the output at its operating point, sample high, 30 mismatch samples at tt | out_mv (stretch row baseline_sigma) |

The hold_droop deck prints the CSA output without leakage (csa_ref_v) and the output 8 us after
each real window closes: four windows of 10 us, then four of 50 us. Its post,
`build/venv/bin/python -m analysis.hold_droop [--dir DIR]`, prints window_csa_mv (the largest
residue from csa_ref_v), worst_window and window_growth. For each group of four, window_growth is
|r4 - r3| / |r2 - r1|, with the first change counted as at least 0.1 mV, and the greater of the
two groups is printed. It stays under 1 while the residues settle, and a loop that grows a window
(DR-18) reads over 1. A transient that stops short at its bound of time points fails the post.

The 50 nA comes on after the operating point in every deck that carries it. An operating point
with 50 nA at ss found the kit resistor's spurious solution (sh_x at 66 V) before `noopiter`.
The row baseline passes with the loop dead (second review of the plan, case 1). The own rows
hold the CSA output too, which a dead loop leaves 50 nA x r_t under its level.

Figures on the schematic (`signoff run signoff/channel.toml` on the tree of 6faa34e):

| row | limit | tt | ss | ff | least margin |
|---|---|---|---|---|---|
| baseline_leak | at most 30 mV | 6.42 | 8.54 | 5.05 | 21.5 mV (ss) |
| baseline_leak_inl | at most 1.0 % | 0.38 | 0.54 | 0.32 | 0.46 % (ss) |
| hold_droop_csa | at most 30 mV | 6.17 | 7.94 | 5.04 | 22.1 mV (ss) |
| hold_droop_out | at most 30 mV | 1.10 | 1.41 | 0.90 | 28.6 mV (ss) |
| hold_droop_windows | at most 30 mV | 6.16 | 8.01 | 4.90 | 22.0 mV (ss) |
| hold_droop_growth | at most 1.0 | 0.00 | 0.00 | 0.00 | 1.0 (tt) |
| veto_tail_csa | at most 30 mV | 0.28 | 0.31 | 0.15 | 29.7 mV (ss) |
| veto_tail_out | at most 30 mV | 0.06 | 0.07 | 0.04 | 29.9 mV (ss) |

The residues of 5 to 8.5 mV at the CSA output are the loop's own, with 50 nA on, and they are the
same after a 40 ms hold and after each real window. The hold node falls 0.328 / 0.356 / 0.331 mV
over 40 ms at tt / ss / ff. The deck's second calculation, the node's leakage at its operating
point times 40 ms over the capacitance it sees, gives 0.331 / 0.362 / 0.338 mV (17.9 / 22.0 /
16.1 fA on 2.16 / 2.43 / 1.91 pF). `make second` compares the two at tt. The growth figure counts the first
change as at least 0.1 mV, so residues that move less than that read near 0.

**The fault stuck_sample** (tests/faults/stuck_sample.patch, sample tied low in rtl/, built with
`make views rtl`) is caught by baseline_leak: 66.7 to 89.6 mV over the three corners (6faa34e). In
the run at d2a948a the row baseline read 10.6 / 14.1 / 12.4 mV at tt / ss / ff with it, and passed.

## The crossings

    make crossings

The specification's ranges (1.14 to 1.26 V, -40 to 85 C, the kit's process and passive corners)
cross in places that tt, ss and ff never reach. signoff/crossings.toml adds six corners, and
`make crossings` runs the pulse (with its trim search), noise, linearity, supply, hold_droop and
veto_tail benches at all nine, twice: with the kit's resistors, and with every res_xhigh_po body
at its temperature-true value. It is a study and CI does not run it. doc/crossings.md holds every
figure and the run that made it.

| corner | process | vdd V | temp C | res and cap |
|---|---|---|---|---|
| slow_cold | ss | 1.14 | -40 | high |
| fast_hot_low | ff | 1.14 | 85 | low |
| ss_rlow_cold | ss | 1.14 | -40 | low |
| ss_rlow_hot | ss | 1.14 | 85 | low |
| ff_rhigh_cold | ff | 1.26 | -40 | high |
| ff_rhigh_hot | ff | 1.26 | 85 | high |

**Temperature-true resistors.** analysis/restemp.py takes the card's body coefficients (tc1 =
-1.47e-3 - 5e-7 R_s, tc2 = 2.7e-6, tnom 25 C) and writes a copy of the netlist in which each
res_xhigh_po's length gives its body that value at the corner's temperature:
l' = 0.0592 + k (l - 0.0592) um. The heads keep their own coefficients, which ngspice applies.
A 0.35 x 20 um resistor at tt then reads 172.59 kOhm at -40 C and 126.92 kOhm at 85 C in ngspice,
and the card gives the same by hand (tests/test_restemp.py). Note that the longer body also
carries the card's parasitic capacitance to substrate over its new length, about 16 % more at the
cold end. We tried to override the kit's sheet resistance with a .param after its files instead,
but ngspice kept the kit's value.

Results (`make crossings` at 03d343e). With the kit's resistors, tt, ss, ff and ff_rhigh_cold meet
every row. The misses have four causes:

| cause | where | figures, kit's resistors |
|---|---|---|
| the CSA load out of saturation at ss and -40 C | slow_cold, ss_rlow_cold | gain 0.22 / 0.28 mV/fC, ENC 2916 / 2622 e, INL 13.7 / 16.2 %; peaking 72.6 ns at slow_cold |
| the CSA's large-signal limit at 85 C | fast_hot_low, ss_rlow_hot, ff_rhigh_hot | INL 5.47 / 1.41 / 1.47 % |
| I_P from the external R_P rising with vdd and temperature | ff_rhigh_hot | idd 521.7 uA |
| a spurious operating point | ff, temperature-true | the hold_droop deck stops; the trim search skipped code 0 |

At slow_cold the loop holds the CSA output at V_bl, 0.995 V (1.85 times the replica's V_GS of
0.553 V), so the CSA's high-impedance node sits at 1.063 V and the load keeps 77 mV of V_SD at
0.88 V of V_SG. A CSA baseline that follows V_GS x 1.7 moves 0.17 V over the ranges, and the
CSA's window from its floor at ss and 85 C to its top at ss and -40 C is narrower than that plus
the 300 fC step. A scratch attempt with r_a : r_c at 5 : 10 and V_bl at 13 : 20 brought the gain
back at slow_cold (1.04 mV/fC, 748 e) but left its peaking at 73.9 ns and INL at 4.6 %, and moved
INL at ss to 1.29 %, so it was not taken. A second, at 6 : 10 and 15 : 20, gave 0.54 mV/fC there.
The peaking at slow_cold misses on its own: the four codes give 91, 81, 79 and 73 ns. The trim
switches have their gates at 1.14 V and their sources at the amplifier's input, 0.59 V there, so
they run near their threshold: with the trim gates at 1.8 V in a scratch run, code 3's peak moved
from 72.8 to 44.8 ns. At fast_hot_low a 300 fC charge takes the CSA's
high-impedance node down to 0.17 V (0.39 V at tt) and the input device's drain to 68 mV while the
CSA output slews.

One case was mended. At ff and 85 C the hold buffer's 10.6 mV offset across sw_b leaked 10.9 pA
into the hold, and the CSA output moved 56.2 mV over 40 ms at fast_hot_low (45.0 mV at
ff_rhigh_hot). sw_b is now at L 2 um and both read under 7 mV.

With temperature-true resistors tt and ss still meet every row, but ss comes closer: ENC 1181 e
(19 e of margin, 1136 e with the kit's) and gain 1.13 mV/fC. At ff the hold_droop deck stops at a
spurious operating point (the output at 1.385 V, the CSA output at 0.150 V), and the trim search
skipped code 0 for the same reason and chose code 1, at 41.4 ns. Before the decks checked their
operating point, that hold_droop run passed on it with 0.002 mV.

The cases that are not mended stay on signoff/pending with their figures. They are not corners of
signoff/channel.toml because signoff judges a row as one item over all its corners, so a failing
crossing would need a pending row over the whole row and would hide a regression at tt, ss or ff.

## Step 5: the layout

    make views
    make signoff-blocks
    make guardcheck
    make signoff-extracted

The layout is drawn block by block in design/layout/, from the committed design/sizes.json
through the loader that the netlist uses. design/layout/layout.tcl draws a block's parts once
in a scratch cell for the sizes their calls return, then again at places computed from those
sizes and from the other parts' boxes; no coordinate of a part is typed. The nets are drawn with
`fuku::wire`, and `fuku::pinlabel` puts each port on the pin's own metal in the block's top cell.
`make views` writes build/mag/fuku_<block>.mag and build/gds/fuku_<block>.gds for the five
blocks and for fuku_channel, which joins them.

Two parts were re-sized on their way into the layout, since neither folded into a floorplan of
this size. Bias n3 at 25:1:1 has odd counts, so fuku::mirror draws it with four fingers a unit,
a row of 240 um (its centroid form 166 x 74 um). At 24:1:1 it takes one finger a unit, a row of
26 fingers, 121 x 2 um, and the tails carry I_P/96. Shaper C1 of 15 units was a single row of
218 um, because fuku::mimarray puts only an even count into two rows. At 16 units it is two rows
of eight, and C1/C2 is 4. `make sizes` re-chose R1, R2 and R_pz around the new C1.

### fuku_csa

fuku_csa is two rows over a routing channel. The bottom row holds the input: Cf, the T network's
r_t and r_b in a column, the input device csa_in inside its psub ring with the cascode and the
CSA follower above it, and C_c at the right end. The top row holds the load: the filter resistor,
the load mirror and the filter capacitor, whose bottom plate (vdd) faces the mirror's source and
well straps. The input net runs from csa_in's gate up and over r_b to Cf's top plate, on metal3
and metal4, and crosses no other net of the block. Where wires cross, vertical runs are on metal3
and horizontal ones on metal4; metal2 makes the short hops over the transistors, a MIM's bottom
plate is reached on metal3 from its side, and metal1 bridges join the input device's source, its
body strip and the ring.

Two parts changed on their way into the layout:
- The load mirror had 20 um fingers with its n-tap on one side, and Magic's full rules found
  p-diffusion beyond LU.3's 15 um of it. fuku now refuses a finger over 14 um (`fuku: mos: -w 20
  um: a finger over 14 um leaves diffusion beyond 15 um of its tap (LU.2, LU.3)`), and the load is a
  centroid mirror of 10 um fingers, two a ratio unit: the same W and L in each branch, 3231 um2
  against 2567 um2, the predicted figures of `make sizes` unchanged.
- In a centroid mirror, d0's strap lay 0.16 um from d1's metal3 strap, so no via2 could land on
  it. The metal2 straps are now as wide as a via2 and keep m3.2 from the metal3 strap.
- The whole channel's first extraction gave 1862 e at ss (1128 e on the schematic). The largest
  noise came from resistors of 300 Ohm to 2 kOhm on the input net: fuku::mos fed the poly bar of
  its 112 gates from one end through a li strip some 70 um long. `fuku::mos -strap` now lifts the
  bar over the drain bus and straps it on metal1 along the row, with an mcon at every step, and
  csa_in is drawn with it (`make sizes`: csa.in takes `-strap`, 451 um2 against 438 um2). The
  same bench then gave 1224 e (`make signoff-extracted` on the tree of dc903aa).

### fuku_bias

fuku_bias has three rows. The bottom row holds the gate filters and V_cas: nf_c, nf_r, pf_r, pf_c,
vcas_c, then vcas_r and the V_cas replica. The two filter resistors are turned upside down so that
their pins face the mirrors, and the V_bl multiplier (vbl_r and its replica) sits under them. The
middle row holds the mirrors n1, n2 and p1, upside down, with their gates towards the filters, and
p2 stands over p1's left end, in the channel under n3.
n3 runs along the top. Between the bottom row and the mirrors lies a channel of metal2 tracks
that carries rp, n1_g, p1_ref, p1_g, vcas and vbl. Pins above a track drop to it on metal1, and
pins below rise on metal3, or on metal4 from a capacitor's top plate, so no two nets cross on
one metal. A vss rail on metal1 runs under the bottom row. nf_c's plate carries vss up the
block's left side to the mirrors, and metal1 straps join the nfet mirrors' source and body
straps to n3's body. pf_c's plate carries vdd up between n2 and p1 to a metal2 rail over the
pfet mirrors. n3_ref rises from p2 over n3 and runs back along n3's top to its
gate and its diode.

### fuku_shaper

fuku_shaper has C1 along its bottom, with C_c at its right end and the cascode over C_c, so the
high-impedance node amp_hi is about 2 um long. The top row holds R_pz at the left, the R1 and R2
branches side by side in one orientation with their trim switches over them, C2, and the input
device at the right. sh_in collects the switches' sources and the far ends of R1 and R2 in a
metal4 lane, rises beside C2 to its top plate and reaches the input device's gate. The trim
wires run over the switches along the block's top edge, at least 20 um from C1, sh_x and csa_out.
csa_out runs down C1's left edge to its bottom plate, and a metal3 vss track over C1 picks up
every resistor's tap and the switches' body line.

### fuku_follower and fuku_rebalance

fuku_follower is the native follower beside its output capacitor, which is turned upside down so
that its top plate faces the follower's source.

fuku_rebalance has the hold capacitor on its left. On its right stand r_s, the correction source
over it, and three rows of small devices: the buffer with its load and sw_b, the switches and
the sample inverter, the error amplifier with its load. The hold net leaves the capacitor's top
plate on metal4 over its own plate and runs in the channel under the buffer's row, which holds
nothing else but a vdd track; the switched nets (sample, sample_b, mid) run in the channels above
that row. A vss spine on metal3 runs between the capacitor and the rows, capm.11's 1.34 um from
the MIM, and a vdd spine at the right. The row of switches reaches its channels on metal2, since
its nf1 devices' pins lie too close together for metal3 pads. The inverter's source, bridged to
its tap, is joined to vss by metal over the top of the block: signoff's lvs refuses a source fed
only through the substrate.

The two tails' pins, ea_tail and buf_tail, sit inside the rows between metal2 and metal4 wires,
where no via stack from above fits. Each leaves its pin on a low metal to the block's right
margin and rises on metal3 to its top edge (`fuku::layout::rebalance::ends` gives the two ends
to the top).

### fuku_channel

fuku_channel places the five blocks in three rows. fuku_rebalance stands beside fuku_bias at
the bottom, fuku_shaper spans the middle, and fuku_csa is at the top with fuku_follower at its
right, under the shaper's amplifier. The box is 172.5 x 227.8 um. Between the rows lie lanes of
metal4 tracks: five over the bias network and three under the CSA. The long runs cross the
blocks on metal5, which no block uses, and drop to a lane or a pin through a via stack.

| net | route |
|---|---|
| in | from the CSA's own metal4 run between C_f's spines, down the channel's left edge on metal5, to the correction source's drain |
| csa_out | the CSA's follower down over the shaper to lane L1, C1's plate at the shaper's left edge, the error amplifier's input and the bias network's sink |
| vcas | lane A from the CSA's cascode gate to the shaper's, down to the bias network's p1 |
| load_ref | from the bias network's n2 diode, below its strap, up the middle to the CSA load's metal4 run |
| out | lane B from the shaper's C2 to the follower's own metal4, and down to the bias network's n2 |
| amp_hi | up the right side from the bias network's p1 to C_c's top plate (metal4, since the plate's bus takes no via4) and on to the follower's gate |
| vdd | the bias network's rail up into the CSA's load strap and across to the follower's drain; the rebalance on lane L2 |
| vss | lane C under the CSA's ring and the follower, down to n3's body strap; C_c's plate on lane L1; the rebalance from the foot of its vss spine to the bias network's bottom rail |
| ea_tail, buf_tail, vbl | from the rebalance's escapes and its V_bl pin, on metal3 and lanes L4 and L5, to the bias network's n3 and p2 |

Every port of the channel (in, out, rp, trim0, trim1, sample, vdd, vss) and every probed net
(csa_out, out, hold) is labelled on its block's pin in the top cell. A stack must not land its
vias half over a block's own: the CSA's input and its vdd are therefore reached on the block's
own metal4 and metal3 runs, not on their pins. Lane L3 carries nothing: ea_tail goes straight
from the rebalance's top edge into n3's drain on metal2.

### The channel on its extraction

`make signoff-extracted` runs every bench of signoff/channel.toml on fuku_channel extracted with
its wiring's resistance and capacitance (1857 fF of wiring, about 30000 resistors). CI does not:
the run takes 125 CPU minutes, twice CI's budget for all of .ci/run on two cores, so CI holds the
schematic to the rows and signoff/pending carries both sets of figures. Figures below are from
`make signoff-extracted` on the tree of dc903aa (28.8 minutes on six cores); the schematic's are
from 6faa34e.

| row | limit | extracted tt / ss / ff | schematic tt / ss / ff |
|---|---|---|---|
| enc | at most 1200 e | 1061 / **1224** / 817 | 928 / 1128 / 743 |
| enc_model | at most 30 % | 7.1 / 5.1 / 11.8 | 0.8 / 2.6 / 3.3 |
| inl | at most 1.0 % | 0.48 / 0.76 / 0.56 | 0.43 / 0.56 / 0.42 |
| rise | at most 15 ns | 9.10 / 11.35 / 7.08 | 8.09 / 10.36 / 6.35 |
| peaking | 40 to 60 ns | 46.1 / 53.8 / 54.8 (codes 2 / 3 / 0) | 52.5 / 51.5 / 52.6 (codes 1 / 3 / 0) |
| gain | 1.0 to 2.0 mV/fC | 1.385 / 1.177 / 1.601 | 1.481 / 1.251 / 1.712 |
| idd | at most 500 uA | 424 / 387 / 455 | 427 / 390 / 458 |
| baseline | at most 30 mV | 1.26 / 1.68 / 0.98 | 1.15 / 1.52 / 0.91 |
| area | at most 40000 um2 | 39348 | |
| baseline_leak | at most 30 mV | 7.1 / 9.5 / 5.5 | 6.4 / 8.5 / 5.1 |
| hold_droop_csa | at most 30 mV | 6.5 / 8.2 / 5.4 | 6.2 / 7.9 / 5.0 |
| veto_tail_csa | at most 30 mV | not measured / 0.65 / 0.28 | 0.28 / 0.31 / 0.15 |

Every row holds on the extraction but enc at ss, 24 e over. Extraction moved gain by -6 %, rise by
+9 to +13 % and ENC by +8 to +14 %. The nets that did it:
- The input device's gate. Fed from one end through 70 um of li, its extracted gate carried
  resistors of 300 Ohm to 2 kOhm, and ENC at ss was 1862 e; `fuku::mos -strap` brought it to
  1224 e (fuku_csa, above).
- The charge gain, 6 % under the schematic's at ss (0.1885 against 0.2005 uV/e in the noise
  bench). The CSA's own step falls 2 % extracted (the bench csa of signoff/blocks.toml); in
  carries 121 fF of wiring and coupling, csa_out 198 fF and amp_hi 46 fF.
- The output's wiring resistance: 13 Ohm between the follower and the port adds 145 e of
  unshaped noise up to the bench's 10 GHz.
At tt the veto_tail deck and 3 of the 30 baseline samples stop with ngspice's "timestep too small" a few
ps into the transient, at nodes of trim0's and vss's extracted wiring; the same decks run at ss
and ff. The fault input_tenth_width can catch nothing there, since spec:enc misses without it.
feedback_mim_open has its second entry in signoff/channel.toml, spec:gain; CI's run, which names
no layout, cannot catch it, and signoff/pending says so.

### The wiring call

    fuku::wire -from csa_in/g -to rb/b1 -metal metal4 -vmetal metal3 -width 0.4 -through {42.71 22.52}

An end is `instance/pin` (a port label of the instance's cell, found where Magic placed it) or a
point `{x y ?metal?}` in um. The path runs through each `-through` point, one horizontal and one
vertical run a step (`-bend hv` or `vh`), horizontal runs on `-metal` and vertical ones on
`-vmetal`. A via stack is drawn at each change of metal and down or up to each pin, with pads
that meet via.5a, via2.4a, via3.5 and m3.6 (a metal3 pad is long only where no metal3 run holds
the area; on a square pin the pads lie the way the wire leaves it). The call returns the path, its length and its count
of vias; a bad metal, width, point or pin stops with `fuku: wire:` and draws nothing. A via on a
bus narrower than the via sticks out inward, so it is landed at the bus's end, over the end
region's own strap; along the rest of a bus the cell keeps its other metal1 at m1.2. Metal3 keeps
capm.11's 1.34 um from a MIM it is not part of. The metals run from metal1 to metal5; metal5
(1.6 um wide, its via4 pads 1.6 by 2.5 um for m5.4) is free over every block, so the top's long
runs can cross them. tests/wire.tcl holds its cases.

Where a pad is wider than a small pin, the call centres the pad flush with the pin's outer edge
but lets the run keep its own line through the pin. With metal1 to metal4 the pads cover the
offset; with metal5 the 35 nm step between the run and its pad is a notch that Magic reports as
m5.2, so a metal5 run into a small pin must arrive on the pad's own line. No test holds this
case yet.

### The guard-ring rule

Extraction cannot see a missing guard ring: a psub ring is the substrate's net anyway.
checks/guardring.py reads each GDS of `GUARD_GDS` with the klayout module, finds csa_in by its
instance name (Magic writes it as GDS property 61), and fails unless a merged region of tap under
li1 and met1 has an opening that holds csa_in's box and connects, through the contacts and vias,
to a text `vss`. A missing or garbled file, no csa_in or two, a gap, a ring that touches the
device, or a ring on another net fails. tests/test_guardring.py builds its cases with
klayout.db, and one from Magic's GDS of a catalog ring.

### Sign-off of the blocks

signoff/blocks.toml runs drc, lvs and pex (`parasitics = "rc"`) of each block against
build/netlist/fuku_<block>.spice, and its own rows. Its area rows give each block the share of
the channel's 40000 um2 that its primitives take of all the channel's (make sizes: fuku_csa 8678
of 22386 um2, so 15505 um2). fuku_channel itself is in the same run, drc, lvs and pex, and
holds the specification's 40000 um2 in the row channel_area; guard_ring_channel is the guard-ring
fault again, which `make guardcheck` must also find on fuku_channel's GDS. The bench csa (benches/csa.sp) runs the extracted fuku_csa inside
the channel's other blocks, all extracted, trim code 1, the window held open, and holds the
preamplifier's rise to the specification's 15 ns. Its two faults are the specification's:
guard_ring (the ring deleted) must fail `make guardcheck`, and feedback_mim_open (Cf's top plate
cut from the input) must fail lvs of fuku_csa.

The bench rebalance (benches/rebalance.sp) runs the first 40 ms hold of the channel's
hold_droop deck on the extracted blocks, and holds the own check hold_droop_csa.

Results (`make signoff-blocks` on the tree committed after 2882c9c, with the strapped input
device, the rebalance's escapes and fuku_channel: SIGNOFF PASS, 3.6 minutes on four cores;
fuku_csa's schematic column from `signoff sim signoff/blocks.toml csa --schematic` on the tree
of 6faa34e). The strap made csa_rise 8 to 11 % slower than at b0ecf29 (8.26 / 9.89 / 7.03 ns).

| figure | limit | tt | ss | ff | least margin |
|---|---|---|---|---|---|
| csa_rise, extracted | at most 15 ns | 8.97 | 10.96 | 7.30 | 4.0 ns (ss) |
| csa_rise, schematic | | 8.09 | 9.99 | 6.51 | |
| rebalance_hold_csa, extracted | at most 30 mV | 6.13 | 7.88 | 4.95 | 22.1 mV (ss) |

| block | size, um | area, um2 | its row | sizing's prediction | wiring_fF | drc, lvs |
|---|---|---|---|---|---|---|
| fuku_csa | 140.7 x 91.2 | 12867 | at most 15505 | 12149 | 919 | pass, 268 devices, 6 ports |
| fuku_bias | 120.6 x 67.8 | 8188 | at most 9095 | 7126 | 356 | pass, 204 devices, 11 ports |
| fuku_shaper | 155.1 x 57.4 | 8910 | at most 10380 | 8134 | 255 | pass, 93 devices, 7 ports |
| fuku_follower | 28.2 x 47.0 | 1325 | at most 1902 | 1490 | 19.6 | pass, 6 devices, 4 ports |
| fuku_rebalance | 49.9 x 48.7 | 2441 | at most 3115 | 2442 | 109 | pass, 47 devices, 9 ports |
| fuku_channel | 172.5 x 227.8 | 39348 | at most 40000 | 31340 | 1857 | pass, 618 devices, 8 ports |

Sizing's prediction is each block's primitives with the 40 % routing allowance. fuku_bias is 15 %
over it: n3 is 121 um long and 2 um high, so the block is as wide as n3, and the bottom row leaves
13 um under its resistors to the V_bl multiplier. p2 stands over p1's left end, in the channel
under n3, so the mirrors' row is no longer than n3 (it took 8631 um2 with p2 in the row).
fuku_shaper is 10 % over, with about 47 x 27 um empty in its top row between R_pz and R1. Most
of fuku_shaper's wiring is the capacitor arrays' own: C1's plate to substrate (57 fF) and its
spines over the plate (54 fF from csa_out to sh_x). Its trim nets couple neither to csa_out nor
to sh_x.

The hold node after extraction carries 24.3 fF of wiring, 21.5 fF of it to vss; its coupling to
the switched nets is 0.22 fF to mid and 0.09 fF to sample_b. Its leakage paths are sw_b's drain
junction (its well on mid, which the buffer holds at the hold's level), the buffer's input gate
and the correction source's gate. Over the 40 ms hold the extracted blocks droop 0.011 / 0.108 /
-0.010 mV at tt / ss / ff, and the deck's second calculation gives 0.008 / 0.107 / -0.016 mV
(0.44 / 6.6 / -0.78 fA on 2.18 / 2.45 / 1.93 pF; 6faa34e; with KLU 0.009 / 0.107 / -0.013 mV). The schematic's droop is larger, 0.328 /
0.356 / 0.331 mV from 17.9 / 22.0 / 16.1 fA; the difference in leakage between the schematic and
the extraction is not analysed yet. Both are far under the own check's 30 mV.

fuku_csa is 140.7 x 91.2 um. Sizing predicts 12111 um2 for it (its primitives' 8651 um2 with
the 40 % routing allowance), so the layout is 6 % over. The largest empty areas are over the
input device's ring and over the filter resistor. The extracted input net carries 77 fF of
wiring and coupling (the C elements on in and in__* in build/signoff/blocks/netlists/fuku_csa.spice),
under 1 % of the detector's 10 pF. The rise moves by +2.1 / -1.0 / +8.0 % at tt / ss / ff
against the same bench on the schematic; csa_hi, the CSA's high-impedance node, gains 119 fF
and the load's gate 199 fF. drc passes in the kit's KLayout deck and in Magic's full rules, lvs
matches 268 devices and 6 ports, and both faults are caught: guard_ring by `make guardcheck`
(no closed ring), feedback_mim_open by lvs (Cf's top plate a net of its own).

## Makefile targets

| target | does |
|---|---|
| `all`, `channel` | `prims` and `views`; prints signoff/pending |
| `prims` | the cells of prims/catalog.tcl and prims/sweep.tcl into build/mag |
| `views` | from design/sizes.json: the netlist of fuku_channel and of each block (build/netlist), and the drawn blocks' layouts (build/mag, build/gds) |
| `netlist` | `views`, then the fresh netlist becomes the committed design/netlist/fuku_channel.spice |
| `venv` | build/venv from requirements.txt |
| `tcltest` | the Tcl tests, in Magic |
| `pytest` | `prims`, then the Python tests, in build/venv (the guard-ring rule reads a catalog ring that Magic wrote); they run `make model` into a temporary folder (and fail on a stale doc/model.md), the model's second simulation, and one corner and device of `make devices` against the committed devices.json |
| `test` | `tcltest`, `pytest`, `rtl`, `rtl-bench`, `cosim`, `prims`, `views`, `signoff`, `guardcheck`, `second`, `checks`, `sizes-diff`, `sizes-check`: CI's command |
| `second` | at tt, from the last `signoff-channel`: the pulse bench's gain, rise and trim code, idd, enc_check's sums and the model's three largest ENC terms against hand figures and a second run |
| `checks` | the own checks of tests/: docs generator, GDS box, pair, mirror and MIM benches |
| `signoff` | `signoff-prims`, `signoff-blocks`, then `signoff-channel` |
| `signoff-prims` | `signoff run signoff/primitives.toml`: the catalog's and the sweep's cells, with its two faults (tests/faults/) |
| `signoff-blocks` | `views`, then `signoff run signoff/blocks.toml`: drc, lvs and pex of each block and of fuku_channel, their rows, the faults guard_ring, guard_ring_channel and feedback_mim_open |
| `guardcheck` | checks/guardring.py on every GDS that holds csa_in (build/gds/fuku_csa.gds) |
| `signoff-channel` | `views` and `rtl`, then `signoff run signoff/channel.toml`: every bench of step 4 and of the rebalance loop on the schematic at tt, ss and ff, the netlist's rebuilt check, and the faults of tests/faults/ (shaper_third_squares, input_tenth_width, stuck_sample and the sequencer's three) |
| `signoff-extracted` | `views` and `rtl`, then the same run on fuku_channel's extracted layout (`-D layout=build/mag/{cell}.mag`, into build/signoff/extracted); outside CI, for its time |
| `crossings` | the crossings study (signoff/crossings.toml, not in CI): pulse, noise, linearity, supply, hold_droop and veto_tail at nine corners, with the kit's and with temperature-true resistors; writes doc/crossings.md |
| `kitarea` | the kit's own device generators for the same devices, into build/kit |
| `docs` | doc/primitives.md from `kitarea` |
| `devices` | design/model/devices.json: gm/ID, gate capacitance, gamma and 1/f of ten devices (device and L) at tt, ss and ff, from ngspice on the kit's models |
| `model` | the step-1 ENC model: prints it and writes doc/model.md and doc/model-enc-width.png |
| `model-check` | the model's second simulation: .noise ENC of one nfet_01v8_lvt against the model, within 10 % |
| `sizes` | step 2: design/sizes.json and doc/sizing.md, from design/model/devices.json, one ngspice run a corner and every call drawn in Magic |
| `sizes-check` | every part's call drawn in Magic from the committed design/sizes.json; a refused call or a changed area fails |
| `sizes-diff` | `make sizes` into build/sizing/fresh; fails unless it equals the committed design/sizes.json, and doc/sizing.md but for its commit line |
| `rtl` | the sequencer compiled for d_cosim (build/rtl/rebalance_seq.so) and the decks' d_cosim line (build/rtl/rebalance_seq_ports.inc) |
| `rtl-bench` | the self-checking Icarus bench of the sequencer; a failed check exits 1 |
| `cosim` | the d_cosim check: sample's edges in ngspice against Icarus on one stimulus, each within 10 ns |
| `pending` | prints signoff/pending |
| `clean` | removes build/mag, build/gds, build/kit, build/signoff |

`make mc N=300` (fuku-tiles: architecture, section 7) is not in the Makefile yet.

## Folders

From fuku-tiles: architecture, section 1. Generated layout, extraction and waveforms live in
build/ and are never committed.

| folder | part | language | today |
|---|---|---|---|
| fuku/ | the generators, one file each, plus shared drawing code and rules.tcl; ringed.tcl draws a ring in its context | Magic Tcl | used |
| prims/ | catalog.tcl: three sizes of each primitive as fuku:: calls; their benches | Tcl, ngspice | used |
| design/model/ | ENC and optimum-split model (step 1); devices.json, the kit's MOS figures (generated) | Python, numpy, scipy; ngspice | used |
| design/sizing/ | sizing code (step 2); writes design/sizes.json (generated, committed); sizes.tcl, its loader for the Tcl steps | Python; Tcl | used |
| design/netlist/ | fuku_channel and its subcircuits (step 3), from sizes.json: netlist.tcl, wiring.tcl, the committed netlist | Magic Tcl, SPICE | used |
| design/layout/ | the blocks' floorplans and wires (step 5): layout.tcl, csa.tcl | Magic Tcl | fuku_csa |
| benches/ | one ngspice deck a bench; shared .control includes; post scripts | ngspice, Python | used |
| analysis/ | the project's own measurements: INL fit, ENC from noise, hand model, plots | Python | used |
| checks/ | the project's own layout rule scripts: guardring.py, the input guard ring | KLayout Python | used |
| rtl/ | the rebalance sequencer and its Icarus bench | Verilog | used |
| signoff/ | primitives.toml, blocks.toml, channel.toml, crossings.toml, the locked limits, pending | TOML, text | used |
| tests/ | pytest and tcltest; tests/cases, tests/fixtures, tests/faults | | used |
| doc/ | datasheet, primitives table, the step-1 model, the step-2 sizing, the crossings, the review table (design_review.rst) | Markdown, reStructuredText, PNG | used |

## Sign-off

`signoff` is a tool the project needs. It is installed on the machine, not in this repo;
`signoff help` describes it. The project never writes, wraps or tests a check that it makes.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` (exit 0) means that items
remain on signoff/pending, the one list of unmet figures and parts not built yet
(fuku-tiles: architecture, section 8). `SIGNOFF FAIL` exits 1 and fails `make test` and CI.
No release while signoff/pending holds a row.
