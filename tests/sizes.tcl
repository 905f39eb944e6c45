# tests/sizes.tcl: tcltest of design/sizing/sizes.tcl, the loader of design/sizes.json that the
# netlist (step 3) and the floorplan (step 5) use. Sourced by tests/run.tcl.
# Cases: tests/cases/sizes/ (hand-written; each file's generated_by names what it holds).
source [file join $root design sizing sizes.tcl]
set cases [file join $root tests cases sizes]

# refused file what: 1 when the loader refuses the case with a fuku: sizes: error naming `what`
proc refused {file what} {
    set path [file join $::cases $file]
    if {![catch {fuku::sizes::load $path} msg]} { return "accepted" }
    if {![string match "fuku: sizes: $path: *" $msg]} { return "unclear: $msg" }
    if {[string first $what $msg] < 0} { return "does not name '$what': $msg" }
    return 1
}

test sizes-good-1 {the hand-written good case loads, every part in drawing order} -body {
    set s [fuku::sizes::load [file join $cases good.json]]
    set n [expr {[llength [fuku::sizes::parts $s]] / 2}]
    list $n [lrange [fuku::sizes::parts $s] 0 3]
} -result {55 {csa in csa ring}}
test sizes-good-2 {a part's command: options in order, a true flag bare, the name last} -body {
    set s [fuku::sizes::load [file join $cases good.json]]
    list [fuku::sizes::command $s csa in] [fuku::sizes::command $s shaper c1]
} -result {{fuku::mos -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 2 -name csa_in} {fuku::mimarray -unit_um 5 -count 4 -ratio 2:2 -centroid}}
test sizes-good-3 {the committed design/sizes.json loads} -body {
    set s [fuku::sizes::load [file join $root design sizes.json]]
    expr {[llength [fuku::sizes::parts $s]] / 2}
} -result 55
test sizes-bad-1 {a missing block} -body { refused missing_block.json "block follower is missing" } -result 1
test sizes-bad-2 {a missing part} -body { refused missing_part.json "shaper.sw2b is missing" } -result 1
test sizes-bad-3 {a missing parameter} -body { refused missing_param.json "csa.in (mos) lacks -nf" } -result 1
test sizes-bad-4 {a garbled number} -body { refused garbled_number.json "shaper.r1 -w is '0.6.9', not a number" } -result 1
test sizes-bad-5 {a count that is not whole} -body { refused fraction_count.json "rebalance.ea_gate -nf is 1.5, not a whole number" } -result 1
test sizes-bad-6 {an unknown call} -body { refused unknown_call.json "rebalance.hold: unknown call capacitor" } -result 1
test sizes-bad-7 {generated_by not first} -body { refused not_first.json "generated_by is not the first field" } -result 1
test sizes-bad-8 {not JSON} -body { refused not_json.json "not JSON" } -result 1
test sizes-bad-9 {no such file} -body { refused no_such_file.json "no such file" } -result 1
