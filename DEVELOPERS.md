# fuku-tiles: for developers

The working rules of the project, for everyone who writes in this repository and for every
helper's brief.

## The mission
A Magic Tcl library of area-lean sky130A layout primitives (fuku::pair, mirror, resarray, mimarray,
guardring, mos), and fuku_channel, a detector read-out channel built only from them: a
charge-sensitive preamplifier with a CR-RC shaper, bias network, output follower and a gated
baseline rebalance, at 1.2 V, for a 10 pF detector at 50 ns peaking. The plan is "fuku-tiles:
architecture"; its design review is "fuku-tiles: design review of the architecture"; the two
reference papers sit beside them in the shared folder. The specification is locked in the shared
lock folder: keep equal copies (`rsync -rl --exclude pending ../shared/lock/ .`). Where an issue is
silent, build what a circuit designer would expect.

## The field
Grow by more blocks, benches, corners, sizes and views, not by machinery. Draw your own circuits:
no kit macro is copied, only processes under PDK_ROOT are used, and no ideal element stays in a
signed-off block. Write as the field does: SPICE or xschem, ngspice control scripts, Magic Tcl or
KLayout Python, Makefiles; Python only for analysis (numpy, scipy, spicelib). Commit sources, small
views, datasheets and short reports; never GDS, waveforms or extraction output. A limit never
changes; waive no rule; build no server. Everything is in English.

## Sign-off
The machine's `signoff` command is the project's sign-off (`signoff help`). Never write, wrap,
copy, audit or test checks that it makes. Only a last line of SIGNOFF PASS is signed off. Where the
command itself is wrong or can't serve the design, the item stays open in a pending row whose reason
starts with 'tool:', the smallest own check stands in, and work goes on; the command is never edited
or worked round by weakening the design. CI never names the shared folder: `signoff run` compares
the lock.

## The open list
A figure not yet met stays in signoff/pending, the one list that CI prints; nothing else may be
skipped, and no release is cut while it holds a row. It also holds every row, cell and fault of the
specification not built yet, under the project's own keys (`fuku:prims:mirror  not built`); it is
empty only when all are. A row that analysis and three recorded attempts show out of reach stays
printed as unmet with its best figure. No gate and no limit is eased. A check skipped, waived or
unmet is written down plainly, with its reason.

## How work gets done
- One issue at a time; done once .ci/run is green on a clean clone of main. A closing note says what
  was run, what was measured, what is still open.
- .ci/run installs all it uses (apt packages, a venv from pinned requirements), passes with an
  empty HOME, and calls the README's test command. On a fresh machine `make channel` and
  `make test` do all the set-up.
- One run folder a worker, one thread a ngspice run, fixed seeds, limits by count, never by
  seconds. Commit every fixture (.gitignore hides .spef, .def, .log). Test inputs we write go in
  tests/cases/, files from elsewhere in tests/fixtures/.
- Ask a registry only for packages that the project imports, never for another project's source or
  test data. What was refused is not asked for again by another name, route or site.
- Don't compile with -march=native. Name no process or kit that isn't on this machine, tests
  included: a test of a wrong kit name uses the made-up name nokit.

## Checks and tests we write
- A check or measurement we write (INL fit, ENC from noise, peak finder, hand model, guard-ring
  rule) is product code with short tests: a case just past each limit, unequal values in both orders
  wherever it picks a worst, least or greatest, and a missing or garbled input, which must fail.
- Each kind of reported figure that signoff does not re-simulate is compared, at one point, with a
  hand calculation or a second simulation, tightly enough to catch a factor of 2 or a swapped edge
  or sense.
- A check that can't run fails: a missing tool, file or report section, an unparsed line, a crash,
  a time-out is never a pass, a zero or a silent skip.
- A new gate or planted case comes with the part it guards, not before. Nothing that gates CI is
  chosen by a commit's hash or count. A random draw is a score, not a gate.
- A planted bug is a patch in tests/faults/ that the test applies to a copy, never a switch in the
  product. Its first lines say it is a deliberate test bug. A design is never made weaker so that a
  fault gets caught.
- A test case that fails stays in, as a listed miss that doesn't fail CI, never swapped for one
  that passes; no 100% bar on self-made cases.

## Words
- Reports, comments and docs say what was run or read and what wasn't.
- A figure in the docs names the run that made it (command, corner, commit).
- Generated files are committed with their generator and say so in their first line.
- A limit is the specification's. Cite a document by title and section, never by file name or
  number.

## Style
Short sentences. A command, a number with its unit, or a row. Tcl procs in `fuku::` take
`-option value` pairs like Magic's own commands. Decks are plain ngspice with a title line, a
`.control` block, and figures printed as `name = number`. Makefile targets are the entry points.
Documents are cited by title and section, never by file name.
