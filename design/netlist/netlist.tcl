# design/netlist/netlist.tcl: step 3, fuku_channel's netlist from design/sizes.json.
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

# fuku::netlist -sizes FILE -out FILE ?-wiring FILE? ?-blocks DIR?: returns the count of parts.
# -blocks writes each block alone as DIR/fuku_<block>.spice, its parts' subcircuits first.
proc fuku::netlist {args} {
    set o [fuku::options netlist {-sizes *required -out *required -wiring "" -blocks ""} $args]
    set sizes [dict get $o -sizes]
    set out [dict get $o -out]
    set wiring [dict get $o -wiring]
    set blockdir [dict get $o -blocks]
    set wname $wiring
    if {$wiring eq ""} {
        set wiring [file join $fuku::netlist::home wiring.tcl]
        set wname design/netlist/wiring.tcl
    }
    set fuku::netlist::problems {}
    file delete $out
    file mkdir $fuku::outdir
    namespace eval ::fuku::wiring { variable ports {} probed {} unwired {} nets {} }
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
            lappend lines [list $block "x$part [join $nets] $cell" $cell]
        }
    }
    # with no sizes read, every wiring line would be reported again: the loader's problem stands alone
    if {$s eq ""} { error "netlist: [llength $problems] problems; $out not written" }
    dict for {block parts} $wired {
        foreach part [dict keys $parts] { fuku::netlist::problem "wiring: $block.$part is no part of $sizes" }
    }
    # every port of fuku_channel is on a part, and every net on two ports or a port of fuku_channel
    set count [dict create]
    set blocknets [dict create]
    foreach l $lines {
        lassign $l block line
        foreach net [lrange $line 1 end-1] {
            dict incr count $net
            if {![dict exists $blocknets $block $net]} { dict set blocknets $block $net 1 }
        }
    }
    foreach port $::fuku::wiring::ports {
        if {![dict exists $count $port]} { fuku::netlist::problem "port $port of fuku_channel reaches no part" }
    }
    dict for {net n} $count {
        if {$n < 2 && $net ni $::fuku::wiring::ports} { fuku::netlist::problem "net $net reaches one port only" }
    }
    foreach net $::fuku::wiring::probed {
        if {![dict exists $count $net]} { fuku::netlist::problem "probed net $net reaches no part" }
    }

    # a block's ports: the channel's ports it reaches, then the nets it shares or that benches probe
    set blockports [dict create]
    dict for {block nets} $blocknets {
        set own {}
        foreach port $::fuku::wiring::ports {
            if {[dict exists $nets $port]} { lappend own $port }
        }
        foreach net [dict keys $nets] {
            if {$net in $own} continue
            set shared [expr {$net in $::fuku::wiring::probed}]
            dict for {other onets} $blocknets {
                if {$other ne $block && [dict exists $onets $net]} { set shared 1 }
            }
            if {$shared} { lappend own $net }
        }
        dict set blockports $block $own
    }

    if {[llength $problems]} {
        error "netlist: [llength $problems] problems; $out not written"
    }
    set f [open $out w]
    puts $f "* fuku_channel: written by make views (design/netlist/netlist.tcl) from $sizes and $wname; a generated file, do not edit"
    puts $f "* Each part's subcircuit is the .spice that its fuku:: call writes, copied as it is."
    foreach block $skipped {
        puts $f "* not joined yet: block $block: [dict get $::fuku::wiring::unwired $block]"
    }
    puts $f ""
    foreach cell $cells {
        puts $f [dict get $texts $cell]
        puts $f ""
    }
    dict for {block ports} $blockports {
        puts $f [fuku::netlist::block $block $ports $lines]
        puts $f ""
    }
    puts $f ".subckt fuku_channel $::fuku::wiring::ports"
    dict for {block ports} $blockports {
        puts $f "x$block [join $ports] fuku_$block"
    }
    puts $f ".ends fuku_channel"
    close $f

    if {$blockdir ne ""} {
        file mkdir $blockdir
        dict for {block ports} $blockports {
            set bf [open [file join $blockdir fuku_$block.spice] w]
            puts $bf "* fuku_$block: written by make views (design/netlist/netlist.tcl) from $sizes and $wname; a generated file, do not edit"
            puts $bf ""
            set done {}
            foreach l $lines {
                lassign $l b line cell
                if {$b ne $block || $cell in $done} continue
                lappend done $cell
                puts $bf [dict get $texts $cell]
                puts $bf ""
            }
            puts $bf [fuku::netlist::block $block $ports $lines]
            close $bf
        }
    }
    puts "netlist: wrote $out: [llength $lines] parts in [dict size $blockports] blocks, [llength $cells] subcircuits"
    return [llength $lines]
}

# the subcircuit of one block: its parts, named by part
proc fuku::netlist::block {block ports lines} {
    set text ".subckt fuku_$block [join $ports]"
    foreach l $lines {
        lassign $l b line
        if {$b eq $block} { append text "\n$line" }
    }
    append text "\n.ends fuku_$block"
    return $text
}
