# prims/docgen.tcl: prints doc/primitives.md, our cells' areas beside the kit generator's.
#
#   tclsh prims/docgen.tcl ?-report FILE? ?-kit FILE? ?-catalog FILE? ?-commit TEXT? > doc/primitives.md
#
# -report  signoff's report (default build/signoff/primitives/report.json); its figures hold
#          <cell>.area_um2 from the lvs check.
# -kit     build/kit/kitarea.txt from `make kitarea` (prims/kitarea.tcl):
#          <cell> <kit area um2> <kit w um> <kit h um> <how drawn>, '#' lines are comments.
# -catalog build/mag/catalog.done from `make prims` (prims/build.tcl): the catalog's cells, in order:
#          <primitive> <size> <cell> <area> um2. Every one needs <cell>.area_um2 in the report.
# -commit  the commit named in the first line (default: git rev-parse --short HEAD).
# Fails (exit 1, message on stderr) on: a missing or unreadable input; a kit or catalog line it
# can't parse; a catalog cell with no area figure in the report; a kit cell not in the catalog;
# a report whose inputs (file -> sha256, paths from the repo root) differ from the files now.

package require Tcl 8.6
package require json
package require sha256

namespace eval docgen {}

proc docgen::fail {msg} {
    puts stderr "docgen: $msg"
    exit 1
}

proc docgen::readfile {path what} {
    if {![file isfile $path]} {
        error "$what $path is missing"
    }
    set f [open $path r]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    return $text
}

proc docgen::isnum {x} {
    return [expr {[string is double -strict $x] && ![string match -nocase *n* $x]}]
}

# build/mag/catalog.done (make prims, prims/build.tcl): <primitive> <size> <cell> <area> um2, a line a cell.
# -> list of {prim size cell}, in catalog order.
proc docgen::readcatalog {path} {
    set rows {}
    set seen [dict create]
    set n 0
    foreach line [split [readfile $path "catalog list"] \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+um2$} $t -> prim size cell area] || ![isnum $area]} {
            error "$path line $n: want <primitive> <size> <cell> <area> um2: $t"
        }
        if {[dict exists $seen $cell]} {
            error "$path line $n: $cell listed twice"
        }
        dict set seen $cell 1
        lappend rows [list $prim $size $cell]
    }
    if {[llength $rows] == 0} {
        error "$path holds no cell"
    }
    return $rows
}

# kitarea.txt -> dict cell -> {area w h how}
proc docgen::readkit {path} {
    set rows [dict create]
    set n 0
    foreach line [split [readfile $path "kit area file"] \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S.*)$} $t -> cell area w h how]} {
            error "$path line $n: want <cell> <area um2> <w um> <h um> <how drawn>: $t"
        }
        foreach {name v} [list area $area w $w h $h] {
            if {![isnum $v] || $v <= 0} {
                error "$path line $n: $name is not a positive number: $v"
            }
        }
        if {abs($area - $w * $h) > 0.002 * $area + 0.001} {
            error "$path line $n: area $area is not w x h = [expr {$w * $h}]"
        }
        if {[dict exists $rows $cell]} {
            error "$path line $n: $cell listed twice"
        }
        dict set rows $cell [list area $area w $w h $h how $how]
    }
    if {[dict size $rows] == 0} {
        error "$path holds no cell"
    }
    return $rows
}

proc docgen::sha256 {file} {
    # coreutils is quick; tcllib's sha256 in plain Tcl takes about 5 s a MB.
    if {[auto_execok sha256sum] ne "" && ![catch {exec sha256sum -- $file} out]} {
        return [lindex $out 0]
    }
    return [::sha2::sha256 -hex -file $file]
}

# report.json -> dict: figures (name -> value), lvs (cell -> item status), run (what made it).
# signoff 1.6c writes {"version", "name", "verdict", "figures": {"CELL.area_um2": number, ...},
# "checks": {"lvs": {"status", "items": [{"name", "status", "text"}], ...}, ...}, ...};
# it holds no run date, so the report file's time stands in.
proc docgen::readreport {path} {
    set text [readfile $path "signoff report"]
    # json2dict stops at the end of the first value: one value, and the text ends where the object does.
    set trimmed [string trim $text]
    if {[catch {::json::many-json2dict $trimmed} docs] || [llength $docs] != 1
        || [string index $trimmed 0] ne "\{" || [string index $trimmed end] ne "\}"} {
        error "$path is not a JSON object"
    }
    set doc [lindex $docs 0]
    if {[catch {dict size $doc}]} {
        error "$path is not a JSON object"
    }
    if {![dict exists $doc figures] || [catch {dict size [dict get $doc figures]}]} {
        error "$path has no figures object"
    }
    set lvs [dict create]
    if {[dict exists $doc checks lvs items]} {
        foreach item [dict get $doc checks lvs items] {
            if {![catch {dict get $item name} n] && ![catch {dict get $item status} st]} {
                dict set lvs $n $st
            }
        }
    }
    # Same run (fuku-tiles: architecture, section 2): the files signoff judged are the ones built now.
    if {[dict exists $doc inputs]} {
        dict for {file hash} [dict get $doc inputs] {
            if {![file isfile $file]} {
                error "$path is stale: $file, which signoff judged, is gone; run `make signoff-prims`"
            }
            if {[docgen::sha256 $file] ne $hash} {
                error "$path is stale: $file changed since signoff judged it; run `make signoff-prims`"
            }
        }
    }
    set date ""
    foreach key {date finished started} {
        if {[dict exists $doc $key] && [dict get $doc $key] ne "null"} {
            set date [dict get $doc $key]
            break
        }
    }
    if {$date eq ""} {
        set date "[clock format [file mtime $path] -format {%Y-%m-%d %H:%M} -timezone :UTC] UTC"
        set about [list "file time"]
    } else {
        set about {}
    }
    set run "the signoff report of $date"
    foreach key {version verdict} {
        if {[dict exists $doc $key]} {
            lappend about "[expr {$key eq "version" ? "signoff" : $key}] [dict get $doc $key]"
        }
    }
    if {[llength $about]} {
        append run " ([join $about {; }])"
    }
    return [dict create figures [dict get $doc figures] lvs $lvs run $run]
}

# The devices of a cell, from its name (a pure function of the parameters):
# dict text, gate_um2 (all fingers, dummies too); {} for a name it does not know.
proc docgen::devices {cell} {
    set dev {([np]fet_[0-9]{2}v[0-9]_[a-z]+)}
    set num {([0-9]+(?:p[0-9]+)?)}
    if {[regexp "^fuku_mos_${dev}_w${num}_l${num}_nf(\[0-9\]+)\$" $cell -> d w l nf]} {
        set count 1
        set tail ""
        set dummies 0
    } elseif {[regexp "^fuku_pair_${dev}_w${num}_l${num}_nf(\[0-9\]+)_(abba|abab)_d(\[0-9\]+)\$" \
                  $cell -> d w l nf pattern dummies]} {
        set count 2
        set tail ", [string toupper $pattern], $dummies [expr {$dummies == 1 ? {dummy} : {dummies}}] a side"
    } elseif {[regexp "^fuku_mirror_${dev}_w${num}_l${num}_r(\[0-9x\]+)(_cc)?(_gs)?_d(\[0-9\]+)\$" \
                  $cell -> d w l ratio cc gs dummies]} {
        # the finger counts and rows are the generator's choice, not in the name: no gate area
        set w [string map {p .} $w]
        set l [string map {p .} $l]
        set text "mirror $d w $w l $l, ratio [string map {x :} $ratio]"
        if {$cc ne ""} { append text ", common centroid" }
        if {$gs ne ""} { append text ", split gate" }
        append text ", $dummies [expr {$dummies == 1 ? {dummy} : {dummies}}] at each row end"
        return [dict create text $text gate_um2 ""]
    } elseif {[regexp {^fuku_mimarray_u([0-9]+(?:p[0-9]+)?)_n([0-9]+)(?:_r([0-9]+)x([0-9]+)(_cc)?)?$} \
                  $cell -> u n a b cc]} {
        set u [string map {p .} $u]
        set text "cap_mim_m3_1, $n [expr {$n == 1 ? {unit} : {units}}] of $u x $u um"
        if {$a ne ""} { append text ", $a and $b units" }
        if {$cc ne ""} { append text ", common centroid" }
        return [dict create text $text gate_um2 ""]
    } elseif {[regexp {^fuku_resarray_(res_[a-z]+_po)_w([0-9]+(?:p[0-9]+)?)_u([0-9]+)_r([0-9]+)x([0-9]+)_d([0-9]+)(?:_t([0-9]+))?$} \
                  $cell -> d w u a b nd taps]} {
        set w [string map {p .} $w]
        set text "$d w $w, segments of $u squares, $a and $b segments, $nd [expr {$nd == 1 ? {dummy} : {dummies}}] at each end"
        if {$taps ne ""} { append text ", $taps taps" }
        return [dict create text $text gate_um2 ""]
    } elseif {[regexp {^fuku_guardring_(psub|nwell)_(fuku_\S+)$} $cell -> kind inner]} {
        set tap [expr {$kind eq "psub" ? "p+ tap in the substrate" : "n+ tap in its own n-well"}]
        return [dict create text "ring of $tap alone; its box holds the hole for $inner" gate_um2 ""]
    } elseif {[regexp {^fuku_ringed_(psub|nwell)_(fuku_\S+)$} $cell -> kind inner]} {
        set tap [expr {$kind eq "psub" ? "p+ tap in the substrate" : "n+ tap in its own n-well, strapped to the body"}]
        return [dict create text "$inner in its ring of $tap" gate_um2 ""]
    } else {
        return {}
    }
    set w [string map {p .} $w]
    set l [string map {p .} $l]
    set gate [expr {($count * $nf + 2 * $dummies) * $w * $l}]
    return [dict create text "$count $d w $w l $l nf $nf$tail" gate_um2 $gate]
}

proc docgen::commit {} {
    if {[catch {exec git rev-parse --short HEAD 2>@1} hash]} {
        return "none yet"
    }
    # `make docs` has already emptied doc/primitives.md; that change does not count.
    if {![catch {exec git status --porcelain --untracked-files=no -- . :!doc/primitives.md} st]
        && [string trim $st] ne ""} {
        append hash " with uncommitted changes"
    }
    return $hash
}

proc docgen::fmt {x} {
    return [format %.2f $x]
}

proc docgen::render {report kit catalog commit} {
    set figs [dict get $report figures]
    set incat [dict create]
    foreach row $catalog {
        lassign $row prim size cell
        dict set incat $cell 1
        if {![dict exists $figs $cell.area_um2]} {
            error "report has no $cell.area_um2 for catalog cell $cell"
        }
        set v [dict get $figs $cell.area_um2]
        if {![isnum $v] || $v <= 0} {
            error "report: $cell.area_um2 is not a positive number: $v"
        }
    }
    dict for {cell row} $kit {
        if {![dict exists $incat $cell]} {
            error "kit cell $cell is not in the catalog"
        }
    }

    set run [dict get $report run]
    set lvs [dict get $report lvs]
    set out {}
    lappend out "Generated by `make docs` (prims/docgen.tcl) from $run and `make kitarea`, commit $commit;\
                 corner: none, layout areas have no corner."
    lappend out ""
    lappend out "# Primitives: area"
    lappend out ""
    lappend out "Our area is the lvs figure `CELL.area_um2` of `signoff run signoff/primitives.toml`.\
                 The kit's is the bounding box of the GDS that Magic writes of its `magic::gencell`\
                 cell for the same devices, with its default guard ring of body tap, drawn by\
                 `make kitarea` and measured by prims/gdsbox.py: both are boxes of the GDS, implants included."
    lappend out ""
    lappend out "| primitive | size | cell | devices | gate um2 | ours um2 | lvs | kit um2 | ours/kit | kit w x h um |"
    lappend out "|---|---|---|---|---:|---:|---|---:|---:|---|"
    set shares {}
    set pairs {}
    foreach row $catalog {
        lassign $row prim size cell
        set ours [dict get $figs $cell.area_um2]
        set d [devices $cell]
        if {$d eq ""} {
            set dtext "-"
            set gtext "-"
        } else {
            set dtext [dict get $d text]
            set g [dict get $d gate_um2]
            if {$g eq ""} {
                set gtext "-"
            } else {
                set gtext [fmt $g]
                lappend shares [list [expr {100.0 * $g / $ours}] $cell]
            }
        }
        if {[dict exists $kit $cell]} {
            set k [dict get $kit $cell]
            set karea [dict get $k area]
            set ratio [expr {$ours / $karea}]
            lappend pairs [list $ratio $cell]
            set kcols "[fmt $karea] | [fmt $ratio] | [dict get $k w] x [dict get $k h]"
        } else {
            set kcols "- | - | -"
        }
        set st [expr {[dict exists $lvs $cell] ? [dict get $lvs $cell] : "-"}]
        lappend out "| $prim | $size | $cell | $dtext | $gtext | [fmt $ours] | $st | $kcols |"
    }
    lappend out ""
    if {[llength $shares]} {
        set shares [lsort -real -index 0 $shares]
        set lo [lindex $shares 0]
        set hi [lindex $shares end]
        lappend out "What limits the area: the gate (all fingers, dummies too) is\
                     [format %.0f [lindex $lo 0]] % of [lindex $lo 1] and [format %.0f [lindex $hi 0]] % of [lindex $hi 1];\
                     the rest is contacted diffusion between fingers, gate and drain wiring, and the body tap."
        lappend out ""
    }
    set prims {}
    foreach row $catalog { lappend prims [lindex $row 0] }
    if {"mirror" in $prims} {
        lappend out "A mirror with -centroid has three rows or more; each row carries its own buses and body\
                     tap, and straps join the rows beyond their ends (gates at the left, drains, source and\
                     body at the right). The kit's cell is one device of all the fingers, with no second\
                     drain, no centroid and no straps: a lower bound, not a mirror."
        lappend out ""
    }
    if {"resarray" in $prims} {
        lappend out "A resarray is its segments at poly.9 (0.48 um), a contact head of 2.16 um at each end of\
                     each (licon.1c), the metal1 and metal2 links over the heads, its dummy segments and a\
                     p+ tap. The kit's cell has the active segments only, with its guard ring."
        lappend out ""
    }
    if {"guardring" in $prims} {
        lappend out "A bare guard ring's area is its bounding box: the ring and the hole it leaves for the\
                     enclosed cell. No kit cell is a bare ring, so its row has no kit figure. Our ring keeps\
                     every layer of the enclosed cell at its rule from the ring; an n-well ring keeps\
                     nwell.2a (1.27 um) from the enclosed cell's well. Its lvs reads fail: signoff's lvs\
                     refuses a cell with no device, and the ring has none (signoff/pending, under a 'tool:'\
                     row, names the checks that stand in)."
        lappend out ""
    }
    if {"ringed" in $prims} {
        lappend out "A context cell (fuku::ringed) is the enclosed cell and its ring, placed as\
                     `fuku::guardring -around` places them; an n-well one adds a metal1 strap from the\
                     enclosed body to the ring. Its box is the ring's. Beside it stands the kit's device\
                     generator for the same devices with its own guard ring: a device and its ring on both\
                     sides, the fair comparison for a ring. The kit's n-well ring shares the device's well;\
                     ours keeps a well of its own."
        lappend out ""
    }
    if {"mimarray" in $prims} {
        lappend out "A mimarray is its units, capm.2a (0.84 um) between them, the metal3 plate's margin, the\
                     metal4 buses beyond it and, with three columns or more, a dummy column at each end.\
                     The kit's cell has no ratio and no dummies."
        lappend out ""
    }
    if {[llength $pairs]} {
        set pairs [lsort -real -index 0 $pairs]
        lappend out "Ours/kit runs from [fmt [lindex $pairs 0 0]] ([lindex $pairs 0 1])\
                     to [fmt [lindex $pairs end 0]] ([lindex $pairs end 1])."
        lappend out ""
    }
    lappend out "How the kit cells were drawn (the kit has no pair generator and no dummy option):"
    lappend out ""
    dict for {cell row} $kit {
        lappend out "- $cell: [dict get $row how]"
    }
    return [join $out \n]
}

proc docgen::main {argv} {
    set opts [dict create -report build/signoff/primitives/report.json \
                  -kit build/kit/kitarea.txt -catalog build/mag/catalog.done -commit ""]
    if {[llength $argv] % 2} {
        error "usage: tclsh prims/docgen.tcl ?-report FILE? ?-kit FILE? ?-catalog FILE? ?-commit TEXT?"
    }
    foreach {k v} $argv {
        if {![dict exists $opts $k]} {
            error "unknown option $k (want -report, -kit, -catalog or -commit)"
        }
        dict set opts $k $v
    }
    set report [readreport [dict get $opts -report]]
    set kit [readkit [dict get $opts -kit]]
    set catalog [readcatalog [dict get $opts -catalog]]
    set commit [dict get $opts -commit]
    if {$commit eq ""} {
        set commit [commit]
    }
    puts [render $report $kit $catalog $commit]
}

if {[catch {docgen::main $argv} err]} {
    docgen::fail $err
}
exit 0
