# tests/guardring.tcl: tcltest of fuku::guardring and its closure check, sourced by tests/run.tcl
# inside Magic (helpers bad, nextbox, slurp, files from there).

# the edit cell of run.tcl: a scratch run after tests/mimarray.tcl found fuku_mimarray_u8_n8_r2x6
# the edit cell instead, so this file loads it
load fuku_test_top
# an enclosed instance for the bad calls and the session
nextbox
set gr_in [fuku::mos -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 2 -name gr_in]

# --- bad parameters: each stops with `fuku: guardring: ...` and writes nothing
test guardring-bad-1 {-around naming no instance} -body { bad fuku::guardring -around gr_nosuch -kind psub } -result ok
test guardring-bad-2 {an unknown kind nokit} -body { bad fuku::guardring -around gr_in -kind nokit } -result ok
test guardring-bad-3 {a missing value at the end} -body { bad fuku::guardring -around gr_in -kind } -result ok
test guardring-bad-4 {a missing value in the middle} -body { bad fuku::guardring -around -kind psub } -result ok
test guardring-bad-5 {no -around} -body { bad fuku::guardring -kind psub } -result ok
test guardring-bad-6 {an unknown option} -body { bad fuku::guardring -around gr_in -kind psub -width 1 } -result ok
test guardring-bad-7 {a -name already in the edit cell} -body { bad fuku::guardring -around gr_in -kind psub -name gr_in } -result ok
test guardring-bad-8 {-around naming a cell, not an instance} -body {
    bad fuku::guardring -around [dict get $gr_in cell] -kind psub
} -result ok
test guardring-bad-9 {an empty -around} -body { bad fuku::guardring -around {} -kind psub } -result ok
test guardring-bad-10 {a thick-oxide cell (HVI): no rule for it, stops} -body {
    nextbox
    fuku::mos -dev nfet_03v3_nvt -w 1 -l 0.5 -name gr_mv
    bad fuku::guardring -around gr_mv -kind psub
} -result ok

# --- the user's session: dict, instance, edit cell kept, placed around the enclosed instance
test guardring-session-1 {-name places the ring around the instance; the edit cell is kept} -body {
    set r [fuku::guardring -around gr_in -kind psub -name gr_ring]
    select clear
    select cell gr_in
    set eb [box values]
    select cell gr_ring
    set rb [box values]
    select clear
    lassign $eb a b c d
    lassign $rb p q s t
    list [dict get $r cell] [dict get $r instance] [cellname list self] \
        [lsearch -inline [cellname list instances [dict get $r cell]] gr_ring] \
        [expr {$p < $a && $q < $b && $s > $c && $t > $d}] [expr {[dict get $r area_um2] > 0}] \
        [lsort [dict keys $r]]
} -result {fuku_guardring_psub_fuku_mos_nfet_01v8_lvt_w1_l0p35_nf2 gr_ring fuku_test_top gr_ring 1 1 {area_um2 around cell file height_um hole inner instance spice width_um}}
test guardring-spice-1 {the subcircuit: port b, no device} -body {
    set t [slurp [dict get $r spice]]
    list [regexp -line {^\.subckt fuku_guardring_psub_fuku_mos_nfet_01v8_lvt_w1_l0p35_nf2 b$} $t] \
        [regexp -all -line {^[^*.]} $t]
} -result {1 0}

# --- determinism: the same ring around a second instance of the same cell gives the same bytes
test guardring-same-1 {the same call around another instance of the same cell gives the same bytes} -body {
    set m1 [slurp [dict get $r file]]; set s1 [slurp [dict get $r spice]]
    nextbox
    fuku::mos -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 2 -name gr_in2
    set r2 [fuku::guardring -around gr_in2 -kind psub]
    set m2 [slurp [dict get $r2 file]]; set s2 [slurp [dict get $r2 spice]]
    list [expr {$m1 eq $m2}] [expr {$s1 eq $s2}] [expr {[dict get $r2 cell] eq [dict get $r cell]}] [expr {[string length $m1] > 100}]
} -result {1 1 1 1}
test guardring-names-1 {the kind and the enclosed cell give their own names (DR-4)} -body {
    nextbox
    set p [fuku::pair -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 2 -pattern ABBA -dummies 1 -name gr_pin]
    set a [dict get [fuku::guardring -around gr_pin -kind psub] cell]
    nextbox
    fuku::pair -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 2 -pattern ABBA -dummies 1 -name gr_pin2
    set gr_nw [dict get [fuku::guardring -around gr_pin2 -kind nwell] cell]
    list $a $gr_nw [dict get $r cell]
} -result {fuku_guardring_psub_fuku_pair_nfet_01v8_lvt_w1_l0p35_nf2_abba_d1 fuku_guardring_nwell_fuku_pair_nfet_01v8_lvt_w1_l0p35_nf2_abba_d1 fuku_guardring_psub_fuku_mos_nfet_01v8_lvt_w1_l0p35_nf2}

# --- closure of the ring as written
# cut rects side: the rects less those that cross a line from the inner box's centre to one side
proc gr_cut {rects inner side} {
    lassign $inner a b c d
    set cx [expr {($a + $c) / 2}]
    set cy [expr {($b + $d) / 2}]
    set out {}
    foreach rc $rects {
        lassign $rc x1 y1 x2 y2
        switch -- $side {
            bottom { set hit [expr {$x1 <= $cx && $cx <= $x2 && $y2 <= $b}] }
            top    { set hit [expr {$x1 <= $cx && $cx <= $x2 && $y1 >= $d}] }
            left   { set hit [expr {$y1 <= $cy && $cy <= $y2 && $x2 <= $a}] }
            right  { set hit [expr {$y1 <= $cy && $cy <= $y2 && $x1 >= $c}] }
        }
        if {!$hit} { lappend out $rc }
    }
    return $out
}
test guardring-closed-1 {the written ring is closed around the enclosed cell's GDS box, in both orders} -body {
    set rects [fuku::guardring::taprects [dict get $r file] psub]
    set inner [dict get $r inner]
    list [fuku::guardring::closed $rects $inner] [fuku::guardring::closed [lreverse $rects] $inner] \
        [expr {[llength $rects] > 4}]
} -result {1 1 1}
test guardring-hole-1 {the tap's inner edge (hole) holds the enclosed cell's GDS box, and the tap starts on it} -body {
    lassign [dict get $r hole] hx0 hy0 hx1 hy1
    lassign $inner ix0 iy0 ix1 iy1
    set xs {}
    set ys {}
    foreach rc $rects { lappend xs [lindex $rc 2]; lappend ys [lindex $rc 3] }
    list [expr {$hx0 <= $ix0 && $hy0 <= $iy0 && $hx1 >= $ix1 && $hy1 >= $iy1}] \
        [expr {$hx0 in $xs}] [expr {$hy0 in $ys}]
} -result {1 1 1}
test guardring-closed-2 {the written ring cut on each side is open} -body {
    set out {}
    foreach side {bottom top left right} {
        set cut [gr_cut $rects $inner $side]
        lappend out [expr {[llength $cut] < [llength $rects]}] [fuku::guardring::closed $cut $inner]
    }
    set out
} -result {1 0 1 0 1 0 1 0}
test guardring-closed-3 {a hand ring: closed; with one side in two touching pieces: closed; a 5 nm gap in any side: open} -body {
    set ring {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 90}}
    set out [fuku::guardring::closed $ring {20 20 80 80}]
    foreach g {0 5} {
        set h [expr {50 + $g}]
        foreach k {0 1 2 3} pieces [list [list "0 0 50 10" "$h 0 100 10"] [list "0 90 50 100" "$h 90 100 100"] \
                                         [list "0 10 10 50" "0 $h 10 90"] [list "90 10 100 50" "90 $h 100 90"]] {
            lappend out [fuku::guardring::closed [lreplace $ring $k $k {*}$pieces] {20 20 80 80}]
        }
    }
    set out
} -result {1 1 1 1 1 0 0 0 0}
test guardring-closed-4 {an inner box that reaches the ring, or lies outside it, is not enclosed} -body {
    set ring {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 90}}
    list [fuku::guardring::closed $ring {5 20 80 80}] [fuku::guardring::closed $ring {200 20 280 80}] \
        [fuku::guardring::closed $ring {10 10 90 90}]
} -result {0 0 1}
test guardring-closed-5 {no rectangles fails} -body {
    list [catch {fuku::guardring::closed {} {20 20 80 80}} msg] [string match "fuku: guardring: *" $msg]
} -result {1 1}
test guardring-closed-6 {a coordinate that is not a number fails} -body {
    list [catch {fuku::guardring::closed {{0 0 x 10}} {20 20 80 80}} msg] [string match "fuku: guardring: *" $msg]
} -result {1 1}
test guardring-closed-7 {a rectangle of three numbers, an empty one, a garbled inner box all fail} -body {
    set out {}
    foreach {rects inner} {{{0 0 100}} {20 20 80 80} {{0 0 0 10}} {20 20 80 80} {{0 0 100 10}} {20 20 80}} {
        lappend out [catch {fuku::guardring::closed $rects $inner} msg] [string match "fuku: guardring: *" $msg]
    }
    set out
} -result {1 1 1 1 1 1}
test guardring-taprects-1 {a missing file, a garbled rect line, a file with no tap all fail} -body {
    set gr_f1 [file join $fuku::outdir gr_garbled.mag]
    set gr_h [open $gr_f1 w]; puts $gr_h "magic\n<< psubdiff >>\nrect 0 0 10\n<< end >>"; close $gr_h
    set gr_f2 [file join $fuku::outdir gr_notap.mag]
    set gr_h [open $gr_f2 w]; puts $gr_h "magic\n<< metal1 >>\nrect 0 0 10 10\n<< end >>"; close $gr_h
    set out {}
    foreach gr_f [list [file join $fuku::outdir gr_nosuch.mag] $gr_f1 $gr_f2] {
        lappend out [catch {fuku::guardring::taprects $gr_f psub} msg] [string match "fuku: guardring: *" $msg]
    }
    file delete $gr_f1 $gr_f2
    set out
} -result {1 1 1 1 1 1}

test guardring-taprects-2 {a .mag with no magscale line is in lambdas: twice the internal units; magscale 1 2 is not} -body {
    set gr_f1 [file join $fuku::outdir gr_lambda.mag]
    set gr_h [open $gr_f1 w]; puts $gr_h "magic\ntech sky130A\n<< psubdiff >>\nrect -80 334 -63 381\n<< end >>"; close $gr_h
    set gr_f2 [file join $fuku::outdir gr_half.mag]
    set gr_h [open $gr_f2 w]; puts $gr_h "magic\ntech sky130A\nmagscale 1 2\n<< psubdiff >>\nrect -80 334 -63 381\n<< end >>"; close $gr_h
    set gr_f3 [file join $fuku::outdir gr_odd.mag]
    set gr_h [open $gr_f3 w]; puts $gr_h "magic\ntech sky130A\nmagscale 1 3\n<< psubdiff >>\nrect 0 0 3 3\n<< end >>"; close $gr_h
    set out [list [fuku::guardring::taprects $gr_f1 psub] [fuku::guardring::taprects $gr_f2 psub] \
        [catch {fuku::guardring::taprects $gr_f3 psub}]]
    file delete $gr_f1 $gr_f2 $gr_f3
    set out
} -result {{{-160 668 -126 762}} {{-80 334 -63 381}} 1}

# --- extraction (the stand-in for lvs, which signoff refuses for a cell with no device):
# Magic finds no device and one net b: for psub the substrate itself, for nwell one node
proc gr_ext {cell} {
    if {[catch {extractext $cell grext} ext]} { return "extract: $ext" }
    set t [slurp $ext]
    list [regexp -all -line {^device } $t] [regexp -all -line {^port "b" } $t] \
        [regexp -all -line {^node } $t] [regexp -all -line {^node "b" } $t] [regexp -all -line {^substrate "b" } $t]
}
test guardring-ext-1 {psub ring: no device, port b, b is the substrate} -body {
    gr_ext [dict get $r cell]
} -result {0 1 0 0 1}
test guardring-ext-2 {nwell ring: no device, port b, one node b} -body {
    gr_ext $gr_nw
} -result {0 1 1 1 0}

# --- the ring with its instance, flattened, in Magic's DRC: the three catalog sizes, and the
# ring of a turned and a flipped instance
proc gr_drc {tag call kind {orient 0}} {
    set parent gr_parent_$tag
    cellname create $parent
    load $parent
    box values 0 0 0 0
    set err [catch {
        set e [eval $call -name gr_x]
        if {$orient ne "0"} {
            # the instance turned: delete it and place its cell again, named as before
            select cell gr_x
            delete
            getcell [dict get $e cell] $orient child 0 0 parent 0 0
            identify gr_x
            select clear
        }
        set r [fuku::guardring -around gr_x -kind $kind]
        select top cell
        flatten gr_flat_$tag
        load gr_flat_$tag
        select top cell
        drc check
        drc catchup
        set n [drc listall count total]
        set rects [fuku::guardring::taprects [dict get $r file] $kind]
        set c [fuku::guardring::closed $rects [dict get $r inner]]
        set out [list $n $c]
    } msg]
    load fuku_test_top
    if {$err} { return "error: $msg" }
    return $out
}
test guardring-drc-1 {small: psub around the small pair, DRC clean, closed} -body {
    gr_drc small {fuku::pair -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 2 -pattern ABBA -dummies 1} psub
} -result {0 1}
test guardring-drc-2 {user: psub around the middle mos, DRC clean, closed} -body {
    gr_drc user {fuku::mos -dev nfet_01v8_lvt -w 5 -l 0.35 -nf 40} psub
} -result {0 1}
test guardring-drc-3 {large: nwell around the large pair, DRC clean, closed} -body {
    gr_drc large {fuku::pair -dev pfet_01v8_lvt -w 4 -l 1 -nf 32 -pattern ABAB -dummies 2} nwell
} -result {0 1}
test guardring-drc-4 {psub around a pfet pair turned 90: DRC clean, closed} -body {
    gr_drc turned {fuku::pair -dev pfet_01v8_lvt -w 1 -l 0.35 -nf 2 -pattern ABBA -dummies 1} psub 90
} -result {0 1}
test guardring-drc-5 {nwell around an nfet mos flipped (0h): DRC clean, closed} -body {
    gr_drc flipped {fuku::mos -dev nfet_01v8_lvt -w 2 -l 0.5 -nf 3} nwell 0h
} -result {0 1}
