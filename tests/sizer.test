# The whole sizer on clamp_lv against the kit tables, and its predictions by hand
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set domain [greenrail::domain::read [file join $root domains lv.tcl]]
set result [greenrail::sizer::run $domain]
set sizes [dict get $result sizes]
set figures [dict get $result figures]
set predict [dict get $result predict tt]
set nfet sky130_fd_pr__nfet_01v8
set total [expr {[dict get $sizes discharge w] * [dict get $sizes discharge fingers]}]

test sizer-keys-1 {every device of the circuit and the straps} -body {
    lsort [dict keys $sizes]
} -result [lsort {r_detect c_detect detect_p detect_n switch r_delay c_delay trigger_n trigger_series trigger_feedback
    trigger_p buffer_n buffer_p nand_px nand_pd nand_nx nand_nd inv_p inv_n pullup pulldown c_couple discharge straps}]

test sizer-bins-1 {the device check passes the sizes and refuses one just past a bin, off-rule or without fingers} -body {
    set narrow $sizes
    dict set narrow nand_nx w 0.41
    set short $sizes
    dict set short pullup l 0.15
    set bare $sizes
    dict unset bare switch fingers
    list [catch {greenrail::sizer::check_devices $sizes}] [catch {greenrail::sizer::check_devices $narrow}] \
        [catch {greenrail::sizer::check_devices $short}] [catch {greenrail::sizer::check_devices $bare} message] $message
} -result {0 1 1 1 {sizer: switch has no fingers}}

# Hand sum of the idle current: every device off at idle with x, d and done
# high, each read once from the off tables at fast_hot
test sizer-idle-1 {the idle sum is every device off at idle, summed by hand} -body {
    set sum 0.0
    foreach key {detect_p switch trigger_feedback trigger_p buffer_n nand_px nand_pd inv_n pullup discharge} {
        set device [dict get $sizes $key]
        set sum [expr {$sum + 1e-9 * [dict get $device w] * [dict get $device fingers] * [greenrail::tables::off_current \
            [dict get $device model] [dict get $device w] [dict get $device l] fast_hot 1.95]}]
    }
    expr {$sum / [dict get $figures idle sum]}
} -match near -result 1.0

# The window closes where the shortest on-time at the greatest R_delay C_delay,
# with the threshold low by mismatch, meets the row, so a row 1 % past that
# is refused and one 1 % short passes
test sizer-window-1 {a timer window just closed by a longer on-time row is refused, one just open passes} -body {
    set c_gate [dict get $figures gate_capacitance]
    set greatest [dict get $figures timer greatest]
    set shortest [tcl::mathfunc::min {*}[lmap end [greenrail::sizer::timer_corners] {
        lassign $end corner temp
        expr {$greenrail::sizer::on_time_factor * [greenrail::sizer::on_time $sizes $corner $temp $c_gate $greatest \
            $greenrail::sizer::threshold_sigmas]}
    }]]
    set other $domain
    dict set other on_time_min_us [expr {$shortest * 1e6 * 1.01}]
    set closed [catch {greenrail::sizer::timer_window $other $sizes $total $c_gate} message]
    dict set other on_time_min_us [expr {$shortest * 1e6 * 0.99}]
    set open [greenrail::sizer::timer_window $other $sizes $total $c_gate]
    list $closed [string match {timer:*} $message] [expr {[dict get $open least] < [dict get $open greatest]}]
} -result {1 1 1}

test sizer-lvt-1 {the LVT device is refused as a choice only while it breaks the idle budget} -body {
    set compare {nfet_01v8 {idle_a 0.1e-6} nfet_01v8_lvt {idle_a 5.01e-6}}
    set pass [catch {greenrail::sizer::check_discharge_type $compare 1.33}]
    dict set compare nfet_01v8_lvt idle_a 4.99e-6
    set near [catch {greenrail::sizer::check_discharge_type $compare 1.33} message]
    set both {nfet_01v8 {idle_a 5.01e-6} nfet_01v8_lvt {idle_a 20e-6}}
    list $pass $near [string match {*tlp_a = 1.33 A*} $message] [catch {greenrail::sizer::check_discharge_type $both 1.33}] \
        [expr {[dict get $figures lvt_compare nfet_01v8 idle_a] < 5e-6}]
} -result {0 1 1 1 1}

# Hand check of the TLP plateau: take the predicted plateau, remove the drop
# across contacts and straps, and read the table once at that voltage
test sizer-predict-tlp {W J(V, V) at the predicted plateau is the TLP current} -body {
    set device [expr {[dict get $predict tlp.plateau_v] - 1.33 * [dict get $figures tlp path_ohm]}]
    set current [expr {$total * 1e-3 * [greenrail::tables::current_density $nfet 10 tt $device $device]}]
    format %.2f $current
} -result 1.33

# Hand check of the very fast TLP peak: charge sharing of C_c and C_gd over the
# whole gate at the predicted peak, plus the pull-up's charge over the last 30 %
# of the 125 ps edge in three steps with its gate at VSS, then the table once
test sizer-predict-vftlp {the gate shared from the predicted peak carries 2 A} -body {
    set peak [dict get $predict vftlp.peak_v]
    set device [expr {$peak - 2.0 * [dict get $figures tlp path_ohm]}]
    set c_couple [expr {1e-15 * [greenrail::tables::mim_capacitance sky130_fd_pr__cap_mim_m3_1 \
        [dict get $sizes c_couple w] [dict get $sizes c_couple l] tt]}]
    set cgg [expr {1e-15 * [greenrail::tables::gate_capacitance $nfet 10 tt cgg 1.5 1.5]}]
    set cgd [expr {1e-15 * [greenrail::tables::gate_capacitance $nfet 10 tt cgd 1.5 1.5]}]
    set pullup [expr {10.0 * [dict get $sizes pullup fingers]}]
    set coupling [expr {$c_couple + $total * $cgd + $pullup * 0.6e-15}]
    set whole [expr {$c_couple + $total * $cgg + $pullup * 0.9e-15}]
    set share [expr {$coupling / $whole}]
    set charge 0.0
    foreach step {0.75 0.85 0.95} {
        set v [expr {$peak * $step}]
        set charge [expr {$charge + 12.5e-12 * $pullup * 1e-3 * [greenrail::tables::current_density \
            sky130_fd_pr__pfet_01v8 10 tt $v [expr {$v * (1.0 - $share)}] 0.18]}]
    }
    set gate [expr {min($device, $device * $share + $charge / $whole)}]
    format %.1f [expr {$total * 1e-3 * [greenrail::tables::current_density $nfet 10 tt $gate $device]}]
} -result 2.0

# Hand check of the on-time prediction, away from the sizer's own models. A
# DC sweep of the NAND and the detector in ngspice gives the switching share
# on d (a through half the rail) and the detector's reset point on x (o1
# through half the rail), and an operating point gives the pull-down's
# current. R and C come from the table's sheet and MIM values. fast_hot is the
# second point because its share is 0.70, where ln 1/(1 - s) and ln 1/s
# differ by a factor of 3.4.
# Runs a script in a folder, so that ngspice leaves its files there
proc in_folder {folder script} {
    set here [pwd]
    cd $folder
    catch {uplevel 1 $script} result options
    cd $here
    return -options $options $result
}

proc ontime_sweep {corner process temp v} {
    global sizes root
    set folder [file join $root build test ontime $corner]
    file mkdir $folder
    set channel [open [file join $root tests cases ontime_sweep.sp]]
    set deck [read $channel]
    close $channel
    set map [list @LIB@ [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] @PROCESS@ $process \
        @TEMP@ $temp @V@ $v @HALF@ [expr {$v / 2.0}] @PULLDOWN_FINGERS@ [dict get $sizes pulldown fingers] \
        @TN_W@ [dict get $sizes trigger_n w] @TN_L@ [dict get $sizes trigger_n l] \
        @TS_W@ [dict get $sizes trigger_series w] @TS_L@ [dict get $sizes trigger_series l] \
        @TF_W@ [dict get $sizes trigger_feedback w] @TF_L@ [dict get $sizes trigger_feedback l] \
        @TP_W@ [dict get $sizes trigger_p w] @TP_L@ [dict get $sizes trigger_p l] \
        @DETECT_W@ [dict get $sizes detect_p w] @DETECT_L@ [dict get $sizes detect_p l] \
        @DETECT_FINGERS@ [dict get $sizes detect_p fingers]]
    set channel [open [file join $folder sweep.sp] w]
    puts $channel [string map $map $deck]
    close $channel
    set output [in_folder $folder {exec ngspice -b sweep.sp 2>@1}]
    set figures {}
    foreach name {share_d reset_x pulldown_a} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "ontime_sweep: no $name in the ngspice output at $corner"
        }
        dict set figures $name $value
    }
    return $figures
}

proc ontime_by_hand {corner process temp} {
    global sizes figures total nfet
    set v [greenrail::sizer::vdd $corner]
    set sweep [ontime_sweep $corner $process $temp $v]
    lassign [greenrail::tables::sheet_resistance sky130_fd_pr__res_xhigh_po_0p35 $corner] square ends
    set r_detect [expr {$square * [dict get $sizes r_detect l] / 0.35 + [dict get $sizes r_detect segments] * $ends}]
    set r_delay [expr {$square * [dict get $sizes r_delay l] / 0.35 + [dict get $sizes r_delay segments] * $ends}]
    set c_detect [expr {1e-15 * [greenrail::tables::mim_capacitance sky130_fd_pr__cap_mim_m3_1 15 15 $corner]}]
    set c_delay [expr {1e-15 * [greenrail::tables::mim_capacitance sky130_fd_pr__cap_mim_m3_1 22 22 $corner]}]
    set c_couple [expr {1e-15 * [greenrail::tables::mim_capacitance sky130_fd_pr__cap_mim_m3_1 \
        [dict get $sizes c_couple w] [dict get $sizes c_couple l] $corner]}]
    # The Schmitt stage's gates hang on d beside C_delay, by hand at 8.3 fF/um2
    # (3.9 epsilon_0 over the kit's 4.15 nm oxide)
    set c_gates 0.0
    foreach key {trigger_n trigger_series trigger_p} {
        set c_gates [expr {$c_gates + 8.3e-15 * [dict get $sizes $key w] * [dict get $sizes $key l]}]
    }
    set share [expr {[dict get $sweep share_d] / $v}]
    set detect [expr {$r_detect * $c_detect * log($v / ($v - [dict get $sweep reset_x]))}]
    set delay [expr {$r_delay * ($c_delay + $c_gates) * log(1.0 / (1.0 - $share))}]
    set c_gate [expr {$total * 1e-15 * [greenrail::tables::gate_capacitance $nfet 10 $corner cgg 1.5 1.5] \
        + $c_couple + [dict get $figures vftlp parts fixed_load]}]
    set fall [expr {$c_gate * $v / 2.0 / [dict get $sweep pulldown_a]}]
    return [dict create detect $detect delay $delay fall $fall share $share]
}

# Ratio of the model's parts and sum to the hand ones, to 2 places
proc ontime_ratios {corner process temp} {
    global domain sizes figures
    set hand [ontime_by_hand $corner $process $temp]
    set model [greenrail::predict::on_time_parts $sizes $figures $corner]
    set ratios {}
    foreach part {detect delay fall} {
        lappend ratios [expr {[dict get $model $part] / [dict get $hand $part]}]
    }
    set sum [expr {[dict get $hand detect] + [dict get $hand delay] + [dict get $hand fall]}]
    lappend ratios [expr {[dict get [greenrail::predict::at $domain $sizes $figures $corner] ontime.gate_on_us] * 1e-6 / $sum}]
    return [list [dict get $hand share] $ratios]
}

# Hand check of the threshold's mismatch sigma against ngspice. Forty copies
# of the Schmitt stage, each with its own draw of the kit's mismatch at tt,
# see d climb on a 0.8 V rail, near the sagged rail of the powered release.
# The sizer's sum takes every device's V_th spread as a whole shift of the
# threshold, so it must lie at or above the simulated sigma, and within twice it.
proc trigger_spread {v copies} {
    global sizes root
    set folder [file join $root build test trigger_mismatch]
    file mkdir $folder
    set channel [open [file join $root tests cases trigger_mismatch.sp]]
    set deck [read $channel]
    close $channel
    set lines {}
    set measures {}
    for {set copy 1} {$copy <= $copies} {incr copy} {
        lappend lines "Xcopy$copy d rail run$copy stage"
        lappend measures "meas tran up$copy when v(run$copy)=[expr {$v / 2.0}] fall=1" "echo threshold \$&up$copy"
    }
    set map [list @LIB@ [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] @V@ $v \
        @TN_W@ [dict get $sizes trigger_n w] @TN_L@ [dict get $sizes trigger_n l] \
        @TS_W@ [dict get $sizes trigger_series w] @TS_L@ [dict get $sizes trigger_series l] \
        @TF_W@ [dict get $sizes trigger_feedback w] @TF_L@ [dict get $sizes trigger_feedback l] \
        @TP_W@ [dict get $sizes trigger_p w] @TP_L@ [dict get $sizes trigger_p l] \
        @COPIES@ [join $lines \n] @MEASURES@ [join $measures \n]]
    set channel [open [file join $folder mismatch.sp] w]
    puts $channel [string map $map $deck]
    close $channel
    set output [in_folder $folder {exec ngspice -b mismatch.sp 2>@1}]
    set values {}
    foreach {- time} [regexp -all -line -inline {^threshold\s+(\S+)$} $output] {
        if {![string is double -strict $time]} {
            error "trigger_spread: the threshold '$time' is not a number"
        }
        lappend values [expr {$v * $time / 20e-6}]
    }
    if {[llength $values] != $copies} {
        error "trigger_spread: [llength $values] thresholds of $copies copies"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / $copies}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($copies - 1))}]
}

test sizer-sigma-1 {the threshold's sigma is the four devices' V_th sigmas in quadrature, by hand} -body {
    set sum 0.0
    foreach {key a} {trigger_n 3.356e-3 trigger_series 3.356e-3 trigger_p 5.856e-3 trigger_feedback 3.356e-3} {
        set device [dict get $sizes $key]
        set sum [expr {$sum + $a ** 2 / ([dict get $device w] * [dict get $device l] * [dict get $device fingers])}]
    }
    expr {[greenrail::sizer::trigger_sigma $sizes] / sqrt($sum)}
} -match near -result 1.0

test sizer-sigma-2 {the threshold's sigma bounds the simulated one at tt on a 0.8 V rail, within a factor of 2} -body {
    set simulated [trigger_spread 0.8 40]
    set estimate [greenrail::sizer::trigger_sigma $sizes]
    list [expr {$estimate >= $simulated}] [expr {$estimate < 2.0 * $simulated}]
} -result {1 1}

test sizer-predict-ontime {each part of the on-time within 5 % of the hand figures and the whole within 2.5 %, at tt and fast_hot} -body {
    set result {}
    foreach {corner process temp} {tt tt 27 fast_hot ff 125} {
        lassign [ontime_ratios $corner $process $temp] share ratios
        lassign $ratios detect delay fall sum
        lappend result [format %.2f $share] [lmap ratio [list $detect $delay $fall] {expr {abs($ratio - 1.0) < 0.05}}] \
            [expr {abs($sum - 1.0) < 0.025}]
    }
    set result
} -result {0.49 {1 1 1} 1 0.71 {1 1 1} 1}

test sizer-release-1 {the release check ran at every corner and both high-passive ff conditions} -body {
    lsort [dict keys [dict get $figures release]]
} -result [lsort {tt slow_cold slow_hot fast_hot fast_cold ff_high_passives_cold ff_high_passives_hot}]

test sizer-release-2 {R_detect C_detect is larger with high passives than at fast_hot itself} -body {
    set release [dict get $figures release]
    expr {[dict get $release ff_high_passives_cold rc] > [dict get $release fast_cold rc]
        && [dict get $release ff_high_passives_hot rc] > [dict get $release fast_hot rc]}
} -result 1

test sizer-tables-1 {a domain whose supply the tables do not cover is refused} -body {
    set other $domain
    dict set other vdd_min 1.1
    greenrail::sizer::run $other
} -returnCodes error -match glob -result {sizer: the tables' slow_cold is at 1.0 V, but the domain's vdd_min is 1.1 V*}

test sizer-clampsizer-1 {bin/clampsizer writes sizes.tcl and predict.tcl} -body {
    set work [file join $root build test clampsizer]
    file delete -force $work
    exec tclsh [file join $root bin clampsizer] [file join $root domains lv.tcl] $work
    list [file exists [file join $work sizes.tcl]] [file exists [file join $work predict.tcl]]
} -result {1 1}

test sizer-pmos-1 {PMOS widths drawn in fingers that the off tables hold} -body {
    lmap width {3 8 9 20 47} {
        set device [greenrail::sizer::table_pmos $width]
        list [dict get $device w] [dict get $device fingers]
    }
} -result {{4 1} {4 2} {10 1} {10 2} {4 12}}

test sizer-pmos-2 {a garbled or zero width is refused} -body {
    list [catch {greenrail::sizer::table_pmos 4x}] [catch {greenrail::sizer::table_pmos 0}]
} -result {1 1}

set trip_ceiling [expr {$greenrail::sizer::trip_share * ([dict get $domain tlp_limit_v] - [dict get $domain vdd_max])}]
set vdd_min [dict get $domain vdd_min]

test sizer-order-1 {a margin just under the least lead keeps detect_p, one just over asks a wider one or fails} -body {
    lassign [greenrail::pick::span [dict values [dict get $figures order]]] least
    set chosen [expr {[dict get $sizes detect_p w] * [dict get $sizes detect_p fingers]}]
    set margin $greenrail::sizer::order_margin
    set greenrail::sizer::order_margin [expr {$least - 0.001}]
    set under [greenrail::sizer::detector_width $sizes $trip_ceiling $vdd_min]
    set greenrail::sizer::order_margin [expr {$least + 0.001}]
    set over [expr {[catch {greenrail::sizer::detector_width $sizes $trip_ceiling $vdd_min} wider] || $wider > $chosen}]
    set greenrail::sizer::order_margin $margin
    list [expr {$under == $chosen}] $over
} -result {1 1}

# On the narrow, long stack the NAND's input on x is at its most sensitive
test sizer-order-2 {a wide nand_px trips the NAND first and is refused, a narrow one is not} -body {
    set other $sizes
    dict set other nand_nx [greenrail::sizer::mos sky130_fd_pr__nfet_01v8 0.42 2 1]
    dict set other nand_nd [greenrail::sizer::mos sky130_fd_pr__nfet_01v8 0.42 0.5 1]
    dict set other nand_px [greenrail::sizer::mos sky130_fd_pr__pfet_01v8 10 0.18 4]
    set wide [catch {greenrail::sizer::detector_width $other $trip_ceiling $vdd_min} message]
    dict set other nand_px [greenrail::sizer::mos sky130_fd_pr__pfet_01v8 1 0.18 1]
    set chosen [expr {[dict get $sizes detect_p w] * [dict get $sizes detect_p fingers]}]
    list $wide [string match {the detector does not trip*} $message] \
        [expr {[greenrail::sizer::detector_width $other $trip_ceiling $vdd_min] == $chosen}]
} -result {1 1 1}

# The detector's trip ceiling: the chosen detect_p trips at most at the
# ceiling, so one just over its greatest trip keeps it and one just under
# asks a wider detect_p, whose trip is lower, or fails
test sizer-trip-1 {a ceiling just over the greatest trip keeps detect_p, one just under asks a wider one} -body {
    lassign [greenrail::pick::span [dict values [dict get $figures trip]]] least greatest
    set chosen [expr {[dict get $sizes detect_p w] * [dict get $sizes detect_p fingers]}]
    set same [greenrail::sizer::detector_width $sizes [expr {$greatest + 0.001}] $vdd_min]
    set wider [expr {[catch {greenrail::sizer::detector_width $sizes [expr {$greatest - 0.001}] $vdd_min} width message] \
        ? [string match {the detector trips at *} $message] : $width > $chosen}]
    list [expr {$same == $chosen}] $wider [expr {$greatest <= $trip_ceiling}]
} -result {1 1 1}

test sizer-trip-2 {a garbled, zero or missing trip ceiling or bottom supply fails} -body {
    list [catch {greenrail::sizer::detector_width $sizes 1.0x $vdd_min}] [catch {greenrail::sizer::detector_width $sizes 0 $vdd_min}] \
        [catch {greenrail::sizer::detector_width $sizes $trip_ceiling}] [catch {greenrail::sizer::detector_width $sizes $trip_ceiling 1,0}] \
        [catch {greenrail::sizer::detector_width $sizes $trip_ceiling 0}]
} -result {1 1 1 1 1}

# On the bottom supply the chosen detect_p trips within its share of vdd_min,
# so a share just over its trip there keeps it and one just under asks wider
test sizer-trip-3 {a bottom share just over the trip on vdd_min keeps detect_p, one just under asks a wider one} -body {
    set bottom [tcl::mathfunc::max {*}[lmap corner [dict keys [dict get $figures trip]] {
        if {[greenrail::sizer::vdd $corner] > $vdd_min} continue
        dict get $figures trip $corner
    }]]
    set chosen [expr {[dict get $sizes detect_p w] * [dict get $sizes detect_p fingers]}]
    set share $greenrail::sizer::bottom_trip_share
    set greenrail::sizer::bottom_trip_share [expr {$bottom / $vdd_min + 0.001}]
    set same [greenrail::sizer::detector_width $sizes $trip_ceiling $vdd_min]
    set greenrail::sizer::bottom_trip_share [expr {$bottom / $vdd_min - 0.001}]
    set wider [expr {[catch {greenrail::sizer::detector_width $sizes $trip_ceiling $vdd_min} width message] \
        ? [string match {*on the bottom supply*} $message] : $width > $chosen}]
    set greenrail::sizer::bottom_trip_share $share
    list [expr {$same <= $chosen}] $wider [expr {$bottom <= $share * $vdd_min}]
} -result {1 1 1}

test sizer-ramp-1 {the ramp check passes just above its figure and refuses just below} -body {
    set figure [dict get $figures ramp current]
    set other $domain
    dict set other ramp_limit_ma [expr {$figure * 1e3 * 1.01}]
    set pass [dict get [greenrail::sizer::ramp_check $other $sizes $total] current]
    dict set other ramp_limit_ma [expr {$figure * 1e3 * 0.99}]
    list [expr {$pass == $figure}] [catch {greenrail::sizer::ramp_check $other $sizes $total}]
} -result {1 1}

test sizer-ramp-2 {the ramp check keeps the corner with the most current} -body {
    set worst [dict get $figures ramp]
    set others {}
    foreach corner $greenrail::sizer::corners {
        set row [greenrail::sizer::ramp_at $domain $sizes $total $corner]
        if {$corner ne [dict get $worst corner]} {
            lappend others [expr {[dict get $row current] < [dict get $worst current]}]
        }
    }
    list [dict get $worst corner] $others
} -result {slow_hot {1 1 1 1}}

# Hand check of the ramp at slow_hot from the tables: the gate's share of the
# rail from C_c, C_gd and the pull-up drain against the whole gate at zero bias,
# the rail at which the pull-down sinks the coupled current by bisection, and
# the discharge current read once at that gate and rail
test sizer-ramp-3 {ramp current at slow_hot within 5 % of a hand calculation} -body {
    set corner slow_hot
    set c_couple [expr {1e-15 * [greenrail::tables::mim_capacitance sky130_fd_pr__cap_mim_m3_1 \
        [dict get $sizes c_couple w] [dict get $sizes c_couple l] $corner]}]
    set cgg [expr {1e-15 * [greenrail::tables::gate_capacitance $nfet 10 $corner cgg 0.0 0.0]}]
    set cgd [expr {1e-15 * [greenrail::tables::gate_capacitance $nfet 10 $corner cgd 0.0 0.0]}]
    set pcgd [expr {1e-15 * [greenrail::tables::gate_capacitance sky130_fd_pr__pfet_01v8 10 $corner cgd 0.0 0.0 0.18]}]
    set pullup [expr {10.0 * [dict get $sizes pullup fingers]}]
    set coupling [expr {$c_couple + $total * $cgd + $pullup * 0.6e-15}]
    set share [expr {$coupling / ($c_couple + $total * $cgg + $pullup * (0.6e-15 + $pcgd))}]
    set coupled [expr {$coupling * 1.95 / 1e-6}]
    set fingers [dict get $sizes pulldown fingers]
    set low 0.0
    set high 1.95
    for {set step 0} {$step < 40} {incr step} {
        set rail [expr {($low + $high) / 2.0}]
        set sink [expr {$fingers * 0.42e-3 * [greenrail::tables::on_current sky130_fd_pr__nfet_01v8 0.42 4 $corner $rail]}]
        if {$sink > $coupled} {
            set high $rail
        } else {
            set low $rail
        }
    }
    set current [expr {$total * 1e-3 * [greenrail::tables::current_density_log $nfet 10 $corner [expr {$share * $rail}] $rail]}]
    expr {abs($current / [dict get $figures ramp current] - 1.0) < 0.05}
} -result 1

test sizer-ramp-4 {a ramp row just under the chosen design's figure asks more discharge fingers} -body {
    set other $domain
    dict set other ramp_limit_ma [expr {[dict get $figures ramp current] * 1e3 * 0.95}]
    set tight [greenrail::sizer::run $other]
    list [expr {[dict get $tight sizes discharge fingers] > [dict get $sizes discharge fingers]}] \
        [expr {[dict get $tight figures ramp current] <= [dict get $other ramp_limit_ma] * 1e-3}]
} -result {1 1}

# The stepped ramp against ngspice on the same devices, with the Schmitt stage
# and its buffer, at ff, 125 C with high passives. For the sizes of the 2 um
# NAND stack ngspice gave 0.206 mA there and the model 0.215 mA.
test sizer-ramp-stepped-1 {stepped ramp within 20 % of ngspice at fast_hot_high_passives} -body {
    set folder [file join $root build test ramp_chain]
    file mkdir $folder
    set channel [open [file join $root tests cases ramp_chain.sp]]
    set deck [read $channel]
    close $channel
    set map [list @KIT@ [file join $::env(PDK_ROOT) sky130A libs.tech combined] @PROCESS@ ff @RES@ high @CAP@ high @TEMP@ 125 \
        @R_DETECT@ [dict get $sizes r_detect l] @R_DELAY@ [dict get $sizes r_delay l] @C_DETECT@ [dict get $sizes c_detect w] \
        @C_DELAY@ [dict get $sizes c_delay w] @C_COUPLE@ [dict get $sizes c_couple w] \
        @NAND_NX_MODEL@ [dict get $sizes nand_nx model] @NAND_ND_MODEL@ [dict get $sizes nand_nd model]]
    foreach key {detect_p detect_n switch trigger_p trigger_series trigger_n trigger_feedback buffer_p buffer_n
        nand_px nand_pd nand_nx nand_nd inv_p inv_n pullup pulldown discharge} {
        set name [string toupper $key]
        lappend map @${name}_W@ [dict get $sizes $key w] @${name}_L@ [dict get $sizes $key l] @${name}_M@ [dict get $sizes $key fingers]
    }
    set channel [open [file join $folder ramp.sp] w]
    puts $channel [string map $map $deck]
    close $channel
    set output [in_folder $folder {exec ngspice -b ramp.sp 2>@1}]
    if {![regexp -line {^peak_ma\s*=\s*(\S+)} $output -> simulated] || ![string is double -strict $simulated]} {
        error "no peak_ma in the ngspice output"
    }
    set model [dict get [greenrail::sizer::ramp_stepped $domain $sizes $total fast_hot_high_passives] current]
    expr {abs($model * 1e3 / $simulated - 1.0) < 0.2}
} -result 1

# The stepped check holds the ramp to ramp_share of the row
test sizer-ramp-stepped-4 {a ramp row that puts the share just over the stepped figure passes, just under refuses} -body {
    set figure [dict get $figures ramp_stepped current]
    set other $domain
    dict set other ramp_limit_ma [expr {$figure * 1e3 / $greenrail::sizer::ramp_share * 1.01}]
    set pass [dict get [greenrail::sizer::ramp_stepped_check $other $sizes $total] current]
    dict set other ramp_limit_ma [expr {$figure * 1e3 / $greenrail::sizer::ramp_share * 0.99}]
    list [expr {$pass == $figure}] [catch {greenrail::sizer::ramp_stepped_check $other $sizes $total} message] \
        [string match {the stepped ramp reaches *} $message]
} -result {1 1 1}

# detect_p back at L 0.18 um lets o1 up at low rail in the stepped model, and
# the floor on d refuses it where the extracted clamp once fired
test sizer-ramp-stepped-2 {the stepped check refuses detect_p at L 0.18 um and keeps it at 0.25 um} -body {
    set short $sizes
    dict set short detect_p l 0.18
    list [catch {greenrail::sizer::ramp_stepped $domain $short $total fast_hot_high_passives} message] \
        [string match {ramp: d falls to *} $message] \
        [dict exists [greenrail::sizer::ramp_stepped $domain $sizes $total fast_hot_high_passives] current]
} -result {1 1 1}

# The clamp signed off before the crossings study had detect_p of 4 um at
# L 0.18 um, and its extracted netlist drew 9.9 mA on the ramp at fs, 125 C
# with high passives. The stepped model puts that design's dip of d at 0.14 of
# the rail, against 0.25 in ngspice on the schematic, and lets o1 fall back
# about 50 ns early, so it passes a design that fires. Kept as a listed miss.
test sizer-ramp-stepped-3 {the stepped check refuses the detect_p that fired on the extracted ramp} -body {
    set landed $sizes
    dict set landed detect_p [greenrail::sizer::mos sky130_fd_pr__pfet_01v8 4 0.18 1]
    catch {greenrail::sizer::ramp_stepped $domain $landed $total fast_hot_high_passives}
} -result 1

# Spread of R_detect C_detect against tt: least with low passives at 125 C, where
# the resistor's TC shrinks it too, and greatest with high passives at -40 C
test sizer-detect-1 {the detection spread is low passives hot and high passives cold, by hand} -body {

    set values {}
    foreach {corner temp} {fast_hot 125 slow_cold -40 tt ""} {
        lassign [greenrail::tables::sheet_resistance sky130_fd_pr__res_xhigh_po_0p35 $corner] square ends
        set r [expr {$square * 100 / 0.35 + $ends}]
        if {$temp ne ""} {
            set r [expr {$r * [greenrail::device::resistor_temperature $temp]}]
        }
        lappend values [expr {$r * [greenrail::tables::mim_capacitance sky130_fd_pr__cap_mim_m3_1 20 20 $corner]}]
    }
    lassign $values low high typical
    lassign [dict get $figures detect_spread] spread_low spread_high
    list [expr {abs($spread_low / ($low / $typical) - 1.0) < 1e-6}] [expr {abs($spread_high / ($high / $typical) - 1.0) < 1e-6}]
} -result {1 1}

test sizer-detect-2 {the detection window is the rise at the least spread and the ramp at the greatest, with the least trip} -body {
    lassign [dict get $figures detect_window] least greatest centre
    lassign [dict get $figures detect_spread] spread_low spread_high
    lassign [greenrail::pick::span [dict values [dict get $figures trip]]] trip_least
    set slope [expr {1.95 / 1e-6}]
    set edge [greenrail::detection::edge_voltage [expr {$greatest * $spread_high}] $slope 1e-6]
    list [expr {abs($least * $spread_low / ($greenrail::detection::rise_factor * $greenrail::sizer::tlp_rise) - 1.0) < 1e-6}] \
        [expr {abs($edge / ($greenrail::detection::edge_share * $trip_least) - 1.0) < 1e-6}] \
        [expr {abs([greenrail::sizer::detect_rc $sizes tt ""] / $centre - 1.0) < 0.01}]
} -result {1 1 1}

test sizer-step-1 {the chosen C_c is offered at the step share and left out just under its own step} -body {
    set straps [dict get $sizes straps]
    set side [dict get $sizes c_couple w]
    set share $greenrail::sizer::step_share
    set offered [lmap design [greenrail::sizer::vftlp_designs $domain [dict get $figures tlp] $straps] {dict get $design side}]
    set greenrail::sizer::step_share [expr {[dict get $figures vftlp step] - 0.001}]
    set under [lmap design [greenrail::sizer::vftlp_designs $domain [dict get $figures tlp] $straps] {dict get $design side}]
    set greenrail::sizer::step_share $share
    list [expr {$side in $offered}] [expr {$side in $under}] \
        [expr {[greenrail::sizer::step_coupling $total [expr {2.0 * [greenrail::sizer::capacitor [dict get $sizes c_couple] slow_hot]}] \
            [expr {10.0 * [dict get $sizes pullup fingers]}]] > $share}]
} -result {1 0 1}

test sizer-step-2 {very fast TLP designs come cheapest first} -body {
    set costs [lmap design [greenrail::sizer::vftlp_designs $domain [dict get $figures tlp] [dict get $sizes straps]] {dict get $design cost}]
    expr {$costs eq [lsort -real $costs] && [llength $costs] > 1}
} -result 1

test sizer-release-time-1 {the release grows with R_delay C_delay} -body {
    set c_gate [dict get $figures gate_capacitance]
    set short [dict get [greenrail::sizer::release_time $domain $sizes $total $c_gate 1e-6 slow_cold ""] total]
    set long [dict get [greenrail::sizer::release_time $domain $sizes $total $c_gate 2e-6 slow_cold ""] total]
    expr {$long > $short}
} -result 1

test sizer-idle-2 {only devices on at idle use an LVT model} -body {
    set bad {}
    dict for {key device} $sizes {
        if {[dict exists $device fingers] && [string match *lvt* [dict get $device model]] && ![greenrail::idle::is_on $key]} {
            lappend bad $key
        }
    }
    set bad
} -result {}

# Gate loads from the gate tables

set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

test sizer-gate-1 {the pull-up and inv_p gates are read from the PMOS tables at their lengths} -body {
    list [expr {[greenrail::sizer::gate_per_um [dict get $sizes pullup] slow_cold]
            == 1e-15 * [greenrail::tables::gate_capacitance $pfet 10 slow_cold cgg 1.0 0.0 0.18]}] \
        [expr {[greenrail::sizer::gate_per_um [greenrail::sizer::mos $pfet_lvt 2 0.35 1] tt]
            == 1e-15 * [greenrail::tables::gate_capacitance $pfet_lvt 3 tt cgg 1.0 0.0 0.35]}]
} -result {1 1}

test sizer-gate-2 {the long pull-down is the NMOS gate at L 0.15 um scaled by its length} -body {
    expr {[greenrail::sizer::gate_per_um [greenrail::sizer::mos $nfet 0.42 4 3] tt]
        / (1e-15 * [greenrail::tables::gate_capacitance $nfet 5 tt cgg 1.0 0.0])}
} -match near -result [expr {4 / 0.15}]

test sizer-gate-3 {the nearest tabled width is read, from either side} -body {
    lmap width {12 18} {
        expr {[greenrail::sizer::gate_per_um [greenrail::sizer::mos $nfet $width 0.15 1] slow_hot]
            == 1e-15 * [greenrail::tables::gate_capacitance $nfet [expr {$width < 15 ? 10 : 20}] slow_hot cgg 1.0 0.0]}
    }
} -result {1 1}

test sizer-gate-4 {a PMOS at a length the gate tables lack fails} -body {
    greenrail::sizer::gate_per_um [greenrail::sizer::mos $pfet 10 0.25 1] tt
} -returnCodes error -result {sizer: the gate tables hold no sky130_fd_pr__pfet_01v8 at L 0.25 um}

test sizer-gate-5 {b carries the pull-up and the pull-down, and more pull-down fingers load it more} -body {
    set one [greenrail::sizer::b_load $sizes tt]
    set other $sizes
    dict set other pulldown fingers [expr {[dict get $sizes pulldown fingers] + 1}]
    list [expr {$one == [greenrail::sizer::gate_load $sizes pullup tt] + [greenrail::sizer::gate_load $sizes pulldown tt]}] \
        [expr {[greenrail::sizer::b_load $other tt] > $one}]
} -result {1 1}

test sizer-pulldown-1 {the largest pull-down takes the longest and the most, in either order} -body {
    set lengths $greenrail::sizer::pulldown_lengths
    set counts $greenrail::sizer::pulldown_counts
    set first [greenrail::sizer::largest_pulldown]
    set greenrail::sizer::pulldown_lengths [lreverse $lengths]
    set greenrail::sizer::pulldown_counts [lreverse $counts]
    set second [greenrail::sizer::largest_pulldown]
    set greenrail::sizer::pulldown_lengths $lengths
    set greenrail::sizer::pulldown_counts $counts
    list [dict get $first l] [dict get $first fingers] [expr {$first eq $second}]
} -result {4 6 1}

# inv_p against its own drive

test sizer-inv-p-1 {inv_p is the narrowest width that meets the rise, and one just past it is wider} -body {
    set v 0.8
    set current [expr {2 * [greenrail::device::drive $pfet_lvt 2 0.35 slow_cold $v]}]
    set load [expr {$current * $greenrail::sizer::b_rise_time * 2.0 / $v}]
    list [greenrail::sizer::inv_p_width $load $v slow_cold] \
        [greenrail::sizer::inv_p_width [expr {$load * 1.001}] $v slow_cold]
} -result {2 3}

test sizer-inv-p-2 {a load beyond the widest inv_p fails} -body {
    greenrail::sizer::inv_p_width 1e-11 0.8 slow_cold
} -returnCodes error -match glob -result {sizer: no sky130_fd_pr__pfet_01v8_lvt at L 0.35 um up to 10 um in the drive tables lifts*}

test sizer-inv-p-3 {a garbled or zero load fails} -body {
    list [catch {greenrail::sizer::inv_p_width 5e-13x 0.8 slow_cold} message] $message \
        [catch {greenrail::sizer::inv_p_width 0 0.8 slow_cold}]
} -result {1 {sizer: load on b '5e-13x' F is not positive} 1}

test sizer-inv-p-4 {the chosen inv_p lifts b within the rise time at slow_cold} -body {
    set v [dict get $figures release slow_cold v_on]
    expr {[greenrail::sizer::b_rise $sizes slow_cold $v] <= $greenrail::sizer::b_rise_time}
} -result 1

test sizer-drive-1 {the drive table is read at the device's own width where held, else the widest} -body {
    list [greenrail::sizer::drive_width $pfet_lvt 2 0.35 tt] [greenrail::sizer::drive_width $pfet 4 0.18 tt] \
        [greenrail::sizer::drive_width $pfet 1 0.18 tt] [greenrail::sizer::drive_width $nfet 0.42 4 tt]
} -result {2 10 1 0.42}

test sizer-drive-2 {an NMOS size the drive tables lack fails with its name} -body {
    greenrail::sizer::device_drive [dict create stack [greenrail::sizer::mos $nfet 0.42 3 1]] stack tt 0.7
} -returnCodes error -match glob -result {tables: no drive table for sky130_fd_pr__nfet_01v8 w 0.42 l 3*}

# Pull-up C_gd to b

test sizer-overlap-1 {at zero bias the pull-up C_gd is the table's, over the swing it lies between the ends} -body {
    set zero [greenrail::sizer::pullup_overlap slow_hot 0]
    set swing [greenrail::sizer::pullup_overlap slow_hot 4.0]
    set low [expr {1e-15 * [greenrail::tables::gate_capacitance $pfet 10 slow_hot cgd 4.0 4.0 0.18]}]
    set high [expr {1e-15 * [greenrail::tables::gate_capacitance $pfet 10 slow_hot cgd 4.0 0.0 0.18]}]
    list [expr {$zero == 1e-15 * [greenrail::tables::gate_capacitance $pfet 10 slow_hot cgd 0.0 0.0 0.18]}] \
        [expr {$swing > $low && $swing < $high}]
} -result {1 1}

test sizer-overlap-2 {a negative or garbled rail fails} -body {
    list [catch {greenrail::sizer::pullup_overlap tt -0.1}] [catch {greenrail::sizer::pullup_overlap tt 1.0V}]
} -result {1 1}

test sizer-overlap-3 {a rail just past the gate table fails} -body {
    greenrail::sizer::pullup_overlap tt 4.51
} -returnCodes error -match glob -result {tables: V_gs of gate * 4.51 is outside the table's 0.0 to 4.5}

# Release model: the NAND, the inverter and the gate after a powered pulse

test sizer-drive-log-1 {between two rows the drive is read geometrically, on a row it is the row} -body {
    set low [greenrail::sizer::device_drive $sizes pulldown slow_cold 0.75]
    set high [greenrail::sizer::device_drive $sizes pulldown slow_cold 0.8]
    list [expr {[greenrail::sizer::drive_log $sizes pulldown slow_cold 0.75] / $low}] \
        [expr {[greenrail::sizer::drive_log $sizes pulldown slow_cold 0.775] / sqrt($low * $high)}]
} -match near -result {1 1}

test sizer-stages-1 {a falls before b rises, and both come later with a longer R C} -body {
    set v [dict get $figures release slow_cold v_on]
    set short [greenrail::sizer::stages $sizes slow_cold $v 1.5 2e-6]
    set long [greenrail::sizer::stages $sizes slow_cold $v 1.5 2.2e-6]
    list [expr {[dict get $short d] < [dict get $short a] && [dict get $short a] < [dict get $short b]}] \
        [expr {[dict get $long a] > [dict get $short a] && [dict get $long b] > [dict get $short b]}]
} -result {1 1}

# d climbs as v - V_p exp(-t / RC), so it reaches the threshold at RC ln(V_p / (v - threshold))
test sizer-stages-2 {d reaches the Schmitt stage's rising threshold at the hand time, and more charge on C_delay delays it by RC ln of the ratio} -body {
    set v [dict get $figures release slow_cold v_on]
    set threshold [greenrail::sizer::trigger_point $sizes slow_cold $v]
    set low [greenrail::sizer::stages $sizes slow_cold $v 1.2 2e-6]
    set high [greenrail::sizer::stages $sizes slow_cold $v 1.6 2e-6]
    list [format %.3f [expr {[dict get $low d] / (2e-6 * log(1.2 / ($v - $threshold)))}]] \
        [format %.3f [expr {([dict get $high a] - [dict get $low a]) / (2e-6 * log(1.6 / 1.2))}]]
} -result {1.000 1.000}

test sizer-stages-3 {d starting just below the threshold passes, starting at or above it fails} -body {
    set v [dict get $figures release slow_cold v_on]
    set threshold [greenrail::sizer::trigger_point $sizes slow_cold $v]
    list [dict exists [greenrail::sizer::stages $sizes slow_cold $v [expr {$v - $threshold + 0.001}] 2e-6] b] \
        [catch {greenrail::sizer::stages $sizes slow_cold $v [expr {$v - $threshold - 0.001}] 2e-6} message] \
        [string match "*already above the Schmitt stage's threshold*" $message]
} -result {1 1 1}

test sizer-stages-4 {a garbled rail, a zero R C and a rail past the trigger tables fail} -body {
    list [catch {greenrail::sizer::stages $sizes slow_cold 0.8V 1.6 2e-6}] \
        [catch {greenrail::sizer::stages $sizes slow_cold 0.8 1.6 0}] \
        [catch {greenrail::sizer::stages $sizes slow_cold 0.6 1.6 2e-6}]
} -result {1 1 1}

# The timer end set by the NMOS pair: at 1.95 V and -40 C the rising share
# barely moves between sf, where the PMOS is slow, and fs, where it is fast
test sizer-trigger-1 {the rising share on d moves under 0.02 from the sf to the fs corner at -40 C, in either order} -body {
    set shares [lmap corner {sf_cold_low_passives fs_cold_high_passives} {
        expr {[greenrail::sizer::trigger_point $sizes $corner 1.95] / 1.95}
    }]
    lassign [greenrail::pick::span $shares] low high
    lassign [greenrail::pick::span [lreverse $shares]] low_2 high_2
    list [expr {$high - $low < 0.02}] [expr {$low == $low_2 && $high == $high_2}]
} -result {1 1}

test sizer-trigger-2 {the trigger point refuses a stage of two fingers, which the tables do not hold} -body {
    set other $sizes
    dict set other trigger_n fingers 2
    catch {greenrail::sizer::trigger_point $other tt} message
    set message
} -result {sizer: trigger_n has 2 fingers; the trigger tables hold one}

test sizer-ramp-floor-1 {below the trigger tables the ramp floor is the first row's share, at and above it the table} -body {
    set first [greenrail::sizer::trigger_point $sizes fast_hot 0.7 fall]
    list [format %.4f [expr {[greenrail::sizer::ramp_floor $sizes fast_hot 0.5] / (0.5 / 0.7 * $first)}]] \
        [expr {[greenrail::sizer::ramp_floor $sizes fast_hot 0.7] == $first}] \
        [expr {[greenrail::sizer::ramp_floor $sizes fast_hot 1.2] == [greenrail::sizer::trigger_point $sizes fast_hot 1.2 fall]}]
} -result {1.0000 1 1}

test sizer-gate-release-1 {the gate stops where the discharge device carries the settle current} -body {
    set gate [greenrail::sizer::gate_release $sizes slow_cold $total [dict get $figures gate_capacitance]]
    set v_off [dict get $gate v_off]
    set density [list greenrail::device::low_density $nfet 10 slow_cold]
    list [expr {$total * [{*}$density [expr {$v_off - 0.005}] 1.0] < 10e-6}] \
        [expr {$total * [{*}$density [expr {$v_off + 0.005}] 1.0] > 10e-6}]
} -result {1 1}

test sizer-gate-release-2 {on the sagged rail the gate falls slower than at the supply} -body {
    set c_gate [dict get $figures gate_capacitance]
    set gate [greenrail::sizer::gate_release $sizes slow_cold $total $c_gate]
    set stiff [greenrail::driver::fall_time $c_gate [expr {[dict get $gate v_on] - [dict get $gate v_off]}] \
        [greenrail::sizer::drive_log $sizes pulldown slow_cold 1.0]]
    expr {[dict get $gate fall] > $stiff}
} -result 1

test sizer-rail-1 {the rail recovers as the gate falls} -body {
    set density [list greenrail::device::low_density $nfet 10 slow_cold]
    list [expr {[greenrail::sizer::rail_at slow_cold $total 0.7 $density] > [greenrail::sizer::rail_at slow_cold $total 0.8 $density]}] \
        [expr {[greenrail::sizer::rail_at slow_cold $total 0.0 $density] > 0.999}]
} -result {1 1}

test sizer-on-time-1 {the on-time grows with R C at both short ends} -body {
    set c_gate [dict get $figures gate_capacitance]
    lmap corner {fast_hot fast_cold} {
        expr {[greenrail::sizer::on_time $sizes $corner "" $c_gate 1.6e-6] > [greenrail::sizer::on_time $sizes $corner "" $c_gate 1.4e-6]}
    }
} -result {1 1}

test sizer-window-2 {the chosen R C gives both ends about the same ratio of margin, each with the threshold moved by mismatch} -body {
    set ends [dict get $figures timer_ends]
    set on [expr {$greenrail::sizer::on_time_factor * [tcl::mathfunc::min {*}[lmap row $ends {dict get $row on_time_early}]]}]
    set release [expr {$greenrail::sizer::release_factor * [tcl::mathfunc::max {*}[lmap row $ends {dict get $row release_late}]]}]
    expr {abs(log($on / 1e-6) - log(5e-6 / $release)) < 0.01}
} -result 1

# A higher threshold ends the timer later in both states, by R C ln of the
# ratio of what is left of the rail above it
test sizer-shift-1 {the threshold moved up by mismatch lengthens the release and moved down shortens the on-time, by hand} -body {
    set c_gate [dict get $figures gate_capacitance]
    set sigma [greenrail::sizer::trigger_sigma $sizes]
    set rc 0.8e-6
    set row [greenrail::sizer::release_time $domain $sizes $total $c_gate $rc fs_cold_high_passives ""]
    set late [greenrail::sizer::release_time $domain $sizes $total $c_gate $rc fs_cold_high_passives "" 3.0]
    set v [dict get $row v_on]
    set threshold [dict get $row threshold]
    set spread [greenrail::sizer::delay_spread fs_cold_high_passives ""]
    set scale [greenrail::sizer::delay_load $sizes fs_cold_high_passives]
    set hand [expr {$rc * $spread * $scale * log(($v - $threshold) / ($v - $threshold - 3.0 * $sigma))}]
    set on [greenrail::sizer::on_time $sizes fast_hot "" $c_gate $rc]
    set early [greenrail::sizer::on_time $sizes fast_hot "" $c_gate $rc 3.0]
    list [format %.3f [expr {([dict get $late total] - [dict get $row total]) / $hand}]] \
        [expr {[dict get $late threshold] > $threshold}] [expr {$early < $on}]
} -result {1.000 1 1}

test sizer-shift-2 {a threshold moved to the rail fails, and a garbled shift fails} -body {
    set v [dict get $figures release slow_cold v_on]
    set threshold [greenrail::sizer::trigger_point $sizes slow_cold $v]
    list [catch {greenrail::sizer::stages $sizes slow_cold $v 1.5 2e-6 [expr {$v - $threshold}]} message] \
        [string match "*is not below a*" $message] \
        [catch {greenrail::sizer::stages $sizes slow_cold $v 1.5 2e-6 3mV} message] $message
} -result {1 1 1 {sizer: stages: shift '3mV' is not a number}}

cleanupTests
