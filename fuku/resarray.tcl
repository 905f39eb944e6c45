# fuku/resarray.tcl: fuku::resarray, two matched poly resistors A and B as series chains of one
# unit segment, interleaved in one row, with dummy segments at the ends and a p+ body tap.
#   fuku::resarray -dev res_xhigh_po -w 0.69 -units 8 -ratio 1:30 -dummies 1
#   fuku::resarray -dev res_xhigh_po -w 1.41 -units 20 -ratio 1:10 -dummies 2 -taps 4
# Ports of the subcircuit, in this order: a0 a1 b0 b1, then t1 ... tN with -taps N, then sub.
#
# A unit is one straight segment -w wide and -units squares long (the kit's l = units x w),
# drawn from paint: an xpolyres body between two xpc heads, each head under one metal1 pad (mcon).
# -ratio a:b gives A a units and B b units in series. Segments stand side by side at poly.9, the
# least spacing of poly resistors, all of the same length, with -dummies segments at each end.
# Arrangement: a palindrome when a or b is even (the odd one at the centre, each half spread
# evenly), so A's and B's centroids both sit at the row's centre; both odd (1:1) cannot be, and
# the centroids then differ (the dict's units say by how much).
# Wiring: each chain runs left to right through its units, its links alternating top and bottom.
# Neighbours of one chain are joined on metal1 across the gap; a link over another chain's
# units goes up to metal2 on a track inside the head's height (5 tracks an end). The chains' ends
# are the ports, labelled on their head pads (metal1); -taps N labels N of B's links, evenly
# along its chain (DR-6). Dummies: both heads of every dummy on sub. The tap is one p+ strip at
# the left, poly.9 from the first segment; the right dummies reach it by a metal1 strap over the
# last dummy and a metal2 line along the top.
# Subcircuit: one instance a unit, sky130_fd_pr__res_xhigh_po_<w> with its l, never m=; A's and
# B's units in chain order, then the dummies (both ends on sub).

namespace eval fuku::resarray {
    # the devices: Magic's body and head types and the kit's subcircuit stem
    variable devs {
        res_xhigh_po {body xpolyres head xpc model sky130_fd_pr__res_xhigh_po}
    }
    # metal2 tracks in a head: pitch and how many (a drawn via1 and m2.2)
    variable tpitch 400
    variable ntracks 5
}

proc fuku::resarray {args} {
    set call resarray
    set o [fuku::options $call {-dev *required -w *required -units *required -ratio *required
        -dummies 1 -taps 0 -name ""} $args]
    set devname [dict get $o -dev]
    if {![dict exists $fuku::resarray::devs $devname]} {
        fuku::fail $call "unknown device $devname (known: [join [dict keys $fuku::resarray::devs] {, }])"
    }
    set dev [dict get $fuku::resarray::devs $devname]
    set w     [fuku::um2nm $call -w [dict get $o -w]]
    set nu    [fuku::count $call -units [dict get $o -units] 1]
    set nd    [fuku::count $call -dummies [dict get $o -dummies] 0]
    set ntap  [fuku::count $call -taps [dict get $o -taps] 0]
    set name  [dict get $o -name]
    lassign [fuku::ratio $call [dict get $o -ratio] 2 2] na nb

    # the kit's widths and least length (DR-10)
    set widths $fuku::rule($devname.w)
    set known {}
    foreach x $widths { lappend known [expr {round($x * 1000)}] }
    if {$w ni $known} {
        fuku::fail $call "-w [fuku::num $w] um is not a width the kit models for $devname ([join $widths {, }] um)"
    }
    set l [expr {$nu * $w}]
    set lmin [fuku::draw::r $devname.lmin]
    if {$l < $lmin} {
        fuku::fail $call "-units $nu of -w [fuku::num $w] um is l = [fuku::num $l] um, under the kit's least length [fuku::num $lmin] um"
    }
    if {$ntap > $nb - 1} {
        fuku::fail $call "-taps $ntap: B has $nb units, so at most [expr {$nb - 1}] taps"
    }
    fuku::instcheck $call $name

    set core [fuku::resarray::arrange $na $nb]
    set plan [concat [lrepeat $nd ~] $core [lrepeat $nd ~]]
    set tapat [fuku::resarray::tapsat $nb $ntap]

    set cell "fuku_resarray_${devname}_w[fuku::tag $w]_u${nu}_r${na}x${nb}_d$nd"
    if {$ntap} { append cell _t$ntap }
    set ports {a0 a1 b0 b1}
    for {set k 1} {$k <= $ntap} {incr k} { lappend ports t$k }
    lappend ports sub
    set idx 0
    foreach p $ports { dict set pidx $p [incr idx] }

    # the nets of each chain: node j joins unit j and j + 1 (j = 1 .. n - 1); taps name B's nodes
    set model [dict get $dev model]_[fuku::tag $w]
    set lnum [fuku::num $l]
    set body ""
    foreach {X n} [list A $na B $nb] {
        set x [string tolower $X]
        set nodes [list ${x}0]
        for {set j 1} {$j < $n} {incr j} {
            set k [lsearch -exact $tapat $j]
            lappend nodes [expr {$X eq "B" && $k >= 0 ? "t[expr {$k + 1}]" : "${x}_$j"}]
        }
        lappend nodes ${x}1
        for {set j 1} {$j <= $n} {incr j} {
            append body "X$X$j [lindex $nodes [expr {$j - 1}]] [lindex $nodes $j] sub $model l=$lnum\n"
        }
    }
    for {set j 1} {$j <= 2 * $nd} {incr j} {
        append body "XD$j sub sub sub $model l=$lnum\n"
    }

    set spec [dict create dev $dev devname $devname w $w l $l plan $plan tapat $tapat ports $pidx]
    set r [fuku::make $call $cell $ports [list fuku::resarray::draw $spec] $body $name]
    dict set r units [fuku::resarray::unitsof $plan [fuku::resarray::geom $spec]]
    dict set r plan [join $plan {}]
    dict set r segments [llength $plan]
    return $r
}

# fuku::resarray::arrange na nb: the units of A and B left to right, a list of A and B.
# A palindrome when na or nb is even: the odd count's middle unit at the centre, each half
# spread evenly (fuku::interleave). Both odd: the whole row spread evenly.
proc fuku::resarray::arrange {na nb} {
    set names {A B}
    if {$na % 2 && $nb % 2} {
        set out {}
        foreach i [fuku::interleave [list $na $nb]] { lappend out [lindex $names $i] }
        return $out
    }
    set half {}
    foreach i [fuku::interleave [list [expr {$na / 2}] [expr {$nb / 2}]]] {
        lappend half [lindex $names $i]
    }
    set mid [expr {$na % 2 ? "A" : ($nb % 2 ? "B" : "")}]
    return [concat $half $mid [lreverse $half]]
}

# fuku::resarray::tapsat nb n: the nodes of B's chain (1 .. nb - 1, node j after unit j) that
# the n taps bring out, evenly: round(k nb / (n + 1)), k = 1 .. n.
proc fuku::resarray::tapsat {nb n} {
    set out {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend out [expr {(2 * $k * $nb + $n + 1) / (2 * ($n + 1))}]
    }
    return $out
}

# fuku::resarray::tracks spans first: a metal2 track for each span {a b} of segments (spans
# sorted by a), the least free one from first on; spans on one track do not overlap.
proc fuku::resarray::tracks {spans first} {
    set ends {}
    set out {}
    foreach s $spans {
        lassign $s a b
        set t $first
        while {[dict exists $ends $t] && [dict get $ends $t] >= $a} { incr t }
        dict set ends $t $b
        lappend out $t
    }
    return $out
}

# fuku::resarray::geom spec: the row's geometry in nm: pitch P, width w, head length H, drawn
# body Lb, height Y, and the head pad's insets (li.5 for mcon in the xpc, m1.4 and m1.5 past it).
proc fuku::resarray::geom {spec} {
    set w     [dict get $spec w]
    set lienc [fuku::draw::r li.5]
    set H     [expr {[fuku::draw::r licon.1c] + 2 * $lienc}]
    set Lb    [expr {[dict get $spec l] - [fuku::draw::r [dict get $spec devname].dl]}]
    return [dict create P [expr {$w + [fuku::draw::r poly.9]}] w $w lienc $lienc \
        m1s [fuku::draw::r m1.4] m1e [fuku::draw::r m1.5] H $H Lb $Lb Y [expr {2 * $H + $Lb}]]
}

# fuku::resarray::unitsof plan g: {net x y ...}, the centre of each unit's body (nm) as drawn:
# segment k at k P from the left, net A or B; dummies left out.
proc fuku::resarray::unitsof {plan g} {
    dict with g {}
    set out {}
    for {set k 0} {$k < [llength $plan]} {incr k} {
        set u [lindex $plan $k]
        if {$u eq "~"} continue
        lappend out $u [expr {$k * $P + $w / 2.0}] [expr {$H + $Lb / 2.0}]
    }
    return $out
}

# fuku::resarray::pad g k end: the box of segment k's metal1 pad at end bot or top; g holds
# the row's geometry (fuku::resarray::draw).
proc fuku::resarray::pad {g k end} {
    dict with g {}
    set x0 [expr {$k * $P + $lienc - $m1s}]
    set x1 [expr {$k * $P + $w - $lienc + $m1s}]
    if {$end eq "bot"} {
        return [list $x0 [expr {$lienc - $m1e}] $x1 [expr {$H - $lienc + $m1e}]]
    }
    return [list $x0 [expr {$Y - $H + $lienc - $m1e}] $x1 [expr {$Y - $lienc + $m1e}]]
}

# fuku::resarray::draw spec: draws the row inside the cell being made.
proc fuku::resarray::draw {spec} {
    variable tpitch
    variable ntracks
    set dev   [dict get $spec dev]
    set w     [dict get $spec w]
    set plan  [dict get $spec plan]
    set tapat [dict get $spec tapat]
    set ports [dict get $spec ports]
    set bodyt [dict get $dev body]
    set headt [dict get $dev head]
    set g     [geom $spec]
    dict with g {}
    set sp    [fuku::draw::r poly.9]
    set lic   [fuku::draw::r licon.1]
    set licsp [fuku::draw::r licon.2]
    set encd  [fuku::draw::r licon.5c]
    set tapenc [fuku::draw::r licon.7]
    set ct    [fuku::draw::r ct.1]
    set ctsp  [fuku::draw::r ct.2]
    set vcut  260 ;# Magic's drawn via1: via.1a + 2 via.4a
    set vext  30  ;# via.5a - via.4a (and m2.5 - m2.4): one direction's extra
    if {$w < [fuku::draw::r licon.1b] + 2 * $lienc} {
        error "fuku: resarray: width $w nm holds no licon slot"
    }
    set n [llength $plan]
    # the palindrome's promise: A's and B's centroids at one point, unless both counts are odd
    set na [llength [lsearch -all -exact $plan A]]
    set nb [llength [lsearch -all -exact $plan B]]
    if {$na % 2 == 0 || $nb % 2 == 0} {
        set cs [fuku::centroids [unitsof $plan $g]]
        if {![fuku::samecentroid $cs]} {
            error "fuku: resarray: internal: the row [join $plan {}] is not common-centroid ($cs)"
        }
    }

    # --- segments: heads, body; in each head mcon li.5 inside the xpc (li's own enclosure of
    # mcon is 0) and a metal1 pad m1.4 past it at the sides, m1.5 at the ends
    for {set k 0} {$k < $n} {incr k} {
        fuku::draw::at [expr {$k * $P}] 0 {
            fuku::draw::rect $headt 0 0 $w $H
            fuku::draw::rect $bodyt 0 $H $w [expr {$H + $Lb}]
            fuku::draw::rect $headt 0 [expr {$H + $Lb}] $w $Y
            foreach {y0 y1} [list 0 $H [expr {$H + $Lb}] $Y] {
                fuku::draw::rect mcon $lienc [expr {$y0 + $lienc}] [expr {$w - $lienc}] [expr {$y1 - $lienc}]
            }
        }
        foreach end {bot top} { fuku::draw::rect m1 {*}[pad $g $k $end] }
    }

    # --- the chains: link j (units j and j + 1) at the top for odd j, at the bottom for even;
    # neighbours joined on metal1, others by a metal2 jump; the ends and taps labelled
    set jumps {}
    set pins {}
    foreach X {A B} {
        set pos [lsearch -all -exact $plan $X]
        set nx [llength $pos]
        for {set j 1} {$j < $nx} {incr j} {
            set a [lindex $pos [expr {$j - 1}]]
            set b [lindex $pos $j]
            set end [expr {$j % 2 ? "top" : "bot"}]
            if {$b == $a + 1} {
                lassign [pad $g $a $end] x0 y0
                lassign [pad $g $b $end] - - x1 y1
                fuku::draw::rect m1 $x0 $y0 $x1 $y1
            } else {
                lappend jumps [list $end $a $b]
            }
            set t [lsearch -exact $tapat $j]
            if {$X eq "B" && $t >= 0} {
                set net t[expr {$t + 1}]
                lappend pins $net [pad $g $a $end]
            }
        }
        set x [string tolower $X]
        lappend pins ${x}0 [pad $g [lindex $pos 0] bot]
        lappend pins ${x}1 [pad $g [lindex $pos end] [expr {$nx % 2 ? "top" : "bot"}]]
    }

    # --- body tap: a p+ strip at the left, poly.9 from the first segment; contacts licon.5c
    # inside it across and licon.7 at its ends; metal1 wide enough for a via1
    set tx1 [expr {-$sp}]
    set tx0 [expr {$tx1 - $lic - 2 * $encd}]
    set cx0 [expr {$tx0 + $encd}]
    set tc  [expr {$cx0 + $lic / 2}]
    fuku::draw::rect psubdiff $tx0 0 $tx1 $Y
    set cys [fuku::draw::column $tapenc [expr {$Y - $tapenc}] $lic $licsp]
    foreach y $cys { fuku::draw::rect psc $cx0 $y [expr {$cx0 + $lic}] [expr {$y + $lic}] }
    set ly0 [expr {[lindex $cys 0] - $lienc}]
    set ly1 [expr {[lindex $cys end] + $lic + $lienc}]
    fuku::draw::rect li $cx0 $ly0 [expr {$cx0 + $lic}] $ly1
    set mys [fuku::draw::column $ly0 $ly1 $ct $ctsp]
    foreach y $mys { fuku::draw::rect mcon $cx0 $y [expr {$cx0 + $ct}] [expr {$y + $ct}] }
    lassign [pad $g 0 bot] - by0
    lassign [pad $g 0 top] - - - ty1
    set sm [list [expr {$tc - $vcut / 2}] [expr {min($by0, [lindex $mys 0] - $m1e)}] \
                 [expr {$tc + $vcut / 2}] [expr {max($ty1, [lindex $mys end] + $ct + $m1e)}]]
    fuku::draw::rect m1 {*}$sm
    # the port on the strip's lower end, clear of the via1 of the line along the top
    lappend pins sub [lreplace $sm 3 3 [expr {[lindex $sm 1] + $vcut}]]

    # --- dummies on sub: neighbours joined at both ends, the left group to the tap; the right
    # group by a strap over its last dummy, bottom pad to top pad, and a metal2 line from the
    # tap along the top's first track
    foreach k [lsearch -all -exact $plan ~] {
        foreach end {bot top} {
            lassign [pad $g $k $end] - y0 x1 y1
            if {$k == 0} {
                fuku::draw::rect m1 [lindex $sm 0] $y0 $x1 $y1
            } elseif {[lindex $plan [expr {$k - 1}]] eq "~"} {
                fuku::draw::rect m1 [lindex [pad $g [expr {$k - 1}] $end] 0] $y0 $x1 $y1
            }
        }
    }
    set top0 0
    if {[lindex $plan end] eq "~"} {
        set k [expr {$n - 1}]
        set c [expr {$k * $P + $w / 2}]
        lassign [pad $g $k bot] - y0
        lassign [pad $g $k top] - - - y1
        fuku::draw::rect m1 [expr {$c - $vcut / 2}] $y0 [expr {$c + $vcut / 2}] $y1
        set top0 1
    }

    # --- jumps on metal2: a via1 on each pad (its metal1 vext past it across the segment), a
    # metal2 strip along a track of the head; track t is t tpitch in from the pad's outer edge
    foreach end {bot top} {
        set spans {}
        foreach jmp $jumps {
            if {[lindex $jmp 0] eq $end} { lappend spans [lrange $jmp 1 2] }
        }
        set spans [lsort -integer -index 0 $spans]
        set first [expr {$end eq "top" ? $top0 : 0}]
        set ts [tracks $spans $first]
        if {$end eq "top" && $top0} {
            set spans [linsert $spans 0 [list -1 [expr {$n - 1}]]]
            set ts [linsert $ts 0 0]
        }
        foreach s $spans t $ts {
            if {$t >= $ntracks} {
                error "fuku: resarray: the row [join $plan {}] needs more than $ntracks metal2 tracks at the $end"
            }
            lassign [pad $g 0 $end] - py0 - py1
            set vy0 [expr {$end eq "bot" ? $py0 + $t * $tpitch : $py1 - $t * $tpitch - $vcut}]
            set vy1 [expr {$vy0 + $vcut}]
            set xs {}
            foreach k $s {
                set c [expr {$k < 0 ? $tc : $k * $P + $w / 2}]
                fuku::draw::rect m1 [expr {$c - $vcut / 2 - $vext}] $vy0 [expr {$c + $vcut / 2 + $vext}] $vy1
                fuku::draw::rect via1 [expr {$c - $vcut / 2}] $vy0 [expr {$c + $vcut / 2}] $vy1
                lappend xs $c
            }
            fuku::draw::rect m2 [expr {[lindex $xs 0] - $vcut / 2 - $vext}] $vy0 \
                [expr {[lindex $xs 1] + $vcut / 2 + $vext}] $vy1
        }
    }
    # the ports, on their metal1 once all is drawn
    foreach {net box} $pins {
        fuku::draw::pin $net metal1 [dict get $ports $net] {*}$box
    }
}
