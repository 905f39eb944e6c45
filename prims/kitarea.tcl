# prims/kitarea.tcl: the kit's own device generator for the devices of each catalog cell.
#
# Run by `make kitarea` from the repo root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc prims/kitarea.tcl
# Draws each device with magic::gencell sky130::sky130_fd_pr__<dev>, the kit generator's defaults
# otherwise (its own guard ring of body tap, all four sides), writes the kit cell's GDS and measures
# its bounding box with prims/gdsbox.py (KLayout), as signoff measures CELL.area_um2 (the GDS that
# Magic writes, implants included), and writes build/kit/kitarea.txt:
#   <our cell> <kit area um2> <kit w um> <kit h um> <how drawn>
# Everything it draws stays under build/kit/. Any gencell error exits 1 and leaves no kitarea.txt.
#
# Environment, for tests only:
#   KITAREA_DIR    output folder (default build/kit)
#   KITAREA_TABLE  a Tcl file that sets `table`, a dict in the form below (default: the dict below)

namespace eval kitarea {
    # One place for the cells. Until prims/catalog.tcl can be read, this mirrors its mos, pair and
    # mirror rows.
    #   devices: how many matched devices the cell holds; nf: fingers per device;
    #   dummies: dummy fingers on each side. A mirror is one device of all its fingers (the
    #   generator's count, from its dict), with the dummies of all its rows.
    variable table {
        fuku_mos_nfet_01v8_lvt_w1_l0p35_nf2           {dev nfet_01v8_lvt w 1  l 0.35 nf 2  devices 1 dummies 0}
        fuku_mos_nfet_01v8_lvt_w5_l0p35_nf40          {dev nfet_01v8_lvt w 5  l 0.35 nf 40 devices 1 dummies 0}
        fuku_mos_nfet_03v3_nvt_w10_l0p5_nf4           {dev nfet_03v3_nvt w 10 l 0.5  nf 4  devices 1 dummies 0}
        fuku_pair_nfet_01v8_lvt_w1_l0p35_nf2_abba_d1  {dev nfet_01v8_lvt w 1  l 0.35 nf 2  devices 2 dummies 1}
        fuku_pair_nfet_01v8_lvt_w2_l0p5_nf16_abba_d2  {dev nfet_01v8_lvt w 2  l 0.5  nf 16 devices 2 dummies 2}
        fuku_pair_pfet_01v8_lvt_w4_l1_nf32_abab_d2    {dev pfet_01v8_lvt w 4  l 1    nf 32 devices 2 dummies 2}
        fuku_mirror_nfet_01v8_lvt_w1_l0p35_r1x1_d1       {dev nfet_01v8_lvt w 1 l 0.35 nf 2  devices 1 dummies 1}
        fuku_mirror_pfet_01v8_lvt_w1_l0p5_r1x25_cc_d1    {dev pfet_01v8_lvt w 1 l 0.5  nf 52 devices 1 dummies 3}
        fuku_mirror_nfet_01v8_lvt_w1_l1_r1x4x8_cc_gs_d1  {dev nfet_01v8_lvt w 1 l 1    nf 26 devices 1 dummies 3}
    }
    # --- mim: the kit's cap_mim_m3_1 generator for the mimarray cells: the same unit (w = l =
    # -unit_um) and count, as nx x ny units, top and bottom plates joined (bconnect 1 tconnect 1,
    # the kit's defaults). The kit has no ratio and no dummies: a -ratio cell is drawn as one
    # capacitor of all its units.
    variable mimtable {
        fuku_mimarray_u5_n1              {unit 5  count 1  nx 1 ny 1}
        fuku_mimarray_u10_n4             {unit 10 count 4  nx 2 ny 2}
        fuku_mimarray_u10_n16_r4x12_cc   {unit 10 count 16 nx 4 ny 4}
    }
    # --- guard ring in context: each fuku::ringed cell (the enclosed cell and its ring) against
    # the kit's gencell of the same enclosed devices with its default guard ring (the kit draws a
    # ring only inside its device generators): a device and its ring on both sides. A bare
    # fuku::guardring cell has no kit counterpart. Each row names the enclosed cell, whose row of
    # the table above gives the devices.
    variable ringtable {
        fuku_ringed_psub_fuku_pair_nfet_01v8_lvt_w1_l0p35_nf2_abba_d1   {around fuku_pair_nfet_01v8_lvt_w1_l0p35_nf2_abba_d1}
        fuku_ringed_psub_fuku_mos_nfet_01v8_lvt_w5_l0p35_nf40           {around fuku_mos_nfet_01v8_lvt_w5_l0p35_nf40}
        fuku_ringed_nwell_fuku_pair_pfet_01v8_lvt_w4_l1_nf32_abab_d2    {around fuku_pair_pfet_01v8_lvt_w4_l1_nf32_abab_d2}
    }
    # --- resarray: the kit's res_xhigh_po_<w> generator for the resarray cells: the same width and
    # unit length l (units x w), one segment a unit of A and B (count), nx segments side by side,
    # its own guard ring. The kit has no ratio, no dummies and no taps: they are left out.
    variable restable {
        fuku_resarray_res_xhigh_po_w0p35_u4_r1x1_d1        {w 0.35 units 4  count 2}
        fuku_resarray_res_xhigh_po_w0p69_u8_r1x30_d1       {w 0.69 units 8  count 31}
        fuku_resarray_res_xhigh_po_w1p41_u20_r1x10_d2_t4   {w 1.41 units 20 count 11}
    }
    variable errtext ""
    variable gdsbox [file normalize prims/gdsbox.py]
}

# Magic's gencell catches its own check and draw errors and only prints them on stderr.
# While one gencell runs, ::puts also keeps what goes to stderr, so that it can fail here.
proc kitarea::hold_stderr {} {
    variable errtext ""
    rename ::puts ::kitarea::puts_orig
    proc ::puts {args} {
        set a $args
        set nl "\n"
        if {[lindex $a 0] eq "-nonewline"} {
            set nl ""
            set a [lrange $a 1 end]
        }
        if {[llength $a] == 2 && [lindex $a 0] eq "stderr"} {
            append ::kitarea::errtext [lindex $a 1] $nl
        }
        tailcall ::kitarea::puts_orig {*}$args
    }
}

proc kitarea::release_stderr {} {
    rename ::puts {}
    rename ::kitarea::puts_orig ::puts
}

proc kitarea::fail {msg} {
    puts stderr "kitarea: $msg"
    exit 1
}

# Draws one kit device for catalog cell $cell into cell kit_$cell; returns {w_um h_um how}.
proc kitarea::draw {cell row} {
    foreach key {dev w l nf devices dummies} {
        if {![dict exists $row $key]} {
            error "$cell: no $key in the table"
        }
        set $key [dict get $row $key]
    }
    set kitnf [expr {$devices * $nf + 2 * $dummies}]
    if {$devices == 1 && $dummies == 0} {
        set how "one device nf=$kitnf, kit guard ring"
    } else {
        set how "one device nf=$kitnf = ${devices}x$nf + 2x$dummies dummy fingers,\
                 gates and drains all joined, kit guard ring"
    }

    return [gen $cell $dev [list w $w l $l nf $kitnf m 1] $how]
}

# --- mim: draws the kit's cap_mim_m3_1 for mimarray cell $cell; returns {w_um h_um how}.
proc kitarea::drawmim {cell row} {
    foreach key {unit count nx ny} {
        if {![dict exists $row $key]} {
            error "$cell: no $key in the mim table"
        }
        set $key [dict get $row $key]
    }
    if {$nx * $ny != $count} {
        error "$cell: nx $nx x ny $ny is not $count units"
    }
    set how "one cap_mim_m3_1 array nx=$nx ny=$ny of w=l=$unit um, plates joined"
    return [gen $cell cap_mim_m3_1 [list w $unit l $unit nx $nx ny $ny] $how]
}

# --- guard ring: draws the kit's device of ring cell $cell's enclosed cell, with the kit's
# default guard ring; returns {w_um h_um how}.
proc kitarea::drawring {cell row} {
    variable table
    if {![dict exists $row around]} {
        error "$cell: no around in the guard-ring table"
    }
    set around [dict get $row around]
    if {![dict exists $table $around]} {
        error "$cell: its enclosed cell $around has no row in the table"
    }
    lassign [draw $cell [dict get $table $around]] wum hum how
    return [list $wum $hum "$how; ours: $around and its ring, in the context cell"]
}

# --- resarray: draws the kit's res_xhigh_po for resarray cell $cell; returns {w_um h_um how}.
proc kitarea::drawres {cell row} {
    foreach key {w units count} {
        if {![dict exists $row $key]} {
            error "$cell: no $key in the resarray table"
        }
        set $key [dict get $row $key]
    }
    set l [format %.3f [expr {$units * $w}]]
    set l [string trimright [string trimright $l 0] .]
    set tag [string map {. p} $w]
    set how "$count res_xhigh_po_$tag segments nx=$count of w=$w l=$l um, kit guard ring"
    return [gen $cell res_xhigh_po_$tag [list w $w l $l nx $count] $how]
}

# Draws kit device sky130_fd_pr__$dev with parameters $params into cell kit_$cell, holds the
# kit cell to what was asked, writes its GDS and measures it; returns {w_um h_um how}.
proc kitarea::gen {cell dev params how} {
    cellname create kit_$cell
    load kit_$cell
    box 0 0 0 0
    hold_stderr
    set rc [catch {magic::gencell sky130::sky130_fd_pr__$dev kit {*}$params} err]
    release_stderr
    if {$rc} {
        error "$cell: gencell sky130_fd_pr__$dev: $err"
    }
    set msgs {}
    foreach line [split [string trim $::kitarea::errtext] \n] {
        if {$line ne "" && ![string match "Warning*" $line]} {
            lappend msgs $line
        }
    }
    if {[llength $msgs]} {
        error "$cell: gencell sky130_fd_pr__$dev: [join $msgs {; }]"
    }

    set kitcell [instance list celldef kit]
    if {$kitcell eq ""} {
        error "$cell: gencell sky130_fd_pr__$dev placed no instance"
    }
    # The kit's check may clamp a size (and say so on stderr); hold it to what was asked.
    set got [cellname list property $kitcell parameters]
    foreach {key want} $params {
        if {![dict exists $got $key] || abs([dict get $got $key] - $want) > 1e-6} {
            error "$cell: kit cell $kitcell has $key [expr {[dict exists $got $key] ? [dict get $got $key] : {none}}], asked $want"
        }
    }
    save kit_$cell

    load $kitcell
    save $kitcell
    gds write $kitcell.gds
    if {[catch {exec klayout -zz -r $::kitarea::gdsbox -rd files=$kitcell.gds} out]} {
        error "$cell: gdsbox: $out"
    }
    if {![regexp {^\S+ ([0-9.]+) ([0-9.]+)$} [string trim $out] -> wum hum]} {
        error "$cell: gdsbox printed: $out"
    }
    if {$wum <= 0 || $hum <= 0} {
        error "$cell: kit cell $kitcell is empty"
    }
    return [list $wum $hum "$how, cell $kitcell"]
}

proc kitarea::main {} {
    variable table
    set dir build/kit
    if {[info exists ::env(KITAREA_DIR)]} {
        set dir $::env(KITAREA_DIR)
    }
    variable mimtable
    variable ringtable
    variable restable
    if {[info exists ::env(KITAREA_TABLE)]} {
        # a test's table: its mim, ring and resarray cells only if it sets mimtable, ringtable or restable
        set mimtable {}
        set ringtable {}
        set restable {}
        source $::env(KITAREA_TABLE)
    }
    file mkdir $dir
    cd $dir
    # Nothing stale: a failed run leaves no kitarea.txt, and load never reads an old cell.
    foreach f [glob -nocomplain *.mag kitarea.txt kitarea.txt.tmp] {
        file delete $f
    }

    set lines [list \
        "# written by `make kitarea` (prims/kitarea.tcl), magic [package present Tclmagic], sky130A tech [lindex [tech version] 0]" \
        "# cell kit_area_um2 kit_w_um kit_h_um how_drawn; the kit has no pair generator and no dummy option"]
    set rows {}
    dict for {cell row} $table { lappend rows draw $cell $row }
    dict for {cell row} $mimtable { lappend rows drawmim $cell $row }
    dict for {cell row} $ringtable { lappend rows drawring $cell $row }
    dict for {cell row} $restable { lappend rows drawres $cell $row }
    foreach {drawer cell row} $rows {
        lassign [$drawer $cell $row] wum hum how
        set line [format "%s %.3f %.3f %.3f %s" $cell [expr {$wum * $hum}] $wum $hum $how]
        lappend lines $line
        puts "kitarea: $line"
    }
    set f [open kitarea.txt.tmp w]
    puts $f [join $lines \n]
    close $f
    file rename -force kitarea.txt.tmp kitarea.txt
    puts "kitarea: wrote [file join $dir kitarea.txt], [expr {[llength $rows] / 3}] cells"
}

if {[catch {kitarea::main} err]} {
    kitarea::fail $err
}
exit 0
