# Power-up ramp stepped through the chain, on made-up devices
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Square law above a threshold, linear in V_ds below 0.1 V; a part is {k vt}
proc square {part vgs vds} {
    lassign $part k vt
    if {$vgs <= $vt || $vds <= 0} {
        return 0.0
    }
    return [expr {$k * ($vgs - $vt) ** 2 * min(1.0, $vds / 0.1)}]
}

# A chain that stays off: strong detect_n, weak detect_p, and a discharge
# device that leaks a little with its gate at VSS
proc quiet_parts {} {
    dict create detect_p {1e-6 0.5} detect_n {1e-4 0.3} switch {1e-4 0.4} \
        nand_px {1e-5 0.5} nand_pd {1e-5 0.5} nand_nx {1e-4 0.3} nand_nd {1e-4 0.3} \
        inv_p {1e-4 0.4} inv_n {1e-4 0.4} pullup {1e-3 0.4} pulldown {1e-5 0.4} discharge {1e-1 0.6}
}

# The Schmitt stage's falling threshold taken as half the rail
proc circuit {} {
    dict create r_detect 1e5 c_detect 5e-13 r_delay 1.4e6 c_delay 1e-12 c_gate 5e-12 c_coupled 2e-12 \
        c_o1 {2e-15 5e-15} c_a {3e-14 7e-14} c_b {4e-13 3e-14} threshold {::apply {{rail} {expr {0.5 * $rail}}}}
}

test ramp-solve-1 {the root of a falling balance, and the rail or VSS when it lies beyond} -body {
    list [format %.4f [greenrail::ramp::solve {::apply {{v} {expr {0.7 - $v}}}} 1.0]] \
        [greenrail::ramp::solve {::apply {{v} {expr {2.0 - $v}}}} 1.0] \
        [greenrail::ramp::solve {::apply {{v} {expr {-1.0 - $v}}}} 1.0]
} -result {0.7000 1.0 0.0}

test ramp-series-1 {two conductances in series, and an open one} -body {
    list [greenrail::ramp::series 2e-6 2e-6] [greenrail::ramp::series 1e-6 0.0]
} -result {1e-6 0.0}

test ramp-node-1 {a node with no current follows the rail by its share of capacitance to VDD} -body {
    set none {::apply {{v} {return 0.0}}}
    format %.4f [greenrail::ramp::node $none {3e-15 1e-15} 0.0 1.0 1.0 1e-8]
} -result 0.7500

# With the discharge device's gate at VSS the clamp draws nothing, and the
# gate rises only by C_c against the pull-down
test ramp-run-1 {a quiet chain leaves d on the rail and the gate low} -body {
    set peak [greenrail::ramp::run square [quiet_parts] [circuit] 1.95 1e-6 0.5e-6]
    list [expr {[dict get $peak gate] < 0.5}] [expr {abs([lindex [dict get $peak lowest_d] 0]) < 1e-3}] \
        [expr {[dict get $peak current] < 1e-3}]
} -result {1 1 1}

# A leaky detect_p lifts o1, the switch pulls d down, and the Schmitt stage's
# falling threshold refuses it. The threshold is a share of the rail here, so
# the share of the deepest dip sets it just above and just below.
test ramp-run-2 {d held just above the threshold passes and just below it fails} -body {
    set parts [dict replace [quiet_parts] detect_p {1e-4 0.05} detect_n {1e-7 0.3}]
    set circuit [dict replace [circuit] threshold {::apply {{rail} {return 0.0}}}]
    set states [dict get [greenrail::ramp::run square $parts $circuit 1.95 1e-6 0.5e-6 1] states]
    set share [tcl::mathfunc::min {*}[lmap state $states {
        if {[dict get $state rail] < 0.1} continue
        expr {[dict get $state d] / [dict get $state rail]}
    }]]
    dict set circuit threshold [list ::apply {{share rail} {expr {$share * $rail}}} [expr {$share - 0.01}]]
    set above [catch {greenrail::ramp::run square $parts $circuit 1.95 1e-6 0.5e-6}]
    dict set circuit threshold [list ::apply {{share rail} {expr {$share * $rail}}} [expr {$share + 0.01}]]
    set below [catch {greenrail::ramp::run square $parts $circuit 1.95 1e-6 0.5e-6} message]
    list [expr {$share < 0.99}] $above $below [string match {ramp: d falls to *below the Schmitt stage's falling threshold*} $message]
} -result {1 0 1 1}

test ramp-run-5 {a threshold that is no voltage fails} -body {
    catch {greenrail::ramp::run square [quiet_parts] [dict replace [circuit] threshold {::apply {{rail} {return high}}}] \
        1.95 1e-6 0} message
    set message
} -result {ramp: the threshold at a 0.0195 V rail is 'high', not a voltage}

# The pull-down loses to the coupled current early on and wins later, so the
# current peaks inside the ramp, and the peak is that step's
test ramp-run-3 {the peak is the greatest current of all steps, wherever it falls} -body {
    set parts [dict replace [quiet_parts] pulldown {1e-6 0.6}]
    set peak [greenrail::ramp::run square $parts [circuit] 1.95 1e-6 0.5e-6 1]
    set currents [lmap state [dict get $peak states] {dict get $state current}]
    set largest [lindex [greenrail::pick::span $currents] 1]
    list [expr {[dict get $peak current] == $largest}] [expr {[lindex $currents end] < $largest}] \
        [expr {[lindex $currents 0] < $largest}]
} -result {1 1 1}

test ramp-run-4 {a missing part, a missing or garbled capacitance and a zero rail fail} -body {
    list [catch {greenrail::ramp::run square [dict remove [quiet_parts] switch] [circuit] 1.95 1e-6 0}] \
        [catch {greenrail::ramp::run square [quiet_parts] [dict remove [circuit] c_b] 1.95 1e-6 0}] \
        [catch {greenrail::ramp::run square [quiet_parts] [dict replace [circuit] c_delay 1pF] 1.95 1e-6 0}] \
        [catch {greenrail::ramp::run square [quiet_parts] [circuit] 0 1e-6 0} message] $message
} -result {1 1 1 1 {ramp: top '0' is not a positive number}}

cleanupTests
