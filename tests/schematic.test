# Tests of greenrail::schematic, the writer of xschem/clamp_lv.sch
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require greenrail

set template [file join $root xschem clamp_template.sch]
set work [file join $root build test schematic]
file mkdir $work

# Every device of the template, with values that appear nowhere else
set full [dict create \
    r_detect {model sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l 17.5 segments 1} \
    c_detect {model sky130_fd_pr__cap_mim_m3_1 w 15 l 16} \
    detect_p {model sky130_fd_pr__pfet_01v8 w 2 l 0.18 fingers 1} \
    detect_n {model sky130_fd_pr__nfet_01v8 w 0.42 l 4 fingers 1} \
    switch {model sky130_fd_pr__nfet_01v8 w 4 l 0.15 fingers 1} \
    trigger_p {model sky130_fd_pr__pfet_01v8 w 3 l 0.18 fingers 1} \
    trigger_series {model sky130_fd_pr__nfet_01v8 w 1 l 0.15 fingers 1} \
    trigger_n {model sky130_fd_pr__nfet_01v8 w 1 l 0.5 fingers 1} \
    trigger_feedback {model sky130_fd_pr__nfet_01v8 w 6 l 0.6 fingers 1} \
    buffer_p {model sky130_fd_pr__pfet_01v8_lvt w 4.5 l 0.35 fingers 3} \
    buffer_n {model sky130_fd_pr__nfet_01v8 w 1.5 l 0.15 fingers 1} \
    r_delay {model sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l 210 segments 6} \
    c_delay {model sky130_fd_pr__cap_mim_m3_1 w 22 l 23} \
    nand_px {model sky130_fd_pr__pfet_01v8 w 2 l 0.18 fingers 1} \
    nand_pd {model sky130_fd_pr__pfet_01v8 w 4 l 0.18 fingers 1} \
    nand_nx {model sky130_fd_pr__nfet_01v8 w 0.42 l 2 fingers 1} \
    nand_nd {model sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 fingers 1} \
    inv_p {model sky130_fd_pr__pfet_01v8 w 4 l 0.15 fingers 1} \
    inv_n {model sky130_fd_pr__nfet_01v8 w 5 l 0.15 fingers 2} \
    pullup {model sky130_fd_pr__pfet_01v8 w 10 l 0.18 fingers 20} \
    pulldown {model sky130_fd_pr__nfet_01v8 w 0.42 l 1 fingers 1} \
    c_couple {model sky130_fd_pr__cap_mim_m3_1 w 21 l 22} \
    discharge {model sky130_fd_pr__nfet_01v8_lvt w 12.5 l 0.15 fingers 173} \
    strap_m3 {w 7.5}]

proc slurp {path} {
    set channel [open $path]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Attributes of one instance of the written schematic, as a dict
proc instance {text name} {
    if {![regexp "\nC \\{(\[^\}\]*)\\} \[-0-9 \]+\\{name=$name\n(\[^\}\]*)\\}" $text -> symbol body]} {
        error "no instance $name"
    }
    set attributes [dict create symbol $symbol]
    foreach {-> key value} [regexp -all -inline {([A-Za-z]+)=(\S+)} $body] {
        dict set attributes $key $value
    }
    return $attributes
}

# A copy of the full sizes with one field set or one device's field removed
proc changed {key field value} {
    set sizes $::full
    dict set sizes $key $field $value
    return $sizes
}

proc without {key field} {
    set sizes $::full
    dict set sizes $key [dict remove [dict get $sizes $key] $field]
    return $sizes
}

proc written {sizes} {
    set out [file join $::work clamp_lv.sch]
    file delete $out
    greenrail::schematic::write $::template $sizes $out
    return [slurp $out]
}

test schematic-1.1 {the discharge sizes land in M_discharge} -body {
    set discharge [instance [written $full] M_discharge]
    lmap key {symbol W L nf mult model} {dict get $discharge $key}
} -result {sky130_fd_pr/nfet_01v8.sym 12.5 0.15 1 173 nfet_01v8_lvt}

test schematic-1.2 {fingers become mult only on their own device} -body {
    set text [written $full]
    list [dict get [instance $text M_pullup] mult] [dict get [instance $text M_inv_n] mult] \
        [dict get [instance $text M_inv_p] mult] [regexp -all {mult=173\M} $text]
} -result {20 2 1 1}

test schematic-1.3 {a MIM takes its own width and length, in that order} -body {
    set text [written $full]
    lmap name {C_detect C_delay C_couple} {
        set capacitor [instance $text $name]
        list [dict get $capacitor W] [dict get $capacitor L]
    }
} -result {{15 16} {22 23} {21 22}}

test schematic-1.4 {a resistor takes its total length and the segment count is noted} -body {
    set text [written $full]
    list [dict get [instance $text R_delay] L] [dict get [instance $text R_detect] L] \
        [regexp {drawn as 6 equal pieces} $text]
} -result {210 17.5 1}

test schematic-1.5 {no placeholder is left} -body {
    regexp {<<|>>} [written $full]
} -result 0

test schematic-1.6 {the trigger and buffer sizes land in their own devices} -body {
    set text [written $full]
    set feedback [instance $text M_trigger_feedback]
    set buffer [instance $text M_buffer_p]
    list [dict get $feedback W] [dict get $feedback L] [dict get $buffer model] [dict get $buffer mult]
} -result {6 0.6 pfet_01v8_lvt 3}

test schematic-2.1 {a missing device fails and names it} -body {
    written [dict remove $full discharge]
} -returnCodes error -match glob -result {*no device 'discharge'*}

test schematic-2.2 {a missing field fails and names the device and field} -body {
    written [without pullup fingers]
} -returnCodes error -match glob -result {*device 'pullup' has no 'fingers'*}

test schematic-2.3 {fingers that are not a whole count fail} -body {
    written [changed discharge fingers 172.5]
} -returnCodes error -match glob -result {*discharge fingers = '172.5'*}

test schematic-2.4 {zero fingers fail, one below the least count} -body {
    written [changed switch fingers 0]
} -returnCodes error -match glob -result {*switch fingers = '0'*}

test schematic-2.5 {a zero length fails} -body {
    written [changed nand_nx l 0]
} -returnCodes error -match glob -result {*nand_nx l = '0'*}

test schematic-2.6 {a model outside sky130_fd_pr fails} -body {
    written [changed switch model nokit__nfet_01v8]
} -returnCodes error -match glob -result {*switch model 'nokit__nfet_01v8'*}

test schematic-2.7 {sizes that are not a dictionary fail} -body {
    written {discharge}
} -returnCodes error -match glob -result {*not a dictionary*}

test schematic-2.8 {nothing is written when a size is missing} -body {
    set out [file join $work clamp_lv.sch]
    file delete $out
    catch {greenrail::schematic::write $template [dict remove $full c_delay] $out}
    file exists $out
} -result 0

# Garbled placeholders in a copy of the template
proc garbled {from to} {
    set text [slurp $::template]
    if {[string first $from $text] < 0} {
        error "the template has no '$from'"
    }
    set copy [file join $::work garbled.sch]
    spill $copy [string map [list $from $to] $text]
    greenrail::schematic::write $copy $::full [file join $::work garbled_out.sch]
}

test schematic-3.1 {a placeholder without its closing brackets fails} -body {
    garbled {W=<<discharge.w>>} {W=<<discharge.w}
} -returnCodes error -match glob -result {*garbled placeholder*}

test schematic-3.2 {a placeholder with one closing bracket fails} -body {
    garbled {W=<<discharge.w>>} {W=<<discharge.w>}
} -returnCodes error -match glob -result {*garbled placeholder*}

test schematic-3.3 {a placeholder with a third closing bracket fails} -body {
    garbled {W=<<discharge.w>>} {W=<<discharge.w>>>}
} -returnCodes error -match glob -result {*garbled placeholder*}

test schematic-3.4 {a placeholder without its field fails} -body {
    garbled {L=<<r_delay.l>>} {L=<<r_delay>>}
} -returnCodes error -match glob -result {*garbled placeholder '<<r_delay>>'*}

test schematic-3.5 {an unknown field fails and names it} -body {
    garbled {W=<<discharge.w>>} {W=<<discharge.width>>}
} -returnCodes error -match glob -result {*device 'discharge' has no 'width'*}

test schematic-3.6 {an unknown device fails and names it} -body {
    garbled {W=<<discharge.w>>} {W=<<discharger.w>>}
} -returnCodes error -match glob -result {*no device 'discharger'*}

test schematic-3.7 {a template without xschem's version line fails} -body {
    garbled "v \{xschem version=3.4.7 file_version=1.2\n" "v \{xschem\n"
} -returnCodes error -match glob -result {*version line*}

test schematic-3.8 {a missing template fails} -body {
    greenrail::schematic::write [file join $work nothing.sch] $full [file join $work out.sch]
} -returnCodes error -match glob -result {*can't read template*}

test schematic-4.1 {two runs write the same bytes} -body {
    set first [written $full]
    set second [written $full]
    expr {$first eq $second && [string length $first] > 1000}
} -result 1

test schematic-4.2 {the first line names the generator and keeps xschem's version} -body {
    lindex [split [written $full] \n] 0
} -match glob -result {v \{xschem version=3.4.7 file_version=1.2 \* Generated by xschem/write_schematic.tcl from xschem/clamp_template.sch;*}

test schematic-4.3 {the written file has the template's lines, with sizes filled in} -body {
    set template_lines [llength [split [slurp $template] \n]]
    set written_lines [llength [split [written $full] \n]]
    expr {$template_lines == $written_lines}
} -result 1

cleanupTests
