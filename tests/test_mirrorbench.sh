#!/usr/bin/env bash
# tests/test_mirrorbench.sh: the mirror ratio bench (prims/benches/mirror.sp) on planted ratios.
#   bash tests/test_mirrorbench.sh          (after `make prims`)
# Runs the bench in ngspice, tt, 27 C, 1.2 V, mismatch off, on the user's mirror as fuku::mirror wrote it
# (build/mag/<cell>.spice, not extracted), and on copies with a finger taken out or added:
#   as drawn                         2 : 50 fingers   ratio_err_pct under 0.01
#   one output finger taken out      2 : 49           2.000 (within 0.02): just past the row's 2 %
#   one output finger added          2 : 51           2.000 (within 0.02): the error's sign is dropped
#   one reference finger taken out   1 : 50           100.0 (within 0.5)
# A missing file or a run that prints no ratio_err_pct fails.
# Closes on `N passed, N failed`; exit 1 on a failure.
set -u
cd "$(dirname "${BASH_SOURCE[0]}")/.."

. tests/lib.sh

. tests/benchdeck.sh
cell=fuku_mirror_pfet_01v8_lvt_w1_l0p5_r1x25_cc_d1
net=build/mag/$cell.spice
bench=prims/benches/mirror.sp
tmp=$(mktemp -d)
trap '[ -n "${KEEP:-}" ] || rm -rf "$tmp"' EXIT

for f in "$net" "$bench"; do
    [ -f "$f" ] || { bad "missing $f (make prims first)"; summary; exit 1; }
done

# err NETLIST: runs the bench on NETLIST; prints ratio_err_pct, or nothing
err() {
    {
        echo "* mirror bench check on $1"
        kit_header 1 0
        echo ".include $1"
        sed -e '/^\.end *$/d' "$bench"
        echo ".end"
    } >"$tmp/run.sp"
    (cd "$tmp" && ngspice -b run.sp 2>&1) | sed -n 's/^ratio_err_pct *= *\([^ ]*\).*/\1/p' | head -n 1
}

# case NAME NETLIST WANT TOL
case_() {
    local v
    v=$(err "$2")
    if ! number "$v"; then
        bad "$1: no ratio_err_pct printed (got '$v')"
    elif near "$v" "$3" "$4"; then
        ok "$1: ratio_err_pct $v (want $3 within $4)"
    else
        bad "$1: ratio_err_pct $v (want $3 within $4)"
    fi
}

n1=$(grep -c '^XD1_' "$net")
n0=$(grep -c '^XD0_' "$net")
if [ "$n0" -ne 2 ] || [ "$n1" -ne 50 ]; then
    bad "$net holds $n0 reference and $n1 output fingers, not 2 and 50"
fi

case_ "as drawn" "$PWD/$net" 0 0.01
grep -v '^XD1_7 ' "$net" >"$tmp/less.spice"
case_ "one output finger out" "$tmp/less.spice" 2.0 0.02
awk '{ print } /^XD1_7 / { sub(/^XD1_7 /, "XD1_extra "); print }' "$net" >"$tmp/more.spice"
case_ "one output finger added" "$tmp/more.spice" 2.0 0.02
grep -v '^XD0_1 ' "$net" >"$tmp/ref.spice"
case_ "one reference finger out" "$tmp/ref.spice" 100.0 0.5

summary
