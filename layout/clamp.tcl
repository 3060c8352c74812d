# Clamp layout from the sizer's table, for batch Magic with the kit's magicrc
#
#   SIZES=build/clamp_lv/sizes.tcl OUT=build/clamp_lv LEF=lef/clamp_lv.lef \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/clamp.tcl </dev/null
#
# The top cell, its .mag and GDS, and the default LEF take the name of the
# block that sizes.tcl sets.  All coordinates are Magic internal units of 5 nm.

# shared code and stages
set layout_dir [file dirname [file normalize [info script]]]
foreach stage {common discharge logic passives routing} {
    source [file join $layout_dir $stage.tcl]
}

# The whole block for a discharge array of the given rows; returns its bounding box
#
# Left to right: the discharge array under its m3 and m4 straps, the
# resistors under the drop column where c_detect's line comes down to the
# channel, then the logic, NMOS below the channel and PMOS above.  Over the
# logic, c_detect sits on the VSS rail with c_couple above it, and c_delay
# stands in a second column under the VDD rail.  The gap between c_detect
# and c_couple carries the gate strap on m3, which joins the pull-up's drain,
# c_couple's top plate and the discharge gate spine.
proc clamp::main {rows {x0 0}} {
    variable exits
    variable dry
    variable drain_bars
    set exits {}
    set drain_bars [dict create]
    set rail [u [strap rail]]
    set ring [u 0.41]

    # logic devices and their nets
    # ring bottoms sit on the top edge of the VSS rail, ring tops under the VDD rail
    set ring_y0 [expr {$rail - $ring - [u 0.1]}]
    # VDD, hold and stack share the lowest track.  trigger_feedback leads the
    # NMOS row with the other trigger devices next to it, so VDD's track ends
    # at its drain, hold's starts at its source, and stack's lies further right.
    set nmos {
        trigger_feedback {VDD run hold}
        trigger_series   {run d hold}
        trigger_n        {hold d VSS}
        pulldown         {gate b VSS}
        inv_n            {b a VSS}
        nand_nd          {stack done VSS}
        nand_nx          {a x stack}
        buffer_n         {done run VSS}
        switch           {d o1 VSS}
        detect_n         {o1 x VSS}
    }
    set pmos {
        pullup    {gate b VDD}
        inv_p     {b a VDD}
        nand_pd   {a done VDD}
        nand_px   {a x VDD}
        buffer_p  {done run VDD}
        trigger_p {run d VDD}
        detect_p  {o1 x VDD}
    }
    set gap [u 0.8]
    set heights {}
    foreach {key nets} $nmos {
        lappend heights [lindex [mos_extent $key 1] 1]
    }
    set ny [expr {$ring_y0 + $ring + $gap}]
    set ny1 [expr {$ny + [tcl::mathfunc::max {*}$heights] + $gap + $ring}]
    # run lies three tracks from d. d climbs slowly through the whole timer, and
    # beside it the 3.5 fF of run's track lifted run above a powered rail sagged
    # to 0.79 V at -40 C, where the Schmitt stage runs below threshold, so the
    # stage flipped late and the release at fs_cold_high_passives took 0.4 us more.
    set tracks {{VDD hold stack} gate run b a o1 done d x}
    set pitch [u 0.8]
    set channel [expr {[u 1.6] + ([llength $tracks] - 1) * $pitch}]
    set ys [track_heights $tracks [expr {$ny1 + [u 0.8]}] $pitch]

    # the gate strap's floor: clear of the drop pads on the top track and of c_detect
    lassign [mim_cell c_detect] - detect_plate0 detect_capm0
    set detect_h [lindex [box_size $detect_capm0] 1]
    set detect_rise [expr {[lindex $detect_plate0 3] - [lindex $detect_capm0 1]}]
    set strap_y0 [expr {max([dict get $ys x] + [u 0.28] + [u 0.4], [u 0.8] + $detect_rise + [u 1.2], [u 0.8] + $detect_h + [u 1.34])}]
    set strap_min [u 2.0]

    # discharge array on the left
    set array [discharge $x0 $ring_y0 $rows [expr {$strap_y0 + $strap_min}]]
    lassign [dict get $array ring] ax0 ay0 ax1 ay1
    set lane_x [expr {$ax1 + [u 1.0]}]

    # resistors right of the array, under the drop column and the channel's
    # tracks; a short one goes above the channel so that no head meets a track
    set res_top 0
    set resistors [dict create]
    set rx [expr {$lane_x + [u 0.35]}]
    set exit_xs {}
    foreach key {r_detect r_delay} {
        lassign [resistor_extent $key] res_w res_h
        set res_y [expr {$rail + [u 0.5]}]
        set top [expr {$res_y + $res_h}]
        if {$top > $ny1 - [u 0.3] && $top - [u 2.2] < $ny1 + $channel + [u 0.3]} {
            set res_y [expr {max($res_y, $ny1 + $channel + [u 0.3])}]
        }
        dict set resistors $key [resistor $key $key $rx $res_y]
        foreach head {start finish} {
            lappend exit_xs [lindex [head_centre [dict get $resistors $key $head]] 0]
        }
        set res_top [expr {max($res_top, $res_y + $res_h)}]
        set rx [expr {$rx + $res_w + [u 1.5]}]
    }
    set rright [expr {$rx - [u 1.5]}]

    # the drop column for c_detect's top plate, clear of the resistor exits
    set px [expr {$lane_x + [u 0.9]}]
    while {1} {
        set free 1
        foreach ex $exit_xs {
            if {abs($px - $ex) < [u 0.55]} { set free 0 }
        }
        if {$free} break
        incr px [u 0.05]
    }
    set x_drop $px
    set lx0 [expr {max($rright + [u 1.0], $x_drop + [u 0.5])}]
    set start [expr {$lx0 + $ring + [u 0.6]}]
    set nrow [row_of $nmos 1 $start $ny [expr {$rail / 2}] $ys]
    lassign $nrow nright nlow nhigh
    if {$nhigh > $ny1 - $gap - $ring} { fail "the NMOS row is taller than its ring" }

    set pheight 0
    foreach {key nets} $pmos {
        set pheight [expr {max($pheight, [lindex [mos_extent $key -1] 1])}]
    }

    # capacitors: c_detect and c_couple in the first column, c_delay in the second
    lassign [mim_cell c_couple] - couple_plate0 couple_capm0
    lassign [mim_cell c_delay] - delay_plate0 delay_capm0
    set couple_h [lindex [box_size $couple_capm0] 1]
    set delay_h [lindex [box_size $delay_capm0] 1]
    set couple_drop [expr {[lindex $couple_capm0 1] - [lindex $couple_plate0 1]}]
    set delay_drop [expr {[lindex $delay_capm0 1] - [lindex $delay_plate0 1]}]
    set column1 [expr {$strap_y0 + $strap_min + max([u 1.2] + $couple_drop, [u 1.34]) + $couple_h + [u 0.8]}]
    set column2 [expr {[dict get $ys x] + [u 0.68] + $delay_drop + $delay_h + [u 0.8]}]

    set height [expr {max($ay1 + $rail, $res_top + [u 0.5] + $rail, \
        $ny1 + $channel + $pheight + 2 * ($gap + $ring) + $rail, $column1, $column2)}]
    set py1 [expr {$height - $rail + $ring + [u 0.1]}]
    set prow [row_of $pmos -1 $start [expr {$py1 - $ring - $gap}] [expr {$height - $rail / 2}] $ys]
    lassign $prow pright plow phigh
    set py0 [expr {$plow - $gap - $ring}]
    if {$py0 < $ny1 + $channel} { fail "the PMOS row meets the channel" }
    set lx1 [expr {max($nright, $pright) + $gap + $ring}]
    set nlines [tap_ring $lx0 $ring_y0 $lx1 $ny1 p]
    set plines [tap_ring $lx0 $py0 $lx1 $py1 n]

    set right [expr {$lx1 + [u 0.3]}]
    foreach {res net} [list [dict get $resistors r_delay] d [dict get $resistors r_detect] x] {
        lassign [head_centre [dict get $res start]] sx sy
        via_at via1 $sx $sy
        rect m2 [expr {$sx - [u 0.2]}] $sy [expr {$sx + [u 0.2]}] [expr {$height - $rail / 2}]
        lassign [head_centre [dict get $res finish]] fx fy
        via_at via1 $fx $fy
        exit_to_track $net [expr {$fx - [u 0.1]}] [expr {$fx + [u 0.1]}] $fy
    }

    # trigger_feedback's drain is VDD on the NMOS side of the channel, so a
    # VDD track takes it to r_delay's start head, whose line runs to the rail
    lassign [head_centre [dict get $resistors r_delay start]] sx sy
    exit_to_track VDD [expr {$sx - [u 0.2]}] [expr {$sx + [u 0.2]}] $sy

    set cx0 [expr {$x_drop + [u 1.7]}]
    lassign [mim c_detect $cx0 [u 0.8]] detect_plate detect_capm
    lassign [mim c_couple $cx0 [expr {$height - [u 0.8] - $couple_h}]] couple_plate couple_capm
    set column1_x1 [expr {max([lindex $detect_plate 2], [lindex $couple_plate 2])}]
    lassign [mim c_delay [expr {$column1_x1 + [u 1.4]}] [expr {$height - [u 0.8] - $delay_h}]] delay_plate delay_capm
    foreach {plate y0 y1 v0 v1} [list \
            $detect_plate [u 0.2] [lindex $detect_plate 1] [u 0.3] [u 0.58] \
            $couple_plate [lindex $couple_plate 3] [expr {$height - [u 0.2]}] [expr {$height - [u 0.58]}] [expr {$height - [u 0.3]}] \
            $delay_plate [lindex $delay_plate 3] [expr {$height - [u 0.2]}] [expr {$height - [u 0.58]}] [expr {$height - [u 0.3]}]] {
        lassign $plate px0 - px1 -
        rect m3 $px0 $y0 $px1 $y1
        via2 [expr {$px0 + [u 0.2]}] $v0 [expr {$px1 - [u 0.2]}] $v1
    }
    foreach plate [list $detect_plate $couple_plate $delay_plate] {
        set right [expr {max($right, [lindex $plate 2] + [u 0.3])}]
    }

    # c_detect's line turns right below the x track into its top plate
    set x_track [dict get $ys x]
    set detect_y [expr {min($x_track, [lindex $detect_capm 3] - [u 0.5])}]
    if {$detect_y < [lindex $detect_capm 1] + [u 0.5]} {
        fail "the capacitor line misses c_detect"
    }
    set line [u 0.2]
    rect m4 [expr {$x_drop - $line}] [expr {min($x_track, $detect_y) - $line}] [expr {$x_drop + $line}] [expr {max($x_track, $detect_y) + $line}]
    rect m4 [expr {$x_drop - $line}] [expr {$detect_y - $line}] [expr {[lindex $detect_capm 0] + [u 1.0]}] [expr {$detect_y + $line}]
    drop x $x_drop $x_track

    # c_delay's top plate comes straight down to the d track at the first free place
    set d_track [dict get $ys d]
    set px [expr {[lindex $delay_capm 0] + [u 1.0]}]
    for {set tries 0} {1} {incr tries} {
        if {$tries > 400} { fail "no free place under c_delay for its line to the d track" }
        set probe [list [list d [expr {$px - [u 0.2]}] [expr {$px + [u 0.2]}] {} m2]]
        if {[exits_clash $probe $exits $ys] eq ""} break
        incr px [u 0.05]
    }
    if {$px > [lindex $delay_capm 2] - [u 1.0]} { fail "no free place under c_delay for its line to the d track" }
    rect m4 [expr {$px - $line}] [expr {$d_track - $line}] [expr {$px + $line}] [expr {[lindex $delay_capm 1] + [u 1.0]}]
    drop d $px $d_track

    # rails
    set left $x0
    rect m2 $left 0 $right $rail
    rect m2 $left [expr {$height - $rail}] $right $height
    set h [u 0.13]
    set bottom_line [lindex $nlines 0]
    via1 [expr {$ax0 + [u 0.8]}] [expr {$bottom_line - $h}] [expr {$ax1 - [u 0.8]}] [expr {$bottom_line + $h}]
    via1 [expr {$lx0 + [u 0.8]}] [expr {$bottom_line - $h}] [expr {$lx1 - [u 0.8]}] [expr {$bottom_line + $h}]
    set top_line [lindex $plines 1]
    via1 [expr {$lx0 + [u 0.8]}] [expr {$top_line - $h}] [expr {$lx1 - [u 0.8]}] [expr {$top_line + $h}]
    set buses [discharge_straps $array 0 $height]

    # gate strap on m3 from the discharge gate spine to the pull-up's drain
    # and c_couple's top plate, in the gap between c_detect and c_couple
    if {![dict exists $drain_bars pullup]} { fail "the pull-up's drain was not drawn" }
    lassign [dict get $drain_bars pullup] dx0 dy0 dx1 dy1
    set strap_y1 [expr {min([lindex $couple_plate 1] - [u 1.2], [lindex $couple_capm 1] - [u 1.34], $dy0)}]
    if {$strap_y1 - $strap_y0 < $strap_min} { fail "the gate strap between c_detect and c_couple is under 2 um" }
    lassign [dict get $array spine] sx0 sy0 sx1 sy1
    set strap_x1 [expr {min([lindex $delay_plate 0] - [u 1.2], [lindex $delay_capm 0] - [u 1.34])}]
    set inset [u 0.15]
    rect m3 $sx0 $strap_y0 $strap_x1 $strap_y1
    rect m2 $dx0 $strap_y0 $dx1 $strap_y1
    # the pad rises to the drain in teeth of 1 um, since m2 wider than 3 um
    # would need 0.28 um from the source bar of a narrow pull-up (met2.3b)
    set teeth [expr {max(1, int(($dx1 - $dx0 + [u 0.6]) / [u 1.6]))}]
    set tooth_step [expr {$teeth > 1 ? ($dx1 - $dx0 - [u 1.0]) / ($teeth - 1) : 0}]
    for {set i 0} {$i < $teeth} {incr i} {
        set tx [expr {$dx0 + $i * $tooth_step}]
        rect m2 $tx $strap_y1 [expr {min($dx1, $tx + [u 1.0])}] $dy1
    }
    set vx1 [expr {min($dx1, $strap_x1)}]
    if {$vx1 - $dx0 < [u 1.0]} { fail "the pull-up's drain misses the gate strap" }
    via_array via2 [expr {$dx0 + $inset}] [expr {$strap_y0 + $inset}] [expr {$vx1 - $inset}] [expr {$strap_y1 - $inset}] [u 2.0]

    # c_couple's top plate comes down on m4 over its own bottom edge, left
    # of the m4 column of its bottom plate
    set stub_x0 [expr {[lindex $couple_capm 0] + [u 0.5]}]
    set stub_x1 [expr {min([lindex $couple_capm 2] - [u 1.0], $stub_x0 + [u 6.0])}]
    rect m4 $stub_x0 [expr {$strap_y0 + [u 0.1]}] $stub_x1 [expr {[lindex $couple_capm 1] + [u 1.0]}]
    via_array via3 [expr {$stub_x0 + $inset}] [expr {$strap_y0 + $inset}] [expr {$stub_x1 - $inset}] [expr {$strap_y1 - $inset}] [u 2.0]

    # The spine carries m2 and m3 over its whole length, and its m3 runs on
    # over the guard ring.  The strap meets the spine's m2 through this one
    # via group and nowhere else, so deleting the group opens the gate net
    # (the open_gate_via fault).
    rect m2 $sx0 $sy0 $sx1 $sy1
    via_array via1 [expr {$sx0 + [u 0.1]}] [expr {$sy0 + [u 0.1]}] [expr {$sx1 - [u 0.1]}] [expr {$sy1 - [u 0.1]}] [u 1.5]
    rect m3 $sx0 [expr {min($sy0, $strap_y0)}] [expr {$ax1 + [u 0.5]}] [expr {max($sy1, $strap_y1)}]
    via_array via2 [expr {$sx0 + [u 0.1]}] [expr {$sy0 + [u 0.1]}] [expr {$sx1 - [u 0.1]}] [expr {$sy1 - [u 0.1]}] [u 1.5]

    draw_tracks $ys
    check_exits $ys

    # ports
    if {!$dry} {
        foreach {net index use} {VDD 1 power VSS 2 ground} {
            box values {*}[dict get $buses $net]
            label $net c metal4
            port make $index
            port use $use
            port class inout
        }
    }
    return [list $left 0 $right $height]
}

proc clamp::area_text {} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    set w [expr {($x1 - $x0) * 0.005}]
    set h [expr {($y1 - $y0) * 0.005}]
    return [format "%.2f x %.2f um = %.0f um2" $w $h [expr {$w * $h}]]
}

# The odd row count whose whole block is smallest, found by dry runs; of
# equal areas the squarer block wins
proc clamp::choose_rows {} {
    variable dry
    set fingers [lindex [mos_cell discharge] 3]
    set best ""
    set reasons [dict create]
    set dry 1
    for {set rows 1} {$rows <= min($fingers, 21)} {incr rows 2} {
        if {[catch {main $rows} bbox]} {
            dict lappend reasons $bbox $rows
            continue
        }
        lassign $bbox x0 y0 x1 y1
        set area [expr {double($x1 - $x0) * ($y1 - $y0)}]
        set skew [expr {abs(log(double($x1 - $x0) / ($y1 - $y0)))}]
        if {$best eq "" || $area < [lindex $best 1] - 1 || (abs($area - [lindex $best 1]) <= 1 && $skew < [lindex $best 2])} {
            set best [list $rows $area $skew [expr {-min(0, $x0)}]]
        }
    }
    set dry 0
    if {$best eq ""} {
        set text {}
        dict for {reason counts} $reasons {
            lappend text "[regsub {^clamp.tcl: } $reason {}] (rows [join $counts {, }])"
        }
        fail "no row count of the discharge array fits: [join $text {; }]"
    }
    return [list [lindex $best 0] [lindex $best 3]]
}

# run
set clamp_status 0
if {[catch {
    set start_ms [tcl::clock::milliseconds]
    foreach name {SIZES OUT} {
        if {![info exists ::env($name)]} { clamp::fail "environment variable $name is not set" }
    }
    set sizes_file [file normalize $::env(SIZES)]
    set out_dir [file normalize $::env(OUT)]
    if {![file readable $sizes_file]} { clamp::fail "cannot read $sizes_file" }
    namespace eval :: [list source $sizes_file]
    if {![info exists ::sizes]} { clamp::fail "$sizes_file sets no 'sizes' dict" }
    if {![info exists ::block]} { clamp::fail "$sizes_file sets no 'block' name" }
    set clamp::sizes $::sizes
    set clamp::block $::block
    set lef_file [file normalize [expr {[info exists ::env(LEF)] ? $::env(LEF) : "lef/$clamp::block.lef"}]]
    file mkdir $out_dir
    file mkdir [file dirname $lef_file]
    cd $out_dir
    # generated device cells of an earlier run would linger under new names
    foreach old [glob -nocomplain sky130_fd_pr__*.mag $clamp::block.mag] {
        file delete $old
    }

    drc off
    snap internal
    units internal
    cellname create $clamp::block
    load $clamp::block
    lassign [clamp::choose_rows] rows shift
    clamp::main $rows $shift
    select top cell
    save $clamp::block
    writeall force
    gds write $clamp::block.gds
    lef write $lef_file
    # Magic writes no header of its own; name the generator on the first line
    set handle [open $lef_file r]
    set text [read $handle]
    close $handle
    set handle [open $lef_file w]
    puts -nonewline $handle "# Generated by layout/clamp.tcl (Magic lef write); rebuild, do not edit\n$text"
    close $handle
    puts "clamp.tcl: $rows rows of discharge fingers, block [clamp::area_text]"
    puts "clamp.tcl: wrote [file join $out_dir $clamp::block.mag], $clamp::block.gds and $lef_file in [expr {([tcl::clock::milliseconds] - $start_ms) / 1000.0}] s"
} message]} {
    puts stderr $message
    puts stderr $::errorInfo
    set clamp_status 1
}
if {$clamp_status} { exit 1 }
quit -noprompt
