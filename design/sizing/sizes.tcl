# design/sizing/sizes.tcl: the loader of design/sizes.json, for every Tcl step that reads it.
package require json

namespace eval fuku::sizes {
    # the blocks of fuku_channel ("fuku-tiles: architecture", section 3) and their parts, in the
    # order they are drawn: the input device before the ring around it
    variable layout {
        csa       {in ring cas load filt_r filt_c cf rt rb fol cc}
        bias      {n1 n2 n3 p1 p2 pf_r pf_c nf_r nf_c vcas vcas_r vcas_c vbl vbl_r}
        shaper    {c1 c2 rpz r1 r1x r2 r2x sw1a sw1b sw2a sw2b amp_in amp_cas amp_cc}
        follower  {fol c_out}
        rebalance {ea_pair ea_load ea_gate sw_a sw_ap sw_b sw_c inv_n inv_p hold buf_pair buf_load corr corr_rs}
    }
    # the options each call needs; numbers must read as numbers
    variable needs {
        mos       {-dev -w -l -nf}
        pair      {-dev -w -l -nf -pattern -dummies}
        mirror    {-dev -w -l -ratio -gate}
        resarray  {-dev -w -units -ratio -dummies -taps}
        mimarray  {-unit_um -count}
        guardring {-around -kind}
    }
    variable numbers {-w -l -nf -dummies -units -taps -unit_um -count}
    variable counts  {-nf -dummies -units -taps -count}
}

proc fuku::sizes::fail {file what} {
    error "fuku: sizes: $file: $what"
}

# fuku::sizes::load path: the file as a dict, checked. It refuses (`fuku: sizes: <file>: ...`) a
# missing block or part, a part without an option its call needs, or an option that should be a
# number and is not; the sizes themselves are fuku::'s to refuse when drawn. The first key,
# generated_by, names the command that wrote the file.
proc fuku::sizes::load {path} {
    variable layout
    variable needs
    variable numbers
    variable counts
    if {![file isfile $path]} { fail $path "no such file" }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[catch {set s [::json::json2dict $text]} msg]} {
        fail $path "not JSON: [lindex [split $msg \n] 0]"
    }
    if {[catch {dict size $s}] || ![dict exists $s generated_by]} {
        fail $path "no generated_by field: not a file that make sizes wrote"
    }
    if {[lindex [dict keys $s] 0] ne "generated_by"} {
        fail $path "generated_by is not the first field"
    }
    if {![dict exists $s blocks]} { fail $path "no blocks" }
    set blocks [dict get $s blocks]
    foreach {block parts} $layout {
        if {![dict exists $blocks $block]} { fail $path "block $block is missing" }
        if {![dict exists $blocks $block parts]} { fail $path "block $block has no parts" }
        foreach part $parts {
            if {![dict exists $blocks $block parts $part]} { fail $path "$block.$part is missing" }
            set p [dict get $blocks $block parts $part]
            if {![dict exists $p call]} { fail $path "$block.$part has no call" }
            set call [dict get $p call]
            if {![dict exists $needs $call]} { fail $path "$block.$part: unknown call $call" }
            if {![dict exists $p opts]} { fail $path "$block.$part has no opts" }
            set opts [dict get $p opts]
            foreach o [dict get $needs $call] {
                if {![dict exists $opts $o]} { fail $path "$block.$part ($call) lacks $o" }
            }
            dict for {o v} $opts {
                if {$o in $numbers} {
                    if {![string is double -strict $v]} {
                        fail $path "$block.$part $o is '$v', not a number"
                    }
                    if {$o in $counts && ![string is integer -strict $v]} {
                        fail $path "$block.$part $o is $v, not a whole number"
                    }
                }
            }
        }
    }
    return $s
}

# fuku::sizes::parts s: block part block part ... in drawing order
proc fuku::sizes::parts {s} {
    variable layout
    set out {}
    foreach {block parts} $layout {
        foreach part $parts { lappend out $block $part }
    }
    return $out
}

# fuku::sizes::command s block part: the fuku:: call of a part, as a list ready for eval.
# Flags with value true (-centroid) are passed bare; false ones are left out.
proc fuku::sizes::command {s block part} {
    set p [dict get $s blocks $block parts $part]
    set cmd [list fuku::[dict get $p call]]
    dict for {o v} [dict get $p opts] {
        if {$v eq "true"} {
            lappend cmd $o
        } elseif {$v ne "false"} {
            lappend cmd $o $v
        }
    }
    if {[dict exists $p name]} { lappend cmd -name [dict get $p name] }
    return $cmd
}
