# design/layout/bias.tcl: fuku_bias, the bias network.
source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval fuku::layout::bias {
    # the vdd rail over the pfet mirrors: its y in the block's um, for the top's stack
    variable vdd_rail 0
}

# fuku::layout::bias -sizes FILE: draws fuku_bias into fuku::outdir; returns its dict
proc fuku::layout::bias {args} {
    begin bias $args
    set g 2.0
    set ga 1.5
    set ch 7.0

    # row A: the gate filters' capacitors and resistors, V_cas's capacitor; the resistors
    # upside down at the row's top, so that every pin faces the mirrors
    place bias nf_c 0 0
    set x [expr {$w(nf_c) + $ga}]
    set top [expr {max($h(nf_c), $h(pf_c), $h(vcas_c))}]
    place bias nf_r $x [expr {$top - $h(nf_r)}] v
    place bias vbl_r $x $ch
    set x [expr {$x + $w(nf_r) + $ga}]
    place bias pf_r $x [expr {$top - $h(pf_r)}] v
    set x [expr {$x + $w(pf_r) + $ga}]
    place bias pf_c $x 0
    set x [expr {$x + $w(pf_c) + $ga}]
    place bias vcas_c $x 0
    set x [expr {$x + $w(vcas_c) + $ga}]
    place bias vcas_r $x [expr {$top - $h(vcas_r)}] v
    place bias vcas [expr {$x + $w(vcas_r) + $ga}] [expr {$top - $h(vcas)}]
    lassign [bbox vbl_r] - - vx2
    place bias vbl [expr {$vx2 + $ga}] $ch

    # row B: the mirrors, upside down, gates towards row A; p2 over p1's left end, in the
    # channel under n3, clear of p1's third drain
    set y [expr {$top + $ch}]
    set hb [expr {max($h(n1), $h(n2), $h(p1))}]
    set x 0
    foreach part {n1 n2 p1} {
        place bias $part $x [expr {$y + $hb - $h($part)}] v
        set x [expr {$x + $w($part) + $g}]
    }
    lassign [bbox p1] p1_left
    place bias p2 [expr {$p1_left + 4.5}] [expr {$y + $hb + 2.2}]

    # row C: n3, the loop's tails
    place bias n3 0 [expr {$y + $hb + $ch}]

    bias::wires
    labels {rp n1/g0 vss n3/b vdd p1/s csa_out n1/d2 load_ref n2/d0 out n2/d1 amp_hi p1/d1
                 vcas p1/d2 vbl p2/d0 ea_tail n3/d1 buf_tail n3/d2}
    return [finish fuku_bias]
}

proc fuku::layout::bias::wires {} {
    namespace import ::fuku::layout::*
    set s 0.3
    set p 0.8

    # channel L, between row A and the mirrors: metal2 tracks. Pins above drop to them on
    # metal1, pins below rise on metal3 (metal4 from a capacitor's top plate).
    lassign [bbox nf_c] - - - top
    lassign [bbox p1] - rowb_bot - rowb_top
    set t0 [g [expr {$top + 1.0}]]
    set t1 [g [expr {$top + 2.0}]]
    set t2 [g [expr {$top + 3.8}]]
    set t3 [g [expr {$top + 5.6}]]
    lassign [bbox n3] - n3_bot - n3_top
    set u1 [g [expr {$rowb_top + 1.2}]]
    variable vdd_rail $u1

    # rp: the reference's gate and drain, the filter's far end
    set x0 [g [cx n1/g0]]
    wire -from n1/g0 -to [list $x0 $t1 metal2] -metal metal1 -width 0.2
    set xd [g [expr {[lindex [pin n1/d0] 0] + 0.16}]]
    wire -from n1/d0 -to [list $xd $t1 metal2] -metal metal1 -width 0.2 -through [list $xd [g [cy n1/d0]]]
    wire -from nf_r/a0 -to [list $x0 $t1] -metal metal2 -vmetal metal3 -width $s -bend vh

    # n1_g: both mirrors' filtered gates, the filter's resistor and capacitor
    set x1 [g [cx n1/g]]
    set x2 [g [cx n2/g]]
    wire -from n1/g -to [list $x1 $t2 metal2] -metal metal1 -width 0.2
    wire -from n2/g -to [list $x2 $t2 metal2] -metal metal1 -width 0.2
    wire -from [list $x1 $t2] -to [list $x2 $t2] -metal metal2 -width $s
    wire -from nf_r/b1 -to [list [g [cx nf_r/b1]] $t2 metal2] -metal metal3 -width $s
    wire -from nf_c/t -to [list [g [cx nf_c/t]] $t2 metal2] -metal metal4 -width $s

    # n1_fm, p1_fm: the filters' halves
    foreach r {nf_r pf_r} {
        wire -from $r/b0 -to $r/a1 -metal metal2 -vmetal metal3 -width $s \
            -through [list [g [cx $r/b0]] $t0 [g [cx $r/a1]] $t0]
    }

    # p1_ref: n1's second drain, the pfet diode's gate and drain, its filter's far end
    set xa [g [expr {[lindex [pin n1/d1] 2] - 0.16}]]
    set xb [g [expr {[lindex [pin p1/d0] 0] + 0.16}]]
    wire -from n1/d1 -to [list $xa $t3] -metal metal2 -width $s -through [list $xa [g [cy n1/d1]]]
    wire -from [list $xa $t3] -to [list $xb $t3] -metal metal2 -width $s
    wire -from p1/d0 -to [list $xb $t3 metal2] -metal metal1 -width 0.2 -through [list $xb [g [cy p1/d0]]]
    wire -from p1/g0 -to [list [g [cx p1/g0]] $t3 metal2] -metal metal1 -width 0.2
    wire -from pf_r/a0 -to [list [g [cx pf_r/a0]] $t3 metal2] -metal metal3 -width $s

    # p1_g: the pfet mirrors' filtered gate, its filter's resistor and capacitor; up to p2
    # over n2's right end, beside the vdd riser
    lassign [bbox n2] - - n2_right
    set x1 [g [expr {$n2_right - 1.3}]]
    set x2 [g [cx pf_c/t]]
    wire -from p2/g -to [list $x1 $t2 metal2] -metal metal2 -vmetal metal3 -width $s
    wire -from p1/g -to [list [g [cx p1/g]] $t2 metal2] -metal metal1 -width 0.2
    wire -from pf_r/b1 -to [list $x2 $t2] -metal metal2 -vmetal metal3 -width $s -bend vh
    wire -from pf_c/t -to [list $x2 $t2 metal2] -metal metal4 -width $s

    # vcas: p1's third drain, down beside its gates, the capacitor and the replica
    set xv [g [expr {[lindex [pin p1/d2] 0] + 0.16}]]
    wire -from p1/d2 -to [list $xv $t1 metal2] -metal metal3 -width $s
    wire -from [list $xv $t1] -to vcas/d -metal metal2 -vmetal metal1 -width $s
    wire -from vcas_c/t -to [list [g [cx vcas_c/t]] $t1 metal2] -metal metal4 -width $s
    wire -from vcas/g -to vcas/d -metal metal1 -width 0.2

    # vcas_s, vcas_m: the replica's source resistor
    wire -from vcas_r/a0 -to vcas/s -metal metal2 -width $s
    set y [g [expr {[lindex [pin vcas_r/a1] 3] + 2.0}]]
    wire -from vcas_r/a1 -to vcas_r/b0 -metal metal2 -width $s -through [list [g [cx vcas_r/a1]] $y [g [cx vcas_r/b0]] $y]

    # n3_ref: p2's second drain, up past the mirrors and n3, to n3's diode
    set xr [g [expr {[lindex [pin p2/d1] 2] - 0.16}]]
    set yr [g [expr {$n3_top + 1.0}]]
    set xd [g [expr {[lindex [pin n3/d0] 0] + 0.16}]]
    wire -from p2/d1 -to [list $xr $yr metal2] -metal metal3 -width $s
    wire -from [list $xr $yr] -to [list [g [cx n3/g]] $yr] -metal metal2 -width $s
    wire -from n3/g -to [list [g [cx n3/g]] $yr metal2] -metal metal1 -width 0.2
    wire -from n3/d0 -to [list $xd $yr metal2] -metal metal1 -width 0.2 -through [list $xd [g [cy n3/d0]]]

    # vbl, vbl_g: the V_GS multiplier under the filters, in a channel under its resistor
    lassign [bbox vbl_r] - vbl_bot
    set v1 [g [expr {$vbl_bot - 4.0}]]
    set v2 [g [expr {$vbl_bot - 5.2}]]
    lassign [bbox pf_c] pfc_left
    lassign [bbox pf_r] - - pfr_right
    set xr [g [expr {($pfr_right + $pfc_left) / 2.0}]]
    set xp [g [expr {[lindex [pin p2/d0] 0] + 0.16}]]
    wire -from vbl_r/a0 -to [list $xr $t0] -metal metal2 -width $s -through [list [g [cx vbl_r/a0]] $v1 $xr $v1]
    wire -from p2/d0 -to [list $xp $t0 metal2] -metal metal3 -width $s -through [list $xp [g [cy p2/d0]]]
    wire -from [list $xp $t0] -to [list $xr $t0] -metal metal2 -width $s
    wire -from vbl/d -to [list [g [cx vbl/d]] $v1] -metal metal2 -width $s
    set xg [g [expr {[lindex [bbox vbl] 0] - 1.0}]]
    set yg [g [cy vbl_r/a1]]
    wire -from vbl_r/b0 -to [list $xg $yg metal2] -metal metal2 -vmetal metal3 -width $s \
        -through [list [g [cx vbl_r/b0]] $v2 $xg $v2]
    wire -from [list $xg $yg] -to vbl_r/a1 -metal metal2 -width $s
    wire -from vbl/g -to [list $xg [g [cy vbl/g]] metal3] -metal metal2 -width $s

    # vss: a rail under row A, the capacitors' plates up the block's left side to the mirrors
    # and n3, every resistor's substrate tap
    set yb [g 0.4]
    lassign [bbox vcas] - - vcas_right
    wire -from [list 0.4 $yb] -to [list [g [expr {$vcas_right + 0.5}]] $yb] -metal metal1 -width $p
    # each plate's run lies over its own plate: capm.11 keeps other metal3 1.34 um from a MIM
    foreach c {nf_c vcas_c} {
        wire -from $c/b -to [list [g [expr {[lindex [pin $c/b] 0] + $p / 2.0}]] $yb metal1] -metal metal3 -width $p
    }
    set xl [g [expr {[lindex [pin nf_c/b] 0] + $p / 2.0}]]
    wire -from nf_c/b -to [list $xl $u1 metal2] -metal metal3 -width $p
    set xn [g [expr {[lindex [pin n1/b] 0] + 0.16}]]
    wire -from [list $xl $u1] -to [list $xn $u1] -metal metal2 -width $p
    wire -from n1/b -to [list $xn $u1 metal2] -metal metal1 -width 0.2
    set ys [g [expr {$top - 0.15}]]
    wire -from pf_r/sub -to [list $xl $ys metal3] -metal metal1 -width 0.2 -through [list [g [cx pf_r/sub]] $ys]
    wire -from nf_r/sub -to [list [g [cx nf_r/sub]] $ys] -metal metal1 -width 0.2
    foreach pin {vbl_r/sub vbl_r/b1} {
        wire -from $pin -to [list [g [cx $pin]] $yb] -metal metal1 -width 0.2
    }
    lassign [pin vbl/s] sx1 - sx2
    lassign [pin vbl/b] bx1 - bx2
    set x [g [expr {(max($sx1, $bx1) + min($sx2, $bx2)) / 2.0}]]
    wire -from [list $x [g [cy vbl/s]]] -to [list $x $yb] -metal metal1 -width 0.2
    wire -from vbl/b -to [list [g [expr {$bx2 - 0.16}]] $yb] -metal metal1 -width 0.2
    lassign [bbox vcas_c] - - vc_right
    set x [g [expr {$vc_right + 1.0}]]
    wire -from vcas_r/sub -to [list $x $yb metal1] -metal metal1 -vmetal metal2 -width 0.2 -through [list $x [g [cy vcas_r/sub]]]
    wire -from vcas_r/b1 -to [list [g [cx vcas_r/b1]] $yb metal1] -metal metal2 -width $s
    wire -from vcas/b -to [list [g [expr {[lindex [pin vcas/b] 2] - 0.16}]] $yb metal1] -metal metal2 -width $s

    # vss of the nfet mirrors and n3: source to body, body up to n3's body, on metal1
    foreach part {n1 n2 n3} {
        lassign [pin $part/s] x1 - x2
        lassign [pin $part/b] bx1 - bx2
        set x1 [expr {max($x1, $bx1) + 1.0}]
        set x2 [expr {min($x2, $bx2) - 1.0}]
        foreach f {0 0.33 0.67 1} {
            set x [g [expr {$x1 + $f * ($x2 - $x1)}]]
            wire -from [list $x [g [cy $part/s]]] -to [list $x [g [cy $part/b]]] -metal metal1 -width 0.2
            if {$part ne "n3"} {
                wire -from [list $x [g [cy $part/b]]] -to [list $x [g [cy n3/b]]] -metal metal1 -width 0.2
            }
        }
    }

    # vdd: the filter capacitor's plate up between n2 and p1, a rail over the pfet mirrors
    lassign [bbox p1] - - p1_right
    set xc [g [expr {[lindex [pin pf_c/b] 0] + $p / 2.0}]]
    wire -from pf_c/b -to [list $xc $u1 metal2] -metal metal3 -width $p
    wire -from [list $xc $u1] -to [list [g [expr {$p1_right - 0.5}]] $u1] -metal metal2 -width $p
    foreach part {p2 p1} {
        lassign [pin $part/s] x1 - x2
        lassign [pin $part/b] bx1 - bx2
        set x1 [expr {max($x1, $bx1) + 0.13}]
        set x2 [expr {min($x2, $bx2) - 0.13}]
        foreach f {0 0.5 1} {
            set x [g [expr {$x1 + $f * ($x2 - $x1)}]]
            wire -from [list $x [g [cy $part/s]]] -to [list $x [g [cy $part/b]]] -metal metal1 -width 0.2
            wire -from [list $x [g [cy $part/b]]] -to [list $x $u1 metal2] -metal metal1 -width 0.2
        }
    }
}
