# fuku/mos.tcl: fuku::mos, one multi-finger device with its body tap.
#   fuku::mos -dev nfet_01v8_lvt -w 5 -l 0.35 -nf 40 -name csa_in
# Ports of the subcircuit: d g s b. Source regions at the odd ends; one instance per finger.

proc fuku::mos {args} {
    set call mos
    set o [fuku::options $call {-dev *required -w 1 -l *required -nf 1 -name ""} $args]
    set devname [dict get $o -dev]
    set dev  [fuku::device $call $devname]
    set w    [fuku::um2nm $call -w [dict get $o -w]]
    set l    [fuku::um2nm $call -l [dict get $o -l]]
    set nf   [fuku::count $call -nf [dict get $o -nf] 1]
    set name [dict get $o -name]
    fuku::checksize $call $devname $w $l
    fuku::instcheck $call $name

    set cell "fuku_mos_${devname}_w[fuku::tag $w]_l[fuku::tag $l]_nf$nf"
    set regions {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend regions [expr {$i % 2 ? "d" : "s"}]
        if {$i < $nf} { lappend gates g }
    }
    set spec [dict create dev $dev w $w l $l regions $regions gates $gates \
        up {d} down s top g bot "" body b ports {d 1 g 2 s 3 b 4}]

    set model [dict get $dev -model]
    set body ""
    for {set i 0} {$i < $nf} {incr i} {
        append body "XM[expr {$i + 1}] d g s b $model w=[fuku::num $w] l=[fuku::num $l]\n"
    }
    return [fuku::make $call $cell {d g s b} [list fuku::draw::row $spec] $body $name]
}
