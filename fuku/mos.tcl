# fuku/mos.tcl: fuku::mos, one multi-finger device with its body tap.
#   fuku::mos -dev nfet_01v8_lvt -w 5 -l 0.35 -nf 40 -name csa_in
#   fuku::mos -dev nfet_01v8_lvt -w 5 -l 0.35 -nf 112 -strap -name csa_in
# Ports of the subcircuit: d g s b. Source regions at the odd ends; one instance per finger.
# -strap: the gate's bar over the drain bus, strapped on metal1 along the row. Without it the
# bar is fed from one end through li, some kOhm over a long row, whose noise a low-noise input
# device cannot take.

proc fuku::mos {args} {
    set call mos
    set o [fuku::options $call {-dev *required -w 1 -l *required -nf 1 -strap *flag -name ""} $args]
    set devname [dict get $o -dev]
    set dev  [fuku::device $call $devname]
    set w    [fuku::um2nm $call -w [dict get $o -w]]
    set l    [fuku::um2nm $call -l [dict get $o -l]]
    set nf   [fuku::count $call -nf [dict get $o -nf] 1]
    set name [dict get $o -name]
    set strap [dict get $o -strap]
    fuku::checksize $call $devname $w $l
    fuku::instcheck $call $name

    set cell "fuku_mos_${devname}_w[fuku::tag $w]_l[fuku::tag $l]_nf$nf[expr {$strap ? "_st" : ""}]"
    set regions {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend regions [expr {$i % 2 ? "d" : "s"}]
        if {$i < $nf} { lappend gates g }
    }
    set spec [dict create dev $dev w $w l $l regions $regions gates $gates \
        up {d} down s top g bot "" body b ports {d 1 g 2 s 3 b 4} strap $strap]

    set model [dict get $dev -model]
    set body ""
    for {set i 0} {$i < $nf} {incr i} {
        append body "XM[expr {$i + 1}] d g s b $model w=[fuku::num $w] l=[fuku::num $l]\n"
    }
    return [fuku::make $call $cell {d g s b} [list fuku::draw::row $spec] $body $name]
}
