# fuku/mimarray.tcl: fuku::mimarray, an array of square cap_mim_m3_1 units on one metal3 plate.
#   fuku::mimarray -unit_um 10 -count 4 -centroid
#   fuku::mimarray -unit_um 8 -count 8 -ratio 2:6 -centroid
# -count units of -unit_um square mimcap. One capacitor (ports t b), or two with -ratio a:b
# (ports t0 t1 b): a + b must divide -count, and the capacitors take a and b shares of the units
# (-count 16 -ratio 1:3: 4 and 12 units). The bottom plate is one metal3 plate under all units,
# shared; the top plates are wired on metal4. One instance per unit in the subcircuit.
#
# Arrangement. Units sit in one or two rows; each column holds units of one capacitor only.
# With -centroid and -ratio the columns form a palindrome (the same read from either end), so
# both capacitors have their centroid at the array's centre: two rows when each capacitor's
# column count allows a palindrome, else one row; if neither does, the call stops. One
# capacitor is symmetric about the centre as it is: -centroid changes nothing there, and the
# cell name leaves it out.
#
# Same surroundings. Every unit touches the plate's top or bottom edge (at most two rows), so
# above and below it sees, up to a mirror, the same: one unit or none, then the plate's edge.
# Left and right it sees a unit at the same pitch: with three or more columns a dummy column
# (mimcap, top plate tied to the bottom plate by via3 outside the plate) stands at each end;
# with one or two columns each unit has the array's edge on its outer side, again up to a mirror.
# Wiring: each column has one metal4 spine of the same width at the same place in every unit,
# over the whole plate's height, with a mimcc strip under it in each unit. Beyond the plate's
# edge the spine meets its capacitor's bus (one capacitor: its buses above and below; two: t0's
# above, t1's below) or ends at the plate's edge, m4.2 short of the other's bus; a dummy spine
# ends on its via3. So over the plate every unit, dummies included, has the same metal4 around
# it, and the wiring is mirror-symmetric about the array's vertical centre line (one capacitor:
# about the horizontal one too).
# The spine is narrow on purpose: Magic's extraction counts metal4 over metal3 as wiring
# capacitance over the mimcap too, and that adds to the capacitor's value. For -unit_um 10
# -count 4 it gave 10.4 fF top to bottom, what the spines' area and fringe over the whole plate
# come to (0.084 fF/um2, 0.071 fF/um in Magic's tech file).

namespace eval fuku::mim {
    # spine and bus widths, nm; a mimcc strip of ws - 2 * (m4.3 - via3.4) holds at least one
    # column of via3 cuts wherever Magic's cut grid falls
    variable ws 1000
    variable wb 500
}

proc fuku::mimarray {args} {
    set call mimarray
    set o [fuku::options $call {-unit_um *required -count *required -ratio "" -centroid *flag -name ""} $args]
    set u     [fuku::um2nm $call -unit_um [dict get $o -unit_um]]
    set count [fuku::count $call -count [dict get $o -count] 1]
    set cc    [dict get $o -centroid]
    set name  [dict get $o -name]
    # a square unit: w and l both -unit_um (DR-10)
    foreach side {w l} {
        set lo [fuku::draw::r cap_mim_m3_1.${side}min]
        set hi [fuku::draw::r cap_mim_m3_1.${side}max]
        if {$u < $lo || $u > $hi} {
            fuku::fail $call "-unit_um [fuku::num $u] is outside the kit's model range of\
                cap_mim_m3_1, [fuku::num $lo] to [fuku::num $hi] um"
        }
    }
    set ratio [dict get $o -ratio]
    if {$ratio eq ""} {
        set caps [list t $count]
    } else {
        set ab [fuku::ratio $call $ratio 2 2]
        lassign $ab a b
        if {$count % ($a + $b)} {
            fuku::fail $call "-ratio $ratio: [expr {$a + $b}] shares do not divide -count $count"
        }
        set a [expr {$a * $count / ($a + $b)}]
        set b [expr {$count - $a}]
        set caps [list t0 $a t1 $b]
    }
    fuku::instcheck $call $name

    set plan [fuku::mim::plan $call $caps $cc]
    if {$cc && [llength $caps] == 4} {
        set cs [fuku::centroids [fuku::mim::units $plan $u]]
        if {![fuku::samecentroid $cs]} {
            fuku::fail $call "internal: the arrangement [dict get $plan cols] is not common-centroid ($cs)"
        }
    }

    set cell "fuku_mimarray_u[fuku::tag $u]_n$count"
    if {$ratio ne ""} {
        append cell "_r${a}x$b"
        if {$cc} { append cell _cc }
    }
    set ports [expr {$ratio eq "" ? {t b} : {t0 t1 b}}]
    set idx 0
    foreach p $ports { dict set pidx $p [incr idx] }

    # one instance a unit, numbered per capacitor along the rows
    set model sky130_fd_pr__cap_mim_m3_1
    set body ""
    foreach {net x y} [fuku::mim::units $plan $u] {
        set letter [dict get {t C t0 A t1 B} $net]
        incr n($letter)
        append body "X$letter$n($letter) $net b $model w=[fuku::num $u] l=[fuku::num $u]\n"
    }
    # dummies: top plate tied to the bottom plate, as drawn
    set nd [expr {[llength [lsearch -all -exact [dict get $plan cols] ~]] * [dict get $plan rows]}]
    for {set i 1} {$i <= $nd} {incr i} {
        append body "XD$i b b $model w=[fuku::num $u] l=[fuku::num $u]\n"
    }
    set spec [dict merge $plan [dict create u $u ports $pidx]]
    return [fuku::make $call $cell $ports [list fuku::mim::draw $spec] $body $name]
}

# fuku::mim::plan call caps cc: rows and the net of each column, left to right, "~" a dummy.
# caps is {net units ...}: {t n} or {t0 a t1 b}.
proc fuku::mim::plan {call caps cc} {
    if {[llength $caps] == 2} {
        set n [lindex $caps 1]
        set rows [expr {$n % 2 == 0 ? 2 : 1}]
        set cols [lrepeat [expr {$n / $rows}] t]
    } else {
        lassign $caps na a nb b
        if {!$cc} {
            set rows [expr {$a % 2 == 0 && $b % 2 == 0 ? 2 : 1}]
            set cols [concat [lrepeat [expr {$a / $rows}] $na] [lrepeat [expr {$b / $rows}] $nb]]
        } else {
            # a palindrome of ka and kb columns exists unless both are odd
            set rows 0
            foreach r {2 1} {
                if {$a % $r || $b % $r} continue
                set ka [expr {$a / $r}]
                set kb [expr {$b / $r}]
                if {$ka % 2 && $kb % 2} continue
                set rows $r
                break
            }
            if {!$rows} {
                fuku::fail $call "-ratio $a:$b cannot be placed common-centroid in one or two rows\
                    (each capacitor needs an even count of columns, or one of them an odd count at the centre)"
            }
            # half of the palindrome from the left end in: the larger capacitor outside, the
            # smaller one next to the centre; an odd count of columns puts one at the centre
            set big [expr {$kb >= $ka ? $nb : $na}]
            set small [expr {$kb >= $ka ? $na : $nb}]
            set kbig [expr {max($ka, $kb)}]
            set ksmall [expr {min($ka, $kb)}]
            set half [concat [lrepeat [expr {$kbig / 2}] $big] [lrepeat [expr {$ksmall / 2}] $small]]
            set mid {}
            if {$kbig % 2} { set mid $big }
            if {$ksmall % 2} { set mid $small }
            set cols [concat $half $mid [lreverse $half]]
        }
    }
    if {[llength $cols] >= 3} {
        set cols [concat ~ $cols ~]
    }
    return [dict create rows $rows cols $cols]
}

# fuku::mim::geom u rows ncols: positions in nm. Returns pitch, margin, the plate's size.
proc fuku::mim::geom {u rows ncols} {
    set m [fuku::draw::r capm.3]
    set p [expr {$u + [fuku::draw::r capm.2a]}]
    return [dict create m $m p $p \
        w3 [expr {2 * $m + $ncols * $u + ($ncols - 1) * [fuku::draw::r capm.2a]}] \
        h3 [expr {2 * $m + $rows * $u + ($rows - 1) * [fuku::draw::r capm.2a]}]]
}

# fuku::mim::units plan u: {net xc yc ...}, the centre of each active unit in nm, row by row.
proc fuku::mim::units {plan u} {
    set rows [dict get $plan rows]
    set cols [dict get $plan cols]
    set g [fuku::mim::geom $u $rows [llength $cols]]
    dict with g {}
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < [llength $cols]} {incr c} {
            set net [lindex $cols $c]
            if {$net eq "~"} continue
            lappend out $net [expr {$m + $c * $p + $u / 2.0}] [expr {$m + $r * $p + $u / 2.0}]
        }
    }
    return $out
}

# fuku::mim::draw spec: draws the array inside the cell being made. spec: u rows cols ports.
proc fuku::mim::draw {spec} {
    variable ws
    variable wb
    set u     [dict get $spec u]
    set rows  [dict get $spec rows]
    set cols  [dict get $spec cols]
    set ports [dict get $spec ports]
    set ncols [llength $cols]
    set g [fuku::mim::geom $u $rows $ncols]
    dict with g {}
    set sp    [fuku::draw::r capm.2a]
    set ccin  [expr {[fuku::draw::r capm.4] - [fuku::draw::r via3.4]}]  ;# mimcc inside mimcap
    set m4e   [expr {[fuku::draw::r m4.3] - [fuku::draw::r via3.4]}]    ;# metal4 past mimcc
    set gap   [fuku::draw::r m4.2]
    set v3    [expr {[fuku::draw::r via3.1] + 2 * [fuku::draw::r via3.4]}] ;# Magic's drawn via3
    set v3in  [expr {[fuku::draw::r capm.5] - [fuku::draw::r via3.4]}]  ;# via3 from mimcap
    set v3m3  [expr {[fuku::draw::r via3.5] - [fuku::draw::r via3.4]}]  ;# metal3 past via3, ends
    set sx    [fuku::draw::g5 [expr {($u - $ws) / 2.0}]]                 ;# spine's x in a unit
    if {$u - $sx - $ws < 0 || $u < [fuku::draw::r capm.1]} {
        error "fuku: mimarray: unit $u nm narrower than the spine or capm.1"
    }
    if {min($ws, $wb) < [fuku::draw::r m4.1]} {
        error "fuku: mimarray: spine $ws nm or bus $wb nm under m4.1"
    }

    # bottom plate
    fuku::draw::rect metal3 0 0 $w3 $h3
    # units, their mimcc strips and the spines
    for {set c 0} {$c < $ncols} {incr c} {
        set x0 [expr {$m + $c * $p}]
        for {set r 0} {$r < $rows} {incr r} {
            set y0 [expr {$m + $r * $p}]
            fuku::draw::rect mimcap $x0 $y0 [expr {$x0 + $u}] [expr {$y0 + $u}]
        }
    }
    for {set c 0} {$c < $ncols} {incr c} {
        set s0 [expr {$m + $c * $p + $sx}]
        fuku::draw::rect metal4 $s0 0 [expr {$s0 + $ws}] $h3
    }
    for {set c 0} {$c < $ncols} {incr c} {
        set s0 [expr {$m + $c * $p + $sx}]
        for {set r 0} {$r < $rows} {incr r} {
            set y0 [expr {$m + $r * $p}]
            fuku::draw::rect mimcc [expr {$s0 + $m4e}] [expr {$y0 + $ccin}] \
                [expr {$s0 + $ws - $m4e}] [expr {$y0 + $u - $ccin}]
        }
    }

    # buses beyond the plate, m4.2 from its edge: the top bus above, the bottom bus below
    set ya0 [expr {$h3 + $gap}]
    set ya1 [expr {$ya0 + $wb}]
    set yb1 [expr {-$gap}]
    set yb0 [expr {$yb1 - $wb}]
    if {[dict exists $ports t]} {
        set bus [dict create t {up down}]
    } else {
        set bus [dict create t0 up t1 down]
    }
    dict for {net sides} $bus {
        set xs {}
        for {set c 0} {$c < $ncols} {incr c} {
            if {[lindex $cols $c] ne $net} continue
            set s0 [expr {$m + $c * $p + $sx}]
            lappend xs $s0 [expr {$s0 + $ws}]
            foreach side $sides {
                if {$side eq "up"} {
                    fuku::draw::rect metal4 $s0 $h3 [expr {$s0 + $ws}] $ya0
                } else {
                    fuku::draw::rect metal4 $s0 $yb1 [expr {$s0 + $ws}] 0
                }
            }
        }
        set a [tcl::mathfunc::min {*}$xs]
        set b [tcl::mathfunc::max {*}$xs]
        foreach side $sides {
            if {$side eq "up"} {
                fuku::draw::rect metal4 $a $ya0 $b $ya1
            } else {
                fuku::draw::rect metal4 $a $yb0 $b $yb1
            }
        }
        # the port on the first bus
        lassign [expr {[lindex $sides 0] eq "up" ? [list $ya0 $ya1] : [list $yb0 $yb1]}] y0 y1
        fuku::draw::pin $net metal4 [dict get $ports $net] $a $y0 $b $y1
    }

    # dummies: the top plate to the bottom plate, a via3 beyond each end of the spine on a
    # metal3 tab of the plate
    set yt [expr {$h3 - $m}]   ;# top edge of the top row's mimcap
    for {set c 0} {$c < $ncols} {incr c} {
        if {[lindex $cols $c] ne "~"} continue
        set s0 [expr {$m + $c * $p + $sx}]
        set vx0 [fuku::draw::g5 [expr {$s0 + ($ws - $v3) / 2.0}]]
        # above
        set vy0 [expr {$yt + $v3in}]
        set ty1 [expr {$vy0 + $v3 + $v3m3}]
        fuku::draw::rect metal3 $s0 $h3 [expr {$s0 + $ws}] $ty1
        fuku::draw::rect metal4 $s0 $h3 [expr {$s0 + $ws}] $ty1
        fuku::draw::rect via3 $vx0 $vy0 [expr {$vx0 + $v3}] [expr {$vy0 + $v3}]
        # below
        set vy1 [expr {$m - $v3in}]
        set ty0 [expr {$vy1 - $v3 - $v3m3}]
        fuku::draw::rect metal3 $s0 $ty0 [expr {$s0 + $ws}] 0
        fuku::draw::rect metal4 $s0 $ty0 [expr {$s0 + $ws}] 0
        fuku::draw::rect via3 $vx0 [expr {$vy1 - $v3}] [expr {$vx0 + $v3}] $vy1
    }

    # the bottom plate's port: the plate's left margin
    fuku::draw::pin b metal3 [dict get $ports b] 0 0 $m $h3
}
