# clamp_lv layout from the sizer's table, for batch Magic with the kit's magicrc
#
#   SIZES=build/clamp_lv/sizes.tcl OUT=build/clamp_lv LEF=lef/clamp_lv.lef \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/clamp.tcl </dev/null
#
# All coordinates below are Magic internal units of 5 nm.

namespace eval clamp {
    variable sizes
    variable block
    variable geometry [dict create]
    variable exits {}
    variable drain_bars [dict create]
    variable dry 0
}

# Strap widths in um, used when sizes.tcl has no straps key
set clamp::strap_defaults [dict create rail 2.0]

# units
proc clamp::u {um} { return [expr {int(round($um * 200.0))}] }

proc clamp::fail {message} {
    error "clamp.tcl: $message"
}

# sizes table
proc clamp::size {key field} {
    variable sizes
    if {![dict exists $sizes $key]} {
        fail "sizes.tcl has no entry '$key'"
    }
    set entry [dict get $sizes $key]
    if {![dict exists $entry $field]} {
        fail "sizes.tcl entry '$key' has no field '$field'"
    }
    set value [dict get $entry $field]
    if {$field ne "model" && ![string is double -strict $value]} {
        fail "sizes.tcl entry '$key' field '$field' is not a number: '$value'"
    }
    return $value
}

proc clamp::strap {name} {
    variable sizes
    if {[dict exists $sizes straps] && [dict exists [dict get $sizes straps] $name]} {
        return [dict get $sizes straps $name]
    }
    if {[dict exists $::clamp::strap_defaults $name]} {
        return [dict get $::clamp::strap_defaults $name]
    }
    return ""
}

# painting
proc clamp::rect {layer x0 y0 x1 y1} {
    if {$::clamp::dry} return
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# A via1 of at least 0.26 um; m1 takes the extra 0.05 um on the sides named by m1dir
proc clamp::via1 {x0 y0 x1 y1 {m1dir ew}} {
    set e [u 0.05]
    rect via1 $x0 $y0 $x1 $y1
    if {$m1dir eq "ew"} {
        rect m1 [expr {$x0 - $e}] $y0 [expr {$x1 + $e}] $y1
        rect m2 $x0 [expr {$y0 - $e}] $x1 [expr {$y1 + $e}]
    } else {
        rect m1 $x0 [expr {$y0 - $e}] $x1 [expr {$y1 + $e}]
        rect m2 [expr {$x0 - $e}] $y0 [expr {$x1 + $e}] $y1
    }
}

proc clamp::via2 {x0 y0 x1 y1} {
    set e [u 0.05]
    rect via2 $x0 $y0 $x1 $y1
    rect m2 $x0 [expr {$y0 - $e}] $x1 [expr {$y1 + $e}]
    rect m3 [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]
}

proc clamp::via3 {x0 y0 x1 y1} {
    set e [u 0.06]
    rect via3 $x0 $y0 $x1 $y1
    rect m3 [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]
    rect m4 [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]
}

# Separate vias over an area, about pitch apart.  Magic's resistance
# extraction joins the layers of one via tile at a single point, so a via
# painted over a whole strap would pull all its current to that point.
proc clamp::via_array {kind x0 y0 x1 y1 pitch} {
    set size [dict get {via1 52 via2 56 via3 64} $kind]
    set cell [expr {max($size, [u 0.8])}]
    set spots {}
    foreach {lo hi} [list $x0 $x1 $y0 $y1] {
        set room [expr {$hi - $lo - $cell}]
        if {$room < 0} { fail "a $kind array of [expr {($hi - $lo) * 0.005}] um has no room for one via" }
        set n [expr {int($room / $pitch) + 1}]
        set step [expr {$n > 1 ? double($room) / ($n - 1) : 0}]
        set places {}
        for {set i 0} {$i < $n} {incr i} {
            lappend places [expr {$lo + int(round($i * $step))}]
        }
        lappend spots $places
    }
    foreach vx [lindex $spots 0] {
        foreach vy [lindex $spots 1] {
            $kind $vx $vy [expr {$vx + $cell}] [expr {$vy + $cell}]
        }
    }
}

# Square via of the given layer centred on a point
proc clamp::via_at {kind x y {m1dir ew}} {
    switch $kind {
        via1 { set h [u 0.13]; via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $m1dir }
        via2 { set h [u 0.14]; via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
        via3 { set h [u 0.16]; via3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
    }
}

# Tap ring: diffusion annulus with licon, li, mcon and m1, outer box given
proc clamp::tap_ring {x0 y0 x1 y1 kind} {
    if {$kind eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
        set s [u 0.18]
        rect nwell [expr {$x0 - $s}] [expr {$y0 - $s}] [expr {$x1 + $s}] [expr {$y1 + $s}]
    }
    set t [u 0.41]
    set c [u 0.12]
    set k [u 0.17]
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $t}]] \
        [list $x0 [expr {$y1 - $t}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $t}] $y1] \
        [list [expr {$x1 - $t}] $y0 $x1 $y1]]
    foreach side $sides {
        rect $diff {*}$side
    }
    # contact, li and m1 centre lines
    set a0 [expr {$x0 + $c}]
    set b0 [expr {$y0 + $c}]
    set a1 [expr {$x1 - $c}]
    set b1 [expr {$y1 - $c}]
    set m [u 0.06]
    foreach {layer grow} [list li 0 m1 [u 0.06]] {
        rect $layer [expr {$a0 - $grow}] [expr {$b0 - $grow}] [expr {$a1 + $grow}] [expr {$b0 + $k + $grow}]
        rect $layer [expr {$a0 - $grow}] [expr {$b1 - $k - $grow}] [expr {$a1 + $grow}] [expr {$b1 + $grow}]
        rect $layer [expr {$a0 - $grow}] [expr {$b0 - $grow}] [expr {$a0 + $k + $grow}] [expr {$b1 + $grow}]
        rect $layer [expr {$a1 - $k - $grow}] [expr {$b0 - $grow}] [expr {$a1 + $grow}] [expr {$b1 + $grow}]
    }
    # contacts stop short of the corners
    set g [u 0.5]
    foreach layer [list $cont mcon] {
        rect $layer [expr {$a0 + $g}] $b0 [expr {$a1 - $g}] [expr {$b0 + $k}]
        rect $layer [expr {$a0 + $g}] [expr {$b1 - $k}] [expr {$a1 - $g}] $b1
        rect $layer $a0 [expr {$b0 + $g}] [expr {$a0 + $k}] [expr {$b1 - $g}]
        rect $layer [expr {$a1 - $k}] [expr {$b0 + $g}] $a1 [expr {$b1 - $g}]
    }
    # m1 centre line of each side, for the rails
    return [list [expr {$b0 + $k / 2}] [expr {$b1 - $k / 2}] [expr {$a0 + $k / 2}] [expr {$a1 - $k / 2}]]
}

# generated cells
proc clamp::make_cell {device args} {
    variable made
    if {[info exists made([list $device {*}$args])]} {
        return $made([list $device {*}$args])
    }
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    set made([list $device {*}$args]) $cell
    variable geometry
    if {![dict exists $geometry $cell]} {
        load $cell
        save $cell
        load clamp_lv
        dict set geometry $cell [read_mag $cell.mag]
    }
    return $cell
}

# Rectangles of a saved cell by layer, in the cell's own coordinates
proc clamp::read_mag {path} {
    set layers [dict create]
    set handle [open $path r]
    set layer ""
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend layers $layer [list $x0 $y0 $x1 $y1]
        }
    }
    close $handle
    return $layers
}

proc clamp::layer_rects {cell layer {dx 0} {dy 0}} {
    variable geometry
    set layers [dict get $geometry $cell]
    set result {}
    if {[dict exists $layers $layer]} {
        foreach r [dict get $layers $layer] {
            lassign $r x0 y0 x1 y1
            lappend result [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        }
    }
    return $result
}

proc clamp::bbox_of {rects} {
    set first [lindex $rects 0]
    lassign $first bx0 by0 bx1 by1
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set bx0 [expr {min($bx0, $x0)}]
        set by0 [expr {min($by0, $y0)}]
        set bx1 [expr {max($bx1, $x1)}]
        set by1 [expr {max($by1, $y1)}]
    }
    return [list $bx0 $by0 $bx1 $by1]
}

proc clamp::cell_bbox {cell} {
    variable geometry
    set all {}
    dict for {layer rects} [dict get $geometry $cell] {
        if {$layer in {checkpaint properties end}} continue
        lappend all {*}$rects
    }
    return [bbox_of $all]
}

proc clamp::place {cell name x y} {
    if {$::clamp::dry} return
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $name
}

# MOS devices
#
# Terminal geometry is taken from the generated cell: each diffusion contact
# column is one source or drain strip (even columns drain, odd columns source)
# and each poly contact is one gate pad.  m1 over a strip and over a pad is the
# contact grown by the generator's mcon surround.
proc clamp::mos_terminals {cell dx dy} {
    set diffc {}
    foreach layer {ndiffc pdiffc} {
        lappend diffc {*}[layer_rects $cell $layer $dx $dy]
    }
    set diffc [lsort -integer -index 0 $diffc]
    set strips {}
    foreach r $diffc {
        lassign $r x0 y0 x1 y1
        lappend strips [list [expr {$x0 - 6}] [expr {$y0 - 12}] [expr {$x1 + 6}] [expr {$y1 + 12}]]
    }
    set pads {}
    foreach r [lsort -integer -index 0 [layer_rects $cell polycont $dx $dy]] {
        lassign $r x0 y0 x1 y1
        lappend pads [list [expr {$x0 - 12}] [expr {$y0 - 6}] [expr {$x1 + 12}] [expr {$y1 + 6}]]
    }
    set diff {}
    foreach layer {ndiff pdiff ndiffc pdiffc} {
        lappend diff {*}[layer_rects $cell $layer $dx $dy]
    }
    return [dict create strips $strips pads $pads diff [bbox_of $diff]]
}

# Poly bars along both ends of a multi-finger device whose generator
# alternates the gate contacts between the ends, so that every finger is
# fed from both ends.  A bar keeps 0.075 um from the diffusion (poly.c).
proc clamp::gate_ties {cell dx dy} {
    set gates {}
    foreach layer {nmos pmos nmoslvt pmoslvt} {
        lappend gates {*}[layer_rects $cell $layer $dx $dy]
    }
    if {[llength $gates] < 2} return
    set diff {}
    foreach layer {ndiff pdiff ndiffc pdiffc} {
        lappend diff {*}[layer_rects $cell $layer $dx $dy]
    }
    lassign [bbox_of $diff] fx0 fy0 fx1 fy1
    lassign [bbox_of $gates] gx0 - gx1 -
    set above {}
    set below {}
    foreach r [layer_rects $cell poly $dx $dy] {
        if {[lindex $r 1] >= $fy1} { lappend above $r }
        if {[lindex $r 3] <= $fy0} { lappend below $r }
    }
    set sides {}
    foreach r [layer_rects $cell polycont $dx $dy] {
        dict set sides [expr {[lindex $r 1] >= $fy1 ? "top" : "bottom"}] 1
    }
    if {[dict size $sides] < 2} return
    set space [u 0.075]
    lassign [bbox_of [concat $above [list [list $gx0 $fy1 $gx1 $fy1]]]] x0 - x1 y1
    rect poly $x0 [expr {$fy1 + $space}] $x1 $y1
    lassign [bbox_of [concat $below [list [list $gx0 $fy0 $gx1 $fy0]]]] x0 y0 x1 -
    rect poly $x0 $y0 $x1 [expr {$fy0 - $space}]
}

proc clamp::mos_cell {key} {
    set model [size $key model]
    set w [size $key w]
    set l [size $key l]
    set nf [expr {int([size $key fingers])}]
    if {$nf < 1} { fail "$key has $nf fingers" }
    return [list $model $w $l $nf]
}

# Record an m2 exit that runs to a channel track (checked for clashes later)
proc clamp::exit_to_track {net x0 x1 yfrom {layer m2}} {
    variable exits
    lappend exits [list $net $x0 $x1 $yfrom $layer]
}

# Fingers under 1.5 um leave no room for straps inside the diffusion
proc clamp::narrow {w} { return [expr {$w < 1.5}] }

# Generated cell of a logic device and the number of copies placed side by side.
# Narrow devices have their gate pads on the far side of the channel.
proc clamp::logic_cell {key side} {
    lassign [mos_cell $key] model w l nf
    if {[narrow $w]} {
        set topc [expr {$side < 0}]
        set botc [expr {$side > 0}]
        if {$nf > 1 && $l < 0.26} {
            # below L = 0.26 um the generator alternates the gate pads between
            # the two sides, so each finger is drawn as a cell of its own
            return [list [make_cell $model w $w l $l nf 1 guard 0 topc $topc botc $botc] $nf]
        }
        return [list [make_cell $model w $w l $l nf $nf guard 0 topc $topc botc $botc] 1]
    }
    set alternate [expr {$nf > 1 && $l < 0.26}]
    if {$alternate} {
        set topc 1; set botc 1
    } elseif {$side > 0} {
        set topc 1; set botc 0
    } else {
        set topc 0; set botc 1
    }
    return [list [make_cell $model w $w l $l nf $nf guard 0 topc $topc botc $botc] 1]
}

# Width and height of a logic device with its strap stubs
proc clamp::mos_extent {key side} {
    lassign [logic_cell $key $side] cell copies
    lassign [cell_bbox $cell] x0 y0 x1 y1
    set width [expr {$copies * ($x1 - $x0) + ($copies - 1) * [u 0.3]}]
    set height [expr {$y1 - $y0}]
    if {[narrow [size $key w]]} {
        incr height [u 1.4]
    }
    return [list $width $height]
}

# Draw one logic MOS with its straps and exits.  side is +1 when the channel
# is above the device (NMOS row) and -1 when it is below (PMOS row).
proc clamp::logic_mos {key name x y side nets rail_y} {
    lassign [mos_cell $key] model w l nf
    lassign $nets dnet gnet snet
    lassign [logic_cell $key $side] cell copies
    # the cell's left edge sits 0.8 um right of x, leaving room for the gate column
    lassign [cell_bbox $cell] bx0 by0 bx1 by1
    set step [expr {$bx1 - $bx0 + [u 0.3]}]
    if {$side > 0} {
        set dy [expr {$y - $by0}]
    } else {
        set dy [expr {$y - $by1}]
    }
    set strips {}
    set pads {}
    set diff {}
    for {set k 0} {$k < $copies} {incr k} {
        set dx [expr {$x + [u 0.8] - $bx0 + $k * $step}]
        place $cell [expr {$copies > 1 ? "${name}_$k" : $name}] $dx $dy
        if {$copies == 1} { gate_ties $cell $dx $dy }
        set t [mos_terminals $cell $dx $dy]
        lappend strips {*}[dict get $t strips]
        lappend pads {*}[dict get $t pads]
        lappend diff [dict get $t diff]
    }
    set right [expr {$dx + $bx1}]
    lassign [bbox_of $diff] fx0 fy0 fx1 fy1
    set yc [expr {($fy0 + $fy1) / 2}]
    set h13 [u 0.13]
    set c0 [expr {([lindex $strips 0 0] + [lindex $strips 0 2]) / 2}]
    set cn [expr {([lindex $strips end 0] + [lindex $strips end 2]) / 2}]
    set low [expr {$dy + $by0}]
    set high [expr {$dy + $by1}]

    if {[narrow $w]} {
        # narrow fingers: m1 stubs run out of the diffusion on the channel side
        # to two rows of vias, sources on the near row and drains on the far one
        set edge [expr {$side > 0 ? $fy1 : $fy0}]
        set ysrc [expr {$edge + $side * [u 0.4]}]
        set ydrn [expr {$ysrc + $side * [u 0.45]}]
        set drains {}
        set sources {}
        set i 0
        foreach s $strips {
            lassign $s sx0 sy0 sx1 sy1
            set cx [expr {($sx0 + $sx1) / 2}]
            set yv [expr {$i % 2 == 0 ? $ydrn : $ysrc}]
            set from [expr {$side > 0 ? $sy1 - [u 0.1] : $sy0 + [u 0.1]}]
            rect m1 $sx0 $from $sx1 $yv
            via_at via1 $cx $yv ns
            if {$i % 2 == 0} { lappend drains $cx } else { lappend sources $cx }
            incr i
        }
        set e [u 0.18]
        rect m2 [expr {[lindex $drains 0] - $e}] [expr {$ydrn - $h13}] [expr {[lindex $drains end] + $e}] [expr {$ydrn + $h13}]
        dict set ::clamp::drain_bars $name [list [expr {[lindex $drains 0] - $e}] [expr {$ydrn - $h13}] [expr {[lindex $drains end] + $e}] [expr {$ydrn + $h13}]]
        exit_to_track $dnet [expr {$c0 - [u 0.1]}] [expr {$c0 + [u 0.1]}] $ydrn
        set s1 [lindex $sources 0]
        if {$snet in {VDD VSS}} {
            rect m2 [expr {$s1 - $e}] [expr {$ysrc - $h13}] [expr {[lindex $sources end] + $e}] [expr {$ysrc + $h13}]
            rect m2 [expr {$s1 - $h13}] $ysrc [expr {$s1 + $h13}] $rail_y
        } else {
            # the source leaves past the drain bar's end
            set xs [expr {$cn + [u 0.5]}]
            rect m2 [expr {$s1 - $e}] [expr {$ysrc - $h13}] [expr {$xs + $h13}] [expr {$ysrc + $h13}]
            exit_to_track $snet [expr {$xs - [u 0.1]}] [expr {$xs + [u 0.1]}] $ysrc
            set right [expr {max($right, $xs + [u 0.2])}]
        }
        set reach [expr {$ydrn + $side * [u 0.18]}]
        if {$side > 0} { set high [expr {max($high, $reach)}] } else { set low [expr {min($low, $reach)}] }

        # gate pads on the far side, joined by an m1 bar that ends in the gate column
        set gc [expr {$c0 - [u 0.65]}]
        lassign [bbox_of $pads] gx0 gy0 gx1 gy1
        rect m1 [expr {$gc - [u 0.18]}] $gy0 $gx1 $gy1
        set gy [expr {($gy0 + $gy1) / 2}]
        via_at via1 $gc $gy
        exit_to_track $gnet [expr {$gc - $h13}] [expr {$gc + $h13}] $gy
        return [list $x $right $low $high]
    }

    # wide device: drain strap on the channel half, source strap on the far half
    set g [u 0.15]
    set e [u 0.06]
    if {$side > 0} {
        set dstrap [list [expr {$yc + $g}] [expr {$fy1 - $e}]]
        set sstrap [list [expr {$fy0 + $e}] [expr {$yc - $g}]]
    } else {
        set dstrap [list [expr {$fy0 + $e}] [expr {$yc - $g}]]
        set sstrap [list [expr {$yc + $g}] [expr {$fy1 - $e}]]
    }
    if {[lindex $dstrap 1] - [lindex $dstrap 0] < [u 0.36]} {
        fail "$key: fingers of $w um are too narrow for the strap vias"
    }
    set sx0 [expr {$c0 - [u 0.2]}]
    set sx1 [expr {$cn + [u 0.2]}]
    set i 0
    foreach s $strips {
        set cx [expr {([lindex $s 0] + [lindex $s 2]) / 2}]
        set span [expr {$i % 2 == 0 ? $dstrap : $sstrap}]
        via1 [expr {$cx - $h13}] [expr {[lindex $span 0] + $e}] [expr {$cx + $h13}] [expr {[lindex $span 1] - $e}]
        incr i
    }
    rect m2 $sx0 [lindex $dstrap 0] $sx1 [lindex $dstrap 1]
    dict set ::clamp::drain_bars $name [list $sx0 [lindex $dstrap 0] $sx1 [lindex $dstrap 1]]
    if {[llength $strips] > 1} {
        # source strips exist only from the second column on
        set s1 [expr {([lindex $strips 1 0] + [lindex $strips 1 2]) / 2}]
        set slast [expr {(([llength $strips] - 1) % 2 == 1) ? $cn : [expr {([lindex $strips end-1 0] + [lindex $strips end-1 2]) / 2}]}]
        if {$snet in {VDD VSS}} {
            rect m2 [expr {$s1 - [u 0.2]}] [lindex $sstrap 0] [expr {$slast + [u 0.2]}] [lindex $sstrap 1]
            set sedge [expr {$side > 0 ? [lindex $sstrap 0] : [lindex $sstrap 1]}]
            rect m2 [expr {$s1 - [u 0.2]}] $sedge [expr {$slast + [u 0.2]}] $rail_y
        } else {
            # the source strap runs on past the drain strap's end and leaves there
            set xs [expr {$cn + [u 0.6]}]
            rect m2 [expr {$s1 - [u 0.2]}] [lindex $sstrap 0] [expr {$xs + $h13}] [lindex $sstrap 1]
            set sedge [expr {$side > 0 ? [lindex $sstrap 1] : [lindex $sstrap 0]}]
            exit_to_track $snet [expr {$xs - $h13}] [expr {$xs + $h13}] $sedge
            set right [expr {max($right, $xs + [u 0.2])}]
        }
    } elseif {$snet ni {VDD VSS}} {
        fail "$key: a single strip has no source"
    }

    # gate pads joined by m1 bars, bars joined at the left by an m2 column
    set gc [expr {$c0 - [u 0.65]}]
    set top {}
    set bottom {}
    foreach p $pads {
        if {[lindex $p 1] > $yc} { lappend top $p } else { lappend bottom $p }
    }
    set near [expr {$side > 0 ? $top : $bottom}]
    set far [expr {$side > 0 ? $bottom : $top}]
    set ends {}
    set bars {}
    foreach group [list $near $far] {
        if {[llength $group] == 0} continue
        lassign [bbox_of $group] gx0 gy0 gx1 gy1
        rect m1 [expr {$gc - [u 0.18]}] $gy0 $gx1 $gy1
        set gy [expr {($gy0 + $gy1) / 2}]
        via_at via1 $gc $gy
        lappend ends $gy
        lappend bars [list $gy0 $gy1 $gx1 $gy]
    }
    if {[llength $ends] == 2} {
        rect m2 [expr {$gc - $h13}] [lindex $ends 0] [expr {$gc + $h13}] [lindex $ends 1]
    }
    exit_to_track $gnet [expr {$gc - $h13}] [expr {$gc + $h13}] [lindex $ends 0]

    # The pull-up's gate is fed at the right end as well, next to the
    # inverter, because its RC falls inside the very fast TLP edge
    if {$key eq "pullup"} {
        set xg [expr {$sx1 + [u 0.45]}]
        foreach bar $bars {
            lassign $bar gy0 gy1 gx1 gy
            rect m1 $gx1 $gy0 [expr {$xg + [u 0.18]}] $gy1
            via_at via1 $xg $gy
        }
        if {[llength $ends] == 2} {
            rect m2 [expr {$xg - $h13}] [lindex $ends 0] [expr {$xg + $h13}] [lindex $ends 1]
        }
        exit_to_track $gnet [expr {$xg - $h13}] [expr {$xg + $h13}] [lindex $ends 0]
        set right [expr {max($right, $xg + [u 0.3])}]
    }
    set dw [expr {min([u 1.0], $sx1 - $sx0)}]
    set dedge [expr {$side > 0 ? [lindex $dstrap 1] : [lindex $dstrap 0]}]
    exit_to_track $dnet [expr {$sx1 - $dw}] $sx1 $dedge
    return [list $x $right $low $high]
}

# Discharge array
#
# Rows of fingers, mirrored so that neighbouring half rows share a strap.
# Stripe k runs between the centres of rows k-1 and k; even stripes are VSS
# and odd ones VDD, so the row count is odd and the top stripe is VDD.
proc clamp::discharge {x0 y0 rows reach} {
    lassign [mos_cell discharge] model w l fingers
    if {[narrow $w]} { fail "discharge: fingers of $w um are too narrow for the strap vias inside the diffusion" }
    if {$rows < 1 || $rows % 2 == 0 || $rows > $fingers} { fail "discharge: $rows rows for $fingers fingers" }
    set per_row [expr {int(ceil(double($fingers) / $rows))}]
    set pitch [u [expr {$w + 1.2}]]
    set ring [u 0.41]
    set margin [u 0.6]

    # rows, each cut into pieces no wider than 26 um with a P+ tap column
    # between pieces, so that no finger is 15 um or more from a tap (LU.2)
    set first_x [expr {$x0 + $ring + $margin + [u 0.5]}]
    set pieces [expr {max(1, int(ceil($per_row * 0.48 / 26.0)))}]
    set tap_gap [u 1.3]
    set row_info {}
    set tap_columns {}
    set starts [list $first_x]
    set left $fingers
    for {set i 0} {$i < $rows} {incr i} {
        set nf [expr {min($per_row, $left)}]
        incr left -$nf
        set strips {}
        set nets {}
        set pads {}
        set diff {}
        set remaining $nf
        for {set k 0} {$k < $pieces} {incr k} {
            # later rows reuse the first row's piece positions
            set x [lindex $starts $k]
            set n [expr {int(ceil(double($remaining) / ($pieces - $k)))}]
            if {$n < 1} { fail "discharge: $rows rows leave a piece of row $i without fingers" }
            incr remaining -$n
            set cell [make_cell $model w $w l $l nf $n guard 0]
            set t [mos_terminals $cell 0 0]
            lassign [dict get $t diff] fx0 fy0 fx1 fy1
            set c0 [expr {([lindex [dict get $t strips] 0 0] + [lindex [dict get $t strips] 0 2]) / 2}]
            set dx [expr {$x - $c0}]
            set dy [expr {$y0 + $ring + $margin + [u 0.5] + $i * $pitch - $fy0}]
            place $cell discharge_row${i}_$k $dx $dy
            set t [mos_terminals $cell $dx $dy]
            set c 0
            foreach strip [dict get $t strips] {
                lappend strips $strip
                lappend nets [expr {$c % 2 == 0 ? "VDD" : "VSS"}]
                incr c
            }
            lappend pads {*}[dict get $t pads]
            lappend diff [dict get $t diff]
            set last [lindex $strips end]
            if {$i == 0 && $k < $pieces - 1} {
                lappend starts [expr {([lindex $last 0] + [lindex $last 2]) / 2 + $tap_gap}]
                lappend tap_columns [expr {([lindex $last 0] + [lindex $last 2]) / 2 + $tap_gap / 2}]
            }
        }
        lappend row_info [dict create strips $strips nets $nets pads $pads diff [bbox_of $diff]]
    }

    # gate bars between rows and the spine on the driver side
    set last_x 0
    foreach t $row_info {
        set s [lindex [dict get $t strips] end]
        set last_x [expr {max($last_x, ([lindex $s 0] + [lindex $s 2]) / 2)}]
    }
    set spine_x0 [expr {$last_x + [u 0.6]}]
    set spine_x1 [expr {$spine_x0 + [u 1.0]}]
    set bars {}
    for {set i 0} {$i <= $rows} {incr i} {
        set lo {}
        set hi {}
        if {$i > 0} {
            set t [lindex $row_info [expr {$i - 1}]]
            set yc [expr {([lindex [dict get $t diff] 1] + [lindex [dict get $t diff] 3]) / 2}]
            foreach p [dict get $t pads] { if {[lindex $p 1] > $yc} { lappend lo $p } }
        }
        if {$i < $rows} {
            set t [lindex $row_info $i]
            set yc [expr {([lindex [dict get $t diff] 1] + [lindex [dict get $t diff] 3]) / 2}]
            foreach p [dict get $t pads] { if {[lindex $p 1] < $yc} { lappend hi $p } }
        }
        set pads [concat $lo $hi]
        if {[llength $pads] == 0} continue
        lassign [bbox_of $pads] bx0 by0 bx1 by1
        rect m1 $bx0 $by0 $spine_x1 $by1
        lappend bars [list $by0 $by1]
    }
    set spine_y0 [lindex $bars 0 0]
    # the spine reaches up to the gate strap when the rows are lower
    set spine_y1 [expr {max([lindex $bars end 1], $reach)}]
    rect m1 $spine_x0 $spine_y0 $spine_x1 $spine_y1

    # source and drain vias into the half-row straps
    set g [u 0.2]
    set e [u 0.06]
    set centres {}
    set i 0
    foreach t $row_info {
        lassign [dict get $t diff] fx0 fy0 fx1 fy1
        set yc [expr {($fy0 + $fy1) / 2}]
        lappend centres $yc
        set lower [list [expr {$fy0 + $e}] [expr {$yc - $g}]]
        set upper [list [expr {$yc + $g}] [expr {$fy1 - $e}]]
        set lower_net [expr {$i % 2 == 0 ? "VSS" : "VDD"}]
        foreach s [dict get $t strips] net [dict get $t nets] {
            set span [expr {$net eq $lower_net ? $lower : $upper}]
            set cx [expr {([lindex $s 0] + [lindex $s 2]) / 2}]
            via1 [expr {$cx - [u 0.13]}] [expr {[lindex $span 0] + $e}] \
                [expr {$cx + [u 0.13]}] [expr {[lindex $span 1] - $e}]
        }
        incr i
    }

    set ax0 [expr {$first_x - [u 0.2]}]
    set ax1 [expr {$last_x + [u 0.2]}]
    set t0 [lindex $row_info 0]
    set tn [lindex $row_info end]
    set core_y0 [lindex [dict get $t0 diff] 1]
    set core_y1 [lindex [dict get $tn diff] 3]
    set ring_x1 [expr {$spine_x1 + $margin + $ring}]
    set ring_y1 [expr {$spine_y1 + $margin + $ring}]
    tap_ring $x0 $y0 $ring_x1 $ring_y1 p
    foreach cx $tap_columns {
        set h [u 0.205]
        set k [u 0.085]
        rect psubdiff [expr {$cx - $h}] $y0 [expr {$cx + $h}] $ring_y1
        rect li [expr {$cx - $k}] $y0 [expr {$cx + $k}] $ring_y1
        rect psubdiffcont [expr {$cx - $k}] [expr {$y0 + $ring + [u 0.2]}] [expr {$cx + $k}] [expr {$ring_y1 - $ring - [u 0.2]}]
    }

    return [dict create rows $rows per_row $per_row centres $centres \
        ax0 $ax0 ax1 $ax1 core_y0 $core_y0 core_y1 $core_y1 \
        spine [list $spine_x0 $spine_y0 $spine_x1 $spine_y1] \
        ring [list $x0 $y0 $ring_x1 $ring_y1]]
}


# Straps over the array.  m3 and m4 carry the same pattern: VSS takes a bus
# over the bottom m2 stripe and VDD one over the top stripe, and between the
# buses columns alternate, VDD columns hanging from the top bus over the
# middle VDD stripes and VSS columns rising from the bottom bus over the
# middle VSS ones.  Wherever a bus or column crosses an m2 stripe of its own
# net, via2 and via3 stack up from the stripe, so a finger's current climbs
# straight up and runs at most about a row height on m3 and m4 to its bus.
proc clamp::discharge_straps {array rail_lo rail_hi} {
    set g [u 0.2]
    set centres [dict get $array centres]
    set rows [dict get $array rows]
    set ax0 [dict get $array ax0]
    set ax1 [dict get $array ax1]
    set core_y0 [dict get $array core_y0]
    set core_y1 [dict get $array core_y1]
    set inset [u 0.15]
    set pitch [u 2.0]

    # m2 stripes
    set stripes {}
    set total [dict create VSS 0 VDD 0]
    for {set k 0} {$k <= $rows} {incr k} {
        set y0 [expr {$k == 0 ? $rail_lo : [lindex $centres [expr {$k - 1}]] + $g}]
        set y1 [expr {$k == $rows ? $rail_hi : [lindex $centres $k] - $g}]
        set net [expr {$k % 2 == 0 ? "VSS" : "VDD"}]
        rect m2 $ax0 $y0 $ax1 $y1
        lappend stripes [list $net $y0 $y1]
        set m0 [expr {max($y0, $core_y0)}]
        set m1 [expr {min($y1, $core_y1)}]
        if {$m1 > $m0} { dict incr total $net [expr {$m1 - $m0}] }
    }

    # buses over the outer stripes
    set buses [dict create]
    foreach k [list 0 $rows] {
        lassign [lindex $stripes $k] net y0 y1
        rect m3 $ax0 $y0 $ax1 $y1
        rect m4 $ax0 $y0 $ax1 $y1
        dict set buses $net [list $ax0 $y0 $ax1 $y1]
        foreach kind {via2 via3} {
            via_array $kind [expr {$ax0 + $inset}] [expr {$y0 + $inset}] [expr {$ax1 - $inset}] [expr {$y1 - $inset}] $pitch
        }
    }

    # columns over the middle stripes, an even count of about 4 um each
    set width [dict create VSS 0 VDD 0]
    if {$rows > 1} {
        set space [u 0.4]
        set span [expr {$ax1 - $ax0}]
        set count [expr {max(2, 2 * int(round(($span + $space) / (2.0 * ([u 4.0] + $space)))))}]
        set column [expr {($span + $space) / $count - $space}]
        set vdd_low [lindex $stripes 1 1]
        set vss_high [lindex $stripes end-1 2]
        lassign [dict get $buses VDD] - vdd_bus - -
        lassign [dict get $buses VSS] - - - vss_bus
        for {set c 0} {$c < $count} {incr c} {
            set net [expr {$c % 2 == 0 ? "VDD" : "VSS"}]
            set cx0 [expr {$ax0 + $c * ($column + $space)}]
            set cx1 [expr {$c == $count - 1 ? $ax1 : $cx0 + $column}]
            foreach layer {m3 m4} {
                if {$net eq "VDD"} {
                    rect $layer $cx0 $vdd_low $cx1 $vdd_bus
                } else {
                    rect $layer $cx0 $vss_bus $cx1 $vss_high
                }
            }
            dict incr width $net [expr {$cx1 - $cx0}]
            for {set k 1} {$k < $rows} {incr k} {
                lassign [lindex $stripes $k] snet y0 y1
                if {$snet ne $net} continue
                foreach kind {via2 via3} {
                    via_array $kind [expr {$cx0 + $inset}] [expr {$y0 + $inset}] [expr {$cx1 - $inset}] [expr {$y1 - $inset}] $pitch
                }
            }
        }
    }

    # the sizer's strap widths, when given, bound what the array offers; the
    # whole current of a net crosses the stripes on m2, and its bus and, between
    # rows, its columns on m3 and m4
    set drawn [dict create]
    foreach net {VSS VDD} {
        lassign [dict get $buses $net] - y0 - y1
        set upper [expr {$y1 - $y0}]
        if {$rows > 1} { set upper [expr {min($upper, [dict get $width $net])}] }
        dict lappend drawn met2 [dict get $total $net]
        dict lappend drawn met3 $upper
        dict lappend drawn met4 $upper
    }
    dict for {layer values} $drawn {
        set need [strap $layer]
        foreach value $values {
            if {$need ne "" && $value < [u $need]} {
                fail "the discharge straps on $layer are [expr {$value * 0.005}] um wide, the sizer asks for $need um"
            }
        }
    }
    return $buses
}

# Resistors: one generated cell of K segments in a row, joined in series by
# m1 links that alternate between the bottom and top heads.
proc clamp::resistor {key name x y} {
    set model [size $key model]
    set w [size $key w]
    set total [size $key l]
    set segments 1
    if {[dict exists [dict get $::clamp::sizes $key] segments]} {
        set segments [expr {int([size $key segments])}]
    }
    if {$segments < 1} { fail "$key has $segments segments" }
    set piece [expr {double($total) / $segments}]
    set cell [make_cell $model w $w l $piece nx $segments guard 0]
    lassign [cell_bbox $cell] bx0 by0 bx1 by1
    set dx [expr {$x - $bx0}]
    set dy [expr {$y - $by0}]
    place $cell $name $dx $dy
    set heads {}
    foreach r [layer_rects $cell xpolycontact $dx $dy] {
        lassign $r x0 y0 x1 y1
        lappend heads [list [expr {$x0 + 10}] [expr {$y0 + 6}] [expr {$x1 - 10}] [expr {$y1 - 6}]]
    }
    set heads [lsort -integer -index 0 [lsort -integer -index 1 $heads]]
    # heads come in pairs per segment, bottom first
    set bottoms {}
    set tops {}
    foreach {b t} $heads {
        lappend bottoms $b
        lappend tops $t
    }
    for {set j 0} {$j < $segments - 1} {incr j} {
        set row [expr {$j % 2 == 0 ? $bottoms : $tops}]
        set a [lindex $row $j]
        set b [lindex $row [expr {$j + 1}]]
        rect m1 [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $b 3]
    }
    set start [lindex $tops 0]
    set last [expr {$segments - 1}]
    set finish [expr {$last % 2 == 0 ? [lindex $bottoms $last] : [lindex $tops $last]}]
    return [dict create start $start finish $finish bbox [list [expr {$dx + $bx0}] $y [expr {$dx + $bx1}] [expr {$dy + $by1}]]]
}

proc clamp::head_centre {head} {
    lassign $head x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}


# MIM capacitors: plate (m3) and capm boxes of the generated cell
proc clamp::mim_cell {key} {
    set cell [make_cell [size $key model] w [size $key w] l [size $key l]]
    return [list $cell [bbox_of [layer_rects $cell metal3]] [bbox_of [layer_rects $cell mimcap]]]
}

# Place a MIM with its capm's lower left corner at x y; returns plate and capm
proc clamp::mim {key x y} {
    lassign [mim_cell $key] cell plate capm
    set dx [expr {$x - [lindex $capm 0]}]
    set dy [expr {$y - [lindex $capm 1]}]
    place $cell $key $dx $dy
    set moved {}
    foreach box [list $plate $capm] {
        lassign $box x0 y0 x1 y1
        lappend moved [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
    return $moved
}

# A capacitor's m4 line down to its channel track: via3, an m3 pad grown to
# the minimum area, and via2 and via1 drawn with the tracks.  The m2 pad is
# recorded as well, so that the exit check sees it.
proc clamp::drop {net x y} {
    set h [u 0.28]
    set w [u 0.2]
    via_at via3 $x $y
    rect m3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    exit_to_track $net [expr {$x - $w}] [expr {$x + $w}] $y m3
    exit_to_track $net [expr {$x - $w}] [expr {$x + $w}] {}
}

proc clamp::box_size {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# Devices left to right.  With track heights known, each device moves right
# until its exits clear those already drawn.
proc clamp::row_of {devices side start y rail_y {ys {}}} {
    variable exits
    variable dry
    set x $start
    set right $start
    set low {}
    set high {}
    foreach {key nets} $devices {
        if {$ys ne {}} {
            set was $dry
            for {set tries 0} {$tries < 200} {incr tries} {
                set before $exits
                set dry 1
                logic_mos $key $key $x $y $side $nets $rail_y
                set dry $was
                set added [lrange $exits [llength $before] end]
                set exits $before
                if {[exits_clash $added $before $ys] eq ""} break
                incr x [u 0.2]
            }
        }
        set ext [logic_mos $key $key $x $y $side $nets $rail_y]
        lassign $ext ex0 ex1 ey0 ey1
        set x [expr {$ex1 + [u 0.4]}]
        set right $ex1
        lappend low $ey0
        lappend high $ey1
    }
    return [list $right [tcl::mathfunc::min {*}$low] [tcl::mathfunc::max {*}$high]]
}

# The whole block for a discharge array of the given rows; returns its bounding box
#
# Left to right: the discharge array under its m3 and m4 straps, the
# resistors under the drop column where c_detect's line comes down to the
# channel, then the logic, NMOS below the channel and PMOS above.  Over the
# logic, c_detect sits on the VSS rail with c_couple above it, and c_delay
# stands in a second column under the VDD rail.  The gap between c_detect
# and c_couple carries the gate strap on m3, which joins the pull-up's drain,
# c_couple's top plate and the discharge gate spine.
proc clamp::main {rows {x0 0}} {
    variable exits
    variable dry
    variable drain_bars
    set exits {}
    set drain_bars [dict create]
    set rail [u [strap rail]]
    set ring [u 0.41]

    # logic devices and their nets
    # ring bottoms sit on the top edge of the VSS rail, ring tops under the VDD rail
    set ring_y0 [expr {$rail - $ring - [u 0.1]}]
    # VDD, hold and stack share the lowest track.  trigger_feedback leads the
    # NMOS row with the other trigger devices next to it, so VDD's track ends
    # at its drain, hold's starts at its source, and stack's lies further right.
    set nmos {
        trigger_feedback {VDD run hold}
        trigger_series   {run d hold}
        trigger_n        {hold d VSS}
        pulldown         {gate b VSS}
        inv_n            {b a VSS}
        nand_nd          {stack done VSS}
        nand_nx          {a x stack}
        buffer_n         {done run VSS}
        switch           {d o1 VSS}
        detect_n         {o1 x VSS}
    }
    set pmos {
        pullup    {gate b VDD}
        inv_p     {b a VDD}
        nand_pd   {a done VDD}
        nand_px   {a x VDD}
        buffer_p  {done run VDD}
        trigger_p {run d VDD}
        detect_p  {o1 x VDD}
    }
    set gap [u 0.8]
    set heights {}
    foreach {key nets} $nmos {
        lappend heights [lindex [mos_extent $key 1] 1]
    }
    set ny [expr {$ring_y0 + $ring + $gap}]
    set ny1 [expr {$ny + [tcl::mathfunc::max {*}$heights] + $gap + $ring}]
    set tracks {{VDD hold stack} gate b a o1 done run d x}
    set pitch [u 0.8]
    set channel [expr {[u 1.6] + ([llength $tracks] - 1) * $pitch}]
    set ys [track_heights $tracks [expr {$ny1 + [u 0.8]}] $pitch]

    # the gate strap's floor: clear of the drop pads on the top track and of c_detect
    lassign [mim_cell c_detect] - detect_plate0 detect_capm0
    set detect_h [lindex [box_size $detect_capm0] 1]
    set detect_rise [expr {[lindex $detect_plate0 3] - [lindex $detect_capm0 1]}]
    set strap_y0 [expr {max([dict get $ys x] + [u 0.28] + [u 0.4], [u 0.8] + $detect_rise + [u 1.2], [u 0.8] + $detect_h + [u 1.34])}]
    set strap_min [u 2.0]

    # discharge array on the left
    set array [discharge $x0 $ring_y0 $rows [expr {$strap_y0 + $strap_min}]]
    lassign [dict get $array ring] ax0 ay0 ax1 ay1
    set lane_x [expr {$ax1 + [u 1.0]}]

    # resistors right of the array, under the drop column and the channel's
    # tracks; a short one goes above the channel so that no head meets a track
    set res_top 0
    set resistors [dict create]
    set rx [expr {$lane_x + [u 0.35]}]
    set exit_xs {}
    foreach key {r_detect r_delay} {
        lassign [resistor_extent $key] res_w res_h
        set res_y [expr {$rail + [u 0.5]}]
        set top [expr {$res_y + $res_h}]
        if {$top > $ny1 - [u 0.3] && $top - [u 2.2] < $ny1 + $channel + [u 0.3]} {
            set res_y [expr {max($res_y, $ny1 + $channel + [u 0.3])}]
        }
        dict set resistors $key [resistor $key $key $rx $res_y]
        foreach head {start finish} {
            lappend exit_xs [lindex [head_centre [dict get $resistors $key $head]] 0]
        }
        set res_top [expr {max($res_top, $res_y + $res_h)}]
        set rx [expr {$rx + $res_w + [u 1.5]}]
    }
    set rright [expr {$rx - [u 1.5]}]

    # the drop column for c_detect's top plate, clear of the resistor exits
    set px [expr {$lane_x + [u 0.9]}]
    while {1} {
        set free 1
        foreach ex $exit_xs {
            if {abs($px - $ex) < [u 0.55]} { set free 0 }
        }
        if {$free} break
        incr px [u 0.05]
    }
    set x_drop $px
    set lx0 [expr {max($rright + [u 1.0], $x_drop + [u 0.5])}]
    set start [expr {$lx0 + $ring + [u 0.6]}]
    set nrow [row_of $nmos 1 $start $ny [expr {$rail / 2}] $ys]
    lassign $nrow nright nlow nhigh
    if {$nhigh > $ny1 - $gap - $ring} { fail "the NMOS row is taller than its ring" }

    set pheight 0
    foreach {key nets} $pmos {
        set pheight [expr {max($pheight, [lindex [mos_extent $key -1] 1])}]
    }

    # capacitors: c_detect and c_couple in the first column, c_delay in the second
    lassign [mim_cell c_couple] - couple_plate0 couple_capm0
    lassign [mim_cell c_delay] - delay_plate0 delay_capm0
    set couple_h [lindex [box_size $couple_capm0] 1]
    set delay_h [lindex [box_size $delay_capm0] 1]
    set couple_drop [expr {[lindex $couple_capm0 1] - [lindex $couple_plate0 1]}]
    set delay_drop [expr {[lindex $delay_capm0 1] - [lindex $delay_plate0 1]}]
    set column1 [expr {$strap_y0 + $strap_min + max([u 1.2] + $couple_drop, [u 1.34]) + $couple_h + [u 0.8]}]
    set column2 [expr {[dict get $ys x] + [u 0.68] + $delay_drop + $delay_h + [u 0.8]}]

    set height [expr {max($ay1 + $rail, $res_top + [u 0.5] + $rail, \
        $ny1 + $channel + $pheight + 2 * ($gap + $ring) + $rail, $column1, $column2)}]
    set py1 [expr {$height - $rail + $ring + [u 0.1]}]
    set prow [row_of $pmos -1 $start [expr {$py1 - $ring - $gap}] [expr {$height - $rail / 2}] $ys]
    lassign $prow pright plow phigh
    set py0 [expr {$plow - $gap - $ring}]
    if {$py0 < $ny1 + $channel} { fail "the PMOS row meets the channel" }
    set lx1 [expr {max($nright, $pright) + $gap + $ring}]
    set nlines [tap_ring $lx0 $ring_y0 $lx1 $ny1 p]
    set plines [tap_ring $lx0 $py0 $lx1 $py1 n]

    set right [expr {$lx1 + [u 0.3]}]
    foreach {res net} [list [dict get $resistors r_delay] d [dict get $resistors r_detect] x] {
        lassign [head_centre [dict get $res start]] sx sy
        via_at via1 $sx $sy
        rect m2 [expr {$sx - [u 0.2]}] $sy [expr {$sx + [u 0.2]}] [expr {$height - $rail / 2}]
        lassign [head_centre [dict get $res finish]] fx fy
        via_at via1 $fx $fy
        exit_to_track $net [expr {$fx - [u 0.1]}] [expr {$fx + [u 0.1]}] $fy
    }

    # trigger_feedback's drain is VDD on the NMOS side of the channel, so a
    # VDD track takes it to r_delay's start head, whose line runs to the rail
    lassign [head_centre [dict get $resistors r_delay start]] sx sy
    exit_to_track VDD [expr {$sx - [u 0.2]}] [expr {$sx + [u 0.2]}] $sy

    set cx0 [expr {$x_drop + [u 1.7]}]
    lassign [mim c_detect $cx0 [u 0.8]] detect_plate detect_capm
    lassign [mim c_couple $cx0 [expr {$height - [u 0.8] - $couple_h}]] couple_plate couple_capm
    set column1_x1 [expr {max([lindex $detect_plate 2], [lindex $couple_plate 2])}]
    lassign [mim c_delay [expr {$column1_x1 + [u 1.4]}] [expr {$height - [u 0.8] - $delay_h}]] delay_plate delay_capm
    foreach {plate y0 y1 v0 v1} [list \
            $detect_plate [u 0.2] [lindex $detect_plate 1] [u 0.3] [u 0.58] \
            $couple_plate [lindex $couple_plate 3] [expr {$height - [u 0.2]}] [expr {$height - [u 0.58]}] [expr {$height - [u 0.3]}] \
            $delay_plate [lindex $delay_plate 3] [expr {$height - [u 0.2]}] [expr {$height - [u 0.58]}] [expr {$height - [u 0.3]}]] {
        lassign $plate px0 - px1 -
        rect m3 $px0 $y0 $px1 $y1
        via2 [expr {$px0 + [u 0.2]}] $v0 [expr {$px1 - [u 0.2]}] $v1
    }
    foreach plate [list $detect_plate $couple_plate $delay_plate] {
        set right [expr {max($right, [lindex $plate 2] + [u 0.3])}]
    }

    # c_detect's line turns right below the x track into its top plate
    set x_track [dict get $ys x]
    set detect_y [expr {min($x_track, [lindex $detect_capm 3] - [u 0.5])}]
    if {$detect_y < [lindex $detect_capm 1] + [u 0.5]} {
        fail "the capacitor line misses c_detect"
    }
    set line [u 0.2]
    rect m4 [expr {$x_drop - $line}] [expr {min($x_track, $detect_y) - $line}] [expr {$x_drop + $line}] [expr {max($x_track, $detect_y) + $line}]
    rect m4 [expr {$x_drop - $line}] [expr {$detect_y - $line}] [expr {[lindex $detect_capm 0] + [u 1.0]}] [expr {$detect_y + $line}]
    drop x $x_drop $x_track

    # c_delay's top plate comes straight down to the d track at the first free place
    set d_track [dict get $ys d]
    set px [expr {[lindex $delay_capm 0] + [u 1.0]}]
    for {set tries 0} {1} {incr tries} {
        if {$tries > 400} { fail "no free place under c_delay for its line to the d track" }
        set probe [list [list d [expr {$px - [u 0.2]}] [expr {$px + [u 0.2]}] {} m2]]
        if {[exits_clash $probe $exits $ys] eq ""} break
        incr px [u 0.05]
    }
    if {$px > [lindex $delay_capm 2] - [u 1.0]} { fail "no free place under c_delay for its line to the d track" }
    rect m4 [expr {$px - $line}] [expr {$d_track - $line}] [expr {$px + $line}] [expr {[lindex $delay_capm 1] + [u 1.0]}]
    drop d $px $d_track

    # rails
    set left $x0
    rect m2 $left 0 $right $rail
    rect m2 $left [expr {$height - $rail}] $right $height
    set h [u 0.13]
    set bottom_line [lindex $nlines 0]
    via1 [expr {$ax0 + [u 0.8]}] [expr {$bottom_line - $h}] [expr {$ax1 - [u 0.8]}] [expr {$bottom_line + $h}]
    via1 [expr {$lx0 + [u 0.8]}] [expr {$bottom_line - $h}] [expr {$lx1 - [u 0.8]}] [expr {$bottom_line + $h}]
    set top_line [lindex $plines 1]
    via1 [expr {$lx0 + [u 0.8]}] [expr {$top_line - $h}] [expr {$lx1 - [u 0.8]}] [expr {$top_line + $h}]
    set buses [discharge_straps $array 0 $height]

    # gate strap on m3 from the discharge gate spine to the pull-up's drain
    # and c_couple's top plate, in the gap between c_detect and c_couple
    if {![dict exists $drain_bars pullup]} { fail "the pull-up's drain was not drawn" }
    lassign [dict get $drain_bars pullup] dx0 dy0 dx1 dy1
    set strap_y1 [expr {min([lindex $couple_plate 1] - [u 1.2], [lindex $couple_capm 1] - [u 1.34], $dy0)}]
    if {$strap_y1 - $strap_y0 < $strap_min} { fail "the gate strap between c_detect and c_couple is under 2 um" }
    lassign [dict get $array spine] sx0 sy0 sx1 sy1
    set strap_x1 [expr {min([lindex $delay_plate 0] - [u 1.2], [lindex $delay_capm 0] - [u 1.34])}]
    set inset [u 0.15]
    rect m3 $sx0 $strap_y0 $strap_x1 $strap_y1
    rect m2 $dx0 $strap_y0 $dx1 $strap_y1
    # the pad rises to the drain in teeth of 1 um, since m2 wider than 3 um
    # would need 0.28 um from the source bar of a narrow pull-up (met2.3b)
    set teeth [expr {max(1, int(($dx1 - $dx0 + [u 0.6]) / [u 1.6]))}]
    set tooth_step [expr {$teeth > 1 ? ($dx1 - $dx0 - [u 1.0]) / ($teeth - 1) : 0}]
    for {set i 0} {$i < $teeth} {incr i} {
        set tx [expr {$dx0 + $i * $tooth_step}]
        rect m2 $tx $strap_y1 [expr {min($dx1, $tx + [u 1.0])}] $dy1
    }
    set vx1 [expr {min($dx1, $strap_x1)}]
    if {$vx1 - $dx0 < [u 1.0]} { fail "the pull-up's drain misses the gate strap" }
    via_array via2 [expr {$dx0 + $inset}] [expr {$strap_y0 + $inset}] [expr {$vx1 - $inset}] [expr {$strap_y1 - $inset}] [u 2.0]

    # c_couple's top plate comes down on m4 over its own bottom edge, left
    # of the m4 column of its bottom plate
    set stub_x0 [expr {[lindex $couple_capm 0] + [u 0.5]}]
    set stub_x1 [expr {min([lindex $couple_capm 2] - [u 1.0], $stub_x0 + [u 6.0])}]
    rect m4 $stub_x0 [expr {$strap_y0 + [u 0.1]}] $stub_x1 [expr {[lindex $couple_capm 1] + [u 1.0]}]
    via_array via3 [expr {$stub_x0 + $inset}] [expr {$strap_y0 + $inset}] [expr {$stub_x1 - $inset}] [expr {$strap_y1 - $inset}] [u 2.0]

    # The spine carries m2 and m3 over its whole length, and its m3 runs on
    # over the guard ring.  The strap meets the spine's m2 through this one
    # via group and nowhere else, so deleting the group opens the gate net
    # (the open_gate_via fault).
    rect m2 $sx0 $sy0 $sx1 $sy1
    via_array via1 [expr {$sx0 + [u 0.1]}] [expr {$sy0 + [u 0.1]}] [expr {$sx1 - [u 0.1]}] [expr {$sy1 - [u 0.1]}] [u 1.5]
    rect m3 $sx0 [expr {min($sy0, $strap_y0)}] [expr {$ax1 + [u 0.5]}] [expr {max($sy1, $strap_y1)}]
    via_array via2 [expr {$sx0 + [u 0.1]}] [expr {$sy0 + [u 0.1]}] [expr {$sx1 - [u 0.1]}] [expr {$sy1 - [u 0.1]}] [u 1.5]

    draw_tracks $ys
    check_exits $ys

    # ports
    if {!$dry} {
        foreach {net index use} {VDD 1 power VSS 2 ground} {
            box values {*}[dict get $buses $net]
            label $net c metal4
            port make $index
            port use $use
            port class inout
        }
    }
    return [list $left 0 $right $height]
}

# Nets grouped in one element of the order share a height
proc clamp::track_heights {order y0 pitch} {
    set ys [dict create]
    set k 0
    foreach group $order {
        foreach net $group {
            dict set ys $net [expr {$y0 + $k * $pitch}]
        }
        incr k
    }
    return $ys
}

# Draw every exit to its track and each track over its exits
proc clamp::draw_tracks {ys} {
    variable exits
    set spans [dict create]
    set h [u 0.13]
    set t [u 0.15]
    foreach ex $exits {
        lassign $ex net x0 x1 yfrom layer
        if {![dict exists $ys $net]} { fail "no channel track for net $net" }
        set ty [dict get $ys $net]
        set xc [expr {($x0 + $x1) / 2}]
        if {$x1 - $x0 < 2 * $h} {
            set vx0 [expr {$xc - $h}]
            set vx1 [expr {$xc + $h}]
        } else {
            set vx0 $x0
            set vx1 $x1
        }
        if {$yfrom eq ""} {
            # a via onto the track only
        } elseif {$layer eq "m3"} {
            set w3 [u 0.2]
            if {$yfrom != $ty} {
                rect m3 [expr {$xc - $w3}] $yfrom [expr {$xc + $w3}] $ty
            }
            via2 [expr {$xc - [u 0.14]}] [expr {$ty - [u 0.14]}] [expr {$xc + [u 0.14]}] [expr {$ty + [u 0.14]}]
        } else {
            rect m2 $x0 $yfrom $x1 $ty
        }
        via1 $vx0 [expr {$ty - $h}] $vx1 [expr {$ty + $h}]
        set lo [expr {$vx0 - [u 0.05]}]
        set hi [expr {$vx1 + [u 0.05]}]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            set lo [expr {min($a, $lo)}]
            set hi [expr {max($b, $hi)}]
        }
        dict set spans $net [list $lo $hi]
    }

    # tracks that share a height keep the m1 spacing (m1.2)
    set space [u 0.14]
    set nets [dict keys $spans]
    for {set i 0} {$i < [llength $nets]} {incr i} {
        set net [lindex $nets $i]
        lassign [dict get $spans $net] lo hi
        foreach other [lrange $nets [expr {$i + 1}] end] {
            if {[dict get $ys $net] != [dict get $ys $other]} continue
            lassign [dict get $spans $other] lo2 hi2
            if {$hi + $space > $lo2 && $hi2 + $space > $lo} {
                fail "the tracks of $net and $other share a height and meet near x [expr {max($lo, $lo2) * 0.005}] um"
            }
        }
    }

    dict for {net span} $spans {
        lassign $span lo hi
        set ty [dict get $ys $net]
        rect m1 $lo [expr {$ty - $t}] $hi [expr {$ty + $t}]
        # a rail's track takes no label, so that LVS sees it joined to the rail by metal alone
        if {$::clamp::dry || $net in {VDD VSS}} continue
        box values $lo [expr {$ty - $t}] $hi [expr {$ty + $t}]
        label $net c metal1
    }
    return $ys
}

# m2 or m3 shapes of each exit: its line and the via pad on its track
proc clamp::exit_shapes {exit ys} {
    lassign $exit net x0 x1 yfrom layer
    set ty [dict get $ys $net]
    if {$yfrom eq ""} { set yfrom $ty }
    set xc [expr {($x0 + $x1) / 2}]
    set h [expr {max([u 0.13], ($x1 - $x0) / 2)}]
    set shapes [list [list $x0 [expr {min($yfrom, $ty)}] $x1 [expr {max($yfrom, $ty)}]]]
    lappend shapes [list [expr {$xc - $h}] [expr {$ty - [u 0.18]}] [expr {$xc + $h}] [expr {$ty + [u 0.18]}]]
    return $shapes
}

# Exits closer than the metal spacing would short or fail DRC
proc clamp::check_exits {ys} {
    variable exits
    if {[info exists ::env(CLAMP_DEBUG)]} {
        foreach ex $exits {
            lassign $ex net x0 x1 y layer
            puts "exit $net [expr {$x0 * 0.005}] [expr {$x1 * 0.005}] from [expr {$y eq {} ? {-} : $y * 0.005}] to [expr {[dict get $ys $net] * 0.005}] $layer"
        }
    }
    set n [llength $exits]
    for {set i 0} {$i < $n} {incr i} {
        set clash [exits_clash [list [lindex $exits $i]] [lrange $exits [expr {$i + 1}] end] $ys]
        if {$clash ne ""} {
            fail "exits of [lindex $exits $i 0] and $clash meet near x [expr {[lindex $exits $i 1] * 0.005}] um"
        }
    }
}

# The net of the first old exit that comes too close to a new one, or ""
proc clamp::exits_clash {new old ys} {
    set space [u 0.15]
    foreach a $new {
        foreach b $old {
            # exits of one net are kept apart too, since a narrow notch between them fails DRC
            if {[lindex $a 4] ne [lindex $b 4]} continue
            foreach ra [exit_shapes $a $ys] {
                lassign $ra ax0 ay0 ax1 ay1
                foreach rb [exit_shapes $b $ys] {
                    lassign $rb bx0 by0 bx1 by1
                    if {$ax1 + $space > $bx0 && $bx1 + $space > $ax0 && $ay1 + $space > $by0 && $by1 + $space > $ay0} {
                        return [lindex $b 0]
                    }
                }
            }
        }
    }
    return ""
}


proc clamp::resistor_extent {key} {
    set w [size $key w]
    set total [size $key l]
    set segments 1
    if {[dict exists [dict get $::clamp::sizes $key] segments]} {
        set segments [expr {int([size $key segments])}]
    }
    set cell [make_cell [size $key model] w $w l [expr {double($total) / $segments}] nx $segments guard 0]
    lassign [cell_bbox $cell] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

proc clamp::area_text {} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    set w [expr {($x1 - $x0) * 0.005}]
    set h [expr {($y1 - $y0) * 0.005}]
    return [format "%.2f x %.2f um = %.0f um2" $w $h [expr {$w * $h}]]
}

# The odd row count whose whole block is smallest, found by dry runs; of
# equal areas the squarer block wins
proc clamp::choose_rows {} {
    variable dry
    set fingers [lindex [mos_cell discharge] 3]
    set best ""
    set reasons [dict create]
    set dry 1
    for {set rows 1} {$rows <= min($fingers, 21)} {incr rows 2} {
        if {[catch {main $rows} bbox]} {
            dict lappend reasons $bbox $rows
            continue
        }
        lassign $bbox x0 y0 x1 y1
        set area [expr {double($x1 - $x0) * ($y1 - $y0)}]
        set skew [expr {abs(log(double($x1 - $x0) / ($y1 - $y0)))}]
        if {$best eq "" || $area < [lindex $best 1] - 1 || (abs($area - [lindex $best 1]) <= 1 && $skew < [lindex $best 2])} {
            set best [list $rows $area $skew [expr {-min(0, $x0)}]]
        }
    }
    set dry 0
    if {$best eq ""} {
        set text {}
        dict for {reason counts} $reasons {
            lappend text "[regsub {^clamp.tcl: } $reason {}] (rows [join $counts {, }])"
        }
        fail "no row count of the discharge array fits: [join $text {; }]"
    }
    return [list [lindex $best 0] [lindex $best 3]]
}

# run
set clamp_status 0
if {[catch {
    set start_ms [tcl::clock::milliseconds]
    foreach name {SIZES OUT} {
        if {![info exists ::env($name)]} { clamp::fail "environment variable $name is not set" }
    }
    set sizes_file [file normalize $::env(SIZES)]
    set out_dir [file normalize $::env(OUT)]
    set lef_file [file normalize [expr {[info exists ::env(LEF)] ? $::env(LEF) : "lef/clamp_lv.lef"}]]
    if {![file readable $sizes_file]} { clamp::fail "cannot read $sizes_file" }
    namespace eval :: [list source $sizes_file]
    if {![info exists ::sizes]} { clamp::fail "$sizes_file sets no 'sizes' dict" }
    set clamp::sizes $::sizes
    file mkdir $out_dir
    file mkdir [file dirname $lef_file]
    cd $out_dir
    # generated device cells of an earlier run would linger under new names
    foreach old [glob -nocomplain sky130_fd_pr__*.mag clamp_lv.mag] {
        file delete $old
    }

    drc off
    snap internal
    units internal
    cellname create clamp_lv
    load clamp_lv
    lassign [clamp::choose_rows] rows shift
    clamp::main $rows $shift
    select top cell
    save clamp_lv
    writeall force
    gds write clamp_lv.gds
    lef write $lef_file
    # Magic writes no header of its own; name the generator on the first line
    set handle [open $lef_file r]
    set text [read $handle]
    close $handle
    set handle [open $lef_file w]
    puts -nonewline $handle "# Generated by layout/clamp.tcl (Magic lef write); rebuild, do not edit\n$text"
    close $handle
    puts "clamp.tcl: $rows rows of discharge fingers, block [clamp::area_text]"
    puts "clamp.tcl: wrote [file join $out_dir clamp_lv.mag], clamp_lv.gds and $lef_file in [expr {([tcl::clock::milliseconds] - $start_ms) / 1000.0}] s"
} message]} {
    puts stderr $message
    puts stderr $::errorInfo
    set clamp_status 1
}
if {$clamp_status} { exit 1 }
quit -noprompt
