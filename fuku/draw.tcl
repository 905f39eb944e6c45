# fuku/draw.tcl: drawing shared by the generators. Lengths are integer nm on the 5 nm grid.
# fuku::draw::row draws a row of fingers on one diffusion, with contacts, buses, gate bars and
# the body tap; mos and pair only choose the nets of its regions and gates.

namespace eval fuku::draw {}

# a rule in nm
proc fuku::draw::r {name} {
    return [expr {round($fuku::rule($name) * 1000)}]
}

proc fuku::draw::setbox {x1 y1 x2 y2} {
    foreach v [list $x1 $y1 $x2 $y2] {
        if {$v % 5} { error "fuku: draw: $v nm is off the 5 nm grid" }
    }
    box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
}

proc fuku::draw::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} { error "fuku: draw: empty $layer $x1 $y1 $x2 $y2" }
    fuku::draw::setbox $x1 $y1 $x2 $y2
    paint $layer
}

# a port label on metal, with its index in the subcircuit
proc fuku::draw::pin {name layer index x1 y1 x2 y2} {
    fuku::draw::setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}


# snap down to the 5 nm grid
proc fuku::draw::g5 {v} { return [expr {int(floor($v / 5.0)) * 5}] }

# fuku::draw::column lo hi size space: cut positions (lower edges) of a centred column
# of cuts of size, at least space apart, inside lo..hi. At least one cut: the caller
# makes sure the span fits one.
proc fuku::draw::column {lo hi size space} {
    set n [expr {max(1, ($hi - $lo + $space) / ($size + $space))}]
    set span [expr {$n * $size + ($n - 1) * $space}]
    set start [fuku::draw::g5 [expr {$lo + ($hi - $lo - $span) / 2.0}]]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {$start + $i * ($size + $space)}]
    }
    return $out
}

# fuku::draw::row spec: spec is a dict
#   dev      the device dict of fuku/rules.tcl
#   w l      finger width and gate length, nm
#   regions  list of N+1 nets, left to right (source/drain regions)
#   gates    list of N nets; "~" marks a dummy, whose gate joins its end region's net
#   up       nets whose strips go up, in bus order: the first on metal1, the second on metal2
#   down     the net whose strips go down, on metal1
#   top bot  the gate nets contacted above and below the diffusion ("" for none)
#   body     the body net; ports: net -> port index
# One gate net (bot ""): a poly bar above the diffusion, its pad over the first source region.
# Two gate nets: a poly contact on each finger, above for top and below for bot, joined on li
# to a pad beyond the row's end (top: left, bot: right), so that the buses sit right next to
# the diffusion. Dummies take their contact on the side their group's gate strap does not cross.
proc fuku::draw::row {spec} {
    dict with spec {}
    set lic    [r licon.1]
    set licsp  [r licon.2]
    set gc     [r licon.11]
    set enc    [r licon.5a]
    set encd   [r licon.5c]
    set lienc  [r li.5]
    set lisp   [r li.3]
    set ct     [r ct.1]
    set ctsp   [r ct.2]
    set m1sp   [r m1.2]
    set m1e    [r m1.5]
    set m1w    260 ;# strip width: holds a via (via.1a + 2 via.4a)
    set vcut   260 ;# Magic's drawn via: cut plus via.4a all round
    set vext   30  ;# via.5a - via.4a, the one-direction extra
    set endcap [r poly.8]
    set pdsp   [r poly.4]
    set pe     [r licon.8]
    set pe1    [r licon.8a]
    # poly contact to diffusion: licon.14, or licon.9 with psdm.5a next to p+ diffusion
    set pcd    [expr {[dict get $dev -type] eq "p" ? [r licon.9] : [r licon.14]}]
    set pct    [r licon.9]
    set tapenc [r licon.7]
    set bw     230 ;# bus width: ct.1 + 2 m1.4
    # gate pad: metal1 over one mcon, wide enough for m1.6
    set ph [expr {$lic + 2 * $m1e}]
    set pw [expr {max($m1w, 5 * int(ceil($fuku::rule(m1.6) * 1e6 / $ph / 5.0)))}]

    set gate   [dict get $dev -gate]
    set diff   [dict get $dev -diff]
    set diffc  [dict get $dev -diffc]
    set tap    [dict get $dev -tap]
    set tapc   [dict get $dev -tapc]
    set well   [dict get $dev -well]
    set tapsp  [r [expr {[dict get $dev -class] eq "mv" ? "difftap.15b" : "difftap.3"}]]
    set split  [expr {$top ne "" && $bot ne ""}]

    set N [llength $gates]
    set sdw [expr {$lic + 2 * $gc}]         ;# inner region width
    set outer [expr {$enc + $lic + $gc}]    ;# end region width
    set half [expr {$lic / 2}]
    # x of each gate's left edge and of each region's centre
    set gx {}
    set cx [list [expr {$enc + $half}]]
    for {set i 0} {$i < $N} {incr i} {
        set x [expr {$outer + $i * ($l + $sdw)}]
        lappend gx $x
        lappend cx [expr {$x + $l + $gc + $half}]
    }
    set xr [expr {$outer + $N * $l + ($N - 1) * $sdw + $outer}]
    set T $w
    set B 0
    set first [lsearch -not -exact $gates "~"]

    # --- diffusion and gates
    rect $diff 0 $B $xr $T
    foreach x $gx { rect $gate $x $B [expr {$x + $l}] $T }

    # --- contact columns of every region
    set cys [column [expr {$B + $encd}] [expr {$T - $encd}] $lic $licsp]
    set cy0 [lindex $cys 0]
    set cy1 [expr {[lindex $cys end] + $lic}]
    set mys [column $cy0 $cy1 $ct $ctsp]
    set my0 [expr {[lindex $mys 0] - $m1e}]
    set my1 [expr {[lindex $mys end] + $ct + $m1e}]
    set sxl [expr {[lindex $cx 0] - $m1w / 2}]      ;# the row's metal1, left and right
    set sxr [expr {[lindex $cx end] + $m1w / 2}]

    # --- vertical plan
    set up1 [lindex $up 0]
    set up2 [lindex $up 1]
    if {$split} {
        # poly contacts on the fingers, next to the diffusion
        set tc0 [expr {$T + $pcd}]
        set tc1 [expr {$tc0 + $lic}]
        set bc1 [expr {$B - $pcd}]
        set bc0 [expr {$bc1 - $lic}]
        # the second up net's via sits on its strip; the strip grows up to hold it
        set vtop [expr {max($my1, $my0 + $vcut + 2 * $vext)}]
        set ub0 [expr {($up2 eq "" ? $my1 : $vtop) + $m1sp}]
        set db1 [expr {$my0 - $m1sp}]
    } else {
        # a poly bar above the diffusion; its pad over the first region going down
        set tb0 [expr {$T + max($pdsp, $pcd - $pe)}]
        set tc0 [expr {$tb0 + $pe}]
        if {$tc0 - $m1e - $my1 < $m1sp} { set tc0 [expr {$my1 + $m1sp + $m1e}] }
        set tb0 [expr {$tc0 - $pe}]
        set tc1 [expr {$tc0 + $lic}]
        set tb1 [expr {$tc1 + $pe}]
        set ub0 [expr {$my1 + $m1sp}]
        set db1 [expr {$my0 - $m1sp}]
    }
    set ub1 [expr {$ub0 + $bw}]
    set db0 [expr {$db1 - $bw}]
    # body tap under the down bus, clear of the diffusion and of poly contacts below it
    set kt1 [expr {min($db0 - $m1sp - 30 + $encd, $B - $tapsp)}]
    if {$split} { set kt1 [expr {min($kt1, $bc0 - $pct)}] }
    set kc1 [expr {$kt1 - $encd}]
    set kc0 [expr {$kc1 - $lic}]
    set kt0 [expr {$kc0 - $encd}]
    set kb1 [expr {$kc1 + 30}]
    set kb0 [expr {$kc0 - 30}]

    # --- region strips: contacts, li, mcon, metal1 to their bus
    set upx1 {}
    set upx2 {}
    set downx {}
    for {set i 0} {$i <= $N} {incr i} {
        set c [lindex $cx $i]
        set net [lindex $regions $i]
        set x0 [expr {$c - $half}]
        set x1 [expr {$c + $half}]
        foreach y $cys { rect $diffc $x0 $y $x1 [expr {$y + $lic}] }
        rect li $x0 [expr {$cy0 - $lienc}] $x1 [expr {$cy1 + $lienc}]
        foreach y $mys { rect mcon $x0 $y $x1 [expr {$y + $ct}] }
        set sx0 [expr {$c - $m1w / 2}]
        set sx1 [expr {$c + $m1w / 2}]
        if {$net eq $up1} {
            rect m1 $sx0 $my0 $sx1 $ub1
            lappend upx1 $sx0 $sx1
        } elseif {$net eq $up2} {
            set vy1 [expr {$vtop - $vext}]
            set vy0 [expr {$vy1 - $vcut}]
            rect m1 $sx0 $my0 $sx1 $vtop
            rect via1 $sx0 $vy0 $sx1 $vy1
            rect m2 $sx0 [expr {$vy0 - $vext}] $sx1 $ub1
            lappend upx2 $sx0 $sx1
        } elseif {$net eq $down} {
            rect m1 $sx0 $db0 $sx1 $my1
            lappend downx $sx0 $sx1
        } else {
            error "fuku: draw: region net $net has no bus"
        }
    }
    # buses
    if {[llength $upx1]} {
        set a [tcl::mathfunc::min {*}$upx1]; set b [tcl::mathfunc::max {*}$upx1]
        rect m1 $a $ub0 $b $ub1
        pin $up1 metal1 [dict get $ports $up1] $a $ub0 $b $ub1
    }
    if {[llength $upx2]} {
        set a [tcl::mathfunc::min {*}$upx2]; set b [tcl::mathfunc::max {*}$upx2]
        rect m2 $a $ub0 $b $ub1
        pin $up2 metal2 [dict get $ports $up2] $a $ub0 $b $ub1
    }
    set a [tcl::mathfunc::min {*}$downx]; set b [tcl::mathfunc::max {*}$downx]
    rect m1 $a $db0 $b $db1
    pin $down metal1 [dict get $ports $down] $a $db0 $b $db1

    # --- gates
    if {$split} {
        # dummies left of the core take their contact below, right of it above
        foreach side {top bot} {
            set net [set $side]
            set c0 [expr {$side eq "top" ? $tc0 : $bc0}]
            set c1 [expr {$c0 + $lic}]
            set pcs {}
            for {set i 0} {$i < $N} {incr i} {
                set x [lindex $gx $i]
                if {[lindex $gates $i] ne $net} continue
                set px0 [g5 [expr {$x + $l / 2.0 - $half}]]
                lappend pcs $px0
                if {$side eq "top"} {
                    rect poly $x $T [expr {$x + $l}] [expr {$c1 + $pe}]
                } else {
                    rect poly $x [expr {$c0 - $pe}] [expr {$x + $l}] $B
                }
                rect pc $px0 $c0 [expr {$px0 + $lic}] $c1
            }
            # the pad beyond the row's end, clear of the strips and buses (m1.2)
            if {$side eq "top"} {
                set p1x [expr {$sxl - $m1sp}]
                set p0x [expr {$p1x - $pw}]
            } else {
                set p0x [expr {$sxr + $m1sp}]
                set p1x [expr {$p0x + $pw}]
            }
            set mx0 [g5 [expr {($p0x + $p1x) / 2.0 - $half}]]
            rect mcon $mx0 $c0 [expr {$mx0 + $ct}] $c1
            set lx0 [expr {min($mx0, [lindex $pcs 0] - $lienc)}]
            set lx1 [expr {max($mx0 + $ct, [lindex $pcs end] + $lic + $lienc)}]
            rect li $lx0 $c0 $lx1 $c1
            rect m1 $p0x [expr {$c0 - $m1e}] $p1x [expr {$c1 + $m1e}]
            pin $net metal1 [dict get $ports $net] $p0x [expr {$c0 - $m1e}] $p1x [expr {$c1 + $m1e}]
        }
        set dside(left) bot
        set dside(right) top
    } else {
        set xs {}
        for {set i 0} {$i < $N} {incr i} {
            if {[lindex $gates $i] eq $top} { lappend xs $i }
        }
        set g0 [lindex $gx [lindex $xs 0]]
        set g1 [expr {[lindex $gx [lindex $xs end]] + $l}]
        foreach i $xs {
            set x [lindex $gx $i]
            rect poly $x $T [expr {$x + $l}] $tb1
        }
        rect poly $g0 $tb0 $g1 $tb1
        set pcs [column [expr {$g0 + $pe1}] [expr {$g1 - $pe1}] $lic $licsp]
        foreach x $pcs { rect pc $x $tc0 [expr {$x + $lic}] $tc1 }
        # the pad over the first region going down
        set k [lsearch -exact $regions $down]
        set pc [lindex $cx $k]
        set lx0 [expr {min([lindex $pcs 0] - $lienc, $pc - $half)}]
        set lx1 [expr {max([lindex $pcs end] + $lic + $lienc, $pc + $half)}]
        rect li $lx0 $tc0 $lx1 $tc1
        rect mcon [expr {$pc - $half}] $tc0 [expr {$pc + $half}] $tc1
        set px0 [g5 [expr {$pc - $pw / 2.0}]]
        rect m1 $px0 [expr {$tc0 - $m1e}] [expr {$px0 + $pw}] [expr {$tc1 + $m1e}]
        pin $top metal1 [dict get $ports $top] $px0 [expr {$tc0 - $m1e}] [expr {$px0 + $pw}] [expr {$tc1 + $m1e}]
        # dummies, if any, contact on their net's side
        set dside(left) ""
        set dside(right) ""
    }

    # --- end caps, and the dummies: gate, source and drain all on the end region's net,
    # a poly contact joined on li to the dummy's outer region
    for {set i 0} {$i < $N} {incr i} {
        set x [lindex $gx $i]
        set net [lindex $gates $i]
        if {$net ne "~"} {
            if {$net ne $top} { rect poly $x $T [expr {$x + $l}] [expr {$T + $endcap}] }
            if {$net ne $bot} { rect poly $x [expr {$B - $endcap}] [expr {$x + $l}] $B }
            continue
        }
        set grp [expr {$i < $first ? "left" : "right"}]
        set ro [expr {$grp eq "left" ? $i : $i + 1}]
        set rnet [lindex $regions $ro]
        set rc [lindex $cx $ro]
        set px0 [g5 [expr {$x + $l / 2.0 - $half}]]
        set side $dside($grp)
        if {$side eq ""} { set side [expr {$rnet eq $down ? "bot" : "top"}] }
        if {$side eq "bot"} {
            set d1 [expr {$B - $pcd}]
            set d0 [expr {$d1 - $lic}]
            rect poly $x [expr {$d0 - $pe}] [expr {$x + $l}] $B
            rect poly $x $T [expr {$x + $l}] [expr {$T + $endcap}]
            rect li [expr {$rc - $half}] $d0 [expr {$rc + $half}] [expr {$cy0 - $lienc}]
        } else {
            set d0 [expr {$T + $pcd}]
            set d1 [expr {$d0 + $lic}]
            rect poly $x $T [expr {$x + $l}] [expr {$d1 + $pe}]
            rect poly $x [expr {$B - $endcap}] [expr {$x + $l}] $B
            rect li [expr {$rc - $half}] [expr {$cy1 + $lienc}] [expr {$rc + $half}] $d1
        }
        rect pc $px0 $d0 [expr {$px0 + $lic}] $d1
        # one li bar a group of dummies: their contacts and outer regions
        foreach {v e} [list [expr {$px0 - $lienc}] [expr {$px0 + $lic + $lienc}] \
                           [expr {$rc - $half}] [expr {$rc + $half}]] {
            if {![info exists dbar($grp)]} { set dbar($grp) [list $v $e $d0 $d1] }
            lassign $dbar($grp) a b
            set dbar($grp) [list [expr {min($a, $v)}] [expr {max($b, $e)}] $d0 $d1]
        }
    }
    foreach grp [array names dbar] {
        lassign $dbar($grp) a b d0 d1
        rect li $a $d0 $b $d1
    }

    # --- body tap: a strip under the whole row, contacts, li, metal1
    rect $tap 0 $kt0 $xr $kt1
    set kcs [column $tapenc [expr {$xr - $tapenc}] $lic $licsp]
    foreach x $kcs { rect $tapc $x $kc0 [expr {$x + $lic}] $kc1 }
    set lx0 [expr {[lindex $kcs 0] - $lienc}]
    set lx1 [expr {[lindex $kcs end] + $lic + $lienc}]
    rect li $lx0 $kc0 $lx1 $kc1
    set kms [column $lx0 $lx1 $ct $ctsp]
    foreach x $kms { rect mcon $x $kc0 [expr {$x + $ct}] $kc1 }
    set mx0 [expr {[lindex $kms 0] - $m1e}]
    set mx1 [expr {[lindex $kms end] + $ct + $m1e}]
    rect m1 $mx0 $kb0 $mx1 $kb1
    pin $body metal1 [dict get $ports $body] $mx0 $kb0 $mx1 $kb1

    # --- well
    if {$well ne ""} {
        set e [r difftap.8]
        rect $well [expr {-$e}] [expr {$kt0 - $e}] [expr {$xr + $e}] [expr {$T + $e}]
    }
    return [dict create xr $xr]
}
