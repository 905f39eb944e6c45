# tests/run.tcl: tcltest of the fuku generators, run inside Magic (make tcltest):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/run.tcl
# Closes on a line `N passed, N failed`. Writes build/tcltest.done only when none failed,
# since Magic exits 0 on an uncaught error.
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [pwd]
file mkdir build
file delete build/tcltest.done
if {[catch {source fuku/fuku.tcl} msg]} {
    puts "tests: fuku/fuku.tcl does not load: $msg"
    puts "0 passed, 1 failed"
    exit 1
}
# every test writes into its own scratch folder
set scratch [file join $root build tcltest]
file delete -force $scratch
file mkdir $scratch
set fuku::outdir $scratch
load fuku_test_top -silent

proc files {} { lsort [glob -nocomplain -tails -directory $::fuku::outdir *] }
# a fresh spot for each placement: Magic refuses an instance on an equal one
set ::spot 0
proc nextbox {} { incr ::spot 4000; box values $::spot 0 $::spot 0 }
proc slurp {f} { set h [open $f rb]; set t [read $h]; close $h; return $t }

# extractext cell sub: Magic's extraction of cell as drawn, into the scratch folder sub;
# returns the .ext file. The edit cell is kept.
proc extractext {cell sub} {
    set dir [file join $::fuku::outdir $sub]
    file mkdir $dir
    file delete [file join $dir $cell.ext]
    # with a selection, `cellname list self` names the selected cell: clear it first
    select clear
    set self [cellname list self]
    set here [pwd]
    load $cell
    cd $dir
    set err [catch {extract all} msg]
    cd $here
    load $self
    if {$err} { error "extract $cell: $msg" }
    return [file join $dir $cell.ext]
}

# bad: the call must stop with a `fuku: <call>: ` error and write no file
proc bad {call args} {
    nextbox
    set before [files]
    set err [catch {$call {*}$args} msg]
    set after [files]
    if {!$err} { return "no error" }
    set want "fuku: [namespace tail $call]: *"
    if {![string match $want $msg]} { return "wrong message: $msg" }
    if {$before ne $after} { return "wrote [llength $after] files, had [llength $before]" }
    return ok
}

set mos_ok {-dev nfet_01v8_lvt -w 1 -l 0.35 -nf 2}
set pair_ok {-dev nfet_01v8_lvt -w 1 -l 0.35 -nf 2 -pattern ABBA -dummies 1}

# --- bad parameters of fuku::mos (DR-10)
test mos-bad-1 {unknown device} -body { bad fuku::mos -dev nokit_fet -w 1 -l 0.35 } -result ok
test mos-bad-2 {L just under 0.35 um} -body { bad fuku::mos -dev nfet_01v8_lvt -w 1 -l 0.345 } -result ok
test mos-bad-3 {W just under 0.42 um} -body { bad fuku::mos -dev nfet_01v8_lvt -w 0.415 -l 0.35 } -result ok
test mos-bad-4 {nfet_03v3_nvt L just over 0.908 um} -body {
    bad fuku::mos -dev nfet_03v3_nvt -w 1 -l 0.91
} -result ok
test mos-bad-5 {nfet_03v3_nvt L just under 0.5 um} -body {
    bad fuku::mos -dev nfet_03v3_nvt -w 1 -l 0.495
} -result ok
test mos-bad-6 {pfet_01v8_lvt L just under 0.35 um} -body {
    bad fuku::mos -dev pfet_01v8_lvt -w 1 -l 0.345
} -result ok
test mos-bad-7 {a missing value at the end} -body { bad fuku::mos -dev nfet_01v8_lvt -w 1 -l } -result ok
test mos-bad-8 {a missing value in the middle} -body { bad fuku::mos -dev nfet_01v8_lvt -w -l 0.35 } -result ok
test mos-bad-9 {no -dev} -body { bad fuku::mos -w 1 -l 0.35 } -result ok
test mos-bad-10 {unknown option} -body { bad fuku::mos {*}$mos_ok -m 4 } -result ok
test mos-bad-11 {zero fingers} -body { bad fuku::mos -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 0 } -result ok
test mos-bad-12 {a width that is not a number} -body { bad fuku::mos -dev nfet_01v8_lvt -w wide -l 0.35 } -result ok
test mos-bad-13 {a width off the 5 nm grid} -body { bad fuku::mos -dev nfet_01v8_lvt -w 1.0001 -l 0.35 } -result ok

# the edges themselves are legal
test mos-bad-14 {a finger just over 14 um: diffusion beyond latch-up's reach of its tap} -body {
    bad fuku::mos -dev pfet_01v8_lvt -w 14.005 -l 0.35
} -result ok
test pair-bad-11 {a finger just over 14 um, in a pair} -body { bad fuku::pair -dev nfet_01v8_lvt -w 14.005 -l 0.35 -nf 2 } -result ok
test mirror-bad-lu {a finger just over 14 um, in a mirror} -body {
    bad fuku::mirror -dev pfet_01v8_lvt -w 14.005 -l 4 -ratio 1:24 -gate split
} -result ok
test mos-edge-1 {L 0.35 and W 0.42 are legal} -body {
    nextbox
    dict get [fuku::mos -dev nfet_01v8_lvt -w 0.42 -l 0.35] cell
} -result fuku_mos_nfet_01v8_lvt_w0p42_l0p35_nf1
# a cell's own Magic DRC count, and the gate nets of its extracted devices
proc strap_check {cell} {
    load $cell
    select top cell
    drc check
    drc catchup
    set n [drc listall count total]
    set dir [file join $::fuku::outdir strap]
    file mkdir $dir
    set here [pwd]
    cd $dir
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
    cd $here
    set gates {}
    foreach line [split [slurp [file join $dir $cell.spice]] \n] {
        if {[regexp {^X\S+ \S+ (\S+) } $line -> g]} { dict incr gates $g }
    }
    load fuku_test_top
    return [list $n $gates]
}
test mos-strap-1 {-strap: the bar over the drain bus, on metal1 along the row; DRC clean, every gate on g} -body {
    nextbox
    set r [fuku::mos -dev nfet_01v8_lvt -w 5 -l 0.35 -nf 112 -strap]
    list [dict get $r cell] {*}[strap_check [dict get $r cell]]
} -result {fuku_mos_nfet_01v8_lvt_w5_l0p35_nf112_st 0 {g 112}}
test mos-strap-2 {-strap on one finger of a pfet} -body {
    nextbox
    set r [fuku::mos -dev pfet_01v8_lvt -w 1 -l 0.5 -strap]
    list [dict get $r cell] {*}[strap_check [dict get $r cell]]
} -result {fuku_mos_pfet_01v8_lvt_w1_l0p5_nf1_st 0 {g 1}}
test mos-strap-bad-1 {-strap takes no value} -body { bad fuku::mos -dev nfet_01v8_lvt -w 1 -l 0.35 -strap 1 } -result ok

test mos-edge-2 {nfet_03v3_nvt L 0.5 is legal; 0.905 um, the last grid point under 0.908, too} -body {
    nextbox
    set a [dict get [fuku::mos -dev nfet_03v3_nvt -w 1 -l 0.5] cell]
    nextbox
    list $a [dict get [fuku::mos -dev nfet_03v3_nvt -w 1 -l 0.905] cell]
} -result {fuku_mos_nfet_03v3_nvt_w1_l0p5_nf1 fuku_mos_nfet_03v3_nvt_w1_l0p905_nf1}

# --- bad parameters of fuku::pair
test pair-bad-1 {unknown device} -body { bad fuku::pair -dev nokit_fet -w 1 -l 0.35 -nf 2 } -result ok
test pair-bad-2 {L just under 0.35 um} -body { bad fuku::pair -dev nfet_01v8_lvt -w 1 -l 0.345 -nf 2 } -result ok
test pair-bad-3 {W just under 0.42 um} -body { bad fuku::pair -dev nfet_01v8_lvt -w 0.415 -l 0.35 -nf 2 } -result ok
test pair-bad-4 {nfet_03v3_nvt L just over 0.908 um} -body {
    bad fuku::pair -dev nfet_03v3_nvt -w 1 -l 0.91 -nf 2
} -result ok
test pair-bad-5 {odd fingers for ABBA} -body { bad fuku::pair -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 3 -pattern ABBA } -result ok
test pair-bad-6 {negative dummies} -body { bad fuku::pair {*}$pair_ok -dummies -1 } -result ok
test pair-bad-7 {a missing value} -body { bad fuku::pair -dev nfet_01v8_lvt -w 1 -l 0.35 -nf } -result ok
test pair-bad-8 {unknown pattern} -body { bad fuku::pair {*}$pair_ok -pattern AABB } -result ok
test pair-bad-10 {ABAB with odd fingers} -body { bad fuku::pair -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 3 -pattern ABAB } -result ok
test pair-bad-9 {fractional dummies} -body { bad fuku::pair {*}$pair_ok -dummies 1.5 } -result ok

# --- determinism and names
test same-1 {the same mos call twice gives the same bytes} -body {
    nextbox
    set a [fuku::mos {*}$mos_ok]
    set m1 [slurp [dict get $a file]]; set s1 [slurp [dict get $a spice]]
    nextbox
    set b [fuku::mos {*}$mos_ok]
    set m2 [slurp [dict get $b file]]; set s2 [slurp [dict get $b spice]]
    list [expr {$m1 eq $m2}] [expr {$s1 eq $s2}] [expr {[string length $m1] > 100}]
} -result {1 1 1}
test same-2 {the same pair call twice gives the same bytes} -body {
    nextbox
    set a [fuku::pair {*}$pair_ok]
    set m1 [slurp [dict get $a file]]; set s1 [slurp [dict get $a spice]]
    nextbox
    set b [fuku::pair {*}$pair_ok]
    set m2 [slurp [dict get $b file]]; set s2 [slurp [dict get $b spice]]
    list [expr {$m1 eq $m2}] [expr {$s1 eq $s2}]
} -result {1 1}
test names-1 {two different calls give two cell names} -body {
    nextbox; set a [dict get [fuku::mos -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 2] cell]
    nextbox; set b [dict get [fuku::mos -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 4] cell]
    nextbox; set c [dict get [fuku::pair {*}$pair_ok -dummies 2] cell]
    nextbox; set d [dict get [fuku::pair {*}$pair_ok] cell]
    llength [lsort -unique [list $a $b $c $d]]
} -result 4

# --- the user's session (fuku-tiles: architecture, section 2; DR-4)
test session-1 {the user's pair call returns its dict and leaves an instance, edit cell kept} -body {
    nextbox
    set r [fuku::pair -dev nfet_01v8_lvt -w 2 -l 0.5 -nf 16 -pattern ABBA -dummies 2 -name dp]
    select clear
    list [dict get $r cell] [dict get $r instance] [cellname list self] \
        [lsearch -inline [cellname list instances [dict get $r cell]] dp] \
        [lsort [dict keys $r]] [expr {[dict get $r area_um2] > 0}]
} -result {fuku_pair_nfet_01v8_lvt_w2_l0p5_nf16_abba_d2 dp fuku_test_top dp {area_um2 cell file height_um instance spice width_um} 1}
test session-2 {fuku::mos -name csa_in places csa_in} -body {
    nextbox
    fuku::mos -dev nfet_01v8_lvt -w 5 -l 0.35 -nf 40 -name csa_in
    lsearch -inline [cellname list instances fuku_mos_nfet_01v8_lvt_w5_l0p35_nf40] csa_in
} -result csa_in
test session-3 {a -name already in the edit cell stops, for another cell too} -body {
    bad fuku::mos -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 3 -name csa_in
} -result ok
test session-4 {a -name used in another cell is free in this one} -body {
    cellname create session_other
    load session_other
    box values 0 0 0 0
    set r [fuku::mos -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 40 -name csa_in]
    load fuku_test_top
    dict get $r instance
} -result csa_in

# --- the schematic is one instance per finger, never m= (DR-2)
test spice-1 {user's pair: 16 instances a device, no m=} -body {
    set t [slurp [file join $fuku::outdir fuku_pair_nfet_01v8_lvt_w2_l0p5_nf16_abba_d2.spice]]
    list [regexp -all -line {^XA[0-9]+ da ga s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5$} $t] \
         [regexp -all -line {^XB[0-9]+ db gb s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5$} $t] \
         [regexp -all {m=} $t] [regexp -line {^\.subckt \S+ da db ga gb s b$} $t]
} -result {16 16 0 1}

# --- the other primitives, a file each (a file that does not load fails the run)
foreach f {tests/mirror.tcl tests/mimarray.tcl tests/resarray.tcl tests/guardring.tcl tests/ringed.tcl tests/sizes.tcl tests/netlist.tcl tests/wire.tcl} {
    load fuku_test_top -silent
    set err [catch {source $f} msg]
    select clear
    set cur [cellname list self]
    test load-[file rootname [file tail $f]] "$f loads and leaves the edit cell as it was" \
        -body { list $err $msg $cur } -result {0 {} fuku_test_top}
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
if {$failed == 0 && $passed > 0} {
    set f [open [file join $root build tcltest.done] w]
    puts $f "$passed passed, $failed failed"
    close $f
    exit 0
}
exit 1
