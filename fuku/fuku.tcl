# fuku/fuku.tcl: the fuku primitives for Magic on sky130A.

namespace eval fuku {
    variable home [file dirname [file normalize [info script]]]
    # Where cells are written; relative to Magic's working folder.
    variable outdir build/mag
}

source [file join $fuku::home rules.tcl]
source [file join $fuku::home draw.tcl]
source [file join $fuku::home mos.tcl]
source [file join $fuku::home pair.tcl]
source [file join $fuku::home mimarray.tcl]
source [file join $fuku::home mirror.tcl]
source [file join $fuku::home guardring.tcl]
source [file join $fuku::home resarray.tcl]
source [file join $fuku::home ringed.tcl]
source [file join $fuku::home wire.tcl]

# fuku::fail call what: stop with the project's error form.
proc fuku::fail {call what} {
    return -code error -errorcode FUKU "fuku: $call: $what"
}

# fuku::options call spec argv: parse -option value pairs, and flags.
# spec is a dict option -> default; the default "*required" marks a required option,
# "*flag" an option that takes no value (1 when given, else 0).
proc fuku::options {call spec argv} {
    set out [dict create]
    set i 0
    while {$i < [llength $argv]} {
        set k [lindex $argv $i]
        if {![dict exists $spec $k]} {
            fuku::fail $call "unknown option $k (known: [join [dict keys $spec] {, }])"
        }
        if {[dict get $spec $k] eq "*flag"} {
            dict set out $k 1
            incr i
            continue
        }
        if {$i + 1 >= [llength $argv]} {
            fuku::fail $call "missing value for $k"
        }
        set v [lindex $argv [expr {$i + 1}]]
        if {[string match -* $v] && ![string is double -strict $v]} {
            fuku::fail $call "missing value for $k"
        }
        dict set out $k $v
        incr i 2
    }
    dict for {k v} $spec {
        if {![dict exists $out $k]} {
            if {$v eq "*required"} { fuku::fail $call "$k is required" }
            dict set out $k [expr {$v eq "*flag" ? 0 : $v}]
        }
    }
    return $out
}

# fuku::um2nm call opt value: a length in um on the 5 nm grid, as integer nm.
proc fuku::um2nm {call opt value} {
    if {![string is double -strict $value]} {
        fuku::fail $call "$opt $value is not a number"
    }
    set nm [expr {round($value * 1000.0)}]
    if {abs($nm - $value * 1000.0) > 1e-6 || $nm % 5} {
        fuku::fail $call "$opt $value is off the 0.005 um grid"
    }
    return $nm
}

proc fuku::count {call opt value min} {
    if {![string is integer -strict $value]} {
        fuku::fail $call "$opt $value is not a whole number"
    }
    if {$value < $min} {
        fuku::fail $call "$opt $value is below $min"
    }
    return [expr {$value}]
}

# fuku::ratio call text min max: "1:25" -> {1 25}; from min to max parts, each a whole number
# of at least 1 (decimal, also with a leading zero: 08 is 8).
proc fuku::ratio {call text min max} {
    set parts [split $text :]
    if {[llength $parts] < $min || [llength $parts] > $max} {
        set want [expr {$min == $max ? $min : "$min to $max"}]
        fuku::fail $call "-ratio $text has [llength $parts] [expr {[llength $parts] == 1 ? {part} : {parts}}], want $want"
    }
    set out {}
    foreach p $parts {
        if {![string is digit -strict $p]} {
            fuku::fail $call "-ratio $text: '$p' is not a whole number"
        }
        scan $p %d v
        if {$v == 0} {
            fuku::fail $call "-ratio $text has a zero"
        }
        lappend out $v
    }
    return $out
}

# fuku::device call name: the device's dict, or a fuku: error.
proc fuku::device {call name} {
    variable device
    if {![info exists device($name)]} {
        fuku::fail $call "unknown device $name (known: [join [lsort [array names device]] {, }])"
    }
    return $device($name)
}

# fuku::checksize call dev w_nm l_nm: the kit's model range (DR-10), and latch-up's reach.
proc fuku::checksize {call devname w_nm l_nm} {
    set d [fuku::device $call $devname]
    foreach {opt v lo hi} [list -w $w_nm [dict get $d -wmin] [dict get $d -wmax] \
                                -l $l_nm [dict get $d -lmin] [dict get $d -lmax]] {
        set lo_nm [expr {round($lo * 1000)}]
        set hi_nm [expr {round($hi * 1000)}]
        if {$v < $lo_nm || $v > $hi_nm} {
            fuku::fail $call "$devname $opt [fuku::num $v] um is outside the kit's model range $lo to $hi um"
        }
    }
    # the row's one tap: a wider finger breaks latch-up's reach
    if {$w_nm > [fuku::draw::r lu.wmax]} {
        fuku::fail $call "-w [fuku::num $w_nm] um: a finger over [fuku::num [fuku::draw::r lu.wmax]] um leaves diffusion beyond [fuku::num [fuku::draw::r LU.2]] um of its tap (LU.2, LU.3)"
    }
    return $d
}

# fuku::num nm: nm as an um number without trailing zeros (2000 -> 2, 350 -> 0.35).
proc fuku::num {nm} {
    set s [format %.3f [expr {$nm / 1000.0}]]
    set s [string trimright [string trimright $s 0] .]
    return $s
}

# fuku::tag nm: the number in a cell name (0.5 -> 0p5).
proc fuku::tag {nm} {
    return [string map {. p} [fuku::num $nm]]
}

# fuku::instcheck call name: the -name must be a plain name, free in the edit cell.
proc fuku::instcheck {call name} {
    if {$name eq ""} { return }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        fuku::fail $call "-name $name is not a plain name"
    }
    if {$name in [fuku::instances]} {
        fuku::fail $call "an instance $name exists in the edit cell"
    }
}

# fuku::instances: instance names in the edit cell. `cellname list instances` would name a child
# cell's instances in every parent.
proc fuku::instances {} {
    select clear
    return [cellname list childinst [cellname list self]]
}

# fuku::make call cell ports draw spicebody name ?prelude?: the shared tail of every generator.
# Draws the cell with the script draw (run inside the cell), writes <cell>.mag and
# <cell>.spice, places an instance at the box and restores the edit cell. prelude, when given,
# goes into <cell>.spice before the cell's .subckt (the subcircuits that it uses).
proc fuku::make {call cell ports draw spicebody name {prelude ""}} {
    variable outdir
    file mkdir $outdir
    set magfile [file join $outdir $cell.mag]
    set spfile  [file join $outdir $cell.spice]

    set units [units]
    units internal
    set snap [snap]
    snap internal
    set savebox [box values]
    set drcstate [drc status]
    drc off

    # The cell is a pure function of the parameters: one drawn earlier in this session
    # is saved again as it is.
    set fresh [expr {[lsearch -exact [cellname list allcells] $cell] < 0}]
    if {$fresh} {
        cellname create $cell
    }
    pushstack $cell
    set err [catch {
        if {$fresh} {
            uplevel #0 $draw
        }
        select top cell
        set bb [fuku::footprint [box values]]
        select clear
        set here [pwd]
        cd $outdir
        set serr [catch {save $cell} smsg]
        cd $here
        if {$serr} { error $smsg }
        if {![file exists $magfile]} { error "fuku: $call: Magic wrote no $magfile" }
    } msg opts]
    popstack
    if {$err} {
        if {$fresh} { cellname delete $cell }
        if {$savebox ne ""} { box values {*}$savebox }
        units {*}$units
        snap $snap
        if {$drcstate} { drc on }
        return -options $opts $msg
    }
    fuku::stamp $magfile

    # subcircuit from the parameters, not extracted
    set f [open $spfile w]
    fconfigure $f -translation lf
    puts $f "* $cell: written by fuku::$call from its parameters (not extracted)"
    puts -nonewline $f $prelude
    puts $f ".subckt $cell [join $ports { }]"
    puts -nonewline $f $spicebody
    puts $f ".ends"
    close $f

    # place at the box (at the origin when there is none) and name the instance
    if {$savebox eq ""} { set savebox {0 0 0 0} }
    box values {*}$savebox
    select clear
    set inst [getcell $cell]
    if {$inst eq "" || $inst ni [cellname list instances $cell]} {
        fuku::fail $call "Magic placed no instance of $cell at the box (an equal instance there already?)"
    }
    if {$name ne ""} {
        identify $name
        if {$name ni [cellname list instances $cell]} {
            fuku::fail $call "Magic did not name the instance $name"
        }
        set inst $name
    }
    box values {*}$savebox
    units {*}$units
    snap $snap
    if {$drcstate} { drc on }

    lassign $bb x1 y1 x2 y2
    # internal units are 5 nm
    set wum [expr {($x2 - $x1) * 0.005}]
    set hum [expr {($y2 - $y1) * 0.005}]
    return [dict create cell $cell instance $inst file $magfile spice $spfile \
        width_um [format %.3f $wum] height_um [format %.3f $hum] \
        area_um2 [format %.3f [expr {$wum * $hum}]]]
}

# fuku::footprint bbox: the box of the cell as written to GDS, in internal units, inside the
# edit cell. Implants, threshold and well layers are grown from the paint by the output style
# (nsdm and psdm 0.125 um past diffusion, lvtn past the gate, hvi past diffusion, urpm 0.2 um
# past a poly resistor and its heads), so the GDS box is larger than the paint's.
namespace eval fuku { variable growlayers {NSDM PSDM LVTN HVTP HVTR HVI NWELL NPC URPM} }
proc fuku::footprint {bb} {
    variable growlayers
    lassign $bb x1 y1 x2 y2
    dict for {layer lb} [fuku::cifboxes $bb $growlayers] {
        lassign $lb a b c d
        if {$a < $x1} { set x1 $a }
        if {$b < $y1} { set y1 $b }
        if {$c > $x2} { set x2 $c }
        if {$d > $y2} { set y2 $d }
    }
    return [list $x1 $y1 $x2 $y2]
}

# fuku::cifboxes bbox layers: inside the edit cell, the box (internal units) of each GDS layer
# that the output style makes of the cell: a dict layer -> box, without the empty layers.
# `cif see` paints each layer as feedback, clipped to the box; the box is bbox grown by 1 um,
# more than any growth in the style.
proc fuku::cifboxes {bb layers} {
    lassign $bb x1 y1 x2 y2
    set out [dict create]
    foreach layer $layers {
        box values [expr {$x1 - 200}] [expr {$y1 - 200}] [expr {$x2 + 200}] [expr {$y2 + 200}]
        feedback clear
        cif see $layer
        set lb ""
        for {set i 1} {$i <= [feedback count]} {incr i} {
            feedback find $i
            lassign [box values] a b c d
            if {$lb eq ""} {
                set lb [list $a $b $c $d]
            } else {
                lassign $lb p q r t
                set lb [list [expr {min($a, $p)}] [expr {min($b, $q)}] [expr {max($c, $r)}] [expr {max($d, $t)}]]
            }
        }
        if {$lb ne ""} { dict set out $layer $lb }
    }
    feedback clear
    return $out
}

# fuku::magread file: a .mag as Magic writes it, read as a dict:
#   rects   paint layer -> list of {x1 y1 x2 y2}, internal units
#   labels  list of {text layer x1 y1 x2 y2 port}, internal units; port is the index of the
#           label's `port` line, or "" where it has none
# A .mag holds its coordinates in lambda, or with `magscale n d` in lambda * n / d. This
# session's internal unit is half a lambda (the kit's magicrc: scalegrid 1 2), so one file unit
# is 2 n / d internal units. Magic leaves the line out when every coordinate falls on whole
# lambdas. Subcell uses and properties are passed over. A missing file, a rect or label line
# that does not read, a line of another kind in a paint or label section, or a magscale that is
# not a whole step fails.
proc fuku::magread {file} {
    if {[catch {open $file r} f]} {
        error "fuku: magread: cannot read $file"
    }
    set text [read $f]
    close $f
    set rects [dict create]
    set labels {}
    set scale 2
    set section ""
    set n 0
    set num {(-?[0-9]+)}
    foreach line [split $text \n] {
        incr n
        if {[regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> mn md]} {
            if {$md == 0 || (2 * $mn) % $md} {
                error "fuku: magread: $file line $n: magscale $mn $md is not a whole step"
            }
            set scale [expr {2 * $mn / $md}]
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} continue
        if {[regexp {^use } $line]} {
            set section use
            continue
        }
        switch -- $section {
            "" - use - properties - end { continue }
            labels {
                if {[regexp "^rlabel (\\S+) (?:s )?$num $num $num $num -?\[0-9\]+ (.+)\$" $line -> layer a b c d t]
                    || [regexp "^flabel (\\S+) (?:s )?$num $num $num $num (?:\\S+ ){6}(.+)\$" $line -> layer a b c d t]} {
                    lappend labels [list $t $layer [expr {$a * $scale}] [expr {$b * $scale}] \
                        [expr {$c * $scale}] [expr {$d * $scale}] ""]
                } elseif {[regexp {^port ([0-9]+)( |$)} $line -> idx] && [llength $labels]} {
                    lset labels end 6 $idx
                } else {
                    error "fuku: magread: $file line $n is not a label or port line: $line"
                }
            }
            default {
                if {![regexp "^rect $num $num $num $num\$" $line -> a b c d]} {
                    error "fuku: magread: $file line $n is not a rect: $line"
                }
                dict lappend rects $section [list [expr {$a * $scale}] [expr {$b * $scale}] \
                    [expr {$c * $scale}] [expr {$d * $scale}]]
            }
        }
    }
    if {$section ne "end"} {
        error "fuku: magread: $file does not end with << end >>"
    }
    return [dict create rects $rects labels $labels]
}

# fuku::stamp file: a fixed timestamp, so the same call gives the same bytes.
proc fuku::stamp {file} {
    set f [open $file r]
    set text [read $f]
    close $f
    # the cell's own timestamp, and each subcell use's
    regsub -all -line {^timestamp [0-9]+$} $text {timestamp 0} text
    # areas pending a DRC check depend on the session, not on the cell
    regsub {<< checkpaint >>\n(rect [^\n]*\n)*} $text {} text
    set f [open $file w]
    fconfigure $f -translation lf
    puts -nonewline $f $text
    close $f
}

# --- order and centroids, for the generators that place devices common-centroid (mirror,
# mimarray, resarray)

# fuku::interleave counts: device indices in an order that spreads each device evenly
# (each device's k-th item at (k + 0.5) / count along the sequence; ties by index).
proc fuku::interleave {counts} {
    set items {}
    for {set i 0} {$i < [llength $counts]} {incr i} {
        set c [lindex $counts $i]
        for {set k 0} {$k < $c} {incr k} {
            lappend items [list [expr {($k + 0.5) / $c}] $i]
        }
    }
    set out {}
    foreach it [lsort -real -index 0 [lsort -integer -index 1 $items]] { lappend out [lindex $it 1] }
    return $out
}


# fuku::centroids units: units is {key x y ...}; returns {key {xc yc} ...}, the mean position of
# each key's units, in the order the keys first appear. An empty or ragged list, or a position
# that is not a number, is an error.
proc fuku::centroids {units} {
    if {[llength $units] == 0 || [llength $units] % 3} {
        error "fuku: centroids: want {key x y ...}, got [llength $units] words"
    }
    set sum [dict create]
    foreach {key x y} $units {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "fuku: centroids: unit of $key at '$x' '$y' is not a position"
        }
        dict lappend sum $key [list $x $y]
    }
    set out [dict create]
    dict for {key xys} $sum {
        set sx 0.0
        set sy 0.0
        foreach xy $xys {
            set sx [expr {$sx + [lindex $xy 0]}]
            set sy [expr {$sy + [lindex $xy 1]}]
        }
        set k [llength $xys]
        dict set out $key [list [expr {$sx / $k}] [expr {$sy / $k}]]
    }
    return $out
}

# fuku::samecentroid cs ?tol?: 1 when every centroid of cs (from fuku::centroids) lies within
# tol of the first in x and in y (default 1, in the units' own unit), else 0. Fewer than two
# keys is an error.
proc fuku::samecentroid {cs {tol 1.0}} {
    if {[dict size $cs] < 2} {
        error "fuku: centroids: [dict size $cs] key(s), want two or more"
    }
    lassign [lindex [dict values $cs] 0] x0 y0
    foreach xy [dict values $cs] {
        lassign $xy x y
        if {abs($x - $x0) > $tol || abs($y - $y0) > $tol} { return 0 }
    }
    return 1
}

# fuku::centroidspread units: the largest distance between two keys' centroids.
proc fuku::centroidspread {units} {
    set cs [dict values [fuku::centroids $units]]
    set worst 0.0
    foreach a $cs {
        foreach b $cs {
            set d [expr {hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1])}]
            if {$d > $worst} { set worst $d }
        }
    }
    return $worst
}
