# design/sizing/draw.tcl: draws every part of a sizes file with its fuku:: call, in Magic.
#   SIZES=design/sizes.json OUT=build/sizing/check/areas.txt \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc design/sizing/draw.tcl
# Each call draws its cell into $OUT's folder/mag and places it in a scratch top cell. OUT gets a
# line a part: block part cell area_um2 fingers (fingers: d0 n d1 n ... for a mirror, else -).
# A call that fuku refuses, or a sizes file the loader refuses, is printed and OUT is not
# written: Magic exits 0 on an uncaught error, so the caller tests OUT.
set root [pwd]
source [file join $root fuku fuku.tcl]
source [file join $root design sizing sizes.tcl]
set sizes $::env(SIZES)
set out $::env(OUT)
file delete $out
set fuku::outdir [file join [file dirname $out] mag]
file mkdir $fuku::outdir
load fuku_sizes_top -silent
set failed 0
set lines {}
if {[catch {set s [fuku::sizes::load $sizes]} msg]} {
    puts stderr "sizes: $msg"
    set failed 1
    set s {}
}
set x 0
if {!$failed} {
    foreach {block part} [fuku::sizes::parts $s] {
        set cmd [fuku::sizes::command $s $block $part]
        box values $x 0 $x 0
        if {[catch {set r [eval $cmd]} msg]} {
            puts stderr "sizes: $block.$part: $cmd: $msg"
            set failed 1
            continue
        }
        set x [expr {$x + int(([dict get $r width_um] + 5) * 200)}]
        set fingers -
        if {[dict exists $r fingers]} { set fingers [join [dict get $r fingers] ,] }
        lappend lines [format "%-10s %-9s %-70s %10s %s" $block $part [dict get $r cell] [dict get $r area_um2] $fingers]
        puts "sizes: $block.$part [dict get $r area_um2] um2"
    }
}
if {$failed} {
    puts stderr "sizes: FAILED"
    quit -noprompt
}
set f [open $out w]
puts $f [join $lines \n]
close $f
quit -noprompt
