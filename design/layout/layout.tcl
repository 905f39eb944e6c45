# design/layout/layout.tcl: placement helpers shared by the blocks' layouts.
namespace eval fuku::layout {
    namespace export *
    variable sizes {}
    # each block draws its parts once in a scratch cell first, for their sizes
    variable scratch 0
}
source [file join [file dirname [file normalize [info script]]] .. sizing sizes.tcl]

# fuku::layout::begin block argv: reads -sizes, measures the block's parts into the caller's
# w() and h() (um), sets its `block`, and starts an empty fuku_<block>
proc fuku::layout::begin {block argv} {
    variable sizes
    set o [fuku::options layout {-sizes *required} $argv]
    set sizes [fuku::sizes::load [dict get $o -sizes]]
    upvar 1 w w h h
    upvar 1 block b
    set b $block
    dict for {part wh} [measure $block] {
        lassign $wh w($part) h($part)
    }
    start fuku_$block
}

# fuku::layout::labels {net instance/pin ...}: each net a port on its pin's metal
proc fuku::layout::labels {pairs} {
    foreach {net pin} $pairs {
        fuku::pinlabel -net $net -on $pin
    }
}

# fuku::layout::measure block: {part {width_um height_um} ...} of every part of the block,
# drawn in a scratch cell
proc fuku::layout::measure {block} {
    variable sizes
    set here [cellname list self]
    load fuku_layout_scratch[incr fuku::layout::scratch] -silent
    set out {}
    set x 0
    foreach {b part} [fuku::sizes::parts $sizes] {
        if {$b ne $block} continue
        box values $x 0 $x 0
        set r [eval [command $block $part]]
        set x [expr {$x + int(([dict get $r width_um] + 5) * 200)}]
        dict set out $part [list [dict get $r width_um] [dict get $r height_um]]
    }
    load $here -silent
    return $out
}

# the part's call, its instance named by the part unless sizes.json names it
proc fuku::layout::command {block part} {
    variable sizes
    set cmd [fuku::sizes::command $sizes $block $part]
    if {"-name" ni $cmd} {
        lappend cmd -name $part
    }
    return $cmd
}

# fuku::layout::place block part x y ?flip?: the part drawn with its lower-left at x y (um) in
# the edit cell; flip v turns it upside down in place, h mirrors it left to right
proc fuku::layout::place {block part x y {flip ""}} {
    set units [units]
    units internal
    box values [um $x] [um $y] [um $x] [um $y]
    set r [eval [command $block $part]]
    if {$flip ne ""} {
        set inst [dict get $r instance]
        select cell $inst
        set before [box values]
        if {$flip eq "v"} { upsidedown } else { sideways }
        select cell $inst
        lassign $before x1 y1
        lassign [box values] a b
        move [expr {$x1 - $a}]i [expr {$y1 - $b}]i
        select clear
    }
    units {*}$units
    return $r
}

# um to internal units (5 nm)
proc fuku::layout::um {v} { return [expr {round($v * 200)}] }

# fuku::layout::bbox ?inst?: the instance's box in the edit cell, um; the edit cell's own without one
proc fuku::layout::bbox {{inst ""}} {
    set units [units]
    units internal
    if {$inst eq ""} { select top cell } else { select cell $inst }
    set out {}
    foreach v [box values] { lappend out [expr {$v * 0.005}] }
    select clear
    units {*}$units
    return $out
}

# a pin's rect in the edit cell, um: x1 y1 x2 y2, and its centre
proc fuku::layout::pin {spec} { return [lrange [fuku::pinbox $spec] 1 4] }
proc fuku::layout::cx {spec} { lassign [pin $spec] x1 y1 x2 y2; return [expr {($x1 + $x2) / 2.0}] }
proc fuku::layout::cy {spec} { lassign [pin $spec] x1 y1 x2 y2; return [expr {($y1 + $y2) / 2.0}] }

# a coordinate in um on the 5 nm grid
proc fuku::layout::g {v} { return [fuku::num [expr {5 * round($v * 200)}]] }

# fuku::wire, stopping with the failing call named
proc fuku::layout::wire {args} {
    if {[catch {fuku::wire {*}$args} r]} { error "$r\n  in: fuku::wire $args" }
    return $r
}

# fuku::layout::start cell: an empty edit cell of that name
proc fuku::layout::start {cell} {
    load $cell -silent
    cellname delete $cell
    load $cell -silent
    select top cell
    delete
}

# fuku::layout::finish cell: the edit cell saved into fuku::outdir; its dict
proc fuku::layout::finish {cell} {
    lassign [bbox] x1 y1 x2 y2
    set here [pwd]
    cd $fuku::outdir
    save $cell
    cd $here
    set file [file join $fuku::outdir $cell.mag]
    fuku::stamp $file
    set wum [expr {$x2 - $x1}]
    set hum [expr {$y2 - $y1}]
    return [dict create cell $cell file $file width_um [format %.3f $wum] height_um [format %.3f $hum] \
        area_um2 [format %.3f [expr {$wum * $hum}]]]
}

# fuku::layout::row x y gap parts: the block's parts left to right from x y, gap apart
proc fuku::layout::row {x y gap parts} {
    upvar 1 w w
    foreach part $parts {
        place [uplevel 1 {set block}] $part $x $y
        set x [expr {$x + $w($part) + $gap}]
    }
}
