# Driver: fall time, the release bound behind powered_retriggers and the NAND switching point
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

test driver-fall-1 {4 pF through 0.5 V at 4 uA is 500 ns} -body {
    greenrail::driver::fall_time 4e-12 0.5 4e-6
} -match near -result 500e-9

test driver-fall-2 {no current is refused} -body {
    greenrail::driver::fall_time 4e-12 0.5 0
} -returnCodes error -result {driver: current = '0' is not a positive number}

test driver-least-1 {1 V, 50 ns and a 0.5 V trip ask for 400 ns at a quarter of the trip} -body {
    greenrail::driver::least_fall 50e-9 1.0 0.5
} -match near -result 400e-9

test driver-least-2 {no recovery asks for no fall time} -body {
    greenrail::driver::least_fall 50e-9 0.0 0.5
} -result 0.0

test driver-release-1 {a fall of 401 ns passes and 399 ns re-triggers} -body {
    list [format %.4f [greenrail::driver::release_check fast_hot 50e-9 1.0 401e-9 0.5]] \
        [catch {greenrail::driver::release_check fast_hot 50e-9 1.0 399e-9 0.5} message] \
        [string match {driver: release at fast_hot re-triggers*} $message]
} -result {0.1247 1 1}

test driver-release-2 {a larger R C with the same fall re-triggers} -body {
    list [catch {greenrail::driver::release_check ff_high_passives_cold 40e-9 1.0 401e-9 0.5}] \
        [catch {greenrail::driver::release_check ff_high_passives_cold 60e-9 1.0 401e-9 0.5}]
} -result {0 1}

test driver-series-1 {series current of unequal devices in both orders} -body {
    list [greenrail::driver::series 1.0 3.0] [greenrail::driver::series 3.0 1.0] [greenrail::driver::series 0.0 1.0]
} -result {0.75 0.75 0.0}

cleanupTests
