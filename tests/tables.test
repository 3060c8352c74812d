# Kit device tables: the reader, the generator's model text, and fresh ngspice points
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib greenrail tables.tcl]
source [file join $root data make_tables.tcl]

set run [file join $root build tables test]
file mkdir $run

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set poly sky130_fd_pr__res_xhigh_po_0p35
set mim sky130_fd_pr__cap_mim_m3_1
set corners {tt slow_cold slow_hot fast_hot fast_cold}

# These tests need ngspice and the kit, and fail rather than skip without them
test tables-tools-1 {ngspice and the kit are present} -body {
    list [expr {[auto_execok ngspice] ne ""}] [info exists ::env(PDK_ROOT)]
} -result {1 1}

# Helpers

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc within {measured expected tolerance} {
    return [expr {abs($measured - $expected) <= $tolerance * abs($expected)}]
}

# The kit's own section by .lib, not the generator's text: the passive corner
# comes from the kit's hh or ll section, whose resistors and MIMs are the same.
proc models {section} {
    return ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] $section"
}

# Runs a deck in build/tables/test and returns its printed 'name = value' pairs
proc fresh {name lines} {
    global run
    write_text [file join $run .spiceinit] [set make_tables::spiceinit]
    write_text [file join $run $name.sp] [join [concat [list "* $name" ".option seed=1"] $lines [list .end]] \n]
    set here [pwd]
    cd $run
    set failed [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    if {$failed} {
        error "ngspice $name.sp failed: $output"
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s+=\s+(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc instance {name drain gate source bulk model width length} {
    set area [expr {0.29 * $width}]
    set perimeter [expr {2 * ($width + 0.29)}]
    return "$name $drain $gate $source $bulk $model w=$width l=$length ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# A copy of one real table file with some entries replaced, in its own folder
proc synthetic {folder changes {corner tt}} {
    global root run
    set path [file join $run $folder]
    file delete -force $path
    file mkdir $path
    set lines [split [read_text [file join $root data devices_$corner.tcl]] \n]
    set body [join [lrange $lines 1 end] \n]
    foreach {keys value} $changes {
        dict set body {*}$keys $value
    }
    write_text [file join $path devices_$corner.tcl] "[lindex $lines 0]\n$body"
    return $path
}

# Committed tables, checked against fresh operating points

# The configuration adds corners to the five locked ones, and the tables hold them all
test tables-load-1 {the committed tables hold every corner of the configuration and the sf corners of their own} -body {
    set named {}
    foreach file {clamp_lv.limits.toml clamp_lv.toml} {
        lappend named {*}[lmap corner [make_tables::read_corners [file join $root signoff $file]] {dict get $corner name}]
    }
    lappend named {*}[lmap corner $make_tables::table_corners {dict get $corner name}]
    list [expr {[llength $named] > 5}] [expr {[lsort [greenrail::tables::load [file join $root data] $corners]] eq [lsort $named]}]
} -result {1 1}

test tables-load-2 {each corner carries its locked process, supply, temperature and passives} -body {
    greenrail::tables::load [file join $root data]
    lmap corner $corners {dict filter [greenrail::tables::corner $corner] key process vdd temp res cap}
} -result {{process tt vdd 1.2 temp 27 res typical cap typical} {process ss vdd 1.0 temp -40 res high cap high} {process ss vdd 1.0 temp 125 res high cap high} {process ff vdd 1.95 temp 125 res low cap low} {process ff vdd 1.95 temp -40 res low cap low}}

# One deck a corner, since loading the kit by .lib takes seconds; a slow ramp
# gives C = i / (dV/dt) without the small-signal analysis of the generator.
set decks [dict create]
dict set decks fast_hot [list ff 125 [list \
    "Vd1 d1 0 3" [instance X1 d1 d1 0 0 $nfet 10 0.15] \
    "Vd2 d2 0 1.95" [instance X2 d2 0 0 0 $nfet 10 0.15] \
    "Vd3 d3 0 1.95" [instance X3 d3 0 0 0 $nfet 5 0.15] \
    "Vd4 d4 0 -1.95" [instance X4 d4 0 0 0 $pfet 10 0.18] \
    "Vd5 d5 0 -1.95" [instance X5 d5 d5 0 0 $pfet 10 0.15] \
    "Vg6 g6 0 pwl(0 1.75 100n 1.85)" [instance X6 0 g6 0 0 $nfet 10 0.15] \
    "Vg7 g7 0 0" "Vd7 d7 0 pwl(0 2.95 100n 3.05)" [instance X7 d7 g7 0 0 $nfet 10 0.15] \
    "Vd8 d8 0 1.95" [instance X8 d8 d8 0 0 $nfet_lvt 0.42 0.5] \
    "Vd9 d9 0 1.95" [instance X9 d9 0 0 0 $nfet_lvt 0.42 0.5] \
    "Vd10 d10 0 -1.95" [instance X10 d10 d10 0 0 $pfet_lvt 3 0.35] \
    "Vd11 d11 0 -1.95" [instance X11 d11 0 0 0 $pfet_lvt 3 0.35] \
    "Vg12 g12 0 0.45" "Vd12 d12 0 1.0" [instance X12 d12 g12 0 0 $nfet 10 0.15] \
    "Vg13 g13 0 pwl(0 -1.75 100n -1.85)" [instance X13 0 g13 0 0 $pfet 10 0.18] \
    "Vg14 g14 0 0" "Vd14 d14 0 pwl(0 -0.95 100n -1.05)" [instance X14 d14 g14 0 0 $pfet 10 0.18] \
    .control op \
    "let density = -i(vd1) / 10 * 1e3" "let off10 = -i(vd2) / 10 * 1e9" "let off5 = -i(vd3) / 5 * 1e9" \
    "let offp = i(vd4) / 10 * 1e9" "let drive = i(vd5) / 10 * 1e3" \
    "let lvtdrive = -i(vd8) / 0.42 * 1e3" "let lvtoff = -i(vd9) / 0.42 * 1e9" \
    "let lvtpdrive = i(vd10) / 3 * 1e3" "let lvtpoff = i(vd11) / 3 * 1e9" "let fine = -i(vd12) / 10 * 1e3" \
    "print density off10 off5 offp drive lvtdrive lvtoff lvtpdrive lvtpoff fine" \
    "tran 0.1n 100n" "meas tran ig6 find i(vg6) at=50n" "meas tran ig7 find i(vg7) at=50n" \
    "meas tran ig13 find i(vg13) at=50n" "meas tran ig14 find i(vg14) at=50n" \
    "let cgg = -ig6 / 1e6 / 10 * 1e15" "let cgd = ig7 / 1e6 / 10 * 1e15" \
    "let pcgg = ig13 / 1e6 / 10 * 1e15" "let pcgd = -ig14 / 1e6 / 10 * 1e15" "print cgg cgd pcgg pcgd" .endc]]
# C_gd just forward of V_ds = 0 by a small signal, where the model's source and
# drain have not yet swapped
dict set decks slow_hot [list ss 125 [list \
    "Vg1 g1 0 2.6" "Vd1 d1 0 3.4" [instance X1 d1 g1 0 0 $nfet_lvt 20 0.15] \
    "Vd2 d2 0 1.0" [instance X2 d2 d2 0 0 $nfet 0.42 2] \
    "Vg3 g3 0 0" "Vd3 d3 0 dc 1m ac 1" [instance X3 d3 g3 0 0 $nfet 20 0.15] \
    .control op "let density = -i(vd1) / 20 * 1e3" "let drive = -i(vd2) / 0.42 * 1e3" \
    "print density drive" \
    "ac lin 1 1e6 1e6" "let cgd0 = imag(i(vg3)) / (2 * pi * 1e6) / 20 * 1e15" "print cgd0" .endc]]
dict set decks slow_cold [list ss -40 [list \
    "Vd1 d1 0 -1.0" [instance X1 d1 d1 0 0 $pfet 10 0.18] \
    "Vd2 d2 0 1.95" [instance X2 d2 0 0 0 $nfet_lvt 10 0.15] \
    "Vd3 d3 0 0.55" [instance X3 d3 d3 0 0 $nfet_lvt 0.42 0.5] \
    "Vd4 d4 0 -0.7" [instance X4 d4 d4 0 0 $pfet_lvt 3 0.35] \
    "Vg5 g5 0 0.65" "Vd5 d5 0 1.0" [instance X5 d5 g5 0 0 $nfet 10 0.15] \
    "Vg6 g6 0 0.625" "Vd6 d6 0 1.0" [instance X6 d6 g6 0 0 $nfet 10 0.15] \
    "Vg7 g7 0 pwl(0 -0.95 100n -1.05)" [instance X7 0 g7 0 0 $pfet_lvt 3 0.35] \
    .control op "let drive = i(vd1) / 10 * 1e3" "let off = -i(vd2) / 10 * 1e9" \
    "let lvtdrive = -i(vd3) / 0.42 * 1e3" "let lvtpdrive = i(vd4) / 3 * 1e3" \
    "let fine = -i(vd5) / 10 * 1e3" "let between = -i(vd6) / 10 * 1e3" \
    "print drive off lvtdrive lvtpdrive fine between" \
    "tran 0.1n 100n" "meas tran ig7 find i(vg7) at=50n" "let lvtpcgg = ig7 / 1e6 / 3 * 1e15" "print lvtpcgg" .endc]]
dict set decks passives_slow_hot [list hh 125 [list \
    "Vr r 0 0.1" "Xr r 0 0 $poly l=35" "Vc c 0 pwl(0 0 100n 1)" "Xc c 0 $mim w=22 l=22" \
    .control op "let r = -0.1 / i(vr)" "print r" \
    "tran 0.1n 100n" "meas tran ic find i(vc) at=50n" "let c = -ic / 1e7 * 1e15" "print c" .endc]]

proc point {deck name} {
    global decks fresh_values
    if {![info exists fresh_values($deck)]} {
        lassign [dict get $decks $deck] section temp lines
        set fresh_values($deck) [fresh $deck [concat [list [models $section] ".temp $temp"] $lines]]
    }
    if {![dict exists $fresh_values($deck) $name]} {
        error "the fresh run $deck printed no $name"
    }
    return [dict get $fresh_values($deck) $name]
}

test tables-density-1 {J of nfet_01v8 at V_gs = V_ds = 3 V, fast_hot, against a fresh operating point and the 1.01 mA/um of greenrail-clampsizer architecture, section The discharge device} -body {
    set table [greenrail::tables::current_density $nfet 10 fast_hot 3 3]
    list [within $table [point fast_hot density] 0.05] [within $table 1.01 0.05]
} -result {1 1}

test tables-density-2 {J of nfet_01v8_lvt between grid points at slow_hot, against a fresh operating point} -body {
    within [greenrail::tables::current_density $nfet_lvt 20 slow_hot 2.6 3.4] [point slow_hot density] 0.05
} -result 1

test tables-density-3 {the LVT device carries about 15 % more current at fast_hot, as in greenrail-clampsizer architecture, section The discharge device} -body {
    expr {[greenrail::tables::current_density $nfet_lvt 10 fast_hot 3 3] / [greenrail::tables::current_density $nfet 10 fast_hot 3 3]}
} -match glob -result 1.1*

test tables-drive-1 {pfet_01v8 drive at the corner's VDD, against fresh operating points} -body {
    list [within [greenrail::tables::on_current $pfet 10 0.15 fast_hot] [point fast_hot drive] 0.05] \
        [within [greenrail::tables::on_current $pfet 10 0.18 slow_cold] [point slow_cold drive] 0.05]
} -result {1 1}

test tables-drive-2 {weak nfet_01v8 w 0.42 L 2 at slow_hot's VDD, against a fresh operating point} -body {
    within [greenrail::tables::on_current $nfet 0.42 2 slow_hot] [point slow_hot drive] 0.05
} -result 1

test tables-off-1 {off current of nfet_01v8 fingers of 10 and 5 um at fast_hot, against fresh operating points} -body {
    list [within [greenrail::tables::off_current $nfet 10 0.15 fast_hot 1.95] [point fast_hot off10] 0.05] \
        [within [greenrail::tables::off_current $nfet 5 0.15 fast_hot 1.95] [point fast_hot off5] 0.05]
} -result {1 1}

test tables-off-2 {off current of PMOS at fast_hot and LVT NMOS at slow_cold, against fresh operating points} -body {
    list [within [greenrail::tables::off_current $pfet 10 0.18 fast_hot] [point fast_hot offp] 0.05] \
        [within [greenrail::tables::off_current $nfet_lvt 10 0.15 slow_cold 1.95] [point slow_cold off] 0.05]
} -result {1 1}

test tables-off-3 {narrow fingers and short PMOS leak more at fast_hot (Design review findings, rows R3 and R14)} -body {
    set five [greenrail::tables::off_current $nfet 5 0.15 fast_hot]
    set ten [greenrail::tables::off_current $nfet 10 0.15 fast_hot]
    set short [greenrail::tables::off_current $pfet 10 0.15 fast_hot]
    set long [greenrail::tables::off_current $pfet 10 0.18 fast_hot]
    list [expr {$five > 5 * $ten}] [expr {$short > 50 * $long}]
} -result {1 1}

test tables-gate-1 {C_gg at V_gs = 1.8 V and C_gd at V_ds = 3 V, fast_hot, against a slow ramp} -body {
    list [within [greenrail::tables::gate_capacitance $nfet 10 fast_hot cgg 1.8 0] [point fast_hot cgg] 0.05] \
        [within [greenrail::tables::gate_capacitance $nfet 10 fast_hot cgd 0 3] [point fast_hot cgd] 0.05]
} -result {1 1}

test tables-resistor-1 {res_xhigh_po_0p35 of 35 um at slow_hot, against the kit's hh section} -body {
    within [greenrail::tables::resistance $poly 35 slow_hot] [point passives_slow_hot r] 0.02
} -result 1

test tables-resistor-2 {the passive corner reaches the resistor: high above typical above low} -body {
    lmap corner {slow_cold tt fast_cold} {expr {round([greenrail::tables::resistance $poly 100 $corner] / 1000)}}
} -result {848 738 627}

test tables-capacitor-1 {a 22 by 22 um MIM at slow_hot, against a ramp on the kit's hh section} -body {
    within [greenrail::tables::mim_capacitance $mim 22 22 slow_hot] [point passives_slow_hot c] 0.02
} -result 1

# Entries for the NAND stack, inv_p and the PMOS gates, and the fine V_gs rows

test tables-drive-3 {nfet_01v8_lvt w 0.42 L 0.5 at fast_hot's VDD and near threshold at slow_cold, against fresh operating points} -body {
    list [within [greenrail::tables::on_current $nfet_lvt 0.42 0.5 fast_hot] [point fast_hot lvtdrive] 0.05] \
        [within [greenrail::tables::on_current $nfet_lvt 0.42 0.5 slow_cold 0.55] [point slow_cold lvtdrive] 0.05]
} -result {1 1}

test tables-drive-4 {pfet_01v8_lvt w 3 L 0.35 at fast_hot's VDD and at 0.7 V at slow_cold, against fresh operating points} -body {
    list [within [greenrail::tables::on_current $pfet_lvt 3 0.35 fast_hot] [point fast_hot lvtpdrive] 0.05] \
        [within [greenrail::tables::on_current $pfet_lvt 3 0.35 slow_cold 0.7] [point slow_cold lvtpdrive] 0.05]
} -result {1 1}

test tables-off-4 {off current of the LVT NAND device and of inv_p at fast_hot, against fresh operating points} -body {
    list [within [greenrail::tables::off_current $nfet_lvt 0.42 0.5 fast_hot] [point fast_hot lvtoff] 0.05] \
        [within [greenrail::tables::off_current $pfet_lvt 3 0.35 fast_hot] [point fast_hot lvtpoff] 0.05]
} -result {1 1}

test tables-gate-2 {pfet_01v8 L 0.18 C_gg at |V_gs| = 1.8 V and C_gd at |V_ds| = 1 V, fast_hot, against slow ramps} -body {
    list [within [greenrail::tables::gate_capacitance $pfet 10 fast_hot cgg 1.8 0 0.18] [point fast_hot pcgg] 0.05] \
        [within [greenrail::tables::gate_capacitance $pfet 10 fast_hot cgd 0 1 0.18] [point fast_hot pcgd] 0.05]
} -result {1 1}

test tables-gate-3 {pfet_01v8_lvt w 3 L 0.35 C_gg at |V_gs| = 1 V, slow_cold, against a slow ramp} -body {
    within [greenrail::tables::gate_capacitance $pfet_lvt 3 slow_cold cgg 1 0 0.35] [point slow_cold lvtpcgg] 0.05
} -result 1

# At slow_hot the two sides of V_ds = 0 differ by 40 % for this device
test tables-gate-4 {C_gd at V_ds = 0 is the forward value, at slow_hot against a small signal at 1 mV} -body {
    within [greenrail::tables::gate_capacitance $nfet 20 slow_hot cgd 0 0] [point slow_hot cgd0] 0.05
} -result 1

test tables-gate-5 {the PMOS gate is smaller than the NMOS table scaled by length, at V_gs = 1 V} -body {
    set scaled [expr {[greenrail::tables::gate_capacitance $nfet 10 slow_cold cgg 1 0] * 0.18 / 0.15}]
    expr {[greenrail::tables::gate_capacitance $pfet 10 slow_cold cgg 1 0 0.18] < $scaled}
} -result 1

test tables-density-4 {the density rows step 0.05 V from 0.3 to 1.2 V and 0.25 V elsewhere} -body {
    set rows [dict get [greenrail::tables::entry density $nfet 10 0.15 tt] vgs]
    list [llength $rows] [lrange $rows 0 3] [lrange $rows 20 23] [lindex $rows end]
} -result {35 {0.0 0.25 0.3 0.35} {1.2 1.25 1.5 1.75} 4.5}

test tables-density-5 {fine rows at V_gs = 0.45 V, fast_hot, and 0.65 V, slow_cold, against fresh operating points} -body {
    list [within [greenrail::tables::current_density $nfet 10 fast_hot 0.45 1] [point fast_hot fine] 0.05] \
        [within [greenrail::tables::current_density $nfet 10 slow_cold 0.65 1] [point slow_cold fine] 0.05]
} -result {1 1}

test tables-density-6 {between fine rows the log read holds 5 % at slow_cold and the straight line does not} -body {
    set fresh [point slow_cold between]
    list [within [greenrail::tables::current_density_log $nfet 10 slow_cold 0.625 1] $fresh 0.05] \
        [within [greenrail::tables::current_density $nfet 10 slow_cold 0.625 1] $fresh 0.05]
} -result {1 0}

# Interpolation, on a replaced entry of known values

set grid_changes [list \
    [list density [list $nfet 10 0.15]] {vgs {0 1 2} vds {0 1 2} current {{0 0 0} {1 2 4} {3 5 9}}} \
    [list off [list $nfet 10 0.15]] {vds {0 1 2} current {5 1 3}}]

# The Schmitt stage's thresholds, against operating points of the same stage.
# The table comes from a slow transient ramp. Here each branch is started by a
# nodeset, run on the rail for the rising threshold and at VSS for the falling
# one, and the branch must hold 10 mV short of the table's threshold and be
# gone 10 mV past it. A plain DC sweep does not serve, since ngspice leaves the
# branch wherever a point needs gmin stepping.
proc trigger_branch {section temp rail width d start} {
    global nfet pfet pfet_lvt
    set hold [expr {$start > 0 ? $rail / 2.0 : 0.0}]
    set values [fresh trigger_$section [list [models $section] ".temp $temp" \
        "Vrail rail 0 $rail" "Vd d 0 $d" \
        [instance Xn hold d 0 0 $nfet 2 0.15] [instance Xs run d hold 0 $nfet 2 0.15] \
        [instance Xf rail run hold 0 $nfet $width 0.15] [instance Xp run d rail rail $pfet 4 0.18] \
        [instance Xbn done run 0 0 $nfet 1 0.15] [instance Xbp done run rail rail $pfet_lvt 4 0.35] \
        ".nodeset v(run)=$start v(hold)=$hold" .control op "let run = v(run)" "print run" .endc]]
    return [expr {[dict get $values run] > $rail / 2.0}]
}

proc trigger_parts {} {
    global nfet pfet pfet_lvt
    dict create trigger_n [list $nfet 2 0.15] trigger_series [list $nfet 2 0.15] trigger_p [list $pfet 4 0.18] \
        buffer_n [list $nfet 1 0.15] buffer_p [list $pfet_lvt 4 0.35]
}

test tables-trigger-1 {the branches of the stage at 1.95 V, tt and 27 C, end within 10 mV of the table's thresholds} -body {
    set rise [greenrail::tables::trigger_threshold [list $nfet 4 0.15] [trigger_parts] tt rise 1.95]
    set fall [greenrail::tables::trigger_threshold [list $nfet 4 0.15] [trigger_parts] tt fall 1.95]
    list [trigger_branch tt 27 1.95 4 [expr {$rise - 0.01}] 1.95] [trigger_branch tt 27 1.95 4 [expr {$rise + 0.01}] 1.95] \
        [trigger_branch tt 27 1.95 4 [expr {$fall + 0.01}] 0] [trigger_branch tt 27 1.95 4 [expr {$fall - 0.01}] 0] \
        [expr {$rise > $fall + 0.2}]
} -result {1 0 0 1 1}

test tables-trigger-2 {the rising threshold of a wider feedback device is higher, and it follows the rail} -body {
    set narrow [greenrail::tables::trigger_threshold [list $nfet 2 0.15] [trigger_parts] slow_cold rise 1.0]
    set wide [greenrail::tables::trigger_threshold [list $nfet 8 0.15] [trigger_parts] slow_cold rise 1.0]
    set high [greenrail::tables::trigger_threshold [list $nfet 8 0.15] [trigger_parts] slow_cold rise 1.95]
    list [expr {$wide > $narrow}] [expr {$high > $wide}]
} -result {1 1}

test tables-trigger-3 {a rail just past either end of the grid fails, the ends pass} -body {
    set feedback [list $nfet 4 0.15]
    list [catch {greenrail::tables::trigger_threshold $feedback [trigger_parts] tt rise 0.699}] \
        [catch {greenrail::tables::trigger_threshold $feedback [trigger_parts] tt rise 2.001}] \
        [catch {greenrail::tables::trigger_threshold $feedback [trigger_parts] tt rise 0.7}] \
        [catch {greenrail::tables::trigger_threshold $feedback [trigger_parts] tt fall 2.0}]
} -result {1 1 0 0}

test tables-trigger-4 {parts other than the table's, a width it lacks and a garbled direction fail} -body {
    set other [dict replace [trigger_parts] trigger_p [list $pfet 2 0.18]]
    list [catch {greenrail::tables::trigger_threshold [list $nfet 4 0.15] $other tt rise 1.0} message] \
        [string match "*was made with trigger_p*" $message] \
        [catch {greenrail::tables::trigger_threshold [list $nfet 3 0.15] [trigger_parts] tt rise 1.0}] \
        [catch {greenrail::tables::trigger_threshold [list $nfet 4 0.15] [trigger_parts] tt up 1.0}]
} -result {1 1 1 1}

test tables-trigger-5 {a trigger row one value short and trigger parts without trigger_p fail} -body {
    set entry [dict get [greenrail::tables::table tt] trigger [list $nfet 4 0.15]]
    dict set entry rise [lrange [dict get $entry rise] 1 end]
    set short [catch {greenrail::tables::load [synthetic trigger_short [list [list trigger [list $nfet 4 0.15]] $entry]]} one]
    set parts [dict remove [dict get [greenrail::tables::table tt] trigger_parts] trigger_p]
    set partless [catch {greenrail::tables::load [synthetic trigger_parts [list trigger_parts $parts]]} two]
    greenrail::tables::load [file join $root data]
    list $short [string match "*rise has 26 values for 27 points*" $one] $partless [string match "*no trigger_p*" $two]
} -result {1 1 1 1}

test tables-interpolate-1 {bilinear: the rows are V_gs and the columns V_ds, in both orders} -body {
    greenrail::tables::load [synthetic interpolate $grid_changes]
    list [greenrail::tables::current_density $nfet 10 tt 1.5 0.5] \
        [greenrail::tables::current_density $nfet 10 tt 0.5 1.5]
} -result {2.75 1.5}

test tables-interpolate-2 {bilinear at grid points and on the far edges} -body {
    greenrail::tables::load [synthetic interpolate $grid_changes]
    list [greenrail::tables::current_density $nfet 10 tt 2 1] \
        [greenrail::tables::current_density $nfet 10 tt 1 2] \
        [greenrail::tables::current_density $nfet 10 tt 2 2]
} -result {5.0 4.0 9.0}

set log_changes [list \
    [list density [list $nfet 10 0.15]] {vgs {0 1 2} vds {0 1 2} current {{0 0 0} {1 2 4} {4 8 16}}}]

test tables-interpolate-4 {the log read is geometric in V_gs and straight in V_ds, in both orders} -body {
    greenrail::tables::load [synthetic interpolate $log_changes]
    list [greenrail::tables::current_density_log $nfet 10 tt 1.5 1] \
        [greenrail::tables::current_density_log $nfet 10 tt 1.5 0.5] \
        [greenrail::tables::current_density_log $nfet 10 tt 1 1.5]
} -result {4.0 3.0 3.0}

test tables-interpolate-5 {the log read keeps the straight line next to a zero row and agrees at grid points} -body {
    greenrail::tables::load [synthetic interpolate $log_changes]
    list [greenrail::tables::current_density_log $nfet 10 tt 0.5 1] \
        [greenrail::tables::current_density_log $nfet 10 tt 0.5 2] \
        [greenrail::tables::current_density_log $nfet 10 tt 2 2] \
        [greenrail::tables::current_density $nfet 10 tt 2 2]
} -result {1.0 2.0 16.0 16.0}

test tables-interpolate-3 {linear off current on a falling and a rising span} -body {
    greenrail::tables::load [synthetic interpolate $grid_changes]
    list [greenrail::tables::off_current $nfet 10 0.15 tt 0.25] \
        [greenrail::tables::off_current $nfet 10 0.15 tt 1.5]
} -result {4.0 2.0}

# Faults that must fail

test tables-fault-1 {a missing corner file fails when that corner is asked for} -body {
    greenrail::tables::load [synthetic missing {}] $corners
} -returnCodes error -match glob -result "*no table for corner 'slow_cold'*"

test tables-fault-2 {a folder without table files fails} -body {
    set empty [file join $run empty]
    file delete -force $empty
    file mkdir $empty
    greenrail::tables::load $empty
} -returnCodes error -match glob -result "*no devices_\*.tcl*"

test tables-fault-3 {a corner that was not loaded fails} -body {
    greenrail::tables::load [synthetic missing {}]
    greenrail::tables::current_density $nfet 10 fast_hot 3 3
} -returnCodes error -match glob -result "*unknown corner 'fast_hot'*"

test tables-fault-4 {a cut table file is garbled} -body {
    set path [synthetic garbled {}]
    set text [read_text [file join $path devices_tt.tcl]]
    write_text [file join $path devices_tt.tcl] [string range $text 0 [expr {[string length $text] / 2}]]
    greenrail::tables::load $path
} -returnCodes error -match glob -result "*garbled*"

test tables-fault-5 {a value that is not a number fails and is named} -body {
    greenrail::tables::load [synthetic word [list [list off [list $pfet 10 0.18] current] {0 1 x2}]]
} -returnCodes error -match glob -result "*'x2', which is not a number*"

test tables-fault-6 {a grid row one value short fails} -body {
    greenrail::tables::load [synthetic short [list [list density [list $nfet 10 0.15]] {vgs {0 1} vds {0 1} current {{0 1} {2}}}]]
} -returnCodes error -match glob -result "*row of 1 values for 2 points*"

test tables-fault-7 {a file without the generator's first line fails} -body {
    set path [synthetic headless {}]
    set text [read_text [file join $path devices_tt.tcl]]
    write_text [file join $path devices_tt.tcl] [string range $text [expr {[string first \n $text] + 1}] end]
    greenrail::tables::load $path
} -returnCodes error -match glob -result "*does not begin with the line of data/make_tables.tcl*"

test tables-fault-8 {a file whose corner differs from its name fails} -body {
    greenrail::tables::load [synthetic renamed {corner fast_hot}]
} -returnCodes error -match glob -result "*holds corner 'fast_hot'*"

test tables-range-1 {V_gs just past the grid fails and is named} -body {
    greenrail::tables::load [file join $root data]
    greenrail::tables::current_density $nfet 10 tt 4.51 3
} -returnCodes error -match glob -result "*V_gs of density * 4.51 is outside the table's 0.0 to 4.5*"

test tables-range-2 {V_ds just below the grid fails} -body {
    greenrail::tables::current_density $nfet 10 tt 3 -0.01
} -returnCodes error -match glob -result "*V_ds of density * -0.01 is outside*"

test tables-range-3 {the last grid point is inside} -body {
    expr {[greenrail::tables::current_density $nfet 10 tt 4.5 4.5] > 1}
} -result 1

test tables-range-4 {off current just past 2 V fails} -body {
    greenrail::tables::off_current $nfet 10 0.15 fast_hot 2.01
} -returnCodes error -match glob -result "*2.01 is outside the table's 0.0 to 2.0*"

test tables-range-5 {a resistor longer than the table fails} -body {
    greenrail::tables::resistance $poly 501 tt
} -returnCodes error -match glob -result "*length 501 is outside*"

test tables-range-6 {gate capacitance past the grid fails} -body {
    greenrail::tables::gate_capacitance $nfet 10 tt cgd 0 4.6
} -returnCodes error -match glob -result "*4.6 is outside*"

test tables-range-7 {drive of the LVT NAND device just past 2.5 V fails} -body {
    greenrail::tables::on_current $nfet_lvt 0.42 0.5 fast_hot 2.51
} -returnCodes error -match glob -result "*V of drive $nfet_lvt w 0.42 l 0.5 at fast_hot 2.51 is outside the table's 0.0 to 2.5*"

test tables-range-8 {PMOS gate capacitance just past the V_gs grid fails} -body {
    greenrail::tables::gate_capacitance $pfet 10 slow_cold cgg 4.51 0 0.18
} -returnCodes error -match glob -result "*V_gs of gate $pfet w 10 at slow_cold 4.51 is outside*"

test tables-range-9 {the log read fails past the grid on either axis} -body {
    list [catch {greenrail::tables::current_density_log $nfet 10 tt 4.51 1} first] $first \
        [catch {greenrail::tables::current_density_log $nfet 10 tt 1 -0.01} second] $second
} -match glob -result "1 {*V_gs of density * 4.51 is outside*} 1 {*V_ds of density * -0.01 is outside*}"

test tables-unknown-1 {an unknown corner fails and is named} -body {
    greenrail::tables::off_current $nfet 10 0.15 slow_warm
} -returnCodes error -match glob -result "*unknown corner 'slow_warm'*"

test tables-unknown-2 {an unknown model fails and is named} -body {
    greenrail::tables::current_density sky130_fd_pr__nfet_nokit 10 tt 1 1
} -returnCodes error -match glob -result "*no density table for model 'sky130_fd_pr__nfet_nokit'*"

test tables-unknown-3 {a size the table lacks fails and lists the sizes it has} -body {
    greenrail::tables::off_current $nfet 3 0.15 tt
} -returnCodes error -match glob -result "*no off table for $nfet w 3 l 0.15 at tt (have *w 4 l 0.15*"

test tables-unknown-5 {an LVT NAND device of another length fails and lists the one held} -body {
    greenrail::tables::on_current $nfet_lvt 0.42 1 fast_hot
} -returnCodes error -match glob -result "*no drive table for $nfet_lvt w 0.42 l 1 at fast_hot (have w 0.42 l 0.5)*"

test tables-unknown-6 {inv_p off current at a width the table lacks fails} -body {
    greenrail::tables::off_current $pfet_lvt 5 0.35 fast_hot
} -returnCodes error -match glob -result "*no off table for $pfet_lvt w 5 l 0.35 at fast_hot (have *w 3 l 0.35*"

test tables-unknown-7 {PMOS gate capacitance at a width the table lacks, or at the default NMOS length, fails} -body {
    list [catch {greenrail::tables::gate_capacitance $pfet 4 tt cgg 1 0 0.18} first] $first \
        [catch {greenrail::tables::gate_capacitance $pfet 10 tt cgg 1 0} second] $second
} -match glob -result "1 {*no gate table for $pfet w 4 l 0.18 at tt (have w 10 l 0.18)} 1 {*no gate table for $pfet w 10 l 0.15 at tt*}"

test tables-unknown-4 {a gate capacitance other than cgg or cgd fails} -body {
    greenrail::tables::gate_capacitance $nfet 10 tt cgs 1 1
} -returnCodes error -match glob -result "*'cgs' is neither cgg nor cgd*"

# The generator's model text

test tables-models-1 {a high passive corner replaces the nominal files by text} -body {
    lassign [make_tables::model_text {name slow_hot process ss vdd 1.0 temp 125 res high cap high}] text replaced
    list [regexp {parameters_res_high\.spice} $text] [regexp {parameters_cap_high\.spice} $text] \
        [regexp {res_high__cap_high\.spice} $text] [regexp {_nom\.spice|res_typical} $text] \
        [regexp {parameters_fet_ss\.spice} $text] [llength $replaced]
} -result {1 1 1 0 1 6}

test tables-models-2 {a typical corner keeps the section as the kit has it} -body {
    lassign [make_tables::model_text {name tt process tt vdd 1.2 temp 27 res typical cap typical}] text replaced
    list [regexp {res_typical__cap_typical\.spice} $text] [llength $replaced]
} -result {1 0}

test tables-models-3 {an unknown process section fails} -body {
    make_tables::model_text {name odd process nokit vdd 1.2 temp 27 res typical cap typical}
} -returnCodes error -match glob -result "*no complete section 'nokit'*"

test tables-models-4 {res and cap on different corners fail, since the kit has no such file} -body {
    make_tables::model_text {name odd process ss vdd 1.0 temp 27 res high cap typical}
} -returnCodes error -match glob -result "*no file for res high with cap typical*"

test tables-grid-1 {the density's V_gs rows join the coarse grid and the fine steps once each} -body {
    set rows [make_tables::density_vgs]
    list [llength $rows] [llength [lsort -unique -real $rows]] [lrange $rows 1 3] [lsearch -exact -real $rows 0.5]
} -result {35 35 {0.25 0.3 0.35} 6}

test tables-grid-2 {fine steps off the sweep's step fail} -body {
    set saved $make_tables::density_fine
    set make_tables::density_fine {0.31 1.2 0.05}
    set code [catch {make_tables::density_vgs} message]
    set make_tables::density_fine $saved
    list $code $message
} -match glob -result {1 {make_tables: V_gs 0.31 of the density table is not on the sweep's 0.05 V steps}}

test tables-grid-3 {the gate deck takes V_ds = 0 at 1 nV and the PMOS on mirrored nodes} -body {
    set deck [make_tables::gate_deck {name tt process tt vdd 1.2 temp 27}]
    list [regexp {foreach vds 1e-9 0.5 } $deck] [regexp {Xgg4 dp gg4 0 0 sky130_fd_pr__pfet_01v8 } $deck] \
        [regexp {Vgg4 gg4 gp dc 0 ac 1} $deck]
} -result {1 1 1}

test tables-simulate-1 {a deck that ngspice refuses fails the generator} -body {
    set folder [file join $run simulate]
    file mkdir $folder
    make_tables::simulate $folder refused "* refused\nX1 d g 0 0 sky130_fd_pr__nfet_nokit w=1 l=1\nV1 d 0 1\nV2 g 0 1\n.op\n.end"
} -returnCodes error -match glob -result "make_tables: ngspice *refused.sp: *"

test tables-simulate-2 {the generator fails without PDK_ROOT} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set code [catch {make_tables::model_text {name tt process tt vdd 1.2 temp 27 res typical cap typical}} message]
    set env(PDK_ROOT) $saved
    list $code $message
} -result {1 {make_tables: PDK_ROOT is not set}}

test tables-corners-1 {the locked limits give the five corners in order} -body {
    lmap corner [make_tables::read_corners [file join $root signoff clamp_lv.limits.toml]] {dict get $corner name}
} -result $corners

test tables-corners-2 {a corner line that can't be read fails} -body {
    set path [file join $run bad.limits.toml]
    write_text $path "\[\[corner\]\]\nname = \"tt\"\nprocess tt\n"
    make_tables::read_corners $path
} -returnCodes error -match glob -result "*line 3: can't read 'process tt'*"

test tables-corners-3 {a corner without a temperature fails} -body {
    set path [file join $run bad.limits.toml]
    write_text $path "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\n"
    make_tables::read_corners $path
} -returnCodes error -match glob -result "*has no temp*"

cleanupTests
