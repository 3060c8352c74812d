# Driver: NAND of x and d, inverter, strong pull-up and weak pull-down on gate

namespace eval greenrail::driver {
    # Recovery rate times R_detect C_detect may use this share of the trip voltage.
    # We first allowed half. A pull-down that met half with 7 % to spare (355 ns
    # against 332 ns) re-triggered six times in the extracted powered bench at
    # ff, 1.95 V, 125 C with high passives, while one with twice the fall time
    # (711 ns) did not, so we allow a quarter.
    variable release_share 0.25
}

# Time for a current to move a capacitance through a voltage step
proc greenrail::driver::fall_time {capacitance step current} {
    foreach {name value} [list capacitance $capacitance step $step current $current] {
        if {![string is double -strict $value] || $value <= 0} {
            error "driver: $name = '$value' is not a positive number"
        }
    }
    return [expr {$capacitance * $step / $current}]
}

# Least gate fall time for no re-trigger: the rail recovers by recovery volts
# over the fall, x lags by rate x R_detect C_detect, and that lag must stay below
# a share of the trip voltage
proc greenrail::driver::least_fall {rc_detect recovery trip} {
    variable release_share
    if {$trip <= 0} {
        error "driver: trip voltage $trip V is not positive"
    }
    if {$recovery <= 0} {
        return 0.0
    }
    return [expr {$rc_detect * $recovery / ($release_share * $trip)}]
}

# Release check at one condition, so that the powered_retriggers row stays at 0.
# Returns the lag on x.
proc greenrail::driver::release_check {condition rc_detect recovery fall trip} {
    variable release_share
    if {$fall <= 0} {
        error "driver: gate fall time at $condition is not positive"
    }
    set lag [expr {$recovery / $fall * $rc_detect}]
    if {$lag >= $release_share * $trip} {
        error [format "driver: release at %s re-triggers: the rail recovers %.2f V in %.0f ns, so x lags %.3f V behind VDD against %.3f V allowed (trip %.3f V)" \
            $condition $recovery [expr {$fall * 1e9}] $lag [expr {$release_share * $trip}] $trip]
    }
    return $lag
}

# Series current of two devices, each given at its own gate drive
proc greenrail::driver::series {first second} {
    if {$first <= 0 || $second <= 0} {
        return 0.0
    }
    return [expr {1.0 / (1.0 / $first + 1.0 / $second)}]
}
