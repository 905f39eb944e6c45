# fuku/ringed.tcl: fuku::ringed, a guard ring in its context: the enclosed cell and its ring.
#   fuku::ringed -around csa_in -kind psub
# The cell fuku_ringed_<kind>_<enclosed cell> holds an instance of the enclosed cell at its own
# origin, and the ring that `fuku::guardring -around` draws and places around that instance.
# Its subcircuit is the enclosed subcircuit with its body on the ring's b: the ports are the
# enclosed cell's, and b is labelled on the ring. A bare ring holds no device, so lvs cannot
# judge it; this cell holds the enclosed devices, so lvs judges whether the ring's b is their
# body net (fuku-tiles: architecture, section 2).
#
# -kind psub: the enclosed devices must all be nfets, whose body is the p-substrate. The ring's
#   p+ tap is in the same substrate, so ring and body are one net with nothing drawn between
#   them. lvs compares the ring's port b with the bodies of the enclosed nfets.
# -kind nwell: the enclosed devices must all be pfets. The ring's n-well is its own: it keeps
#   nwell.2a (1.27 um) from the enclosed cell's well and is not merged with it
#   (fuku::guardring). So this cell draws a metal1 strap from the enclosed body bus (its metal1
#   pin b) straight down to the ring's bottom side. lvs compares that strap: ring, strap and the
#   enclosed cell's body tap are one net b.
# Either way lvs sees nets, not shapes: a ring cut on one side is still one net. Its closure is
# fuku::guardring's closure check on the ring as written.
# The cell name holds the kind, as the ring's does (DR-4): a psub and an nwell ring around one
# cell give two cells.

namespace eval fuku::ringed {}

proc fuku::ringed {args} {
    set call ringed
    lassign [fuku::guardring::args $call $args] around kind name
    select clear
    set enc [instance list celldef $around]
    if {$enc eq ""} {
        fuku::fail $call "-around $around: Magic gives no cell for it"
    }
    # the enclosed subcircuit, as its generator wrote it
    set sub [fuku::ringed::subckt $call [file join $fuku::outdir $enc.spice] $enc]
    lassign $sub ports types text
    if {"b" ni $ports} {
        fuku::fail $call "$enc has no body port b"
    }
    set want [expr {$kind eq "psub" ? "n" : "p"}]
    if {$types ne $want} {
        set what [expr {$kind eq "psub" ? "nfets, whose body is the substrate" : "pfets, whose body is an n-well"}]
        fuku::fail $call "$enc holds [join [lmap t $types {set t ${t}fet}] { and }] devices; a $kind ring is the body net of $what only"
    }
    if {[catch {fuku::magread [file join $fuku::outdir $enc.mag]} mag]} {
        fuku::fail $call [regsub {^fuku: } $mag {}]
    }
    set strap ""
    if {$kind eq "nwell"} {
        set strap [fuku::ringed::strap $call $enc $mag]
    }

    set cell "fuku_ringed_${kind}_$enc"
    set body "* the ring fuku_guardring_${kind}_$enc holds no device: it is the net b\n"
    append body "Xenc [join $ports { }] $enc\n"
    set draw [list fuku::ringed::draw $call $enc $kind $ports $mag $strap]
    # the enclosed subcircuit goes in this cell's file, as its generator wrote it
    if {[catch {fuku::make $call $cell $ports $draw $body $name $text} r opts]} {
        # the ring's own refusal, as this call's
        if {[regsub {^fuku: (?!ringed: )} $r "fuku: $call: " r]} { dict set opts -errorinfo $r }
        return -options $opts $r
    }
    dict set r around $around
    dict set r ring fuku_guardring_${kind}_$enc
    return $r
}

# fuku::ringed::subckt call file cell: {ports types text} of the subcircuit cell in file: its
# port list, the sorted kinds of its devices (n, p) from their models, and its text from
# .subckt to .ends. A missing file, no .subckt line for cell, or no device fails.
proc fuku::ringed::subckt {call file cell} {
    if {[catch {open $file r} f]} {
        fuku::fail $call "cannot read $file"
    }
    set text [read $f]
    close $f
    set i0 [string first "\n.subckt $cell " "\n$text"]
    set i1 [string first "\n.ends\n" "$text\n" $i0]
    if {$i0 < 0 || $i1 < 0 || ![regexp -line "^\\.subckt $cell (.*)\$" $text -> ports]} {
        fuku::fail $call "$file holds no .subckt $cell to .ends"
    }
    set sub "[string range $text $i0 [expr {$i1 + 5}]]\n"
    set types {}
    foreach line [split $sub \n] {
        if {[regexp {^X\S+ .* sky130_fd_pr__([np])fet_\S+ } $line -> t]} { lappend types $t }
    }
    if {![llength $types]} {
        fuku::fail $call "$file holds no fet of the kit"
    }
    return [list [string trim $ports] [lsort -unique $types] $sub]
}

# fuku::ringed::draw call enc kind ports mag strap: inside the new cell: the enclosed cell at its
# own origin, the ring around it, the port labels, and the body strap when strap (from
# fuku::ringed::strap) is not "". mag is the enclosed cell's .mag as fuku::magread reads it.
proc fuku::ringed::draw {call enc kind ports mag strap} {
    box values 0 0 0 0
    set inst [getcell $enc 0 child 0 0 parent 0 0]
    if {$inst eq ""} { fuku::fail $call "Magic placed no instance of $enc" }
    select clear
    select cell $inst
    identify xenc
    select clear
    set ring [fuku::guardring -around xenc -kind $kind -name xring]
    set rmag [fuku::magread [dict get $ring file]]

    # the enclosed cell's port labels, but b: the same rectangles, as the instance sits at the
    # origin unturned
    foreach lab [dict get $mag labels] {
        lassign $lab t layer a b c d idx
        if {$idx eq "" || $t eq "b"} continue
        set i [lsearch -exact $ports $t]
        if {$i < 0} { fuku::fail $call "$enc labels a port $t that its subcircuit lacks" }
        fuku::draw::pin $t $layer [expr {$i + 1}] [expr {5 * $a}] [expr {5 * $b}] [expr {5 * $c}] [expr {5 * $d}]
    }
    # b on the ring
    set rb [lsearch -inline -index 0 [dict get $rmag labels] b]
    if {$rb eq ""} { fuku::fail $call "the ring [dict get $ring cell] has no label b" }
    lassign $rb t layer a b c d
    fuku::draw::pin b $layer [expr {[lsearch -exact $ports b] + 1}] [expr {5 * $a}] [expr {5 * $b}] [expr {5 * $c}] [expr {5 * $d}]

    if {$strap ne ""} {
        lassign $strap x0 x1 y1
        fuku::draw::rect m1 $x0 [expr {5 * [lindex [dict get $ring hole] 1]}] $x1 $y1
    }
}

# fuku::ringed::strap call enc mag: where the nwell ring's body strap goes, {x0 x1 y1} in nm:
# 260 nm of metal1 at the middle of the enclosed cell's lowest metal1 pin b, from the ring's
# bottom side up to the pin's top edge. mag: the enclosed cell's .mag (fuku::magread). Below
# the pin, that column, m1.2 wider each side, must hold no metal1 of the enclosed cell; nor may
# the pin be narrower than the strap. Else the call stops, before anything is drawn.
proc fuku::ringed::strap {call enc mag} {
    set low ""
    foreach lab [dict get $mag labels] {
        lassign $lab t layer a b c d idx
        if {$t ne "b" || $idx eq "" || $layer ne "metal1"} continue
        if {$low eq "" || $b < [lindex $low 1]} { set low [list $a $b $c $d] }
    }
    if {$low eq ""} {
        fuku::fail $call "$enc has no metal1 pin b for the strap to the ring"
    }
    lassign $low a b c d
    set w 260
    set sp [fuku::draw::r m1.2]
    set x0 [fuku::draw::g5 [expr {5 * ($a + $c) / 2.0 - $w / 2}]]
    set x1 [expr {$x0 + $w}]
    if {$x0 < 5 * $a || $x1 > 5 * $c} {
        fuku::fail $call "$enc: its metal1 pin b is narrower than the strap ($w nm)"
    }
    if {[dict exists $mag rects metal1]} {
        foreach r [dict get $mag rects metal1] {
            lassign $r p q s t
            # a piece of the pin itself
            if {$p >= $a && $q >= $b && $s <= $c && $t <= $d} continue
            if {5 * $s > $x0 - $sp && 5 * $p < $x1 + $sp && 5 * $q < 5 * $b} {
                fuku::fail $call "$enc: metal1 at [expr {$p * 0.005}] [expr {$q * 0.005}] um lies in the body strap's way"
            }
        }
    }
    return [list $x0 $x1 [expr {5 * $d}]]
}
