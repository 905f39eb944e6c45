# design/layout/csa.tcl: fuku_csa, the charge-sensitive preamplifier.
source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval fuku::layout::csa {}

# fuku::layout::csa -sizes FILE: draws fuku_csa into fuku::outdir; returns its dict
proc fuku::layout::csa {args} {
    begin csa $args
    # gap between parts, and the routing channels between rows
    set g 2.0
    set ch 6.0


    # row 1: Cf, the T network's resistors, the input device in its ring with the cascode and
    # the follower over it, C_c
    place csa cf 0 0
    set xc [expr {$w(cf) + $g}]
    place csa rt $xc 0
    place csa rb $xc [expr {$h(rt) + $g}] h
    set xr [expr {$xc + max($w(rt), $w(rb)) + $g}]
    set mx [expr {($w(ring) - $w(in)) / 2.0}]
    place csa in [expr {$xr + $mx}] [expr {$h(ring) - $h(in)}]
    place csa ring 0 0
    set ytop [expr {$h(ring) + $h(ring) - $h(in) + $g}]
    place csa cas [expr {$xr + $g}] $ytop
    place csa fol [expr {$xr + $g + $w(cas) + $g}] $ytop
    place csa cc [expr {$xr + $w(ring) + $g}] 0
    set row1 [expr {max($h(cf), $h(rt) + $g + $h(rb), $ytop + max($h(cas), $h(fol)), $h(cc))}]

    # row 2, over a routing channel: the load's gate filter, the load mirror, the filter's capacitor
    set y2 [expr {$row1 + $ch}]
    place csa filt_r 0 $y2
    place csa load [expr {$w(filt_r) + $g}] $y2
    place csa filt_c [expr {$w(filt_r) + $g + $w(load) + $g}] $y2

    csa::wires
    labels {in rb/b1 vdd load/s vss ring/b vcas cas/g load_ref load/d0 csa_out fol/s}

    return [finish fuku_csa]
}

# the block's nets
proc fuku::layout::csa::wires {} {
    namespace import ::fuku::layout::*
    set s 0.4
    set p 0.8

    # tracks: the gap between r_t and r_b, the channel under row 2, the gap between the load and
    # its filter capacitor
    lassign [bbox rt] - - - rt_top
    lassign [bbox rb] - rb_bot - rb_top
    lassign [bbox load] - load_bot load_right
    lassign [bbox filt_c] filt_c_left
    set gap [expr {($rt_top + $rb_bot) / 2.0}]
    set chan [g [expr {$load_bot - 5.0}]]
    set chan2 [g [expr {$load_bot - 3.5}]]
    # capm.11: metal3 keeps 1.34 um from a MiM it is not part of
    set side [g [expr {$filt_c_left - 1.34 - 0.35}]]

    # in: Cf's top plate, r_b, the input gate
    set r [wire -from cf/t -to rb/b1 -metal metal4 -width $s]
    lassign [dict get $r points] - y x
    wire -from csa_in/g -to [list $x $y] -metal metal4 -vmetal metal3 -width $s \
        -through [list [g [cx csa_in/g]] $y]

    # csa_out: the follower's source, r_t, Cf's bottom plate
    set y [g [expr {$gap - 0.6}]]
    set x [g [cx rt/a0]]
    set xs [g [expr {([lindex [bbox cf] 2] + [lindex [bbox rt] 0]) / 2.0}]]
    wire -from fol/s -to rt/a0 -metal metal4 -width $s -bend vh \
        -through [list [g [expr {[lindex [pin fol/s] 0] + 0.16}]] $y $x $y]
    wire -from [list $x $y metal4] -to [list $xs $y metal3] -metal metal4 -width $s
    wire -from [list $xs $y] -to cf/b -metal metal3 -width $s

    # tm: r_t's taps to r_b
    # low on r_t's pin: the cell's metal2 passes its upper part
    wire -from rt/a1 -to rb/a0 -metal metal3 -width $s -bend vh \
        -through [list [g [cx rt/a1]] [g [expr {[lindex [pin rt/a1] 1] + 0.4}]]]
    set y [g [expr {$gap + 0.6}]]
    set x [g [cx rt/b0]]
    wire -from rt/b0 -to rb/a0 -metal metal4 -vmetal metal3 -width $s \
        -through [list $x [g [expr {[lindex [pin rt/b0] 1] + 0.6}]] $x $y [g [cx rb/a0]] $y]

    # rb_m: r_b's two halves
    set y [g [expr {$rb_top - 3.0}]]
    wire -from rb/a1 -to rb/b0 -metal metal4 -vmetal metal3 -width $s \
        -through [list [g [cx rb/a1]] $y [g [cx rb/b0]] $y]

    # csa_d: the input device's drain to the cascode. A via lands on a bus at its end, over the
    # end region's own strap: elsewhere the cell's other metal1 lies m1.2 from the bus.
    set y [g [cy csa_in/d]]
    wire -from csa_in/d -to cas/s -metal metal2 -width $s \
        -through [list [g [expr {[lindex [pin csa_in/d] 0] + 0.16}]] $y [g [expr {[lindex [pin cas/s] 0] + 0.16}]] $y]

    # csa_hi: the cascode's drain, the follower's gate, C_c and the load's drain strap
    set xd [g [cx load/d1]]
    wire -from cas/d -to load/d1 -metal metal4 -vmetal metal3 -width $s \
        -through [list [g [expr {[lindex [pin cas/d] 2] - 0.16}]] $chan $xd $chan]
    wire -from fol/g -to [list [g [cx fol/g]] $chan metal4] -metal metal3 -width $s
    wire -from cc/t -to [list $xd $chan metal4] -metal metal4 -width $s -bend vh

    # load_ref: the load's diode, out past its straps, and the filter's far end
    set y [g [cy load/d0]]
    wire -from load/d0 -to [list $side $y metal4] -metal metal3 -width 0.3
    wire -from [list $side $y] -to load/g0 -metal metal4 -width $s
    wire -from filt_r/a0 -to load/g0 -metal metal4 -vmetal metal3 -width $s \
        -through [list [g [cx filt_r/a0]] [g [cy load/g0]]]

    # load_g: the filter resistor, the load's gate strap, the filter capacitor
    lassign [pin load/g] - gy1
    wire -from filt_r/b1 -to load/g -metal metal4 -vmetal metal3 -width $s \
        -through [list [g [cx filt_r/b1]] [g [expr {$gy1 + 1.0}]]]
    wire -from filt_c/t -to load/g -metal metal4 -width $s

    # load_fm: the filter resistor's halves, under its pins' middle
    wire -from filt_r/b0 -to filt_r/a1 -metal metal3 -width $s \
        -through [list [g [cx filt_r/b0]] [g [expr {[lindex [pin filt_r/b0] 1] + 0.3}]]]

    # vdd: the load's source and well straps, the filter capacitor, the follower's drain
    lassign [pin load/s] - sy1 - sy2
    foreach f {0.05 0.25 0.45} {
        set y [g [expr {$sy1 + $f * ($sy2 - $sy1)}]]
        wire -from load/s -to filt_c/b -metal metal3 -width $p -through [list [g [cx load/s]] $y]
        set y [g [expr {$y + 4.0}]]
        wire -from load/b -to filt_c/b -metal metal3 -width $p -through [list [g [cx load/b]] $y]
    }
    set x [g [expr {[lindex [pin fol/d] 2] - 0.16}]]
    wire -from fol/d -to load/s -metal metal4 -vmetal metal3 -width $p \
        -through [list $x $chan2 [g [cx load/s]] $chan2]

    # vss: the ring, the input device's source and body, the cascode, the follower, r_t, C_c
    # the source, body and ring bridged on metal1, so no via lands on their buses
    lassign [pin csa_in/s] x1 - x2 top
    lassign [pin ring/b] - bot
    set xb [g [expr {[lindex [pin cas/b] 2] - 0.16}]]
    set xf [g [expr {[lindex [pin fol/b] 2] - 0.16}]]
    set ym [g [expr {($top + $bot) / 2.0}]]
    foreach x [list $xb $xf [g [expr {$x1 + 0.6 * ($x2 - $x1)}]] [g [expr {$x2 - 1.0}]]] {
        wire -from [list $x [g [expr {$top - 0.2}]]] -to [list $x [g [expr {$bot + 0.2}]]] -metal metal1 -width $s
    }
    # the cascode's and the follower's taps down to the ring, on metal1 inside their buses
    lassign [bbox ring] - - - ring_top
    foreach part {cas fol} x [list $xb $xf] {
        wire -from [list $x [g [cy $part/b]]] -to [list $x [g [expr {$ring_top - 0.1}]]] -metal metal1 -width 0.2
    }
    wire -from rt/b1 -to ring/b -metal metal3 -width $s -through [list [g [cx rt/b1]] [g [cy ring/b]]]
    wire -from cc/b -to ring/b -metal metal3 -width $p \
        -through [list [g [expr {[lindex [pin ring/b] 2] - 1.5}]] [g [expr {[lindex [pin cc/b] 1] + 0.5}]]]
}
