# Safe area at the very fast TLP peak, unpowered

namespace eval greenrail::safe_area {
    # Drain, gate and source of every MOS, as the clamp_lv schematic connects them
    variable terminals {
        detect_p {o1 x VDD}
        detect_n {o1 x VSS}
        switch {d o1 VSS}
        trigger_n {hold d VSS}
        trigger_series {run d hold}
        trigger_feedback {VDD run hold}
        trigger_p {run d VDD}
        buffer_n {done run VSS}
        buffer_p {done run VDD}
        nand_px {a x VDD}
        nand_pd {a done VDD}
        nand_nx {a x stack}
        nand_nd {stack done VSS}
        inv_p {b a VDD}
        inv_n {b a VSS}
        pullup {gate b VDD}
        pulldown {gate b VSS}
        discharge {VDD gate VSS}
    }

    # We hold no published snapback trigger for a thin-oxide NMOS of a 130 nm
    # node and no oxide breakdown field under ns pulses, so both limits are
    # none and the figures go out without a verdict. A limit, once cited, is a
    # dict of value (V or MV/cm) and source (title and section).
    variable limits {snapback none oxide none}

    variable toxe_cache
}

# Node voltages at the peak of an unpowered very fast TLP. x stays at VSS, since
# R_detect C_detect is tens of ns against a 125 ps edge; taking it at 0 V errs
# towards more stress on the PMOS gates on x. d rides up with VDD on C_delay,
# so the Schmitt stage holds run and hold at VSS and buffer_p lifts done.
# detect_p and nand_px lift o1 and a, inv_n holds b at VSS and nand_nd, its
# gate on done, holds the stack node there.
proc greenrail::safe_area::nodes {peak gate} {
    foreach {label value} [list peak $peak gate $gate] {
        if {![string is double -strict $value] || $value != $value} {
            error "safe_area: $label voltage '$value' is not a number"
        }
    }
    return [dict create VDD $peak VSS 0.0 x 0.0 o1 $peak d $peak hold 0.0 run 0.0 done $peak a $peak b 0.0 \
        stack 0.0 gate $gate]
}

# Discharge gate at a rail of peak, as the sizer's very fast TLP design holds
# it: charge sharing of C_c, C_gd and the pull-up's drain over the whole gate,
# plus the pull-up's charge within the rise, with the device below the rail by
# the drop across its contacts and straps
proc greenrail::safe_area::design_gate {design total_width peak current pcurrent rise start} {
    foreach key {c_couple parts resistance} {
        if {![dict exists $design $key]} {
            error "safe_area: the very fast TLP design has no $key"
        }
    }
    set parts [dict get $design parts]
    set c_couple [dict get $design c_couple]
    set coupling [expr {$c_couple + $total_width * [dict get $parts cgd] + [dict get $parts fixed_coupling]}]
    set load [expr {$c_couple + $total_width * [dict get $parts cgg] + [dict get $parts fixed_load]}]
    set charge [greenrail::discharge::pullup_charge $pcurrent $peak $rise [expr {$coupling / $load}] $start]
    set device [expr {$peak - $current * [dict get $design resistance]}]
    return [greenrail::discharge::vftlp_gate $device $coupling $load $charge]
}

# Kit folder of the combined models
proc greenrail::safe_area::kit_folder {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "safe_area: PDK_ROOT is not set, so the oxide thickness can't be read"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $folder]} {
        error "safe_area: no kit models in $folder"
    }
    return $folder
}

# The one model file under folder that defines a subcircuit
proc greenrail::safe_area::model_file {model folder} {
    set pattern [format {(?n)^\.subckt\s+%s\s} $model]
    set found {}
    set pending [list $folder]
    while {[llength $pending] > 0} {
        set pending [lassign $pending current]
        lappend pending {*}[glob -nocomplain -types d -directory $current *]
        foreach path [lsort [glob -nocomplain -types f -directory $current *.spice]] {
            set channel [open $path]
            set text [read $channel]
            close $channel
            if {[regexp $pattern $text]} {
                lappend found $path
            }
        }
    }
    if {[llength $found] == 0} {
        error "safe_area: no model file under $folder defines $model"
    }
    if {[llength $found] > 1} {
        error "safe_area: $model is defined in more than one file: [join $found {, }]"
    }
    return [lindex $found 0]
}

# Oxide thickness (m) of a model from its subcircuit in path: every bin's toxe
# must be a positive number, and the thinnest is taken
proc greenrail::safe_area::read_toxe {model path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set inside 0
    set seen 0
    set values {}
    foreach line $lines {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $model}]
            incr seen $inside
            continue
        }
        if {!$inside || [string match {\**} $line]} {
            continue
        }
        if {[regexp {^\.ends} $line]} {
            set inside 0
            continue
        }
        foreach {match value} [regexp -all -inline {\mtoxe\s*=\s*(\S+)} $line] {
            if {![string is double -strict $value] || $value != $value || $value <= 0} {
                error "safe_area: toxe '$value' of $model in $path is not a positive number"
            }
            lappend values $value
        }
    }
    if {$seen == 0} {
        error "safe_area: $path does not define $model"
    }
    if {[llength $values] == 0} {
        error "safe_area: $model in $path has no toxe"
    }
    return [tcl::mathfunc::min {*}$values]
}

# toxe of a model from the installed kit, with the file it came from
proc greenrail::safe_area::kit_toxe {model} {
    variable toxe_cache
    set folder [kit_folder]
    set key [list $folder $model]
    if {![info exists toxe_cache($key)]} {
        set path [model_file $model $folder]
        set toxe_cache($key) [dict create toxe [read_toxe $model $path] file $path]
    }
    return $toxe_cache($key)
}

# Largest voltage across a gate oxide: the gate against drain, source and bulk.
# Returns {volts terminal}; the first on a tie.
proc greenrail::safe_area::oxide {gate drain source bulk} {
    set rows {}
    foreach terminal {drain source bulk} value [list $drain $source $bulk] {
        lappend rows [dict create terminal $terminal volts [expr {abs($gate - $value)}]]
    }
    set worst [greenrail::pick::greatest $rows volts]
    return [list [dict get $worst volts] [dict get $worst terminal]]
}

proc greenrail::safe_area::voltage {nodes net key} {
    if {![dict exists $nodes $net]} {
        error "safe_area: the node table has no voltage for $net, a terminal of $key"
    }
    set value [dict get $nodes $net]
    if {![string is double -strict $value] || $value != $value} {
        error "safe_area: $net is at '$value' V, not a number"
    }
    return $value
}

# Oxide voltage and field of every MOS of the sizes. nodes maps each net to its
# voltage, toxes each model to its toxe (m), terminals each MOS to its drain,
# gate and source nets. The bulk is VDD for a PMOS and VSS for an NMOS.
proc greenrail::safe_area::oxide_figures {sizes nodes toxes {terminals ""}} {
    if {$terminals eq ""} {
        set terminals $greenrail::safe_area::terminals
    }
    set devices [dict create]

    # In the clamp's order, then any the table lacks
    set order [lmap key [dict keys $terminals] {expr {[dict exists $sizes $key] ? $key : [continue]}}]
    foreach key [dict keys $sizes] {
        if {$key ni $order} {
            lappend order $key
        }
    }

    foreach key $order {
        set device [dict get $sizes $key]
        if {![dict exists $device model] || ![greenrail::kit::is_mos [dict get $device model]]} {
            continue
        }
        set model [dict get $device model]
        if {![dict exists $terminals $key]} {
            error "safe_area: no terminals for $key"
        }
        lassign [dict get $terminals $key] drain gate source
        set bulk [expr {[string match pfet_* [greenrail::kit::short $model]] ? "VDD" : "VSS"}]
        set volts {}
        foreach net [list $drain $gate $source $bulk] {
            lappend volts [voltage $nodes $net $key]
        }
        lassign $volts v_drain v_gate v_source v_bulk
        lassign [oxide $v_gate $v_drain $v_source $v_bulk] across terminal
        if {![dict exists $toxes $model]} {
            error "safe_area: no toxe for $model"
        }
        set toxe [dict get $toxes $model]
        if {![string is double -strict $toxe] || $toxe <= 0} {
            error "safe_area: toxe '$toxe' of $model is not a positive number"
        }
        dict set devices $key [dict create model $model oxide_v $across terminal $terminal \
            toxe $toxe field_mv_cm [expr {$across / $toxe * 1e-8}] vds [expr {abs($v_drain - $v_source)}]]
    }
    if {[dict size $devices] == 0} {
        error "safe_area: the sizes hold no MOS"
    }
    return $devices
}

# Peak V_ds and current density (A/um) of the discharge device
proc greenrail::safe_area::discharge_figures {sizes nodes current {terminals ""}} {
    if {$terminals eq ""} {
        set terminals $greenrail::safe_area::terminals
    }
    if {![dict exists $sizes discharge]} {
        error "safe_area: the sizes have no discharge device"
    }
    if {![dict exists $terminals discharge]} {
        error "safe_area: no terminals for discharge"
    }
    set device [dict get $sizes discharge]
    foreach field {w fingers} {
        if {![dict exists $device $field]} {
            error "safe_area: the discharge device has no $field"
        }
    }
    set width [expr {[dict get $device w] * [dict get $device fingers]}]
    if {![string is double -strict $current] || $current <= 0 || $width <= 0} {
        error "safe_area: the discharge density needs a positive current and width, not $current A over $width um"
    }
    lassign [dict get $terminals discharge] drain gate source
    set vds [expr {[voltage $nodes $drain discharge] - [voltage $nodes $source discharge]}]
    return [dict create vds $vds width_um $width density_a_um [expr {$current / $width}]]
}

# A figure against a cited limit: "no cited limit" without one, else "within" or "over"
proc greenrail::safe_area::judge {value limit} {
    if {$limit eq "none"} {
        return "no cited limit"
    }
    foreach key {value source} {
        if {![dict exists $limit $key]} {
            error "safe_area: the limit '$limit' has no $key"
        }
    }
    set bound [dict get $limit value]
    if {![string is double -strict $bound] || $bound <= 0} {
        error "safe_area: limit '$bound' is not a positive number"
    }
    if {[string trim [dict get $limit source]] eq ""} {
        error "safe_area: the limit of $bound cites no source"
    }
    return [expr {$value > $bound ? "over" : "within"}]
}

# Figures and verdicts at one state of the nodes
proc greenrail::safe_area::at_state {sizes nodes toxes current {limits ""}} {
    if {$limits eq ""} {
        set limits $greenrail::safe_area::limits
    }
    set devices [oxide_figures $sizes $nodes $toxes]
    set discharge [discharge_figures $sizes $nodes $current]
    set rows [lmap key [dict keys $devices] {
        dict create key $key field [dict get $devices $key field_mv_cm]
    }]
    set worst [greenrail::pick::greatest $rows field]
    return [dict create nodes $nodes devices $devices discharge $discharge \
        worst_oxide [dict get $worst key] \
        snapback [dict create limit [dict get $limits snapback] \
            verdict [judge [dict get $discharge vds] [dict get $limits snapback]]] \
        oxide [dict create limit [dict get $limits oxide] \
            verdict [judge [dict get $worst field] [dict get $limits oxide]]]]
}

# Safe area at the sizer's own very fast TLP peak and at the row's limit. The
# gate is the one the sizer's very fast TLP design holds at each peak; without
# that design, share times the peak when a share is given.
proc greenrail::safe_area::run {domain sizes figures {share ""}} {
    if {![dict exists $figures vftlp peak]} {
        error "safe_area: the figures hold no very fast TLP peak"
    }
    set current [dict get $domain vftlp_a]
    set peaks [dict create sizer_peak [dict get $figures vftlp peak] row_limit [dict get $domain vftlp_limit_v]]
    set toxes [dict create]
    set files [dict create]
    dict for {key device} $sizes {
        if {[dict exists $device model] && [greenrail::kit::is_mos [dict get $device model]]} {
            set model [dict get $device model]
            set read [kit_toxe $model]
            dict set toxes $model [dict get $read toxe]
            dict set files $model [dict get $read file]
        }
    }
    set design [dict get $figures vftlp]
    set result [dict create toxe $toxes toxe_files $files]
    dict for {label peak} $peaks {
        if {[dict exists $design parts]} {
            set width [expr {[dict get $sizes discharge w] * [dict get $sizes discharge fingers]}]
            set pcurrent [list greenrail::sizer::pfet_current $greenrail::sizer::vftlp_corner [dict get $design pullup]]
            set gate [design_gate $design $width $peak $current $pcurrent \
                [expr {$greenrail::sizer::vftlp_rise / 0.8}] $greenrail::sizer::pullup_start]
            set source "design at $greenrail::sizer::vftlp_corner"
        } elseif {$share ne ""} {
            if {![string is double -strict $share] || $share < 0 || $share > 1} {
                error "safe_area: gate share '$share' is not between 0 and 1"
            }
            set gate [expr {$share * $peak}]
            set source "share $share of the peak"
        } else {
            error "safe_area: no very fast TLP design and no gate share, so the gate at the peak is unknown"
        }
        set state [at_state $sizes [nodes $peak $gate] $toxes $current]
        dict set state peak $peak
        dict set state gate $gate
        dict set state gate_source $source
        dict set result $label $state
    }
    return $result
}
