# design/netlist/views.tcl: make views, in Magic. SIZES, OUT, MAGDIR, GDSDIR and BLOCKS come from the environment.
# Magic exits 0 on an uncaught error, so the Makefile tests the files.
set root [pwd]
source [file join $root fuku fuku.tcl]
source [file join $root design netlist netlist.tcl]
foreach block $::env(BLOCKS) { source [file join $root design layout $block.tcl] }
set fuku::outdir $::env(MAGDIR)
if {[catch {fuku::netlist -sizes $::env(SIZES) -out $::env(OUT) -blocks [file dirname $::env(OUT)]} msg]} {
    puts stderr $msg
    puts stderr "views: FAILED"
    quit -noprompt
}

# the blocks' layouts, and their GDS
foreach block $::env(BLOCKS) {
    if {[catch {
        set r [fuku::layout::$block -sizes $::env(SIZES)]
        load [dict get $r cell] -silent
        file mkdir $::env(GDSDIR)
        gds write [file join $::env(GDSDIR) [dict get $r cell].gds]
        puts "views: [dict get $r cell] [dict get $r width_um] x [dict get $r height_um] um, [dict get $r area_um2] um2"
    } msg]} {
        puts stderr "views: $block: $msg"
        puts stderr "views: FAILED"
        file delete $::env(OUT)
    }
}
quit -noprompt
