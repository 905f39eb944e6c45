# fuku/pair.tcl: fuku::pair, two matched devices on one diffusion with a common source.
#   fuku::pair -dev nfet_01v8_lvt -w 2 -l 0.5 -nf 16 -pattern ABBA -dummies 2
# -nf is fingers per device. ABBA: single fingers A B B A ..., drains at the ends.
# ABAB: two-finger units A B A B ..., each unit's fingers share a drain, sources at the ends.
# Dummies at each end: their regions and gates join the end region's net (drain A for ABBA,
# the source for ABAB), so that each is shorted and drops out of the comparison.
# Ports of the subcircuit: da db ga gb s b. One instance per finger.

proc fuku::pair {args} {
    set call pair
    set o [fuku::options $call {-dev *required -w 1 -l *required -nf 2 -pattern ABBA -dummies 1 -name ""} $args]
    set devname [dict get $o -dev]
    set dev  [fuku::device $call $devname]
    set w    [fuku::um2nm $call -w [dict get $o -w]]
    set l    [fuku::um2nm $call -l [dict get $o -l]]
    set nf   [fuku::count $call -nf [dict get $o -nf] 1]
    set nd   [fuku::count $call -dummies [dict get $o -dummies] 0]
    set pat  [string toupper [dict get $o -pattern]]
    set name [dict get $o -name]
    if {$pat ni {ABBA ABAB}} {
        fuku::fail $call "-pattern $pat is not ABBA or ABAB"
    }
    if {$nf % 2} {
        fuku::fail $call "-nf $nf is odd; $pat needs an even count of fingers a device"
    }
    fuku::checksize $call $devname $w $l
    fuku::instcheck $call $name

    set cell "fuku_pair_${devname}_w[fuku::tag $w]_l[fuku::tag $l]_nf${nf}_[string tolower $pat]_d$nd"
    # fingers and regions of the core
    set fingers {}
    set regions {}
    if {$pat eq "ABBA"} {
        for {set k 0} {$k < $nf / 2} {incr k} { lappend fingers A B B A }
        for {set i 0} {$i <= 2 * $nf} {incr i} {
            if {$i % 2} {
                lappend regions s
            } else {
                set f [lindex $fingers [expr {$i == 0 ? 0 : $i - 1}]]
                lappend regions [expr {$f eq "A" ? "da" : "db"}]
            }
        }
        set edge da
    } else {
        for {set k 0} {$k < $nf / 2} {incr k} { lappend fingers A A B B }
        for {set i 0} {$i <= 2 * $nf} {incr i} {
            if {$i % 2} {
                set f [lindex $fingers $i]
                lappend regions [expr {$f eq "A" ? "da" : "db"}]
            } else {
                lappend regions s
            }
        }
        set edge s
    }
    set gates {}
    foreach f $fingers { lappend gates [expr {$f eq "A" ? "ga" : "gb"}] }
    # dummies at both ends
    set dum {}
    set dreg {}
    for {set i 0} {$i < $nd} {incr i} { lappend dum "~"; lappend dreg $edge }
    set gates [concat $dum $gates $dum]
    set regions [concat $dreg $regions $dreg]

    set spec [dict create dev $dev w $w l $l regions $regions gates $gates \
        up {da db} down s top ga bot gb body b ports {da 1 db 2 ga 3 gb 4 s 5 b 6}]

    set model [dict get $dev -model]
    set body ""
    set n(A) 0
    set n(B) 0
    for {set i 0} {$i < [llength $gates]} {incr i} {
        set g [lindex $gates $i]
        if {$g eq "~"} continue
        set left  [lindex $regions $i]
        set right [lindex $regions [expr {$i + 1}]]
        set d [expr {$left eq "s" ? $right : $left}]
        set x [expr {$g eq "ga" ? "A" : "B"}]
        incr n($x)
        append body "X$x$n($x) $d $g s b $model w=[fuku::num $w] l=[fuku::num $l]\n"
    }
    return [fuku::make $call $cell {da db ga gb s b} [list fuku::draw::row $spec] $body $name]
}
