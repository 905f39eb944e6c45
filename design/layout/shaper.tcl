# design/layout/shaper.tcl: fuku_shaper, the band-pass shaper and its trim.
source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval fuku::layout::shaper {}

# fuku::layout::shaper -sizes FILE: draws fuku_shaper into fuku::outdir; returns its dict
proc fuku::layout::shaper {args} {
    begin shaper $args
    set g 2.0
    set ch 4.0
    # sh_in's lane, beside C2 and under the switches
    set lane 3.0
    # the cascode over C_c, its drain's via pads kept capm.11 clear of C_c's MIM
    set top [expr {max($h(c1) + $ch + $h(c2), $h(amp_cc) + 0.5 + $h(amp_cas))}]

    # C1 along the bottom, C_c at its right end with the cascode over it
    place shaper c1 0 0
    set xc [expr {$w(c1) + $g}]
    place shaper amp_cc $xc 0
    place shaper amp_cas [expr {$xc + ($w(amp_cc) - $w(amp_cas)) / 2.0}] [expr {$top - $h(amp_cas)}] v

    # top row from the right: the input device, C2, then R2 and R1 with their switches over them
    set y2 [expr {$h(c1) + $ch}]
    set x [expr {$w(c1) - $w(amp_in)}]
    place shaper amp_in $x [expr {$top - $h(amp_in)}]
    set x [expr {$x - $g - $w(c2)}]
    place shaper c2 $x $y2
    set x [expr {$x - $lane}]
    set y3 [expr {$y2 + max($h(r1), $h(r1x), $h(r2), $h(r2x)) + $lane}]
    foreach part {r2x r2 r1x r1} switch {sw2a sw2b sw1a sw1b} {
        set x [expr {$x - $w($part)}]
        place shaper $part $x $y2
        place shaper $switch [expr {$x + ($w($part) - $w($switch)) / 2.0}] $y3
        set x [expr {$x - $g}]
    }
    # R_pz at the left end, clear of csa_out's run down C1's edge
    place shaper rpz $g $y2

    shaper::wires
    labels {out c2/b trim0 sw1a/g trim1 sw1b/g vss amp_cc/b csa_out c1/b amp_hi amp_cc/t vcas amp_cas/g}
    return [finish fuku_shaper]
}

proc fuku::layout::shaper::wires {} {
    namespace import ::fuku::layout::*
    set s 0.4
    set n 0.3
    set p 0.8

    # tracks: vss over C1, csa_out under the top row, sh_in between the resistors and the
    # switches with the switches' body line over it, the trims over the switches
    lassign [bbox c1] - - - c1_top
    lassign [bbox c2] c2_left y2
    lassign [bbox r2] - - - r_top
    lassign [bbox sw1b] - sw_bot - sw_top
    # capm.11: the metal3 runs keep 1.34 um from C1's and C2's MIMs
    set y_vss [g [expr {$c1_top + 1.0}]]
    set y_csa [g [expr {$y2 - 1.2}]]
    set y_sh [g [expr {$r_top + 1.0}]]
    set y_body [g [expr {$sw_bot - 0.8}]]
    set y_trim1 [g [expr {$sw_top + 0.8}]]
    set y_trim0 [g [expr {$sw_top + 1.8}]]
    set x_sh [g [expr {$c2_left - 1.5}]]

    # csa_out: R_pz to C1's bottom plate, flush with its left edge
    lassign [pin c1/b] x1
    wire -from rpz/a0 -to c1/b -metal metal3 -width $s \
        -through [list [g [cx rpz/a0]] $y_csa [g [expr {$x1 + $s / 2.0}]] $y_csa]

    # rpz_m: R_pz's halves, high on their pins
    set y [g [expr {[lindex [pin rpz/b0] 1] + 1.5}]]
    wire -from rpz/b0 -to rpz/a1 -metal metal3 -width $s -through [list [g [cx rpz/b0]] $y]

    # sh_x: R_pz's far end and R1's near ends, down to C1's top plate bus
    lassign [pin c1/t] x1
    set x [g [expr {$x1 + 0.3}]]
    # low on R_pz's pin: the cell's metal2 passes its upper part
    set y [g [expr {[lindex [pin rpz/b1] 1] + 0.4}]]
    wire -from rpz/b1 -to c1/t -metal metal4 -width $s -through [list [g [cx rpz/b1]] $y $x $y]
    set y [g [cy c1/t]]
    foreach end {r1/a0 r1/b0 r1x/a0} {
        wire -from $end -to c1/t -metal metal4 -width $s -through [list [g [cx $end]] $y]
    }

    # r1x_m and r2x_m: each trimmed branch's halves, across its middle
    foreach part {r1x r2x} {
        lassign [pin $part/b0] - - - b0_top
        lassign [pin $part/a1] - a1_bot
        set y [g [expr {($b0_top + $a1_bot) / 2.0}]]
        wire -from $part/a1 -to $part/b0 -metal metal3 -width $s \
            -through [list [g [cx $part/a1]] $y [g [cx $part/b0]] $y]
    }

    # out: R2's near ends to C2's bottom plate, under the via that r2x_m lands high on r2x/b0
    set y [g [expr {[lindex [pin r2/a0] 1] + 1.0}]]
    wire -from r2/a0 -to c2/b -metal metal3 -width $s -through [list [g [cx r2/a0]] $y]
    foreach end {r2/b0 r2x/a0} {
        wire -from $end -to [list [g [cx $end]] $y metal3] -metal metal3 -width $s
    }

    # r1_a, r1_b, r2_a, r2_b: each branch's far end up to its switch's drain
    foreach part {r1 r1x r2 r2x} switch {sw1b sw1a sw2b sw2a} {
        set x [g [expr {[lindex [pin $switch/d] 2] - 0.16}]]
        set y [g [expr {[lindex [pin $part/b1] 1] + 0.4}]]
        wire -from $part/b1 -to $switch/d -metal metal3 -width $s -bend vh \
            -through [list [g [cx $part/b1]] $y [g [cx $part/b1]] [g [cy $switch/d]] $x [g [cy $switch/d]]]
    }

    # sh_in: the switches' sources, R1's and R2's far ends, up beside C2 to its top plate bus,
    # and on to the input gate
    set x [g [expr {[lindex [pin sw1b/s] 0] + 0.16}]]
    set y_c2 [g [cy c2/t]]
    wire -from sw1b/s -to c2/t -metal metal4 -width $s \
        -through [list $x [g [cy sw1b/s]] $x $y_sh $x_sh $y_sh $x_sh $y_c2]
    foreach switch {sw1a sw2b sw2a} {
        set x [g [expr {[lindex [pin $switch/s] 0] + 0.16}]]
        wire -from $switch/s -to [list $x $y_sh metal4] -metal metal4 -width $s -through [list $x [g [cy $switch/s]]]
    }
    foreach end {r1/a1 r2/a1} {
        set x [g [cx $end]]
        set y [g [expr {[lindex [pin $end] 1] + 0.4}]]
        wire -from $end -to [list $x $y_sh metal4] -metal metal4 -width $s -through [list $x $y]
    }
    lassign [pin c2/t] - - x2
    wire -from c2/t -to amp_in/g -metal metal4 -width $s -through [list [g [expr {$x2 - 0.3}]] $y_c2]

    # trim1 and trim0: over the switches, away from C1 and the CSA's nets
    foreach {a b y} [list sw1b sw2b $y_trim1 sw1a sw2a $y_trim0] {
        wire -from $a/g -to $b/g -metal metal4 -vmetal metal3 -width $s \
            -through [list [g [cx $a/g]] $y [g [cx $b/g]] $y]
    }

    # amp_d: the input device's drain to the cascode's source, over the top of C_c
    set x [g [expr {[lindex [pin amp_in/d] 2] - 0.16}]]
    set xs [g [expr {[lindex [pin amp_cas/s] 2] - 0.16}]]
    set y [g [cy amp_in/d]]
    wire -from amp_in/d -to amp_cas/s -metal metal4 -width $s -through [list $x $y $xs $y]

    # amp_hi: the cascode's drain down to C_c's top plate
    set x [g [expr {[lindex [pin amp_cas/d] 2] - 0.16}]]
    wire -from amp_cas/d -to amp_cc/t -metal metal4 -width $s -through [list $x [g [cy amp_cas/d]]]

    # vss: a track over C1 to C_c's bottom plate, each resistor's tap and the switches' body
    # line down to it; the input device and the cascode to the plate's upper end
    lassign [pin rpz/sub] x1
    wire -from [list [g [expr {$x1 - 0.3}]] $y_vss] -to amp_cc/b -metal metal3 -width $p
    foreach part {rpz r1 r1x r2 r2x} {
        set x [g [cx $part/sub]]
        wire -from $part/sub -to [list $x $y_vss metal3] -metal metal2 -width $n
    }
    set xl [g [expr {[lindex [bbox r1] 0] - 1.0}]]
    set xr [g [expr {[lindex [pin sw2a/b] 2] - 0.16}]]
    wire -from [list $xr $y_body] -to [list $xl $y_vss metal3] -metal metal2 -width $n -through [list $xl $y_body]
    # the bodies leave their buses down on metal1: a via pad on a body bus reaches m1.2 of the
    # source bus over it
    foreach switch {sw1b sw1a sw2b sw2a} {
        set x [g [expr {[lindex [pin $switch/b] 2] - 0.16}]]
        wire -from [list $x [g [cy $switch/b]]] -to [list $x $y_body metal2] -metal metal1 -width 0.2
    }
    # via2 stays off C_c's plate (capm.8)
    lassign [pin amp_in/b] - b_bot x2
    set x [g [expr {$x2 - 0.16}]]
    set y [g [expr {$b_bot - 0.6}]]
    set xp [g [expr {[lindex [pin amp_cc/b] 0] - 0.5}]]
    wire -from [list $x [g [cy amp_in/b]]] -to [list $x $y metal2] -metal metal1 -width 0.2
    wire -from [list $x $y] -to [list $xp $y metal3] -metal metal2 -width $n
    wire -from [list $xp $y] -to amp_cc/b -metal metal3 -width $s
    set x [g [expr {[lindex [pin amp_cas/b] 0] + 0.16}]]
    set y [g [cy amp_cas/b]]
    wire -from amp_cas/b -to amp_cc/b -metal metal2 -vmetal metal3 -width $n -through [list $x $y [g [cx amp_cc/b]] $y]
    # the input device's source bridged to its body on metal1, inside the buses
    lassign [pin amp_in/s] x1 - x2 s_top
    lassign [pin amp_in/b] - b_bot
    foreach k {1 3 5 7} {
        set x [g [expr {$x1 + $k * ($x2 - $x1) / 8.0}]]
        wire -from [list $x [g [expr {$s_top - 0.1}]]] -to [list $x [g [expr {$b_bot + 0.1}]]] -metal metal1 -width 0.2
    }
}
