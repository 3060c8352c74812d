# Power-up ramp stepped through the detector, switch, Schmitt stage, NAND and driver

namespace eval greenrail::ramp {
    # Time step (s) and bisection passes of each node, 8 uV on a 2 V rail
    variable step 10e-9
    variable passes 18
}

# Node between 0 and the rail at which a falling function crosses zero, by
# bisection. The function takes the node voltage; above zero means the node
# is pulled up harder than down.
proc greenrail::ramp::solve {balance rail} {
    variable passes
    if {$rail <= 0} {
        return 0.0
    }
    set low 0.0
    set high $rail
    if {[{*}$balance $high] >= 0} {
        return $high
    }
    if {[{*}$balance $low] <= 0} {
        return $low
    }
    for {set pass 0} {$pass < $passes} {incr pass} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$balance $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc greenrail::ramp::series {first second} {
    if {$first <= 0 || $second <= 0} {
        return 0.0
    }
    return [expr {1.0 / (1.0 / $first + 1.0 / $second)}]
}

# Pull-up less pull-down current of an inverting stage with its output at out
proc greenrail::ramp::stage {current pmos nmos rail gate out} {
    return [expr {[{*}$current $pmos [expr {$rail - $gate}] [expr {$rail - $out}]] - [{*}$current $nmos $gate $out]}]
}

# The same for the NAND of x and done, its stack taken as two conductances in series
proc greenrail::ramp::nand {current parts rail x done out} {
    set up [expr {[{*}$current [dict get $parts nand_px] [expr {$rail - $x}] [expr {$rail - $out}]] \
        + [{*}$current [dict get $parts nand_pd] [expr {$rail - $done}] [expr {$rail - $out}]]}]
    set down [series [{*}$current [dict get $parts nand_nx] $x $out] [{*}$current [dict get $parts nand_nd] $done $out]]
    return [expr {$up - $down}]
}

# One backward-Euler step of a node: its capacitance to VDD is carried up by
# the rail's step, and net is a command prefix giving the pull-up less
# pull-down current at a node voltage
proc greenrail::ramp::node {net capacitance old rail rail_step step} {
    lassign $capacitance to_rail to_ground
    set whole [expr {$to_rail + $to_ground}]
    return [solve [list ::apply {{net whole to_rail old rail_step step v} {
        expr {$to_rail * $rail_step / $step + [{*}$net $v] - $whole * ($v - $old) / $step}
    }} $net $whole $to_rail $old $rail_step $step] $rail]
}

# Steps a ramp of the rail from 0 to top in rise seconds, held for hold
# seconds, and returns the peak discharge current with the state at that step.
# current is a command prefix taking (part vgs vds), magnitudes, and returning
# the part's drain current in A; parts names each device by key. circuit holds
# r_detect, c_detect, r_delay, c_delay, c_gate (whole gate), c_coupled (the
# part of it tied to VDD), c_o1, c_a and c_b (each a pair of capacitances to
# VDD and to VSS), and threshold, a command prefix that takes the rail and
# returns the Schmitt stage's falling threshold on d. While d stays above it
# the stage holds done on the rail; a step that takes d below it is refused,
# since the stage would then flip and hold the clamp on for the whole timer.
# Every step-th state is kept under states when every is above zero.
proc greenrail::ramp::run {current parts circuit top rise hold {every 0}} {
    variable step
    foreach {name value} [list top $top rise $rise hold $hold] {
        if {![string is double -strict $value] || $value < 0 || ($name ne "hold" && $value == 0)} {
            error "ramp: $name '$value' is not a positive number"
        }
    }
    if {![dict exists $circuit threshold]} {
        error "ramp: the circuit has no threshold"
    }
    foreach key {r_detect c_detect r_delay c_delay c_gate c_coupled c_o1 c_a c_b} {
        if {![dict exists $circuit $key]} {
            error "ramp: the circuit has no $key"
        }
        foreach value [dict get $circuit $key] {
            if {![string is double -strict $value] || $value < 0} {
                error "ramp: $key '[dict get $circuit $key]' is not a capacitance or resistance"
            }
        }
    }
    foreach key {r_detect c_detect r_delay c_delay c_gate} {
        if {[dict get $circuit $key] <= 0} {
            error "ramp: $key is not positive"
        }
    }
    foreach key {detect_p detect_n switch nand_px nand_pd nand_nx nand_nd inv_p inv_n pullup pulldown discharge} {
        if {![dict exists $parts $key]} {
            error "ramp: no part $key"
        }
    }
    set threshold [dict get $circuit threshold]
    set rc_detect [expr {[dict get $circuit r_detect] * [dict get $circuit c_detect]}]
    set r_delay [dict get $circuit r_delay]
    set c_delay [dict get $circuit c_delay]
    set gate_capacitance [list [dict get $circuit c_coupled] [expr {[dict get $circuit c_gate] - [dict get $circuit c_coupled]}]]

    set rail 0.0
    set x 0.0
    set o1 0.0
    set under 0.0
    set a 0.0
    set b 0.0
    set gate 0.0
    set count [expr {int(ceil(($rise + $hold) / $step))}]
    set peak [dict create current 0.0 time 0.0 rail 0.0 x 0.0 o1 0.0 d 0.0 a 0.0 b 0.0 gate 0.0]
    set lowest_d ""
    set states {}
    for {set index 1} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set previous $rail
        set rail [expr {min($top, $top * $time / $rise)}]
        set rail_step [expr {$rail - $previous}]

        # x lags the rail through R_detect C_detect
        set x [expr {($x + $step / $rc_detect * $rail) / (1.0 + $step / $rc_detect)}]

        set o1 [node [list greenrail::ramp::stage $current [dict get $parts detect_p] [dict get $parts detect_n] $rail $x] \
            [dict get $circuit c_o1] $o1 $rail $rail_step $step]

        # C_delay holds d under the rail while the switch pulls it down
        set under [solve [list ::apply {{current switch o1 rail old step c r u} {
            expr {-($c * ($u - $old) / $step - [{*}$current $switch $o1 [expr {$rail - $u}]] + $u / $r)}
        }} $current [dict get $parts switch] $o1 $rail $under $step $c_delay $r_delay] $rail]
        set d [expr {$rail - $under}]
        if {$lowest_d eq "" || $d - $rail < [lindex $lowest_d 0]} {
            set lowest_d [list [expr {$d - $rail}] $rail $d]
        }

        set floor [{*}$threshold $rail]
        if {![string is double -strict $floor]} {
            error "ramp: the threshold at a $rail V rail is '$floor', not a voltage"
        }
        if {$d < $floor} {
            error [format "ramp: d falls to %.3f V on a %.3f V rail at %.0f ns, below the Schmitt stage's falling threshold %.3f V" \
                $d $rail [expr {$time * 1e9}] $floor]
        }

        set a [node [list greenrail::ramp::nand $current $parts $rail $x $rail] [dict get $circuit c_a] $a $rail $rail_step $step]
        set b [node [list greenrail::ramp::stage $current [dict get $parts inv_p] [dict get $parts inv_n] $rail $a] \
            [dict get $circuit c_b] $b $rail $rail_step $step]
        set gate [node [list greenrail::ramp::stage $current [dict get $parts pullup] [dict get $parts pulldown] $rail $b] \
            $gate_capacitance $gate $rail $rail_step $step]

        set clamp [{*}$current [dict get $parts discharge] $gate $rail]
        if {$every > 0 && $index % $every == 0} {
            lappend states [dict create time $time rail $rail x $x o1 $o1 d $d a $a b $b gate $gate current $clamp]
        }
        if {$clamp > [dict get $peak current]} {
            set peak [dict create current $clamp time $time rail $rail x $x o1 $o1 d $d a $a b $b gate $gate]
        }
    }
    dict set peak lowest_d $lowest_d
    dict set peak states $states
    return $peak
}
