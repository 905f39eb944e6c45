# prims/build.tcl: draws every cell of prims/catalog.tcl and prims/sweep.tcl into build/mag
# (make prims).
# Run inside magic -dnull; writes build/mag/catalog.done with one line a cell, only when all succeed.
source fuku/fuku.tcl
source prims/catalog.tcl
source prims/sweep.tcl
file delete build/mag/catalog.done
load fuku_catalog_top -silent
set lines {}
set sweep {}
set failed 0
set x 0
foreach {prim size call} $fuku::catalog {
    box values $x 0 $x 0
    if {[catch {set r [eval $call]} msg]} {
        puts stderr "prims: $prim $size: $msg"
        set failed 1
        continue
    }
    lappend lines [format "%-5s %-6s %-50s %10s um2" $prim $size [dict get $r cell] [dict get $r area_um2]]
    set x [expr {$x + int(([dict get $r width_um] + 5) * 200)}]
}
foreach {prim what call} $fuku::sweep {
    box values $x 0 $x 0
    if {[catch {set r [eval $call]} msg]} {
        puts stderr "prims: sweep $prim $what: $msg"
        set failed 1
        continue
    }
    lappend sweep [dict get $r cell]
    set x [expr {$x + int(([dict get $r width_um] + 5) * 200)}]
}
foreach l $lines { puts $l }
if {$failed} {
    puts stderr "prims: FAILED"
    exit 1
}
set f [open build/mag/catalog.done w]
puts $f [join $lines \n]
close $f
set f [open build/mag/sweep.done w]
puts $f [join $sweep \n]
close $f
quit -noprompt
