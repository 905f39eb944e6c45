# tests/resarray.tcl: tcltest of fuku::resarray, sourced by tests/run.tcl inside Magic.
# Uses the helpers of tests/run.tcl: bad, nextbox, files, slurp.

set res_ok {-dev res_xhigh_po -w 0.69 -units 2 -ratio 1:2}

# --- bad parameters: each stops with `fuku: resarray: ...` and writes nothing (DR-10)
test res-bad-1 {a width the kit does not model, 0.7 um} -body {
    bad fuku::resarray -dev res_xhigh_po -w 0.7 -units 8 -ratio 1:30
} -result ok
test res-bad-2 {-units 0} -body { bad fuku::resarray -dev res_xhigh_po -w 0.69 -units 0 -ratio 1:2 } -result ok
test res-bad-3 {a ratio with a zero, either side, also written 00} -body {
    list [bad fuku::resarray -dev res_xhigh_po -w 0.69 -units 2 -ratio 1:0] \
         [bad fuku::resarray -dev res_xhigh_po -w 0.69 -units 2 -ratio 0:3] \
         [bad fuku::resarray -dev res_xhigh_po -w 0.69 -units 2 -ratio 00:3]
} -result {ok ok ok}
test res-bad-4 {a ratio `1:`} -body { bad fuku::resarray -dev res_xhigh_po -w 0.69 -units 2 -ratio 1: } -result ok
test res-bad-5 {unknown device nokit_res} -body {
    bad fuku::resarray -dev nokit_res -w 0.69 -units 8 -ratio 1:30
} -result ok
test res-bad-6 {-taps 5 on B of 5 units: at most 4} -body { bad fuku::resarray {*}$res_ok -ratio 1:5 -taps 5 } -result ok
test res-bad-7 {-taps 1 on B of 1 unit: at most 0} -body { bad fuku::resarray {*}$res_ok -ratio 2:1 -taps 1 } -result ok
test res-bad-8 {a missing value at the end} -body { bad fuku::resarray -dev res_xhigh_po -w 0.69 -units 2 -ratio } -result ok
test res-bad-9 {a missing value in the middle} -body { bad fuku::resarray -dev res_xhigh_po -w -units 2 -ratio 1:2 } -result ok
test res-bad-10 {negative dummies} -body { bad fuku::resarray {*}$res_ok -dummies -1 } -result ok
test res-bad-11 {negative taps} -body { bad fuku::resarray {*}$res_ok -taps -1 } -result ok
test res-bad-12 {l = 0.35 um, under the kit's least 0.5 um: -w 0.35 -units 1} -body {
    bad fuku::resarray -dev res_xhigh_po -w 0.35 -units 1 -ratio 1:2
} -result ok
test res-bad-13 {a ratio of three} -body { bad fuku::resarray {*}$res_ok -ratio 1:2:3 } -result ok
test res-bad-14 {a ratio with a sign, or fractions} -body {
    list [bad fuku::resarray {*}$res_ok -ratio -1:2] [bad fuku::resarray {*}$res_ok -ratio 1.5:2]
} -result {ok ok}
test res-bad-15 {no -ratio} -body { bad fuku::resarray -dev res_xhigh_po -w 0.69 -units 2 } -result ok
test res-bad-16 {no -dev} -body { bad fuku::resarray -w 0.69 -units 2 -ratio 1:2 } -result ok
test res-bad-17 {unknown option -m} -body { bad fuku::resarray {*}$res_ok -m 2 } -result ok
test res-bad-18 {fractional units, a width that is no number, a width off the grid} -body {
    list [bad fuku::resarray -dev res_xhigh_po -w 0.69 -units 2.5 -ratio 1:2] \
         [bad fuku::resarray -dev res_xhigh_po -w wide -units 2 -ratio 1:2] \
         [bad fuku::resarray -dev res_xhigh_po -w 0.6901 -units 2 -ratio 1:2]
} -result {ok ok ok}
test res-bad-19 {a width just beside a kit width: 0.685 and 0.695 um} -body {
    list [bad fuku::resarray -dev res_xhigh_po -w 0.685 -units 2 -ratio 1:2] \
         [bad fuku::resarray -dev res_xhigh_po -w 0.695 -units 2 -ratio 1:2]
} -result {ok ok}
test res-bad-20 {a -name already in the edit cell} -body {
    nextbox
    fuku::resarray {*}$res_ok -name rtaken
    bad fuku::resarray {*}$res_ok -dummies 0 -name rtaken
} -result ok
test res-bad-21 {the message names the call} -body {
    nextbox
    catch {fuku::resarray -dev res_xhigh_po -w 0.7 -units 8 -ratio 1:30} msg
    set msg
} -result {fuku: resarray: -w 0.7 um is not a width the kit models for res_xhigh_po (0.35, 0.69, 1.41, 2.85, 5.73 um)}

# the edges are legal: the kit's least and greatest width, l = 0.7 um, -taps of B's units less one
test res-edge-1 {-w 0.35 -units 2 (l 0.7 um) and -w 5.73 -units 1} -body {
    nextbox
    set a [dict get [fuku::resarray -dev res_xhigh_po -w 0.35 -units 2 -ratio 1:1 -dummies 0] cell]
    nextbox
    list $a [dict get [fuku::resarray -dev res_xhigh_po -w 5.73 -units 1 -ratio 1:1 -dummies 0] cell]
} -result {fuku_resarray_res_xhigh_po_w0p35_u2_r1x1_d0 fuku_resarray_res_xhigh_po_w5p73_u1_r1x1_d0}
test res-edge-2 {-taps 4 on B of 5 units} -body {
    nextbox
    dict get [fuku::resarray {*}$res_ok -ratio 1:5 -taps 4] cell
} -result fuku_resarray_res_xhigh_po_w0p69_u2_r1x5_d1_t4

# --- determinism and names
test res-same-1 {the same call twice gives the same bytes} -body {
    nextbox
    set a [fuku::resarray -dev res_xhigh_po -w 1.41 -units 2 -ratio 1:4 -dummies 2 -taps 2]
    set m1 [slurp [dict get $a file]]; set s1 [slurp [dict get $a spice]]
    nextbox
    set b [fuku::resarray -dev res_xhigh_po -w 1.41 -units 2 -ratio 1:4 -dummies 2 -taps 2]
    set m2 [slurp [dict get $b file]]; set s2 [slurp [dict get $b spice]]
    list [expr {$m1 eq $m2}] [expr {$s1 eq $s2}] [expr {[string length $m1] > 100}]
} -result {1 1 1}
test res-names-1 {width, units, ratio, dummies and taps each give their own cell name} -body {
    set names {}
    foreach extra {{} {-w 0.35 -units 4} {-units 3} {-ratio 2:1} {-dummies 2} {-ratio 1:3 -taps 1}} {
        nextbox
        lappend names [dict get [fuku::resarray {*}$res_ok {*}$extra] cell]
    }
    llength [lsort -unique $names]
} -result 6

# --- the arrangement and the interleave: centroids of the drawn segment positions
test res-arrange-1 {1:30: fifteen B, A, fifteen B} -body {
    join [fuku::resarray::arrange 1 30] {}
} -result BBBBBBBBBBBBBBBABBBBBBBBBBBBBBB
test res-arrange-2 {2:6 and 6:2: a palindrome, the few spread among the many} -body {
    list [join [fuku::resarray::arrange 2 6] {}] [join [fuku::resarray::arrange 6 2] {}]
} -result {BABBBBAB AABAABAA}
test res-centroid-1 {the user's call: A's centroid is B's, 33 segments at w + poly.9 = 1.17 um} -body {
    nextbox
    set r [fuku::resarray -dev res_xhigh_po -w 0.69 -units 8 -ratio 1:30 -dummies 1]
    set xs {}
    foreach {net x y} [dict get $r units] { lappend xs $x }
    set steps {}
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] { lappend steps [expr {$b - $a}] }
    list [dict get $r segments] [fuku::samecentroid [fuku::centroids [dict get $r units]]] \
        [lsort -unique $steps] [dict get $r plan]
} -result {33 1 1170.0 ~BBBBBBBBBBBBBBBABBBBBBBBBBBBBBB~}
test res-centroid-2 {the large call 1:10 with taps: one centroid} -body {
    nextbox
    set r [fuku::resarray -dev res_xhigh_po -w 1.41 -units 20 -ratio 1:10 -dummies 2 -taps 4]
    list [dict get $r plan] [fuku::samecentroid [fuku::centroids [dict get $r units]]]
} -result {~~BBBBBABBBBB~~ 1}
test res-centroid-3 {1:1 cannot be centred: the centroids are one pitch (0.83 um) apart} -body {
    nextbox
    set r [fuku::resarray -dev res_xhigh_po -w 0.35 -units 4 -ratio 1:1 -dummies 1]
    set cs [fuku::centroids [dict get $r units]]
    list [fuku::samecentroid $cs] [expr {[lindex [dict get $cs B] 0] - [lindex [dict get $cs A] 0]}]
} -result {0 830.0}
test res-centroid-4 {the user's row with A moved one segment to the left is not centred} -body {
    nextbox
    set r [fuku::resarray -dev res_xhigh_po -w 0.69 -units 8 -ratio 1:30 -dummies 1]
    set us [dict get $r units]
    set k [lsearch -exact $us A]
    set moved [lreplace $us [expr {$k + 1}] [expr {$k + 1}] [expr {[lindex $us [expr {$k + 1}]] - 1170}]]
    fuku::samecentroid [fuku::centroids $moved]
} -result 0
test res-centroid-5 {3:5, both odd, is spread but not centred} -body {
    set plan [fuku::resarray::arrange 3 5]
    set us {}
    set i 0
    foreach u $plan { lappend us $u [expr {$i * 1000}] 0; incr i }
    list [join $plan {}] [fuku::samecentroid [fuku::centroids $us]]
} -result {BABABBAB 0}

# resunits cell: {A x y ... B x y ...}: each resistor that Magic extracts from the cell as drawn,
# at its lower-left corner in the .ext's units, as A when it lies on the chain from net a0 and as
# B on the chain from b0; dummies (both ends on sub) left out. A device line it can't read, a
# device on neither chain or no device is an error.
proc resunits {cell} {
    set ext [extractext $cell resext]
    set devs {}
    foreach line [split [slurp $ext] \n] {
        if {![string match "device *" $line]} continue
        if {![string match "sky130_fd_pr__res_xhigh_po_*" [lindex $line 2]]} { error "not a res_xhigh_po: $line" }
        lassign [lrange $line 3 4] x y
        # after the box and the l= parameter: the substrate, the body node and 0 0, then the
        # two ends, each a net, a length and a width
        set i 7
        while {[string match *=* [lindex $line $i]]} { incr i }
        set t1 [lindex $line [expr {$i + 4}]]
        set t2 [lindex $line [expr {$i + 7}]]
        if {![string is integer -strict $x] || ![string is integer -strict $y] || $t1 eq "" || $t2 eq ""} {
            error "unread device line: $line"
        }
        if {$t1 eq "sub" && $t2 eq "sub"} continue
        lappend devs [list $x $y $t1 $t2]
    }
    if {![llength $devs]} { error "no resistor in $cell" }
    # each chain: the devices reached from its first port, net by net
    set out {}
    set left $devs
    foreach {X start} {A a0 B b0} {
        set nets [list $start]
        set found 1
        while {$found} {
            set found 0
            set rest {}
            foreach d $left {
                lassign $d x y t1 t2
                if {$t1 in $nets || $t2 in $nets} {
                    lappend out $X $x $y
                    lappend nets $t1 $t2
                    set found 1
                } else {
                    lappend rest $d
                }
            }
            set left $rest
        }
    }
    if {[llength $left]} { error "devices on neither chain: $left" }
    return $out
}

test res-ext-1 {the user's cell as Magic extracts it: 1 A, 30 B, one centroid} -body {
    set u [resunits fuku_resarray_res_xhigh_po_w0p69_u8_r1x30_d1]
    list [llength [lsearch -all -exact $u A]] [llength [lsearch -all -exact $u B]] \
        [fuku::samecentroid [fuku::centroids $u]]
} -result {1 30 1}
test res-ext-2 {the large cell as extracted: 1 A, 10 B, one centroid} -body {
    set u [resunits fuku_resarray_res_xhigh_po_w1p41_u20_r1x10_d2_t4]
    list [llength [lsearch -all -exact $u A]] [llength [lsearch -all -exact $u B]] \
        [fuku::samecentroid [fuku::centroids $u]]
} -result {1 10 1}
test res-ext-3 {2:6 as extracted: A's two units jump B's on metal2, one centroid} -body {
    nextbox
    set r [fuku::resarray -dev res_xhigh_po -w 0.69 -units 1 -ratio 2:6 -dummies 1]
    set u [resunits [dict get $r cell]]
    list [llength [lsearch -all -exact $u A]] [llength [lsearch -all -exact $u B]] \
        [fuku::samecentroid [fuku::centroids $u]]
} -result {2 6 1}
test res-ext-4 {the small cell 1:1 as extracted: the centroids differ, as they must} -body {
    nextbox
    set r [fuku::resarray -dev res_xhigh_po -w 0.35 -units 4 -ratio 1:1 -dummies 1]
    set u [resunits [dict get $r cell]]
    fuku::samecentroid [fuku::centroids $u]
} -result 0

# --- taps along B, and the metal2 tracks
test res-taps-1 {taps evenly along B: 4 of 10, 1 of 30, 4 of 5} -body {
    list [fuku::resarray::tapsat 10 4] [fuku::resarray::tapsat 30 1] [fuku::resarray::tapsat 5 4]
} -result {{2 4 6 8} 15 {1 2 3 4}}
test res-tracks-1 {overlapping jumps take the next track, a disjoint one the first} -body {
    list [fuku::resarray::tracks {{0 3} {1 4} {5 6}} 0] [fuku::resarray::tracks {{0 3} {3 6}} 1]
} -result {{0 1 0} {1 2}}

# --- the schematic: one instance a unit, never m=; ports in order, taps after b1
test res-spice-1 {the user's call: 1 A unit, 30 B units in a chain, 2 dummies on sub, l = 5.52} -body {
    set t [slurp [file join $fuku::outdir fuku_resarray_res_xhigh_po_w0p69_u8_r1x30_d1.spice]]
    list [regexp -line {^\.subckt \S+ a0 a1 b0 b1 sub$} $t] \
         [regexp -all -line {^XA1 a0 a1 sub sky130_fd_pr__res_xhigh_po_0p69 l=5.52$} $t] \
         [regexp -all -line {^XB[0-9]+ \S+ \S+ sub sky130_fd_pr__res_xhigh_po_0p69 l=5.52$} $t] \
         [regexp -all -line {^XD[0-9]+ sub sub sub sky130_fd_pr__res_xhigh_po_0p69 l=5.52$} $t] \
         [regexp -line {^XB1 b0 b_1 } $t] [regexp -line {^XB30 b_29 b1 } $t] [regexp -all {m=} $t]
} -result {1 1 30 2 1 1 0}
test res-spice-2 {the large call: taps t1 .. t4 after b1, each joining two B units} -body {
    set t [slurp [file join $fuku::outdir fuku_resarray_res_xhigh_po_w1p41_u20_r1x10_d2_t4.spice]]
    set n {}
    foreach k {1 2 3 4} { lappend n [regexp -all -line "^XB\[0-9\]+ .*\\mt$k\\M" $t] }
    list [regexp -line {^\.subckt \S+ a0 a1 b0 b1 t1 t2 t3 t4 sub$} $t] $n \
        [regexp -line {^XB3 t1 b_3 } $t] [regexp -all -line {l=28.2$} $t]
} -result {1 {2 2 2 2} 1 15}
test res-mag-1 {the large cell labels each port once, on metal1, with its index} -body {
    set t [slurp [file join $fuku::outdir fuku_resarray_res_xhigh_po_w1p41_u20_r1x10_d2_t4.mag]]
    set out {}
    set i 0
    foreach p {a0 a1 b0 b1 t1 t2 t3 t4 sub} {
        incr i
        lappend out [regexp -all "\nrlabel metal1 \[^\n\]* $p\nport $i " $t]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1}

# --- the user's session (architecture, section 2; DR-4)
test res-session-1 {the user's call returns its dict and leaves an instance, edit cell kept} -body {
    nextbox
    select clear
    set self [cellname list self]
    set r [fuku::resarray -dev res_xhigh_po -w 0.69 -units 8 -ratio 1:30 -dummies 1 -name rbias]
    select clear
    list [dict get $r instance] [expr {[cellname list self] eq $self}] \
        [lsearch -inline [cellname list instances [dict get $r cell]] rbias] [expr {[dict get $r area_um2] > 0}]
} -result {rbias 1 rbias 1}
