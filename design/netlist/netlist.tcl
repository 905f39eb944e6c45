# design/netlist/netlist.tcl: step 3, the netlist of fuku_channel from design/sizes.json.
#   fuku::netlist -sizes design/sizes.json -out build/netlist/fuku_channel.spice \
#     [-wiring design/netlist/wiring.tcl]
# Run inside Magic (make views runs design/netlist/views.tcl). Each part is drawn by its fuku::
# call, through the loader that the layout uses (design/sizing/sizes.tcl), and its subcircuit is
# the .spice that the call writes, into fuku::outdir. The wiring table joins the parts' ports into
# nets. -out holds every subcircuit once, in the order first used, then fuku_channel; its first
# line names the command that wrote it.
# Refused, each problem printed as `netlist: <what>`, then an error, and no -out: a sizes file the
# loader refuses, a call fuku refuses, a part with no wiring line or a wiring line with no part, a
# port left unwired, a wired name that is no port, a net on one port only, a port of fuku_channel
# on no part.
namespace eval fuku::netlist {
    variable home [file dirname [file normalize [info script]]]
    variable problems {}
    # each call draws into a top cell of its own: Magic keeps a loaded cell, with its instances
    variable runs 0
}
source [file join $fuku::netlist::home .. sizing sizes.tcl]

proc fuku::netlist::problem {what} {
    variable problems
    lappend problems $what
    puts stderr "netlist: $what"
}

# the ports of the .subckt line of a primitive's .spice, and the file's text
proc fuku::netlist::subckt {path cell} {
    set f [open $path r]
    set text [read $f]
    close $f
    set ports {}
    set found 0
    foreach line [split $text \n] {
        if {[lindex $line 0] eq ".subckt"} {
            if {[lindex $line 1] ne $cell} { error "$path: .subckt [lindex $line 1], not $cell" }
            if {$found} { error "$path: a second .subckt" }
            set ports [lrange $line 2 end]
            set found 1
        }
    }
    if {!$found} { error "$path: no .subckt line" }
    return [list $ports [string trimright $text \n]]
}

# fuku::netlist -sizes FILE -out FILE ?-wiring FILE?: writes the netlist; returns the count of parts
proc fuku::netlist {args} {
    set o [fuku::options netlist {-sizes *required -out *required -wiring ""} $args]
    set sizes [dict get $o -sizes]
    set out [dict get $o -out]
    set wiring [dict get $o -wiring]
    set wname $wiring
    if {$wiring eq ""} {
        set wiring [file join $fuku::netlist::home wiring.tcl]
        set wname design/netlist/wiring.tcl
    }
    set fuku::netlist::problems {}
    file delete $out
    file mkdir $fuku::outdir
    namespace eval ::fuku::wiring { variable ports {} unwired {} nets {} }
    if {[catch {uplevel #0 [list source $wiring]} msg]} {
        error "netlist: wiring $wiring: $msg"
    }
    upvar #0 fuku::netlist::problems problems
    load fuku_netlist_top[incr fuku::netlist::runs] -silent
    set s {}
    if {[catch {set s [fuku::sizes::load $sizes]} msg]} { fuku::netlist::problem $msg }

    # the wiring table as a dict block -> part -> {port net ...}
    set wired [dict create]
    foreach {block part pins} $::fuku::wiring::nets {
        if {[dict exists $wired $block $part]} { fuku::netlist::problem "wiring: $block.$part is listed twice" }
        if {[llength $pins] % 2} { fuku::netlist::problem "wiring: $block.$part: a port without a net" }
        dict set wired $block $part $pins
    }

    set cells {}
    set texts [dict create]
    set lines {}
    set skipped {}
    set x 0
    if {$s ne ""} {
        foreach {block part} [fuku::sizes::parts $s] {
            if {[dict exists $::fuku::wiring::unwired $block]} {
                if {$block ni $skipped} {
                    lappend skipped $block
                    if {[dict exists $wired $block]} {
                        fuku::netlist::problem "wiring: block $block is both unwired and wired"
                        dict unset wired $block
                    }
                }
                continue
            }
            if {![dict exists $wired $block $part]} {
                fuku::netlist::problem "$block.$part: no line in design/netlist/wiring.tcl"
                continue
            }
            set pins [dict get $wired $block $part]
            dict unset wired $block $part
            set cmd [fuku::sizes::command $s $block $part]
            box values $x 0 $x 0
            if {[catch {set r [eval $cmd]} msg]} {
                fuku::netlist::problem "$block.$part: $cmd: $msg"
                continue
            }
            set x [expr {$x + int(([dict get $r width_um] + 5) * 200)}]
            set cell [dict get $r cell]
            if {[catch {lassign [fuku::netlist::subckt [dict get $r spice] $cell] ports text} msg]} {
                fuku::netlist::problem "$block.$part: $msg"
                continue
            }
            if {![dict exists $texts $cell]} {
                dict set texts $cell $text
                lappend cells $cell
            }
            set nets {}
            foreach port $ports {
                if {![dict exists $pins $port]} {
                    fuku::netlist::problem "$block.$part: port $port of $cell has no net"
                    continue
                }
                lappend nets [dict get $pins $port]
            }
            dict for {port net} $pins {
                if {$port ni $ports} { fuku::netlist::problem "$block.$part: $port is no port of $cell ($ports)" }
            }
            lappend lines "x${block}_$part [join $nets] $cell"
        }
    }
    # with no sizes read, every wiring line would be reported again: the loader's problem stands alone
    if {$s eq ""} { error "netlist: [llength $problems] problems; $out not written" }
    dict for {block parts} $wired {
        foreach part [dict keys $parts] { fuku::netlist::problem "wiring: $block.$part is no part of $sizes" }
    }
    # every port of fuku_channel is on a part, and every net on two ports or a port of fuku_channel
    set count [dict create]
    foreach l $lines {
        foreach net [lrange $l 1 end-1] { dict incr count $net }
    }
    foreach port $::fuku::wiring::ports {
        if {![dict exists $count $port]} { fuku::netlist::problem "port $port of fuku_channel reaches no part" }
    }
    dict for {net n} $count {
        if {$n < 2 && $net ni $::fuku::wiring::ports} { fuku::netlist::problem "net $net reaches one port only" }
    }

    if {[llength $problems]} {
        error "netlist: [llength $problems] problems; $out not written"
    }
    set f [open $out w]
    puts $f "* fuku_channel: written by make views (design/netlist/netlist.tcl) from $sizes and $wname; a generated file, do not edit"
    puts $f "* Each subcircuit below is the .spice that its fuku:: call writes, copied as it is."
    foreach block $skipped {
        puts $f "* not joined yet: block $block: [dict get $::fuku::wiring::unwired $block]"
    }
    puts $f ""
    foreach cell $cells {
        puts $f [dict get $texts $cell]
        puts $f ""
    }
    puts $f ".subckt fuku_channel $::fuku::wiring::ports"
    foreach l $lines { puts $f $l }
    puts $f ".ends fuku_channel"
    close $f
    puts "netlist: wrote $out: [llength $lines] parts, [llength $cells] subcircuits"
    return [llength $lines]
}
