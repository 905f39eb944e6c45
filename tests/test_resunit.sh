#!/usr/bin/env bash
# tests/test_resunit.sh: the resarray bench (prims/benches/resarray.sp) against a hand calculation
# of one unit.
#   bash tests/test_resunit.sh          (after the user's resarray cell is in build/mag)
# Runs the bench in ngspice on fuku::resarray -dev res_xhigh_po -w 0.69 -units 8 -ratio 1:30
# -dummies 1 as fuku wrote it (build/mag/<cell>.spice, not extracted), tt, 27 C, one thread, and
# compares r_a_kohm (A: one unit, w 0.69 um, l 5.52 um) with
#   R = rs * (l - dl) / (w - dw) + 2 * term / (w - dw + wh)
# the body from the sheet resistance and each head's end resistance, with the kit's numbers:
# rs of res_xhigh_po from combined/continuous/parameters_res_nom.spice (2000 Ohm/sq), and
# dl, dw, term and wh from its subcircuit in combined/continuous/models_resistors.spice
# (leff = l - 0.0592, weff = w - 0.056, rhead0 = 188.2 / (weff + 1.41) at w = 0.69 um):
# 2000 x 5.4608 / 0.634 + 2 x 188.2 / 2.044 = 17226.5 + 184.2 = 17410.7 Ohm.
# (rs x squares alone, 2000 x 8, is 16 kOhm: the kit's effective width is 8 % narrower.)
# r_a_kohm over the hand figure, and r_b_kohm over 30 times it, must each lie within 0.98 to
# 1.02: a factor of 2 fails, and so does B one unit short or long (1/30 = 3.3 %).
# A missing file, a number not found, a run that prints no figure or an unparsed number fails.
# Closes on `N passed, N failed`; exit 1 on a failure.
set -u
cd "$(dirname "${BASH_SOURCE[0]}")/.."

. tests/lib.sh

. tests/benchdeck.sh
C=$KIT_COMBINED
cell=fuku_resarray_res_xhigh_po_w0p69_u8_r1x30_d1
net=build/mag/$cell.spice
bench=prims/benches/resarray.sp
nom=$C/continuous/parameters_res_nom.spice
mod=$C/continuous/models_resistors.spice
wrap=$C/rescap/sky130_fd_pr__model__res.model.spice
w=0.69
l=5.52
nb=30
lo=0.98
hi=1.02
tmp=$(mktemp -d)
trap '[ -n "${KEEP:-}" ] || rm -rf "$tmp"' EXIT

# rs FILE: the nominal sheet resistance in `.param sw_sky130_fd_pr__res_xhigh_po_rs = {N+corner_factor*...`
rs() { sed -n 's/^\.param sw_sky130_fd_pr__res_xhigh_po_rs *= *{\([0-9.]*\)+corner_factor\*.*/\1/p' "$1" | head -n 1; }
# xhigh FILE: the lines of the subcircuit sky130_fd_pr__res_xhigh_po in FILE
xhigh() { sed -n '/^\.subckt *sky130_fd_pr__res_xhigh_po /,/^\.ends/p' "$1"; }
# dl, dw: leff = {l-DL}, weff = {w-DW...}; term, wh: rhead0 = {TERM/(weff...+WH)}
dl() { sed -n 's/.*leff *= *{l-\([0-9.]*\)}.*/\1/p' | head -n 1; }
dw() { sed -n 's/.*weff *= *{w-\([0-9.]*\)[+}].*/\1/p' | head -n 1; }
term() { sed -n 's/.*rhead0 *= *{\([0-9.]*\)\/(weff.*+\([0-9.]*\))}.*/\1/p' | head -n 1; }
wh() { sed -n 's/.*rhead0 *= *{\([0-9.]*\)\/(weff.*+\([0-9.]*\))}.*/\2/p' | head -n 1; }
# ratio A B: A / B
ratio() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.5f", a / b }'; }

# --- the compares and readers themselves: just inside and just past the window, garbled input
inside 0.98 $lo $hi && ok "inside: low edge 0.98" || bad "inside: low edge 0.98"
inside 1.02 $lo $hi && ok "inside: high edge 1.02" || bad "inside: high edge 1.02"
inside 0.979 $lo $hi && bad "inside: 0.979 passed" || ok "inside: 0.979 is out"
inside 1.021 $lo $hi && bad "inside: 1.021 passed" || ok "inside: 1.021 is out"
number 1.7410e+01 && ok "number: 1.7410e+01" || bad "number: 1.7410e+01"
number "1.74e+01k" && bad "number: 1.74e+01k" || ok "number: 1.74e+01k is not a number"
printf '.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0} + x\n' >"$tmp/rs.spice"
[ "$(rs "$tmp/rs.spice")" = "2000.0" ] && ok "rs: 2000.0 read" || bad "rs: 2000.0 read"
printf '.param sw_sky130_fd_pr__res_xhigh_po_rs = 2000.0\n' >"$tmp/rs2.spice"
number "$(rs "$tmp/rs2.spice")" && bad "rs: a line of another form gave a number" || ok "rs: a line of another form gives none"
printf '.param  leff = {l-0.0592}\n+ weff = {w-0.056+2*sw_polycd}\n+ rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}\n' >"$tmp/m.spice"
[ "$(dl <"$tmp/m.spice") $(dw <"$tmp/m.spice") $(term <"$tmp/m.spice") $(wh <"$tmp/m.spice")" = "0.0592 0.056 188.2 1.41" ] \
    && ok "model: dl dw term wh read" || bad "model: dl dw term wh read"
printf '+ rhead0 = {188.2*weff}\n' >"$tmp/m2.spice"
number "$(term <"$tmp/m2.spice")" && bad "model: a garbled rhead0 gave a term" || ok "model: a garbled rhead0 gives none"

for f in "$net" "$bench" "$nom" "$mod" "$wrap" "$C/continuous/models_capacitors.spice"; do
    [ -f "$f" ] || { bad "missing $f (draw the user's resarray cell into build/mag first)"; finish; }
done

# --- hand figure from the kit's numbers
r=$(rs "$nom")
xhigh "$mod" >"$tmp/xhigh.spice"
d_l=$(dl <"$tmp/xhigh.spice")
d_w=$(dw <"$tmp/xhigh.spice")
t=$(term <"$tmp/xhigh.spice")
h=$(wh <"$tmp/xhigh.spice")
for v in "rs=$r" "dl=$d_l" "dw=$d_w" "term=$t" "wh=$h"; do
    number "${v#*=}" || { bad "${v%%=*} not found in the kit's model files (read '${v#*=}')"; finish; }
done
hand=$(awk -v rs="$r" -v l=$l -v w=$w -v dl="$d_l" -v dw="$d_w" -v t="$t" -v h="$h" \
    'BEGIN { we = w - dw; printf "%.4f", (rs * (l - dl) / we + 2 * t / (we + h)) / 1000 }')
echo "hand: $r x ($l - $d_l) / ($w - $d_w) + 2 x $t / ($w - $d_w + $h) = $hand kOhm"

# a factor of 2 either way is caught by the window
inside "$(ratio "$(awk -v h="$hand" 'BEGIN { print 2 * h }')" "$hand")" $lo $hi \
    && bad "window: twice the hand figure passed" || ok "window: twice the hand figure is out"
inside "$(ratio "$(awk -v h="$hand" 'BEGIN { print h / 2 }')" "$hand")" $lo $hi \
    && bad "window: half the hand figure passed" || ok "window: half the hand figure is out"
inside "$(ratio 29 $nb)" $lo $hi && bad "window: 29 units of 30 passed" || ok "window: 29 units of 30 is out"

# --- the bench with the kit's tt models and the cell
{
    echo "* resarray bench check, tt"
    kit_header 1 0
    echo ".include $mod"
    echo ".include $wrap"
    echo ".include $PWD/$net"
    sed -e '/^\.end *$/d' "$bench"
    echo ".end"
} >"$tmp/run.sp"
grep -q "^Xdut a0 a1 b0 b1 0 $cell\$" "$bench" || bad "$bench: no line 'Xdut a0 a1 b0 b1 0 $cell'"
(cd "$tmp" && ngspice -b run.sp >run.log 2>&1)
ra=$(sed -n 's/^r_a_kohm *= *\([^ ]*\).*/\1/p' "$tmp/run.log" | head -n 1)
rb=$(sed -n 's/^r_b_kohm *= *\([^ ]*\).*/\1/p' "$tmp/run.log" | head -n 1)
if ! number "$ra" || ! number "$rb"; then
    bad "bench: no r_a_kohm or r_b_kohm printed (got '$ra' '$rb')"
    finish
fi
q=$(ratio "$ra" "$hand")
if inside "$q" $lo $hi; then
    ok "bench r_a_kohm $ra, hand $hand kOhm, ratio $q (window $lo to $hi)"
else
    bad "bench r_a_kohm $ra, hand $hand kOhm, ratio $q (window $lo to $hi)"
fi
q=$(ratio "$rb" "$(awk -v h="$hand" -v n=$nb 'BEGIN { print n * h }')")
if inside "$q" $lo $hi; then
    ok "bench r_b_kohm $rb, $nb x hand, ratio $q (window $lo to $hi)"
else
    bad "bench r_b_kohm $rb, $nb x hand, ratio $q (window $lo to $hi)"
fi
finish
