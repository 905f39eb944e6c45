# prims/build.tcl: draws every cell of prims/catalog.tcl and prims/sweep.tcl into build/mag
# (make prims).
# Run inside magic -dnull; writes build/mag/catalog.done (a line a catalog cell: primitive, size,
# cell, area) and build/mag/sweep.done (a line a sweep cell), only when all succeed.
source fuku/fuku.tcl
source prims/catalog.tcl
source prims/sweep.tcl
file delete build/mag/catalog.done
load fuku_catalog_top -silent
set lines {}
set sweep {}
set failed 0
set x 0
# draw what call: runs one call at the next free spot; the dict, or "" (and failed) on an error
proc draw {what call} {
    global x failed
    box values $x 0 $x 0
    if {[catch {set r [eval $call]} msg]} {
        puts stderr "prims: $what: $msg"
        set failed 1
        return ""
    }
    set x [expr {$x + int(([dict get $r width_um] + 5) * 200)}]
    return $r
}
foreach {prim size call} $fuku::catalog {
    set r [draw "$prim $size" $call]
    if {$r eq ""} continue
    lappend lines [format "%-9s %-6s %-64s %10s um2" $prim $size [dict get $r cell] [dict get $r area_um2]]
}
foreach {prim what call} $fuku::sweep {
    set r [draw "sweep $prim $what" $call]
    if {$r ne ""} { lappend sweep [dict get $r cell] }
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
