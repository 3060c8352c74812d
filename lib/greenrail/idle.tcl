# Idle current: every device that is off at idle, summed from the off tables

namespace eval greenrail::idle {
    # Half of the 10 uA below which the powered bench's settle row counts the clamp off
    variable budget 5e-6

    # State of each MOS with VDD up and the clamp idle: x, d and done high,
    # o1, run, a and gate low
    variable on_at_idle {
        detect_p 0 detect_n 1 switch 0 trigger_n 1 trigger_series 1 trigger_feedback 0 trigger_p 0
        buffer_n 0 buffer_p 1 nand_px 0 nand_pd 0 nand_nx 1 nand_nd 1
        inv_p 1 inv_n 0 pullup 0 pulldown 1 discharge 0
    }
}

proc greenrail::idle::is_on {key} {
    variable on_at_idle
    if {![dict exists $on_at_idle $key]} {
        error "idle: no idle state for '$key'"
    }
    return [dict get $on_at_idle $key]
}

# Off current of every device off at idle, as a dict key -> A. offcurrent is a
# command prefix taking (model w l) and returning A/um at the corner's supply.
proc greenrail::idle::currents {sizes offcurrent} {
    set currents [dict create]
    dict for {key device} $sizes {
        if {![dict exists $device model]} {
            error "idle: $key has no model"
        }
        if {![greenrail::kit::is_mos [dict get $device model]]} {
            continue
        }
        foreach field {w l fingers} {
            if {![dict exists $device $field]} {
                error "idle: $key is a MOS with no $field"
            }
        }
        if {[is_on $key]} {
            continue
        }
        set w [dict get $device w]
        set per_um [{*}$offcurrent [dict get $device model] $w [dict get $device l]]
        dict set currents $key [expr {$per_um * $w * [dict get $device fingers]}]
    }
    return $currents
}

# Sum against the budget; returns the sum or stops with the three largest parts
proc greenrail::idle::check {currents {budget {}}} {
    if {$budget eq ""} {
        set budget $greenrail::idle::budget
    }
    set sum 0.0
    dict for {key current} $currents {
        if {![string is double -strict $current]} {
            error "idle: $key draws '$current' A, not a number"
        }
        set sum [expr {$sum + $current}]
    }
    if {$sum > $budget} {
        set largest [lrange [lsort -stride 2 -index 1 -real -decreasing $currents] 0 5]
        set parts [lmap {key current} $largest {format "%s %.2f uA" $key [expr {$current * 1e6}]}]
        error [format "idle: %.2f uA at idle is over the %.2f uA budget (largest: %s)" \
            [expr {$sum * 1e6}] [expr {$budget * 1e6}] [join $parts {, }]]
    }
    return $sum
}
