# tests/mirror.tcl: tcltest of fuku::mirror, sourced by tests/run.tcl inside Magic
# (helpers bad, nextbox, slurp, files from there).

set mirror_ok {-dev nfet_01v8_lvt -l 0.35 -ratio 1:2}

# --- bad parameters: each stops with `fuku: mirror: ...` and writes nothing (DR-10)
test mirror-bad-1 {a ratio with a zero} -body { bad fuku::mirror -dev nfet_01v8_lvt -l 0.35 -ratio 1:0 } -result ok
test mirror-bad-2 {a ratio `1:`} -body { bad fuku::mirror -dev nfet_01v8_lvt -l 0.35 -ratio 1: } -result ok
test mirror-bad-3 {unknown device nokit_fet} -body { bad fuku::mirror -dev nokit_fet -l 0.5 -ratio 1:2 } -result ok
test mirror-bad-4 {a ratio with no output} -body { bad fuku::mirror -dev nfet_01v8_lvt -l 0.35 -ratio 4 } -result ok
test mirror-bad-5 {three outputs} -body { bad fuku::mirror -dev nfet_01v8_lvt -l 0.35 -ratio 1:2:3:4 } -result ok
test mirror-bad-6 {a ratio part that is not a number} -body { bad fuku::mirror -dev nfet_01v8_lvt -l 0.35 -ratio 1:x } -result ok
test mirror-bad-7 {a fractional ratio part} -body { bad fuku::mirror -dev nfet_01v8_lvt -l 0.35 -ratio 1:2.5 } -result ok
test mirror-bad-8 {L just under 0.35 um} -body { bad fuku::mirror -dev pfet_01v8_lvt -l 0.345 -ratio 1:2 } -result ok
test mirror-bad-9 {W just under 0.42 um} -body { bad fuku::mirror {*}$mirror_ok -w 0.415 } -result ok
test mirror-bad-10 {an unknown gate mode} -body { bad fuku::mirror {*}$mirror_ok -gate shared } -result ok
test mirror-bad-11 {negative dummies} -body { bad fuku::mirror {*}$mirror_ok -dummies -1 } -result ok
test mirror-bad-12 {a missing value} -body { bad fuku::mirror -dev nfet_01v8_lvt -l 0.35 -ratio } -result ok
test mirror-bad-13 {no -ratio} -body { bad fuku::mirror -dev nfet_01v8_lvt -l 0.35 } -result ok
test mirror-bad-14 {a value after the flag -centroid} -body { bad fuku::mirror {*}$mirror_ok -centroid 1 } -result ok
test mirror-bad-16 {nfet_03v3_nvt L just over 0.908 um} -body {
    bad fuku::mirror -dev nfet_03v3_nvt -l 0.91 -ratio 1:2
} -result ok

# --- determinism and names
test mirror-same-1 {the same centroid call twice gives the same bytes} -body {
    nextbox
    set a [fuku::mirror -dev pfet_01v8_lvt -l 0.5 -ratio 1:3 -centroid]
    set m1 [slurp [dict get $a file]]; set s1 [slurp [dict get $a spice]]
    nextbox
    set b [fuku::mirror -dev pfet_01v8_lvt -l 0.5 -ratio 1:3 -centroid]
    set m2 [slurp [dict get $b file]]; set s2 [slurp [dict get $b spice]]
    list [expr {$m1 eq $m2}] [expr {$s1 eq $s2}] [expr {[string length $m1] > 100}]
} -result {1 1 1}
test mirror-names-1 {centroid, split and dummies give their own cell names} -body {
    set names {}
    foreach extra {{} {-centroid} {-gate split} {-dummies 2}} {
        nextbox
        lappend names [dict get [fuku::mirror {*}$mirror_ok {*}$extra] cell]
    }
    llength [lsort -unique $names]
} -result 4

# --- the centroid, from the drawn gate centres
test mirror-centroid-1 {the user's call: every device's centroid at one point; 3 rows of 2 and 50 fingers} -body {
    nextbox
    set r [fuku::mirror -dev pfet_01v8_lvt -l 0.5 -ratio 1:25 -centroid]
    list [dict get $r rows] [dict get $r fingers] [fuku::centroidspread [dict get $r units]]
} -result {3 {d0 2 d1 50} 0.0}
test mirror-centroid-2 {the large call 1:4:8 split: three devices, one centroid} -body {
    nextbox
    set r [fuku::mirror -dev nfet_01v8_lvt -l 1 -ratio 1:4:8 -centroid -gate split]
    list [dict get $r fingers] [fuku::centroidspread [dict get $r units]]
} -result {{d0 2 d1 8 d2 16} 0.0}
test mirror-centroid-3 {without -centroid, 1:1 is one row whose centroids differ by one finger pitch} -body {
    nextbox
    set r [fuku::mirror -dev nfet_01v8_lvt -l 0.35 -ratio 1:1]
    list [dict get $r rows] [fuku::centroidspread [dict get $r units]]
} -result {1 630.0}
test mirror-centroid-4 {an odd count of pairs for all three devices doubles the fingers, centroid kept} -body {
    nextbox
    set r [fuku::mirror -dev nfet_01v8_lvt -l 0.35 -ratio 1:3:5 -centroid]
    list [dict get $r mult] [dict get $r fingers] [fuku::centroidspread [dict get $r units]]
} -result {4 {d0 4 d1 12 d2 20} 0.0}

# the centroid computation itself (fuku::centroids, fuku::centroidspread in fuku/fuku.tcl): a known
# list, one moved unit, both orders, garbage
test mirror-centroids-1 {a known list} -body {
    fuku::centroids {0 -100 0 0 100 0 1 0 10 1 0 -10}
} -result {0 {0.0 0.0} 1 {0.0 0.0}}
test mirror-centroids-2 {one unit moved 5 nm: the spread is 2.5 nm} -body {
    fuku::centroidspread {0 -100 0 0 105 0 1 0 10 1 0 -10}
} -result 2.5
test mirror-centroids-3 {the worst pair of three devices, in both orders} -body {
    set u1 {0 0 0 1 30 40 2 3 4}
    set u2 {2 3 4 1 30 40 0 0 0}
    list [fuku::centroidspread $u1] [fuku::centroidspread $u2]
} -result {50.0 50.0}
test mirror-centroids-4 {a list not in threes fails} -body {
    catch {fuku::centroids {0 1 2 3}} msg
    string match "fuku: centroids: *" $msg
} -result 1
test mirror-centroids-5 {a position that is not a number fails} -body {
    catch {fuku::centroids {0 1 x}} msg
    string match "fuku: centroids: *" $msg
} -result 1
test mirror-centroids-6 {an empty list fails} -body {
    catch {fuku::centroids {}} msg
    string match "fuku: centroids: *" $msg
} -result 1

# the interleave (fuku::interleave in fuku/fuku.tcl): each device's k-th item at (k + 0.5) / count
test mirror-interleave-1 {1 and 3, in both orders: 1/6 0.5 5/6 against 0.5, a tie to the lower index} -body {
    list [fuku::interleave {1 3}] [fuku::interleave {3 1}]
} -result {{1 0 1 1} {0 0 1 0}}
test mirror-interleave-2 {a zero count gives that device nothing; equal counts alternate} -body {
    list [fuku::interleave {0 2}] [fuku::interleave {2 2}]
} -result {{1 1} {0 1 0 1}}

# --- the user's session (architecture, section 2; DR-4)
test mirror-session-1 {the user's call returns its dict and leaves an instance, edit cell kept} -body {
    nextbox
    set r [fuku::mirror -dev pfet_01v8_lvt -l 0.5 -ratio 1:25 -centroid -name load]
    select clear
    list [dict get $r instance] [cellname list self] \
        [lsearch -inline [cellname list instances [dict get $r cell]] load] [expr {[dict get $r area_um2] > 0}]
} -result {load fuku_test_top load 1}

# --- the schematic: one instance a finger, never m= (DR-2); split gives g0 to the reference
test mirror-spice-1 {1:4:8 split: 2, 8 and 16 instances, the reference on g0, no m=} -body {
    set t [slurp [file join $fuku::outdir fuku_mirror_nfet_01v8_lvt_w1_l1_r1x4x8_cc_gs_d1.spice]]
    list [regexp -all -line {^XD0_[0-9]+ d0 g0 s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1$} $t] \
         [regexp -all -line {^XD1_[0-9]+ d1 g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1$} $t] \
         [regexp -all -line {^XD2_[0-9]+ d2 g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1$} $t] \
         [regexp -all {m=} $t] [regexp -line {^\.subckt \S+ g0 d0 d1 d2 g s b$} $t]
} -result {2 8 16 0 1}
