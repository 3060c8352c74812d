#!/usr/bin/env tclsh
# write_parameters.tcl DOMAIN SIZES OUT: the behavioural model's parameters at every corner of the tables
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require greenrail

namespace eval model {
    variable generator veriloga/write_parameters.tcl
    variable module clamp_lv_va
    variable card clamp_lv_model

    # Devices the sizes must hold, and the fields that must be positive numbers
    variable devices {
        discharge {w l fingers} pullup {w l fingers} pulldown {w l fingers} switch {w l fingers}
        inv_n {w l fingers} inv_p {w l fingers} nand_px {w l fingers} nand_pd {w l fingers}
        nand_nx {w l fingers} nand_nd {w l fingers} detect_p {w l fingers} detect_n {w l fingers}
        trigger_n {w l fingers} trigger_series {w l fingers} trigger_p {w l fingers}
        trigger_feedback {w l fingers} buffer_n {w l fingers} buffer_p {w l fingers}
        r_detect {w l segments} r_delay {w l segments} c_detect {w l} c_delay {w l} c_couple {w l}
    }

    # Rails (V) over which each device's law is fitted to the tables, and the
    # number of points
    variable fit_rails {detect_p {0.2 3.0} detect_n {0.2 2.0} switch {0.2 3.0} pullup {0.2 4.0} pulldown {0.2 2.0}}
    variable fit_points 19
    # Top of the chain tables (V)
    variable chain_top 3.0
    # Bounds of the fitted threshold (V), exponent and swing (V)
    variable law_bounds {{-0.5 1.5} {1.0 3.0} {0.02 0.2}}

    # Supplies (V) between which the leakage's slope with the rail is taken,
    # both inside the off tables
    variable leak_rails {1.0 1.95}

    # Parameters in the order of the model card
    variable order {
        r_detect c_detect trip_top trip_knee nand_top
        c_o1_rail c_o1 detect_p_k detect_p_vt detect_p_alpha detect_p_swing
        detect_n_k detect_n_vt detect_n_alpha detect_n_swing
        r_delay c_delay switch_k switch_vt switch_alpha switch_swing
        rail_low rail_high rise_low rise_high fall_low fall_high junction_v
        chain_s pullup_k pullup_vt pullup_alpha pullup_swing
        pulldown_k pulldown_vt pulldown_alpha pulldown_swing
        gate_rail_c gate_off_c gate_on_c
        clamp_a clamp_v on_ohm path_ohm discharge_vt discharge_swing
        leak_a leak_temp leak_vdd leak_tc leak_dv
    }
}

# Sizes file

proc model::read_sizes {path} {
    variable devices
    if {[catch {greenrail::views::read_sizes $path} result]} {
        error "model: $result"
    }
    lassign $result block sizes
    dict for {key fields} $devices {
        if {![dict exists $sizes $key] || [catch {dict get $sizes $key model}]} {
            error "model: the sizes file '$path' has no $key with a model"
        }
        foreach field $fields {
            if {![dict exists $sizes $key $field] || ![string is double -strict [dict get $sizes $key $field]]
                    || [dict get $sizes $key $field] <= 0} {
                error "model: the sizes file '$path' gives $key no positive $field"
            }
        }
    }
    if {[catch {dict get $sizes straps met4} strap] || ![string is double -strict $strap] || $strap <= 0} {
        error "model: the sizes file '$path' gives no met4 strap width"
    }
    return [list $block $sizes]
}

# Channel law, the same as the model's: a power law of the smoothed gate
# overdrive, forward less reverse, less its own current with the gate at VSS,
# which the leakage term carries instead

proc model::softplus {u s} {
    if {$u > 0} {
        return [expr {$u + $s * log(1.0 + exp(-$u / $s))}]
    }
    set e [expr {exp($u / $s)}]
    if {$e < 1e-6} {
        return [expr {$s * $e * (1.0 - 0.5 * $e)}]
    }
    return [expr {$s * log(1.0 + $e)}]
}

proc model::channel {vg vds k vt alpha swing} {
    set s [expr {$alpha * $swing}]
    set terms {}
    foreach u [list [expr {$vg - $vt}] [expr {$vg - $vt - $vds}] [expr {-$vt}] [expr {-$vt - $vds}]] {
        lappend terms [expr {pow([softplus $u $s] + 1e-30, $alpha)}]
    }
    lassign $terms forward reverse off_forward off_reverse
    return [expr {$k * ($forward - $reverse - $off_forward + $off_reverse)}]
}

# The discharge law takes its exponent from the on-resistance at the clamp
# point and its scale from the clamp point itself
proc model::discharge_law {clamp_a clamp_v on_ohm vt swing} {
    set alpha [expr {($clamp_v - $vt) / ($clamp_a * $on_ohm)}]
    set k [expr {$clamp_a / [channel $clamp_v $clamp_v 1.0 $vt $alpha $swing]}]
    return [list $k $vt $alpha $swing]
}

# Fits

# Least of a function of a point by the Nelder and Mead simplex, with a fixed
# number of steps so that the same points always give the same fit
proc model::simplex {command start steps iterations} {
    set n [llength $start]
    set points [list $start]
    for {set i 0} {$i < $n} {incr i} {
        set point $start
        lset point $i [expr {[lindex $point $i] + [lindex $steps $i]}]
        lappend points $point
    }
    set values [lmap point $points {{*}$command $point}]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set ranks [lsort -real -indices $values]
        set points [lmap i $ranks {lindex $points $i}]
        set values [lmap i $ranks {lindex $values $i}]
        set worst [lindex $points end]
        set centre {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            foreach point [lrange $points 0 end-1] {
                set sum [expr {$sum + [lindex $point $j]}]
            }
            lappend centre [expr {$sum / $n}]
        }

        # reflect, expand, contract or shrink
        set reflected [lmap c $centre w $worst {expr {2.0 * $c - $w}}]
        set value [{*}$command $reflected]
        if {$value < [lindex $values 0]} {
            set expanded [lmap c $centre w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set further [{*}$command $expanded]
            if {$further < $value} {
                lset points end $expanded
                lset values end $further
            } else {
                lset points end $reflected
                lset values end $value
            }
        } elseif {$value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $value
        } else {
            set contracted [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
            set inner [{*}$command $contracted]
            if {$inner < [lindex $values end]} {
                lset points end $contracted
                lset values end $inner
            } else {
                set best [lindex $points 0]
                for {set i 1} {$i <= $n} {incr i} {
                    set point [lmap b $best q [lindex $points $i] {expr {0.5 * ($b + $q)}}]
                    lset points $i $point
                    lset values $i [{*}$command $point]
                }
            }
        }
    }
    return [lindex $points [lindex [lsort -real -indices $values] 0]]
}

# Best scale and the squared log error of a law on the points {v i ...},
# with the gate and drain both at v
proc model::law_error {points vt alpha swing} {
    set logs {}
    foreach {v current} $points {
        set shape [channel $v $v 1.0 $vt $alpha $swing]
        if {$shape <= 0} {
            return [list 0.0 1e30]
        }
        lappend logs [expr {log($current) - log($shape)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$logs] / [llength $logs]}]
    set error 0.0
    foreach value $logs {
        set error [expr {$error + ($value - $mean) ** 2}]
    }
    return [list [expr {exp($mean)}] $error]
}

# k, vt, alpha and swing of a device from its currents at equal gate and
# drain voltage, least squares in the log of the current
proc model::fit_law {points} {
    variable law_bounds
    foreach {v current} $points {
        if {![string is double -strict $current] || $current <= 0} {
            error "model: a device reads '$current' A at $v V, so its law can't be fitted"
        }
    }
    set error [list ::apply {{points bounds point} {
        foreach value $point range $bounds {
            lassign $range low high
            if {$value < $low || $value > $high} {
                return 1e30
            }
        }
        lindex [model::law_error $points {*}$point] 1
    }} $points $law_bounds]
    lassign [simplex $error {0.5 1.5 0.05} {0.2 0.3 0.02} 150] vt alpha swing
    set k [lindex [law_error $points $vt $alpha $swing] 0]
    return [list $k $vt $alpha $swing]
}

# Points {v i ...} of a current command prefix that takes the rail
proc model::sample {current low high} {
    variable fit_points
    set points {}
    for {set index 0} {$index < $fit_points} {incr index} {
        set v [expr {$low + ($high - $low) * $index / ($fit_points - 1.0)}]
        lappend points $v [{*}$current $v]
    }
    return $points
}

# Threshold and swing of the discharge law. With gate and drain on the sagged
# rail of the powered bench it carries what the 10 Ohm supply delivers there,
# and at the gate where the kit's device carries the settle current with its
# drain on the supply it carries that current too. The swing is found by
# bisection outside, the threshold inside.
proc model::discharge_fit {clamp_a clamp_v on_ohm v_on i_on v_off i_off supply} {
    set vt_for [list ::apply {{clamp_a clamp_v on_ohm v_on i_on swing} {
        set low -0.5
        set high [expr {$v_on - 1e-3}]
        for {set step 0} {$step < 50} {incr step} {
            set vt [expr {($low + $high) / 2.0}]
            set law [model::discharge_law $clamp_a $clamp_v $on_ohm $vt $swing]
            if {[lindex $law 2] < 1.0 || [model::channel $v_on $v_on {*}$law] < $i_on} {
                set high $vt
            } else {
                set low $vt
            }
        }
        return $low
    }} $clamp_a $clamp_v $on_ohm $v_on $i_on]
    set low 0.015
    set high 0.2
    set first [discharge_law $clamp_a $clamp_v $on_ohm [{*}$vt_for $low] $low]
    set last [discharge_law $clamp_a $clamp_v $on_ohm [{*}$vt_for $high] $high]
    if {[channel $v_off $supply {*}$first] > $i_off || [channel $v_off $supply {*}$last] < $i_off} {
        error [format "model: no swing from %g to %g V lets the discharge law carry %.3g A at a %.3f V gate" \
            $low $high $i_off $v_off]
    }
    for {set step 0} {$step < 50} {incr step} {
        set swing [expr {($low + $high) / 2.0}]
        set law [discharge_law $clamp_a $clamp_v $on_ohm [{*}$vt_for $swing] $swing]
        if {[channel $v_off $supply {*}$law] < $i_off} {
            set low $swing
        } else {
            set high $swing
        }
    }
    set swing [expr {($low + $high) / 2.0}]
    return [list [{*}$vt_for $swing] $swing]
}

# Trip of the detector against the old supply on x, trip_top tanh(x / trip_knee),
# through the powered trip with x on the supply and the detector's reset with
# the rail stepped to the supply from VSS
proc model::trip_fit {supply trip reset} {
    set reach [expr {$supply - $reset}]
    set want [expr {$trip / $reach}]
    if {$reset <= 0 || $reach <= 0 || $want <= 1.0 || $want >= $supply / $reset} {
        error [format "model: a trip of %.3f V on the supply and a reset at x = %.3f V fit no trip_top tanh(x / trip_knee)" \
            $trip $reset]
    }
    set low [expr {log(1e-3)}]
    set high [expr {log(1e3)}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set knee [expr {exp($middle)}]
        if {tanh($supply / $knee) / tanh($reset / $knee) < $want} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set knee [expr {exp(($low + $high) / 2.0)}]
    return [list [expr {$trip / tanh($supply / $knee)}] $knee]
}

# Sum of the off currents of every device that is off at idle, with the
# drains at rail volts, at a corner
proc model::idle_current {sizes corner rail} {
    set currents [greenrail::idle::currents [dict remove $sizes straps] [list ::apply {{corner rail model w l} {
        greenrail::device::off $model $w $l $corner $rail
    }} $corner $rail]]
    return [tcl::mathop::+ {*}[dict values $currents]]
}

# Temperature slope (1/K) of the idle current, from the corners of the tables
# that share a process, passives aside, at both temperature ends, each pair
# read at the same rail; the mean over every process that has such a pair.
# tt has one temperature in the tables, so it takes this mean too.
proc model::leak_slope {sizes} {
    variable leak_rails
    set rail [lindex $leak_rails end]
    set ends [dict create]
    foreach corner [lsort [greenrail::tables::corners]] {
        set facts [greenrail::tables::corner $corner]
        dict lappend ends [dict get $facts process] [list [dict get $facts temp] $corner]
    }
    set slopes {}
    dict for {process entries} $ends {
        set entries [lsort -real -index 0 $entries]
        lassign [lindex $entries 0] cold_temp cold
        lassign [lindex $entries end] hot_temp hot
        if {$hot_temp - $cold_temp < 50.0} {
            continue
        }
        lappend slopes [expr {log([idle_current $sizes $hot $rail] / [idle_current $sizes $cold $rail]) \
            / ($hot_temp - $cold_temp)}]
    }
    if {[llength $slopes] == 0} {
        error "model: no process in the tables has corners at both temperature ends, so the leakage has no temperature slope"
    }
    return [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
}

# Every parameter at one corner, as a dict in the card's order
proc model::corner_parameters {domain sizes corner leak_tc} {
    variable order
    variable leak_rails
    variable fit_rails
    variable chain_top
    set supply [greenrail::sizer::vdd $corner]
    set temp [greenrail::sizer::temp $corner]
    set discharge [dict get $sizes discharge]
    set finger [dict get $discharge w]
    set total [expr {$finger * [dict get $discharge fingers]}]
    set nfet [dict get $discharge model]
    set p [dict create]

    # detection
    dict set p r_detect [greenrail::sizer::resistor [dict get $sizes r_detect] $corner ""]
    dict set p c_detect [greenrail::sizer::capacitor [dict get $sizes c_detect] $corner]
    set trip [greenrail::sizer::detector_trip $sizes $corner $supply]
    set reset [greenrail::sizer::reset_point $sizes $corner $supply]
    lassign [trip_fit $supply $trip $reset] top knee
    dict set p trip_top $top
    dict set p trip_knee $knee
    dict set p nand_top [expr {[greenrail::sizer::nand_trip $sizes $corner] / tanh($supply / $knee)}]
    lassign [dict get [greenrail::sizer::ramp_nodes $sizes $corner] c_o1] rail_part ground_part
    dict set p c_o1_rail $rail_part
    dict set p c_o1 $ground_part
    lassign [dict get $fit_rails detect_p] low high
    set law [fit_law [sample [list ::apply {{corner device v} {
        greenrail::sizer::chain_current $corner $device $v $v
    }} $corner [dict get $sizes detect_p]] $low $high]]
    foreach name {k vt alpha swing} value $law {
        dict set p detect_p_$name $value
    }
    lassign [dict get $fit_rails detect_n] low high
    set law [fit_law [sample [list ::apply {{sizes corner v} {
        greenrail::sizer::drive_log $sizes detect_n $corner $v
    }} $sizes $corner] $low $high]]
    foreach name {k vt alpha swing} value $law {
        dict set p detect_n_$name $value
    }

    # timer
    dict set p r_delay [greenrail::sizer::resistor [dict get $sizes r_delay] $corner ""]
    dict set p c_delay [expr {[greenrail::sizer::capacitor [dict get $sizes c_delay] $corner] \
        * [greenrail::sizer::delay_load $sizes $corner]}]
    set switch_width [greenrail::sizer::drawn_width $sizes switch]
    lassign [dict get $fit_rails switch] low high
    set law [fit_law [sample [list ::apply {{corner width v} {
        greenrail::sizer::switch_current $corner $width $v $v
    }} $corner $switch_width] $low $high]]
    foreach name {k vt alpha swing} value $law {
        dict set p switch_$name $value
    }

    # The Schmitt stage's rising and falling shares of the rail on the sagged
    # rail of a powered release and on the supply. The trigger tables start at
    # a 0.7 V rail.
    set feedback [dict get $sizes trigger_feedback]
    set first [lindex [dict get [greenrail::tables::entry trigger [dict get $feedback model] [dict get $feedback w] \
        [dict get $feedback l] $corner] v] 0]
    set v_on [greenrail::sizer::sagged_rail $corner $total]
    set rail_low [expr {max($v_on, $first)}]
    if {$supply - $rail_low < 0.05} {
        error [format "model: the sagged rail %.3f V at %s is too near the %.3f V supply for the Schmitt stage's two shares" \
            $rail_low $corner $supply]
    }
    dict set p rail_low $rail_low
    dict set p rail_high $supply
    foreach direction {rise fall} {
        dict set p ${direction}_low [expr {[greenrail::sizer::trigger_point $sizes $corner $rail_low $direction] / $rail_low}]
        dict set p ${direction}_high [expr {[greenrail::sizer::trigger_point $sizes $corner $supply $direction] / $supply}]
    }
    dict set p junction_v [greenrail::sizer::junction $temp]

    # Delay of the chain from the NAND to the pull-up's gate: nand_px lifts a
    # through half the rail and inv_n pulls b through half of it, on the rail
    # at which the NAND's input trips in a powered event, at most the top of
    # the chain tables
    set rail [expr {min($supply + [greenrail::sizer::nand_trip $sizes $corner], $chain_top)}]
    set lift [expr {[greenrail::sizer::drawn_width $sizes nand_px] * 1e-3 \
        * [greenrail::tables::chain_current [dict get $sizes nand_px model] [dict get $sizes nand_px w] \
            [dict get $sizes nand_px l] $corner $rail $rail]}]
    set pull [expr {[greenrail::sizer::drawn_width $sizes inv_n] * 1e-3 \
        * [greenrail::tables::chain_current [dict get $sizes inv_n model] [dict get $sizes inv_n w] \
            [dict get $sizes inv_n l] $corner $rail $rail]}]
    dict set p chain_s [expr {[greenrail::driver::fall_time [greenrail::sizer::a_node $sizes $corner] [expr {$rail / 2.0}] $lift] \
        + [greenrail::driver::fall_time [greenrail::sizer::b_load $sizes $corner] [expr {$rail / 2.0}] $pull]}]

    # driver
    set pullup_width [greenrail::sizer::drawn_width $sizes pullup]
    lassign [dict get $fit_rails pullup] low high
    set law [fit_law [sample [list ::apply {{corner width v} {
        greenrail::sizer::pfet_current $corner $width $v $v
    }} $corner $pullup_width] $low $high]]
    foreach name {k vt alpha swing} value $law {
        dict set p pullup_$name $value
    }
    lassign [dict get $fit_rails pulldown] low high
    set law [fit_law [sample [list ::apply {{sizes corner v} {
        greenrail::sizer::drive_log $sizes pulldown $corner $v
    }} $sizes $corner] $low $high]]
    foreach name {k vt alpha swing} value $law {
        dict set p pulldown_$name $value
    }

    # Gate load: C_c, the discharge C_gd and the pull-up's drain junction to
    # VDD, and the rest of the gate to VSS with the discharge off and on
    set junction $greenrail::sizer::pullup_junction
    set c_couple [greenrail::sizer::capacitor [dict get $sizes c_couple] $corner]
    set cgd_on [greenrail::device::gate $nfet $finger $corner cgd 1.5 1.5]
    set cgg_on [greenrail::device::gate $nfet $finger $corner cgg 1.5 1.5]
    set cgd_off [greenrail::device::gate $nfet $finger $corner cgd 0.0 0.0]
    set cgg_off [greenrail::device::gate $nfet $finger $corner cgg 0.0 0.0]
    dict set p gate_rail_c [expr {$c_couple + $total * $cgd_on + $pullup_width * $junction}]
    dict set p gate_off_c [expr {$total * ($cgg_off - $cgd_off) \
        + $pullup_width * [greenrail::sizer::pullup_overlap $corner 0.0]}]
    dict set p gate_on_c [expr {$total * ($cgg_on - $cgd_on) \
        + $pullup_width * [greenrail::sizer::pullup_overlap $corner $supply]}]

    # discharge
    set clamp_a [dict get $domain tlp_a]
    set density [list greenrail::sizer::nfet_density $corner]
    set clamp_v [greenrail::discharge::clamp_voltage $clamp_a $total $density 0.0]
    set above [greenrail::discharge::clamp_voltage [expr {1.05 * $clamp_a}] $total $density 0.0]
    set below [greenrail::discharge::clamp_voltage [expr {0.95 * $clamp_a}] $total $density 0.0]
    set on_ohm [expr {($above - $below) / (0.1 * $clamp_a)}]
    set i_on [expr {($supply - $v_on) / $greenrail::sizer::supply_ohm}]
    set i_off $greenrail::sizer::settle_current
    set v_off [greenrail::discharge::off_gate $i_off $total \
        [list greenrail::device::low_density $nfet $finger $corner] $supply]
    lassign [discharge_fit $clamp_a $clamp_v $on_ohm $v_on $i_on $v_off $i_off $supply] vt swing
    dict set p clamp_a $clamp_a
    dict set p clamp_v $clamp_v
    dict set p on_ohm $on_ohm
    dict set p path_ohm [expr {2.0 * [greenrail::discharge::side_resistance $finger [dict get $discharge fingers] \
        [dict get $sizes straps met4]]}]
    dict set p discharge_vt $vt
    dict set p discharge_swing $swing

    # leakage
    lassign $leak_rails rail_a rail_b
    dict set p leak_a [idle_current $sizes $corner $supply]
    dict set p leak_temp $temp
    dict set p leak_vdd $supply
    dict set p leak_tc $leak_tc
    dict set p leak_dv [expr {log([idle_current $sizes $corner $rail_b] / [idle_current $sizes $corner $rail_a]) \
        / ($rail_b - $rail_a)}]

    set ordered [dict create]
    foreach name $order {
        if {![dict exists $p $name] || ![string is double -strict [dict get $p $name]]} {
            error "model: $name at $corner is not a number"
        }
        dict set ordered $name [dict get $p $name]
    }
    return $ordered
}

# The library text: one section a corner, each with the model card and the
# wrapper that exposes the gate to the benches' probe, and x and d to the
# powered and trip benches, which hold them at the rail for the operating point
proc model::library {domain block sizes} {
    variable generator
    variable module
    variable card
    greenrail::tables::load [greenrail::sizer::tables_for $domain] $greenrail::sizer::corners
    greenrail::sizer::check_corners $domain
    set leak_tc [leak_slope $sizes]
    set lines [list "* Generated by $generator from the sizer's sizes and the device tables; do not edit" \
        "* $block behavioural model: .lib this file with a corner, after pre_osdi of $module"]
    foreach corner [lsort [greenrail::tables::corners]] {
        set p [corner_parameters $domain $sizes $corner $leak_tc]
        lappend lines "" ".lib $corner" ".model $card $module ("
        dict for {name value} $p {
            lappend lines [format "+ %s=%.6g" $name $value]
        }
        lappend lines "+ )" ".subckt $block VDD VSS" "Nclamp VDD VSS gate x d $card" ".ends $block" ".endl $corner"
    }
    return "[join $lines \n]\n"
}

proc model::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc model::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: write_parameters.tcl DOMAIN SIZES OUT"
    }
    lassign $arguments domain_path sizes_path out
    set domain [greenrail::domain::read $domain_path]
    lassign [read_sizes $sizes_path] block sizes
    if {$block ne [dict get $domain name]} {
        error "model: the sizes are for $block, the domain for [dict get $domain name]"
    }
    set text [library $domain $block $sizes]
    write $out $text
    puts "write_parameters: wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
