# Safe area at the very fast TLP peak (Design review findings, rows R19 and R24)
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# Model files written for a test, removed at the end
set written {}
proc model_text {text} {
    set channel [file tempfile path safe_area.spice]
    puts -nonewline $channel $text
    close $channel
    lappend ::written $path
    return $path
}
proc subckt {model lines} {
    return ".subckt $model d g s b mult=1\n[join $lines \n]\n.ends $model\n"
}

# Hand case: detect_p and the discharge device with made-up toxe
set hand_sizes [dict create \
    detect_p [list model $pfet w 2 l 0.25 fingers 2] \
    discharge [list model $nfet w 10 l 0.15 fingers 200] \
    c_couple {model sky130_fd_pr__cap_mim_m3_1 w 18 l 18}]
set hand_nodes [dict create VDD 3.0 VSS 0.0 x 0.2 o1 2.6 gate 1.2]
set hand_toxes [dict create $nfet 4e-9 $pfet 5e-9]

# detect_p: gate on x at 0.2 V against o1 2.6 V, VDD 3.0 V and its bulk on VDD,
# so 2.8 V to the source, and 2.8 V / 5 nm = 5.6e8 V/m = 5.6 MV/cm.
# discharge: gate 1.2 V against VDD 3.0 V, VSS and its bulk on VSS, so 1.8 V to
# the drain, and 1.8 V / 4 nm = 4.5 MV/cm.
test safe_area-hand-1 {oxide voltage and field of two devices worked by hand} -body {
    set devices [greenrail::safe_area::oxide_figures $hand_sizes $hand_nodes $hand_toxes]
    set rows {}
    dict for {key device} $devices {
        lappend rows $key [dict get $device terminal] [format %.3f [dict get $device oxide_v]] \
            [format %.3f [dict get $device field_mv_cm]]
    }
    set rows
} -result {detect_p source 2.800 5.600 discharge drain 1.800 4.500}

# 2 A over 200 fingers of 10 um is 1 mA/um, and V_ds is VDD less VSS
test safe_area-hand-2 {discharge V_ds and current density by hand} -body {
    set discharge [greenrail::safe_area::discharge_figures $hand_sizes $hand_nodes 2.0]
    list [dict get $discharge vds] [dict get $discharge width_um] [dict get $discharge density_a_um]
} -match near -result {3.0 2000 1e-3}

test safe_area-hand-3 {without a cited limit neither check passes nor fails} -body {
    set state [greenrail::safe_area::at_state $hand_sizes $hand_nodes $hand_toxes 2.0]
    list [dict get $state worst_oxide] [dict get $state snapback verdict] [dict get $state oxide verdict] \
        [dict get $state snapback limit] [dict get $state oxide limit]
} -result {detect_p {no cited limit} {no cited limit} none none}

# Largest of the three oxide voltages
test safe_area-oxide-1 {the drain is taken when it is furthest from the gate} -body {
    greenrail::safe_area::oxide 1.0 3.0 0.0 0.5
} -result {2.0 drain}

test safe_area-oxide-2 {the source is taken when drain and source swap} -body {
    greenrail::safe_area::oxide 1.0 0.0 3.0 0.5
} -result {2.0 source}

test safe_area-oxide-3 {the bulk is taken when it is furthest, and the gate above a terminal counts} -body {
    list [greenrail::safe_area::oxide 1.0 1.0 1.0 4.0] [greenrail::safe_area::oxide 3.0 1.0 1.0 0.0]
} -result {{3.0 bulk} {3.0 bulk}}

# A PMOS's bulk is on VDD and an NMOS's on VSS: with every other terminal on
# one net at 1 V of a 3 V rail, the PMOS sees 2 V and the NMOS 1 V to its bulk
test safe_area-oxide-bulk {the bulk follows the polarity} -body {
    set sizes [dict create p_test [list model $pfet w 1 l 0.18 fingers 1] n_test [list model $nfet w 1 l 0.15 fingers 1]]
    set devices [greenrail::safe_area::oxide_figures $sizes {VDD 3.0 VSS 0.0 n1 1.0} $hand_toxes {p_test {n1 n1 n1} n_test {n1 n1 n1}}]
    list [dict get $devices p_test oxide_v] [dict get $devices p_test terminal] \
        [dict get $devices n_test oxide_v] [dict get $devices n_test terminal]
} -result {2.0 bulk 1.0 bulk}

test safe_area-oxide-4 {a garbled node voltage is refused} -body {
    greenrail::safe_area::oxide_figures $hand_sizes [dict replace $hand_nodes o1 2.6x] $hand_toxes
} -returnCodes error -result {safe_area: o1 is at '2.6x' V, not a number}

# Worst device, in both orders: the hand state puts detect_p ahead, and the
# state below puts the discharge gate at the rail and x near it
test safe_area-worst-1 {the device with the greater field is the worst, in both orders} -body {
    set first [greenrail::safe_area::at_state $hand_sizes $hand_nodes $hand_toxes 2.0]
    set other [dict replace $hand_nodes gate 3.0 x 2.0]
    set second [greenrail::safe_area::at_state $hand_sizes $other $hand_toxes 2.0]
    list [dict get $first worst_oxide] [dict get $second worst_oxide] \
        [format %.2f [dict get $second devices discharge field_mv_cm]] [format %.2f [dict get $second devices detect_p field_mv_cm]]
} -result {detect_p discharge 7.50 2.00}

# Devices and nets the node table lacks
test safe_area-nodes-1 {a device whose net has no voltage is refused} -body {
    set sizes [dict replace $hand_sizes nand_nx [list model sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.5 fingers 1]]
    greenrail::safe_area::oxide_figures $sizes [dict replace $hand_nodes a 3.0 d 3.0] \
        [dict replace $hand_toxes sky130_fd_pr__nfet_01v8_lvt 4e-9]
} -returnCodes error -result {safe_area: the node table has no voltage for stack, a terminal of nand_nx}

test safe_area-nodes-2 {a device with no terminals is refused} -body {
    set sizes [dict replace $hand_sizes spare [list model $nfet w 1 l 0.15 fingers 1]]
    greenrail::safe_area::oxide_figures $sizes $hand_nodes $hand_toxes
} -returnCodes error -result {safe_area: no terminals for spare}

test safe_area-nodes-3 {a model without toxe is refused} -body {
    greenrail::safe_area::oxide_figures $hand_sizes $hand_nodes [dict create $nfet 4e-9]
} -returnCodes error -result "safe_area: no toxe for $pfet"

test safe_area-nodes-4 {the bulk net must be in the table too} -body {
    greenrail::safe_area::oxide_figures $hand_sizes [dict remove $hand_nodes VSS] $hand_toxes
} -returnCodes error -result {safe_area: the node table has no voltage for VSS, a terminal of discharge}

test safe_area-nodes-5 {the unpowered peak state} -body {
    greenrail::safe_area::nodes 4.0 2.3
} -result {VDD 4.0 VSS 0.0 x 0.0 o1 4.0 d 4.0 hold 0.0 run 0.0 done 4.0 a 4.0 b 0.0 stack 0.0 gate 2.3}

test safe_area-nodes-6 {a garbled peak is refused} -body {
    greenrail::safe_area::nodes 4.0V 2.3
} -returnCodes error -result {safe_area: peak voltage '4.0V' is not a number}

test safe_area-nodes-7 {every MOS of the clamp has its terminals in the peak state} -body {
    set sizes [dict create]
    dict for {key nets} $greenrail::safe_area::terminals {
        dict set sizes $key [list model $nfet w 1 l 0.15 fingers 1]
    }
    dict size [greenrail::safe_area::oxide_figures $sizes [greenrail::safe_area::nodes 4.0 2.3] [dict create $nfet 4e-9]]
} -result 18

test safe_area-discharge-1 {sizes without the discharge device are refused} -body {
    greenrail::safe_area::discharge_figures [dict remove $hand_sizes discharge] $hand_nodes 2.0
} -returnCodes error -result {safe_area: the sizes have no discharge device}

# Limits just past and just short, given here as test inputs only
test safe_area-judge-1 {a figure just past a limit is over, one just short is within} -body {
    set limit {value 4.0 source {hand case}}
    list [greenrail::safe_area::judge 4.001 $limit] [greenrail::safe_area::judge 3.999 $limit] \
        [greenrail::safe_area::judge 4.001 none]
} -result {over within {no cited limit}}

test safe_area-judge-2 {a garbled limit or one without a source is refused} -body {
    list [catch {greenrail::safe_area::judge 3.0 {value 4.0x source {hand case}}} first] $first \
        [catch {greenrail::safe_area::judge 3.0 {value 4.0 source {}}} second] $second \
        [catch {greenrail::safe_area::judge 3.0 {value 4.0}} third] $third
} -result {1 {safe_area: limit '4.0x' is not a positive number} 1 {safe_area: the limit of 4.0 cites no source} 1 {safe_area: the limit 'value 4.0' has no source}}

test safe_area-judge-3 {V_ds and the worst field are the figures judged} -body {
    set limits {snapback {value 2.999 source {hand case}} oxide {value 5.601 source {hand case}}}
    set over [greenrail::safe_area::at_state $hand_sizes $hand_nodes $hand_toxes 2.0 $limits]
    set limits {snapback {value 3.001 source {hand case}} oxide {value 5.599 source {hand case}}}
    set under [greenrail::safe_area::at_state $hand_sizes $hand_nodes $hand_toxes 2.0 $limits]
    list [dict get $over snapback verdict] [dict get $over oxide verdict] \
        [dict get $under snapback verdict] [dict get $under oxide verdict]
} -result {over within within over}

# Gate at the peak by hand: C_c 1 pF, 1000 um with C_gd 0.1 and C_gg 1 fF/um,
# so 1.1 pF of coupling over 2 pF; the device sits 2 A x 0.1 Ohm below the
# 4 V rail, at 3.8 V, which gives 2.09 V, and 1 mA for the 125 ps edge adds
# 0.125 pC over 2 pF, 0.0625 V
test safe_area-gate-1 {the design's gate at a peak, by hand} -body {
    set design {c_couple 1e-12 resistance 0.1 parts {cgg 1e-15 cgd 0.1e-15 fixed_coupling 0.0 fixed_load 0.0}}
    list [greenrail::safe_area::design_gate $design 1000 4.0 2.0 {apply {{vsg vsd} {return 0.0}}} 125e-12 0.0] \
        [greenrail::safe_area::design_gate $design 1000 4.0 2.0 {apply {{vsg vsd} {return 1e-3}}} 125e-12 0.0]
} -match near -result {2.09 2.1525}

test safe_area-gate-2 {a design without its parts is refused} -body {
    greenrail::safe_area::design_gate {c_couple 1e-12 resistance 0.1} 1000 4.0 2.0 {apply {{vsg vsd} {return 0.0}}} 125e-12 0.0
} -returnCodes error -result {safe_area: the very fast TLP design has no parts}

# toxe from model files
test safe_area-toxe-1 {the thinnest bin is taken, in both orders} -body {
    set first [model_text [subckt $nfet {{+ epsrox = 3.9 toxe = 4.2E-9} {+ epsrox = 3.9 toxe = 4.1E-9}}]]
    set second [model_text [subckt $nfet {{+ epsrox = 3.9 toxe = 4.1E-9} {+ epsrox = 3.9 toxe = 4.2E-9}}]]
    list [greenrail::safe_area::read_toxe $nfet $first] [greenrail::safe_area::read_toxe $nfet $second]
} -result {4.1E-9 4.1E-9}

test safe_area-toxe-2 {a garbled toxe is refused} -body {
    set path [model_text [subckt $nfet {{+ epsrox = 3.9 toxe = 4.148E-9x}}]]
    greenrail::safe_area::read_toxe $nfet $path
} -returnCodes error -match glob -result {safe_area: toxe '4.148E-9x' of sky130_fd_pr__nfet_01v8 in * is not a positive number}

test safe_area-toxe-3 {a toxe given as an expression is refused} -body {
    set path [model_text [subckt $nfet {{+ toxe = '4.148e-09*toxe_mult'}}]]
    greenrail::safe_area::read_toxe $nfet $path
} -returnCodes error -match glob -result {safe_area: toxe ''4.148e-09*toxe_mult'' of * is not a positive number}

test safe_area-toxe-4 {a subcircuit without toxe is refused, and toxe of another subcircuit is not taken} -body {
    set path [model_text "[subckt $nfet {{+ epsrox = 3.9 toxm = 4.148E-9} {+ b_toxe_slope = 0.003}}][subckt $pfet {{+ toxe = 4.23E-9}}]"]
    greenrail::safe_area::read_toxe $nfet $path
} -returnCodes error -match glob -result {safe_area: sky130_fd_pr__nfet_01v8 in * has no toxe}

test safe_area-toxe-5 {a file without the subcircuit is refused} -body {
    set path [model_text [subckt $pfet {{+ toxe = 4.23E-9}}]]
    greenrail::safe_area::read_toxe $nfet $path
} -returnCodes error -match glob -result {safe_area: * does not define sky130_fd_pr__nfet_01v8}

test safe_area-toxe-6 {a model the kit does not define is refused} -body {
    greenrail::safe_area::model_file sky130_fd_pr__nfet_00v0 [greenrail::safe_area::kit_folder]
} -returnCodes error -match glob -result {safe_area: no model file under * defines sky130_fd_pr__nfet_00v0}

test safe_area-toxe-7 {without PDK_ROOT the thickness is not read} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set code [catch {greenrail::safe_area::kit_folder} message]
    set env(PDK_ROOT) $saved
    list $code $message
} -result {1 {safe_area: PDK_ROOT is not set, so the oxide thickness can't be read}}

# The kit's own figures, read at run time
test safe_area-toxe-8 {the kit's thin oxides} -body {
    lmap model [list $nfet $pfet sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt] {
        set read [greenrail::safe_area::kit_toxe $model]
        list [dict get $read toxe] [file tail [dict get $read file]]
    }
} -result {{4.148E-9 models_fet.spice} {4.23E-9 models_fet.spice} {4.148E-9 models_fet.spice} {4.23E-9 models_fet.spice}}

# Whole stage without the sizer's design: the gate is the given share of each peak
test safe_area-run-1 {a given gate share at the sizer's peak and the row's limit} -body {
    set domain {vftlp_a 2.0 vftlp_limit_v 4.0}
    set result [greenrail::safe_area::run $domain $hand_sizes {vftlp {peak 3.4}} 0.5]
    list [dict get $result sizer_peak gate] [dict get $result row_limit gate] \
        [format %.2f [dict get $result row_limit devices detect_p field_mv_cm]] \
        [dict get $result row_limit snapback verdict]
} -result {1.7 2.0 9.46 {no cited limit}}

test safe_area-run-2 {without the design or a share the gate is unknown and the stage stops} -body {
    greenrail::safe_area::run {vftlp_a 2.0 vftlp_limit_v 4.0} $hand_sizes {vftlp {peak 3.4}}
} -returnCodes error -result {safe_area: no very fast TLP design and no gate share, so the gate at the peak is unknown}

test safe_area-run-3 {figures without the very fast TLP peak are refused} -body {
    greenrail::safe_area::run {vftlp_a 2.0 vftlp_limit_v 4.0} $hand_sizes {vftlp {}} 0.5
} -returnCodes error -result {safe_area: the figures hold no very fast TLP peak}

foreach path $written {
    file delete $path
}
cleanupTests
