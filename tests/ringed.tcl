# tests/ringed.tcl: tcltest of fuku::ringed and of fuku::magread, sourced by tests/run.tcl inside
# Magic (helpers bad, nextbox, slurp, files from there).

load fuku_test_top
nextbox
fuku::pair -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 2 -pattern ABBA -dummies 1 -name rg_n
nextbox
fuku::mos -dev pfet_01v8_lvt -w 1 -l 0.5 -nf 3 -name rg_p

# --- bad parameters: each stops with `fuku: ringed: ...` and writes nothing
test ringed-bad-1 {-around naming no instance} -body { bad fuku::ringed -around rg_nosuch -kind psub } -result ok
test ringed-bad-2 {an unknown kind nokit} -body { bad fuku::ringed -around rg_n -kind nokit } -result ok
test ringed-bad-3 {a missing value at the end} -body { bad fuku::ringed -around rg_n -kind } -result ok
test ringed-bad-4 {an unknown option} -body { bad fuku::ringed -around rg_n -kind psub -strap 1 } -result ok
test ringed-bad-5 {a -name already in the edit cell} -body { bad fuku::ringed -around rg_n -kind psub -name rg_n } -result ok
test ringed-bad-6 {psub around pfets: the ring is not their body net} -body { bad fuku::ringed -around rg_p -kind psub } -result ok
test ringed-bad-7 {nwell around nfets: the ring is not their body net} -body { bad fuku::ringed -around rg_n -kind nwell } -result ok
test ringed-bad-8 {a thick-oxide cell: the ring's own refusal, said as fuku: ringed: guardring:} -body {
    nextbox
    fuku::mos -dev nfet_03v3_nvt -w 1 -l 0.5 -name rg_mv
    nextbox
    set before [files]
    set err [catch {fuku::ringed -around rg_mv -kind psub} msg]
    list $err [string match "fuku: ringed: guardring: *HVI*" $msg] [expr {[files] eq $before}]
} -result {1 1 1}
test ringed-bad-9 {nwell around a pfet mirror whose pin b is on metal2: no strap, stops} -body {
    nextbox
    fuku::mirror -dev pfet_01v8_lvt -l 0.5 -ratio 1:25 -centroid -name rg_m2
    bad fuku::ringed -around rg_m2 -kind nwell
} -result ok

# --- the user's session: dict, instance, edit cell kept
test ringed-session-1 {psub around an nfet pair: cell, instance, edit cell, dict} -body {
    nextbox
    set rn [fuku::ringed -around rg_n -kind psub -name rg_ctx]
    select clear
    list [dict get $rn cell] [dict get $rn instance] [cellname list self] \
        [lsearch -inline [cellname list instances [dict get $rn cell]] rg_ctx] [dict get $rn ring] \
        [lsort [dict keys $rn]]
} -result {fuku_ringed_psub_fuku_pair_nfet_01v8_lvt_w1_l0p35_nf2_abba_d1 rg_ctx fuku_test_top rg_ctx fuku_guardring_psub_fuku_pair_nfet_01v8_lvt_w1_l0p35_nf2_abba_d1 {area_um2 around cell file height_um instance ring spice width_um}}
test ringed-area-1 {its area is the ring cell's: the ring's box holds the enclosed cell} -body {
    nextbox
    set gn [fuku::guardring -around rg_n -kind psub]
    expr {[dict get $gn area_um2] == [dict get $rn area_um2]}
} -result 1
test ringed-spice-1 {the subcircuit: the enclosed one as its generator wrote it, then one instance of it with the same ports} -body {
    set t [slurp [dict get $rn spice]]
    set e [slurp [file join $fuku::outdir fuku_pair_nfet_01v8_lvt_w1_l0p35_nf2_abba_d1.spice]]
    # the enclosed file less its first (comment) line
    set esub [join [lrange [split [string trim $e] \n] 1 end] \n]
    list [expr {[string first $esub $t] > 0}] \
        [regexp -line {^\.subckt fuku_ringed_psub_fuku_pair_nfet_01v8_lvt_w1_l0p35_nf2_abba_d1 da db ga gb s b$} $t] \
        [regexp -all -line {^Xenc da db ga gb s b fuku_pair_nfet_01v8_lvt_w1_l0p35_nf2_abba_d1$} $t] \
        [regexp -all -line {^\.subckt } $t] [regexp -all -line {^\.ends$} $t] [regexp -all {m=} $t]
} -result {1 1 1 2 2 0}
test ringed-labels-1 {every port labelled once in the top cell; b on the ring, outside the enclosed cell} -body {
    set m [fuku::magread [dict get $rn file]]
    set names {}
    foreach lab [dict get $m labels] {
        lassign $lab t layer a b c d idx
        lappend names $t:$idx
        if {$t eq "b"} { set bl [list $a $b $c $d] }
    }
    # the enclosed cell's box in the context cell: the instance sits at the origin
    set em [fuku::magread [file join $fuku::outdir fuku_pair_nfet_01v8_lvt_w1_l0p35_nf2_abba_d1.mag]]
    set ys {}
    dict for {layer rs} [dict get $em rects] { foreach r $rs { lappend ys [lindex $r 1] } }
    list [lsort $names] [expr {[lindex $bl 3] < [tcl::mathfunc::min {*}$ys]}]
} -result {{b:6 da:1 db:2 ga:3 gb:4 s:5} 1}
test ringed-same-1 {the same call around another instance of the same cell, turned, gives the same bytes} -body {
    set m1 [slurp [dict get $rn file]]; set s1 [slurp [dict get $rn spice]]
    nextbox
    set p [fuku::pair -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 2 -pattern ABBA -dummies 1 -name rg_n2]
    select cell rg_n2
    delete
    getcell [dict get $p cell] 90 child 0 0 parent $::spot 0
    identify rg_n2
    select clear
    nextbox
    set r2 [fuku::ringed -around rg_n2 -kind psub]
    set m2 [slurp [dict get $r2 file]]; set s2 [slurp [dict get $r2 spice]]
    list [expr {$m1 eq $m2}] [expr {$s1 eq $s2}] [expr {[dict get $r2 cell] eq [dict get $rn cell]}] \
        [regexp -all -line {^timestamp 0$} $m1] [regexp -all -line {^timestamp [1-9]} $m1]
} -result {1 1 1 3 0}

# --- nwell: the ring's own well, and a metal1 strap from the body pin to the ring
test ringed-strap-1 {nwell around a pfet mos: one metal1 strap from the ring's bottom side into the pin b} -body {
    nextbox
    set rp [fuku::ringed -around rg_p -kind nwell]
    set m [fuku::magread [dict get $rp file]]
    set em [fuku::magread [file join $fuku::outdir fuku_mos_pfet_01v8_lvt_w1_l0p5_nf3.mag]]
    set rm [fuku::magread [file join $fuku::outdir fuku_guardring_nwell_fuku_mos_pfet_01v8_lvt_w1_l0p5_nf3.mag]]
    set straps [dict get $m rects metal1]
    lassign [lindex $straps 0] sx0 sy0 sx1 sy1
    set pin [lrange [lsearch -inline -index 0 [dict get $em labels] b] 2 5]
    set ringb [lrange [lsearch -inline -index 0 [dict get $rm labels] b] 2 5]
    list [llength $straps] [dict keys [dict get $m rects]] \
        [expr {$sx0 >= [lindex $pin 0] && $sx1 <= [lindex $pin 2] && $sy1 == [lindex $pin 3]}] \
        [expr {$sy0 >= [lindex $ringb 1] && $sy0 < [lindex $ringb 3]}] [expr {($sx1 - $sx0) * 5}]
} -result {1 metal1 1 1 260}
test ringed-strap-2 {the strap's way: metal1 just m1.2 beside it is allowed; 5 nm closer, or under it, stops} -body {
    # a pin b of metal1 from x 0 to 2 um, y 1 to 1.2 um (internal units of 5 nm below); the strap
    # is x 870 to 1130 nm, so metal1 under the pin may end at 730 nm or start at 1270 nm
    set lab {{b metal1 0 200 400 240 6}}
    set out {}
    foreach {x0 x1} {254 300 253 300 -100 146 -100 147 180 220} {
        set mag [dict create labels $lab rects [dict create metal1 [list {0 200 400 240} [list $x0 0 $x1 100]]]]
        lappend out [catch {fuku::ringed::strap ringed rg_test $mag} msg]
    }
    list $out [fuku::ringed::strap ringed rg_test [dict create labels $lab rects [dict create metal1 {{0 200 400 240}}]]]
} -result {{0 1 0 1 1} {870 1130 1200}}
test ringed-strap-3 {the lowest metal1 pin b is strapped, whichever comes first; no metal1 pin b, or too narrow a pin, stops} -body {
    set lo {b metal1 0 0 400 40 6}
    set hi {b metal1 0 200 400 240 6}
    set r1 [fuku::ringed::strap ringed rg_test [dict create labels [list $lo $hi] rects {}]]
    set r2 [fuku::ringed::strap ringed rg_test [dict create labels [list $hi $lo] rects {}]]
    set m2 {b metal2 0 0 400 40 6}
    set narrow {b metal1 0 0 50 40 6}
    set noport {b metal1 0 0 400 40 {}}
    set out [list $r1 $r2]
    foreach l [list $m2 $narrow $noport] {
        lappend out [catch {fuku::ringed::strap ringed rg_test [dict create labels [list $l] rects {}]} msg] \
            [string match "fuku: ringed: *" $msg]
    }
    set out
} -result {{870 1130 200} {870 1130 200} 1 1 1 1 1 1}

# --- fuku::magread
proc rg_write {name text} {
    set f [file join $fuku::outdir $name]
    set h [open $f w]; puts -nonewline $h $text; close $h
    return $f
}
test magread-1 {rects with magscale 1 2 and without; rlabel and flabel with their ports; a use block passed over} -body {
    set f [rg_write rg_ok.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\nrect 0 0 10 20\nrect -4 2 6 8\nuse sub x1\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 5 5\n<< labels >>\nrlabel metal1 0 0 10 20 0 a\nport 1 nsew\nflabel metal2 s 1 2 3 4 0 FreeSans 400 0 0 0 bb\nport 2 nsew signal input\nrlabel metal1 0 0 1 1 0 nolabelport\n<< properties >>\nstring FIXED_BBOX 0 0 10 20\n<< end >>\n"]
    set g [rg_write rg_lambda.mag "magic\ntech sky130A\n<< metal1 >>\nrect 1 2 3 4\n<< end >>\n"]
    set m [fuku::magread $f]
    list [dict get $m rects] [dict get $m labels] [dict get [fuku::magread $g] rects]
} -result {{metal1 {{0 0 10 20} {-4 2 6 8}}} {{a metal1 0 0 10 20 1} {bb metal2 1 2 3 4 2} {nolabelport metal1 0 0 1 1 {}}} {metal1 {{2 4 6 8}}}}
test magread-2 {a missing file, a garbled rect, a garbled label line, no << end >>, an odd magscale all fail} -body {
    set files [list [file join $fuku::outdir rg_nosuch.mag] \
        [rg_write rg_b1.mag "magic\n<< metal1 >>\nrect 0 0 10\n<< end >>\n"] \
        [rg_write rg_b2.mag "magic\n<< labels >>\nrlabel metal1 0 0 x 1 0 a\n<< end >>\n"] \
        [rg_write rg_b3.mag "magic\n<< metal1 >>\nrect 0 0 10 10\n"] \
        [rg_write rg_b4.mag "magic\nmagscale 1 3\n<< metal1 >>\nrect 0 0 3 3\n<< end >>\n"]]
    set out {}
    foreach f $files {
        lappend out [catch {fuku::magread $f} msg] [string match "fuku: magread: *" $msg]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1}
foreach rg_f {rg_ok.mag rg_lambda.mag rg_b1.mag rg_b2.mag rg_b3.mag rg_b4.mag} {
    file delete [file join $fuku::outdir $rg_f]
}
