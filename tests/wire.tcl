# tests/wire.tcl: tcltest of fuku::wire and fuku::pinlabel (fuku/wire.tcl). Sourced by tests/run.tcl.

# a parent with two mos and a mim, the wire drawn in it; returns the parent's name. The last
# test's parents go first.
set wire_cells {}
proc wire_parent {tag} {
    load fuku_test_top
    foreach c $::wire_cells { catch {cellname delete $c} }
    set parent wire_parent_$tag
    set ::wire_cells [list $parent ${parent}_flat]
    cellname create $parent
    load $parent
    box values 0 0 0 0
    fuku::mos -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 4 -name wa
    box values 2000 0 2000 0
    fuku::mos -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 4 -name wb
    box values 0 2000 0 2000
    fuku::mimarray -unit_um 5 -count 1 -name wc
    return $parent
}

# the parent flattened: Magic's DRC count, and its ext2spice netlist's text
proc wire_check {parent} {
    select top cell
    flatten ${parent}_flat
    load ${parent}_flat
    select top cell
    drc check
    drc catchup
    set n [drc listall count total]
    set dir [file join $::fuku::outdir wire $parent]
    file mkdir $dir
    set here [pwd]
    cd $dir
    set err [catch {
        extract all
        ext2spice lvs
        ext2spice -o ${parent}_flat.spice
    } msg]
    cd $here
    load fuku_test_top
    if {$err} { error "extract $parent: $msg" }
    return [list $n [slurp [file join $dir ${parent}_flat.spice]]]
}

# {fets with net on a diffusion, fets with net on the gate} of an ext2spice netlist
proc fets_on {text net} {
    set d 0
    set g 0
    foreach line [split $text \n] {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__nfet} $line -> a gate b]} continue
        if {$a eq $net || $b eq $net} { incr d }
        if {$gate eq $net} { incr g }
    }
    return [list $d $g]
}

test wire-good-1 {wa's drain to wb's gate on metal2, a via1 at each end: DRC clean; the drain fingers of wa and the gates of wb on one net} -body {
    set p [wire_parent good1]
    set r [fuku::wire -from wa/d -to wb/g -metal metal2 -width 0.3]
    fuku::pinlabel -net x -on wa/d
    lassign [wire_check $p] n text
    list $n [dict get $r metal] [dict get $r vias] [fets_on $text x]
} -result {0 metal2 2 {4 4}}
test wire-good-2 {without the wire, wb's gates are not on x} -body {
    set p [wire_parent good2]
    fuku::pinlabel -net x -on wa/d
    lassign [wire_check $p] n text
    fets_on $text x
} -result {4 0}
test wire-good-3 {a bend through two points, vertical runs on metal3, horizontal on metal4, a via stack at each change; on a bus the via lands at its end} -body {
    set p [wire_parent good3]
    set r [fuku::wire -from wa/g -to wb/s -metal metal4 -vmetal metal3 -width 0.4 -through {2 6 20.175 6}]
    fuku::pinlabel -net y -on wa/g
    lassign [wire_check $p] n text
    list $n [dict get $r vias] [lrange [dict get $r points] 2 7] [fets_on $text y]
} -result {0 8 {2 1.855 2 6 20.175 6} {4 4}}
test wire-good-4 {to a point: no via there, and the path ends on it} -body {
    set p [wire_parent good4]
    set r [fuku::wire -from wb/d -to {30 3} -metal metal2]
    load fuku_test_top
    list [dict get $r vias] [lrange [dict get $r points] end-1 end] [dict get $r width_um]
} -result {1 {30 3} 0.14}

test wire-good-5 {over the devices on metal5: a via stack from metal1 at each end, DRC clean, the same net} -body {
    set p [wire_parent good5]
    set r [fuku::wire -from wa/g -to wb/s -metal metal5 -width 1.6 -through {2 7}]
    fuku::pinlabel -net z -on wa/g
    lassign [wire_check $p] n text
    list $n [dict get $r vias] [fets_on $text z]
} -result {0 8 {4 4}}

test wire-bad-1 {a layer that is no metal} -body {
    wire_parent bad1
    set err [catch {fuku::wire -from wa/d -to wb/g -metal poly} msg]
    load fuku_test_top
    list $err $msg
} -result {1 {fuku: wire: -metal poly is not one of metal1 metal2 metal3 metal4 metal5}}
test wire-bad-2 {a pin the cell does not have} -body {
    wire_parent bad2
    set err [catch {fuku::wire -from wa/d -to wb/q -metal metal2} msg]
    load fuku_test_top
    list $err $msg
} -result {1 {fuku: wire: wb (fuku_mos_nfet_01v8_lvt_w1_l0p35_nf4) has no pin q (pins: d, s, g, b)}}
test wire-bad-3 {an instance the edit cell does not hold} -body {
    wire_parent bad3
    set err [catch {fuku::wire -from nope/d -to wb/g -metal metal2} msg]
    load fuku_test_top
    list $err $msg
} -result {1 {fuku: wire: no instance nope in the edit cell}}
test wire-bad-4 {a width under the metal's least, and one off the 0.01 um grid} -body {
    wire_parent bad4
    set a [catch {fuku::wire -from wa/d -to wb/g -metal metal3 -width 0.29} ma]
    set b [catch {fuku::wire -from wa/d -to wb/g -metal metal2 -width 0.145} mb]
    set c [catch {fuku::wire -from wa/d -to wb/g -metal metal5 -width 1.59} mc]
    load fuku_test_top
    list $a [string match "fuku: wire: -width 0.29 um: *" $ma] $b [string match "fuku: wire: -width 0.145 um: *" $mb] \
        $c [string match "fuku: wire: -width 1.59 um: want at least 1.6 um*" $mc]
} -result {1 1 1 1 1 1}
test wire-bad-5 {-through with an odd count, a point on no metal, an end that is neither pin nor point} -body {
    wire_parent bad5
    set a [catch {fuku::wire -from wa/d -to wb/g -metal metal2 -through {1 2 3}} ma]
    set b [catch {fuku::wire -from {1 2 poly} -to wb/g -metal metal2} mb]
    set c [catch {fuku::wire -from wa -to wb/g -metal metal2} mc]
    load fuku_test_top
    list $a $ma $b $mb $c $mc
} -result {1 {fuku: wire: -through wants x y pairs} 1 {fuku: wire: -from: poly is not one of metal1 metal2 metal3 metal4 metal5} 1 {fuku: wire: 'wa' is not instance/pin}}
test wire-bad-6 {a refused wire paints nothing} -body {
    set p [wire_parent bad6]
    select top cell
    set before [box values]
    catch {fuku::wire -from wa/d -to wb/q -metal metal2 -through {40 40}}
    select top cell
    set after [box values]
    load fuku_test_top
    expr {$before eq $after}
} -result 1

test pinlabel-1 {a port label on the pin's metal, numbered after the last port} -body {
    wire_parent label1
    set a [fuku::pinlabel -net vss -on wa/s]
    set b [fuku::pinlabel -net vdd -on wb/d]
    load fuku_test_top
    list [dict get $a layer] [dict get $a index] [dict get $b index]
} -result {metal1 1 2}
test pinlabel-2 {a net that is no plain name, and a pin that does not exist} -body {
    wire_parent label2
    set a [catch {fuku::pinlabel -net {v ss} -on wa/s} ma]
    set b [catch {fuku::pinlabel -net vss -on wa/q} mb]
    load fuku_test_top
    list $a [string match "fuku: pinlabel: -net*" $ma] $b [string match "fuku: pinlabel: wa * has no pin q*" $mb]
} -result {1 1 1 1}
