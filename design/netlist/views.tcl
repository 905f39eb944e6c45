# design/netlist/views.tcl: make views, in Magic: the netlist of fuku_channel from the committed
# design/sizes.json (DR-1). SIZES, OUT and MAGDIR come from the environment.
# Magic exits 0 on an uncaught error, so the Makefile tests OUT.
set root [pwd]
source [file join $root fuku fuku.tcl]
source [file join $root design netlist netlist.tcl]
set fuku::outdir $::env(MAGDIR)
if {[catch {fuku::netlist -sizes $::env(SIZES) -out $::env(OUT)} msg]} {
    puts stderr $msg
    puts stderr "views: FAILED"
}
quit -noprompt
