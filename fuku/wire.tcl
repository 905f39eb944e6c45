# fuku/wire.tcl: wires between the pins of placed cells, and port labels, in the edit cell.

namespace eval fuku::wire {
    # metals a wire may run on, and the via up from each
    variable metals {metal1 metal2 metal3 metal4 metal5}
    variable up {metal1 via1 metal2 via2 metal3 via3 metal4 via4}
}

# a via's geometry in nm: Magic's drawn contact (the cut and its least enclosure all round),
# then each metal's pad as {across along}, along being the side that takes the one-direction
# enclosure
proc fuku::wire::via {via} {
    set r fuku::draw::r
    switch -- $via {
        via1 {
            set cut [$r via.1a]
            set d [expr {$cut + 2 * [$r via.4a]}]
            return [list $d [list $d [expr {$cut + 2 * [$r via.5a]}]] [list $d [expr {$cut + 2 * [$r m2.5]}]]]
        }
        via2 {
            set cut [$r via2.1a]
            set d [expr {$cut + 2 * [$r via2.4]}]
            set m3 [expr {$cut + 2 * [$r m3.4]}]
            return [list $d [list $d [expr {$cut + 2 * [$r via2.4a]}]] [list $m3 [fuku::wire::long m3.6 $m3]]]
        }
        via3 {
            set cut [$r via3.1]
            set m3 [expr {$cut + 2 * [$r via3.5]}]
            set m4 [expr {$cut + 2 * [$r m4.3]}]
            return [list [expr {$cut + 2 * [$r via3.4]}] [list $m3 [fuku::wire::long m3.6 $m3]] [list $m4 $m4]]
        }
        via4 {
            set cut [$r via4.1]
            set d [expr {$cut + 2 * [$r via4.4]}]
            set m5 [expr {max($cut + 2 * [$r m5.3], [$r m5.1])}]
            return [list $d [list $d $d] [list $m5 [fuku::wire::long m5.4 $m5]]]
        }
    }
    error "fuku: wire: no via $via"
}

# the long side of a pad across wide that meets the area rule (um2), on the 10 nm grid
proc fuku::wire::long {rule across} {
    set a [expr {$fuku::rule($rule) * 1e6}]
    return [expr {max($across, 10 * int(ceil($a / $across / 10.0)))}]
}

# the vias from metal a to metal b, lowest first: {via lower upper ...}
proc fuku::wire::stack {a b} {
    variable metals
    variable up
    set ia [lsearch $metals $a]
    set ib [lsearch $metals $b]
    if {$ia > $ib} { lassign [list $ia $ib] ib ia }
    set out {}
    for {set i $ia} {$i < $ib} {incr i} {
        lappend out [lindex $up [expr {2 * $i + 1}]] [lindex $metals $i] [lindex $metals [expr {$i + 1}]]
    }
    return $out
}

# the via stack between metals a and b at x y; along is x or y. Returns the count of vias.
# The pads on metal a lie along `along`; the others along `upper` (the run's own direction),
# when it is given.
proc fuku::wire::vias {a b x y along {upper ""}} {
    if {$upper eq ""} { set upper $along }
    set n 0
    foreach {via lo hi} [stack $a $b] {
        lassign [via $via] drawn plo phi
        foreach layer [list $lo $hi] pad [list $plo $phi] {
            lassign $pad across long
            # a metal3 pad is long only for m3.6's area, which a metal3 run holds itself
            if {$layer eq $b && $layer eq "metal3" && $upper ne $along} { set long [expr {max($across, $drawn)}] }
            set dir [expr {$layer eq $a ? $along : $upper}]
            if {$dir eq "x"} { oblong $layer $x $y $long $across } else { oblong $layer $x $y $across $long }
        }
        oblong $via $x $y $drawn $drawn
        incr n
    }
    return $n
}

# fuku::wire::pin call spec: {layer x1 y1 x2 y2} (nm, edit cell) of spec inst/pin
proc fuku::wire::pin {call spec} {
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)/([A-Za-z_][A-Za-z0-9_]*)$} $spec -> inst pin]} {
        fuku::fail $call "'$spec' is not instance/pin"
    }
    if {$inst ni [fuku::instances]} {
        fuku::fail $call "no instance $inst in the edit cell"
    }
    set cell [instance list celldef $inst]
    set file [file join $fuku::outdir $cell.mag]
    if {[catch {fuku::magread $file} mag]} {
        fuku::fail $call "$inst: $mag"
    }
    set found ""
    set names {}
    foreach l [dict get $mag labels] {
        lassign $l text layer x1 y1 x2 y2 port
        if {$port eq ""} continue
        lappend names $text
        if {$text eq $pin && $found eq ""} { set found [list $layer [expr {$x2 - $x1}] [expr {$y2 - $y1}]] }
    }
    if {$found eq ""} {
        fuku::fail $call "$inst ($cell) has no pin $pin (pins: [join $names {, }])"
    }
    # findlabel puts the box on the label as placed; an unknown label leaves the box alone
    box values 0 0 0 0
    findlabel $inst/$pin
    lassign [box values] x1 y1 x2 y2
    lassign $found layer w h
    if {($x2 - $x1 != $w || $y2 - $y1 != $h) && ($x2 - $x1 != $h || $y2 - $y1 != $w)} {
        fuku::fail $call "Magic did not find $inst/$pin as $cell holds it"
    }
    # the instance's centre: a pad wider than its pin keeps to the pin's outer edge
    select cell $inst
    lassign [box values] a b c d
    select clear
    return [list $layer [expr {$x1 * 5}] [expr {$y1 * 5}] [expr {$x2 * 5}] [expr {$y2 * 5}] \
        [expr {($a + $c) * 5 / 2}] [expr {($b + $d) * 5 / 2}]]
}

# a point (nm) inside lo..hi that keeps a pad of size inside, nearest to aim. A pin narrower
# than the pad gets it flush with the pin's outer edge, away from the cell's middle (inner), so
# that it sticks out inward: at a bus's end that is over the bus's own strap.
proc fuku::wire::clamp {aim lo hi size {inner ""}} {
    set half [expr {5 * int(ceil($size / 10.0))}]
    if {$hi - $lo < $size} {
        if {$inner eq "" || $inner == ($lo + $hi) / 2} { return [fuku::draw::g5 [expr {($lo + $hi) / 2.0}]] }
        return [expr {$inner > ($lo + $hi) / 2 ? $lo + $half : $hi - $half}]
    }
    return [fuku::draw::g5 [expr {min(max($aim, $lo + $half), $hi - $half)}]]
}

# fuku::wire::keep script: runs script in the caller in internal units and snap, and gives back
# the units, snap and box as they were
proc fuku::wire::keep {script} {
    set units [units]
    units internal
    set snap [snap]
    snap internal
    set savebox [box values]
    catch {uplevel 1 $script} r opts
    if {$savebox ne ""} { box values {*}$savebox }
    units {*}$units
    snap $snap
    return -options $opts $r
}

# Magic's own commands are called unqualified: it refuses ::paint and ::label
proc fuku::wire::rect {layer x1 y1 x2 y2} {
    box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
    paint $layer
}

# a rect of sx by sy (nm) centred on x y, its half sides rounded up to the 5 nm grid
proc fuku::wire::oblong {layer x y sx sy} {
    set hx [expr {5 * int(ceil($sx / 10.0))}]
    set hy [expr {5 * int(ceil($sy / 10.0))}]
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# fuku::wire -from A -to B -metal M ?-vmetal V? ?-width um? ?-bend hv|vh? ?-through {x y ...}?
# A and B are instance/pin, or a point {x y ?metal?} in um (on M when no metal is named). The
# path runs from A through each -through point to B, each step one horizontal and one vertical
# run (-bend: which first). Runs are drawn on M, vertical ones on V when it is given, with a via
# stack at each change of metal and down or up to each end. Returns a dict: metal, vmetal,
# width_um, points (um), length_um, vias.
# A via on a bus narrower than the via sticks out inward, so land it at the bus's end, over the
# end region's own strap: along the rest of the bus a cell keeps its other metal1 at m1.2.
proc fuku::wire {args} {
    set call wire
    set o [fuku::options $call {-from *required -to *required -metal *required -vmetal "" -width ""
        -bend hv -through {}} $args]
    set metal [dict get $o -metal]
    set vmetal [dict get $o -vmetal]
    foreach {key m} [list -metal $metal -vmetal $vmetal] {
        if {$m ni $fuku::wire::metals && !($key eq "-vmetal" && $m eq "")} {
            fuku::fail $call "$key $m is not one of $fuku::wire::metals"
        }
    }
    if {$vmetal eq ""} { set vmetal $metal }
    set width [dict get $o -width]
    set least [expr {max([fuku::wire::least $metal], [fuku::wire::least $vmetal])}]
    if {$width eq ""} { set width [fuku::num $least] }
    set w [fuku::um2nm $call -width $width]
    if {$w < $least || $w % 10} {
        fuku::fail $call "-width $width um: want at least [fuku::num $least] um, on the 0.01 um grid"
    }
    set bend [dict get $o -bend]
    if {$bend ni {hv vh}} { fuku::fail $call "-bend $bend is not hv or vh" }
    set through {}
    foreach v [dict get $o -through] { lappend through [fuku::um2nm $call -through $v] }
    if {[llength $through] % 2} { fuku::fail $call "-through wants x y pairs" }

    fuku::wire::keep {
        # ends: a pin's rect, or a point
        set ends {}
        foreach key {-from -to} {
            set spec [dict get $o $key]
            if {[llength $spec] in {2 3} && [string is double -strict [lindex $spec 0]]
                    && [string is double -strict [lindex $spec 1]]} {
                set x [fuku::um2nm $call $key [lindex $spec 0]]
                set y [fuku::um2nm $call $key [lindex $spec 1]]
                set layer [expr {[llength $spec] == 3 ? [lindex $spec 2] : ""}]
                if {$layer ne "" && $layer ni $fuku::wire::metals} {
                    fuku::fail $call "$key: $layer is not one of $fuku::wire::metals"
                }
                lappend ends [list $layer $x $y $x $y "" ""]
            } else {
                lappend ends [fuku::wire::pin $call $spec]
            }
        }
        lassign $ends a b
        set ca [list [expr {([lindex $a 1] + [lindex $a 3]) / 2}] [expr {([lindex $a 2] + [lindex $a 4]) / 2}]]
        set cb [list [expr {([lindex $b 1] + [lindex $b 3]) / 2}] [expr {([lindex $b 2] + [lindex $b 4]) / 2}]]
        set aima [expr {[llength $through] ? [lrange $through 0 1] : $cb}]
        set aimb [expr {[llength $through] ? [lrange $through end-1 end] : $ca}]

        # each end's point, far enough inside its pin to hold its pads and the wire; a pad's
        # long side lies along the pin
        set pts {}
        foreach end [list $a $b] aim [list $aima $aimb] {
            lassign $end layer x1 y1 x2 y2 icx icy
            set along [expr {$x2 - $x1 >= $y2 - $y1 ? "x" : "y"}]
            # a square pin: the pads lie the way the wire leaves it
            if {abs(($x2 - $x1) - ($y2 - $y1)) <= 10} {
                set along [expr {abs([lindex $aim 0] - ($x1 + $x2) / 2) > abs([lindex $aim 1] - ($y1 + $y2) / 2) ? "x" : "y"}]
            }
            set base [expr {$layer eq "" || $layer in [list $metal $vmetal] ? $w : 0}]
            set across $base
            set long $base
            # only the pin's own metal must fit the pin; the pads above it may reach past it
            foreach m [list $metal $vmetal] {
                if {$layer eq "" || $layer eq $m} continue
                lassign [lindex [fuku::wire::stack $layer $m] 0] via0
                lassign [fuku::wire::via $via0] drawn plo
                set across [expr {max($across, $drawn, [lindex $plo 0])}]
                set long [expr {max($long, $drawn, [lindex $plo 1])}]
            }

            set sx [expr {$along eq "x" ? $long : $across}]
            set sy [expr {$along eq "x" ? $across : $long}]
            lappend pts [list [fuku::wire::clamp [lindex $aim 0] $x1 $x2 $sx $icx] \
                [fuku::wire::clamp [lindex $aim 1] $y1 $y2 $sy $icy] $layer $along]
        }

        # the path, one bend between points that differ in x and y. The run keeps the next
        # point's line where that line meets the pin: no jog to the pad.
        set ends {}
        foreach p $pts end [list $a $b] aim [list $aima $aimb] {
            lassign $p px py - along
            lassign $end - x1 y1 x2 y2
            lassign $aim ax ay
            if {$ax >= $x1 && $ax <= $x2} { set px $ax }
            if {$ay >= $y1 && $ay <= $y2} { set py $ay }
            lappend ends [list $px $py]
        }
        set path [list [lindex $ends 0]]
        set rest $through
        lappend rest {*}[lindex $ends 1]
        foreach {x y} $rest {
            lassign [lindex $path end] px py
            if {$px == $x && $py == $y} continue
            if {$px != $x && $py != $y} {
                lappend path [expr {$bend eq "hv" ? [list $x $py] : [list $px $y]}]
            }
            lappend path [list $x $y]
        }

        # runs, and the metal each ends on
        set h [expr {$w / 2}]
        set length 0
        set on {}
        for {set i 1} {$i < [llength $path]} {incr i} {
            lassign [lindex $path [expr {$i - 1}]] x1 y1
            lassign [lindex $path $i] x2 y2
            set m [expr {$x1 == $x2 ? $vmetal : $metal}]
            lappend on $m
            set length [expr {$length + abs($x2 - $x1) + abs($y2 - $y1)}]
            fuku::wire::rect $m [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
                [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
        }
        if {![llength $on]} { set on [list $metal] }

        # vias where the metal changes, and at the ends
        set vias 0
        for {set i 1} {$i < [llength $on]} {incr i} {
            lassign [lindex $path $i] x y
            incr vias [fuku::wire::vias [lindex $on [expr {$i - 1}]] [lindex $on $i] $x $y x]
        }
        set last [expr {[llength $path] - 1}]
        foreach p $pts m [list [lindex $on 0] [lindex $on end]] k [list 1 [expr {$last - 1}]] j [list 0 $last] {
            lassign $p x y layer along
            set run ""
            if {$last > 0} {
                set run [expr {[lindex $path $k 1] == [lindex $path $j 1] ? "x" : "y"}]
            }
            if {$layer ne ""} { incr vias [fuku::wire::vias $layer $m $x $y $along $run] }
        }
    }

    set um {}
    foreach p $path { lappend um [fuku::num [lindex $p 0]] [fuku::num [lindex $p 1]] }
    return [dict create metal $metal vmetal $vmetal width_um [fuku::num $w] points $um \
        length_um [fuku::num $length] vias $vias]
}

# a metal's least width, nm
proc fuku::wire::least {metal} {
    return [fuku::draw::r [dict get {metal1 m1.1 metal2 m2.1 metal3 m3.1 metal4 m4.1 metal5 m5.1} $metal]]
}

# fuku::pinlabel -net NAME -on instance/pin ?-index n?: the pin's rect painted on its metal in the
# edit cell, labelled NAME and made a port (index n, default the next free one)
proc fuku::pinlabel {args} {
    set call pinlabel
    set o [fuku::options $call {-net *required -on *required -index ""} $args]
    set net [dict get $o -net]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} { fuku::fail $call "-net $net is not a plain name" }
    fuku::wire::keep {
        lassign [fuku::wire::pin $call [dict get $o -on]] layer x1 y1 x2 y2
        set index [dict get $o -index]
        if {$index eq ""} {
            set index [expr {max(1, [port last] + 1)}]
        } elseif {![string is integer -strict $index] || $index < 1} {
            fuku::fail $call "-index $index is not a whole number of at least 1"
        }
        fuku::wire::rect $layer $x1 $y1 $x2 $y2
        label $net c $layer
        port make $index
    }
    return [dict create net $net layer $layer index $index \
        box_um [list [fuku::num $x1] [fuku::num $y1] [fuku::num $x2] [fuku::num $y2]]]
}

# fuku::pinbox instance/pin: the pin's metal and its rect in the edit cell, um
proc fuku::pinbox {spec} {
    fuku::wire::keep { lassign [fuku::wire::pin pinbox $spec] layer x1 y1 x2 y2 }
    return [list $layer [fuku::num $x1] [fuku::num $y1] [fuku::num $x2] [fuku::num $y2]]
}
