# Top of the sizer: domain dictionary in, checked sizes and predictions out

namespace eval greenrail::sizer {
    variable nfet sky130_fd_pr__nfet_01v8
    variable nfet_lvt sky130_fd_pr__nfet_01v8_lvt
    variable pfet sky130_fd_pr__pfet_01v8
    variable pfet_lvt sky130_fd_pr__pfet_01v8_lvt
    variable mim sky130_fd_pr__cap_mim_m3_1
    variable poly sky130_fd_pr__res_xhigh_po_0p35

    variable corners {tt slow_cold slow_hot fast_hot fast_cold}

    # Bench facts the sizer designs for
    variable supply_ohm 10.0
    variable tlp_rise 12.5e-9
    variable tlp_width 100e-9
    variable vftlp_rise 0.1e-9
    variable vftlp_width 10e-9

    # The very fast TLP row is sized at ss and 125 C with the MIM low, where
    # C_c couples 11 % less onto the gate than at slow_hot
    variable vftlp_corner slow_hot_low_passives

    # Design to this share of each peak row's limit. The very fast TLP row
    # takes less, since the extracted peak ran 0.43 V above the sizer's own at
    # ss and 125 C with the MIM low, in the crossings study of 05:34 UTC.
    variable limit_share 0.9
    # The stepped ramp is held to this share of the ramp row. With a 0.42 um
    # NAND stack the extracted ramp at ff, 125 C with high passives was 1.32
    # times the stepped model's, and its worst of 30 mismatch samples 1.51
    # times the nominal.
    variable ramp_share 0.45
    variable vftlp_share 0.85
    # The timer model against the extracted benches at their worst crossings,
    # with R_delay at 138.5 um: the on-time at sf, 1.95 V, -40 C with low
    # passives was 1.434 us against the model's 1.135 us, and the powered
    # release at fs, 1.0 V, -40 C with high passives 5.49 us against 4.85 us.
    # The model takes the Schmitt stage's flip from its tables and misses the
    # lag that the wiring on run and done adds, so the window scales each end
    # by a little less than it was off.
    variable on_time_factor 1.2
    variable release_factor 1.1
    # Each end of the window is taken with the Schmitt stage's rising threshold
    # moved this many of its mismatch sigmas against it, down for the on-time
    # and up for the release. On a sagged rail the threshold sits within 0.1 V
    # of the rail, so a few millivolts of it move the release by 0.1 us.
    variable threshold_sigmas 3.0
    # Junction drop that catches d below VSS after a powered pulse, at 27 C, and its slope
    variable junction_v 0.7
    variable junction_slope -2e-3
    # Clamp current at which the powered bench counts the clamp off (A)
    variable settle_current 10e-6

    # Discharge finger width (um), and the choices searched for the very fast TLP
    variable finger_width 10
    variable couple_sides {10 12 14 16 18 20 22 26 30 34 38 42}
    variable fingers_max 800
    # Rough area per um of width (um2), for picking among designs that meet the row
    variable area_per_um {discharge 1.4 pullup 1.6}
    # Pull-up drain junction to its N-well (VDD), F per um
    variable pullup_junction 0.6e-15
    # The pull-up conducts from this share of the very fast edge on: b is held at
    # VSS only once nand_px has lifted a and inv_n has pulled b back down, which
    # took about 70 % of the edge in simulation
    variable pullup_start 0.7
    # Share of a supply step that C_c may couple onto the gate. The gate must start
    # below half of the step; the sum leaves out the driver's own capacitance,
    # which added about 0.02 of the step in simulation.
    variable step_share 0.47
    # Pull-up width over inv_n width
    variable taper 10
    # Time for inv_p to lift b on the sagged rail at slow_cold
    variable b_rise_time 25e-9
    # The detector must trip this much ahead of the NAND's input on x. With
    # detect_p at L 0.25 um a lead of 0.04 V at fast_cold took 30 um, whose
    # leakage dipped d further on the ramp. 20 um leads by 0.020 V there, and
    # in the schematic its powered bench settled at 1.95 V as before.
    variable order_margin 0.015
    # A powered clamp must turn on before a step on top of vdd_max takes the
    # rail past the TLP row's limit, and the detector trips there at most at
    # this share of that step. The extracted trip at fast_cold ran 1.14 times
    # the sizer's, with 30 mismatch samples within 0.02 V of each other.
    variable trip_share 0.8
    # At the corners on vdd_min the detector's trip on top of the rail is held
    # to this share of vdd_min, so that a fast step from 0 V to vdd_min lifts
    # o1 far enough for the switch to empty C_delay. On the extracted netlist
    # at slow_cold, detect_p of 30 um (trip 0.948 V) fired and held the gate
    # for 3.19 us, while 20 um (0.968 V) and 12 um (0.988 V) never lifted it.
    # 40 um would leave more room, but its leakage takes d below the Schmitt
    # stage's falling threshold on the stepped ramp at ff and fs, 125 C with
    # high passives.
    variable bottom_trip_share 0.95

    # Choices searched for the logic devices. At L 0.18 um detect_p stopped at
    # 4 um, since at 10 um the detector took the ramp's edge term for an event
    # and the ramp reached 8 mA at ff, 125 C with high passives. At L 0.25 um
    # it leaks far less, and the stepped ramp check judges each width.
    variable detect_widths {2 4 8 12 20 30 40}

    # detect_p is drawn at L 0.25 um. At 0.18 um its leakage with the small
    # V_sg of a power-up ramp held o1 up against detect_n at 0.6 to 0.9 V of
    # rail, the switch pulled d down and the driver lifted the gate: 9.9 mA at
    # fs, 125 C with high passives after extraction, and 0.09 mA in the
    # schematic with detect_p at 0.25 um. The longer device trips later, so it
    # is drawn wider to stay ahead of the NAND's input on x. nand_px stays at
    # 0.18 um: at 0.25 um a step to 1.0 V at -40 C no longer lifted the gate.
    variable detect_length 0.25
    # The timer ends at the Schmitt stage's rising threshold on d, which its
    # NMOS pair sets. The feedback widths searched; the trigger tables hold each.
    variable trigger_feedback_widths {2 4 8}
    # NAND stack choices, model, width and nand_nx length; nand_nd takes the
    # same width at L 0.5 um. On a power-up ramp x lags the rail by some
    # 0.17 V, so below a 0.9 V rail a narrow stack left a at half the rail,
    # inv_n held b down and the pull-up lifted the gate to 0.44 V. At 0.42 um
    # one mismatch sample of the extracted netlist drew 1.70 mA at ff, 125 C
    # with high passives, at 2 um 0.32 mA.
    variable stack_choices {{sky130_fd_pr__nfet_01v8 0.42 2} {sky130_fd_pr__nfet_01v8 0.42 1}
        {sky130_fd_pr__nfet_01v8 0.42 0.5} {sky130_fd_pr__nfet_01v8_lvt 0.42 0.5}
        {sky130_fd_pr__nfet_01v8 1 0.5} {sky130_fd_pr__nfet_01v8 2 0.5}}
    variable pulldown_lengths {4 2 1 0.5}
    variable pulldown_counts {1 2 3 4 6}

    # Longest resistor piece (um); 30 um keeps the timer's resistor, and so the
    # block, some 3 um lower than 35 um did
    variable resistor_piece_max 30.0
    # Spacing of the drive tables' rows (V)
    variable drive_step 0.05
    # Makes the tables of a domain file in a folder with a count of jobs
    variable table_maker greenrail::sizer::make_tables
    variable table_jobs 2

    variable stage_cache
    variable chain_cache
    variable gate_cache
    variable end_cache
    variable reset_cache
    variable release_cache
}

proc greenrail::sizer::root {} {
    return [file dirname [file dirname $greenrail::here]]
}

# Device helpers per corner, in SI units

proc greenrail::sizer::vdd {corner} {
    return [dict get [greenrail::tables::corner $corner] vdd]
}

proc greenrail::sizer::temp {corner} {
    return [dict get [greenrail::tables::corner $corner] temp]
}

proc greenrail::sizer::nfet_density {corner vgs vds} {
    variable nfet
    variable finger_width
    return [greenrail::device::density $nfet $finger_width $corner $vgs $vds]
}

proc greenrail::sizer::lvt_density {corner vgs vds} {
    variable nfet_lvt
    variable finger_width
    return [greenrail::device::density $nfet_lvt $finger_width $corner $vgs $vds]
}

proc greenrail::sizer::pfet_current {corner width vsg vsd} {
    variable pfet
    return [expr {$width * [greenrail::device::density $pfet 10 $corner $vsg $vsd]}]
}

proc greenrail::sizer::switch_current {corner width vgs vds} {
    variable nfet
    return [expr {$width * [greenrail::device::density $nfet 5 $corner $vgs $vds]}]
}

# Passives at a corner. The tables hold the resistor as ngspice simulates it,
# without its TC; a temperature given applies the kit's TC on top.
proc greenrail::sizer::resistor {device corner temp} {
    variable poly
    lassign [greenrail::tables::sheet_resistance $poly $corner] square ends
    set segments [dict get $device segments]
    set piece [expr {[dict get $device l] / double($segments)}]
    set value [expr {$segments * ($square * $piece / 0.35 + $ends)}]
    if {$temp ne ""} {
        set value [expr {$value * [greenrail::device::resistor_temperature $temp]}]
    }
    return $value
}

proc greenrail::sizer::capacitor {device corner} {
    variable mim
    return [greenrail::device::mim $mim [dict get $device w] [dict get $device l] $corner]
}

# Domain against the tables: the corners must sit at the domain's ends
proc greenrail::sizer::check_corners {domain} {
    variable corners
    foreach corner $corners {
        if {$corner ni [greenrail::tables::corners]} {
            error "sizer: the device tables have no corner '$corner'"
        }
    }
    foreach {corner vkey tkey} {slow_cold vdd_min temp_min slow_hot vdd_min temp_max
                                fast_hot vdd_max temp_max fast_cold vdd_max temp_min} {
        if {abs([vdd $corner] - [dict get $domain $vkey]) > 1e-6} {
            error "sizer: the tables' $corner is at [vdd $corner] V, but the domain's $vkey is [dict get $domain $vkey] V; remake the tables"
        }
        if {abs([temp $corner] - [dict get $domain $tkey]) > 1e-6} {
            error "sizer: the tables' $corner is at [temp $corner] C, but the domain's $tkey is [dict get $domain $tkey] C; remake the tables"
        }
    }
    if {abs([vdd tt] - [dict get $domain vdd_typical]) > 1e-6} {
        error "sizer: the tables' tt is at [vdd tt] V, but the domain's vdd_typical is [dict get $domain vdd_typical] V; remake the tables"
    }
}

# Folder of the device tables for a domain: data/ when the committed tables
# are at the domain's corners, else the cache build/tables/<block>/ when its
# tables are, else the cache made afresh by the generator's domain mode with
# JOBS workers. A garbled cache is refused rather than made again, so that
# whatever garbled it is looked into first.
proc greenrail::sizer::tables_for {domain {data {}} {cache {}}} {
    variable table_maker
    variable table_jobs
    if {$data eq ""} {
        set data [file join [root] data]
    }
    if {$cache eq ""} {
        set cache [file join [root] build tables [dict get $domain name]]
    }
    set corners [greenrail::domain::corners $domain]
    if {[greenrail::tables::mismatch $data $corners] eq ""} {
        return $data
    }
    if {[file isdirectory $cache]} {
        if {[catch {greenrail::tables::mismatch $cache $corners} why]} {
            error "sizer: the table cache '$cache' is garbled; delete the folder to make it again ($why)"
        }
        if {$why eq ""} {
            return $cache
        }
    }

    set jobs $table_jobs
    if {[info exists ::env(JOBS)]} {
        set jobs $::env(JOBS)
    }
    if {![regexp {^[1-9][0-9]{0,3}$} $jobs]} {
        error "sizer: JOBS '$jobs' is not a whole number from 1 to 9999"
    }

    # Stale tables go first, since the generator writes the domain's corners
    # and removes none
    file mkdir $cache
    file delete {*}[glob -nocomplain -directory $cache devices_*.tcl]
    set path [file join $cache domain.tcl]
    set channel [open $path w]
    puts $channel "# [dict get $domain name], as the sizer read it, for the tables beside it"
    puts $channel "dict create $domain"
    close $channel
    {*}$table_maker $path $cache $jobs

    if {[catch {greenrail::tables::mismatch $cache $corners} why]} {
        error "sizer: the tables made in '$cache' are garbled ($why)"
    }
    if {$why ne ""} {
        error "sizer: the tables made in '$cache' do not fit the domain: $why"
    }
    return $cache
}

proc greenrail::sizer::make_tables {path folder jobs} {
    set generator [file join [root] data make_tables.tcl]
    puts "sizer: making the device tables in $folder with $jobs jobs"
    if {[catch {exec [info nameofexecutable] $generator -domain $path -out $folder -jobs $jobs >@stdout 2>@stderr}]} {
        error "sizer: $generator could not make the tables in '$folder'"
    }
}

# Rail voltage with the clamp on and the supply behind its resistance
proc greenrail::sizer::sagged_rail {corner total_width} {
    return [rail_at $corner $total_width [vdd $corner] [list nfet_density $corner]]
}

proc greenrail::sizer::junction {temp} {
    variable junction_v
    variable junction_slope
    return [expr {$junction_v + $junction_slope * ($temp - 27.0)}]
}

proc greenrail::sizer::mos {model w l fingers} {
    return [list model $model w $w l $l fingers $fingers]
}

# The whole sizing run on the tables in a folder, data/ unless given; returns
# a dict with sizes, figures and predictions
proc greenrail::sizer::run {domain {tables {}}} {
    variable nfet
    variable nfet_lvt
    variable pfet
    variable mim
    variable poly
    variable corners
    variable limit_share
    variable finger_width
    variable tlp_rise
    variable tlp_width
    variable vftlp_width

    if {$tables eq ""} {
        set tables [file join [root] data]
    }
    greenrail::tables::load $tables $corners
    check_corners $domain
    set figures [dict create]
    set sizes [dict create]

    # HBM source
    set hbm_peak [greenrail::hbm::peak_current [dict get $domain hbm_kv]]
    set hbm [greenrail::hbm::waveform [dict get $domain hbm_kv]]
    dict set figures hbm [dict create ideal_peak_a $hbm_peak decay_s [greenrail::hbm::decay] \
        rlc_peak_a [dict get $hbm peak_a] rise_s [dict get $hbm rise_s]]

    # Straps for both pulses
    set rise [greenrail::straps::allowed_rise [dict get $domain temp_max]]
    set straps [greenrail::straps::size [list [dict get $domain tlp_a] $tlp_width \
        [dict get $domain vftlp_a] $vftlp_width] $rise]
    dict set figures strap_rise_k $rise
    foreach layer [dict keys $straps] {
        dict set figures strap_density $layer tlp [greenrail::straps::density $layer $tlp_width $rise]
        dict set figures strap_density $layer vftlp [greenrail::straps::density $layer $vftlp_width $rise]
    }

    # Discharge width for the TLP row at slow_hot, both device types
    set tlp_a [dict get $domain tlp_a]
    set tlp_target [expr {$limit_share * [dict get $domain tlp_limit_v]}]
    set strap [list ::apply {{width current} {return $width}} [dict get $straps met4]]
    foreach {type model density} [list nfet_01v8 $nfet nfet_density nfet_01v8_lvt $nfet_lvt lvt_density] {
        set tlp [greenrail::discharge::size_tlp $tlp_a $tlp_target $finger_width \
            [list greenrail::sizer::$density slow_hot] $strap]
        set total [dict get $tlp width]
        dict set figures lvt_compare $type [dict create \
            tlp_width_um $total \
            density_3v_ff_hot [$density fast_hot 3.0 3.0] \
            off_ff_hot [greenrail::device::off $model $finger_width 0.15 fast_hot [vdd fast_hot]] \
            idle_a [expr {$total * [greenrail::device::off $model $finger_width 0.15 fast_hot [vdd fast_hot]]}]]
        if {$type eq "nfet_01v8"} {
            set tlp_design $tlp
        }
    }
    check_discharge_type [dict get $figures lvt_compare] $tlp_a
    dict set figures tlp $tlp_design

    # Very fast TLP designs, cheapest first; the first one whose driver, timer
    # and release close is taken
    set designs [vftlp_designs $domain $tlp_design $straps]
    set refusals {}
    set done 0
    foreach design $designs {
        if {[catch {size_driver $domain $sizes $figures $design $straps $hbm} result]} {
            lappend refusals [format "C_c %d um: %s" [dict get $design side] $result]
            continue
        }
        lassign $result sizes figures
        set done 1
        break
    }
    if {!$done} {
        error "sizer: no very fast TLP design closes the driver, timer and release; [join [lrange $refusals end-2 end] {; }]"
    }
    dict set figures refused $refusals

    check_devices $sizes

    # Idle current at fast_hot, device by device
    set currents [greenrail::idle::currents $sizes [list ::apply {{model w l} {
        greenrail::device::off $model $w $l fast_hot [greenrail::sizer::vdd fast_hot]
    }}]]
    set idle [greenrail::idle::check $currents]
    if {$idle > [dict get $domain leak_limit_ua] * 1e-6} {
        error "sizer: idle current $idle A is above the domain's leakage limit"
    }
    dict set figures idle [dict create sum $idle parts $currents]

    dict set sizes straps $straps
    dict set figures safe_area [greenrail::safe_area::run $domain $sizes $figures]
    set predict [dict create]
    foreach corner [lsort [greenrail::tables::corners]] {
        dict set predict $corner [greenrail::predict::at $domain $sizes $figures $corner]
    }
    return [dict create sizes $sizes figures $figures predict $predict]
}

# The discharge device is nfet_01v8 because nfet_01v8_lvt breaks the idle
# budget on its own. Where it would not, the choice is no longer the one the
# rest of the sizer is built for, so we stop.
proc greenrail::sizer::check_discharge_type {compare tlp_a} {
    set lvt_idle [dict get $compare nfet_01v8_lvt idle_a]
    set idle [dict get $compare nfet_01v8 idle_a]
    if {$idle > $greenrail::idle::budget} {
        error [format "sizer: the nfet_01v8 discharge device alone idles at %.2f uA, over the %.2f uA budget" \
            [expr {$idle * 1e6}] [expr {$greenrail::idle::budget * 1e6}]]
    }
    if {$lvt_idle <= $greenrail::idle::budget} {
        error [format "sizer: with tlp_a = %s A, nfet_01v8_lvt would idle at %.2f uA, within the %.2f uA budget, so the choice of nfet_01v8 needs a look" \
            $tlp_a [expr {$lvt_idle * 1e6}] [expr {$greenrail::idle::budget * 1e6}]]
    }
}

# Model bins and leakage rules for every MOS of the sizes
proc greenrail::sizer::check_devices {sizes} {
    dict for {key device} $sizes {
        if {![dict exists $device model] || ![greenrail::kit::is_mos [dict get $device model]]} {
            continue
        }
        foreach field {w l fingers} {
            if {![dict exists $device $field]} {
                error "sizer: $key has no $field"
            }
        }
        greenrail::kit::check_bin $key [dict get $device model] [dict get $device w] [dict get $device l]
        greenrail::kit::check_idle_rule $key [dict get $device model] [dict get $device l] [greenrail::idle::is_on $key]
    }
}

# Very fast TLP at ss and 125 C with the MIM at its low corner: for each C_c
# side that couples less than the step share onto the gate, the discharge
# width that meets the row with the pull-up's charge, cheapest first
proc greenrail::sizer::vftlp_designs {domain tlp_design straps} {
    variable nfet
    variable mim
    variable vftlp_share
    variable finger_width
    variable couple_sides
    variable fingers_max
    variable area_per_um
    variable vftlp_corner
    variable vftlp_rise
    variable pullup_junction
    set vftlp_a [dict get $domain vftlp_a]
    set overlap [pullup_overlap $vftlp_corner [dict get $domain vftlp_limit_v]]
    set target [expr {$vftlp_share * [dict get $domain vftlp_limit_v]}]
    set cgg [greenrail::device::gate $nfet $finger_width $vftlp_corner cgg 1.5 1.5]
    set cgd [greenrail::device::gate $nfet $finger_width $vftlp_corner cgd 1.5 1.5]
    set designs {}
    foreach side $couple_sides {
        set c_couple [greenrail::device::mim $mim $side $side $vftlp_corner]
        set fingers [dict get $tlp_design fingers]
        while {$fingers <= $fingers_max} {
            set total [expr {$fingers * $finger_width}]
            set pullup [pullup_width $total $c_couple $cgg $domain]
            set parts [dict create cgg $cgg cgd $cgd \
                fixed_coupling [expr {$pullup * $pullup_junction}] \
                fixed_load [expr {$pullup * ($pullup_junction + $overlap)}]]
            set resistance [expr {2.0 * [greenrail::discharge::side_resistance $finger_width $fingers [dict get $straps met4]]}]
            # A width that carries the current only above the search's range is too narrow
            if {[catch {greenrail::discharge::vftlp_peak $vftlp_a $total $c_couple $parts \
                    [list greenrail::sizer::pfet_current $vftlp_corner $pullup] [expr {$vftlp_rise / 0.8}] \
                    [list greenrail::sizer::nfet_density $vftlp_corner] $resistance $greenrail::sizer::pullup_start} peak options]} {
                if {[dict get $options -errorcode] ne {GREENRAIL DISCHARGE VFTLP_ABOVE}} {
                    return -options $options $peak
                }
                incr fingers 10
                continue
            }
            if {$peak <= $target} {
                break
            }
            incr fingers 10
        }
        if {$fingers > $fingers_max} {
            continue
        }
        set step [step_coupling $total $c_couple $pullup]
        if {$step > $greenrail::sizer::step_share} {
            continue
        }
        set cost [expr {[dict get $area_per_um discharge] * $total \
            + [dict get $area_per_um pullup] * $pullup + 0.5 * $side * $side}]
        lappend designs [dict create cost $cost pullup $pullup side $side fingers $fingers \
            peak $peak c_couple $c_couple parts $parts resistance $resistance step $step]
    }
    if {$designs eq ""} {
        error "sizer: no discharge width up to [expr {$fingers_max * $finger_width}] um with the C_c tried meets the very fast TLP row at $vftlp_corner below the step share"
    }
    return [greenrail::pick::ascending $designs cost]
}

# Share of a supply step that lands on the gate at slow_cold: C_c, the discharge
# C_gd and the pull-up's drain junction against the whole gate, at zero bias as
# the gate starts from VSS. At vdd_min and cold the driver needs some 20 ns to
# take the gate, and meanwhile the pull-down carries a gate that started above
# half of the step through half, which ends the on-time at once.
proc greenrail::sizer::step_coupling {total c_couple pullup} {
    variable nfet
    variable finger_width
    variable pullup_junction
    set corner slow_cold
    set overlap [pullup_overlap $corner 0.0]
    set cgg [greenrail::device::gate $nfet $finger_width $corner cgg 0.0 0.0]
    set cgd [greenrail::device::gate $nfet $finger_width $corner cgd 0.0 0.0]
    set c_couple [expr {$c_couple * [greenrail::device::mim $greenrail::sizer::mim 20 20 $corner] \
        / [greenrail::device::mim $greenrail::sizer::mim 20 20 $greenrail::sizer::vftlp_corner]}]
    return [expr {($c_couple + $total * $cgd + $pullup * $pullup_junction) \
        / ($c_couple + $total * $cgg + $pullup * ($pullup_junction + $overlap))}]
}

# C_gd per um (F/um) of the pull-up to b, with b held at VSS while the gate
# swings from VSS to a rail of v: the table's C_gd at |V_gs| = v, averaged over
# |V_ds| from v down to 0. It rises from about 0.07 fF/um in saturation to
# 0.7 fF/um once the gate has caught up with the rail. At v = 0 it is the
# zero-bias value.
proc greenrail::sizer::pullup_overlap {corner v} {
    variable pfet
    if {![string is double -strict $v] || $v < 0} {
        error "sizer: pull-up rail '$v' V is not a voltage"
    }
    set read [list ::apply {{model corner vsg vsd} {
        greenrail::device::gate $model 10 $corner cgd $vsg $vsd 0.18
    }} $pfet $corner $v]
    if {$v == 0} {
        return [{*}$read 0.0]
    }
    set steps 40
    set sum [expr {([{*}$read 0.0] + [{*}$read $v]) / 2.0}]
    for {set index 1} {$index < $steps} {incr index} {
        set sum [expr {$sum + [{*}$read [expr {$v * $index / double($steps)}]]}]
    }
    return [expr {$sum / $steps}]
}

# Driver, detector, timer and release for one very fast TLP design; returns
# {sizes figures} or stops with the reason
proc greenrail::sizer::size_driver {domain sizes figures design straps hbm} {
    variable nfet
    variable pfet
    variable pfet_lvt
    variable mim
    variable poly
    variable corners
    variable finger_width
    variable tlp_rise
    variable vftlp_rise
    variable taper
    variable b_rise_time
    variable detect_widths
    variable detect_length
    variable trigger_feedback_widths
    variable stack_choices
    variable trip_share
    variable pulldown_lengths
    variable pulldown_counts

    dict set figures vftlp $design
    set fingers [dict get $design fingers]
    set total [expr {$fingers * $finger_width}]
    set tlp_a [dict get $domain tlp_a]
    dict set sizes discharge [mos $nfet $finger_width 0.15 $fingers]
    set pullup [dict get $design pullup]
    dict set sizes pullup [mos $pfet 10 0.18 [expr {$pullup / 10}]]
    dict set sizes c_couple [list model $mim w [dict get $design side] l [dict get $design side]]
    dict set figures tlp path_ohm [expr {2.0 * [greenrail::discharge::side_resistance $finger_width $fingers [dict get $straps met4]]}]
    dict set figures tlp density_a_um [expr {$tlp_a / $total}]

    # Taper: inv_n holds b at VSS through the very fast edge so that the pull-up
    # conducts from the start, and inv_p lifts b on the sagged rail for the release
    set inv_n [expr {max(1, int(ceil($pullup / double($taper) / 5.0)))}]
    dict set sizes inv_n [mos $nfet 5 0.15 $inv_n]
    set v_sag [sagged_rail slow_cold $total]
    set b_load [b_load [dict replace $sizes pulldown [largest_pulldown]] slow_cold]
    dict set sizes inv_p [mos $pfet_lvt [inv_p_width $b_load $v_sag slow_cold] 0.35 1]

    # nand_px lifts a, the gate of inv_n and inv_p, to the very fast row's
    # limit within the edge at slow_hot, so that inv_n is on before b follows VDD
    set a_load [a_load $sizes slow_hot]
    dict set sizes nand_px [table_pmos [edge_width $a_load $domain]]

    # Gate capacitance the pull-down discharges
    set c_gate [expr {$total * [dict get $design parts cgg] + [capacitor [dict get $sizes c_couple] slow_hot] \
        + [dict get $design parts fixed_load]}]
    dict set figures gate_capacitance $c_gate

    # Fixed parts of the detector, the timer switch, the Schmitt stage and its buffer
    dict set sizes detect_n [mos $nfet 0.42 4 1]
    dict set sizes switch [mos $nfet 4 0.15 1]
    dict set sizes trigger_n [mos $nfet 2 0.15 1]
    dict set sizes trigger_series [mos $nfet 2 0.15 1]
    dict set sizes trigger_p [mos $pfet 4 0.18 1]
    dict set sizes buffer_n [mos $nfet 1 0.15 1]
    dict set sizes buffer_p [mos $pfet_lvt 4 0.35 1]
    # done starts at VSS on a very fast edge until buffer_p lifts it, so
    # nand_pd helps nand_px lift a. At 40 um the schematic's very fast TLP
    # peak at ss, 125 C with the MIM low was 3.61 V, at 4 um 3.76 V.
    dict set sizes nand_pd [table_pmos 40]
    set c_delay [list model $mim w 22 l 22]
    dict set sizes c_delay $c_delay
    set c_detect [list model $mim w 15 l 15]
    dict set sizes c_detect $c_detect
    set ramp_slope [expr {[dict get $domain vdd_max] / ([dict get $domain ramp_us] * 1e-6)}]
    set ramp_duration [expr {[dict get $domain ramp_us] * 1e-6}]
    set trip_ceiling [expr {$trip_share * ([dict get $domain tlp_limit_v] - [dict get $domain vdd_max])}]

    # NAND stack, the Schmitt stage's feedback and the pull-down together: of
    # the choices that pass the detector order, the release check and the
    # ramp, take the widest timer window
    set chosen ""
    set candidates {}
    set refusals {}
    foreach stack $stack_choices {
        lassign $stack stack_model stack_width stack_length
        dict set sizes nand_nx [mos $stack_model $stack_width $stack_length 1]
        dict set sizes nand_nd [mos $stack_model $stack_width 0.5 1]
        if {[catch {detector_width $sizes $trip_ceiling [dict get $domain vdd_min]} detect_p]} {
            lappend refusals $detect_p
            continue
        }
        dict set sizes detect_p [table_pmos $detect_p $detect_length]
        set trips [dict create]
        foreach corner $corners {
            dict set trips $corner [detector_trip $sizes $corner [vdd $corner]]
        }
        set trip_least [lindex [greenrail::pick::span [dict values $trips]] 0]
        if {[catch {detect_design $sizes $ramp_slope $ramp_duration $trip_least} detect]} {
            lappend refusals $detect
            continue
        }
        dict set sizes r_detect [dict get $detect r_detect]
        foreach width $trigger_feedback_widths {
            dict set sizes trigger_feedback [mos $nfet $width 0.15 1]
            foreach length $pulldown_lengths {
                foreach count $pulldown_counts {
                    dict set sizes pulldown [mos $nfet 0.42 $length $count]
                    if {[catch {
                        set checks [release_all $sizes $total $c_gate]
                        set ramp [ramp_check $domain $sizes $total]
                        set window [timer_window $domain $sizes $total $c_gate]
                    } message]} {
                        lappend refusals $message
                        continue
                    }
                    lappend candidates [dict create width [expr {[dict get $window greatest] / [dict get $window least]}] \
                        sizes $sizes checks $checks window $window ramp $ramp trips $trips detect $detect]
                }
            }
        }
    }
    # The stepped ramp is the slow check, so it runs on the widest windows first
    foreach candidate [lreverse [greenrail::pick::ascending $candidates width]] {
        set trial [dict get $candidate sizes]
        dict set trial r_delay [resistor_for [dict get $candidate window centre] [capacitor $c_delay tt] tt]
        if {[catch {ramp_stepped_check $domain $trial $total} stepped]} {
            lappend refusals $stepped
            continue
        }
        set chosen [dict replace $candidate stepped $stepped]
        break
    }
    if {$chosen eq ""} {
        error "no NAND stack, Schmitt feedback and pull-down pass; last refusals: [join [lrange $refusals end-1 end] {; }]"
    }
    set sizes [dict get $chosen sizes]
    dict set figures trip [dict get $chosen trips]
    dict set figures release [dict get $chosen checks]
    dict set figures ramp [dict get $chosen ramp]
    dict set figures ramp_stepped [dict remove [dict get $chosen stepped] states]
    set detect [dict get $chosen detect]
    dict set figures detect_window [dict get $detect window]
    dict set figures detect_spread [dict get $detect spread]
    set window [dict get $chosen window]
    dict set figures timer $window
    dict set sizes r_delay [resistor_for [dict get $window centre] [capacitor $c_delay tt] tt]
    dict set figures timer_ends [timer_ends $domain $sizes $total $c_gate]
    foreach corner $corners {
        dict set figures switch_share $corner [expr {[trigger_point $sizes $corner] / [vdd $corner]}]
        dict set figures order $corner [expr {[nand_trip $sizes $corner] - [dict get $figures trip $corner]}]
    }

    # Edge and level terms
    foreach corner $corners {
        set rc [detect_rc $sizes $corner ""]
        dict set figures edge ramp $corner [greenrail::detection::edge_voltage $rc $ramp_slope $ramp_duration]
    }
    set rc_fast [detect_rc $sizes fast_hot [temp fast_hot]]
    dict set figures level tlp [greenrail::detection::level_fraction $rc_fast $tlp_rise]
    dict set figures level vftlp [greenrail::detection::level_fraction $rc_fast $vftlp_rise]
    dict set figures level hbm [greenrail::detection::level_fraction $rc_fast [dict get $hbm rise_s]]

    # Ratio r and V_p at every corner, On-Chip ESD Protection Design: Optimized
    # Clamps, section 5.1.1.2, equations 5.7 and 5.5
    foreach corner $corners {
        set supply [vdd $corner]
        set r_switch [greenrail::detection::switch_resistance \
            [list ::apply {{corner v_gs v} {greenrail::sizer::switch_current $corner 4 $v_gs $v}} $corner $supply] $supply]
        set c_value [capacitor $c_delay $corner]
        set rc [detect_rc $sizes $corner [temp $corner]]
        set ratio [greenrail::detection::ratio $rc $r_switch $c_value]
        set v_m [reset_point $sizes $corner $supply]
        set t_on [greenrail::detection::on_time $rc $supply 0.0 $v_m]
        set v_p [greenrail::timer::cap_voltage $supply $t_on $r_switch $c_value]
        # The same section asks V_p above e times V_DD - V_sw. We hold V_p to
        # 1.5 times that and report whether the section's bound holds.
        set headroom [expr {$v_p / ($supply * (1.0 - [dict get $figures switch_share $corner]))}]
        if {$headroom <= 1.5} {
            error [format "V_p = %.3f V at %s is only %.2f times V_DD - V_sw, too little for the timer to hold" $v_p $corner $headroom]
        }
        if {$v_p > [dict get $domain vftlp_limit_v]} {
            error "V_p = $v_p V at $corner is above the gate and MIM limit"
        }
        dict set figures ratio $corner [dict create r $ratio r_switch $r_switch t_detect $t_on v_p $v_p \
            headroom $headroom equation_5_6 [expr {$headroom > exp(1.0)}]]
    }
    return [list $sizes $figures]
}

# Detection R C window at tt and R_detect for C_detect at 15 um a side, which
# keeps the gates on x to a few % of it
proc greenrail::sizer::detect_design {sizes ramp_slope ramp_duration trip_least} {
    variable poly
    variable mim
    variable tlp_rise
    set probe_r [list model $poly w 0.35 l 100 segments 1]
    set probe_c [list model $mim w 20 l 20]
    set rc_tt [expr {[resistor $probe_r tt ""] * [capacitor $probe_c tt]}]
    set values {}
    foreach condition [release_conditions] {
        lassign $condition name devices passives temp
        foreach with_tc {0 1} {
            lappend values [expr {[resistor $probe_r $passives [expr {$with_tc ? $temp : ""}]] * [capacitor $probe_c $passives] / $rc_tt}]
        }
    }
    lassign [greenrail::pick::span $values] spread_low spread_high
    lassign [greenrail::detection::rc_window $tlp_rise $spread_low $spread_high $ramp_slope $ramp_duration $trip_least] least greatest
    set centre [expr {sqrt($least * $greatest)}]
    set c_detect [dict get $sizes c_detect]
    return [dict create window [list $least $greatest $centre] spread [list $spread_low $spread_high] \
        r_detect [resistor_for $centre [capacitor $c_detect tt] tt]]
}

# Sizes alone, for callers that want only the checked sizes
proc greenrail::size {domain} {
    return [dict get [greenrail::sizer::run $domain] sizes]
}

# Last pull-up, in 10 um fingers: on its own it lifts the whole gate load to the
# very fast row's limit within the edge at slow_hot, with b held at VSS by inv_n
proc greenrail::sizer::pullup_width {total c_couple cgg domain} {
    variable pullup_junction
    set load [expr {$total * $cgg + $c_couple}]
    set own [expr {$pullup_junction + [pullup_overlap slow_hot [dict get $domain vftlp_limit_v]]}]
    set width [edge_width $load $domain $own]
    return [expr {int(ceil($width / 10.0)) * 10}]
}

# Width (um) of a pfet_01v8 at L 0.18 um that lifts a load to the very fast
# row's limit within the whole edge (0 to 100 %) at slow_hot, at half the limit
# across it; own is the device's own load per um of width
proc greenrail::sizer::edge_width {load domain {own 0.0}} {
    variable vftlp_rise
    set limit [dict get $domain vftlp_limit_v]
    set edge [expr {$vftlp_rise / 0.8}]
    set per_um [pfet_current slow_hot 1.0 $limit [expr {$limit / 2.0}]]
    set room [expr {$edge * $per_um - $limit * $own}]
    if {$load <= 0 || $room <= 0} {
        error "sizer: no pfet_01v8 lifts $load F to $limit V within [expr {$edge * 1e12}] ps at slow_hot"
    }
    return [expr {int(ceil($load * $limit / $room))}]
}

# pfet_01v8 at L 0.18 um of at least the given width, the least total drawn in
# fingers of a width that the off tables hold, so the idle sum reads the drawn width
proc greenrail::sizer::table_pmos {width {length 0.18}} {
    variable pfet
    if {![string is double -strict $width] || $width <= 0} {
        error "sizer: PMOS width '$width' um is not positive"
    }
    set best ""
    foreach finger {1 2 4 10} {
        set count [expr {int(ceil($width / double($finger) - 1e-9))}]
        if {$finger < 4 && $count > 1} {
            continue
        }
        set drawn [expr {$count * $finger}]
        if {$best eq "" || $drawn < [lindex $best 0] || ($drawn == [lindex $best 0] && $count < [lindex $best 2])} {
            set best [list $drawn $finger $count]
        }
    }
    return [mos $pfet [lindex $best 1] $length [lindex $best 2]]
}

# C_gg per um (F/um) of a MOS from the sizes, on at |V_gs| = 1 V with V_ds = 0,
# from the gate table of its model and length nearest to its finger width.
# The tables hold NMOS gates at L 0.15 um alone, so a longer NMOS (the weak
# pull-down) is that entry scaled by its length. The scale counts the overlap
# again for every 0.15 um and overstates a 4 um gate by about half, which errs
# towards a wider inv_p and a later release.
proc greenrail::sizer::gate_per_um {device corner} {
    lassign [gate_entry $device $corner] width length scale
    return [expr {$scale * [greenrail::device::gate [dict get $device model] $width $corner cgg 1.0 0.0 $length]}]
}

# Gate table entry for a MOS: the held finger width nearest its own, the
# length read and the factor on the per-um figure. An NMOS longer than the
# tables hold is read at L 0.15 um and scaled by its length, and so is a PMOS
# at L 0.18 um where scale_pmos is set.
proc greenrail::sizer::gate_entry {device corner {scale_pmos 0}} {
    variable nfet
    set model [dict get $device model]
    set length [dict get $device l]
    set scale 1.0
    set held [gate_widths $model $length $corner]
    if {$held eq "" && $model eq $nfet && $length > 0.15} {
        set scale [expr {$length / 0.15}]
        set length 0.15
        set held [gate_widths $model $length $corner]
    }
    if {$held eq "" && $scale_pmos && [string match *pfet* $model]} {
        set held [gate_widths $model 0.18 $corner]
        set scale [expr {$length / 0.18}]
        set length 0.18
    }
    if {$held eq ""} {
        error "sizer: the gate tables hold no $model at L $length um"
    }
    return [list [greenrail::pick::nearest $held [dict get $device w]] $length $scale]
}

# Finger widths that the gate tables hold for a model and length
proc greenrail::sizer::gate_widths {model length corner} {
    return [lmap key [greenrail::tables::sizes gate $corner] {
        if {[lindex $key 0] ne $model || abs([lindex $key 2] - $length) > 1e-9} continue
        lindex $key 1
    }]
}

# Gate capacitance (F) of a MOS from the sizes: finger width times fingers times C_gg per um
proc greenrail::sizer::gate_load {sizes key corner} {
    return [expr {[drawn_width $sizes $key] * [gate_per_um [dict get $sizes $key] $corner]}]
}

# Load on a: the gates of inv_n and inv_p
proc greenrail::sizer::a_load {sizes corner} {
    return [expr {[gate_load $sizes inv_n $corner] + [gate_load $sizes inv_p $corner]}]
}

# Load on b: the gates of the pull-up and the pull-down
proc greenrail::sizer::b_load {sizes corner} {
    return [expr {[gate_load $sizes pullup $corner] + [gate_load $sizes pulldown $corner]}]
}

# Pull-down choice with the most gate area, for sizing inv_p before the
# pull-down is picked
proc greenrail::sizer::largest_pulldown {} {
    variable nfet
    variable pulldown_lengths
    variable pulldown_counts
    set length [tcl::mathfunc::max {*}$pulldown_lengths]
    set count [tcl::mathfunc::max {*}$pulldown_counts]
    return [mos $nfet 0.42 $length $count]
}

# inv_p width (um): the narrowest whose own drive at |V_gs| = |V_ds| = v lifts
# the load on b through half of v within the rise time. The drive per um is
# read at each width tried, as narrow fingers differ from wide ones.
proc greenrail::sizer::inv_p_width {load v corner} {
    variable pfet_lvt
    variable b_rise_time
    if {![string is double -strict $load] || $load <= 0} {
        error "sizer: load on b '$load' F is not positive"
    }
    set need [expr {$load * $v / 2.0 / $b_rise_time}]
    set widths [lsort -real -unique [lmap key [greenrail::tables::sizes drive $corner] {
        if {[lindex $key 0] ne $pfet_lvt || abs([lindex $key 2] - 0.35) > 1e-9} continue
        lindex $key 1
    }]]
    foreach width $widths {
        if {$width * [greenrail::device::drive $pfet_lvt $width 0.35 $corner $v] >= $need} {
            return [format %g $width]
        }
    }
    error [format "sizer: no %s at L 0.35 um up to %s um in the drive tables lifts %.0f fF on b within %.0f ns at %s" \
        $pfet_lvt [lindex $widths end] [expr {$load * 1e15}] [expr {$b_rise_time * 1e9}] $corner]
}

# Current (A) of a MOS from the sizes at |V_gs| = |V_ds| = v
proc greenrail::sizer::device_drive {sizes key corner v} {
    set device [dict get $sizes $key]
    set width [expr {[dict get $device w] * [dict get $device fingers]}]
    if {$v <= 0} {
        return 0.0
    }
    set model [dict get $device model]
    set length [dict get $device l]
    return [expr {$width * [greenrail::device::long_drive $model \
        [drive_width $model [dict get $device w] $length $corner] $length $corner $v]}]
}

# Finger width at which the drive table is read: the device's own where the
# table holds it, else the widest held at that model and length (pfet_01v8 at
# L 0.18 um is held at 1 and 10 um only)
proc greenrail::sizer::drive_width {model width length corner} {
    set held {}
    foreach key [greenrail::tables::sizes drive $corner] {
        lassign $key have_model have_width have_length
        if {$have_model ne $model || abs($have_length - $length) > 1e-9} {
            continue
        }
        if {abs($have_width - $width) < 1e-9} {
            return $width
        }
        lappend held $have_width
    }
    if {$held eq ""} {
        return $width
    }
    return [tcl::mathfunc::max {*}$held]
}

# Whole width (um) of a MOS: finger width times fingers
proc greenrail::sizer::drawn_width {sizes key} {
    return [expr {[dict get $sizes $key w] * [dict get $sizes $key fingers]}]
}

# Stack current with x at vx and d at vd
proc greenrail::sizer::stack_current {sizes corner vx vd} {
    return [greenrail::driver::series [device_drive $sizes nand_nx $corner $vx] \
        [device_drive $sizes nand_nd $corner $vd]]
}

# Threshold on d of the Schmitt stage on a rail of the given voltage (the
# corner's supply by default), rising where the timer ends and falling where a
# dip of d would start it
proc greenrail::sizer::trigger_point {sizes corner {supply {}} {direction rise}} {
    if {$supply eq ""} {
        set supply [vdd $corner]
    }
    set parts [dict create]
    foreach part {trigger_n trigger_series trigger_p buffer_n buffer_p} {
        set device [dict get $sizes $part]
        if {[dict get $device fingers] != 1} {
            error "sizer: $part has [dict get $device fingers] fingers; the trigger tables hold one"
        }
        dict set parts $part [list [dict get $device model] [dict get $device w] [dict get $device l]]
    }
    set feedback [dict get $sizes trigger_feedback]
    if {[dict get $feedback fingers] != 1} {
        error "sizer: trigger_feedback has [dict get $feedback fingers] fingers; the trigger tables hold one"
    }
    return [greenrail::tables::trigger_threshold [list [dict get $feedback model] [dict get $feedback w] [dict get $feedback l]] \
        $parts $corner $direction $supply]
}

# Mismatch sigma of the Schmitt stage's rising threshold on d. We take the V_th
# spread of each of its four devices as a whole shift of the threshold and add
# them in quadrature, which bounds what ngspice gives over the kit's mismatch.
proc greenrail::sizer::trigger_sigma {sizes} {
    set sum 0.0
    foreach key {trigger_n trigger_series trigger_p trigger_feedback} {
        set device [dict get $sizes $key]
        set sigma [greenrail::kit::vth_sigma [dict get $device model] [dict get $device w] \
            [dict get $device l] [dict get $device fingers]]
        set sum [expr {$sum + $sigma * $sigma}]
    }
    return [expr {sqrt($sum)}]
}

# Trip voltage VDD - v(x) of the detector and of the NAND's input on x, with x
# held at the old supply x_old and, for the NAND, d at the rail
proc greenrail::sizer::detector_trip {sizes corner x_old} {
    return [greenrail::detection::trip_voltage \
        [list greenrail::sizer::chain_current $corner [dict get $sizes detect_p]] \
        [list ::apply {{sizes corner vgs vds} {
            greenrail::sizer::device_drive $sizes detect_n $corner $vgs
        }} $sizes $corner] $x_old]
}

proc greenrail::sizer::nand_trip {sizes corner} {
    set supply [vdd $corner]
    return [greenrail::detection::trip_voltage \
        [list greenrail::sizer::chain_current $corner [dict get $sizes nand_px]] \
        [list ::apply {{sizes corner supply vgs vds} {
            greenrail::sizer::stack_current $sizes $corner $vgs $supply
        }} $sizes $corner $supply] $supply]
}

# detect_p: the narrowest choice whose detector trips ahead of the NAND's input
# on x at every corner. If the NAND trips first in a powered event, the clamp
# pulls the rail below x before the switch has emptied C_delay, and the timer
# never holds the gate.
proc greenrail::sizer::detector_width {sizes ceiling vdd_min} {
    variable detect_widths
    variable detect_length
    variable order_margin
    variable corners
    variable bottom_trip_share
    foreach {name value} [list ceiling $ceiling vdd_min $vdd_min] {
        if {![string is double -strict $value] || $value <= 0} {
            error "the detector's $name '$value' is not a positive voltage"
        }
    }
    set bottom [expr {$bottom_trip_share * $vdd_min}]
    foreach width $detect_widths {
        dict set sizes detect_p [table_pmos $width $detect_length]
        set reason ""
        foreach corner $corners {
            set trip [detector_trip $sizes $corner [vdd $corner]]
            if {[nand_trip $sizes $corner] - $trip < $order_margin} {
                set reason [format "does not trip %.3f V ahead of the NAND at %s" $order_margin $corner]
                break
            }
            if {$trip > $ceiling} {
                set reason [format "trips at %.3f V at %s, over %.3f V" $trip $corner $ceiling]
                break
            }
            if {[vdd $corner] <= $vdd_min + 1e-9 && $trip > $bottom} {
                set reason [format "trips at %.3f V at %s, over %.3f V on the bottom supply" $trip $corner $bottom]
                break
            }
        }
        if {$reason eq ""} {
            return $width
        }
    }
    error "the detector $reason with detect_p up to [lindex $detect_widths end] um"
}

# x at which the detector resets with the rail at v: the trip voltage with x as the old supply
proc greenrail::sizer::reset_point {sizes corner v} {
    variable reset_cache
    set key [list [dict get $sizes detect_p] [dict get $sizes detect_n] $corner $v]
    if {[info exists reset_cache($key)]} {
        return $reset_cache($key)
    }
    set low 0.0
    set high $v
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {$v - $middle > [detector_trip $sizes $corner $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set reset_cache($key) [expr {($low + $high) / 2.0}]
    return $reset_cache($key)
}

# R_detect C_detect at a corner, with the resistor TC at temp when temp is given
proc greenrail::sizer::detect_rc {sizes corner temp} {
    return [expr {[resistor [dict get $sizes r_detect] $corner $temp] * [capacitor [dict get $sizes c_detect] $corner]}]
}

# Resistor of total resistance rc / c at a corner, in pieces of at most the longest piece
proc greenrail::sizer::resistor_for {rc c corner} {
    variable poly
    variable resistor_piece_max
    lassign [greenrail::tables::sheet_resistance $poly $corner] square ends
    set target [expr {$rc / $c}]
    set segments 1
    while 1 {
        set piece [expr {($target / $segments - $ends) * 0.35 / $square}]
        if {$piece <= $resistor_piece_max} {
            break
        }
        incr segments
    }
    set length [expr {round($piece * $segments * 100.0) / 100.0}]
    # Round the total so every piece lands on the 0.01 um grid
    set length [expr {round($length / $segments / 0.01) * 0.01 * $segments}]
    return [list model $poly w 0.35 l [format %.2f $length] segments $segments]
}

# Release conditions: every corner, and ff at vdd_max with high passives at both
# temperature ends, where R_detect C_detect is largest for the fastest devices
proc greenrail::sizer::release_conditions {} {
    return {
        {tt tt tt 27}
        {slow_cold slow_cold slow_cold -40}
        {slow_hot slow_hot slow_hot 125}
        {fast_hot fast_hot fast_hot 125}
        {fast_cold fast_cold fast_cold -40}
        {ff_high_passives_cold fast_cold slow_cold -40}
        {ff_high_passives_hot fast_hot slow_hot 125}
    }
}

# Pull-down current with its gate b on a rail of v
proc greenrail::sizer::pulldown_current {sizes corner v} {
    return [device_drive $sizes pulldown $corner $v]
}

# Gate fall from the sagged rail to half of it
proc greenrail::sizer::gate_fall {sizes corner total c_gate} {
    set v_on [sagged_rail $corner $total]
    set current [pulldown_current $sizes $corner $v_on]
    return [list $v_on [greenrail::driver::fall_time $c_gate [expr {$v_on / 2.0}] $current]]
}

proc greenrail::sizer::release_all {sizes total c_gate} {
    set checks [dict create]
    foreach condition [release_conditions] {
        lassign $condition name devices passives temp
        lassign [gate_fall $sizes $devices $total $c_gate] v_on fall
        set supply [vdd $devices]
        set recovery [expr {$supply - $v_on}]
        set rc [detect_rc $sizes $passives $temp]
        set trip [detector_trip $sizes $devices $v_on]
        set lag [greenrail::driver::release_check $name $rc $recovery $fall $trip]
        dict set checks $name [dict create v_on $v_on recovery $recovery fall $fall rc $rc trip $trip lag $lag \
            least_fall [greenrail::driver::least_fall $rc $recovery $trip]]
    }
    return $checks
}

# Ramp row: C_c and the discharge C_gd carry the gate up with the rail until the
# pull-down, its gate b on the rail, sinks their current; the discharge device
# then conducts at the shared gate voltage. Worst of the corners.
proc greenrail::sizer::ramp_check {domain sizes total} {
    variable corners
    set limit [expr {[dict get $domain ramp_limit_ma] * 1e-3}]
    set rows [lmap corner $corners {ramp_at $domain $sizes $total $corner}]
    set worst [greenrail::pick::greatest $rows current]
    if {[dict get $worst current] > $limit} {
        error [format "the ramp reaches %.2f mA at %s (gate %.2f V with the rail at %.2f V), over %.2f mA" \
            [expr {[dict get $worst current] * 1e3}] [dict get $worst corner] [dict get $worst gate] \
            [dict get $worst hold] [expr {$limit * 1e3}]]
    }
    return $worst
}

# Ramp current at one corner, with the rail where the pull-down holds the gate
proc greenrail::sizer::ramp_at {domain sizes total corner} {
    variable nfet
    variable finger_width
    variable pullup_junction
    set slope [expr {[dict get $domain vdd_max] / ([dict get $domain ramp_us] * 1e-6)}]
    set pullup [expr {[dict get $sizes pullup w] * [dict get $sizes pullup fingers]}]
    set c_couple [capacitor [dict get $sizes c_couple] $corner]
    set cgg [greenrail::device::gate $nfet $finger_width $corner cgg 0.0 0.0]
    set cgd [greenrail::device::gate $nfet $finger_width $corner cgd 0.0 0.0]
    set coupling [expr {$c_couple + $total * $cgd + $pullup * $pullup_junction}]
    set overlap [pullup_overlap $corner 0.0]
    set share [expr {$coupling / ($c_couple + $total * $cgg + $pullup * ($pullup_junction + $overlap))}]
    set hold [greenrail::discharge::hold_voltage [list greenrail::sizer::pulldown_current $sizes $corner] \
        [expr {$coupling * $slope}] [dict get $domain vdd_max]]
    set current [greenrail::discharge::ramp_current $total $share $hold \
        [list greenrail::device::low_density $nfet $finger_width $corner]]
    return [dict create corner $corner current $current hold $hold gate [expr {$share * $hold}] share $share]
}

# Ramp row stepped through the whole chain at one table corner: the rail
# rises to vdd_max over ramp_us and holds for half of that, x lags through
# R_detect C_detect, d is held under the rail by C_delay against the switch,
# and o1, a, b and the gate each move through their own capacitance to the
# rail and to VSS. R_detect is taken with
# the kit's TC or without it, whichever is larger, since a longer lag on x
# turns the detector on sooner.
proc greenrail::sizer::ramp_stepped {domain sizes total corner {every 0}} {
    variable nfet
    variable finger_width
    variable pullup_junction
    set top [dict get $domain vdd_max]
    set rise [expr {[dict get $domain ramp_us] * 1e-6}]
    set parts [dict create]
    foreach key {detect_p detect_n switch nand_px nand_pd nand_nx nand_nd inv_p inv_n pullup pulldown discharge} {
        dict set parts $key [dict get $sizes $key]
    }
    set pullup [drawn_width $sizes pullup]
    set c_couple [capacitor [dict get $sizes c_couple] $corner]
    set cgg [greenrail::device::gate $nfet $finger_width $corner cgg 0.0 0.0]
    set cgd [greenrail::device::gate $nfet $finger_width $corner cgd 0.0 0.0]
    set r_detect [expr {max([resistor [dict get $sizes r_detect] $corner ""], \
        [resistor [dict get $sizes r_detect] $corner [temp $corner]])}]
    set circuit [dict create {*}[ramp_nodes $sizes $corner] \
        r_detect $r_detect c_detect [capacitor [dict get $sizes c_detect] $corner] \
        r_delay [resistor [dict get $sizes r_delay] $corner ""] c_delay [capacitor [dict get $sizes c_delay] $corner] \
        c_gate [expr {$c_couple + $total * $cgg + $pullup * ($pullup_junction + [pullup_overlap $corner 0.0])}] \
        c_coupled [expr {$c_couple + $total * $cgd + $pullup * $pullup_junction}]]
    dict set circuit threshold [list greenrail::sizer::ramp_floor $sizes $corner]
    set peak [greenrail::ramp::run [list greenrail::sizer::chain_current $corner] $parts $circuit $top $rise [expr {$rise / 2.0}] $every]
    dict set peak corner $corner
    return $peak
}

# Falling threshold of the Schmitt stage on a ramping rail. The trigger tables
# start at a 0.7 V rail, below which the stage stops switching back at the
# cold corners, so a lower rail takes the first row's share of the rail.
proc greenrail::sizer::ramp_floor {sizes corner rail} {
    set feedback [dict get $sizes trigger_feedback]
    set first [lindex [dict get [greenrail::tables::entry trigger [dict get $feedback model] [dict get $feedback w] \
        [dict get $feedback l] $corner] v] 0]
    if {$rail < $first} {
        return [expr {$rail / $first * [trigger_point $sizes $corner $first fall]}]
    }
    return [trigger_point $sizes $corner $rail fall]
}

# Gate capacitance (F) of a MOS of the sizes with its gate at VSS, where a
# stage's input sits while the rail is low: C_gg, or with kind cgd the part
# to a drain held vds above the source
proc greenrail::sizer::zero_gate {sizes key corner {kind cgg} {vds 0.0}} {
    set device [dict get $sizes $key]
    lassign [gate_entry $device $corner 1] width length scale
    if {$kind eq "cgd"} {
        set scale 1.0
    }
    return [expr {$scale * [drawn_width $sizes $key] * [greenrail::device::gate [dict get $device model] $width $corner $kind 0.0 $vds $length]}]
}

# Capacitances of o1, a and b to the rail and to VSS while the rail ramps. A
# PMOS gate sits on the rail through its source and well, an NMOS gate on VSS
# but for its overlap to a drain that follows the rail, and each PMOS drain
# junction is on the well.
proc greenrail::sizer::ramp_nodes {sizes corner} {
    set junction [list ::apply {{sizes keys} {
        set sum 0.0
        foreach key $keys {
            set sum [expr {$sum + $greenrail::sizer::pullup_junction * [greenrail::sizer::drawn_width $sizes $key]}]
        }
        return $sum
    }} $sizes]
    set overlap [list ::apply {{sizes corner key} {
        greenrail::sizer::zero_gate $sizes $key $corner cgd 0.5
    }} $sizes $corner]
    set switch_rest [expr {[zero_gate $sizes switch $corner] - [{*}$overlap switch]}]
    set inv_n_rest [expr {[zero_gate $sizes inv_n $corner] - [{*}$overlap inv_n]}]
    return [dict create \
        c_o1 [list [expr {[{*}$junction detect_p] + [{*}$overlap detect_p] + [{*}$overlap switch]}] \
            [expr {max(0.0, $switch_rest) + [{*}$junction detect_n]}]] \
        c_a [list [expr {[{*}$junction {nand_px nand_pd}] + [{*}$overlap nand_px] + [{*}$overlap nand_pd] \
                + [zero_gate $sizes inv_p $corner] + [{*}$overlap inv_n]}] \
            [expr {max(0.0, $inv_n_rest) + [{*}$junction nand_nx]}]] \
        c_b [list [expr {[zero_gate $sizes pullup $corner] + [{*}$junction inv_p]}] \
            [expr {[zero_gate $sizes pulldown $corner] + [{*}$junction inv_n]}]]]
}

# Ramp row over every table corner; returns the worst or stops with it
proc greenrail::sizer::ramp_stepped_check {domain sizes total} {
    variable ramp_share
    set limit [expr {$ramp_share * [dict get $domain ramp_limit_ma] * 1e-3}]
    set rows [lmap corner [greenrail::tables::corners] {ramp_stepped $domain $sizes $total $corner}]
    set worst [greenrail::pick::greatest $rows current]
    if {[dict get $worst current] > $limit} {
        error [format "the stepped ramp reaches %.2f mA at %s (rail %.2f V, o1 %.2f V, d %.2f V, a %.2f V, gate %.2f V), over %.2f mA, %.0f %% of the ramp row" \
            [expr {[dict get $worst current] * 1e3}] [dict get $worst corner] [dict get $worst rail] \
            [dict get $worst o1] [dict get $worst d] [dict get $worst a] [dict get $worst gate] [expr {$limit * 1e3}] \
            [expr {$ramp_share * 100}]]
    }
    return $worst
}

# Drain current (A) of a device of the sizes at |V_gs| and |V_ds|, from the
# chain tables at the held finger width nearest its own
proc greenrail::sizer::chain_current {corner device vgs vds} {
    variable chain_cache
    if {$vds <= 0 || $vgs < 0} {
        return 0.0
    }
    set key [list $corner $device]
    if {![info exists chain_cache($key)]} {
        set model [dict get $device model]
        set length [dict get $device l]
        set held [lmap entry [greenrail::tables::sizes chain $corner] {
            if {[lindex $entry 0] ne $model || abs([lindex $entry 2] - $length) > 1e-9} continue
            lindex $entry 1
        }]
        if {$held eq ""} {
            error "sizer: the chain tables hold no $model at L $length um"
        }
        set chain_cache($key) [list $model [greenrail::pick::nearest $held [dict get $device w]] $length \
            [expr {1e-3 * [dict get $device w] * [dict get $device fingers]}]]
    }
    lassign $chain_cache($key) model width length scale
    return [expr {$scale * [greenrail::tables::chain_current $model $width $length $corner $vgs $vds]}]
}

# Current (A) of a MOS from the sizes at |V_gs| = |V_ds| = v, geometric
# between the drive table's rows, since below threshold a straight line
# between rows 50 mV apart overstates the current by up to twice
proc greenrail::sizer::drive_log {sizes key corner v} {
    variable drive_step
    if {$v <= $drive_step} {
        return [device_drive $sizes $key $corner $v]
    }
    set lower [expr {floor($v / $drive_step + 1e-9) * $drive_step}]
    set fraction [expr {($v - $lower) / $drive_step}]
    set low [device_drive $sizes $key $corner $lower]
    set high [device_drive $sizes $key $corner [expr {$lower + $drive_step}]]
    if {$low <= 0 || $high <= 0} {
        return [expr {$low + $fraction * ($high - $low)}]
    }
    return [expr {$low * pow($high / $low, $fraction)}]
}

# b lifted by inv_p on a rail of v, with a at VSS
proc greenrail::sizer::b_rise {sizes corner v} {
    set load [b_load $sizes $corner]
    return [greenrail::driver::fall_time $load [expr {$v / 2.0}] [device_drive $sizes inv_p $corner $v]]
}

# Capacitance on a: the gates of inv_n and inv_p and the drains of nand_pd and nand_px
proc greenrail::sizer::a_node {sizes corner} {
    variable pullup_junction
    return [expr {[a_load $sizes $corner] \
        + $pullup_junction * ([drawn_width $sizes nand_pd] + [drawn_width $sizes nand_px])}]
}

# Capacitance on d beside C_delay: the gates of the Schmitt stage's three
# devices on d. trigger_p hangs from VDD as C_delay does, and we count the NMOS
# gates the same way, which overstates their share a little once d is up.
proc greenrail::sizer::delay_load {sizes corner} {
    set gates 0.0
    foreach key {trigger_n trigger_series trigger_p} {
        set gates [expr {$gates + [gate_load $sizes $key $corner]}]
    }
    return [expr {1.0 + $gates / [capacitor [dict get $sizes c_delay] $corner]}]
}

# Capacitance on done: the gates of nand_pd and nand_nd and the buffer's drain junctions
proc greenrail::sizer::done_node {sizes corner} {
    variable pullup_junction
    return [expr {[gate_load $sizes nand_pd $corner] + [gate_load $sizes nand_nd $corner] \
        + $pullup_junction * ([drawn_width $sizes buffer_p] + [drawn_width $sizes buffer_n])}]
}

# Times from the start of d's climb, for R_delay C_delay rc with d starting v_p
# below a rail of v: d reaches the Schmitt stage's rising threshold, moved by
# shift volts, buffer_p lifts done, the stack pulls a down through half the
# rail and inv_p lifts b through half of it. Once run falls the stage is
# regenerative, so each later node is taken as a step at its own drive.
proc greenrail::sizer::stages {sizes corner v v_p rc {shift 0.0}} {
    foreach {name value} [list v $v v_p $v_p rc $rc] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sizer: stages: $name '$value' is not a positive number"
        }
    }
    if {![string is double -strict $shift]} {
        error "sizer: stages: shift '$shift' is not a number"
    }
    set threshold [expr {[trigger_point $sizes $corner $v] + $shift}]
    if {$threshold >= $v} {
        error [format "sizer: the Schmitt stage's threshold %.3f V is not below a %.3f V rail at %s" $threshold $v $corner]
    }
    if {$v_p <= $v - $threshold} {
        error [format "sizer: d starts %.3f V below a %.3f V rail at %s, already above the Schmitt stage's threshold %.3f V" \
            $v_p $v $corner $threshold]
    }
    set t_d [expr {$rc * log($v_p / ($v - $threshold))}]
    set t_done [greenrail::driver::fall_time [done_node $sizes $corner] [expr {$v / 2.0}] [device_drive $sizes buffer_p $corner $v]]
    set t_a [greenrail::driver::fall_time [a_node $sizes $corner] [expr {$v / 2.0}] [stack_current $sizes $corner $v $v]]
    set a [expr {$t_d + $t_done + $t_a}]
    return [dict create d $t_d threshold $threshold a $a b [expr {$a + [b_rise $sizes $corner $v]}]]
}

# Gate fall after b has risen on the sagged rail, down to the gate voltage at
# which the discharge device carries the settle current. The rail stays sagged
# while the discharge device conducts, so the pull-down's gate b, which follows
# the rail, sees v_on at first and the supply only at the end; and as the rail
# recovers it lifts the gate through C_c, the discharge C_gd and the pull-up's
# drain, which the pull-down must also remove. Stepped in the gate voltage.
proc greenrail::sizer::gate_release {sizes corner total c_gate} {
    variable nfet
    variable finger_width
    variable supply_ohm
    variable settle_current
    variable pullup_junction
    variable gate_cache
    set key [list $corner $total $c_gate]
    foreach part {pulldown pullup c_couple} {
        lappend key [dict get $sizes $part]
    }
    if {[info exists gate_cache($key)]} {
        return $gate_cache($key)
    }
    set supply [vdd $corner]
    set v_on [sagged_rail $corner $total]
    set density [list greenrail::device::low_density $nfet $finger_width $corner]
    set v_off [greenrail::discharge::off_gate $settle_current $total $density $supply]
    set c_rail [expr {[capacitor [dict get $sizes c_couple] $corner] \
        + $total * [greenrail::device::gate $nfet $finger_width $corner cgd $v_on $v_on] \
        + $pullup_junction * [drawn_width $sizes pullup]}]
    set step 0.004
    set time 0.0
    set gate $v_on
    set rail [rail_at $corner $total $gate $density]
    while {$gate > $v_off} {
        set next [expr {max($v_off, $gate - $step)}]
        set next_rail [rail_at $corner $total $next $density]
        set current [drive_log $sizes pulldown $corner [expr {($rail + $next_rail) / 2.0}]]
        if {$current <= 0} {
            error "sizer: the pull-down carries no current on a [format %.3f $rail] V rail at $corner"
        }
        set time [expr {$time + ($c_gate * ($gate - $next) + $c_rail * ($next_rail - $rail)) / $current}]
        set gate $next
        set rail $next_rail
    }
    set result [dict create fall $time v_on $v_on v_off $v_off c_rail $c_rail]
    set gate_cache($key) $result
    return $result
}

# Rail voltage with the discharge gate at a given voltage and the supply behind its resistance
proc greenrail::sizer::rail_at {corner total gate density} {
    variable supply_ohm
    set supply [vdd $corner]
    set low 0.0
    set high $supply
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {$total * [{*}$density [expr {min($gate, $middle)}] $middle] > ($supply - $middle) / $supply_ohm} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# On-time at a corner for R_delay C_delay of rc at tt: detection, then d
# climbing from VSS on a stiff rail until b has risen, then the gate's fall to
# half the rail through the pull-down. With sigmas, the Schmitt stage's rising
# threshold sits that many of its mismatch sigmas low, which ends the timer early.
proc greenrail::sizer::on_time {sizes corner temp c_gate rc {sigmas 0.0}} {
    variable end_cache
    set supply [vdd $corner]
    set key [list $sizes $corner $temp $c_gate]
    if {![info exists end_cache($key)]} {
        set rc_detect [detect_rc $sizes $corner [temp $corner]]
        set t_detect [greenrail::detection::on_time $rc_detect $supply 0.0 [reset_point $sizes $corner $supply]]
        set fall [greenrail::driver::fall_time $c_gate [expr {$supply / 2.0}] [drive_log $sizes pulldown $corner $supply]]
        set end_cache($key) [list [expr {$t_detect + $fall}] [expr {[delay_spread $corner $temp] * [delay_load $sizes $corner]}]]
    }
    lassign $end_cache($key) fixed scale
    set shift [expr {-$sigmas * [trigger_sigma $sizes]}]
    set timer [stages $sizes $corner $supply $supply [expr {$rc * $scale}] $shift]
    return [expr {$fixed + [dict get $timer b]}]
}

# Ends of the timer: every table corner, each with the kit's TC and without it
# (as ngspice simulates the kit). Returns a list of {corner temp} pairs.
proc greenrail::sizer::timer_corners {} {
    set ends {}
    foreach corner [greenrail::tables::corners] {
        foreach temp [list [temp $corner] ""] {
            lappend ends [list $corner $temp]
        }
    }
    return $ends
}

# Release after a powered pulse at a corner for R_delay C_delay of rc at tt,
# with the kit's TC at temp when given: d climbs from one junction drop below
# VSS (or from the TLP plateau, if that is less) until the Schmitt stage, the
# NAND and inv_p have switched, then the gate falls until the discharge device
# carries the settle current. The extracted netlist charged C_delay to 1.44 V
# of the 1.63 V bound at slow_cold, the schematic to 1.12 V, so we take the bound.
# With sigmas, the Schmitt stage's rising threshold sits that many of its
# mismatch sigmas high, which ends the timer late.
proc greenrail::sizer::release_time {domain sizes total c_gate rc corner temp {sigmas 0.0}} {
    variable release_cache

    # The rails and the gate's fall do not depend on rc, and the timer
    # window asks for them at every step of its search
    set key [list [dict get $domain tlp_a] $sizes $total $c_gate $corner $temp]
    if {![info exists release_cache($key)]} {
        set v_on [sagged_rail $corner $total]
        set plateau [greenrail::discharge::clamp_voltage [dict get $domain tlp_a] $total \
            [list greenrail::sizer::nfet_density $corner] 0.0]
        set release_cache($key) [list $v_on [expr {min($v_on + [junction [temp $corner]], $plateau)}] \
            [expr {[delay_spread $corner $temp] * [delay_load $sizes $corner]}] [gate_release $sizes $corner $total $c_gate]]
    }
    lassign $release_cache($key) v_on v_p spread gate
    set rc_corner [expr {$rc * $spread}]
    set timer [stages $sizes $corner $v_on $v_p $rc_corner [expr {$sigmas * [trigger_sigma $sizes]}]]
    set t_a [dict get $timer a]
    set t_b [expr {[dict get $timer b] - $t_a}]
    return [dict create total [expr {[dict get $timer b] + [dict get $gate fall]}] a $t_a b $t_b \
        fall [dict get $gate fall] v_on $v_on v_p $v_p v_off [dict get $gate v_off] threshold [dict get $timer threshold]]
}

# C_delay at 22 um a side and R_delay as a probe for the spread of R C
proc greenrail::sizer::delay_spread {corner temp} {
    variable poly
    variable mim
    set probe_r [list model $poly w 0.35 l 100 segments 1]
    set probe_c [list model $mim w 22 l 22]
    set tt_value [expr {[resistor $probe_r tt ""] * [capacitor $probe_c tt]}]
    return [expr {[resistor $probe_r $corner $temp] * [capacitor $probe_c $corner] / $tt_value}]
}

# Longest release over every timer corner for rc, with the threshold sigmas high
proc greenrail::sizer::longest_release {domain sizes total c_gate rc {sigmas 0.0}} {
    set rows [lmap end [timer_corners] {
        lassign $end corner temp
        dict create corner $corner temp $temp \
            total [dict get [release_time $domain $sizes $total $c_gate $rc $corner $temp $sigmas] total]
    }]
    return [dict get [greenrail::pick::greatest $rows total] total]
}

# Window of R_delay C_delay at tt: the on-time and the release at every timer
# corner, each with the Schmitt stage's threshold moved against it by mismatch
proc greenrail::sizer::timer_window {domain sizes total c_gate} {
    variable on_time_factor
    variable release_factor
    variable threshold_sigmas
    set shorts [lmap end [timer_corners] {
        lassign $end corner temp
        list ::apply {{factor sizes corner temp c_gate sigmas rc} {
            expr {$factor * [greenrail::sizer::on_time $sizes $corner $temp $c_gate $rc $sigmas]}
        }} $on_time_factor $sizes $corner $temp $c_gate $threshold_sigmas
    }]
    set release [list ::apply {{factor domain sizes total c_gate sigmas rc} {
        expr {$factor * [greenrail::sizer::longest_release $domain $sizes $total $c_gate $rc $sigmas]}
    }} $release_factor $domain $sizes $total $c_gate $threshold_sigmas]
    lassign [greenrail::timer::window [expr {[dict get $domain on_time_min_us] * 1e-6}] \
        [expr {[dict get $domain settle_max_us] * 1e-6}] $shorts $release] least greatest centre
    return [dict create least $least greatest $greatest centre $centre]
}

# On-time and release of the chosen R_delay C_delay at every timer corner, as
# rows of corner, temp (empty as ngspice simulates the kit), on_time and
# release, and both again with the threshold moved by mismatch as the window takes them
proc greenrail::sizer::timer_ends {domain sizes total c_gate} {
    variable threshold_sigmas
    set rc_tt [expr {[resistor [dict get $sizes r_delay] tt ""] * [capacitor [dict get $sizes c_delay] tt]}]
    set rows {}
    foreach end [timer_corners] {
        lassign $end corner temp
        set release [release_time $domain $sizes $total $c_gate $rc_tt $corner $temp]
        set late [release_time $domain $sizes $total $c_gate $rc_tt $corner $temp $threshold_sigmas]
        lappend rows [dict create corner $corner temp $temp on_time [on_time $sizes $corner $temp $c_gate $rc_tt] \
            release [dict get $release total] release_parts $release \
            on_time_early [on_time $sizes $corner $temp $c_gate $rc_tt $threshold_sigmas] \
            release_late [dict get $late total]]
    }
    return $rows
}
