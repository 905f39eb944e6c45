# tests/netlist.tcl: tcltest of design/netlist/netlist.tcl, the step-3 netlist of fuku_channel
# (make views). Sourced by tests/run.tcl. Each refused case is the committed wiring table with one
# line changed, written into the scratch folder; the sizes are design/sizes.json, or a refused
# sizes case of tests/cases/sizes/.
source [file join $root design netlist netlist.tcl]
set wiring_text [slurp [file join $root design netlist wiring.tcl]]
set sizes_file [file join $root design sizes.json]

# wiring_with from to: the wiring table with one exact text replaced, as a scratch file
proc wiring_with {from to} {
    set n [string first $from $::wiring_text]
    if {$n < 0} { error "wiring_with: '$from' is not in wiring.tcl" }
    set path [file join $::fuku::outdir wiring_case.tcl]
    set f [open $path w]
    puts -nonewline $f [string replace $::wiring_text $n [expr {$n + [string length $from] - 1}] $to]
    close $f
    return $path
}

# refused_netlist wiring what ?sizes?: 1 when fuku::netlist refuses, names `what` among its
# problems, and writes no netlist
proc refused_netlist {wiring what {sizes ""}} {
    if {$sizes eq ""} { set sizes $::sizes_file }
    set out [file join $::fuku::outdir case.spice]
    file delete $out
    set err [catch {fuku::netlist -sizes $sizes -out $out -wiring $wiring} msg]
    load fuku_test_top -silent
    if {!$err} { return "accepted" }
    if {[file exists $out]} { return "wrote $out" }
    if {![string match "netlist: *" $msg]} { return "unclear: $msg" }
    foreach p $fuku::netlist::problems {
        if {[string first $what $p] >= 0} { return 1 }
    }
    return "does not name '$what': $fuku::netlist::problems"
}

test netlist-good-1 {the committed sizes and wiring: 55 parts in 5 blocks, the ports in order, the command named first} -body {
    set out [file join $fuku::outdir good.spice]
    file mkdir [file join $fuku::outdir blocks]
    set parts [fuku::netlist -sizes design/sizes.json -out $out -blocks [file join $fuku::outdir blocks]]
    load fuku_test_top -silent
    set t [slurp $out]
    set top [string range $t [string first ".subckt fuku_channel " $t] end]
    list $parts [string match "* fuku_channel: written by make views *" [lindex [split $t \n] 0]] \
        [regexp -line {^\.subckt fuku_channel in out rp trim0 trim1 sample vdd vss$} $t] \
        [regexp -all -line {^x[a-z0-9_]+ .* fuku_(mos|pair|mirror|resarray|mimarray|guardring)_\S+$} $t] \
        [regexp -all -line {^x(csa|bias|shaper|follower|rebalance) .* fuku_\1$} $top]
} -result {55 1 1 55 5}
test netlist-good-2 {every subcircuit an instance names is in the file once, as its call wrote it} -body {
    set t [slurp [file join $fuku::outdir good.spice]]
    set wrong {}
    foreach ln [split $t \n] {
        if {![regexp {^x\S+ .* (fuku_(?:mos|pair|mirror|resarray|mimarray|guardring)_\S+)$} $ln -> cname]} continue
        set k [regexp -all -line "^\\.subckt $cname " $t]
        if {$k != 1} { lappend wrong "$cname $k" }
        set own [slurp [file join $fuku::outdir $cname.spice]]
        if {[string first [string trimright $own \n] $t] < 0} { lappend wrong "$cname differs" }
    }
    set wrong
} -result {}
test netlist-good-3 {the nets the benches probe keep their names at the top: csa_out, out, in, hold (DR-5)} -body {
    set t [slurp [file join $fuku::outdir good.spice]]
    list [regexp -line {^xfol vdd csa_hi csa_out vss } $t] [regexp -line {^xfol vdd amp_hi out vss } $t] \
        [regexp -line {^xin csa_d in vss vss } $t] [regexp -line {^xcsa in .* csa_out fuku_csa$} $t] \
        [regexp -line {^xrebalance in .* hold .*fuku_rebalance$} $t] [regexp -line {^\.subckt fuku_rebalance .* hold( |$)} $t]
} -result {1 1 1 1 1 1}
test netlist-good-5 {each block's own file: its subcircuit as in the channel's, and every cell it uses} -body {
    set t [slurp [file join $fuku::outdir good.spice]]
    set wrong {}
    foreach block {csa bias shaper follower rebalance} {
        set b [slurp [file join $fuku::outdir blocks fuku_$block.spice]]
        set at [string first ".subckt fuku_$block " $b]
        set sub [string range $b $at [expr {[string first ".ends fuku_$block" $b] + [string length ".ends fuku_$block"] - 1}]]
        if {$at < 0 || [string first $sub $t] < 0} { lappend wrong "$block: subcircuit differs" }
        foreach ln [split $sub \n] {
            if {[regexp {^x\S+ .* (\S+)$} $ln -> cname] && ![regexp -line "^\\.subckt $cname " $b]} {
                lappend wrong "$block: no $cname"
            }
        }
    }
    set wrong
} -result {}
test netlist-good-4 {the same call twice gives the same bytes} -body {
    set a [file join $fuku::outdir again.spice]
    fuku::netlist -sizes design/sizes.json -out $a
    load fuku_test_top -silent
    expr {[slurp $a] eq [slurp [file join $fuku::outdir good.spice]]}
} -result 1

test netlist-bad-1 {a part with no wiring line} -body {
    refused_netlist [wiring_with "        shaper c2    \{t sh_in   b out\}\n" ""] "shaper.c2: no line"
} -result 1
test netlist-bad-2 {a wired name that is no port of the cell} -body {
    refused_netlist [wiring_with "csa cf       \{t in      b csa_out\}" "csa cf       \{t in      b csa_out x csa_out\}"] \
        "csa.cf: x is no port"
} -result 1
test netlist-bad-3 {a port of the cell left unwired} -body {
    refused_netlist [wiring_with "csa cf       \{t in      b csa_out\}" "csa cf       \{t in\}"] "csa.cf: port b"
} -result 1
test netlist-bad-4 {a net on one port only} -body {
    refused_netlist [wiring_with "csa cc       \{t csa_hi  b vss\}" "csa cc       \{t csa_hi  b vsss\}"] \
        "net vsss reaches one port only"
} -result 1
test netlist-bad-5 {a wiring line for a part that sizes.json does not hold} -body {
    refused_netlist [wiring_with "        follower fol" "        follower spare \{d vdd g vdd s vss b vss\}\n        follower fol"] \
        "follower.spare is no part"
} -result 1
test netlist-bad-6 {a port of fuku_channel on no part} -body {
    refused_netlist [wiring_with "variable ports \{in out rp" "variable ports \{in out spare rp"] "port spare of fuku_channel"
} -result 1
test netlist-bad-7 {a part listed twice} -body {
    refused_netlist [wiring_with "        csa cc " "        csa cc       \{t csa_hi  b vss\}\n        csa cc "] "csa.cc is listed twice"
} -result 1
test netlist-bad-8 {a sizes file the loader refuses} -body {
    refused_netlist [file join $root design netlist wiring.tcl] "shaper.sw2b is missing" \
        [file join $root tests cases sizes missing_part.json]
} -result 1
test netlist-bad-9 {a size fuku refuses (L under 0.35 um), as the loader passes it} -body {
    set text [slurp $sizes_file]
    set at [string first {"-l": 0.35,} $text]
    set path [file join $fuku::outdir short_l.json]
    set fh [open $path w]
    puts -nonewline $fh [string replace $text $at [expr {$at + 10}] {"-l": 0.30,}]
    close $fh
    refused_netlist [file join $root design netlist wiring.tcl] "fuku: mos:" $path
} -result 1
test netlist-bad-10 {a block both listed as not joined and wired} -body {
    refused_netlist [wiring_with "    variable unwired \{\}" "    variable unwired \{follower \"not joined\"\}"] \
        "block follower is both unwired and wired"
} -result 1
test netlist-bad-11 {a probed net that no part reaches} -body {
    refused_netlist [wiring_with "variable probed \{csa_out hold\}" "variable probed \{csa_out hold holdx\}"] \
        "probed net holdx reaches no part"
} -result 1
