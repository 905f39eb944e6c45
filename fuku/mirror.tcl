# fuku/mirror.tcl: fuku::mirror, a current mirror: a reference and one or two outputs, all built
# from one unit finger (-w by -l), on rows of diffusion with a common source.
#   fuku::mirror -dev pfet_01v8_lvt -l 0.5 -ratio 1:25 -centroid
#   fuku::mirror -dev nfet_01v8_lvt -l 1 -ratio 1:4:8 -centroid -gate split
# Ports: d0 d1 [d2] g s b; with -gate split, g0 d0 d1 [d2] g s b: the reference's gate is g0,
# the outputs' gate g, so that a filter can sit between them (DR-8). d0 is not tied to a gate
# inside the cell: the user makes the reference a diode, or a cascode, outside.
#
# Fingers: device i has ratio_i x mult fingers; mult (1, 2 or 4) is the least that the
# arrangement below can place. A drain region is shared by two fingers of one device (a pair),
# except at a row's ends, where a single finger has its own drain.
# Without -centroid: one row; at most two devices with an odd count, each taking a row end.
# With -centroid: an odd number of rows, point-symmetric about the array's centre: the middle
# row reads the same from both ends, and the row k above the middle is the row k below it,
# reversed. So each device's fingers have their centroid at the centre. A device with an odd
# count of pairs takes the middle row's centre, a second one the middle row's ends.
# -dummies: dummy fingers at both ends of every row, tied to the end region's net.
# Rows are joined by straps beyond the rows: gates on metal2 at the left, drains, source and
# body at the right (metal2; the second up drain on metal3).

namespace eval fuku::mirror {}

proc fuku::mirror {args} {
    set call mirror
    set o [fuku::options $call {-dev *required -w 1 -l *required -ratio *required -centroid *flag
        -gate common -dummies 1 -name ""} $args]
    set devname [dict get $o -dev]
    set dev  [fuku::device $call $devname]
    set w    [fuku::um2nm $call -w [dict get $o -w]]
    set l    [fuku::um2nm $call -l [dict get $o -l]]
    set nd   [fuku::count $call -dummies [dict get $o -dummies] 0]
    set cc   [dict get $o -centroid]
    set gmode [dict get $o -gate]
    set name [dict get $o -name]
    # one reference and one or two outputs
    set ratio [fuku::ratio $call [dict get $o -ratio] 2 3]
    if {$gmode ni {common split}} {
        fuku::fail $call "-gate $gmode is not common or split"
    }
    fuku::checksize $call $devname $w $l
    fuku::instcheck $call $name

    set plan [fuku::mirror::plan $ratio $cc $w $l]
    set nout [expr {[llength $ratio] - 1}]
    set tag [join $ratio x]
    set cell "fuku_mirror_${devname}_w[fuku::tag $w]_l[fuku::tag $l]_r${tag}[expr {$cc ? "_cc" : ""}][expr {$gmode eq "split" ? "_gs" : ""}]_d$nd"

    set ports {}
    if {$gmode eq "split"} { lappend ports g0 }
    for {set i 0} {$i <= $nout} {incr i} { lappend ports d$i }
    lappend ports g s b
    set model [dict get $dev -model]

    # subcircuit: one instance a finger, row by row from the bottom, left to right
    set body ""
    foreach row [dict get $plan rows] {
        foreach d [fuku::mirror::fingerlist $row] {
            set gnet [expr {$d == 0 && $gmode eq "split" ? "g0" : "g"}]
            incr n($d)
            append body "XD${d}_$n($d) d$d $gnet s b $model w=[fuku::num $w] l=[fuku::num $l]\n"
        }
    }
    set draw [list fuku::mirror::draw $cell $dev $w $l $plan $nd $gmode $ports]
    set r [fuku::make $call $cell $ports $draw $body $name]
    # the centre of every finger's gate, as drawn: {device x_nm y_nm ...}
    dict set r units $fuku::mirror::units($cell)
    set fingers {}
    for {set i 0} {$i <= $nout} {incr i} { lappend fingers d$i $n($i) }
    dict set r fingers $fingers
    dict set r rows [llength [dict get $plan rows]]
    dict set r mult [dict get $plan mult]
    return $r
}

# fuku::mirror::plan ratio centroid w l: the rows, bottom to top. A row is a list of units,
# left to right: {pair i} (two fingers of device i sharing a drain) or {single i} (one finger
# at a row end with its own drain). Returns {mult m rows {...}}.
proc fuku::mirror::plan {ratio centroid w l} {
    set ndev [llength $ratio]
    for {set mult 1} {$mult <= 4} {set mult [expr {$mult * 2}]} {
        set c {}
        foreach r $ratio { lappend c [expr {$r * $mult}] }
        if {!$centroid} {
            set odd {}
            for {set i 0} {$i < $ndev} {incr i} { if {[lindex $c $i] % 2} { lappend odd $i } }
            if {[llength $odd] > 2} continue
            set q {}
            for {set i 0} {$i < $ndev} {incr i} {
                lappend q [expr {([lindex $c $i] - ($i in $odd)) / 2}]
            }
            set row {}
            if {[llength $odd] >= 1} { lappend row [list single [lindex $odd 0]] }
            foreach i [fuku::interleave $q] { lappend row [list pair $i] }
            if {[llength $odd] == 2} { lappend row [list single [lindex $odd 1]] }
            return [dict create mult $mult rows [list $row]]
        }
        # centroid: pairs
        set odd 0
        foreach x $c { if {$x % 2} { set odd 1 } }
        if {$odd} continue
        set p {}
        foreach x $c { lappend p [expr {$x / 2}] }
        set tok {}
        for {set i 0} {$i < $ndev} {incr i} { if {[lindex $p $i] % 2} { lappend tok $i } }
        if {[llength $tok] > 2} continue
        set centre [expr {[llength $tok] >= 1 ? [lindex $tok 0] : ""}]
        set ends   [expr {[llength $tok] == 2 ? [lindex $tok 1] : ""}]
        set groups {}
        for {set i 0} {$i < $ndev} {incr i} {
            lappend groups [expr {([lindex $p $i] - ($i eq $centre) - ($i eq $ends)) / 2}]
        }
        set P [tcl::mathop::+ {*}$p]
        set t [llength $tok]
        set best [fuku::mirror::rowcount $P $t $w $l]
        lassign $best R C h
        # slots: the middle row's left half, centre outwards; then rows 1 .. (R-1)/2 above it
        set order [fuku::interleave $groups]
        set k 0
        set half {}
        for {set j 0} {$j < $h} {incr j} { lappend half [lindex $order $k]; incr k }
        set upper {}
        for {set u 1} {$u <= ($R - 1) / 2} {incr u} {
            set row {}
            for {set j 0} {$j < $C} {incr j} { lappend row [list pair [lindex $order $k]]; incr k }
            lappend upper $row
        }
        set mid {}
        if {$ends ne ""} { lappend mid [list single $ends] }
        foreach i [lreverse $half] { lappend mid [list pair $i] }
        if {$centre ne ""} { lappend mid [list pair $centre] }
        foreach i $half { lappend mid [list pair $i] }
        if {$ends ne ""} { lappend mid [list single $ends] }
        set rows {}
        foreach row [lreverse $upper] { lappend rows [lreverse $row] }
        lappend rows $mid
        foreach row $upper { lappend rows $row }
        return [dict create mult $mult rows $rows]
    }
    error "fuku: mirror: no arrangement for -ratio [join $ratio :]"
}

# fuku::mirror::rowcount P t w l: {R C h} for P pairs (t of them the centre and end tokens):
# R rows, odd; C pairs in each row off the middle; h pairs in each half of the middle row.
# The odd R of at least 3 whose array is closest to square; 1 when P is too small for 3.
proc fuku::mirror::rowcount {P t w l} {
    set pitch [expr {$l + 280}]     ;# finger pitch, nm (rowgeom's inner region)
    set rowh  [expr {$w + 3600}]    ;# row height, nm, without the diffusion: buses, gates, tap
    set best {1 0}
    lappend best [expr {($P - $t) / 2}]
    set score ""
    for {set R 3} {$R <= $P} {incr R 2} {
        set C [expr {max(1, int(round(double($P) / $R)))}]
        while {$C >= 1 && $P - $t - ($R - 1) * $C < 0} { incr C -1 }
        if {$C < 1} break
        set h [expr {($P - $t - ($R - 1) * $C) / 2}]
        set wide [expr {max(2 * $C, 2 * ($t + 2 * $h)) * $pitch}]
        set s [expr {abs(log(double($wide) / ($R * $rowh)))}]
        if {$score eq "" || $s < $score} {
            set score $s
            set best [list $R $C $h]
        }
    }
    return $best
}

# fuku::mirror::fingerlist row: the device of each finger, left to right
proc fuku::mirror::fingerlist {row} {
    set out {}
    foreach u $row {
        lassign $u kind i
        lappend out $i
        if {$kind eq "pair"} { lappend out $i }
    }
    return $out
}

# fuku::mirror::regions row: the nets of the row's regions, left to right (N + 1 of them)
proc fuku::mirror::regions {row} {
    set out {}
    set n [llength $row]
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $row $k] kind i
        if {$k == 0} { lappend out [expr {$kind eq "single" ? "d$i" : "s"}] }
        if {$kind eq "pair"} {
            lappend out d$i s
        } elseif {$k == 0} {
            lappend out s
        } else {
            lappend out d$i
        }
    }
    return $out
}

# fuku::mirror::units fingers: the drawer's {gate drain x y ...} as {device x y ...},
# the device read from the drain net d<i>.
proc fuku::mirror::units {fingers} {
    set out {}
    foreach {g d x y} $fingers {
        if {![regexp {^d([0-9]+)$} $d -> i]} { error "fuku: mirror: a finger with drain $d" }
        lappend out $i $x $y
    }
    return $out
}

# fuku::mirror::draw cell dev w l plan nd gmode ports: draws the rows and their straps, and
# keeps each finger's drawn gate centre in units(cell).
proc fuku::mirror::draw {cell dev w l plan nd gmode ports} {
    variable units
    set rows [dict get $plan rows]
    set R [llength $rows]
    set m1sp [fuku::draw::r m1.2]
    # Magic draws via2 as its cut and via2.4 all round; metal3 goes m3.4 past the cut, metal2
    # via2.4a past it in one direction
    set v2   [expr {[fuku::draw::r via2.1a] + 2 * [fuku::draw::r via2.4]}]
    set v2m3 [expr {[fuku::draw::r m3.4] - [fuku::draw::r via2.4]}]
    set v2m2 [expr {[fuku::draw::r via2.4a] - [fuku::draw::r via2.4]}]
    set m3w  [expr {max([fuku::draw::r m3.1], $v2 + 2 * $v2m3)}]
    # nets: d0 (up, metal1), d1 (up, metal2), d2 (down, metal2), s (down, metal1)
    set up {d0 d1}
    set down [expr {"d2" in $ports ? {s d2} : {s}}]
    set lefts [expr {$gmode eq "split" ? {g g0} : {g}}]
    set pidx {}
    for {set i 0} {$i < [llength $ports]} {incr i} { dict set pidx [lindex $ports $i] [expr {$i + 1}] }

    # each row's x plan, centred on x = 0
    set specs {}
    set oxs {}
    set left ""
    set right ""
    foreach row $rows {
        set fl [fuku::mirror::fingerlist $row]
        set gates {}
        foreach d $fl { lappend gates [expr {$d == 0 && $gmode eq "split" ? "g0" : "g"}] }
        set regions [fuku::mirror::regions $row]
        set dum {}
        set dl {}
        set dr {}
        for {set i 0} {$i < $nd} {incr i} {
            lappend dum "~"
            lappend dl [lindex $regions 0]
            lappend dr [lindex $regions end]
        }
        set gates [concat $dum $gates $dum]
        set regions [concat $dl $regions $dr]
        set geom [fuku::draw::rowgeom [llength $gates] $l]
        set ox [expr {-[dict get $geom xr] / 2}]
        lappend oxs $ox
        lappend specs [dict create dev $dev w $w l $l regions $regions gates $gates up $up down $down \
            top "" bot "" lefts $lefts body b ports $pidx]
        set a [expr {$ox + [dict get $geom sxl]}]
        set b [expr {$ox + [dict get $geom sxr]}]
        if {$left eq "" || $a < $left} { set left $a }
        if {$right eq "" || $b > $right} { set right $b }
    }

    if {$R == 1} {
        set spec [dict merge [lindex $specs 0] [dict create padx [expr {$left - $m1sp - [lindex $oxs 0]}]]]
        set res [fuku::draw::at [lindex $oxs 0] 0 [list fuku::draw::row $spec]]
        set units($cell) [fuku::mirror::units [dict get $res fingers]]
        return
    }

    # straps at the right, nearest first: {net layer width}. A metal2 strap is as wide as a
    # via2, so that a user's via2 lands on it anywhere.
    set straps {}
    if {"d1" in $ports} { lappend straps [list d1 m3 $m3w] }
    if {"d2" in $ports} { lappend straps [list d2 m2 $v2] }
    lappend straps [list d0 m2 $v2] [list s m2 $v2] [list b m2 $v2]
    # the first strap (metal3) needs only the buses' own spacing from the rows' metal
    set x [expr {$right + $m1sp}]
    set sx {}
    foreach st $straps {
        lassign $st net layer sw
        dict set sx $net [list $x $layer $sw]
        # the metal3 strap's via2 lands on the metal2 bus, which runs v2m2 past the via; the
        # next strap keeps m3.2 from it to a user's via2 pad
        set x [expr {$x + $sw + ($layer eq "m3" ? max($v2m2 - $v2m3 + $m1sp, [fuku::draw::r m3.2] + $v2m3) : $m1sp)}]
    }
    # the reach of each bus: the right edge of its strap (the via2 pad's, for metal3)
    set ext {}
    dict for {net v} $sx {
        lassign $v x0 layer sw
        dict set ext $net [expr {$x0 + $sw + ($layer eq "m3" ? $v2m2 - $v2m3 : 0)}]
    }

    # rows, bottom to top, at the pitch of the tallest (a dry run sizes them). Between rows: a
    # gate level's poly contact (under the row's top edge by licon.8) and the next row's tap
    # (licon.9), or metal1 (m1.2)
    set gap [expr {max($m1sp, [fuku::draw::r licon.9] - [fuku::draw::r licon.8])}]
    set full {}
    set pitch 0
    for {set k 0} {$k < $R} {incr k} {
        set ox [lindex $oxs $k]
        set e {}
        dict for {net v} $ext { dict set e $net [expr {$v - $ox}] }
        set spec [dict merge [lindex $specs $k] [dict create padx [expr {$left - $m1sp - $ox}] \
            ext $e well 0 pins 0 busw $v2]]
        lappend full $spec
        lassign [fuku::draw::dryrun [list fuku::draw::row $spec]] bx0 by0 bx1 by1
        set pitch [expr {max($pitch, $by1 - $by0 + $gap)}]
    }
    set ys {}
    set boxes {}
    for {set k 0} {$k < $R} {incr k} {
        set y [expr {$k * $pitch}]
        lappend ys $y
        lappend boxes [fuku::draw::at [lindex $oxs $k] $y [list fuku::draw::row [lindex $full $k]]]
    }

    set all {}
    foreach res $boxes { lappend all {*}[dict get $res fingers] }
    set units($cell) [fuku::mirror::units $all]

    # straps at the right: vias where each row's bus meets its strap
    set res0 [lindex $boxes 0]
    foreach st $straps {
        lassign $st net layer sw
        lassign [dict get $sx $net] x0
        set x1 [expr {$x0 + $sw}]
        set lo ""
        set hi ""
        for {set k 0} {$k < $R} {incr k} {
            set res [lindex $boxes $k]
            set y [lindex $ys $k]
            # a row with no finger of this net has no bus for it
            if {$net ne "b" && $net ni [dict get $res nets]} continue
            switch -- $net {
                d0 - d1 { set y0 [dict get $res ub0]; set y1 [dict get $res ub1] }
                s - d2  { set y0 [dict get $res db0]; set y1 [dict get $res db1] }
                b       { set y0 [dict get $res kb0]; set y1 [dict get $res kb1] }
            }
            set y0 [expr {$y0 + $y}]
            set y1 [expr {$y1 + $y}]
            if {$layer eq "m3"} {
                # via2 drawn v2 square inside the bus (busw is v2); metal3 v2m3 beyond it
                fuku::draw::rect via2 [expr {$x0 + $v2m3}] $y0 [expr {$x0 + $v2m3 + $v2}] [expr {$y0 + $v2}]
                set vy0 [expr {$y0 - $v2m3}]
                set vy1 [expr {$y0 + $v2 + $v2m3}]
            } elseif {$net eq "d2"} {
                set vy0 $y0
                set vy1 $y1
            } else {
                # via1 drawn 260 square; the tap's metal1 (230) grows to hold it
                set c [expr {($y0 + $y1) / 2}]
                set c [expr {$c - $c % 5}]
                set v0 [expr {$c - 130}]
                # and 30 past it left and right (via.5a: the bus holds only 10 up and down)
                fuku::draw::rect m1 [expr {$x0 - 30}] [expr {min($y0, $v0)}] [expr {$x1 + 30}] [expr {max($y1, $v0 + 260)}]
                fuku::draw::rect via1 $x0 $v0 $x1 [expr {$v0 + 260}]
                # metal2 30 past the via along the strap at its ends (via.5a)
                set vy0 [expr {$v0 - 30}]
                set vy1 [expr {$v0 + 290}]
            }
            if {$lo eq "" || $vy0 < $lo} { set lo $vy0 }
            if {$hi eq "" || $vy1 > $hi} { set hi $vy1 }
        }
        fuku::draw::rect $layer $x0 $lo $x1 $hi
        fuku::draw::pin $net [expr {$layer eq "m3" ? "metal3" : "metal2"}] [dict get $pidx $net] $x0 $lo $x1 $hi
    }

    # gate straps at the left, on metal2 over the pads
    foreach net $lefts {
        set lo ""
        set hi ""
        set sx0 ""
        for {set k 0} {$k < $R} {incr k} {
            set res [lindex $boxes $k]
            set ox [lindex $oxs $k]
            set y [lindex $ys $k]
            foreach {pn px0 py0 px1 py1} [dict get $res pads] {
                if {$pn ne $net} continue
                set px0 [expr {$px0 + $ox}]
                set px1 [expr {$px1 + $ox}]
                set py0 [expr {$py0 + $y}]
                set py1 [expr {$py1 + $y}]
                # via1 260 square, centred across the 320 pad (30 each side: via.5a), 15 up and down
                set vx0 [expr {$px0 + ($px1 - $px0 - 260) / 2}]
                set vy0 [expr {$py0 + ($py1 - $py0 - 260) / 2}]
                set vx0 [expr {$vx0 - $vx0 % 5}]
                set vy0 [expr {$vy0 - $vy0 % 5}]
                fuku::draw::rect via1 $vx0 $vy0 [expr {$vx0 + 260}] [expr {$vy0 + 260}]
                set sx0 $vx0
                if {$lo eq "" || $vy0 - 30 < $lo} { set lo [expr {$vy0 - 30}] }
                if {$hi eq "" || $vy0 + 290 > $hi} { set hi [expr {$vy0 + 290}] }
            }
        }
        fuku::draw::rect m2 $sx0 $lo [expr {$sx0 + 260}] $hi
        fuku::draw::pin $net metal2 [dict get $pidx $net] $sx0 $lo [expr {$sx0 + 260}] $hi
    }

    # one well around all rows
    set well [dict get $dev -well]
    if {$well ne ""} {
        set e [fuku::draw::r difftap.8]
        set x0 ""
        set x1 ""
        for {set k 0} {$k < $R} {incr k} {
            set res [lindex $boxes $k]
            set a [lindex $oxs $k]
            if {$x0 eq "" || $a < $x0} { set x0 $a }
            set b [expr {$a + [dict get $res xr]}]
            if {$x1 eq "" || $b > $x1} { set x1 $b }
        }
        set top [lindex $boxes end]
        fuku::draw::rect $well [expr {$x0 - $e}] [expr {[dict get $res0 kt0] - $e}] \
            [expr {$x1 + $e}] [expr {[lindex $ys end] + [dict get $top T] + $e}]
    }
}
