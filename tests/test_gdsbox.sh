#!/usr/bin/env bash
# tests/test_gdsbox.sh: short tests of prims/gdsbox.py, and its boxes beside the areas fuku's procs return.
#   bash tests/test_gdsbox.sh
# Makes small GDS files in a temporary folder (tests/cases/gdsbox_make.py) and checks the box of each,
# and that a file with no single top cell, an empty cell, a missing file or garbage fails.
# Then the second measurement: for each catalog cell, w x h of gdsbox on the cell's GDS
# (build/signoff/primitives/cells/<cell>/layout.gds) must be within 0.5 % of the area_um2 that
# fuku::mos or fuku::pair returned (build/mag/catalog.done).
# A missing list or GDS fails; it does not skip. Closes on `N passed, N failed`; exit 1 on a failure.
set -u
cd "$(dirname "${BASH_SOURCE[0]}")/.."

. tests/lib.sh

tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

# gdsbox FILE...: runs prims/gdsbox.py; stdout in $tmp/out, stderr in $tmp/err; returns its exit code.
gdsbox() {
    klayout -zz -r prims/gdsbox.py -rd files="$*" >"$tmp/out" 2>"$tmp/err"
}

# box NAME FILE W H: gdsbox on FILE prints exactly `FILE W H` and exits 0.
box() {
    local name=$1 f=$2 want="$2 $3 $4" rc=0
    gdsbox "$f" || rc=$?
    if [ "$rc" -eq 0 ] && [ "$(cat "$tmp/out")" = "$want" ]; then
        ok "$name: $want"
    else
        bad "$name: exit $rc, printed '$(cat "$tmp/out")', want '$want'; $(head -c 300 "$tmp/err")"
    fi
}

# refused NAME FILE PATTERN: gdsbox on FILE exits non-zero, prints no box, and says PATTERN on stderr.
refused() {
    local name=$1 f=$2 pattern=$3 rc=0
    gdsbox "$f" || rc=$?
    if [ "$rc" -ne 0 ] && [ ! -s "$tmp/out" ] && grep -q -- "$pattern" "$tmp/err"; then
        ok "$name: exit $rc, $(head -n 1 "$tmp/err")"
    else
        bad "$name: exit $rc, printed '$(cat "$tmp/out")', stderr '$(head -c 300 "$tmp/err")', want a failure saying '$pattern'"
    fi
}

# --- small files made here ---
g=$tmp/gds
mkdir -p "$g"
if ! klayout -zz -r tests/cases/gdsbox_make.py -rd out="$g" >"$tmp/make.log" 2>&1; then
    echo "tests/cases/gdsbox_make.py failed: $(head -c 500 "$tmp/make.log")"
fi
printf 'GDS? no: \000\001\002\377 garbage bytes\n' >"$g/garbage.gds"
: >"$g/zero.gds"

box known-box "$g/box.gds" 4.000 3.000
box known-box-dbu5 "$g/box_dbu5.gds" 4.000 3.000
box child-counted "$g/hier.gds" 6.000 3.000
refused two-top-cells "$g/two.gds" "2 top cells"
refused no-cell "$g/nocell.gds" "0 top cells"
refused empty-cell "$g/empty.gds" "empty"
refused missing-file "$g/absent.gds" "absent.gds"
refused garbage-bytes "$g/garbage.gds" "garbage.gds"
refused zero-bytes "$g/zero.gds" "zero.gds"

# a bad file after a good one still fails the run
rc=0
gdsbox "$g/box.gds" "$g/empty.gds" || rc=$?
if [ "$rc" -ne 0 ]; then ok "good-then-empty: exit $rc"; else bad "good-then-empty: exit 0"; fi

# --- the compare used below: |w*h - figure| <= 0.5 % of the figure ---
within() { awk -v w="$1" -v h="$2" -v a="$3" 'BEGIN { d = w * h - a; if (d < 0) d = -d; exit !(d <= 0.005 * a) }'; }
# 4 x 3 = 12: 12.05 and 11.95 are inside 0.5 %, 12.07 and 11.93 just past
for c in "12.05 0" "11.95 0" "12.07 1" "11.93 1"; do
    set -- $c
    rc=0
    within 4 3 "$1" || rc=1
    if [ "$rc" -eq "$2" ]; then ok "compare-0.5%: 4 x 3 against $1"; else bad "compare-0.5%: 4 x 3 against $1 gave $rc, want $2"; fi
done

# --- second measurement: gdsbox on each catalog cell's GDS against the dict's area_um2 ---
# build/mag/catalog.done (make prims) holds the area that fuku::mos and fuku::pair returned,
# from Magic's grown output layers (fuku::footprint); the GDS is the one signoff wrote of the
# same cell (make signoff-prims). Two measurements of one box, by two tools.
done_file=build/mag/catalog.done
need="\`make prims signoff-prims\` must run first"
if [ ! -s "$done_file" ]; then
    bad "dict area: $done_file is missing or empty; $need"
else
    files=()
    while read -r _ _ cell area _; do
        f=build/signoff/primitives/cells/$cell/layout.gds
        if [ -f "$f" ]; then files+=("$f"); else bad "dict area $cell: $f is missing; $need"; fi
    done <"$done_file"
    rc=0
    [ "${#files[@]}" -gt 0 ] && { gdsbox "${files[@]}" || rc=$?; }
    if [ "$rc" -ne 0 ]; then
        bad "dict area: gdsbox exit $rc: $(head -c 300 "$tmp/err")"
    else
        while read -r _ _ cell area _; do
            f=build/signoff/primitives/cells/$cell/layout.gds
            [ -f "$f" ] || continue
            w=
            read -r _ w h < <(grep -F -- "$f " "$tmp/out")
            if [ -z "${w:-}" ]; then
                bad "dict area $cell: gdsbox printed no box for $f"
                continue
            fi
            a=$(awk -v w="$w" -v h="$h" 'BEGIN { printf "%.4f", w * h }')
            if within "$w" "$h" "$area"; then
                ok "dict area $cell: gdsbox $w x $h = $a um2, dict $area um2"
            else
                bad "dict area $cell: gdsbox $w x $h = $a um2, dict $area um2: more than 0.5 % apart"
            fi
        done <"$done_file"
    fi
fi

summary
