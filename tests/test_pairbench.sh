#!/usr/bin/env bash
# tests/test_pairbench.sh: the pair offset bench (prims/benches/pair.sp) against a planted offset
# and against a hand estimate from the kit's mismatch model.
#   bash tests/test_pairbench.sh          (after `make prims`)
# Runs the bench in ngspice on the user's pair as fuku::pair wrote it (build/mag/<cell>.spice,
# not extracted), tt, 27 C, 1.2 V, one thread a run:
#  1. loop sense and gain: a source in series with gate B of +1 mV, -1 mV and +10 mV moves
#     vos_mv by -1, +1 and -10 mV from the same sample with 0 V (within 2 %).
#  2. sigma of vos_mv over seeds 1..60 against the hand estimate
#     sigma = sqrt(2) * sw_mm_vth0 / sqrt(W * L * nf), sw_mm_vth0 of nfet_01v8_lvt from the kit's
#     models_global.spice (5.456 mV um per device), W = 2 um, L = 0.5 um, nf = 16 a side:
#     1.929 mV. It must lie within 0.75x to 1.33x of the estimate: a factor of 2 fails.
# A missing file, a run that prints no vos_mv, or an unparsed number fails.
# Closes on `N passed, N failed`; exit 1 on a failure.
set -u
cd "$(dirname "${BASH_SOURCE[0]}")/.."

. tests/lib.sh

. tests/benchdeck.sh
C=$KIT_COMBINED
cell=fuku_pair_nfet_01v8_lvt_w2_l0p5_nf16_abba_d2
net=build/mag/$cell.spice
bench=prims/benches/pair.sp
tmp=$(mktemp -d)
trap '[ -n "${KEEP:-}" ] || rm -rf "$tmp"' EXIT

# --- the compares themselves, each just inside and just past its limit ---
near -0.99 -1 0.02 && ok "near: -0.99 within 0.02 of -1" || bad "near: -0.99 within 0.02 of -1"
near -0.97 -1 0.02 && bad "near: -0.97 within 0.02 of -1" || ok "near: -0.97 not within 0.02 of -1"
near -1.03 -1 0.02 && bad "near: -1.03 within 0.02 of -1" || ok "near: -1.03 not within 0.02 of -1"
inside 1.446 1.446 2.566 && ok "inside: low edge" || bad "inside: low edge"
inside 1.445 1.446 2.566 && bad "inside: just under" || ok "inside: just under fails"
inside 2.567 1.446 2.566 && bad "inside: just over" || ok "inside: just over fails"
number 1.5e-3 && ok "number: 1.5e-3" || bad "number: 1.5e-3"
number "1.5e-3x" && bad "number: 1.5e-3x" || ok "number: 1.5e-3x is not a number"
number "" && bad "number: empty" || ok "number: empty is not a number"

for f in "$net" "$bench" "$C/continuous/models_global.spice"; do
    [ -f "$f" ] || { bad "missing $f (make prims first)"; summary; exit 1; }
done

# hand estimate from the kit's number
mm=$(sed -n 's/^+ *sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt *= *\([0-9.eE+-]*\).*/\1/p' "$C/continuous/models_global.spice")
if ! number "$mm"; then
    bad "sw_mm_vth0 of nfet_01v8_lvt not found in models_global.spice (read '$mm')"
    summary
    exit 1
fi
hand=$(awk -v m="$mm" 'BEGIN { printf "%.4f", sqrt(2) * m * 1000 / sqrt(2 * 0.5 * 16) }')

# deck SEED VOFF: the bench with the kit's tt models, the cell, a seed and a series source at gate B
deck() {
    {
        echo "* pair bench check, seed $1, $2 in series with gate B"
        kit_header "$1"
        echo ".include $PWD/$net"
        sed -e 's/^Xdut da db ga gb s 0 /Xdut da db ga gbx s 0 /' -e '/^\.end *$/d' "$bench"
        echo "Voff gbx gb $2"
        echo ".end"
    } >"$tmp/run.sp"
}
# vos SEED VOFF: prints vos_mv, or nothing
vos() {
    deck "$1" "$2"
    (cd "$tmp" && ngspice -b run.sp 2>&1) | sed -n 's/^vos_mv *= *\([^ ]*\).*/\1/p' | head -n 1
}

grep -q '^Xdut da db ga gb s 0 ' "$bench" || bad "$bench: no line 'Xdut da db ga gb s 0 ...' to plant the source in"

# 1. sense and gain
v0=$(vos 1 0)
if ! number "$v0"; then
    bad "seed 1, 0 V: no vos_mv printed (got '$v0')"
else
    for c in "1m -1" "-1m 1" "10m -10"; do
        set -- $c
        v=$(vos 1 "$1")
        if ! number "$v"; then
            bad "seed 1, $1: no vos_mv printed (got '$v')"
            continue
        fi
        d=$(awk -v a="$v" -v b="$v0" 'BEGIN { printf "%.4f", a - b }')
        tol=$(awk -v s="$2" 'BEGIN { s = s < 0 ? -s : s; print 0.02 * s }')
        if near "$d" "$2" "$tol"; then
            ok "planted $1 at gate B: vos_mv moves $d mV (want $2)"
        else
            bad "planted $1 at gate B: vos_mv moves $d mV (want $2)"
        fi
    done
fi

# 2. sigma over seeds 1..60 against the hand estimate
: >"$tmp/vos"
for s in $(seq 1 60); do
    v=$(vos "$s" 0)
    if number "$v"; then echo "$v" >>"$tmp/vos"; else bad "seed $s: no vos_mv printed (got '$v')"; fi
done
n=$(wc -l <"$tmp/vos")
if [ "$n" -eq 60 ]; then
    sig=$(awk '{ s += $1; q += $1 * $1; n++ } END { m = s / n; printf "%.4f", sqrt((q - n * m * m) / (n - 1)) }' "$tmp/vos")
    lo=$(awk -v h="$hand" 'BEGIN { printf "%.4f", 0.75 * h }')
    hi=$(awk -v h="$hand" 'BEGIN { printf "%.4f", 1.33 * h }')
    if inside "$sig" "$lo" "$hi"; then
        ok "sigma over 60 seeds $sig mV, hand estimate $hand mV (window $lo to $hi mV)"
    else
        bad "sigma over 60 seeds $sig mV, hand estimate $hand mV (window $lo to $hi mV)"
    fi
else
    bad "sigma: $n of 60 runs printed vos_mv"
fi

summary
