# design/layout/follower.tcl: fuku_follower, the output follower and its load capacitor.
source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval fuku::layout::follower {}

# fuku::layout::follower -sizes FILE: draws fuku_follower into fuku::outdir; returns its dict
proc fuku::layout::follower {args} {
    begin follower $args
    set g 2.0

    # the follower beside its capacitor, whose top plate faces the follower's source
    place follower fol 0 0
    place follower c_out [expr {$w(fol) + $g}] 0 v

    follower::wires
    labels {out fol/s vdd fol/d vss fol/b amp_hi fol/g}
    return [finish fuku_follower]
}

proc fuku::layout::follower::wires {} {
    namespace import ::fuku::layout::*

    # out: the source, at its bus's end, to the capacitor's top plate
    set x [g [expr {[lindex [pin fol/s] 0] + 0.16}]]
    wire -from fol/s -to c_out/t -metal metal4 -width 0.4 -through [list $x [g [cy fol/s]]]

    # vss: the body to the capacitor's bottom plate, above the plate's edge
    lassign [bbox c_out] - cy1
    set x [g [expr {[lindex [pin fol/b] 2] - 0.16}]]
    wire -from fol/b -to c_out/b -metal metal3 -width 0.8 -through [list $x [g [expr {$cy1 + 3.0}]]]
}
