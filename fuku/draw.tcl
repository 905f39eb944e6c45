# fuku/draw.tcl: drawing shared by the generators. Lengths are integer nm on the 5 nm grid.
# fuku::draw::row draws a row of fingers on one diffusion, with contacts, buses, gate bars and
# the body tap; mos and pair only choose the nets of its regions and gates.

# Every rectangle is drawn at (x + ox, y + oy): fuku::draw::at sets the origin of the next row.
namespace eval fuku::draw {
    variable ox 0
    variable oy 0
    # dry 1: rect and pin paint nothing; rect still grows the box (a row's size before drawing it)
    variable dry 0
}

# fuku::draw::dryrun script: runs script with nothing painted; returns the box it would draw.
proc fuku::draw::dryrun {script} {
    variable dry
    variable rb
    set save $dry
    set dry 1
    set err [catch {uplevel 1 $script} out opts]
    set dry $save
    if {$err} { return -options $opts $out }
    return $rb
}

# fuku::draw::at x y script: runs script with the origin at (x, y) nm, then restores it.
proc fuku::draw::at {x y script} {
    variable ox
    variable oy
    set save [list $ox $oy]
    set ox $x
    set oy $y
    set err [catch {uplevel 1 $script} out opts]
    lassign $save ox oy
    return -options $opts $out
}

# a rule in nm
proc fuku::draw::r {name} {
    return [expr {round($fuku::rule($name) * 1000)}]
}

proc fuku::draw::setbox {x1 y1 x2 y2} {
    variable ox
    variable oy
    set x1 [expr {$x1 + $ox}]
    set x2 [expr {$x2 + $ox}]
    set y1 [expr {$y1 + $oy}]
    set y2 [expr {$y2 + $oy}]
    foreach v [list $x1 $y1 $x2 $y2] {
        if {$v % 5} { error "fuku: draw: $v nm is off the 5 nm grid" }
    }
    box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
}

proc fuku::draw::rect {layer x1 y1 x2 y2} {
    variable rb
    if {$x2 <= $x1 || $y2 <= $y1} { error "fuku: draw: empty $layer $x1 $y1 $x2 $y2" }
    if {!$fuku::draw::dry} {
        fuku::draw::setbox $x1 $y1 $x2 $y2
        paint $layer
    }
    # the box of what was drawn since the last reset, in the origin's coordinates
    if {[info exists rb] && [llength $rb] == 4} {
        lassign $rb a b c d
        set rb [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    } else {
        set rb [list $x1 $y1 $x2 $y2]
    }
}

# a port label on metal, with its index in the subcircuit
proc fuku::draw::pin {name layer index x1 y1 x2 y2} {
    if {$fuku::draw::dry} return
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

# fuku::draw::rowgeom N l: the x plan of a row of N fingers of length l (nm), as row draws it:
# xr (the diffusion's right end), sxl sxr (the row's metal1, left and right).
proc fuku::draw::rowgeom {N l} {
    set lic [r licon.1]
    set gc  [r licon.11]
    set enc [r licon.5a]
    set m1w 260
    set outer [expr {$enc + $lic + $gc}]
    set sdw [expr {$lic + 2 * $gc}]
    set xr [expr {2 * $outer + $N * $l + ($N - 1) * $sdw}]
    set half [expr {$lic / 2}]
    return [dict create xr $xr sxl [expr {$enc + $half - $m1w / 2}] sxr [expr {$xr - $enc - $half + $m1w / 2}]]
}

# fuku::draw::row spec: spec is a dict
#   dev      the device dict of fuku/rules.tcl
#   w l      finger width and gate length, nm
#   regions  list of N+1 nets, left to right (source/drain regions)
#   gates    list of N nets; "~" marks a dummy, whose gate joins its end region's net
#   up       nets whose strips go up, in bus order: the first on metal1, the second on metal2
#   down     nets whose strips go down, the same way: the first on metal1, the second on metal2
#   top bot  the gate nets contacted above and below the diffusion ("" for none)
#   body     the body net; ports: net -> port index
# Optional:
#   lefts    gate nets contacted above the diffusion, one level each, the first next to it; each
#            level's li runs left to a pad beyond the row's left end (top and bot are then "")
#   padx     the right edge of the first level's pad (default: m1.2 left of the row's metal1);
#            each further level's pad sits one pad and m1.2 further left
#   ext      a dict net -> x: that net's bus (the body's: the tap's metal1) runs right to x
#            (default: each ends at the row)
#   well     0: no well drawn (the caller draws one around several rows); default 1
#   pins     0: no port labels (the caller labels its straps); default 1
#   busw     bus width in nm (default 230; 280 holds a via1 or a via2 where a strap lands)
#   strap    1: one gate net's poly bar above the up bus, contacted all along and strapped on
#            metal1, the strap its pin; default 0
# Returns a dict: xr (the diffusion's right end), ub0 ub1 db0 db1 (up and down buses),
# kb0 kb1 (the tap's metal1), busr (the buses' right end), pads {net x0 y0 x1 y1 ...},
# box (all that was drawn, well included), nets (the nets that have a bus here), fingers {gate drain xc yc ...}: each finger that is
# not a dummy, its gate and drain nets and the centre of its gate, in the caller's coordinates.
# One gate net (bot ""): a poly bar above the diffusion, its pad over the first source region.
# Two gate nets: a poly contact on each finger, above for top and below for bot, joined on li
# to a pad beyond the row's end (top: left, bot: right), so that the buses sit right next to
# the diffusion. Dummies take their contact on the side their group's gate strap does not cross.
proc fuku::draw::row {spec} {
    variable rb
    set rb {}
    set lefts {}
    set padx ""
    set ext ""
    set well 1
    set pins 1
    set busw ""
    set strap 0
    dict with spec {}
    set drawwell $well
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
    set bw     [expr {$busw eq "" ? 230 : $busw}] ;# bus width: ct.1 + 2 m1.4, or wider to hold a via
    # gate pad: metal1 over one mcon, wide enough for m1.6
    set ph [expr {$lic + 2 * $m1e}]
    set pw [expr {max($m1w, 5 * int(ceil($fuku::rule(m1.6) * 1e6 / $ph / 5.0)))}]

    set gate   [dict get $dev -gate]
    set diff   [dict get $dev -diff]
    set diffc  [dict get $dev -diffc]
    set tap    [dict get $dev -tap]
    set tapc   [dict get $dev -tapc]
    set well   [dict get $dev -well]
    set lmode  [expr {[llength $lefts] > 0}]
    if {$lmode && ($top ne "" || $bot ne "")} { error "fuku: draw: lefts with top or bot" }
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
    set xr [dict get [rowgeom $N $l] xr]
    set T $w
    set B 0
    set first [lsearch -not -exact $gates "~"]

    # --- diffusion and gates
    rect $diff 0 $B $xr $T
    foreach x $gx { rect $gate $x $B [expr {$x + $l}] $T }
    set fingers {}
    for {set i 0} {$i < $N} {incr i} {
        set g [lindex $gates $i]
        if {$g eq "~"} continue
        set left [lindex $regions $i]
        set right [lindex $regions [expr {$i + 1}]]
        set dn [expr {$left eq [lindex $down 0] ? $right : $left}]
        lappend fingers $g $dn [expr {$fuku::draw::ox + [lindex $gx $i] + $l / 2.0}] \
            [expr {$fuku::draw::oy + ($B + $T) / 2.0}]
    }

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
    set down1 [lindex $down 0]
    set down2 [lindex $down 1]
    # a metal2 net's via sits on its strip; the strip grows past the contacts to hold it
    set vtop [expr {max($my1, $my0 + $vcut + 2 * $vext)}]
    set vbot [expr {min($my0, $my1 - $vcut - 2 * $vext)}]
    # left dummies take their gate contact below the diffusion in split and lefts mode
    set lowpc [expr {$split || ($lmode && [lindex $gates 0] eq "~")}]
    set bc1 [expr {$B - $pcd}]
    set bc0 [expr {$bc1 - $lic}]
    if {$split || $lmode} {
        # poly contacts on the fingers, next to the diffusion
        set tc0 [expr {$T + $pcd}]
        set tc1 [expr {$tc0 + $lic}]
        set ub0 [expr {($up2 eq "" ? $my1 : $vtop) + $m1sp}]
        set db1 [expr {($down2 eq "" ? $my0 : $vbot) - $m1sp}]
    } else {
        if {$up2 ne "" || $down2 ne ""} { error "fuku: draw: a second up or down net needs split or lefts" }
        # a poly bar above the diffusion; its pad over the first region going down
        set tb0 [expr {$T + max($pdsp, $pcd - $pe)}]
        set tc0 [expr {$tb0 + $pe}]
        if {$tc0 - $m1e - $my1 < $m1sp} { set tc0 [expr {$my1 + $m1sp + $m1e}] }
        # strapped: the bar goes over the up bus, whose metal1 sits at the pad's height
        if {$strap} { set tc0 [expr {$my1 + $m1sp + $bw + $m1sp + $m1e}] }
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
    if {$lowpc} { set kt1 [expr {min($kt1, $bc0 - $pct)}] }
    set kc1 [expr {$kt1 - $encd}]
    set kc0 [expr {$kc1 - $lic}]
    set kt0 [expr {$kc0 - $encd}]
    set kb1 [expr {$kc1 + 30}]
    set kb0 [expr {$kc0 - 30}]

    # --- region strips: contacts, li, mcon, metal1 to their bus
    set upx1 {}
    set upx2 {}
    set downx {}
    set downx2 {}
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
        } elseif {$net eq $down1} {
            rect m1 $sx0 $db0 $sx1 $my1
            lappend downx $sx0 $sx1
        } elseif {$net eq $down2} {
            set vy0 [expr {$vbot + $vext}]
            set vy1 [expr {$vy0 + $vcut}]
            rect m1 $sx0 $vbot $sx1 $my1
            rect via1 $sx0 $vy0 $sx1 $vy1
            rect m2 $sx0 $db0 $sx1 [expr {$vy1 + $vext}]
            lappend downx2 $sx0 $sx1
        } else {
            error "fuku: draw: region net $net has no bus"
        }
    }
    # buses, each to its ext on the right when given
    set nets {}
    set busr $sxr
    dict for {net x} $ext {
        if {$x < $sxr} { error "fuku: draw: ext $net $x is inside the row" }
        set busr [expr {max($busr, $x)}]
    }
    foreach {xs net layer pinlayer y0 y1} [list $upx1 $up1 m1 metal1 $ub0 $ub1 $upx2 $up2 m2 metal2 $ub0 $ub1 \
                                             $downx $down1 m1 metal1 $db0 $db1 $downx2 $down2 m2 metal2 $db0 $db1] {
        if {![llength $xs]} continue
        set a [tcl::mathfunc::min {*}$xs]
        set b [expr {[dict exists $ext $net] ? [dict get $ext $net] : [tcl::mathfunc::max {*}$xs]}]
        rect $layer $a $y0 $b $y1
        lappend nets $net
        if {$pins} { pin $net $pinlayer [dict get $ports $net] $a $y0 $b $y1 }
    }
    set pads {}

    # --- gates
    if {$lmode} {
        # one level a gate net above the diffusion; pads beyond the left end, stepping left.
        # A pad holds a via (via.5a one way), so that a strap on metal2 can land on it.
        set lpw [expr {max($pw, $vcut + 2 * $vext)}]
        set p1x [expr {$padx eq "" ? $sxl - $m1sp : $padx}]
        if {$p1x > $sxl - $m1sp} { error "fuku: draw: padx $p1x is inside the row" }
        for {set k 0} {$k < [llength $lefts]} {incr k} {
            set net [lindex $lefts $k]
            set c0 [expr {$T + $pcd + $k * ($lic + $lisp)}]
            set c1 [expr {$c0 + $lic}]
            set pcs {}
            for {set i 0} {$i < $N} {incr i} {
                if {[lindex $gates $i] ne $net} continue
                set x [lindex $gx $i]
                set px0 [g5 [expr {$x + $l / 2.0 - $half}]]
                lappend pcs $px0
                rect poly $x $T [expr {$x + $l}] [expr {$c1 + $pe}]
                rect pc $px0 $c0 [expr {$px0 + $lic}] $c1
            }
            # a level whose net has no finger in this row stays empty
            if {![llength $pcs]} continue
            set x1 [expr {$p1x - $k * ($lpw + $m1sp)}]
            set x0 [expr {$x1 - $lpw}]
            set mx0 [g5 [expr {($x0 + $x1) / 2.0 - $half}]]
            rect mcon $mx0 $c0 [expr {$mx0 + $ct}] $c1
            rect li [expr {$mx0 - $lienc}] $c0 [expr {[lindex $pcs end] + $lic + $lienc}] $c1
            rect m1 $x0 [expr {$c0 - $m1e}] $x1 [expr {$c1 + $m1e}]
            lappend pads $net $x0 [expr {$c0 - $m1e}] $x1 [expr {$c1 + $m1e}]
            if {$pins} { pin $net metal1 [dict get $ports $net] $x0 [expr {$c0 - $m1e}] $x1 [expr {$c1 + $m1e}] }
        }
        set dside(left) bot
        set dside(right) top
    } elseif {$split} {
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
            lappend pads $net $p0x [expr {$c0 - $m1e}] $p1x [expr {$c1 + $m1e}]
            if {$pins} { pin $net metal1 [dict get $ports $net] $p0x [expr {$c0 - $m1e}] $p1x [expr {$c1 + $m1e}] }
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
        if {$strap} {
            # li along the bar, an mcon column over it, metal1 over all
            set lx0 [expr {[lindex $pcs 0] - $lienc}]
            set lx1 [expr {[lindex $pcs end] + $lic + $lienc}]
            rect li $lx0 $tc0 $lx1 $tc1
            foreach x [column [expr {$lx0 + $lienc}] [expr {$lx1 - $lienc}] $ct $ctsp] {
                rect mcon $x $tc0 [expr {$x + $ct}] $tc1
            }
            set sy0 [expr {$tc0 - $m1e}]
            set sy1 [expr {$tc1 + $m1e}]
            rect m1 $lx0 $sy0 $lx1 $sy1
            lappend pads $top $lx0 $sy0 $lx1 $sy1
            if {$pins} { pin $top metal1 [dict get $ports $top] $lx0 $sy0 $lx1 $sy1 }
            set dside(left) ""
            set dside(right) ""
        }
    }
    if {!$lmode && !$split && !$strap} {
        # the pad over the first region going down
        set k [lsearch -exact $regions $down1]
        set pc [lindex $cx $k]
        set lx0 [expr {min([lindex $pcs 0] - $lienc, $pc - $half)}]
        set lx1 [expr {max([lindex $pcs end] + $lic + $lienc, $pc + $half)}]
        rect li $lx0 $tc0 $lx1 $tc1
        rect mcon [expr {$pc - $half}] $tc0 [expr {$pc + $half}] $tc1
        set px0 [g5 [expr {$pc - $pw / 2.0}]]
        rect m1 $px0 [expr {$tc0 - $m1e}] [expr {$px0 + $pw}] [expr {$tc1 + $m1e}]
        lappend pads $top $px0 [expr {$tc0 - $m1e}] [expr {$px0 + $pw}] [expr {$tc1 + $m1e}]
        if {$pins} { pin $top metal1 [dict get $ports $top] $px0 [expr {$tc0 - $m1e}] [expr {$px0 + $pw}] [expr {$tc1 + $m1e}] }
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
        if {$side eq ""} { set side [expr {$rnet eq $down1 ? "bot" : "top"}] }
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
    if {[dict exists $ext $body]} { set mx1 [dict get $ext $body] }
    rect m1 $mx0 $kb0 $mx1 $kb1
    if {$pins} { pin $body metal1 [dict get $ports $body] $mx0 $kb0 $mx1 $kb1 }

    # --- well
    if {$well ne "" && $drawwell} {
        set e [r difftap.8]
        rect $well [expr {-$e}] [expr {$kt0 - $e}] [expr {$xr + $e}] [expr {$T + $e}]
    }
    return [dict create xr $xr ub0 $ub0 ub1 $ub1 db0 $db0 db1 $db1 kb0 $kb0 kb1 $kb1 \
        kt0 $kt0 T $T busr $busr pads $pads box $rb fingers $fingers nets $nets]
}
