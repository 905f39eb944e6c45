#!/usr/bin/env bash
# tests/test_mimcap.sh: the mimarray bench (prims/benches/mimarray.sp) against a hand calculation.
#   bash tests/test_mimcap.sh          (after the user's mimarray cell is in build/mag)
# Runs the bench in ngspice on fuku::mimarray -unit_um 10 -count 4 -centroid as fuku wrote it
# (build/mag/<cell>.spice, not extracted), tt, 27 C, one thread, and compares c_ff with
#   C = count * (camimc * w * l + cpmimc * 2 * (w + l))
# with camimc (area) and cpmimc (perimeter) of cap_mim_m3_1 read from the kit's
# combined/rescap/res_typical__cap_typical__lin.spice (2.00 fF/um2, 0.19 fF/um):
# 4 * (200 + 7.6) = 830.4 fF. c_ff over the hand figure must lie within 0.9 to 1.1: a factor of 2
# fails. (The continuous model that ngspice runs is ca * (w + dw) * (l + dw), ca 2 fF/um2,
# dw 0.15 um: 824.18 fF; the 0.75 % between them is the perimeter term's form.)
# A missing file, a parameter not found, a run that prints no c_ff or an unparsed number fails.
# Closes on `N passed, N failed`; exit 1 on a failure.
set -u
cd "$(dirname "${BASH_SOURCE[0]}")/.."

. tests/lib.sh

. tests/benchdeck.sh
C=$KIT_COMBINED
cell=fuku_mimarray_u10_n4
net=build/mag/$cell.spice
bench=prims/benches/mimarray.sp
lin=$C/rescap/res_typical__cap_typical__lin.spice
count=4
w=10
l=10
lo=0.9
hi=1.1
tmp=$(mktemp -d)
trap '[ -n "${KEEP:-}" ] || rm -rf "$tmp"' EXIT

# param FILE NAME: the value of `+ NAME = value` or `NAME= value` in FILE, or nothing
param() { sed -n "s/^[+ ]*$2 *= *\([-+0-9.eE]*\).*/\1/p" "$1" | head -n 1; }
# ratio A B: A / B
ratio() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f", a / b }'; }

# --- the compares themselves, just inside and just past the window
inside 0.9 $lo $hi && ok "inside: low edge 0.9" || bad "inside: low edge 0.9"
inside 1.1 $lo $hi && ok "inside: high edge 1.1" || bad "inside: high edge 1.1"
inside 0.899 $lo $hi && bad "inside: 0.899 passed" || ok "inside: 0.899 is out"
inside 1.101 $lo $hi && bad "inside: 1.101 passed" || ok "inside: 1.101 is out"
number 8.2418e+02 && ok "number: 8.2418e+02" || bad "number: 8.2418e+02"
number "8.2418e+02x" && bad "number: 8.2418e+02x" || ok "number: 8.2418e+02x is not a number"
number "" && bad "number: empty" || ok "number: empty is not a number"
printf '+ camimc=  2.00e-15  ; Units\n+ cpmimc = 0.19e-15 ; Units\n' >"$tmp/p.spice"
[ "$(param "$tmp/p.spice" camimc)" = "2.00e-15" ] && ok "param: camimc read" || bad "param: camimc read"
[ "$(param "$tmp/p.spice" cpmimc)" = "0.19e-15" ] && ok "param: cpmimc read" || bad "param: cpmimc read"
number "$(param "$tmp/p.spice" camimcx)" && bad "param: a missing name gave a number" || ok "param: a missing name gives none"

for f in "$net" "$bench" "$lin" "$C/continuous/models_capacitors.spice"; do
    [ -f "$f" ] || { bad "missing $f (draw the user's mimarray cell into build/mag first)"; finish; }
done

# --- hand figure from the kit's numbers
ca=$(param "$lin" camimc)
cp=$(param "$lin" cpmimc)
if ! number "$ca" || ! number "$cp"; then
    bad "camimc or cpmimc not found in $lin (read '$ca' '$cp')"
    finish
fi
hand=$(awk -v n=$count -v w=$w -v l=$l -v a="$ca" -v p="$cp" \
    'BEGIN { printf "%.2f", n * (a * w * l + p * 2 * (w + l)) * 1e15 }')
echo "hand: $count x ($ca F/um2 x $w x $l um2 + $cp F/um x 2 x ($w + $l) um) = $hand fF"

# a factor of 2 either way is caught by the window
inside "$(ratio "$(awk -v h="$hand" 'BEGIN { print 2 * h }')" "$hand")" $lo $hi \
    && bad "window: twice the hand figure passed" || ok "window: twice the hand figure is out"
inside "$(ratio "$(awk -v h="$hand" 'BEGIN { print h / 2 }')" "$hand")" $lo $hi \
    && bad "window: half the hand figure passed" || ok "window: half the hand figure is out"

# --- the bench with the kit's tt models and the cell
{
    echo "* mimarray bench check, tt"
    kit_header 1 0
    echo ".include $PWD/$net"
    sed -e '/^\.end *$/d' "$bench"
    echo ".end"
} >"$tmp/run.sp"
grep -q "^Xdut t b $cell\$" "$bench" || bad "$bench: no line 'Xdut t b $cell'"
c=$( (cd "$tmp" && ngspice -b run.sp 2>&1) | sed -n 's/^c_ff *= *\([^ ]*\).*/\1/p' | head -n 1)
if ! number "$c"; then
    bad "bench: no c_ff printed (got '$c')"
    finish
fi
q=$(ratio "$c" "$hand")
if inside "$q" $lo $hi; then
    ok "bench c_ff $c fF, hand $hand fF, ratio $q (window $lo to $hi)"
else
    bad "bench c_ff $c fF, hand $hand fF, ratio $q (window $lo to $hi)"
fi
finish
