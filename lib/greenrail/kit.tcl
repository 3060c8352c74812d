# Kit facts: model bins, metal stack and device rules

namespace eval greenrail::kit {
    variable prefix sky130_fd_pr__

    # Model bins of the continuous models, in um, from
    # $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice.
    # Each subcircuit's bins tile the rectangle below without gaps: nfet_01v8 and
    # pfet_01v8 have 8 length by 6 width bins, nfet_01v8_lvt 8 by 5 and
    # pfet_01v8_lvt 7 by 6. The edges are listed so a test can compare them with
    # the kit file.
    variable bins {
        nfet_01v8 {
            l {0.15 0.18 0.25 0.5 1 2 4 8 20.2}
            w {0.42 0.55 1 3 5 7 1010}
        }
        pfet_01v8 {
            l {0.15 0.18 0.25 0.5 1 2 4 8 20.2}
            w {0.42 0.55 1 3 5 7 1010}
        }
        nfet_01v8_lvt {
            l {0.15 0.18 0.25 0.5 1 2 4 8 20.2}
            w {0.42 1 3 5 7 1010}
        }
        pfet_01v8_lvt {
            l {0.35 0.5 1 1.5 2 4 8 20.2}
            w {0.42 0.55 1 3 5 7 1010}
        }
    }

    # Metal stack: thickness (um), sheet resistance (Ohm/sq) and the via below
    # (Ohm a cut), from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
    variable metals {
        met1 {thickness 0.35 sheet 0.125 via_below 9.30}
        met2 {thickness 0.35 sheet 0.125 via_below 4.50}
        met3 {thickness 0.8 sheet 0.047 via_below 3.41}
        met4 {thickness 0.8 sheet 0.047 via_below 3.41}
    }

    # Diffusion contact (licon) in Ohm a cut, from the extract section of
    # $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech (ndc 185000 mOhm)
    variable licon_ohm 185.0

    # Mismatch of V_th, sigma times the square root of the gate area (V um),
    # from the sw_mm_vth0 lines of
    # $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
    variable vth_mismatch {
        nfet_01v8 3.356e-3
        nfet_01v8_lvt 5.456e-3
        pfet_01v8 5.856e-3
        pfet_01v8_lvt 1.089e-2
    }
}

# Short device name without the kit prefix
proc greenrail::kit::short {model} {
    variable prefix
    if {![string match $prefix* $model]} {
        error "kit: '$model' is not a sky130_fd_pr device"
    }
    return [string range $model [string length $prefix] end]
}

# 1 for the kit's MOS models, 0 for its MIM capacitors and resistors
proc greenrail::kit::is_mos {model} {
    set name [short $model]
    if {[string match nfet_* $name] || [string match pfet_* $name]} {
        return 1
    }
    if {[string match cap_mim_* $name] || [string match res_* $name]} {
        return 0
    }
    error "kit: $model is neither a MOS, a MIM capacitor nor a resistor"
}

# Refuses a MOS size that no model bin covers
proc greenrail::kit::check_bin {key model w l} {
    variable bins
    set name [short $model]
    if {![dict exists $bins $name]} {
        error "kit: $key uses $model, which has no bin table"
    }
    foreach value [list $w $l] label {w l} {
        if {![string is double -strict $value] || $value <= 0} {
            error "kit: $key has $label = '$value', not a positive number"
        }
    }
    set l_edges [dict get $bins $name l]
    set w_edges [dict get $bins $name w]
    set l_least [lindex $l_edges 0]
    set l_greatest [lindex $l_edges end]
    set w_least [lindex $w_edges 0]
    set w_greatest [lindex $w_edges end]
    # 1e-9 um absorbs the rounding of values read back from text
    if {$l < $l_least - 1e-9 || $l > $l_greatest + 1e-9} {
        error "kit: $key $name l = $l um is outside the model bins ($l_least to $l_greatest um)"
    }
    if {$w < $w_least - 1e-9 || $w > $w_greatest + 1e-9} {
        error "kit: $key $name w = $w um is outside the model bins ($w_least to $w_greatest um); split it into fingers"
    }
    return 1
}

# Leakage rules of Design review findings, row R3. A PMOS off at idle is
# pfet_01v8 at L >= 0.18 um, and pfet_01v8_lvt is only on at idle and at L >= 0.35 um
proc greenrail::kit::check_idle_rule {key model l on_at_idle} {
    set name [short $model]
    switch -- $name {
        pfet_01v8 {
            if {!$on_at_idle && $l < 0.18 - 1e-9} {
                error "kit: $key is a PMOS off at idle at l = $l um; it must be pfet_01v8 at l >= 0.18 um"
            }
        }
        pfet_01v8_lvt {
            if {!$on_at_idle} {
                error "kit: $key is off at idle, so it may not be pfet_01v8_lvt"
            }
            if {$l < 0.35 - 1e-9} {
                error "kit: $key is pfet_01v8_lvt at l = $l um; it needs l >= 0.35 um"
            }
        }
    }
    return 1
}

# Metal layer facts
proc greenrail::kit::metal {layer field} {
    variable metals
    if {![dict exists $metals $layer $field]} {
        error "kit: no $field for metal layer '$layer'"
    }
    return [dict get $metals $layer $field]
}

proc greenrail::kit::metal_layers {} {
    variable metals
    return [dict keys $metals]
}

# Mismatch sigma of V_th (V) for a MOS of fingers of w by l um, as the kit
# scales it by the whole gate area
proc greenrail::kit::vth_sigma {model w l fingers} {
    variable vth_mismatch
    set name [short $model]
    if {![dict exists $vth_mismatch $name]} {
        error "kit: $model has no V_th mismatch figure"
    }
    foreach value [list $w $l $fingers] label {w l fingers} {
        if {![string is double -strict $value] || $value <= 0} {
            error "kit: $name has $label = '$value', not a positive number"
        }
    }
    return [expr {[dict get $vth_mismatch $name] / sqrt($w * $l * $fingers)}]
}
