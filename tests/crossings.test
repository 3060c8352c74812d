# Corner crossings study: configuration, crossings, decks, figures and the worst pick
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set cases [file join $root tests cases]
set work [file join $root build test crossings]
file delete -force $work
file mkdir $work
set config_path [file join $root signoff clamp_lv.toml]

proc case {name} {
    greenrail::crossings::slurp [file join $::cases $name]
}

# A file from elsewhere, such as a deck that signoff wrote
proc fixture {name} {
    greenrail::crossings::slurp [file join $::root tests fixtures $name]
}

# A configuration file of the test's own, with the locked limits' first corner
proc write_config {name text} {
    set path [file join $::work $name.toml]
    greenrail::crossings::spill $path $text
    return $path
}

proc fails {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "passed"
    }
    return $message
}

set header {
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[cell]]
name = "clamp_lv"

[[bench]]
name = "ramp"
deck = "benches/ramp.sp"
}

# Configuration

test crossings-config-1 {the block's configuration and its limits read whole} -body {
    set config [greenrail::crossings::load_config $root $config_path]
    list [llength [dict get $config corners]] \
        [lmap bench [dict get $config benches] {dict get $bench name}] \
        [llength [dict get $config rows]] [dict get $config cell] \
        [greenrail::crossings::ends $config] \
        [lmap row [greenrail::crossings::study_rows $config] {dict get $row name}]
} -result {10 {tlp leak vftlp hbm ontime powered trip ramp} 17 clamp_lv {vdd {1.0 1.95} temp {-40 125}} {tlp_peak vftlp_peak gate_on_time ramp_current powered_settle leakage leakage_stretch hbm_peak powered_peak tlp_plateau powered_retriggers}}

test crossings-config-2 {a row keeps its limits, stretch, samples and at} -body {
    set config [greenrail::crossings::load_config $root $config_path]
    set found {}
    foreach row [dict get $config rows] {
        if {[dict get $row name] in {leakage_stretch ramp_current_mismatch gate_on_time area}} {
            lappend found [dict get $row name] [dict get $row bench] [dict get $row min] [dict get $row max] \
                [dict get $row stretch] [dict get $row samples] [dict get $row at]
        }
    }
    set found
} -result {gate_on_time ontime 1.0 {} 0 {} {} ramp_current_mismatch ramp {} 1.0 0 30 {} leakage_stretch leak {} 10 1 {} {temp 125 vdd 1.95} area {} {} 4000 1 {} {}}

test crossings-config-3 {a limit with its unit in the number fails, naming the line} -body {
    greenrail::crossings::load_config $root [file join $cases crossings_garbled.toml]
} -returnCodes error -result "crossings: [file join $cases crossings_garbled.toml]:22: can't read 'max = 1.0 mA'"

test crossings-config-4 {each garbled line in the tables we read fails} -body {
    set lines [list \
        {vdd = "1.2} \
        {vdd 1.2} \
        {vdd = 1.2.3} \
        {vdd = .5} \
        {vdd = nan} \
        {vdd = 1.2 1.3} \
        "at = \{temp = 125, vdd = 1.95" \
        "at = \{temp = 125 vdd = 1.95\}" \
        {corners = ["tt", "ss"} \
        "vdd = 1.2\nvdd = 1.3" \
        {name = "a" "b"}]
    set result {}
    foreach line $lines {
        set path [write_config garbled "\[\[corner\]\]\n$line\n"]
        lappend result [string match "crossings: $path:*" [fails {greenrail::crossings::read_toml $path}]]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1}

test crossings-config-5 {strings, numbers, booleans, inline tables and arrays, with comments} -body {
    set path [write_config values [string cat \
        {top = "a # not a comment" # a comment} \n \
        {[[spec]]} \n \
        {name = 'literal'} \n \
        {stretch = true} \n \
        {at = {temp = [-40, 125], vdd = 1.95e0}} \n \
        {as_printed = ["peak_ma", "x\"y"]} \n \
        {[[fault]]} \n \
        {anything at all, since fault tables are passed over} \n]]
    set parsed [greenrail::crossings::read_toml $path]
    set spec [lindex [dict get $parsed spec] 0]
    list [dict get $parsed top top] [dict get $spec name] [dict get $spec stretch] \
        [dict get $spec at] [dict get $spec as_printed]
} -result {{string {a # not a comment}} {string literal} {bool true} {table {temp {array {{number -40} {number 125}}} vdd {number 1.95e0}}} {array {{string peak_ma} {string x\"y}}}}

test crossings-config-6 {unknown keys, [spice], corner params, missing includes and bad rows fail} -body {
    set result {}
    foreach {name text} [list \
        unknown "$header\n\[\[spec\]\]\nname = \"a\"\nfigure = \"ramp.peak_ma\"\nmax = 1\nlimit = 2\n" \
        spice "$header\n\[spice\]\noptions = \"reltol=1e-4\"\n" \
        params "$header\n\[\[corner\]\]\nname = \"x\"\nprocess = \"ss\"\nvdd = 1\ntemp = 0\nparams = {vddio = 3.0}\n" \
        include "include = \"signoff/none.toml\"\n$header" \
        process "$header\n\[\[corner\]\]\nname = \"x\"\nprocess = \"sx\"\nvdd = 1\ntemp = 0\n" \
        nolimit "$header\n\[\[spec\]\]\nname = \"a\"\nfigure = \"ramp.peak_ma\"\n" \
        nobench "$header\n\[\[spec\]\]\nname = \"a\"\nfigure = \"trip.step_v\"\nmax = 1\n" \
        attable "$header\n\[\[spec\]\]\nname = \"a\"\nfigure = \"ramp.peak_ma\"\nmax = 1\nat = {cload = 1}\n" \
        twice "$header\n\[\[bench\]\]\nname = \"ramp\"\ndeck = \"benches/ramp.sp\"\n" \
        string "$header\n\[\[spec\]\]\nname = \"a\"\nfigure = \"ramp.peak_ma\"\nmax = \"1\"\n" \
    ] {
        set path [write_config $name $text]
        lappend result $name [fails {greenrail::crossings::load_config $root $path}]
    }
    lmap {name message} $result {
        list $name [regsub -all {/\S+/} $message {.../}]
    }
} -result {{unknown {crossings: .../unknown.toml:15: unknown key limit in [[spec]]}} {spice {crossings: .../spice.toml:16: the study applies no [spice] key but include, so with options its decks would not be signoff's}} {params {crossings: .../params.toml:15: the study can't apply the corner key params}} {include {crossings: can't read .../none.toml}} {process {crossings: .../process.toml:15: process 'sx' is none of tt ss ff sf fs}} {nolimit {crossings: .../nolimit.toml:15: row a has neither min nor max}} {nobench {crossings: .../nobench.toml:15: row a names no bench of the configuration (trip.step_v)}} {attable {crossings: .../attable.toml:15: the study sets only temp and vdd, not cload}} {twice {crossings: .../twice.toml:15: bench ramp is given twice}} {string {crossings: .../string.toml:15: max should be a number}}}

test crossings-config-8 {[spice] include is read from the project's root, with [vars]} -body {
    set path [write_config spice_include "$header\n\[vars\]\nblock = \"clamp_lv\"\n\n\[spice\]\ninclude = \[\"build/\$block/bench_parameters.spice\", \"x.spice\"\]\n"]
    set config [greenrail::crossings::load_config $root $path]
    lmap include [dict get $config includes] {greenrail::crossings::relative $root $include}
} -result {build/clamp_lv/bench_parameters.spice x.spice}

test crossings-config-9 {a configuration without [spice] includes nothing} -body {
    dict get [greenrail::crossings::load_config $root [write_config no_spice $header]] includes
} -result {}

test crossings-config-7 {a configuration with no corner or two cells fails} -body {
    set none [write_config none "\[\[cell\]\]\nname = \"clamp_lv\"\n"]
    set two [write_config two "$header\n\[\[cell\]\]\nname = \"other\"\n"]
    list [fails {greenrail::crossings::load_config $root $none}] [fails {greenrail::crossings::load_config $root $two}]
} -match glob -result {{crossings: */none.toml has no \[\[corner\]\], so there are no supply or temperature ends} {crossings: */two.toml has 2 \[\[cell\]\] entries; the study runs one cell}}

# Crossings

test crossings-supply-1 {which benches the supply bears on} -body {
    lmap bench {tlp vftlp hbm ramp leak ontime powered} {
        list $bench [greenrail::crossings::uses_supply [greenrail::crossings::slurp [file join $root benches $bench.sp]]]
    }
} -result {{tlp 0} {vftlp 0} {hbm 0} {ramp 0} {leak 1} {ontime 1} {powered 1}}

test crossings-supply-2 {vdd in a comment or a node does not count, in a parameter it does} -body {
    set decks [list \
        "* title\n* Vdd vdd 0 {vdd}\nVs vdd 0 1\n.control\nmeas tran p max v(vdd)\nlet i = i(vdd)\n.endc\n" \
        "* title {vdd}\nVs vdd 0 1\n" \
        "* title\n.param half = vdd/2\n" \
        "* title\nVs a 0 'vdd*0.5'\n" \
        "* title\nVs a 0 {VDD/2}\n" \
        "* title\n.control\nlet x = vdd * 2\n.endc\n" \
        "* title\nVs vdd 0 PWL(0 0 1u {vdd})\n"]
    lmap deck $decks {greenrail::crossings::uses_supply $deck}
} -result {0 0 1 1 1 1 1}

test crossings-name-1 {crossing names} -body {
    list [greenrail::crossings::crossing_name ss 1.0 125 high low] \
        [greenrail::crossings::crossing_name ff 1.95 -40 low low] \
        [greenrail::crossings::crossing_name tt 1.2 27 high high] \
        [greenrail::crossings::crossing_name fs "" 125 high high]
} -result {ss_1v0_125c_res_high_cap_low ff_1v95_m40c_res_low_cap_low tt_1v2_27c_res_high_cap_high fs_125c_res_high_cap_high}

test crossings-enumerate-1 {80 crossings of a powered bench and 40 of an unpowered one, all named apart} -body {
    set config [greenrail::crossings::load_config $root $config_path]
    set planned [greenrail::crossings::plan $config {tt ss ff sf fs}]
    set counts [dict create]
    set names {}
    foreach run [dict get $planned runs] {
        dict incr counts [dict get $run bench]
        lappend names [dict get $run folder]
    }
    list $counts [llength $names] [llength [lsort -unique $names]]
} -result {{tlp 40 leak 20 vftlp 40 hbm 40 ontime 80 powered 80 trip 80 ramp 40} 420 420}

test crossings-enumerate-2 {every process, supply end, temperature end and independent res and cap} -body {
    set config [greenrail::crossings::load_config $root $config_path]
    set planned [greenrail::crossings::plan $config {tt ss ff sf fs} {ontime ramp}]
    set seen [dict create]
    foreach run [dict get $planned runs] {
        set crossing [dict get $run crossing]
        foreach key {process vdd temp res cap} {
            dict set seen [dict get $run bench] $key [dict get $crossing $key] 1
        }
    }
    set names [lmap run [dict get $planned runs] {dict get $run crossing name}]
    list [dict map {bench keys} $seen {dict map {key values} $keys {dict keys $values}}] \
        [expr {"sf_1v95_m40c_res_low_cap_high" in $names}] [expr {"fs_125c_res_high_cap_low" in $names}]
} -result {{ontime {process {tt ss ff sf fs} vdd {1.0 1.95} temp {-40 125} res {low high} cap {low high}} ramp {process {tt ss ff sf fs} vdd {{}} temp {-40 125} res {low high} cap {low high}}} 1 1}

test crossings-enumerate-3 {the leak bench runs only where its rows are set, at 1.95 V and 125 C} -body {
    set config [greenrail::crossings::load_config $root $config_path]
    set planned [greenrail::crossings::plan $config {tt ss ff sf fs} leak]
    set points [lsort -unique [lmap run [dict get $planned runs] {
        list [dict get $run crossing vdd] [dict get $run crossing temp]
    }]]
    list [llength [dict get $planned runs]] $points [dict get $planned values leak restricted]
} -result {20 {{1.95 125}} {vdd temp}}

test crossings-enumerate-4 {a bench with rows set by at and rows that are not runs at the ends and the set values} -body {
    set config [greenrail::crossings::load_config $root $config_path]
    set rows [dict get $config rows]
    lappend rows [dict create name cold figure leak.idd_ua owner leak figure_name idd_ua bench leak \
        min {} max 50 unit uA samples {} stretch 0 at {}]
    lappend rows [dict create name warm figure leak.idd_ua owner leak figure_name idd_ua bench leak \
        min {} max 50 unit uA samples {} stretch 0 at {temp 27}]
    dict set config rows $rows
    set leak [lindex [dict get $config benches] 1]
    set values [greenrail::crossings::bench_values $config $leak]
    set warm [lindex $rows end]
    list [dict get $values vdd] [dict get $values temp] [dict get $values restricted] \
        [greenrail::crossings::within $warm {vdd 1.0 temp 27}] \
        [greenrail::crossings::within $warm {vdd 1.0 temp 125}]
} -result {{1.0 1.95} {-40 27 125} {} 1 0}

test crossings-enumerate-5 {a subset of processes} -body {
    set config [greenrail::crossings::load_config $root $config_path]
    set planned [greenrail::crossings::plan $config {sf fs} ramp]
    lsort -unique [lmap run [dict get $planned runs] {dict get $run crossing process}]
} -result {fs sf}

# Decks

# The fixture is signoff's own deck for slow_hot, with the kit's root written
# as /kit and its line of spare parameters left out
test crossings-deck-1 {a run deck is written as signoff writes one} -body {
    set body [greenrail::crossings::deck_body [greenrail::crossings::slurp [file join $root benches ontime.sp]] ontime]
    set crossing {name ss_1v0_125c_res_high_cap_high process ss vdd 1.0 temp 125 res high cap high}
    string equal [greenrail::crossings::deck_text $body $crossing /kit 1.95] \
        [fixture signoff_ontime_ss_1v0_125c_res_high_cap_high.sp]
} -result 1

test crossings-deck-2 {a deck the supply does not bear on, with mixed passives} -body {
    set body [greenrail::crossings::deck_body [greenrail::crossings::slurp [file join $root benches ramp.sp]] ramp]
    set crossing {name fs_125c_res_high_cap_low process fs vdd {} temp 125 res high cap low}
    set text [greenrail::crossings::deck_text $body $crossing /kit 1.95]
    set lines [split $text \n]
    list [lindex $lines 0] [lsearch -all -inline $lines {*param vdd*}] \
        [lsearch -all -inline $lines {*rescap*}] [lsearch -inline $lines {*parameters_res*}] \
        [lsearch -inline $lines {*parameters_cap*}] [lsearch -inline $lines {*corners/fs/*}] \
        [lrange $lines 22 24]
} -result {{* run at fs, 125 C, res high, cap low} {{.param vdd=1.95} {.param vdd=1.95}} {{.include /kit/sky130A/libs.tech/combined/rescap/res_high__cap_low.spice} {.include /kit/sky130A/libs.tech/combined/rescap/res_high__cap_low__lin.spice}} {.include /kit/sky130A/libs.tech/combined/continuous/parameters_res_high.spice} {.include /kit/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice} {.include /kit/sky130A/libs.tech/combined/corners/fs/specialized_cells.spice} {{.include cells.spice} {Xdut vdd_pin 0 clamp_lv} {Vsense vdd vdd_pin 0}}}

test crossings-deck-4 {the files of [spice] include come after vdd and before the cells, as in signoff's decks} -body {
    set body [greenrail::crossings::deck_body [greenrail::crossings::slurp [file join $root benches tlp.sp]] tlp]
    set crossing {name tt_27c_res_low_cap_low process tt vdd {} temp 27 res low cap low}
    set lines [split [greenrail::crossings::deck_text $body $crossing /kit 1.95 {/p/a.spice /p/b.spice}] \n]
    set at [lsearch $lines {.param vdd=1.95}]
    lrange $lines $at [expr {$at + 3}]
} -result {{.param vdd=1.95} {.include "/p/a.spice"} {.include "/p/b.spice"} {.include cells.spice}}

test crossings-deck-5 {a [spice] include that is not there fails before any deck is written} -body {
    set out [file join $work missing_include]
    file delete -force $out
    set runs [list [dict create bench tlp deck [file join $root benches tlp.sp] minutes "" folder tlp/x \
        crossing {name x process tt vdd {} temp 27 res low cap low}]]
    list [fails {greenrail::crossings::write_runs $runs $out [file join $work none.spice] /kit 1.95 $root \
        [list [file join $work nowhere.spice]]}] [file exists $out]
} -match glob -result {{crossings: can't read */nowhere.spice, which \[spice\] include names} 0}

test crossings-deck-3 {a kit without a mixed rescap file fails, naming it} -body {
    set kit [file join $work kit]
    set crossing {name ss_1v0_125c_res_high_cap_low process ss vdd 1.0 temp 125 res high cap low}
    foreach file [greenrail::crossings::kit_files $crossing $kit] {
        file mkdir [file dirname $file]
        greenrail::crossings::spill $file "* kit\n"
    }
    set complete [fails {greenrail::crossings::check_kit [greenrail::crossings::kit_files $crossing $kit]}]
    file delete [file join $kit sky130A libs.tech combined rescap res_high__cap_low__lin.spice]
    set message [fails {greenrail::crossings::check_kit [greenrail::crossings::kit_files $crossing $kit]}]
    list $complete [string map [list $kit KIT] $message]
} -result {passed {crossings: the kit has no KIT/sky130A/libs.tech/combined/rescap/res_high__cap_low__lin.spice}}

test crossings-deck-4 {a deck with its own models or temperature fails} -body {
    list [fails {greenrail::crossings::deck_body "* t\n.lib /kit/sky130.lib.spice tt\nR1 a 0 1\n" t.sp}] \
        [fails {greenrail::crossings::deck_body "* t\n.temp 27\n" t.sp}] \
        [greenrail::crossings::deck_body "* t\n\n* note\n  R1 a 0 1\n.end\n" t.sp]
} -result {{crossings: t.sp: the deck has its own .lib line, which the study does not drop} {crossings: t.sp: the deck has its own .temp line, which the study does not drop} {{R1 a 0 1}}}

# Figures

test crossings-log-1 {a good log gives its figure} -body {
    set result [greenrail::crossings::parse_log [case crossings_good_log.txt] 0]
    list [dict get $result failed] [greenrail::crossings::figure $result peak_ma]
} -result {0 1.194815e-01}

test crossings-log-2 {a run that ngspice aborted fails, though it printed a figure} -body {
    set status_1 [greenrail::crossings::parse_log [case crossings_aborted_log.txt] 1]
    set status_0 [greenrail::crossings::parse_log [case crossings_aborted_log.txt] 0]
    list [dict get $status_1 failed] [dict get $status_1 figures] [fails {greenrail::crossings::figure $status_1 peak_v}] \
        [dict get $status_0 failed] [fails {greenrail::crossings::figure $status_0 peak_v}]
} -result {1 {peak_v 5.004488e-01} {ngspice: doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-24: trouble with node "b"} 1 {ngspice: doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-24: trouble with node "b"}}

test crossings-log-3 {a figure the run did not print fails, and the others stand} -body {
    set result [greenrail::crossings::parse_log [case crossings_missing_log.txt] 0]
    list [dict get $result failed] [fails {greenrail::crossings::figure $result settle_us}] \
        [greenrail::crossings::figure $result peak_v] [greenrail::crossings::figure $result retriggers]
} -result {0 {no settle_us printed} 3.016831e+00 0.0000000000e+00}

test crossings-log-4 {a garbled number fails} -body {
    set result [greenrail::crossings::parse_log [case crossings_garbled_log.txt] 0]
    fails {greenrail::crossings::figure $result peak_ma}
} -result {peak_ma is not a number: '1.19.4815e-01'}

test crossings-log-5 {a measure that failed fails its figure} -body {
    set result [greenrail::crossings::parse_log [case crossings_measure_log.txt] 0]
    list [dict get $result failed] [fails {greenrail::crossings::figure $result gate_on_us}]
} -result {0 {measure failed: find(AT) : out of interval}}

test crossings-log-6 {a time-out, a missing status or a bad status fails a good log} -body {
    lmap status {124 137 {} 1 {killed by SIGSEGV}} {
        set result [greenrail::crossings::parse_log [case crossings_good_log.txt] $status]
        list [dict get $result failed] [fails {greenrail::crossings::figure $result peak_ma}]
    }
} -result {{1 {timed out}} {1 {timed out}} {1 {no exit status, so the run did not end}} {1 {ngspice ended with status 1}} {1 {ngspice ended with status killed by SIGSEGV}}}

test crossings-log-7 {nan, inf and an empty value are no numbers} -body {
    set result [greenrail::crossings::parse_log "a = nan\nb = inf\nc = -Inf\nd =\ne = 2e-3 at= 1\n" 0]
    lmap name {a b c d e} {fails {greenrail::crossings::figure $result $name}}
} -result {{a is not a number: 'nan'} {b is not a number: 'inf'} {c is not a number: '-Inf'} {d is not a number: ''} passed}

# Judging

set max_row {name ramp_current bench ramp figure ramp.peak_ma figure_name peak_ma min {} max 1.0 unit mA stretch 0 at {}}
set min_row {name gate_on_time bench ontime figure ontime.gate_on_us figure_name gate_on_us min 1.0 max {} unit us stretch 0 at {}}

proc entry {name value row} {
    dict create crossing [dict create name $name] failed 0 value $value margin [greenrail::crossings::margin $row $value]
}

test crossings-worst-1 {the greatest figure of a max row, in both orders} -body {
    set low [entry tt_1v2_27c_res_low_cap_low 0.12 $max_row]
    set high [entry fs_125c_res_high_cap_high 9.90 $max_row]
    lmap order [list [list $low $high] [list $high $low]] {
        set worst [greenrail::crossings::worst $order]
        list [dict get $worst crossing name] [dict get $worst value] [format %.2f [dict get $worst margin]]
    }
} -result {{fs_125c_res_high_cap_high 9.90 -8.90} {fs_125c_res_high_cap_high 9.90 -8.90}}

test crossings-worst-2 {the least figure of a min row, in both orders} -body {
    set short [entry sf_1v95_m40c_res_low_cap_low 0.91 $min_row]
    set long [entry ss_1v0_m40c_res_high_cap_high 2.55 $min_row]
    lmap order [list [list $short $long] [list $long $short]] {
        set worst [greenrail::crossings::worst $order]
        list [dict get $worst crossing name] [format %.2f [dict get $worst margin]]
    }
} -result {{sf_1v95_m40c_res_low_cap_low -0.09} {sf_1v95_m40c_res_low_cap_low -0.09}}

test crossings-worst-3 {a failed figure is worse than any number, in both orders} -body {
    set bad [dict create crossing {name sf_1v0_m40c_res_low_cap_low} failed 1 reason "no gate_on_us printed"]
    set poor [entry sf_1v95_m40c_res_low_cap_low -5 $min_row]
    lmap order [list [list $bad $poor] [list $poor $bad]] {
        dict get [greenrail::crossings::worst $order] crossing name
    }
} -result {sf_1v0_m40c_res_low_cap_low sf_1v0_m40c_res_low_cap_low}

test crossings-worst-4 {no entries fails} -body {
    greenrail::crossings::worst {}
} -returnCodes error -result {crossings: no figures to take the worst from}

test crossings-limit-1 {just past a limit breaks, at it or just inside holds} -body {
    set entries [list [entry past 1.0001 $max_row] [entry at 1.0 $max_row] [entry inside 0.9999 $max_row] \
        [entry past 0.9999 $min_row] [entry at 1.0 $min_row] [entry inside 1.0001 $min_row]]
    lmap entry [greenrail::crossings::breaks $entries] {dict get $entry crossing name}
} -result {past past}

test crossings-limit-2 {a row with both limits takes the nearer one} -body {
    set row {min 1.0 max 3.0}
    lmap value {0.5 2.0 3.5} {greenrail::crossings::margin $row $value}
} -result {-0.5 1.0 -0.5}

test crossings-judge-1 {a row is judged where it is set, over its bench's runs only} -body {
    set leak_row {name leakage bench leak figure leak.idd_ua figure_name idd_ua min {} max 50 unit uA stretch 0 at {temp 125 vdd 1.95}}
    set good {failed 0 reason {} figures {idd_ua 3.1} measures {}}
    set high {failed 0 reason {} figures {idd_ua 62} measures {}}
    set runs [list \
        [dict create bench leak crossing {name ff_1v95_125c_res_low_cap_low vdd 1.95 temp 125} result $good] \
        [dict create bench leak crossing {name ff_1v0_125c_res_low_cap_low vdd 1.0 temp 125} result $high] \
        [dict create bench ramp crossing {name ff_125c_res_low_cap_low vdd {} temp 125} result $high] \
        [dict create bench leak crossing {name fs_1v95_125c_res_high_cap_high vdd 1.95 temp 125} result {failed 1 reason {timed out} figures {} measures {}}]]
    set verdict [lindex [greenrail::crossings::judge [list $leak_row] $runs] 0]
    list [llength [dict get $verdict entries]] [dict get $verdict worst crossing name] \
        [lmap entry [dict get $verdict breaks] {dict get $entry crossing name}]
} -result {2 fs_1v95_125c_res_high_cap_high fs_1v95_125c_res_high_cap_high}

test crossings-judge-2 {a row with no run where it is set fails} -body {
    set row {name cold bench leak figure leak.idd_ua figure_name idd_ua min {} max 50 unit uA stretch 0 at {temp -40}}
    set runs [list [dict create bench leak crossing {name ff_1v95_125c_res_low_cap_low vdd 1.95 temp 125} \
        result {failed 0 reason {} figures {idd_ua 3.1} measures {}}]]
    set verdict [lindex [greenrail::crossings::judge [list $row] $runs] 0]
    list [dict get $verdict worst failed] [dict get $verdict worst reason] [llength [dict get $verdict breaks]]
} -result {1 {no run falls where the row is set} 1}

# Output

test crossings-csv-1 {one line a run and figure, a failed figure as failed} -body {
    set runs [list \
        [dict create bench ramp crossing {name fs_125c_res_high_cap_high process fs vdd {} temp 125 res high cap high} \
            result {failed 0 reason {} figures {peak_ma 9.9} measures {}}] \
        [dict create bench ontime crossing {name sf_1v0_m40c_res_low_cap_low process sf vdd 1.0 temp -40 res low cap low} \
            result {failed 0 reason {} figures {} measures {gate_on_us {find(AT) : out of interval}}}] \
        [dict create bench ramp crossing {name ss_125c_res_low_cap_low process ss vdd {} temp 125 res low cap low} \
            result {failed 1 reason {timed out} figures {} measures {}}]]
    set rows [list $max_row $min_row]
    greenrail::crossings::results_csv $runs $rows
} -result {bench,crossing,process,vdd,temp,res,cap,figure,value
ramp,fs_125c_res_high_cap_high,fs,,125,high,high,peak_ma,9.9
ontime,sf_1v0_m40c_res_low_cap_low,sf,1.0,-40,low,low,gate_on_us,failed
ramp,ss_125c_res_low_cap_low,ss,,125,low,low,peak_ma,failed
}

test crossings-report-1 {the report gives each row's worst and margin, the breaks and what was left out} -body {
    set config [greenrail::crossings::load_config $root $config_path]
    set planned [greenrail::crossings::plan $config {tt ss ff sf fs} {ramp leak}]
    set left [greenrail::crossings::left_out $config [dict get $planned values] {tt ss ff sf fs}]
    set low [entry tt_125c_res_low_cap_low 0.12 $max_row]
    set high [entry fs_125c_res_high_cap_high 9.90 $max_row]
    set entries [list $low $high]
    set verdicts [list [dict create row $max_row entries $entries worst [greenrail::crossings::worst $entries] \
        breaks [greenrail::crossings::breaks $entries]]]
    set study {cell clamp_lv config_name signoff/clamp_lv.toml run_count 2 failed_count 0 jobs 4
        date {2000-01-01 00:00 UTC} netlist build/x.spice md5 0123 wall {1 s}}
    set text [greenrail::crossings::report_text $study $verdicts $left]
    set lines [split $text \n]
    list [lsearch -inline $lines {| ramp_current *}] [lsearch -inline $lines {| ramp_current | fs*}] \
        [lsearch -all -inline $lines {- *}]
} -result {{| ramp_current | `ramp.peak_ma` | <= 1.0 mA | 9.9 | -8.9 mA | fs_125c_res_high_cap_high | 2 | 1 |} {| ramp_current | fs_125c_res_high_cap_high | 9.90 | -8.9 mA |} {{- Mismatch rows `tlp_peak_mismatch`, `ramp_current_mismatch`, `ramp_current_mismatch_worst`, `trip_step_mismatch`, `powered_settle_mismatch` carry samples, so signoff runs them and the study does not.} {- Row `area` is a figure of the layout (`clamp_lv.area_um2`), which no bench prints.} {- The decks of `ramp` never use vdd, so the supply does not bear on them, and each ran once for each process, temperature, res and cap, with no vdd in results.csv.} {- `leak` ran only at 1.95 V, 125 C, where every one of its rows is set by `at`.} {- Benches `tlp`, `vftlp`, `hbm`, `ontime`, `powered`, `trip` were not run (-benches), nor were their rows judged.}}}

# Command line

test crossings-options-1 {defaults, lists and bad options} -body {
    set defaults [greenrail::crossings::options {}]
    set given [greenrail::crossings::options {-benches ramp,tlp -processes {sf fs} -jobs 4 -dry}]
    list [dict get $defaults config] [dict get $defaults jobs] [dict get $defaults processes] [dict get $defaults out] \
        [dict get $given benches] [dict get $given processes] [dict get $given jobs] [dict get $given dry] \
        [fails {greenrail::crossings::options {-jobs 0}}] \
        [fails {greenrail::crossings::options {-netlist x.spice -schematic}}] \
        [fails {greenrail::crossings::options {-processes tx}}] \
        [string match "crossings: unknown option '-fast'*" [fails {greenrail::crossings::options {-fast}}]] \
        [string match "crossings: -out needs a value*" [fails {greenrail::crossings::options {-out}}]]
} -result {signoff/clamp_lv.toml 2 {tt ss ff sf fs} build/crossings {ramp tlp} {sf fs} 4 1 {crossings: -jobs '0' is not a positive whole number} {crossings: give -netlist or -schematic, not both} {crossings: process 'tx' is none of tt ss ff sf fs} 1 1}

# Runs

test crossings-run-1 {the pool runs decks one thread each, and a failing or hung run fails} -body {
    set init [file join $work spice]
    file mkdir $init
    greenrail::crossings::spill [file join $init .spiceinit] "set num_threads=1\n"
    set decks [dict create \
        good "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet idd_ma = i(v1) * -1e3\nprint idd_ma\n.endc\n.end\n" \
        bad "* bad\nV1 a 0 1\nM1 a a 0 0 nosuch w=1u l=1u\n.control\nop\n.endc\n.end\n" \
        hung "* hung\nV1 a 0 SIN(0 1 1g)\nR1 a 0 1k\n.control\ntran 1f 1m\n.endc\n.end\n"]
    set folders {}
    set seconds [dict create]
    dict for {name text} $decks {
        set folder [file join $work runs $name]
        file mkdir $folder
        greenrail::crossings::spill [file join $folder run.sp] $text
        lappend folders $folder
        dict set seconds $folder [expr {$name eq "hung" ? 1 : 60}]
    }
    set ::ended {}
    greenrail::crossings::run_all $folders 2 $init [list lappend ::ended] $seconds
    set results [lmap folder $folders {greenrail::crossings::read_run $folder}]
    list [llength $::ended] [lmap result $results {dict get $result failed}] \
        [greenrail::crossings::figure [lindex $results 0] idd_ma] [dict get [lindex $results 2] reason]
} -result {3 {0 1 1} 1.000000e+00 {timed out}}

# The trip deck stops each trial with `stop when`, and ngspice reports that
# stop as an interrupted transient
test crossings-log-stops {an interrupted transient fails a run unless its deck sets breakpoints} -body {
    set log "trip: the 0.6 V step turns the clamp on\ntran simulation interrupted\nstep_v = 0.6\n"
    set plain [greenrail::crossings::parse_log $log 0]
    set stopping [greenrail::crossings::parse_log $log 0 1]
    set other [greenrail::crossings::parse_log "simulation interrupted by the user\nstep_v = 0.6\n" 0 1]
    list [dict get $plain failed] [dict get $stopping failed] [dict get $stopping figures step_v] [dict get $other failed]
} -result {1 0 0.6 1}

cleanupTests
