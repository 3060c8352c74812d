#!/usr/bin/env tclsh
# Datasheet of a clamp from a sign-off run's report, the sizer's output, the LEF and the plots
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require greenrail
package require json
package require sha256

namespace eval datasheet {
    variable generator doc/make_datasheet.tcl
    variable table_header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}

    # device {stage role}
    variable roles {
        r_detect {detection {R_detect, VDD to `x`}}
        c_detect {detection {C_detect, `x` to VSS}}
        detect_p {detection {level detector, source on VDD, gate on `x`, drives `o1`}}
        detect_n {detection {weak, long load of the detector on `o1`}}
        switch {timer {switch from `d` to VSS, gate on `o1`}}
        r_delay {timer {R_delay, VDD to `d`}}
        c_delay {timer {C_delay, `d` to VDD}}
        trigger_p {timer {Schmitt stage on `d`, pull-up}}
        trigger_series {timer {Schmitt stage on `d`, upper NMOS}}
        trigger_n {timer {Schmitt stage on `d`, lower NMOS}}
        trigger_feedback {timer {Schmitt stage feedback from its output}}
        buffer_p {timer {inverter after the Schmitt stage, pull-up}}
        buffer_n {timer {inverter after the Schmitt stage, pull-down}}
        nand_px {driver {NAND input on `x`, pull-up}}
        nand_nx {driver {NAND input on `x`, pull-down}}
        nand_pd {driver {NAND input on the timer, pull-up}}
        nand_nd {driver {NAND input on the timer, pull-down}}
        inv_p {driver {inverter after the NAND, pull-up}}
        inv_n {driver {inverter after the NAND, pull-down}}
        pullup {driver {last stage, strong pull-up of `gate`}}
        pulldown {driver {last stage, deliberately weak pull-down of `gate`}}
        c_couple {driver {coupling capacitor, VDD to `gate`}}
        discharge {discharge {discharge device, VDD to VSS}}
    }

    # What a weaker supply than the powered bench's does to the release, where
    # a run has shown it
    variable weak_supply {
        clamp_lv {, and behind 100 Ohm it fails the 5 us row at `fs_cold_high_passives`}
    }

    # Ports by their LEF use
    variable connections {
        POWER {the domain's supply, the rail the clamp protects}
        GROUND {the domain's ground}
    }

    # run {title what the plot shows}
    variable plots {
        tlp_sweep {{TLP I-V} {Plateau (the mean of 60 to 90 ns) and peak of the rail for 100 ns TLP pulses with a 10 ns rise, from 20 mA to 1.5 A, unpowered, one pulse a point. The plateau curve is the clamp's I-V as a TLP tester reads it, and the peak curve shows the overshoot before the gate is fully on.}}
        vftlp {{Very fast TLP} {Rail, gate and pin current for the 2 A very fast TLP of 100 ps rise and 10 ns width, unpowered. The edge is faster than any driver stage, so what lifts the gate at first is C_couple.}}
        powered {{Powered pulse} {The 1.33 A, 100 ns TLP on a rail held at 1.2 V through 10 Ohm. The top panel shows the pulse, the middle one the timer holding the clamp on, the gate's slow fall and the rail's recovery, and the bottom one the pin current on a log scale against the 10 uA of the settle row.}}
        ramp {{Power-up ramp} {Pin current, rail and gate on a power-up ramp from 0 to 1.95 V in 1 us, held 1 us. The ramp row holds the peak of this current.}}
    }
}

# Inputs

proc datasheet::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "datasheet: no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc datasheet::utc {path} {
    clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1
}

# The report's spec rows in its order, and what the datasheet says of its run
proc datasheet::read_report {folder} {
    set path [file join $folder report.json]
    if {[catch {greenrail::report::read_report $path} report]} {
        error "datasheet: $report"
    }
    foreach key {name version verdict figures checks inputs} {
        if {![dict exists $report $key]} {
            error "datasheet: the report $path has no $key"
        }
    }
    set rows {}
    dict for {name value} [dict get $report figures] {
        if {[regexp {^spec\.(.+)$} $name -> row]} {
            lappend rows $row
        }
    }
    if {[llength $rows] == 0} {
        error "datasheet: the report $path has no spec figures"
    }
    set not_run [expr {[dict exists $report not_run] ? [dict get $report not_run] : {}}]
    return [dict create path $path written [utc $path] block [dict get $report name] \
        version [dict get $report version] verdict [dict get $report verdict] \
        checks [dict keys [dict get $report checks]] not_run $not_run rows $rows \
        inputs [dict get $report inputs]]
}

# signoff's table, one row a spec row in the report's order
proc datasheet::read_table {path} {
    variable table_header
    set lines [split [string trimright [slurp $path "spec table"] \n] \n]
    if {[string trim [lindex $lines 0]] ne $table_header} {
        error "datasheet: $path does not start with the header $table_header"
    }
    if {![regexp {^\|(---\|){8}$} [string trim [lindex $lines 1]]]} {
        error "datasheet: line 2 of $path is not the table's rule"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^\|(.*)\|$} $line -> inner] || [llength [set cells [split $inner |]]] != 8} {
            error "datasheet: can't read line $number of $path: '$line'"
        }
        lassign [lmap cell $cells {string trim $cell}] about limit worst unit where least greatest status
        if {![regexp {^(at most|at least) (\S+)$} $limit -> sense bound] || ![string is double -strict $bound]} {
            error "datasheet: line $number of $path has no limit: '$limit'"
        }
        if {![regexp {^(met|missed)( \(stretch\))?$} $status -> verdict stretch]} {
            error "datasheet: line $number of $path has no status: '$status'"
        }
        lappend rows [dict create about $about sense [expr {$sense eq "at most" ? "max" : "min"}] \
            limit $bound unit $unit status $status stretch [expr {$stretch ne ""}]]
    }
    if {[llength $rows] == 0} {
        error "datasheet: $path has no rows"
    }
    return $rows
}

# Values by row, each a list of where, value and unit in the file's order
proc datasheet::read_values {path} {
    if {[catch {greenrail::report::read_values $path} lines]} {
        error "datasheet: $lines"
    }
    set values [dict create]
    foreach line $lines {
        lassign $line row where value unit
        dict lappend values $row [list $where $value $unit]
    }
    return $values
}

proc datasheet::read_sizes {path} {
    if {[catch {greenrail::views::read_sizes $path} result]} {
        error "datasheet: can't read the sizes $path: $result"
    }
    lassign $result block sizes
    if {[catch {dict size $sizes}] || [dict size $sizes] == 0} {
        error "datasheet: the sizes in $path are not a dictionary of devices"
    }
    return [dict create path $path written [utc $path] block $block sizes $sizes]
}

# The macro's size and, for each pin, its direction, use and rectangles by layer
proc datasheet::read_lef {path block} {
    set text [slurp $path LEF]
    set macro 0
    set ended 0
    set pin ""
    set layer ""
    set size ""
    set pins [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {!$macro} {
            if {$first eq "MACRO" && [lindex $words 1] eq $block} {
                set macro 1
            }
            continue
        }
        switch -- $first {
            SIZE {
                if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $line -> width height] ||
                        ![string is double -strict $width] || ![string is double -strict $height] ||
                        $width <= 0 || $height <= 0} {
                    error "datasheet: can't read line $number of $path: '[string trim $line]'"
                }
                set size [list $width $height]
            }
            PIN {
                set pin [lindex $words 1]
                set layer ""
                dict set pins $pin [dict create direction "" use "" layers {}]
            }
            OBS {
                set pin ""
            }
            DIRECTION - USE {
                if {$pin ne "" && [regexp {^\s*\S+\s+(\S+)\s*;\s*$} $line -> value]} {
                    dict set pins $pin [string tolower $first] $value
                }
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {![regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;\s*$} $line -> x0 y0 x1 y1] ||
                        ![string is double -strict $x0] || ![string is double -strict $y0] ||
                        ![string is double -strict $x1] || ![string is double -strict $y1]} {
                    error "datasheet: can't read line $number of $path: '[string trim $line]'"
                }
                if {$pin ne ""} {
                    if {$layer eq ""} {
                        error "datasheet: line $number of $path has a rectangle of pin $pin on no layer"
                    }
                    dict with pins $pin {
                        dict lappend layers $layer [list $x0 $y0 $x1 $y1]
                    }
                }
            }
            END {
                if {[lindex $words 1] eq $block} {
                    set ended 1
                    break
                }
                if {$pin ne "" && [lindex $words 1] eq $pin} {
                    set pin ""
                }
            }
        }
    }
    if {!$macro} {
        error "datasheet: $path has no macro $block"
    }
    if {!$ended} {
        error "datasheet: the macro $block in $path has no end"
    }
    if {$size eq ""} {
        error "datasheet: the macro $block in $path has no size"
    }
    foreach name {VDD VSS} {
        if {![dict exists $pins $name]} {
            error "datasheet: the macro $block in $path has no pin $name"
        }
        foreach key {direction use} {
            if {[dict get $pins $name $key] eq ""} {
                error "datasheet: pin $name in $path has no [string toupper $key]"
            }
        }
        if {![llength [metals [dict get $pins $name layers]]]} {
            error "datasheet: pin $name in $path has no metal"
        }
    }
    return [dict create path $path written [utc $path] size $size pins $pins]
}

proc datasheet::metals {layers} {
    lsort [lmap layer [dict keys $layers] {
        if {![regexp {^met[0-9]$} $layer]} {
            continue
        }
        set layer
    }]
}

# The plots' run record, which must come from the same report
proc datasheet::read_runs {folder report_folder plots_folder block} {
    variable plots
    set path [file join $folder runs.json]
    set text [slurp $path "run record"]
    if {[catch {json::json2dict $text} record]} {
        error "datasheet: can't read the run record $path: $record"
    }
    foreach key {command block report netlist netlist_written corner runs} {
        if {![dict exists $record $key]} {
            error "datasheet: the run record $path has no $key"
        }
    }
    if {[file normalize [dict get $record report]] ne [file normalize $report_folder]} {
        error "datasheet: the plots were made from [dict get $record report], not from $report_folder"
    }
    foreach run [dict keys $plots] {
        if {![dict exists $record runs $run]} {
            error "datasheet: the run record $path has no run $run"
        }
        foreach key {deck folder started seconds} {
            if {![dict exists $record runs $run $key]} {
                error "datasheet: run $run of $path has no $key"
            }
        }
        set image [file join $plots_folder ${block}_$run.png]
        if {![file isfile $image]} {
            error "datasheet: no plot at $image"
        }
    }
    return $record
}

# The sizes belong to the run when their netlist is the one the run read
proc datasheet::check_netlist {report netlist block} {
    set names [lmap name [dict keys [dict get $report inputs]] {
        if {[file tail $name] ne "$block.spice"} {
            continue
        }
        set name
    }]
    if {[llength $names] != 1} {
        error "datasheet: the report names no single $block.spice among its inputs"
    }
    slurp $netlist "schematic netlist"
    set expected [dict get $report inputs [lindex $names 0]]
    set actual [sha2::sha256 -hex -filename $netlist]
    if {$actual ne $expected} {
        error "datasheet: $netlist is not the netlist of the run ([lindex $names 0] had SHA-256 $expected), so the sizes are not the run's"
    }
}

# Figures

# The worst value of a row and every place that has it
proc datasheet::worst {sense entries} {
    if {[llength $entries] == 0} {
        error "datasheet: no values to pick from"
    }
    set best ""
    set places {}
    foreach entry $entries {
        lassign $entry where value
        if {$best eq "" || ($sense eq "max" && $value > $best) || ($sense eq "min" && $value < $best)} {
            set best $value
            set places [list $where]
        } elseif {$value == $best} {
            lappend places $where
        }
    }
    return [list $best $places]
}

# Room left under the limit, and that room in percent of the limit where it has one
proc datasheet::margin {sense limit value} {
    set room [expr {$sense eq "max" ? $limit - $value : $value - $limit}]
    set percent [expr {$limit == 0 ? "" : $room / abs($limit) * 100.0}]
    return [list $room $percent]
}

proc datasheet::number {value} {
    if {abs($value) >= 1e4} {
        return [format %.0f $value]
    }
    set text [format %.4g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# A length as the LEF gives it, to the nanometre
proc datasheet::length {value} {
    string trimright [string trimright [format %.3f $value] 0] .
}

proc datasheet::series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc datasheet::with_unit {value unit} {
    expr {$unit eq "" ? [number $value] : "[number $value] $unit"}
}

proc datasheet::places {places total} {
    if {[llength $places] == $total && $total > 1} {
        return "every one of the $total"
    }
    return [join [lmap place $places {string cat ` $place `}] ", "]
}

# Each spec row of the report with its table line, worst value and margin
proc datasheet::spec_rows {report table values} {
    set names [dict get $report rows]
    if {[llength $names] != [llength $table]} {
        error "datasheet: the report has [llength $names] spec rows and the table [llength $table]"
    }
    set rows {}
    foreach name $names line $table {
        if {![dict exists $values $name]} {
            error "datasheet: the values hold no row $name of the report"
        }
        set entries [dict get $values $name]
        set units [lsort -unique [lmap entry $entries {lindex $entry 2}]]
        if {$units ne [list [dict get $line unit]]} {
            error "datasheet: row $name has unit [dict get $line unit] in the table and [join $units {, }] in the values"
        }
        lassign [worst [dict get $line sense] $entries] value places
        lassign [margin [dict get $line sense] [dict get $line limit] $value] room percent
        lappend rows [dict merge $line [dict create name $name value $value places $places \
            count [llength $entries] room $room percent $percent]]
    }
    return $rows
}

proc datasheet::row {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "datasheet: the report has no row $name, which the datasheet quotes"
}

# Document

proc datasheet::spec_table {rows} {
    set lines {
        {| Row | Limit | Worst figure | Where | Margin | Status |}
        {|---|---|---|---|---|---|}
    }
    foreach row $rows {
        set unit [dict get $row unit]
        set limit "[expr {[dict get $row sense] eq "max" ? "at most" : "at least"}] [with_unit [dict get $row limit] $unit]"
        set room [with_unit [dict get $row room] $unit]
        if {[dict get $row percent] ne ""} {
            append room [format " (%.1f %%)" [dict get $row percent]]
        }
        lappend lines "| [dict get $row about] (`[dict get $row name]`) | $limit | [with_unit [dict get $row value] $unit] |\
            [places [dict get $row places] [dict get $row count]] | $room | [dict get $row status] |"
    }
    return $lines
}

proc datasheet::device_table {sizes} {
    variable roles
    set lines {
        {| Device | Stage | Role | Model | W (um) | L (um) | Fingers or segments | Total W (um) |}
        {|---|---|---|---|---|---|---|---|}
    }
    foreach name [dict keys $sizes] {
        if {$name ne "straps" && ![dict exists $roles $name]} {
            error "datasheet: the sizes hold a device $name that the datasheet does not describe"
        }
    }
    dict for {name about} $roles {
        if {![dict exists $sizes $name]} {
            continue
        }
        set device [dict get $sizes $name]
        foreach key {model w l} {
            if {![dict exists $device $key]} {
                error "datasheet: device $name has no $key"
            }
        }
        lassign $about stage role
        set model [string map {sky130_fd_pr__ ""} [dict get $device model]]
        set count ""
        set total ""
        if {[dict exists $device fingers]} {
            set count [dict get $device fingers]
            set total [number [expr {[dict get $device fingers] * [dict get $device w]}]]
        } elseif {[dict exists $device segments]} {
            set count [dict get $device segments]
            append count [expr {$count == 1 ? " segment" : " segments"}]
        }
        lappend lines "| `$name` | $stage | $role | `$model` | [number [dict get $device w]] | [number [dict get $device l]] | $count | $total |"
    }
    return $lines
}

# Edges of the cell that a pin's rectangles on one layer touch
proc datasheet::edges {rectangles width height} {
    set found {}
    foreach rectangle $rectangles {
        lassign $rectangle x0 y0 x1 y1
        foreach {edge touches} [list left [expr {abs($x0) < 1e-6}] right [expr {abs($x1 - $width) < 1e-6}] \
                bottom [expr {abs($y0) < 1e-6}] top [expr {abs($y1 - $height) < 1e-6}]] {
            if {$touches && $edge ni $found} {
                lappend found $edge
            }
        }
    }
    return [lmap edge {left right bottom top} {expr {$edge in $found ? $edge : [continue]}}]
}

proc datasheet::bounds {rectangles} {
    lassign [lindex $rectangles 0] x0 y0 x1 y1
    foreach rectangle $rectangles {
        lassign $rectangle left bottom right top
        set x0 [expr {min($x0, $left)}]
        set y0 [expr {min($y0, $bottom)}]
        set x1 [expr {max($x1, $right)}]
        set y1 [expr {max($y1, $top)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc datasheet::port_table {lef} {
    variable connections
    lassign [dict get $lef size] width height
    set lines {
        {| Port | Direction | Use | Layers | Cell edges it reaches | Connect to |}
        {|---|---|---|---|---|---|}
    }
    dict for {name pin} [dict get $lef pins] {
        set use [dict get $pin use]
        if {![dict exists $connections $use]} {
            error "datasheet: pin $name has a use $use that the datasheet does not describe"
        }
        set reach {}
        foreach layer [metals [dict get $pin layers]] {
            set sides [edges [dict get $pin layers $layer] $width $height]
            if {[llength $sides]} {
                lappend reach "$layer [join $sides {, }]"
            }
        }
        set reach [expr {[llength $reach] ? [join $reach "; "] : "none"}]
        lappend lines "| $name | [dict get $pin direction] | $use | [join [dict keys [dict get $pin layers]] {, }] | $reach |\
            [dict get $connections $use] |"
    }
    return $lines
}

proc datasheet::plot_section {record block} {
    variable plots
    set lines {}
    lappend lines "All plots are at [dict get $record corner], on the extracted netlist that the sign-off run\
        left in `[dict get $record netlist]` (written [dict get $record netlist_written]). Each run is one ngspice run of\
        its deck, written and started by `[dict get $record command]`, and doc/plot_datasheet.py drew the plots from the\
        vectors that the deck wrote with wrdata." ""
    dict for {run about} $plots {
        lassign $about title text
        set entry [dict get $record runs $run]
        lappend lines "### $title" "" "!\[$title\](${block}_$run.png)" "" $text ""
        lappend lines "Made by `[dict get $entry deck]` in `[dict get $entry folder]`, run by `[dict get $record command]`\
            from [dict get $entry started] for [format %.0f [dict get $entry seconds]] s, and plotted by doc/plot_datasheet.py."
        set messages [expr {[dict exists $entry messages] ? [dict get $entry messages] : {}}]
        if {[llength $messages]} {
            set said "In this run ngspice printed [series [lmap message $messages {string cat ` $message `}]]"
            if {[lsearch -glob $messages "Note: Transient op finished*"] >= 0} {
                append said ", so the operating point is the one of its transient fallback"
            }
            lappend lines "$said."
        }
        lappend lines ""
    }
    return $lines
}

proc datasheet::document {paths report table_rows sizes lef domain record} {
    variable generator
    set block [dict get $report block]
    set rows $table_rows
    lassign [dict get $lef size] width height
    set device [dict get $sizes sizes]
    set discharge_width [expr {[dict get $device discharge fingers] * [dict get $device discharge w]}]
    set discharge_model [string map {sky130_fd_pr__ ""} [dict get $device discharge model]]
    set tlp [row $rows tlp_peak]
    set ontime [row $rows gate_on_time]
    set ramp [row $rows ramp_current]
    set leak [row $rows leakage]
    set tlp_a [dict get $domain tlp_a]
    set binding [lmap row $rows {expr {[dict get $row stretch] ? [continue] : $row}}]
    set stretch [lmap row $rows {expr {[dict get $row stretch] ? $row : [continue]}}]
    set checks_run [lmap check [dict get $report checks] {expr {$check in [dict get $report not_run] ? [continue] : $check}}]

    set lines {}
    lappend lines "<!-- Generated by $generator from [dict get $paths report]; rerun it rather than edit this file -->"
    lappend lines "# $block" ""
    lappend lines "$block is an RC-triggered active rail ESD clamp between VDD and VSS for a SKY130 power domain whose\
        supply sits anywhere from [dict get $domain vdd_min] to [dict get $domain vdd_max] V, from\
        [dict get $domain temp_min] to [dict get $domain temp_max] C. In normal operation it is off.\
        On the rail at [dict get $domain vdd_max] V it draws at most [with_unit [dict get $leak value] [dict get $leak unit]]\
        at [dict get $domain temp_max] C, and a power-up ramp of [dict get $domain ramp_us] us to\
        [dict get $domain vdd_max] V passes at most\
        [with_unit [dict get $ramp value] [dict get $ramp unit]] through it. A fast rise of VDD, as in an ESD event, turns on a\
        [number $discharge_width] um `$discharge_model` between the rails, and a timer holds its gate on for at least\
        [with_unit [dict get $ontime value] [dict get $ontime unit]] at the shortest corner." ""
    lappend lines "The figures here come from the sign-off report `[dict get $report path]`, whose file was last written\
        at [dict get $report written]. That modification time is the only date we have for the run, since the report carries\
        none, nor the command that made it. signoff [dict get $report version] ran [series $checks_run] and gave the\
        verdict [dict get $report verdict]."
    if {[llength [dict get $report not_run]]} {
        lappend lines "It did not run [series [dict get $report not_run]], so these figures are no sign-off."
    }
    lappend lines ""

    # placement
    set headroom [expr {[dict get $tlp limit] - [dict get $tlp value]}]
    lappend lines "## Placing the block" ""
    lappend lines "Place $block between the VDD and VSS rails of its domain, next to the domain's supply and ground pads.\
        The clamp holds the voltage at its own pins, and the protected circuit also sees the drop on the buses from the pads.\
        At the [number $tlp_a] A of the TLP row every 0.1 Ohm of bus adds [number [expr {$tlp_a * 0.1}]] V. The worst TLP peak\
        of the run is [with_unit [dict get $tlp value] [dict get $tlp unit]] at [places [dict get $tlp places] [dict get $tlp count]]."
    if {$headroom > 0} {
        lappend lines "It leaves [number $headroom] V of the row's [number [dict get $tlp limit]] V, which is\
            [number [expr {$headroom / $tlp_a}]] Ohm for both buses together."
    } else {
        lappend lines "It leaves none of the row's [number [dict get $tlp limit]] V for the buses."
    }
    lappend lines ""
    lappend lines "The cell is [length $width] um wide and [length $height] um high. Connect VDD and VSS on the upper metals,\
        where the ports below reach the cell's edges. The discharge device sits inside a closed P+ tap ring on VSS, drawn in\
        the cell and checked by `make check-ring`, so the substrate around the device is tied to VSS by the cell itself."
    dict for {name pin} [dict get $lef pins] {
        if {![dict exists $pin layers nwell]} {
            continue
        }
        lassign [bounds [dict get $pin layers nwell]] x0 y0 x1 y1
        set gaps [lsort -real -index 1 [list [list left $x0] [list right [expr {$width - $x1}]] \
            [list bottom $y0] [list top [expr {$height - $y1}]]]]
        lassign [lindex $gaps 0] first_edge first_gap
        lassign [lindex $gaps 1] second_edge second_gap
        lappend lines "The N-well of $name runs from ([length $x0], [length $y0]) to ([length $x1], [length $y1]) um,\
            [length $first_gap] um from the $first_edge edge and [length $second_gap] um from the $second_edge edge,\
            so a neighbour on those sides must keep the kit's N-well spacing to it."
    }
    lappend lines ""

    lappend lines "## Ports" ""
    lappend lines {*}[port_table $lef] ""
    lappend lines "From `[dict get $lef path]` (file modified [dict get $lef written]). The edges are those that a pin's\
        rectangles on a metal layer touch." ""

    lappend lines "## Specification" ""
    lappend lines "Each row's worst figure is the worst of its values in `spec/values.csv` over every configured corner, or\
        over the mismatch samples of a row that has them, and its margin is the room left under the limit. The rows,\
        limits and status are those of `spec/table.md`. Both files are from the sign-off run above, in\
        `[dict get $paths report]/spec`, whose report was modified at [dict get $report written]." ""
    lappend lines "### Binding rows" ""
    lappend lines {*}[spec_table $binding] ""
    set tightest ""
    foreach row $binding {
        if {[dict get $row percent] ne "" && ($tightest eq "" || [dict get $row percent] < [dict get $tightest percent])} {
            set tightest $row
        }
    }
    set missed [lmap row $binding {expr {[string match met* [dict get $row status]] ? [continue] : [dict get $row name]}}]
    if {[llength $missed]} {
        lappend lines "The run misses the binding rows [join [lmap name $missed {string cat ` $name `}] {, }]."
    } else {
        lappend lines "The run meets every binding row."
    }
    if {$tightest ne ""} {
        lappend lines "The tightest is `[dict get $tightest name]`, [with_unit [dict get $tightest value] [dict get $tightest unit]]\
            at [places [dict get $tightest places] [dict get $tightest count]], [format %.1f [dict get $tightest percent]] % from its limit."
    }
    lappend lines ""
    lappend lines "The very fast TLP row is measured with a 2 A current pulse whose edges are straight, 0 to 100 % in 125 ps\
        (100 ps from 10 to 90 %). A smoother edge with the same 10 to 90 % rise, such as a Gaussian one, gives a higher\
        peak and fails the row at `slow_hot_low_passives`." ""
    variable weak_supply
    set weaker [expr {[dict exists $weak_supply $block] ? [dict get $weak_supply $block] : ""}]
    lappend lines "The powered rows are measured with the rail supplied through 10 Ohm and the pulse from a current source.\
        Behind a weaker supply the release takes longer$weaker." ""
    if {[llength $stretch]} {
        lappend lines "### Stretch rows" ""
        lappend lines {*}[spec_table $stretch] ""
    }

    lappend lines "## Devices" ""
    lappend lines {*}[device_table $device] ""
    lappend lines "From `[dict get $sizes path]`, written by bin/clampsizer (file modified [dict get $sizes written]). Its schematic netlist\
        `[dict get $paths netlist]` is the one the sign-off run read, by its SHA-256 in the report's inputs." ""

    lappend lines "## Layout" ""
    lappend lines "| Figure | Value |" "|---|---|"
    lappend lines "| Width | [length $width] um |" "| Height | [length $height] um |" \
        "| Area of the LEF's size | [number [expr {$width * $height}]] um2 |"
    foreach row $rows {
        if {[dict get $row name] eq "area"} {
            lappend lines "| Area of the `area` row ([places [dict get $row places] [dict get $row count]]) |\
                [with_unit [dict get $row value] [dict get $row unit]] |"
        }
    }
    lappend lines "" "From `[dict get $lef path]` (file modified [dict get $lef written]) and the `area` row of the sign-off run above." ""
    if {[dict exists $device straps]} {
        lappend lines "The sizer asks each strap layer on the discharge path to be this wide for the whole pulse current, the\
            wider of the TLP and the very fast TLP, and `make check-straps` measures the drawn straps against it." ""
        lappend lines "| Layer | Width asked (um) |" "|---|---|"
        dict for {layer asked} [dict get $device straps] {
            lappend lines "| $layer | [number $asked] |"
        }
        lappend lines "" "From `[dict get $sizes path]`." ""
    }

    lappend lines "## Waveforms" ""
    lappend lines {*}[plot_section $record $block]
    return [join [lrange $lines 0 end-1] \n]\n
}

proc datasheet::main {arguments} {
    set report_folder build/signoff/clamp_lv
    set options [dict create]
    set rest $arguments
    if {[llength $rest] % 2 == 1} {
        set rest [lassign $rest report_folder]
    }
    foreach {key value} $rest {
        if {$key ni {-sizes -netlist -lef -domain -runs -out}} {
            error "usage: make_datasheet.tcl ?REPORT_FOLDER? ?-sizes PATH? ?-netlist PATH? ?-lef PATH? ?-domain PATH? ?-runs FOLDER? ?-out PATH?"
        }
        dict set options $key $value
    }

    set report [read_report $report_folder]
    set block [dict get $report block]
    set paths [dict merge [dict create -sizes build/$block/sizes.tcl -netlist build/$block/$block.spice \
        -lef lef/$block.lef -domain domains/[string map {clamp_ ""} $block].tcl -runs build/datasheet \
        -out doc/$block.md] $options]
    dict set paths report $report_folder
    dict set paths netlist [dict get $paths -netlist]

    set table [read_table [file join $report_folder spec table.md]]
    set values [read_values [file join $report_folder spec values.csv]]
    set rows [spec_rows $report $table $values]
    set sizes [read_sizes [dict get $paths -sizes]]
    if {[dict get $sizes block] ne $block} {
        error "datasheet: the sizes are of [dict get $sizes block], the report of $block"
    }
    check_netlist $report [dict get $paths -netlist] $block
    set lef [read_lef [dict get $paths -lef] $block]
    if {[catch {greenrail::domain::read [dict get $paths -domain]} domain]} {
        error "datasheet: $domain"
    }
    if {[dict get $domain name] ne $block} {
        error "datasheet: the domain is of [dict get $domain name], the report of $block"
    }
    set out [dict get $paths -out]
    set record [read_runs [dict get $paths -runs] $report_folder [file dirname $out] $block]

    set text [document $paths $report $rows $sizes $lef $domain $record]
    set channel [open $out w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    puts "datasheet: wrote $out from $report_folder ([llength $rows] spec rows, report written [dict get $report written])"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
