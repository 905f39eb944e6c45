# design/layout/channel.tcl: fuku_channel, the five blocks joined.
source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval fuku::layout::channel {}

# fuku::layout::channel::block name cell x y: an instance of a block drawn earlier in this
# session, its lower-left at x y (um); returns its width and height
proc fuku::layout::channel::block {name cell x y} {
    set units [units]
    units internal
    load $cell -silent
    select top cell
    lassign [box values] a b c d
    load fuku_channel -silent
    box values [fuku::layout::um $x] [fuku::layout::um $y] [fuku::layout::um $x] [fuku::layout::um $y]
    set inst [getcell $cell]
    select cell $inst
    identify $name
    select cell $name
    lassign [box values] x1 y1
    move [expr {[fuku::layout::um $x] - $x1}]i [expr {[fuku::layout::um $y] - $y1}]i
    select clear
    units {*}$units
    return [list [expr {($c - $a) * 0.005}] [expr {($d - $b) * 0.005}]]
}

# fuku::layout::channel -sizes FILE: joins the blocks into fuku_channel; returns its dict
proc fuku::layout::channel {args} {
    fuku::options layout {-sizes *required} $args
    set g 2.0
    # the lanes between the rows carry metal4 runs; metal5 crosses the blocks
    set lane12 7.2
    set lane23 4.0
    foreach b {csa bias shaper follower rebalance} {
        load fuku_$b -silent
        select top cell
        lassign [fuku::layout::bbox] x1 y1 x2 y2
        set w($b) [expr {$x2 - $x1}]
        set h($b) [expr {$y2 - $y1}]
    }
    fuku::layout::start fuku_channel

    # row 1: the rebalance beside the bias network; row 2: the shaper; row 3: the CSA, the
    # output follower at its right under the shaper's amplifier
    channel::block xrebalance fuku_rebalance 0 0
    channel::block xbias fuku_bias [expr {$w(rebalance) + $g}] 0
    set width [expr {$w(rebalance) + $g + $w(bias)}]
    set y2 [expr {max($h(rebalance), $h(bias)) + $lane12}]
    channel::block xshaper fuku_shaper 0 $y2
    set y3 [expr {$y2 + $h(shaper) + $lane23}]
    channel::block xcsa fuku_csa 0 $y3
    channel::block xfollower fuku_follower [expr {$width - $w(follower)}] $y3

    channel::wires
    fuku::layout::labels {in xcsa/in out xfollower/out rp xbias/rp trim0 xshaper/trim0
        trim1 xshaper/trim1 sample xrebalance/sample vdd xcsa/vdd vss xcsa/vss
        csa_out xcsa/csa_out hold xrebalance/hold}
    return [fuku::layout::finish fuku_channel]
}

proc fuku::layout::channel::wires {} {
    namespace import ::fuku::layout::*
    set m5 1.6
    set s 0.4

    # lanes: three metal4 tracks between the shaper and the CSA, five over the bias network
    lassign [bbox xshaper] - y2 - sh_top
    lassign [bbox xcsa] - csa_bot csa_right
    lassign [bbox xbias] bias_left - bias_right bias_top
    lassign [bbox xrebalance] - - reb_right reb_top
    lassign [bbox xfollower] fol_left
    set ta [g [expr {$sh_top + 0.6}]]
    set tb [g [expr {$sh_top + 2.0}]]
    set tc [g [expr {$sh_top + 3.4}]]
    foreach k {1 2 3 4 5} { set l$k [g [expr {$bias_top + 0.8 + 1.2 * ($k - 1)}]] }
    set tl $l1

    # vcas: the CSA's cascode gate along lane A to the shaper's, down to the bias network
    set xv [g [cx xcsa/vcas]]
    wire -from xcsa/vcas -to [list $xv $ta metal4] -metal metal5 -width $m5
    set xs [g [cx xshaper/vcas]]
    wire -from [list $xv $ta] -to [list [g [expr {$xs - 2.3}]] $ta] -metal metal4 -width $s
    # out of the shaper left of its cascode, on metal2 until capm.11's 1.34 um from C_c
    set xs [g [expr {$xs - 2.3}]]
    set ys [g [expr {[cy xshaper/vcas] + 1.5}]]
    wire -from xshaper/vcas -to [list $xs $ys metal3] -metal metal2 -width 0.3 -bend hv
    wire -from [list $xs $ys] -to [list $xs $ta metal4] -metal metal3 -width 0.3
    set xb [g [expr {[lindex [pin xbias/vcas] 0] + 0.16}]]
    wire -from xbias/vcas -to [list $xb $ta metal4] -metal metal5 -width $m5

    # csa_out: the CSA's follower down over the shaper to lane L1; C1's plate at the shaper's
    # left edge, the loop's error amplifier, the bias network's CSA follower sink
    set xc [g [cx xcsa/csa_out]]
    wire -from xcsa/csa_out -to [list $xc $tl metal4] -metal metal5 -width $m5
    set xl 0.6
    set xr [g 72.1]
    wire -from [list $xl $tl] -to [list $xr $tl] -metal metal4 -width $s
    wire -from xshaper/csa_out -to [list $xl $tl metal4] -metal metal3 -width $s -bend vh
    wire -from xbias/csa_out -to [list $xr $tl metal4] -metal metal5 -width $m5
    wire -from xrebalance/csa_out -to [list [g [cx xrebalance/csa_out]] $tl metal4] -metal metal5 -width $m5

    # in: the CSA's input down the block's left edge to the correction source
    set xi 2.0
    set yi [g [expr {[cy xrebalance/in] - 3.4}]]
    # into the CSA on its own metal4 run from Cf's top plate, between Cf's spines: a stack
    # on the pin would land its vias half over the block's. Metal5 meets a small pin at its
    # via1 pad, flush with the pin's outer edge, so its last run stays on that line
    set yc [g [expr {[lindex [pin xcsa/in] 1] + 0.4}]]
    set xe [g [expr {[lindex [pin xrebalance/in] 2] - 0.16}]]
    wire -from [list 10.5 $yc metal4] -to xrebalance/in -metal metal5 -width $m5 -through [list $xi $yc $xi $yi $xe $yi]

    # amp_hi: the bias network's load up the right side to C_c's top plate, on to the follower
    set xa [g 160.0]
    set ya [g [expr {[cy xshaper/amp_hi] + 2.0}]]
    set xh [g [cx xshaper/amp_hi]]
    set yf [g [cy xfollower/amp_hi]]
    wire -from xbias/amp_hi -to [list $xh $yf metal2] -metal metal5 -width $m5 -through [list $xa $ya $xh $ya]
    # C_c's plate bus takes no via4: metal4 up from it to the riser's corner
    wire -from xshaper/amp_hi -to [list $xa $ya metal5] -metal metal4 -width $s -bend vh
    wire -from [list $xh $yf] -to xfollower/amp_hi -metal metal2 -width 0.3

    # out: the bias network's sink up to lane B, C2's plate at the shaper's top, the follower
    set xo [g 113.0]
    set x2 [g [cx xshaper/out]]
    wire -from xbias/out -to [list $xo $tb metal4] -metal metal5 -width $m5
    wire -from xshaper/out -to [list $x2 $tb metal4] -metal metal3 -width $s
    # into the follower on its own metal4, C_out's top plate bus along its bottom edge
    lassign [bbox xfollower] fx1 fy1
    set xf [g [expr {$fx1 + 8.0}]]
    wire -from [list $x2 $tb] -to [list $xf [g [expr {$fy1 + 0.6}]]] -metal metal4 -width $s

    # load_ref: the bias network's diode drain, below its strap, to the CSA load's metal4 run
    set xd [g [expr {[lindex [pin xbias/load_ref] 0] + 0.16}]]
    set yd [g [expr {[lindex [pin xbias/load_ref] 1] - 1.1}]]
    wire -from xbias/load_ref -to [list $xd $yd] -metal metal1 -width 0.2 -through [list $xd [g [cy xbias/load_ref]]]
    set yr [g [cy xcsa/load_ref]]
    set yj [g [expr {$yr - 23.4}]]
    wire -from [list $xd $yd metal1] -to [list 70.0 $yr metal4] -metal metal5 -width $m5 -through [list $xd $yj 70.0 $yj]

    # vss: lane C under the CSA's ring and the follower, down to n3's body strap; C_c's plate
    # on lane L1; the rebalance to the bias network's rail under its filters
    set xv [g 106.0]
    # between the follower's own metal3 and C_out's plate
    set xcv [g [expr {[lindex [pin xfollower/vss] 0] + 1.55}]]
    wire -from [list 44.0 $tc] -to [list $xcv $tc] -metal metal4 -width $s
    foreach x [list 44.0 78.0 100.0] {
        wire -from [list $x [g [cy xcsa/vss]] metal1] -to [list $x $tc metal4] -metal metal1 -width 0.3
    }
    wire -from xfollower/vss -to [list $xcv $tc metal4] -metal metal1 -width 0.3
    wire -from [list $xv $tc metal4] -to [list $xv [g [cy xbias/vss]] metal1] -metal metal5 -width $m5
    set xsv [g [expr {[lindex [pin xshaper/vss] 0] + 0.2}]]
    wire -from xshaper/vss -to [list $xsv $l1 metal4] -metal metal3 -width $s -bend vh
    wire -from [list $xsv $l1] -to [list $xv $l1 metal5] -metal metal4 -width $s
    # the rebalance from the foot of its metal3 vss spine, under in, to the bias network's rail
    # between nf_c and nf_r (capm.11)
    set xrv [g [expr {$bias_left + 24.2}]]
    set xsp [g [expr {[lindex [bbox xrebalance] 0] + 24.93}]]
    wire -from [list $xsp 1.5 metal3] -to [list $xrv 0.6 metal1] -metal metal5 -width $m5 -through [list $xsp 0.6]

    # vdd: the bias network's pfet sources up the right of the shaper into the CSA's load
    # strap, across to the follower's drain; the rebalance on lane L2
    set xp [g 137.0]
    # onto the CSA's metal3 run from its load's source strap to the filter capacitor: a via2 on the
    # narrow strap comes m2.2 near the load's own metal2
    lassign [pin xcsa/vdd] - vy1 vx2 vy2
    set yt [g [expr {$vy1 + 0.45 * ($vy2 - $vy1)}]]
    set xfd [g [cx xfollower/vdd]]
    # on the bias network's vdd rail, clear of p1's strap ends
    lassign [bbox xbias] bx1 by1
    wire -from [list $xp [g [expr {$by1 + $fuku::layout::bias::vdd_rail}]] metal2] -to [list $xp $yt metal5] -metal metal5 -width $m5
    wire -from [list [g [expr {$vx2 + 1.0}]] $yt metal3] -to xfollower/vdd -metal metal5 -width $m5 -through [list $xfd $yt]
    set xrd [g [expr {[lindex [pin xrebalance/vdd] 0] + 0.9}]]
    wire -from xrebalance/vdd -to [list $xrd $l2 metal4] -metal metal5 -width $m5
    wire -from [list $xrd $l2] -to [list $xp $l2 metal5] -metal metal4 -width $s

    # the loop's tails leave the rebalance at its top edge on metal3 (its escapes); ea_tail
    # straight into n3's first drain, buf_tail along lane L5 to its second; V_bl on lane L4
    lassign [bbox xrebalance] rx ry
    lassign [dict get $fuku::layout::rebalance::ends ea_tail] ex ey
    set ex [g [expr {$rx + $ex}]]
    wire -from [list $ex [g [expr {$ry + $ey}]] metal3] -to xbias/ea_tail -metal metal2 -vmetal metal3 -bend vh
    lassign [dict get $fuku::layout::rebalance::ends buf_tail] bx by
    set bx [g [expr {$rx + $bx}]]
    set yb [g [expr {$ry + $by + 4.0}]]
    wire -from [list $bx [g [expr {$ry + $by}]] metal3] -to [list $bx $yb metal5] -metal metal3 -width 0.3
    set xt [g [cx xbias/buf_tail]]
    wire -from [list $bx $yb] -to [list $bx $l5 metal4] -metal metal5 -width $m5
    wire -from [list $bx $l5] -to [list $xt $l5] -metal metal4 -width $s
    wire -from xbias/buf_tail -to [list $xt $l5 metal4] -metal metal5 -width $m5
    set xr [g [cx xrebalance/vbl]]
    set xt [g [expr {[lindex [pin xbias/vbl] 0] + 0.16}]]
    wire -from xrebalance/vbl -to [list $xr $l4 metal4] -metal metal5 -width $m5
    wire -from [list $xr $l4] -to [list $xt $l4] -metal metal4 -width $s
    wire -from xbias/vbl -to [list $xt $l4 metal4] -metal metal5 -width $m5
}
