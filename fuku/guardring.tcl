# fuku/guardring.tcl: fuku::guardring, a closed tap ring around an instance of the edit cell.
#   fuku::guardring -around csa_in -kind psub
# -kind psub: p+ tap in the p-substrate. -kind nwell: n+ tap in an n-well frame of its own.
# The ring is tap, li and metal1, with contacts along all four sides. Port of the subcircuit: b.
#
# The ring is drawn in the enclosed cell's own coordinates and placed with the enclosed
# instance's transform, not at the box: the ring follows its instance in any of Magic's eight
# orientations. Its cell name is fuku_guardring_<kind>_<enclosed cell> (DR-4).
#
# Spacing: on each side the ring's tap edge sits as far out as the furthest of these, measured
# on the enclosed cell's GDS layers (their bounding boxes, from `cif see`):
#   the enclosed cell's GDS footprint (fuku::footprint): the ring's implant (psub) or its well
#   (nwell) starts at the footprint, never inside it;
#   each layer's box plus the rule between that layer and the ring (fuku::guardring::spacing).
# The nwell ring's well keeps nwell.2a (1.27 um) from any well inside. It is not merged with it:
# a merged well would tie the ring's b to the enclosed cell's well net, which fuku::pair and
# fuku::mos bring out as a port of its own (b), and a user may tie it elsewhere (to a source).
# A cell that holds a layer the ring has no rule for (thick oxide, deep n-well, resistor
# implants) stops with a fuku: error.
# The ring holds no device, so lvs cannot judge it alone: fuku::ringed (fuku/ringed.tcl) draws it
# in its context, the enclosed cell and the ring, whose lvs can.

namespace eval fuku::guardring {
    # GDS layers whose spacing to the ring is ruled (spacing below)
    variable known {DIFF TAP POLY CONT LI MET1 NSDM PSDM NWELL NPC}
    # GDS layers the ring has no rule for: an enclosed cell that holds one stops the call
    variable unknown {HVI DNWELL SUBCUT RPM URPM POLYRES DIFFRES HVNTM LDNTM PHOTO SONOS}
}

# fuku::guardring::geom kind: the ring's widths in nm: wt (tap, li: one licon wide; licon.7
# needs tap only along the strip), e1 (metal1 past the tap, m1.4), we (the well past the tap:
# difftap.10, or more for nwell.1; 0 for psub).
proc fuku::guardring::geom {kind} {
    set wt [fuku::draw::r licon.1]
    set e1 [fuku::draw::r m1.4]
    set we 0
    if {$kind eq "nwell"} {
        set we [expr {max([fuku::draw::r difftap.10], 5 * int(ceil(([fuku::draw::r nwell.1] - $wt) / 10.0)))}]
    }
    return [dict create wt $wt e1 $e1 we $we]
}

# fuku::guardring::spacing kind: a dict GDS layer -> the least distance (nm) from that layer of
# the enclosed cell to the ring's tap edge; key "footprint" for the enclosed cell's GDS box.
proc fuku::guardring::spacing {kind} {
    set we [dict get [geom $kind] we]
    set r fuku::draw::r
    set s [dict create \
        POLY [$r poly.5] \
        LI   [$r li.3] \
        MET1 [expr {[$r m1.2] + [$r m1.4]}] \
        NPC  [$r licon.13]]
    if {$kind eq "psub"} {
        # p+ tap; its psdm grows psd.5b past the tap and must not reach the nsdm inside; a psdm
        # inside keeps psd.2 from it
        dict set s footprint [$r psd.5b]
        # CONT: every licon; poly licons keep licon.9 from p+ tap (diffusion licons sit
        # licon.5a inside their diffusion, which keeps difftap.3)
        dict set s CONT  [$r licon.9]
        dict set s DIFF  [$r difftap.3]
        dict set s TAP   [$r difftap.3]
        dict set s NSDM  [$r psd.5b]
        dict set s PSDM  [expr {[$r psd.5b] + [$r psd.2]}]
        dict set s NWELL [$r difftap.11]
    } else {
        # n+ tap in its own well, we past the tap
        dict set s footprint $we
        dict set s CONT  [$r licon.14]
        dict set s DIFF  [expr {$we + [$r difftap.9]}]
        dict set s TAP   [expr {max([$r difftap.3], $we + [$r difftap.11])}]
        dict set s NWELL [expr {$we + [$r nwell.2a]}]
        dict set s NSDM  [expr {[$r nsd.5b] + [$r nsd.2]}]
        dict set s PSDM  [$r nsd.5b]
    }
    return $s
}

# fuku::guardring::inner kind fp boxes: the ring's inner tap edge {x0 y0 x1 y1} in nm, from the
# enclosed cell's footprint fp and its layer boxes (internal units, 5 nm).
proc fuku::guardring::inner {kind fp boxes} {
    set s [spacing $kind]
    set d [dict get $s footprint]
    lassign $fp a b c e
    set x0 [expr {5 * $a - $d}]
    set y0 [expr {5 * $b - $d}]
    set x1 [expr {5 * $c + $d}]
    set y1 [expr {5 * $e + $d}]
    dict for {layer lb} $boxes {
        if {![dict exists $s $layer]} continue
        set d [dict get $s $layer]
        lassign $lb a b c e
        set x0 [expr {min($x0, 5 * $a - $d)}]
        set y0 [expr {min($y0, 5 * $b - $d)}]
        set x1 [expr {max($x1, 5 * $c + $d)}]
        set y1 [expr {max($y1, 5 * $e + $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# fuku::guardring::strips x0 y0 x1 y1 w: the four sides of a frame of width w around the box
# x0 y0 x1 y1 (bottom and top the full width, left and right between them).
proc fuku::guardring::strips {x0 y0 x1 y1 w} {
    set X0 [expr {$x0 - $w}]
    set Y0 [expr {$y0 - $w}]
    set X1 [expr {$x1 + $w}]
    set Y1 [expr {$y1 + $w}]
    return [list [list $X0 $Y0 $X1 $y0] [list $X0 $y1 $X1 $Y1] [list $X0 $y0 $x0 $y1] [list $x1 $y0 $X1 $y1]]
}

# fuku::guardring::args call argv: the options of a ring call (fuku::guardring, fuku::ringed),
# checked: {around kind name top}, top the edit cell.
proc fuku::guardring::args {call argv} {
    set o [fuku::options $call {-around *required -kind psub -name ""} $argv]
    set around [dict get $o -around]
    set kind [dict get $o -kind]
    set name [dict get $o -name]
    if {$kind ni {psub nwell}} {
        fuku::fail $call "-kind $kind is not psub or nwell"
    }
    # with a selection, `cellname list self` names the selected cell
    select clear
    set top [cellname list self]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $around] || $around ni [fuku::instances]} {
        fuku::fail $call "-around $around names no instance of the edit cell $top"
    }
    fuku::instcheck $call $name
    return [list $around $kind $name $top]
}

proc fuku::guardring {args} {
    set call guardring
    lassign [fuku::guardring::args $call $args] around kind name top

    set units [units]
    units internal
    set snap [snap]
    snap internal
    set savebox [box values]
    set err [catch {fuku::guardring::build $call $top $around $kind $name} r opts]
    select clear
    if {$savebox ne ""} { box values {*}$savebox }
    units {*}$units
    snap $snap
    if {$err} { return -options $opts $r }
    return $r
}

# the body of fuku::guardring, in internal units
proc fuku::guardring::build {call top around kind name} {
    variable unknown
    variable known
    # the enclosed instance: its cell, box in the edit cell and orientation
    select clear
    select cell $around
    set enc [instance list celldef $around]
    set P [box values]
    set orient [instance orientation]
    select clear
    if {$enc eq "" || [llength $P] != 4 || $orient eq ""} {
        fuku::fail $call "-around $around: Magic gives no cell, box or orientation for it"
    }
    set M [fuku::guardring::matrix $call $orient]

    # the enclosed cell, measured in its own coordinates
    pushstack $enc
    set merr [catch {
        select top cell
        set C [box values]
        select clear
        set fp [fuku::footprint $C]
        set boxes [fuku::cifboxes $C [concat $known $unknown]]
    } mmsg mopts]
    popstack
    if {$merr} { return -options $mopts $mmsg }
    foreach layer $unknown {
        if {[dict exists $boxes $layer]} {
            fuku::fail $call "$enc holds GDS layer $layer, for which the ring has no spacing rule"
        }
    }
    if {![dict exists $boxes DIFF] && ![dict exists $boxes TAP]} {
        fuku::fail $call "$enc holds no diffusion or tap to guard"
    }

    set g [fuku::guardring::geom $kind]
    dict with g {}
    lassign [fuku::guardring::inner $kind $fp $boxes] x0 y0 x1 y1
    set cell "fuku_guardring_${kind}_$enc"
    set fpnm {}
    foreach v $fp { lappend fpnm [expr {5 * $v}] }

    # where the ring goes: the enclosed instance is M(C) + t in the edit cell, and so is the ring
    lassign [fuku::guardring::mbox $M $C] a b
    set tx [expr {[lindex $P 0] - $a}]
    set ty [expr {[lindex $P 1] - $b}]
    # the ring cell's box (paint: metal1 past the tap, or the well), internal units
    set out [expr {$wt + max($e1, $we)}]
    set R [list [expr {($x0 - $out) / 5}] [expr {($y0 - $out) / 5}] [expr {($x1 + $out) / 5}] [expr {($y1 + $out) / 5}]]
    lassign [fuku::guardring::mbox $M $R] ra rb rc rd
    set want [list [expr {$ra + $tx}] [expr {$rb + $ty}] [expr {$rc + $tx}] [expr {$rd + $ty}]]
    box values [lindex $want 0] [lindex $want 1] [lindex $want 0] [lindex $want 1]

    set body "* no devices: the ring is the net b, around $enc\n"
    set draw [list fuku::guardring::draw $kind $x0 $y0 $x1 $y1 $fpnm]
    set r [fuku::make $call $cell {b} $draw $body ""]
    set inst [dict get $r instance]

    # the file as written must hold a closed ring (taprects gives internal units, as fp's)
    set rects [fuku::guardring::taprects [dict get $r file] $kind]
    if {![fuku::guardring::closed $rects $fp]} {
        fuku::guardring::unplace $inst
        file delete [dict get $r file] [dict get $r spice]
        fuku::fail $call "the ring written to [dict get $r file] is open"
    }
    # fuku::make placed it unrotated at the box; any other orientation is placed again
    if {$orient ne "0"} {
        fuku::guardring::unplace $inst
        set inst [getcell $cell $orient child 0 0 parent $tx $ty]
    }
    select clear
    select cell $inst
    set got [box values]
    set gor [instance orientation]
    select clear
    if {$got ne $want || $gor ne $orient} {
        fuku::guardring::unplace $inst
        fuku::fail $call "Magic placed the ring at $got orientation $gor, not at $want orientation $orient"
    }
    if {$name ne ""} {
        select cell $inst
        identify $name
        select clear
        if {$name ni [cellname list instances $cell]} {
            fuku::fail $call "Magic did not name the instance $name"
        }
        set inst $name
    }
    dict set r instance $inst
    dict set r around $around
    # the enclosed cell's GDS box in the ring cell's coordinates (internal units, as in the .mag)
    dict set r inner $fp
    # the tap's inner edge in the ring cell's coordinates (internal units)
    dict set r hole [list [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]]
    return $r
}

proc fuku::guardring::unplace {inst} {
    select clear
    select cell $inst
    delete
    select clear
}

# fuku::guardring::matrix call orient: Magic's orientation as {a b c d}: (x, y) -> (ax + by, cx + dy)
proc fuku::guardring::matrix {call orient} {
    set m {0 {1 0 0 1} 90 {0 1 -1 0} 180 {-1 0 0 -1} 270 {0 -1 1 0}
           0h {-1 0 0 1} 90h {0 -1 -1 0} 180h {1 0 0 -1} 270h {0 1 1 0}}
    if {![dict exists $m $orient]} {
        fuku::fail $call "the enclosed instance has orientation $orient, which fuku does not know"
    }
    return [dict get $m $orient]
}

# fuku::guardring::mbox m box: the box of the transformed box
proc fuku::guardring::mbox {m bb} {
    lassign $m a b c d
    lassign $bb x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y}]
        lappend ys [expr {$c * $x + $d * $y}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# fuku::guardring::draw kind x0 y0 x1 y1 inner: the ring whose tap has the inner edge x0 y0 x1 y1
# (nm), in the enclosed cell's coordinates; inner is the enclosed cell's footprint (nm), which
# the tap as drawn must enclose.
proc fuku::guardring::draw {kind x0 y0 x1 y1 inner} {
    set fuku::draw::rb {}
    set g [geom $kind]
    dict with g {}
    set lic   [fuku::draw::r licon.1]
    set licsp [fuku::draw::r licon.2]
    set ct    [fuku::draw::r ct.1]
    set ctsp  [fuku::draw::r ct.2]
    if {$kind eq "psub"} {
        set tap psubdiff
        set tapc psc
    } else {
        set tap nsubdiff
        set tapc nsc
    }
    set sides [strips $x0 $y0 $x1 $y1 $wt]
    if {![closed $sides $inner]} {
        error "fuku: guardring: the ring as drawn is open"
    }
    foreach s $sides { fuku::draw::rect $tap {*}$s }
    lassign $sides bot topr left right
    # contacts: bottom and top over the inner span (the corner squares give licon.7 along the
    # strip); left and right keep licon.2 (ct.2) from the corner's contacts
    foreach x [fuku::draw::column $x0 $x1 $lic $licsp] {
        fuku::draw::rect $tapc $x [lindex $bot 1] [expr {$x + $lic}] [lindex $bot 3]
        fuku::draw::rect $tapc $x [lindex $topr 1] [expr {$x + $lic}] [lindex $topr 3]
    }
    foreach y [fuku::draw::column [expr {$y0 + $licsp}] [expr {$y1 - $licsp}] $lic $licsp] {
        fuku::draw::rect $tapc [lindex $left 0] $y [lindex $left 2] [expr {$y + $lic}]
        fuku::draw::rect $tapc [lindex $right 0] $y [lindex $right 2] [expr {$y + $lic}]
    }
    foreach s $sides { fuku::draw::rect li {*}$s }
    foreach x [fuku::draw::column $x0 $x1 $ct $ctsp] {
        fuku::draw::rect mcon $x [lindex $bot 1] [expr {$x + $ct}] [lindex $bot 3]
        fuku::draw::rect mcon $x [lindex $topr 1] [expr {$x + $ct}] [lindex $topr 3]
    }
    foreach y [fuku::draw::column [expr {$y0 + $ctsp}] [expr {$y1 - $ctsp}] $ct $ctsp] {
        fuku::draw::rect mcon [lindex $left 0] $y [lindex $left 2] [expr {$y + $ct}]
        fuku::draw::rect mcon [lindex $right 0] $y [lindex $right 2] [expr {$y + $ct}]
    }
    # metal1 m1.4 past the tap all round
    set m1 [strips [expr {$x0 + $e1}] [expr {$y0 + $e1}] [expr {$x1 - $e1}] [expr {$y1 - $e1}] [expr {$wt + 2 * $e1}]]
    foreach s $m1 { fuku::draw::rect m1 {*}$s }
    fuku::draw::pin b metal1 1 {*}[lindex $m1 0]
    if {$kind eq "nwell"} {
        set w [strips [expr {$x0 + $we}] [expr {$y0 + $we}] [expr {$x1 - $we}] [expr {$y1 - $we}] [expr {$wt + 2 * $we}]]
        foreach s $w { fuku::draw::rect nwell {*}$s }
    }
}

# fuku::guardring::taprects file kind: the tap rectangles of a ring's .mag (tap and tap contact
# of the kind), as {x1 y1 x2 y2} in internal units (fuku::magread). A file with none, or one
# that fuku::magread refuses, fails.
proc fuku::guardring::taprects {file kind} {
    if {$kind eq "psub"} {
        set layers {psubdiff psubdiffcont}
    } elseif {$kind eq "nwell"} {
        set layers {nsubdiff nsubdiffcont}
    } else {
        error "fuku: guardring: taprects: no kind $kind"
    }
    if {[catch {fuku::magread $file} m]} {
        regsub {^fuku: magread: } $m {} m
        error "fuku: guardring: taprects: $m"
    }
    set out {}
    foreach layer $layers {
        if {[dict exists $m rects $layer]} { lappend out {*}[dict get $m rects $layer] }
    }
    if {![llength $out]} {
        error "fuku: guardring: taprects: $file holds no [join $layers { or }]"
    }
    return $out
}

# fuku::guardring::closed rects inner: 1 when the rectangles rects ({x1 y1 x2 y2} each) close a
# ring around the box inner, else 0. Coordinate compression: the edges of all rectangles and of
# inner cut the plane into cells; a flood fill from the cells of inner through cells that no
# rectangle covers (side to side, not across a corner) must not reach beyond the outermost edge.
# A cell of inner under a rectangle is 0 too: the ring touches what it encloses. No rectangles,
# an empty one or a coordinate that is not a number fails.
proc fuku::guardring::closed {rects inner} {
    if {![llength $rects]} { error "fuku: guardring: closed: no rectangles" }
    set all [concat $rects [list $inner]]
    foreach r $all {
        if {[llength $r] != 4} { error "fuku: guardring: closed: '$r' is not x1 y1 x2 y2" }
        foreach v $r {
            if {![string is double -strict $v]} { error "fuku: guardring: closed: '$v' in '$r' is not a number" }
        }
        lassign $r a b c d
        if {$c <= $a || $d <= $b} { error "fuku: guardring: closed: '$r' is empty" }
    }
    set xs [lsort -real -unique [concat {*}[lmap r $all { list [lindex $r 0] [lindex $r 2] }]]]
    set ys [lsort -real -unique [concat {*}[lmap r $all { list [lindex $r 1] [lindex $r 3] }]]]
    set i 0
    foreach x $xs { set xi($x) $i; incr i }
    set i 0
    foreach y $ys { set yi($y) $i; incr i }
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    # covered cells
    foreach r $rects {
        lassign $r a b c d
        for {set i $xi($a)} {$i < $xi($c)} {incr i} {
            for {set j $yi($b)} {$j < $yi($d)} {incr j} { set cov($i,$j) 1 }
        }
    }
    lassign $inner a b c d
    set queue {}
    for {set i $xi($a)} {$i < $xi($c)} {incr i} {
        for {set j $yi($b)} {$j < $yi($d)} {incr j} {
            if {[info exists cov($i,$j)]} { return 0 }
            set seen($i,$j) 1
            lappend queue $i $j
        }
    }
    while {[llength $queue]} {
        set next {}
        foreach {i j} $queue {
            foreach {p q} [list [expr {$i - 1}] $j [expr {$i + 1}] $j $i [expr {$j - 1}] $i [expr {$j + 1}]] {
                if {$p < 0 || $q < 0 || $p >= $nx || $q >= $ny} { return 0 }
                if {[info exists seen($p,$q)] || [info exists cov($p,$q)]} continue
                set seen($p,$q) 1
                lappend next $p $q
            }
        }
        set queue $next
    }
    return 1
}
