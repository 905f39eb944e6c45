# design/layout/rebalance.tcl: fuku_rebalance, the gated baseline rebalance.
source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval fuku::layout::rebalance {
    # the tails' escapes: net {x y} in the block's um, where each ends on metal3 at its top edge
    variable ends {}
}

# fuku::layout::rebalance -sizes FILE: draws fuku_rebalance into fuku::outdir; returns its dict
proc fuku::layout::rebalance {args} {
    begin rebalance $args
    set g 2.0
    set ch 4.0

    # the hold capacitor at the left; at its right, the correction source's resistor and rows of
    # the small devices over it, from the correction source up to the error amplifier
    # the vss spine runs between the capacitor and the rows, capm.11's 1.34 um from the MIM
    place rebalance hold 0 0
    set x0 [expr {$w(hold) + 3.5}]
    place rebalance corr_rs $x0 0
    set y [expr {$h(corr_rs) + $ch}]
    place rebalance corr $x0 $y
    set y [expr {$y + $h(corr) + $ch}]
    row $x0 $y $g {buf_pair buf_load sw_b}
    set y [expr {$y + max($h(buf_pair), $h(buf_load), $h(sw_b)) + $ch}]
    row $x0 $y $g {sw_c sw_ap sw_a inv_p inv_n ea_gate}
    set y [expr {$y + max($h(sw_c), $h(sw_ap), $h(sw_a), $h(inv_p), $h(inv_n), $h(ea_gate)) + $ch}]
    row $x0 $y $g {ea_pair ea_load}

    rebalance::wires
    rebalance::escapes
    labels {in corr/d sample ea_gate/g vdd ea_load/b vss buf_pair/b vbl ea_pair/ga
                       csa_out ea_pair/gb ea_tail ea_gate/s hold corr/g buf_tail buf_pair/s}
    return [finish fuku_rebalance]
}

proc fuku::layout::rebalance::wires {} {
    namespace import ::fuku::layout::*
    set s 0.4
    set n 0.3

    # channels: A over r_s, B under the buffer's row (the hold's own), C and D between the rows
    lassign [bbox hold] - - hold_right hold_top
    lassign [bbox corr_rs] rs_left - - rs_top
    lassign [bbox corr] - corr_bot - corr_top
    lassign [bbox buf_pair] - row2_bot
    lassign [bbox buf_load] - - - row2_top
    lassign [bbox sw_c] - row3_bot
    lassign [bbox ea_gate] - - - row3_top
    lassign [bbox ea_pair] - row4_bot
    set spine_vss [g [expr {$hold_right - 0.14 + 1.34 + 0.45}]]
    lassign [bbox sw_b] - - right
    set spine_vdd [g [expr {$right + 1.0}]]
    set a1 [g [expr {$rs_top + 1.0}]]
    set a2 [g [expr {$corr_bot - 1.0}]]
    set b1 [g [expr {$row2_bot - 1.0}]]
    set b2 [g [expr {$corr_top + 1.5}]]
    set c1 [g [expr {$row2_top + 1.0}]]
    set c2 [g [expr {$row2_top + 2.0}]]
    set c3 [g [expr {$row2_top + 3.0}]]
    set d [expr {($row4_bot - $row3_top) / 5.0}]
    foreach k {1 2 3 4} { set d$k [g [expr {$row3_top + $k * $d}]] }

    # hold: the capacitor's top plate, down over its own plate, to the buffer's input, the
    # correction source's gate and sw_b; in channel B, which no switched wire enters
    set xh [g [cx corr/g]]
    wire -from hold/t -to corr/g -metal metal4 -vmetal metal4 -width $s -through [list [g [cx hold/t]] $b1 $xh $b1]
    wire -from [list $xh $b1 metal4] -to buf_pair/ga -metal metal3 -width $s
    wire -from sw_b/d -to [list $xh $b1 metal4] -metal metal4 -vmetal metal3 -width $s -through [list [g [cx sw_b/d]] $b1]

    # vss: a spine between the capacitor and the rows; the capacitor's plate, the pairs' taps, r_s
    lassign [bbox hold] - hb - ht
    wire -from [list $spine_vss [g [expr {$hb + 1.0}]]] -to [list $spine_vss [g [expr {$ht - 0.5}]]] -metal metal3 -width 0.8
    wire -from hold/b -to [list $spine_vss [g [expr {$hb + 2.0}]]] -metal metal3 -width 0.8
    foreach part {buf_pair ea_pair} {
        set y [g [cy $part/b]]
        wire -from $part/b -to [list $spine_vss $y metal3] -metal metal2 -width $n \
            -through [list [g [expr {[lindex [pin $part/b] 0] + 0.16}]] $y]
    }
    # low on r_s's pin: the cell's metal2 passes its upper part
    wire -from [list $spine_vss $a1 metal3] -to corr_rs/b1 -metal metal4 -vmetal metal3 -width $s \
        -through [list [g [cx corr_rs/b1]] $a1 [g [cx corr_rs/b1]] [g [expr {[lindex [pin corr_rs/b1] 1] + 0.4}]]]
    foreach part {inv_p inv_n} {
        lassign [pin $part/s] sx1 - sx2
        lassign [pin $part/b] bx1 by1 bx2 by2
        set x [g [expr {(max($sx1, $bx1) + min($sx2, $bx2)) / 2.0}]]
        wire -from [list $x [g [cy $part/s]]] -to [list $x [g [cy $part/b]]] -metal metal1 -width 0.14
    }

    # the inverter's source, bridged to its tap, over the top of the block and down beside it
    set yt [g [expr {$ht - 0.8}]]
    set x [g [expr {([lindex [bbox inv_n] 2] + [lindex [bbox ea_gate] 0]) / 2.0}]]
    set y [g [cy inv_n/b]]
    wire -from [list $spine_vss $yt metal3] -to [list $x $y metal2] -metal metal4 -vmetal metal3 -width $n \
        -through [list $x $yt]
    wire -from [list $x $y] -to inv_n/b -metal metal2 -width $n

    # r_s and the correction source's source
    wire -from corr_rs/b0 -to corr_rs/a1 -metal metal3 -width $s \
        -through [list [g [cx corr_rs/b0]] [g [expr {[lindex [pin corr_rs/b0] 1] + 0.3}]]]
    set x [g [cx corr/s]]
    wire -from corr_rs/a0 -to [list $x $a2 metal2] -metal metal4 -vmetal metal3 -width $s \
        -through [list [g [cx corr_rs/a0]] $a2]
    wire -from [list $x $a2] -to corr/s -metal metal2 -width $n

    # the buffer: its drain to its load's diode, its output to the load, its own gate and sw_c
    foreach {pair load} {buf_pair buf_load ea_pair ea_load} {
        set y [g [cy $pair/da]]
        wire -from $pair/da -to $load/d0 -metal metal2 -width $n \
            -through [list [g [expr {[lindex [pin $pair/da] 2] - 0.16}]] $y [g [expr {[lindex [pin $load/d0] 0] + 0.16}]] $y]
        wire -from $load/g -to $load/d0 -metal metal2 -width $n
    }
    # the row of switches reaches its channels on metal2: its pins lie too close for metal3 pads
    wire -from sw_c/d -to buf_load/d1 -metal metal4 -vmetal metal2 -width $n \
        -through [list [g [cx sw_c/d]] $c1 [g [expr {[lindex [pin buf_load/d1] 0] + 0.16}]] $c1]
    wire -from buf_pair/db -to [list [g [cx buf_pair/db]] $c1 metal4] -metal metal3 -width $s
    wire -from buf_pair/gb -to [list [g [cx buf_pair/gb]] $c1 metal4] -metal metal3 -width $s

    # mid: the switches' sources, sw_b's source and well
    set x [g [cx sw_b/s]]
    wire -from sw_c/s -to [list $x $c2 metal3] -metal metal4 -vmetal metal2 -width $n \
        -through [list [g [cx sw_c/s]] $c2]
    wire -from sw_b/s -to [list $x $c2 metal4] -metal metal3 -width $n
    foreach part {sw_ap sw_a} {
        wire -from $part/s -to [list [g [cx $part/s]] $c2 metal4] -metal metal2 -width $n
    }
    lassign [pin sw_b/s] sx1 - sx2
    lassign [pin sw_b/b] bx1 - bx2
    set x [g [expr {(max($sx1, $bx1) + min($sx2, $bx2)) / 2.0}]]
    wire -from [list $x [g [cy sw_b/s]]] -to [list $x [g [cy sw_b/b]]] -metal metal1 -width 0.2

    # sample and sample_b: the gates and the inverter, in channel D
    set last [g [cx ea_gate/g]]
    wire -from sw_c/g -to ea_gate/g -metal metal4 -vmetal metal2 -width $n \
        -through [list [g [cx sw_c/g]] $d1 $last $d1]
    foreach part {sw_a inv_p inv_n} {
        wire -from $part/g -to [list [g [cx $part/g]] $d1 metal4] -metal metal2 -width $n
    }
    set xb [g [expr {[lindex [bbox sw_b] 0] - 1.5}]]
    wire -from sw_ap/g -to [list $xb $d2 metal4] -metal metal4 -vmetal metal2 -width $n \
        -through [list [g [cx sw_ap/g]] $d2]
    foreach part {inv_p inv_n} {
        wire -from $part/d -to [list [g [cx $part/d]] $d2 metal4] -metal metal2 -width $n
    }
    wire -from sw_b/g -to [list $xb $d2 metal3] -metal metal2 -width $n -bend hv \
        -through [list $xb [g [cy sw_b/g]]]
    wire -from [list $xb [g [cy sw_b/g]] metal2] -to [list $xb $d2 metal4] -metal metal3 -width $n

    # ea_out: the pair's drain, the load's output, the switches' drains
    set x [g [expr {[lindex [pin ea_load/d1] 0] + 0.16}]]
    wire -from ea_pair/db -to ea_load/d1 -metal metal4 -vmetal metal3 -width $s \
        -through [list [g [cx ea_pair/db]] $d3 $x $d3]
    foreach part {sw_ap sw_a} {
        wire -from $part/d -to [list [g [cx $part/d]] $d3 metal4] -metal metal2 -width $n
    }

    # ea_s: the pair's source to its tail switch
    set x [g [expr {[lindex [pin ea_pair/s] 2] - 0.16}]]
    wire -from ea_pair/s -to [list [g [cx ea_gate/d]] $d4 metal2] -metal metal4 -vmetal metal3 -width $n \
        -through [list $x $d4]
    wire -from ea_gate/d -to [list [g [cx ea_gate/d]] $d4] -metal metal2 -width $n

    # vdd: a spine at the right; the loads, and the row of switches' wells on metal1 under them
    wire -from [list $spine_vdd $b2] -to [list $spine_vdd [g [cy ea_load/b]]] -metal metal3 -width 0.8
    set y [g [cy ea_load/b]]
    wire -from ea_load/b -to [list $spine_vdd $y metal3] -metal metal2 -width $n \
        -through [list [g [expr {[lindex [pin ea_load/b] 2] - 0.16}]] $y]
    # the buffer's load under sw_b's source, through channel B
    set x [g [expr {([lindex [bbox buf_load] 2] + [lindex [bbox sw_b] 0]) / 2.0}]]
    wire -from buf_load/b -to [list $spine_vdd $b2 metal3] -metal metal4 -vmetal metal3 -width $n \
        -through [list [g [expr {[lindex [pin buf_load/b] 2] - 0.16}]] [g [cy buf_load/b]] $x [g [cy buf_load/b]] $x $b2]
    foreach load {buf_load ea_load} {
        lassign [pin $load/s] sx1 - sx2
        set x [g [expr {($sx1 + $sx2) / 2.0}]]
        wire -from [list $x [g [cy $load/s]]] -to [list $x [g [cy $load/b]]] -metal metal1 -width 0.2
    }
    set yw [g [expr {$row3_bot - 0.4}]]
    foreach part {sw_c sw_ap inv_p} {
        set x [g [cx $part/b]]
        wire -from [list $x [g [cy $part/b]]] -to [list $x $yw] -metal metal1 -width 0.2
    }
    set xe [g [expr {[lindex [pin inv_p/b] 2] + 0.6}]]
    wire -from [list [g [cx sw_c/b]] $yw] -to [list $xe $yw] -metal metal1 -width 0.2
    wire -from [list $xe $yw metal1] -to [list $spine_vdd $c3 metal3] -metal metal4 -vmetal metal3 -width $s \
        -through [list $xe $c3]
}

# the two tails' pins lie inside the rows, between metal2 and metal4 wires where no stack fits;
# each leaves on metal2 to the right margin and rises on metal3 to the block's top edge
proc fuku::layout::rebalance::escapes {} {
    namespace import ::fuku::layout::*
    variable ends
    set n 0.3
    lassign [bbox] - - - top
    lassign [bbox buf_pair] - row2_bot
    lassign [bbox ea_gate] - row3_bot
    set ye [g [expr {$top - 0.15}]]

    # ea_tail: off the tail switch's source to its left, under the row, up beside the vdd spine
    set x1 [g [expr {[lindex [pin ea_gate/s] 0] - 0.33}]]
    set y1 [g [expr {$row3_bot - 0.5}]]
    set xe [g [expr {[lindex [bbox sw_b] 2] - 0.14}]]
    # on metal1 under the row: sample_b's metal2 riser stands in channel C
    wire -from ea_gate/s -to [list $xe $y1 metal3] -metal metal1 -width 0.23 -through [list $x1 [g [cy ea_gate/s]] $x1 $y1]
    wire -from [list $xe $y1] -to [list $xe $ye] -metal metal3 -width $n
    dict set ends ea_tail [list $xe $ye]

    # buf_tail: the pair's source bus at its end, down into channel B, clear of sw_b's drain
    set x2 [g [expr {[lindex [pin buf_pair/s] 2] - 0.16}]]
    set y2 [g [expr {$row2_bot - 0.42}]]
    set xb [g [expr {$xe - 1.05}]]
    wire -from buf_pair/s -to [list $xb $y2 metal3] -metal metal2 -width $n -through [list $x2 $y2]
    wire -from [list $xb $y2] -to [list $xb $ye] -metal metal3 -width $n
    dict set ends buf_tail [list $xb $ye]
}
