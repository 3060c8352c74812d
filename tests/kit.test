# Model bins, metal stack and the leakage rules of Design review findings, row R3
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

test kit-bin-1 {a discharge finger lies in a bin} -body {
    greenrail::kit::check_bin discharge $nfet 10 0.15
} -result 1

test kit-bin-2 {just below the shortest length} -body {
    greenrail::kit::check_bin discharge $nfet 10 0.149
} -returnCodes error -match glob -result {kit: discharge nfet_01v8 l = 0.149 um is outside the model bins*}

test kit-bin-3 {just above the longest length} -body {
    greenrail::kit::check_bin detect_n $nfet 0.42 20.21
} -returnCodes error -match glob -result {kit: detect_n nfet_01v8 l = 20.21 um is outside*}

test kit-bin-4 {just below the narrowest width} -body {
    greenrail::kit::check_bin pulldown $nfet 0.419 1
} -returnCodes error -match glob -result {kit: pulldown nfet_01v8 w = 0.419 um is outside*}

test kit-bin-5 {one 2000 um instance has no bin (Design review findings, row R7)} -body {
    greenrail::kit::check_bin discharge $nfet 2000 0.15
} -returnCodes error -match glob -result {*w = 2000 um is outside the model bins (0.42 to 1010 um); split it into fingers}

test kit-bin-6 {just above the widest width} -body {
    greenrail::kit::check_bin pullup $pfet 1010.01 0.18
} -returnCodes error -match glob -result {kit: pullup pfet_01v8 w = 1010.01 um*}

test kit-bin-7 {pfet_01v8_lvt starts at 0.35 um} -body {
    list [greenrail::kit::check_bin inv_p $pfet_lvt 4 0.35] \
        [catch {greenrail::kit::check_bin inv_p $pfet_lvt 4 0.349} message] $message
} -result {1 1 {kit: inv_p pfet_01v8_lvt l = 0.349 um is outside the model bins (0.35 to 20.2 um)}}

test kit-bin-8 {a kit that is not on the machine} -body {
    greenrail::kit::check_bin switch nokit__nfet_01v8 4 0.15
} -returnCodes error -result {kit: 'nokit__nfet_01v8' is not a sky130_fd_pr device}

test kit-bin-9 {a device with no bin table} -body {
    greenrail::kit::check_bin switch sky130_fd_pr__nfet_g5v0d10v5 4 0.5
} -returnCodes error -match glob -result {kit: switch uses * which has no bin table}

test kit-bin-10 {a garbled width} -body {
    greenrail::kit::check_bin switch $nfet 4um 0.15
} -returnCodes error -result {kit: switch has w = '4um', not a positive number}

test kit-idle-1 {a PMOS off at idle at 0.18 um passes} -body {
    greenrail::kit::check_idle_rule pullup $pfet 0.18 0
} -result 1

test kit-idle-2 {a PMOS off at idle just under 0.18 um is refused} -body {
    greenrail::kit::check_idle_rule pullup $pfet 0.179 0
} -returnCodes error -match glob -result {kit: pullup is a PMOS off at idle at l = 0.179 um*}

test kit-idle-3 {a PMOS on at idle may be short} -body {
    greenrail::kit::check_idle_rule inv_p $pfet 0.15 1
} -result 1

test kit-idle-4 {pfet_01v8_lvt off at idle is refused} -body {
    greenrail::kit::check_idle_rule nand_pd $pfet_lvt 0.5 0
} -returnCodes error -result {kit: nand_pd is off at idle, so it may not be pfet_01v8_lvt}

test kit-idle-5 {pfet_01v8_lvt on at idle, on both sides of 0.35 um} -body {
    list [greenrail::kit::check_idle_rule inv_p $pfet_lvt 0.35 1] \
        [catch {greenrail::kit::check_idle_rule inv_p $pfet_lvt 0.34 1}]
} -result {1 1}

test kit-mos-1 {NMOS and PMOS of both thresholds are MOS, the MIM capacitor and the poly resistor are not} -body {
    lmap model {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt
        sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__res_xhigh_po_0p35} {greenrail::kit::is_mos $model}
} -result {1 1 1 1 0 0}

test kit-mos-2 {a kit device that is neither MOS, MIM capacitor nor resistor is refused} -body {
    greenrail::kit::is_mos sky130_fd_pr__diode_pw2nd_05v5
} -returnCodes error -result {kit: sky130_fd_pr__diode_pw2nd_05v5 is neither a MOS, a MIM capacitor nor a resistor}

test kit-mos-3 {a model from another kit is refused} -body {
    greenrail::kit::is_mos nfet_01v8
} -returnCodes error -result {kit: 'nfet_01v8' is not a sky130_fd_pr device}

# The tables above must match the kit's own files
proc kit_bins {name} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
    set channel [open $path]
    set inside 0
    set l {}
    set w {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^\.subckt\s+(\S+)} $line -> subckt]} {
            set inside [expr {$subckt eq "sky130_fd_pr__$name"}]
        }
        if {$inside && [regexp {lmin = (\S+) lmax = (\S+) wmin = (\S+)} $line -> lmin lmax wmin]} {
            gets $channel next
            regexp {wmax = (\S+)} $next -> wmax
            foreach value [list $lmin $lmax] { lappend l [format %g [expr {$value * 1e6}]] }
            foreach value [list $wmin $wmax] { lappend w [format %g [expr {$value * 1e6}]] }
        }
    }
    close $channel
    return [list [lsort -real -unique $l] [lsort -real -unique $w]]
}

foreach name {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt} {
    test kit-table-$name "the bin edges of $name match the kit" -body {
        set table [dict get $greenrail::kit::bins $name]
        expr {[kit_bins $name] eq [list [dict get $table l] [dict get $table w]]}
    } -result 1
}

# The V_th mismatch figures of the kit's global models file
proc kit_mismatch {name} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp "\\msw_mm_vth0_sky130_fd_pr__${name}\\s*=\\s*(\\S+)" $text -> value]} {
        error "kit.test: no V_th mismatch figure for $name in $path"
    }
    return $value
}

foreach name {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt} {
    test kit-mismatch-$name "the V_th mismatch figure of $name matches the kit" -body {
        expr {[kit_mismatch $name] == [dict get $greenrail::kit::vth_mismatch $name]}
    } -result 1
}

test kit-sigma-1 {V_th sigma of one 2 by 0.15 um NMOS and of four fingers, by hand} -body {
    list [greenrail::kit::vth_sigma $nfet 2 0.15 1] [greenrail::kit::vth_sigma $nfet 2 0.15 4]
} -match near -result {6.1272e-3 3.0636e-3}

test kit-sigma-2 {a device without a mismatch figure, a garbled width and zero fingers fail} -body {
    list [catch {greenrail::kit::vth_sigma sky130_fd_pr__cap_mim_m3_1 10 10 1} one] $one \
        [catch {greenrail::kit::vth_sigma $nfet 2um 0.15 1} two] $two \
        [catch {greenrail::kit::vth_sigma $pfet 4 0.18 0} three] $three
} -result {1 {kit: sky130_fd_pr__cap_mim_m3_1 has no V_th mismatch figure} 1 {kit: nfet_01v8 has w = '2um', not a positive number} 1 {kit: pfet_01v8 has fingers = '0', not a positive number}}

# Layers of the tech LEF text whose thickness or sheet resistance differs from ours
proc metal_mismatches {text} {
    set mismatches {}
    foreach layer [greenrail::kit::metal_layers] {
        if {![regexp "\nLAYER $layer\n(.*?)\nEND $layer\n" $text -> block]
            || ![regexp {\n\s*THICKNESS (\S+) ;} $block -> thickness]
            || ![regexp {\n\s*RESISTANCE RPERSQ (\S+) ;} $block -> sheet]} {
            error "kit.test: no thickness and sheet resistance for $layer in the tech LEF"
        }
        if {$thickness != [greenrail::kit::metal $layer thickness] || $sheet != [greenrail::kit::metal $layer sheet]} {
            lappend mismatches $layer
        }
    }
    return $mismatches
}

set tlef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]

test kit-metal-1 {thickness and sheet resistance match the kit's tech LEF} -body {
    set channel [open $tlef]
    set text [read $channel]
    close $channel
    metal_mismatches $text
} -result {}

# met4 has the same thickness and sheet resistance as met3, so a missing met4
# would otherwise pass on met3's values
test kit-metal-3 {a tech LEF without met4 fails} -body {
    set channel [open $tlef]
    set text [read $channel]
    close $channel
    regsub {LAYER met4\n.*?END met4\n} $text {} text
    metal_mismatches $text
} -returnCodes error -result {kit.test: no thickness and sheet resistance for met4 in the tech LEF}

test kit-metal-2 {an unknown layer is refused} -body {
    greenrail::kit::metal met9 thickness
} -returnCodes error -result {kit: no thickness for metal layer 'met9'}

cleanupTests
