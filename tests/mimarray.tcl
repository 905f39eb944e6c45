# tests/mimarray.tcl: tcltest of fuku::mimarray, sourced by tests/run.tcl inside Magic.
# Uses the helpers of tests/run.tcl: bad, nextbox, files, slurp.

set mim_ok {-unit_um 4 -count 2}

# --- bad parameters: each stops with `fuku: mimarray: ...` and writes nothing (DR-10)
test mim-bad-1 {a ratio with a zero} -body { bad fuku::mimarray -unit_um 4 -count 4 -ratio 0:4 } -result ok
test mim-bad-2 {a ratio with a zero, second} -body { bad fuku::mimarray -unit_um 4 -count 4 -ratio 4:0 } -result ok
test mim-bad-3 {a ratio 1:} -body { bad fuku::mimarray -unit_um 4 -count 1 -ratio 1: } -result ok
test mim-bad-4 {a ratio of three} -body { bad fuku::mimarray -unit_um 4 -count 6 -ratio 1:2:3 } -result ok
test mim-bad-5 {a ratio of fractions} -body { bad fuku::mimarray -unit_um 4 -count 4 -ratio 1.5:2.5 } -result ok
test mim-bad-6 {a unit that is not a number} -body { bad fuku::mimarray -unit_um ten -count 4 } -result ok
test mim-bad-7 {-count 0} -body { bad fuku::mimarray -unit_um 4 -count 0 } -result ok
test mim-bad-8 {-count not whole} -body { bad fuku::mimarray -unit_um 4 -count 2.5 } -result ok
test mim-bad-9 {a ratio that does not add up to -count: 1:2 in 4 units, 3 shares} -body {
    bad fuku::mimarray -unit_um 4 -count 4 -ratio 1:2
} -result ok
test mim-bad-9b {a ratio whose shares are more than -count: 3:5 in 4 units} -body {
    bad fuku::mimarray -unit_um 4 -count 4 -ratio 3:5
} -result ok
test mim-edge-3 {1:3 in 16 units is 4 and 12 units, as 4:12 is (architecture, section 2)} -body {
    nextbox
    set a [dict get [fuku::mimarray -unit_um 4 -count 16 -ratio 1:3 -centroid] cell]
    nextbox
    list $a [dict get [fuku::mimarray -unit_um 4 -count 16 -ratio 4:12 -centroid] cell]
} -result {fuku_mimarray_u4_n16_r4x12_cc fuku_mimarray_u4_n16_r4x12_cc}
test mim-bad-10 {unit just under the model's 2 um} -body { bad fuku::mimarray -unit_um 1.995 -count 2 } -result ok
test mim-bad-11 {unit just over the model's 30 um} -body { bad fuku::mimarray -unit_um 30.005 -count 2 } -result ok
test mim-bad-12 {a missing value at the end} -body { bad fuku::mimarray -unit_um 4 -count } -result ok
test mim-bad-13 {a missing value in the middle} -body { bad fuku::mimarray -unit_um -count 4 } -result ok
test mim-bad-14 {no -count} -body { bad fuku::mimarray -unit_um 4 } -result ok
test mim-bad-15 {unknown option} -body { bad fuku::mimarray {*}$mim_ok -m 2 } -result ok
test mim-bad-16 {a unit off the 5 nm grid} -body { bad fuku::mimarray -unit_um 4.001 -count 2 } -result ok
test mim-bad-17 {1:3 of four units has no common centroid in one or two rows} -body {
    bad fuku::mimarray -unit_um 4 -count 4 -ratio 1:3 -centroid
} -result ok
test mim-bad-18 {a -name already in the edit cell} -body {
    nextbox
    fuku::mimarray {*}$mim_ok -name cf_taken
    bad fuku::mimarray -unit_um 5 -count 2 -name cf_taken
} -result ok
test mim-bad-19 {a ratio with a sign} -body { bad fuku::mimarray -unit_um 4 -count 4 -ratio -1:5 } -result ok
test mim-bad-20 {a zero written 00, and 08:0} -body {
    list [bad fuku::mimarray -unit_um 4 -count 4 -ratio 00:4] [bad fuku::mimarray -unit_um 4 -count 8 -ratio 08:0]
} -result {ok ok}
test mim-edge-2 {a leading zero is decimal: 02:06 is 2:6, and named so} -body {
    nextbox
    dict get [fuku::mimarray -unit_um 4 -count 8 -ratio 02:06 -centroid] cell
} -result fuku_mimarray_u4_n8_r2x6_cc

# the model's edges themselves are legal
test mim-edge-1 {unit 2 um and 30 um are legal} -body {
    nextbox
    set a [dict get [fuku::mimarray -unit_um 2 -count 1] cell]
    nextbox
    list $a [dict get [fuku::mimarray -unit_um 30 -count 1] cell]
} -result {fuku_mimarray_u2_n1 fuku_mimarray_u30_n1}

# --- determinism and names
test mim-same-1 {the same call twice gives the same bytes} -body {
    set call {-unit_um 8 -count 8 -ratio 2:6 -centroid}
    nextbox
    set a [fuku::mimarray {*}$call]
    set m1 [slurp [dict get $a file]]; set s1 [slurp [dict get $a spice]]
    nextbox
    set b [fuku::mimarray {*}$call]
    set m2 [slurp [dict get $b file]]; set s2 [slurp [dict get $b spice]]
    list [expr {$m1 eq $m2}] [expr {$s1 eq $s2}] [expr {[string length $m1] > 100}] [dict get $a cell]
} -result {1 1 1 fuku_mimarray_u8_n8_r2x6_cc}
test mim-names-1 {different calls, different names} -body {
    set names {}
    foreach c {{-unit_um 4 -count 2} {-unit_um 4 -count 4} {-unit_um 5 -count 2}
               {-unit_um 4 -count 4 -ratio 2:2} {-unit_um 4 -count 4 -ratio 2:2 -centroid}} {
        nextbox
        lappend names [dict get [fuku::mimarray {*}$c] cell]
    }
    llength [lsort -unique $names]
} -result 5

# --- the user's call (fuku-tiles: architecture, section 2; DR-4)
test mim-session-1 {the user's call returns its dict, places cf, keeps the edit cell} -body {
    nextbox
    set r [fuku::mimarray -unit_um 10 -count 4 -centroid -name cf]
    select clear
    list [dict get $r cell] [dict get $r instance] [cellname list self] \
        [lsearch -inline [cellname list instances [dict get $r cell]] cf] \
        [lsort [dict keys $r]] [expr {[dict get $r area_um2] > 400}]
} -result {fuku_mimarray_u10_n4 cf fuku_test_top cf {area_um2 cell file height_um instance spice width_um} 1}
test mim-spice-1 {user's call: four instances of 10 x 10 um, top first, no m=} -body {
    set t [slurp [file join $fuku::outdir fuku_mimarray_u10_n4.spice]]
    list [regexp -all -line {^XC[0-9]+ t b sky130_fd_pr__cap_mim_m3_1 w=10 l=10$} $t] \
         [regexp -all -line {^X} $t] [regexp -all {m=} $t] \
         [regexp -line {^\.subckt fuku_mimarray_u10_n4 t b$} $t]
} -result {4 4 0 1}
test mim-spice-2 {2:6: ports t0 t1 b, 2 and 6 units, 2 dummies tied to b} -body {
    set t [slurp [file join $fuku::outdir fuku_mimarray_u8_n8_r2x6_cc.spice]]
    list [regexp -line {^\.subckt \S+ t0 t1 b$} $t] \
         [regexp -all -line {^XA[0-9]+ t0 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8$} $t] \
         [regexp -all -line {^XB[0-9]+ t1 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8$} $t] \
         [regexp -all -line {^XD[0-9]+ b b sky130_fd_pr__cap_mim_m3_1 w=8 l=8$} $t]
} -result {1 2 6 2}

# --- centroids from the drawn units
# mimunits cell: {net x y ...} of each mimcap device that Magic extracts from the cell as drawn,
# at its lower-left corner in the .ext's units, with the net of its top plate; dummies (top
# plate on b) left out. A cell with no device, or a device line it can't read, is an error.
proc mimunits {cell} {
    set ext [extractext $cell mimext]
    set out {}
    foreach line [split [slurp $ext] \n] {
        if {![string match "device *" $line]} continue
        if {[lindex $line 2] ne "sky130_fd_pr__cap_mim_m3_1"} { error "not a mim: $line" }
        lassign [lrange $line 3 4] x y
        # after the box and the w= l= parameters: the substrate, then the top plate's net
        set i 7
        while {[string match *=* [lindex $line $i]]} { incr i }
        set top [lindex $line [expr {$i + 1}]]
        if {![string is integer -strict $x] || ![string is integer -strict $y] || $top eq ""} {
            error "unread device line: $line"
        }
        if {$top eq "b"} continue
        lappend out $top $x $y
    }
    if {![llength $out]} { error "no mimcap device in $cell" }
    return $out
}

test mim-cc-1 {2:6 -centroid as drawn: t0 and t1 have the same centroid} -body {
    set u [mimunits fuku_mimarray_u8_n8_r2x6_cc]
    set cs [fuku::centroids $u]
    list [expr {[llength $u] / 3}] [lsort [dict keys $cs]] [fuku::samecentroid $cs 0.01]
} -result {8 {t0 t1} 1}
test mim-cc-2 {2:2 -centroid as drawn: same centroid; 2:2 without it: not} -body {
    nextbox
    fuku::mimarray -unit_um 4 -count 4 -ratio 2:2 -centroid
    nextbox
    fuku::mimarray -unit_um 4 -count 4 -ratio 2:2
    set a [fuku::centroids [mimunits fuku_mimarray_u4_n4_r2x2_cc]]
    set b [fuku::centroids [mimunits fuku_mimarray_u4_n4_r2x2]]
    list [fuku::samecentroid $a 0.01] [fuku::samecentroid $b 0.01]
} -result {1 0}
test mim-cc-3 {2:6 without -centroid, as drawn: not the same centroid} -body {
    nextbox
    fuku::mimarray -unit_um 8 -count 8 -ratio 2:6
    fuku::samecentroid [fuku::centroids [mimunits fuku_mimarray_u8_n8_r2x6]] 0.01
} -result 0
test mim-cc-4 {a wrong arrangement, A B B B in a row, fails in both orders} -body {
    set u {t0 0 0 t1 10 0 t1 20 0 t1 30 0}
    set v {t1 10 0 t1 20 0 t1 30 0 t0 0 0}
    list [fuku::samecentroid [fuku::centroids $u]] [fuku::samecentroid [fuku::centroids $v]]
} -result {0 0}
test mim-cc-5 {B A A B passes; moved in y alone, it fails} -body {
    set u {t1 0 0 t0 10 0 t0 20 0 t1 30 0}
    set v {t1 0 0 t0 10 0 t0 20 4 t1 30 0}
    list [fuku::samecentroid [fuku::centroids $u]] [fuku::samecentroid [fuku::centroids $v]]
} -result {1 0}
test mim-cc-6 {tolerance: 0.9 apart passes at 1, 1.1 apart fails} -body {
    list [fuku::samecentroid {a {0 0} b {0.9 0}} 1.0] [fuku::samecentroid {a {0 0} b {1.1 0}} 1.0] \
         [fuku::samecentroid {a {0 0} b {0 -1.1}} 1.0]
} -result {1 0 0}
test mim-cc-7 {garbled input fails: odd words, a non-number, nothing, one capacitor} -body {
    list [catch {fuku::centroids {t0 0 0 t1 1}}] \
         [catch {fuku::centroids {t0 0 zero}}] \
         [catch {fuku::centroids {}}] \
         [catch {fuku::samecentroid [fuku::centroids {t 0 0 t 1 1}]}]
} -result {1 1 1 1}
test mim-cc-8 {the plan of every two-capacitor -centroid call is common-centroid, or stops} -body {
    set bad {}
    set stopped 0
    foreach {a b} {1 1 1 2 2 2 1 3 2 6 4 4 3 5 4 12 6 10 5 7 3 3 8 8 1 9} {
        if {[catch {fuku::mim::plan mimarray [list t0 $a t1 $b] 1} plan]} {
            incr stopped
            continue
        }
        if {![fuku::samecentroid [fuku::centroids [fuku::mim::units $plan 4000]]]} {
            lappend bad $a:$b
        }
    }
    list $bad $stopped
} -result {{} 6}
