#!/usr/bin/env tclsh
# compare.tcl ?-every? ?-benches FILE? ?-decks FOLDER? OSDI PARAMETERS VALUES OUT: the behavioural model on the benches against the extracted figures
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require greenrail

namespace eval compare {
    variable root $::root
    variable decks [file join $::root benches]

    # Rows the model follows: figure, bench, the sense of the worst and the
    # tolerance, in % of the extracted figure or, for a count, in counts
    variable followed {
        tlp_peak           {figure tlp.peak_v bench tlp worst greatest tolerance 10 unit %}
        tlp_plateau        {figure tlp.plateau_v bench tlp worst greatest tolerance 10 unit % logged tlp_peak}
        gate_on_time       {figure ontime.gate_on_us bench ontime worst least tolerance 25 unit %}
        powered_retriggers {figure powered.retriggers bench powered worst greatest tolerance 0 unit counts}
        ramp_current       {figure ramp.peak_ma bench ramp worst greatest tolerance 50 unit %}
        leakage            {figure leak.idd_ua bench leak worst greatest tolerance 50 unit %}
    }

    # Rows the model runs but cannot follow, with the reason
    variable not_followed {
        hbm_peak     {figure hbm.peak_v bench hbm worst greatest
            reason "the extracted peak falls within the first nanosecond, while the rail's own capacitance charges before the trigger turns the clamp on, and the model has neither that capacitance nor the chain's delay"}
        vftlp_peak   {figure vftlp.peak_v bench vftlp worst greatest
            reason "the peak is set within 100 ps by charge sharing on the gate and the rise of the driver chain, which the model reduces to one lag"}
        powered_peak {figure powered.peak_v bench powered worst greatest
            reason "the peak is set by the delay of the driver chain after the NAND's input trips on a powered rail, which the model's lag from the sizer's stage currents understates"}
        powered_settle {figure powered.settle_us bench powered worst greatest
            reason "the release starts from the charge that the powered peak leaves on C_delay, and the model does not follow that peak"}
    }

    # Rows of the values that the comparison leaves out, with the reason
    variable left_out {
        tlp_peak_mismatch           "mismatch samples, and the model has no mismatch"
        ramp_current_mismatch       "mismatch samples, and the model has no mismatch"
        ramp_current_mismatch_worst "mismatch samples, and the model has no mismatch"
        trip_step_mismatch          "mismatch samples, and the model has no mismatch"
        powered_settle_mismatch     "mismatch samples, and the model has no mismatch"
        leakage_stretch             "the leakage row's figure against a tighter limit"
        area                        "a layout figure"
    }

    # Figure lines of a bench, and log lines that mean the run failed
    variable figure_line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)}
    variable failure_lines {
        {(?i)\merrors?\M} {(?i)\mfailed\M} {(?i)not measured} {(?i)out of bounds} {(?i)aborted}
        {(?i)too small} {(?i)singular} {(?i)can't} {(?i)cannot} {(?i)not found} {(?i)unknown}
    }

    # One ngspice run may take this long before it counts as hung (s)
    variable run_limit 60

    # The domain's figures that the decks read, written by
    # benches/write_parameters.tcl, by default beside the model's parameters
    variable bench_file bench_parameters.spice
}

proc compare::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "compare: no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Extracted figures as rows of row, where, corner, point (a dict of temp and
# vdd, or empty), sample (or empty) and value
proc compare::read_values {path} {
    if {[catch {greenrail::report::read_values $path} lines]} {
        error "compare: $lines"
    }
    set rows {}
    foreach line $lines {
        lassign $line row where value
        set corner [lindex [split $where] 0]
        set rest [string trim [string range $where [string length $corner] end]]
        set point {}
        set sample {}

        # a mismatch sample, a point of temp and vdd, or a figure that is
        # not at a corner at all, such as the layout's area
        if {![regexp {^sample ([0-9]+)$} $rest -> sample] && $rest ne ""} {
            foreach word [split $rest] {
                if {![regexp {^(temp|vdd)=([-+]?[0-9.]+)$} $word -> key setting]} {
                    set point {}
                    set corner ""
                    break
                }
                dict set point $key $setting
            }
        }
        lappend rows [dict create row $row where $where corner $corner point $point sample $sample value $value]
    }
    if {[llength $rows] == 0} {
        error "compare: $path holds no figures"
    }
    return $rows
}

# A followed row marked logged, which the values may not yet hold, takes its
# figures from the bench's run logs beside the values, at the corners of the
# row it names
proc compare::add_logged {values values_path} {
    variable followed
    set rows [lsort -unique [lmap entry $values {dict get $entry row}]]
    dict for {row facts} $followed {
        if {![dict exists $facts logged] || $row in $rows} {
            continue
        }
        lassign [split [dict get $facts figure] .] bench name
        set corners {}
        foreach entry $values {
            if {[dict get $entry row] eq [dict get $facts logged] && [dict get $entry sample] eq ""
                    && [dict get $entry point] eq "" && [dict get $entry corner] ni $corners} {
                lappend corners [dict get $entry corner]
            }
        }
        if {[llength $corners] == 0} {
            error "compare: the values hold no corner of the row [dict get $facts logged], so $row has no run logs to read"
        }
        foreach corner $corners {
            set log [file join [file dirname $values_path] $bench $corner run.log]
            set figures [read_log [read_text $log "run log of $bench at $corner"] $bench]
            if {![dict exists $figures [dict get $facts figure]]} {
                error "compare: the run log $log holds no [dict get $facts figure]"
            }
            lappend values [dict create row $row where $corner corner $corner point {} sample {} \
                value [dict get $figures [dict get $facts figure]] source $log]
        }
    }
    return $values
}

# Every row of the values must be one the comparison knows
proc compare::check_rows {values} {
    variable followed
    variable not_followed
    variable left_out
    set known [concat [dict keys $followed] [dict keys $not_followed] [dict keys $left_out]]
    set seen {}
    foreach entry $values {
        set row [dict get $entry row]
        if {$row ni $known} {
            error "compare: the values hold the row $row, which the comparison neither follows nor leaves out"
        }
        if {$row ni $seen} {
            lappend seen $row
        }
    }
    foreach row [concat [dict keys $followed] [dict keys $not_followed]] {
        if {$row ni $seen} {
            error "compare: the values hold no row $row"
        }
    }
}

# The worst corner entry of a row, greatest or least, the first on a tie;
# mismatch samples are not corners
proc compare::worst {values row sense} {
    set entries {}
    foreach entry $values {
        if {[dict get $entry row] eq $row && [dict get $entry sample] eq "" && [dict get $entry corner] ne ""} {
            lappend entries $entry
        }
    }
    if {[llength $entries] == 0} {
        error "compare: the row $row has no figure at a corner"
    }
    if {$sense ni {greatest least}} {
        error "compare: worst '$sense' is neither greatest nor least"
    }
    return [greenrail::pick::$sense $entries value]
}

# The row's entry at tt and its worst, once each, or with every set its
# entry at every corner
proc compare::entries {values row sense {every 0}} {
    if {$every} {
        return [lmap entry $values {
            expr {[dict get $entry row] eq $row && [dict get $entry sample] eq "" && [dict get $entry corner] ne ""
                ? $entry : [continue]}
        }]
    }
    set picked {}
    foreach entry $values {
        if {[dict get $entry row] eq $row && [dict get $entry corner] eq "tt" && [dict get $entry sample] eq ""} {
            lappend picked $entry
            break
        }
    }
    if {[llength $picked] == 0} {
        error "compare: the row $row has no figure at tt"
    }
    set worst [worst $values $row $sense]
    if {[dict get $worst where] ne [dict get [lindex $picked 0] where]} {
        lappend picked $worst
    }
    return $picked
}

# Deviation of the model from the extracted figure: % of the extracted
# figure, or the difference for a count
proc compare::deviation {model extracted unit} {
    foreach value [list $model $extracted] {
        if {![string is double -strict $value]} {
            error "compare: '$value' is not a number"
        }
    }
    if {$unit eq "counts"} {
        return [expr {double($model - $extracted)}]
    }
    if {$unit ne "%"} {
        error "compare: tolerance unit '$unit' is neither % nor counts"
    }
    if {$extracted == 0} {
        error "compare: an extracted figure of zero gives no deviation in %"
    }
    return [expr {($model - $extracted) / abs($extracted) * 100.0}]
}

proc compare::verdict {deviation tolerance} {
    if {abs($deviation) <= $tolerance} {
        return within
    }
    return miss
}

# The corner sections of the parameter library
proc compare::library_corners {path} {
    set corners {}
    foreach line [split [read_text $path parameters] \n] {
        if {[regexp {^\.lib\s+(\S+)\s*$} $line -> corner]} {
            lappend corners $corner
        }
    }
    if {[llength $corners] == 0} {
        error "compare: the parameters $path hold no corner section"
    }
    return $corners
}

proc compare::check_osdi {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "compare: no compiled model at $path"
    }
}

# Supply and temperature of a run: the corner's, or the row's own point
proc compare::conditions {corner point} {
    set facts [greenrail::tables::corner $corner]
    set vdd [dict get $facts vdd]
    set temp [dict get $facts temp]
    if {[dict exists $point vdd]} {
        set vdd [dict get $point vdd]
    }
    if {[dict exists $point temp]} {
        set temp [dict get $point temp]
    }
    return [list $vdd $temp]
}

proc compare::bench_parameters {parameters} {
    variable bench_file
    return [file join [file dirname $parameters] $bench_file]
}

proc compare::deck {osdi parameters bench corner vdd temp bench_parameters} {
    variable decks
    return [join [list "* model: $bench at $corner, vdd $vdd V, $temp C" \
        ".control" "pre_osdi $osdi" ".endc" \
        ".param vdd=$vdd" ".temp $temp" ".include $bench_parameters" ".lib $parameters $corner" \
        ".include [file join $decks $bench.sp]" ".end" ""] \n]
}

# Figures a run printed, or the failures that its log shows
proc compare::read_log {text bench} {
    variable figure_line
    variable failure_lines
    set figures [dict create]
    set failures {}
    foreach line [split $text \n] {
        foreach pattern $failure_lines {
            if {[regexp $pattern $line] && [string trim $line] ni $failures} {
                lappend failures [string trim $line]
                break
            }
        }
        if {[regexp $figure_line $line -> name value]} {
            dict set figures $bench.$name $value
        }
    }
    if {[llength $failures]} {
        error "compare: the $bench run failed: [join $failures {; }]"
    }
    return $figures
}

proc compare::run {osdi parameters bench corner point folder {bench_parameters ""}} {
    variable run_limit
    if {$bench_parameters eq ""} {
        set bench_parameters [bench_parameters $parameters]
    }
    read_text $bench_parameters "bench parameters"
    lassign [conditions $corner $point] vdd temp
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [deck $osdi $parameters $bench $corner $vdd $temp $bench_parameters]
    close $channel
    set log [file join $folder run.log]
    set start [clock milliseconds]
    set failed [catch {
        exec env OMP_NUM_THREADS=1 timeout $run_limit ngspice -b -n [file join $folder deck.sp] >& $log
    } message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set text [expr {[file exists $log] ? [read_text $log log] : ""}]
    if {$failed} {
        if {[catch {read_log $text $bench} reason]} {
            error "compare: ngspice stopped on the $bench run at $corner: [regsub {^compare: the \S+ run failed: } $reason {}]"
        }
        error "compare: ngspice stopped on the $bench run at $corner: [string trim $message]"
    }
    return [list [read_log $text $bench] $seconds]
}

proc compare::folder_name {entry} {
    set name [dict get $entry corner]
    dict for {key value} [dict get $entry point] {
        append name _$key$value
    }
    return $name
}

proc compare::format_line {line} {
    dict with line {
        set shown [expr {$unit eq "counts" ? [format "%+.0f" $deviation] : [format "%+.1f %%" $deviation]}]
        set allowed [expr {$verdict eq "not followed" ? "-" : $unit eq "counts" ? $tolerance : "$tolerance %"}]
        return [format "%-20s %-40s %10.4g %10.4g %10s %9s  %s" $figure $where $model $extracted $shown $allowed $verdict]
    }
}

# Every row the comparison runs, followed or not, with its facts
proc compare::all_rows {} {
    variable followed
    variable not_followed
    set rows $followed
    dict for {row facts} $not_followed {
        dict set rows $row [dict merge {tolerance 0 unit %} $facts]
    }
    return $rows
}

# The runs, as bench and folder name against corner and point
proc compare::plan {values corners {every 0}} {
    set runs [dict create]
    dict for {row facts} [all_rows] {
        foreach entry [entries $values $row [dict get $facts worst] $every] {
            set corner [dict get $entry corner]
            if {$corner ni $corners} {
                error "compare: the parameters hold no corner $corner for the row $row"
            }
            dict set runs [list [dict get $facts bench] [folder_name $entry]] [list $corner [dict get $entry point]]
        }
    }
    return $runs
}

# Why a figure at a row's own point is not followed: the model's set is made
# at its corner's supply and temperature, and only its leakage carries a slope
# away from them, the mean of the tables' processes
proc compare::away {entry} {
    set point [dict get $entry point]
    if {$point eq ""} {
        return ""
    }
    lassign [conditions [dict get $entry corner] {}] vdd temp
    if {[dict exists $point vdd] && abs([dict get $point vdd] - $vdd) > 1e-6
            || [dict exists $point temp] && abs([dict get $point temp] - $temp) > 1e-6} {
        return "a supply or temperature away from its corner's set, which the model reaches only through the tables' mean temperature slope of the leakage"
    }
    return ""
}

# Lines of figure, where, model, extracted, deviation and verdict from the
# figures of the runs
proc compare::judge {values results {every 0}} {
    variable not_followed
    set lines {}
    dict for {row facts} [all_rows] {
        foreach entry [entries $values $row [dict get $facts worst] $every] {
            set key [list [dict get $facts bench] [folder_name $entry]]
            set figure [dict get $facts figure]
            if {![dict exists $results $key $figure]} {
                error "compare: the [dict get $facts bench] run at [dict get $entry where] printed no $figure"
            }
            set model [dict get $results $key $figure]
            set deviation [deviation $model [dict get $entry value] [dict get $facts unit]]
            set reason [away $entry]
            if {[dict exists $not_followed $row]} {
                set reason [dict get $not_followed $row reason]
            }
            set verdict [expr {$reason ne "" ? "not followed" : [verdict $deviation [dict get $facts tolerance]]}]
            lappend lines [dict create row $row figure $figure where [dict get $entry where] model $model \
                extracted [dict get $entry value] deviation $deviation tolerance [dict get $facts tolerance] \
                unit [dict get $facts unit] verdict $verdict reason $reason]
        }
    }
    return $lines
}

# The table, the rows not followed and left out, and the verdict; returns
# the exit status
proc compare::report {values lines} {
    variable followed
    variable left_out
    puts [format "%-20s %-40s %10s %10s %10s %9s  %s" figure where model extracted deviation tolerance verdict]
    set counts [dict create within 0 miss 0 {not followed} 0]
    set misses {}
    set notes [dict create]
    foreach line $lines {
        puts [format_line $line]
        dict incr counts [dict get $line verdict]
        if {[dict get $line verdict] eq "miss"} {
            lappend misses $line
        }
        if {[dict get $line verdict] eq "not followed"} {
            dict lappend notes [list [dict get $line figure] [dict get $line reason]] [dict get $line where]
        }
    }
    puts ""
    dict for {key wheres} $notes {
        lassign $key figure reason
        puts "not followed: $figure at [join $wheres {, }]: $reason"
    }
    dict for {row facts} $followed {
        set logs [lsort -unique [lmap entry $values {
            expr {[dict get $entry row] eq $row && [dict exists $entry source] ? [dict get $entry source] : [continue]}
        }]]
        if {[llength $logs]} {
            puts "from run logs: $row, which the values do not hold, read from [llength $logs] logs beside them"
        }
    }
    dict for {row reason} $left_out {
        puts "left out: $row, $reason"
    }
    set summary [format "%d figures within their tolerance, %d misses, %d not followed" \
        [dict get $counts within] [dict get $counts miss] [dict get $counts {not followed}]]
    if {[llength $misses]} {
        puts "compare: FAIL, $summary"
        foreach line $misses {
            puts "  [format_line $line]"
        }
        return 1
    }
    puts "compare: PASS, $summary"
    return 0
}

proc compare::main {arguments} {
    variable root
    variable decks
    set decks [file join $root benches]
    set every 0
    set bench_parameters ""
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -every {
                set every 1
            }
            -benches {
                if {[llength $arguments] == 0} {
                    error "compare: -benches needs a file"
                }
                set arguments [lassign $arguments bench_parameters]
                set bench_parameters [file normalize $bench_parameters]
            }
            -decks {
                if {[llength $arguments] == 0} {
                    error "compare: -decks needs a folder"
                }
                set arguments [lassign $arguments decks]
                set decks [file normalize $decks]
            }
            default {
                error "compare: unknown option '$option'"
            }
        }
    }
    if {[llength $arguments] != 4} {
        error "usage: compare.tcl ?-every? ?-benches FILE? ?-decks FOLDER? OSDI PARAMETERS VALUES OUT"
    }
    lassign [lmap path $arguments {file normalize $path}] osdi parameters values_path out
    if {$bench_parameters eq ""} {
        set bench_parameters [bench_parameters $parameters]
    }
    check_osdi $osdi
    read_text $bench_parameters "bench parameters"
    set corners [library_corners $parameters]
    set values [add_logged [read_values $values_path] $values_path]
    check_rows $values
    greenrail::tables::load [file join $root data]
    set runs [plan $values $corners $every]

    puts [format "compare: run at %s UTC on the values %s of %s UTC" \
        [clock format [clock seconds] -format "%Y-%m-%d %H:%M:%S" -gmt 1] $values_path \
        [clock format [file mtime $values_path] -format "%Y-%m-%d %H:%M:%S" -gmt 1]]
    set results [dict create]
    dict for {key setting} $runs {
        lassign $key bench name
        lassign $setting corner point
        lassign [run $osdi $parameters $bench $corner $point [file join $out $bench $name] $bench_parameters] figures seconds
        dict set results $key $figures
        puts [format "  %-8s %-40s %6.2f s" $bench $name $seconds]
    }
    puts ""
    return [report $values [judge $values $results $every]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
