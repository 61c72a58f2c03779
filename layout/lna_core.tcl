# ============================================================================
# lna_core.tcl    Magic layout of the LNA core, placed by stage
# ============================================================================

set netlist_file [lindex $argv end-1]
set gds_file     [lindex $argv end]

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

proc si_to_um {text} {
    set text [string tolower $text]
    set scale 1e6
    foreach {suffix factor} {u 1e-6 n 1e-9 p 1e-12 m 1e-3} {
        if {[string index $text end] eq $suffix} {
            set text [string range $text 0 end-1]
            set scale [expr {$factor * 1e6}]
            break
        }
    }
    return [expr {$text * $scale}]
}

proc read_netlist {path} {
    set devices [dict create]
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} continue
        set pins {}
        set params [dict create]
        set model ""
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {$model eq "" && [regexp {^(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim|cparasitic)$} $word]} {
                set model $word
            } else {
                lappend pins $word
            }
        }
        dict set devices [string toupper $name] [dict create model $model pins $pins params $params]
    }
    close $handle
    return $devices
}

set devices [read_netlist $netlist_file]
set drawn {}

proc device {name} {
    global devices drawn
    if {![dict exists $devices $name]} {error "lna_core: no device $name in the netlist"}
    if {[dict get $devices $name model] eq "cparasitic"} {
        error "lna_core: $name is an estimated wire load, which the drawn core replaces"
    }
    lappend drawn $name
    return [dict get $devices $name]
}

proc pin {name index} {return [lindex [dict get [device $name] pins] $index]}
proc size {name key} {return [si_to_um [dict get [device $name] params $key]]}
proc fingers {name} {return [dict get [device $name] params ng]}
proc model {name} {return [dict get [device $name] model]}

# Units of one MIM array, in bus order
proc array_units {base} {
    global devices
    set units {}
    foreach name [lsort -dictionary [dict keys $devices]] {
        if {[regexp "^${base}\\\[(\\d+)\\\]\$" $name]} {lappend units $name}
    }
    if {$units eq ""} {error "lna_core: no units of $base"}
    return $units
}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc snap {value} {return [format %.3f [expr {round($value * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# One via box, drawn by the kit's procedures with their metal enclosures
proc via {level x1 y1 x2 y2} {
    set least [expr {$level == 5 ? 0.62 : 0.2}]
    if {$x2 - $x1 < $least - 1e-6 || $y2 - $y1 < $least - 1e-6} {
        error "lna_core: Via$level at $x1 $y1 is smaller than $least um"
    }
    # Rounded outwards, so a via never falls below its minimum on the grid
    set x1 [format %.3f [expr {floor($x1 * 200.0 + 1e-6) / 200.0}]]
    set y1 [format %.3f [expr {floor($y1 * 200.0 + 1e-6) / 200.0}]]
    set x2 [format %.3f [expr {ceil($x2 * 200.0 - 1e-6) / 200.0}]]
    set y2 [format %.3f [expr {ceil($y2 * 200.0 - 1e-6) / 200.0}]]
    box values $x1 $y1 $x2 $y2
    # The kit's via procedures read the box in internal units
    units internal
    sg13g2::via${level}_draw
    units microns
}

# Via array over a box, drawn as columns one cut wide. Magic spaces the cuts
# of a wide via box 0.29 um apart both ways, while the kit asks that only in
# one direction, so columns hold more cuts. TopVia1 boxes stay 0.32 um inside
# the box, where the kit's procedure grows TopMetal1 around them.
proc vias {level x1 y1 x2 y2} {
    if {$level == 5} {
        lassign {0.62 1.06 0.32} width pitch inset
    } else {
        lassign {0.2 0.48 0.05} width pitch inset
    }
    set y1 [expr {$y1 + $inset}]
    set y2 [expr {$y2 - $inset}]
    if {$y2 - $y1 < $width - 1e-6} {error "lna_core: no room for Via$level at $x1 $y1"}
    set span [expr {$x2 - $x1 - 2 * $inset}]
    set count [expr {int(floor(($span - $width) / $pitch + 1e-6)) + 1}]
    if {$count < 1} {error "lna_core: no room for Via$level at $x1 $y1"}
    set x [expr {$x1 + $inset + ($span - $width - ($count - 1) * $pitch) / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        via $level $x $y1 [expr {$x + $width}] $y2
        set x [expr {$x + $pitch}]
    }
    return [expr {$count * max(1, int(floor(($y2 - $y1 - ($level == 5 ? 0.62 : 0.2)) / ($level == 5 ? 0.84 : 0.41))) + 1)}]
}

# Metals from one level to another over a box, with via arrays between them
# (level 6 is TopMetal1)
proc metals {from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
        if {$level < $to} {vias $level $x1 $y1 $x2 $y2}
    }
}

proc place {instance generator params x y} {
    set cell [magic::gencell_makecell $generator {*}$params]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell
    identify $instance
    return [extent $instance]
}

proc extent {instance} {
    select cell $instance
    set values [box values]
    select clear
    return $values
}

# Moves an instance so that its extent starts at x y
proc move_to {instance x y} {
    lassign [extent $instance] x1 y1
    select cell $instance
    move e [snap [expr {$x - $x1}]]um
    move n [snap [expr {$y - $y1}]]um
    select clear
    return [extent $instance]
}

# A MOSFET island with its diffusion from x y, and the centres of its
# source and drain strips. Gate straps on the sides asked for.
proc fet {instance name nf x y topc botc {generator_vias 0}} {
    set unit [expr {[size $name w] / [fingers $name]}]
    set pmos [expr {[model $name] eq "sg13_lv_pmos"}]
    set params [list w $unit l [size $name l] nf $nf m 1 guard 0 topc $topc botc $botc \
        conn_gates [expr {$nf > 1}] doports 0]
    if {!$generator_vias} {lappend params viasrc 0 viadrn 0}
    # The PMOS cell holds its own n-well around the diffusion
    set side [expr {$pmos ? 0.31 : 0.0}]
    set below [expr {$botc ? 0.37 : ($pmos ? 0.31 : 0.18)}]
    set extent [place $instance sg13g2::[model $name] $params [expr {$x - $side}] [expr {$y - $below}]]
    set x2 [expr {[lindex $extent 2] - $side}]
    set pitch [expr {($x2 - $x - 0.30) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {$x + 0.15 + $k * $pitch}]}
    return [dict create x1 $x x2 $x2 y1 $y y2 [expr {$y + $unit}] strips $strips extent $extent]
}

# Via1 and Via2 on one strip, only under the band that collects it. The
# generator's full-length Metal2 strips are left out because, side by side,
# they double the source to drain wiring capacitance of every finger.
proc strip_vias {strips parity y1 y2} {
    set k 0
    foreach x $strips {
        if {$k % 2 == $parity} {
            via 1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
            via 2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        }
        incr k
    }
}

# An rppd, upright with its first pin at the bottom head, or lying with its
# first pin at the west head. The kit allows one row of contacts in a head
# (Rppd.c), so each head gets Metal2 and Metal3 pads as wide as the resistor
# and as tall as its current needs (one height, or the first and second
# head's). Returns the centres of both heads and the extent.
proc res {name x y {lying 0} {pad 0.4} {most 1.1}} {
    device $name
    set params [list w [size $name w] l [size $name l] m 1 nx 1 guard 0 bar 0 doports 0]
    place $name sg13g2::rppd $params $x $y
    if {$lying} {
        select cell $name
        clockwise 90
        select clear
    }
    lassign [move_to $name $x $y] x1 y1 x2 y2
    if {$lying} {
        set mid [expr {($y1 + $y2) / 2.0}]
        set heads [list [expr {$x1 + 0.19}] $mid [expr {$x2 - 0.19}] $mid]
    } else {
        set mid [expr {($x1 + $x2) / 2.0}]
        set heads [list $mid [expr {$y1 + 0.19}] $mid [expr {$y2 - 0.19}]]
    }
    # Pads reach outwards from each head, away from the body
    set across [expr {max(0.25, [size $name w] / 2.0 - 0.07)}]
    if {[llength $pad] == 1} {lappend pad $pad}
    if {[llength $most] == 1} {lappend most $most}
    foreach {hx hy} $heads side {-1 1} head_pad $pad head_most $most {
        set outer [expr {($lying ? $hx : $hy) + $side * ($head_pad - 0.2)}]
        set inner [expr {($lying ? $hx : $hy) - $side * 0.2}]
        if {$lying} {
            set box [list $inner [expr {$hy - $across}] $outer [expr {$hy + $across}]]
        } else {
            set box [list [expr {$hx - $across}] $inner [expr {$hx + $across}] $outer]
        }
        rect m2 {*}$box
        rect m3 {*}$box
        lassign $box bx1 by1 bx2 by2
        vias 2 [expr {min($bx1, $bx2)}] [expr {min($by1, $by2)}] [expr {max($bx1, $bx2)}] [expr {max($by1, $by2)}]

        # More Via1 rows on Metal1 beyond the generator's one row, by default
        # at most 1.1 um out, which keeps clear of the tap strips beside the
        # driver
        set reach [expr {min($head_pad - 0.2, $head_most)}]
        if {$reach < 0.57} continue
        set head [expr {$lying ? $hx : $hy}]
        set m1_from [expr {$head - $side * 0.145}]
        set m1_to [expr {$head + $side * $reach}]
        set cut_from [expr {$head + $side * 0.27}]
        if {$lying} {
            rect m1 $m1_from [expr {$hy - $across}] $m1_to [expr {$hy + $across}]
            set cut_box [list $cut_from [expr {$hy - $across}] $m1_to [expr {$hy + $across}]]
        } else {
            rect m1 [expr {$hx - $across}] $m1_from [expr {$hx + $across}] $m1_to
            set cut_box [list [expr {$hx - $across}] $cut_from [expr {$hx + $across}] $m1_to]
        }
        lassign $cut_box cx1 cy1 cx2 cy2
        vias 1 [expr {min($cx1, $cx2)}] [expr {min($cy1, $cy2)}] [expr {max($cx1, $cx2)}] [expr {max($cy1, $cy2)}]
    }
    return [concat $heads [list $x1 $y1 $x2 $y2]]
}

# Taps are plain n+ or p+ diffusion. Magic's ntap type makes it write
# nBuLay under the well, and its extraction then gives the well's junctions
# an infinite capacitance.
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

proc ring {kind x1 y1 x2 y2 {width 1.0}} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $kind $x1 [expr {$y2 - $width}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $width}] $y2
    tap $kind [expr {$x2 - $width}] $y1 $x2 $y2
}

# p+ ring around a MIM array, 1.5 um off its bottom plate, so that the
# substrate under the plate is tied to VSS on every side
proc mim_ring {box {off 2.3}} {
    lassign $box x1 y1 x2 y2
    ring p [expr {$x1 - $off}] [expr {$y1 - $off}] [expr {$x2 + $off}] [expr {$y2 + $off}] 0.8
}

# Array of MIM units on one merged bottom plate, the top plates bridged on
# TopMetal1. Returns the extent of the bottom plate.
proc mim_array {base columns x y} {
    set units [array_units $base]
    set side [size [lindex $units 0] w]
    set plate [expr {$side + 1.2}]
    # Bottom plates 0.4 um apart leave the top plates 2 um apart
    set pitch [expr {$plate + 0.4}]
    set rows [expr {int(ceil([llength $units] / double($columns)))}]
    set index 0
    foreach unit $units {
        device $unit
        if {[size $unit w] != $side || [size $unit l] != $side} {error "lna_core: $unit differs from [lindex $units 0]"}
        regsub -all {[][]} $unit _ instance
        place $instance sg13g2::cap_cmim [list w $side l $side doports 0] \
            [expr {$x + ($index % $columns) * $pitch}] [expr {$y + ($index / $columns) * $pitch}]
        incr index
    }
    set x2 [expr {$x + ($columns - 1) * $pitch + $plate}]
    set y2 [expr {$y + ($rows - 1) * $pitch + $plate}]
    rect m5 $x $y $x2 $y2
    for {set index 0} {$index < [llength $units]} {incr index} {
        set cx [expr {$x + ($index % $columns) * $pitch + $plate / 2.0}]
        set cy [expr {$y + ($index / $columns) * $pitch + $plate / 2.0}]
        if {$index % $columns + 1 < $columns && $index + 1 < [llength $units]} {
            rect m6 $cx [expr {$cy - 2.0}] [expr {$cx + $pitch}] [expr {$cy + 2.0}]
        }
        if {$index + $columns < [llength $units]} {
            rect m6 [expr {$cx - 2.0}] $cy [expr {$cx + 2.0}] [expr {$cy + $pitch}]
        }
    }
    return [list $x $y $x2 $y2]
}

# Top-plate tab of a MIM: TopMetal1 from the plate past the bottom plate's
# edge (south or north) onto a Metal5 landing with TopVia1 cuts
proc mim_tab {edge direction x1 x2 {length 4.0}} {
    set inner [expr {$edge - $direction * 1.0}]
    set outer [expr {$edge + $direction * $length}]
    rect m6 $x1 $inner $x2 $outer
    set y1 [expr {min($edge + $direction * 0.6, $outer)}]
    set y2 [expr {max($edge + $direction * 0.6, $outer)}]
    rect m5 $x1 $y1 $x2 $y2
    vias 5 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# ============================================================================
# Floorplan
# ============================================================================

load lna_core -force
units microns
drc off

set unit    [expr {[size M2 w] / [fingers M2]}]  ;# array finger, shared by M2, M3 and M5
set row_gap 2.2                                   ;# between the two rows of the array and the follower
set d0      2.5                                   ;# diffusion bottom of the south row
set top     [expr {$d0 + 2 * $unit + $row_gap}]
set yc      [expr {($d0 + $top) / 2.0}]

# Band of a row, as offsets from the row's outer contact edge. The north row
# is the south row mirrored, so gates lie outside and RF_OUT in the middle.
proc band {row lo hi} {
    global d0 top
    if {$row == 0} {return [list [expr {$d0 + $lo}] [expr {$d0 + $hi}]]}
    return [list [expr {$top - $hi}] [expr {$top - $lo}]]
}

# Offsets of each band (um)
set vss_band  {0.18 2.45}
set vss_cut   {0.18 1.39}
set hf_band   {1.64 2.55}
set out_band  {2.80 3.82}
set m5_hf     {0.18 1.75}
set mhf_hf    {-0.82 1.75}
set inner     {2.0 3.82}

# ============================================================================
# Input stage: M1 with R_B and MFB beside it, in a p+ ring
# ============================================================================

set m1 [fet M1 M1 [fingers M1] 1.7 4.0 0 1]
set m1_strips [dict get $m1 strips]
set m1_y1 [dict get $m1 y1]
set m1_y2 [dict get $m1 y2]
set plate_x1 [expr {[lindex $m1_strips 0] - 0.145}]
set plate_x2 [expr {[lindex $m1_strips end] + 0.145}]
# The plate's bottom edge stays 0.24 um above VB1's Metal2, which covers M1's
# gate strap up to 0.075 um below the diffusion: both are wider than 0.39 um
# along the whole island (M2.e)
set plate_y1 [expr {$m1_y1 - 0.075 + 0.24}]
set plate_y2 [expr {$m1_y2 + 0.07}]
set west_edge -4.0

# Sources on a plate of Metal2 to Metal5 with Via1 along each whole strip,
# which also leads RF_IN to the west edge
set k 0
foreach x $m1_strips {
    if {$k % 2 == 0} {via 1 [expr {$x - 0.1}] [expr {$m1_y1 + 0.2}] [expr {$x + 0.1}] [expr {$m1_y2 - 0.15}]}
    incr k
}
metals 2 5 $west_edge $plate_y1 $plate_x2 $plate_y2

# Drains on a Metal1 bar above the diffusion, lifted to X at its west end
set bar_y1 [expr {$m1_y2 + 0.4}]
set bar_y2 [expr {$bar_y1 + 2.4}]
rect m1 [expr {[lindex $m1_strips 0] - 0.13}] $bar_y1 [expr {[lindex $m1_strips end] + 0.13}] $bar_y2
set k 0
foreach x $m1_strips {
    if {$k % 2 == 1} {rect m1 [expr {$x - 0.13}] [expr {$m1_y2 - 0.1}] [expr {$x + 0.13}] $bar_y2}
    incr k
}
set x_lane [list $plate_x1 [expr {$plate_x1 + 1.5}]]
# X collected on Metal2 to Metal4 over the upper part of the bar, clear of RF_IN
metals 1 4 [lindex $x_lane 0] [expr {$bar_y1 + 0.9}] [expr {[lindex $m1_strips end] + 0.13}] $bar_y2

set input_ring_x2 [expr {$plate_x2 + 1.5}]
ring p 0.0 [expr {$m1_y1 - 2.0}] $input_ring_x2 [expr {$bar_y2 + 1.4}]

# R_B beside M1, its RF_IN head on the plate's Metal3
lassign [res RB [expr {$input_ring_x2 + 1.0}] [expr {$m1_y1 + 0.3}] 0 1.4 {0 1.1}] rb_x rb_low - rb_high rb_x1 - rb_x2
rect m2 [expr {$plate_x2 - 0.5}] $plate_y1 $rb_x 5.8
rect m2 [expr {$plate_x2 + 0.25}] [expr {$rb_low - 1.2}] $rb_x 5.8
rect m3 [expr {$plate_x2 - 0.5}] [expr {$rb_low - 1.2}] $rb_x 5.8

# MFB beside R_B: FB on its north band, VSS on its south band up to TopMetal1
set mfb [fet MFB MFB [fingers MFB] [expr {$rb_x2 + 1.0}] $m1_y1 1 0]
set mfb_strips [dict get $mfb strips]
set mfb_x1 [expr {[dict get $mfb x1] - 0.145}]
set mfb_x2 [expr {[dict get $mfb x2] + 0.145}]
set mfb_mid [expr {$m1_y1 + $unit / 2.0}]
strip_vias $mfb_strips 0 [expr {$m1_y1 + 0.18}] [expr {$mfb_mid - 0.125}]
strip_vias $mfb_strips 1 [expr {$mfb_mid + 0.125}] [expr {$m1_y1 + $unit - 0.18}]
rect m2 $rb_x [expr {$mfb_mid + 0.125}] $mfb_x1 [expr {$rb_high + 1.2}]
rect m3 $rb_x [expr {$mfb_mid + 0.125}] $mfb_x2 [expr {$rb_high + 1.2}]
rect m3 $mfb_x1 [expr {$mfb_mid + 0.125}] $mfb_x2 [expr {$m1_y1 + $unit - 0.18}]
metals 3 6 $mfb_x1 [expr {$m1_y1 - 1.6}] $mfb_x2 [expr {$mfb_mid - 0.125}]
tap p [expr {$mfb_x2 + 0.4}] [expr {$m1_y1 - 1.6}] [expr {$mfb_x2 + 1.2}] [expr {$m1_y1 + $unit}]
metals 1 3 [expr {$mfb_x2 - 0.6}] [expr {$m1_y1 - 1.6}] [expr {$mfb_x2 + 1.2}] [expr {$m1_y1 - 0.4}]

# ============================================================================
# Auxiliary and combiner: M2/M3 array in two mirrored rows
# ============================================================================

# Island sequence of one row, symmetric about its centre: dummy, M2, M3,
# M2, M3 mirrored, M2, dummy. Each M2 island has an even number of fingers
# so that VSS ends it on both sides.
proc array_pattern {} {
    set m2 [fingers M2]
    set m3 [fingers M3]
    if {$m2 % 4 != 0 || $m3 % 4 != 0} {
        error "lna_core: M2 ($m2) and M3 ($m3) need a multiple of 4 fingers for two symmetric rows"
    }
    set m2_row [expr {$m2 / 2}]
    set outer [expr {2 * int(round($m2_row / 8.0))}]
    set inner [expr {$m2_row - 2 * $outer}]
    if {$outer < 2 || $inner < 2 || $inner % 2 != 0} {error "lna_core: no even split of $m2_row M2 fingers per row"}
    set m3_island [expr {$m3 / 4}]
    return [list DUMMY 1 M2 $outer M3 $m3_island M2 $inner M3m $m3_island M2 $outer DUMMY 1]
}

if {abs($unit - [size M3 w] / [fingers M3]) > 1e-6 || [size M2 l] != [size M3 l]} {
    error "lna_core: M2 and M3 fingers differ"
}
if {[pin M2 0] ne [pin M3 2] || [pin M5 0] ne [pin M2 0] || [pin M5 2] ne [pin M3 0]} {
    error "lna_core: the array's nets no longer match M2, M3 and M5"
}

set array_ring_x1 [expr {$input_ring_x2 + 12.0}]
set g2_west [expr {$array_ring_x1 + 1.7}]
set first_island [expr {$g2_west + 2.2}]
set islands {}
foreach row {0 1} {
    set cursor $first_island
    set bottom [expr {$row == 0 ? $d0 : $top - $unit}]
    set count 0
    foreach {kind nf} [array_pattern] {
        set name [expr {$kind eq "DUMMY" ? "M2" : [string range $kind 0 1]}]
        set outer_gate [expr {$name eq "M2"}]
        set topc [expr {$row == 1 ? $outer_gate : !$outer_gate}]
        set island [fet "A${row}_$count" $name $nf $cursor $bottom $topc [expr {!$topc}] [expr {$kind eq "DUMMY"}]]
        dict set island kind $kind
        dict set island row $row
        lappend islands $island
        set cursor [expr {[dict get $island x2] + 0.49}]
        incr count
    }
}
set array_x2 [expr {$cursor - 0.49}]
set g2_east [expr {$array_x2 + 0.6}]
set array_ring_x2 [expr {$g2_east + 3.0}]

foreach island $islands {
    lassign [list [dict get $island x1] [dict get $island x2] [dict get $island row] [dict get $island strips]] x1 x2 row strips
    switch [dict get $island kind] {
        DUMMY - M2 {
            # Sources on VSS bands of Metal3 to Metal5, lifted to TopMetal1
            lassign [band $row {*}$vss_band] y1 y2
            lassign [band $row {*}$vss_cut] c1 c2
            rect m3 $x1 $y1 $x2 $y2
            rect m5 $x1 $y1 $x2 $y2
            metals 3 5 $x1 $c1 $x2 $c2
            vias 5 [expr {$x1 - 0.32}] $y1 [expr {$x2 + 0.32}] $y2
            if {[dict get $island kind] eq "DUMMY"} {
                # Gate, source and drain all on VSS, so LVS drops the dummy
                foreach x $strips {via 2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]}
                set gy [expr {$row == 0 ? $d0 : $top}]
                rect m2 [expr {[lindex $strips 0] - 0.1}] [expr {$gy - 0.365}] [expr {[lindex $strips end] + 0.1}] [expr {$gy + 0.365}]
                continue
            }
            strip_vias $strips 0 $y1 $y2
            lassign [band $row {*}$out_band] o1 o2
            strip_vias $strips 1 $o1 $o2
            # G2 gate line over the island's outer gate strap
            # G2 line over the island's outer gate strap, held 0.7 um off the VSS band
            lassign [expr {$row == 0 ? [list [expr {$d0 - 1.2}] [expr {$d0 - 0.075}]] : [list [expr {$top + 0.075}] [expr {$top + 1.2}]]}] gy1 gy2
            rect m2 [expr {$x1 + 0.15}] $gy1 [expr {$x2 - 0.15}] $gy2
            lassign [band $row -1.2 -0.5] v1 v2
            vias 2 [expr {$x1 + 0.15}] $v1 [expr {$x2 - 0.15}] $v2
        }
        M3 - M3m {
            set out_parity [expr {[dict get $island kind] eq "M3" ? 0 : 1}]
            lassign [band $row {*}$out_band] o1 o2
            lassign [band $row {*}$hf_band] h1 h2
            strip_vias $strips $out_parity $o1 $o2
            strip_vias $strips [expr {1 - $out_parity}] $h1 $h2
            metals 3 4 $x1 $h1 $x2 $h2
            # Inner gate strap down to the G3 line in the middle
            set gy [expr {$row == 0 ? $d0 + $unit + 0.075 : $top - $unit - 0.075}]
            rect m2 [expr {$x1 + 0.15}] $gy [expr {$x2 - 0.15}] $yc
            # A second Via1 row on Metal1 beside the strap
            set side [expr {$row == 0 ? 1 : -1}]
            rect m1 [expr {$x1 + 0.15}] [expr {$gy + $side * 0.04}] [expr {$x2 - 0.15}] [expr {$gy + $side * 0.725}]
            vias 1 [expr {$x1 + 0.15}] [expr {min($gy + $side * 0.415, $gy + $side * 0.725)}] \
                [expr {$x2 - 0.15}] [expr {max($gy + $side * 0.415, $gy + $side * 0.725)}]
        }
    }
}

# Collectors: RF_OUT in the middle on Metal3 and Metal4, HF lanes on Metal4,
# G2 lines on the outer edges fed from both ends
set out_y1 [lindex [band 0 {*}$out_band] 0]
set out_y2 [lindex [band 1 {*}$out_band] 1]
metals 3 4 $first_island $out_y1 $array_x2 $out_y2
foreach row {0 1} {
    lassign [band $row {*}$hf_band] h1 h2
    set hf_lanes($row) [list $h1 $h2]
    set g2_line($row) [band $row -1.2 -0.5]
    rect m3 $g2_west [lindex $g2_line($row) 0] [expr {$g2_east + 1.5}] [lindex $g2_line($row) 1]
    metals 2 3 $g2_east [lindex $g2_line($row) 0] [expr {$g2_east + 1.5}] [lindex $g2_line($row) 1]
}
metals 3 4 $g2_west [expr {$d0 - 1.2}] [expr {$g2_west + 1.5}] [expr {$top + 1.2}]
# The east feed stays on Metal2, where RF_OUT and HF cross it on Metal4
rect m2 $g2_east [expr {$d0 - 1.2}] [expr {$g2_east + 1.5}] [expr {$top + 1.2}]
ring p $array_ring_x1 [expr {$d0 - 2.6}] $array_ring_x2 [expr {$top + 2.6}]

# G3 line in the middle of the array, out past the west end
set last_m3 0
foreach island $islands {if {[string match M3* [dict get $island kind]]} {set last_m3 [expr {max($last_m3, [dict get $island x2])}]}}
set g3_x [list [expr {$input_ring_x2 + 9.15}] [expr {$input_ring_x2 + 10.95}]]
rect m2 [lindex $g3_x 0] [expr {$yc - 0.75}] [expr {$last_m3 - 0.15}] [expr {$yc + 0.75}]
metals 2 5 [lindex $g3_x 0] [expr {$yc - 2.0}] [lindex $g3_x 1] [expr {$yc + 3.8}]

# ============================================================================
# Follower supply: M5 and MHF in their own n-well, against the array's HF side
# ============================================================================

set well_x1 [expr {$array_ring_x2 + 1.5}]
set m5_x [expr {$well_x1 + 2.0}]
set mhf_unit [expr {[size MHF w] / [fingers MHF]}]
set m5_half [expr {[fingers M5] / 2}]
set mhf_half [expr {[fingers MHF] / 2}]
foreach row {0 1} {
    set m5($row) [fet M5_$row M5 $m5_half $m5_x [expr {$row == 0 ? $d0 : $top - $unit}] $row [expr {1 - $row}]]
}
set m5_x2 [dict get $m5(0) x2]
set mhf_x [expr {$m5_x2 + 0.8}]
foreach row {0 1} {
    set mhf($row) [fet MHF_$row MHF $mhf_half $mhf_x [expr {$row == 0 ? $d0 + $unit - $mhf_unit : $top - $unit}] $row [expr {1 - $row}]]
}
set mhf_x2 [dict get $mhf(0) x2]
set well_x2 [expr {$mhf_x2 + 2.0}]
set f_y1 [expr {$d0 + $unit - $mhf_unit - 2.2}]
set f_y2 [expr {$top - $unit + $mhf_unit + 2.3}]
rect nwell $well_x1 [expr {$f_y1 - 0.3}] $well_x2 [expr {$f_y2 + 0.3}]
ring n [expr {$well_x1 + 0.3}] $f_y1 [expr {$well_x2 - 0.3}] $f_y2 1.0
tap n [expr {$mhf_x + 4.0}] [expr {$f_y2 - 1.4}] [expr {$mhf_x + 12.0}] $f_y2
metals 1 6 [expr {$mhf_x + 4.0}] [expr {$f_y2 - 1.4}] [expr {$mhf_x + 12.0}] $f_y2

lassign [band 0 {*}$inner] in_y1
lassign [band 1 {*}$inner] - in_y2
foreach row {0 1} {
    strip_vias [dict get $m5($row) strips] 0 {*}[band $row {*}$m5_hf]
    strip_vias [dict get $m5($row) strips] 1 {*}[band $row {*}$inner]
    strip_vias [dict get $mhf($row) strips] 1 {*}[band $row {*}$mhf_hf]
    strip_vias [dict get $mhf($row) strips] 0 {*}[band $row {*}$inner]
    # HF from MHF to M5 and on to the array's lane, three metals wide
    lassign [band $row {*}$mhf_hf] f1 f2
    metals 3 5 [expr {$m5_x - 0.6}] $f1 $mhf_x2 $f2
    lassign $hf_lanes($row) h1 h2
    rect m4 $first_island $h1 [expr {$m5_x - 0.4}] $h2
}
# The rows' HF plates joined on both sides of the follower
rect m5 [expr {$m5_x - 0.6}] [expr {$d0 - 0.82}] [expr {$m5_x - 0.1}] [expr {$top + 0.82}]
rect m5 [expr {$mhf_x2 + 0.3}] [expr {$d0 - 0.82}] [expr {$mhf_x2 + 0.9}] [expr {$top + 0.82}]
rect m5 $mhf_x2 [expr {$d0 - 0.82}] [expr {$mhf_x2 + 0.9}] [expr {$d0 + 1.75}]
rect m5 $mhf_x2 [expr {$top - 1.75}] [expr {$mhf_x2 + 0.9}] [expr {$top + 0.82}]

# RF_OUT over M5 up to its TopMetal1 port, VDD over MHF up to the strap
metals 3 4 $m5_x $in_y1 $m5_x2 $in_y2
rect m4 $array_x2 $out_y1 $m5_x2 $out_y2
metals 4 6 [expr {$m5_x + 0.3}] [expr {$in_y1 + 0.3}] [expr {$m5_x2 - 0.3}] [expr {$in_y2 - 0.3}]
set rf_out_pad [list [expr {$m5_x + 0.3}] [expr {$in_y1 + 0.3}] [expr {$m5_x2 - 0.3}] [expr {$in_y2 - 0.3}]]
metals 3 5 $mhf_x $in_y1 $mhf_x2 $in_y2
metals 5 6 [expr {$mhf_x + 1.0}] $in_y1 $mhf_x2 $in_y2

# P5 on the west side of M5 and ENB on the east side of MHF, both leaving north
set p5_x [list [expr {$well_x1 + 0.45}] [expr {$well_x1 + 1.15}]]
set enb_x [list [expr {$mhf_x2 + 1.0}] [expr {$mhf_x2 + 1.6}]]
foreach row {0 1} {
    set gy [expr {$row == 0 ? $d0 - 0.365 : $top + 0.075}]
    rect m2 [lindex $p5_x 0] $gy [expr {$m5_x + 0.5}] [expr {$gy + 0.29}]
    set gy [expr {$row == 0 ? $d0 + $unit - $mhf_unit - 0.365 : $top - $unit + $mhf_unit + 0.075}]
    rect m2 [expr {$mhf_x2 - 0.5}] $gy [lindex $enb_x 1] [expr {$gy + 0.29}]
}
set north_top 16.6
rect m2 [lindex $p5_x 0] [expr {$d0 - 0.365}] [lindex $p5_x 1] $north_top
rect m2 [lindex $enb_x 0] [expr {$d0 + $unit - $mhf_unit - 0.365}] [lindex $enb_x 1] $north_top

# ============================================================================
# Coupling and decoupling: C_A under M1 and the array, C_B1 beside it
# ============================================================================

set cap_top -5.0
set ca [mim_array CA 2 0.0 [expr {$cap_top - 59.8}]]
set ca_x2 [lindex $ca 2]

# C_A's top plate reaches M1's source plate on TopMetal1, and its bottom
# plate rises under the array's G2 line on Metal5
mim_tab $cap_top 1 $plate_x1 $plate_x2 4.3
rect m5 $plate_x1 [expr {$cap_top + 0.6}] $plate_x2 $plate_y1
rect m5 $g2_west $cap_top [expr {$g2_east + 1.5}] [expr {$d0 - 0.5}]
metals 3 5 $g2_west [expr {$d0 - 1.2}] [expr {$g2_east + 1.5}] [expr {$d0 - 0.5}]

set cb1 [mim_array CB1 4 [expr {$ca_x2 + 4.2}] [expr {$cap_top - 58.8}]]
lassign $cb1 cb1_x1 - cb1_x2
rect m5 [expr {$cb1_x1 + 2.0}] $cap_top $cb1_x2 -0.6
vias 5 [expr {$cb1_x1 + 2.0}] -3.6 $cb1_x2 -0.6
mim_ring $ca 3.5
mim_ring $cb1
tap p [expr {$cb1_x1 + 6.0}] -4.6 [expr {$cb1_x1 + 16.0}] -2.8
metals 1 5 [expr {$cb1_x1 + 6.0}] -4.6 [expr {$cb1_x1 + 16.0}] -2.8

# VB1 from M1's gate strap down to a channel along the south edge, which
# runs on Metal2 alone under C_A's rising bottom plate to hold G2's load,
# and on a lane of three metals to C_B1's top plate near its north corner
set vb1_x [expr {$ca_x2 + 1.2}]
set vb1_y {-1.8 -0.3}
rect m2 $plate_x1 [lindex $vb1_y 0] [expr {$plate_x2 - 0.75}] [expr {$m1_y1 - 0.075}]
lassign $vb1_y vb1_y1 vb1_y2
rect m2 [expr {$g2_west - 2.5}] -2.3 [expr {$g2_east + 4.0}] -0.3
metals 2 3 $west_edge $vb1_y1 [expr {$g2_west - 2.0}] $vb1_y2
metals 2 3 [expr {$g2_east + 3.5}] $vb1_y1 [expr {$vb1_x + 1.6}] $vb1_y2
set vb1_tab {-10.5 -6.5}
lassign $vb1_tab tab1 tab2
foreach layer {m2 m3 m4} {rect $layer [expr {$vb1_x + 0.6}] $tab1 [expr {$vb1_x + 1.6}] $vb1_y1}
vias 2 [expr {$vb1_x + 0.6}] [expr {$tab2 + 0.3}] [expr {$vb1_x + 1.6}] $vb1_y1
vias 3 [expr {$vb1_x + 0.6}] [expr {$tab2 + 0.3}] [expr {$vb1_x + 1.6}] $vb1_y1
metals 2 6 $vb1_x $tab1 [expr {$cb1_x1 - 0.6}] $tab2
rect m6 $vb1_x $tab1 [expr {$cb1_x1 + 1.8}] $tab2

# ============================================================================
# Driver: C_X, M4, R_S4, C_S4, R_D, MHD and C_Y, with R_L beside X
# ============================================================================

set n_y 25.0
set tab_y 31.5
set caps_y 35.5
lassign $x_lane lane_x1 lane_x2

# R_L between the X lane and VDD
lassign [res RL 4.0 [expr {$n_y - 0.7}] 0 {1.6 2.4} {0 2.2}] rl_x rl_low - rl_high rl_x1 - rl_x2
rect m4 $lane_x1 $bar_y1 $lane_x2 [expr {$tab_y + 3.4}]
rect m4 0.0 $bar_y2 $lane_x2 [expr {$rl_high - 0.2}]
# Via3 kept off the head itself, where the check would read the head's
# contacts as cuts
rect m3 $lane_x1 [expr {$rl_high - 0.2}] [expr {$rl_x2 - 0.07}] [expr {$rl_high + 2.2}]
rect m4 $lane_x1 [expr {$rl_high - 0.2}] [expr {$rl_x2 - 0.07}] [expr {$rl_high + 2.2}]
vias 3 $lane_x1 [expr {$rl_high + 0.4}] [expr {$rl_x2 - 0.07}] [expr {$rl_high + 2.2}]
metals 3 6 [expr {$lane_x2 + 0.6}] [expr {$n_y - 2.2}] [expr {$rl_x2 + 1.6}] [expr {$rl_low + 0.6}]

# C_X over the input, its top plate on the X lane
device CX
place CX sg13g2::cap_cmim [list w [size CX w] l [size CX l] doports 0] 0.0 $caps_y
mim_tab $caps_y -1 $lane_x1 [expr {$lane_x1 + 4.0}]
vias 4 $lane_x1 $tab_y $lane_x2 [expr {$tab_y + 3.4}]

# M4: S4 on its north band, Y on its south band, G4 from C_X's plate. Its
# fingers are shorter than the array's, with the top edge at the array
# finger's, so that eight strips share its current. The bands split 1.55 um
# above its bottom, where Y's band keeps the via row that its budget needs.
set m4_unit [expr {[size M4 w] / [fingers M4]}]
set m4_y0   [expr {$n_y + $unit - $m4_unit}]
set s4_y1   [expr {$m4_y0 + 1.55}]
set m4 [fet M4 M4 [fingers M4] 15.8 $m4_y0 1 0]
set m4_x1 [expr {[dict get $m4 x1] - 0.145}]
set m4_x2 [expr {[dict get $m4 x2] + 0.145}]
strip_vias [dict get $m4 strips] 0 $s4_y1 [expr {$n_y + $unit - 0.18}]
strip_vias [dict get $m4 strips] 1 [expr {$m4_y0 + 0.18}] [expr {$s4_y1 - 0.25}]
metals 3 4 $m4_x1 $s4_y1 $m4_x2 [expr {$n_y + $unit - 0.18}]
metals 3 4 $m4_x1 [expr {$m4_y0 + 0.18}] $m4_x2 [expr {$s4_y1 - 0.25}]
set gate_y [expr {$n_y + $unit + 0.075}]
rect m1 [expr {$m4_x1 + 0.3}] [expr {$gate_y + 0.04}] [expr {$m4_x2 - 0.3}] [expr {$gate_y + 0.825}]
vias 1 [expr {$m4_x1 + 0.3}] [expr {$gate_y + 0.505}] [expr {$m4_x2 - 0.3}] [expr {$gate_y + 0.825}]
metals 2 5 [expr {$m4_x1 + 0.3}] $gate_y [expr {$m4_x2 - 0.3}] [expr {$gate_y + 2.1}]
rect m5 [expr {$m4_x1 + 0.3}] $gate_y [lindex [extent CX] 2] $caps_y

# R_S4 east of M4, its S4 head on M4's north band, its VSS head on C_S4's
# bottom plate and down to the VSS strap
lassign [res RS4 21.5 [expr {$n_y + 1.8}] 0 1.0] rs4_x rs4_low - rs4_high rs4_x1 - rs4_x2
rect m4 $m4_x1 $s4_y1 26.0 [expr {$n_y + $unit - 0.18}]
# The S4 link's Metal3 ends 0.24 um short of the VSS head's pad, both wider
# than 0.39 um along 4.4 um (M3.e)
set s4_link_y2 [expr {$rs4_high - 0.2 - 0.24}]
rect m3 [expr {$rs4_x1 + 0.1}] [expr {$rs4_low - 0.8}] 26.0 $s4_link_y2
metals 3 4 [expr {$rs4_x1 + 0.1}] [expr {$n_y + 2.1}] 26.0 $s4_link_y2
metals 3 5 26.4 [expr {$rs4_high - 0.2}] [expr {$rs4_x2 - 0.1}] [expr {$rs4_high + 1.8}]
rect m5 26.4 17.7 29.9 $caps_y
metals 5 6 26.4 17.7 33.0 21.0

device CS4
place CS4 sg13g2::cap_cmim [list w [size CS4 w] l [size CS4 l] doports 0] 21.2 $caps_y
mim_tab $caps_y -1 21.5 25.5
rect m5 21.5 [expr {$n_y + 2.1}] 25.5 [expr {$tab_y + 3.4}]
vias 4 21.5 [expr {$n_y + 2.1}] 25.5 [expr {$n_y + $unit - 0.18}]

# Substrate ties of the driver, on the VSS link
tap p 7.0 [expr {$n_y - 2.4}] 41.0 [expr {$n_y - 1.6}]
tap p 0.0 [expr {$caps_y - 2.5}] 134.4 [expr {$caps_y - 1.7}]
metals 1 5 26.4 [expr {$caps_y - 2.5}] 29.9 [expr {$caps_y - 1.7}]
metals 1 5 27.0 [expr {$n_y - 2.4}] 29.0 [expr {$n_y - 1.6}]

# Y from M4's south band to R_D's north head and on to C_Y
lassign [res RD 32.0 [expr {$n_y - 0.4}] 0 2.0] rd_x rd_low - rd_high rd_x1 - rd_x2
rect m4 $m4_x1 [expr {$n_y + 0.18}] 31.9 [expr {$n_y + 1.85}]
rect m4 30.0 [expr {$n_y + 0.18}] 31.9 [expr {$tab_y - 0.3}]
metals 3 4 30.0 [expr {$rd_high - 0.2}] [expr {$rd_x2 - 0.1}] [expr {$rd_high + 1.8}]
rect m4 30.5 [expr {$tab_y - 1.3}] 59.0 [expr {$tab_y + 0.7}]

# MHD in its own n-well: HD on its south band from R_D, VDD on its north band
set mhd [fet MHD MHD [fingers MHD] 42.5 [expr {$n_y - 0.5}] 1 0]
set mhd_unit [expr {[size MHD w] / [fingers MHD]}]
set mhd_x1 [expr {[dict get $mhd x1] - 0.145}]
set mhd_x2 [expr {[dict get $mhd x2] + 0.145}]
set mhd_y [expr {$n_y - 0.5}]
strip_vias [dict get $mhd strips] 1 [expr {$mhd_y + 0.18}] [expr {$mhd_y + 2.3}]
strip_vias [dict get $mhd strips] 0 [expr {$mhd_y + 2.6}] [expr {$mhd_y + $mhd_unit - 0.18}]
metals 3 4 [expr {$rd_x2 - 1.0}] [expr {$mhd_y + 0.18}] [expr {$mhd_x1 + 1.0}] [expr {$mhd_y + 2.1}]
metals 3 4 $mhd_x1 [expr {$mhd_y + 0.18}] $mhd_x2 [expr {$mhd_y + 2.3}]
metals 3 6 $mhd_x1 [expr {$mhd_y + 2.6}] $mhd_x2 [expr {$mhd_y + $mhd_unit - 0.18}]
rect nwell [expr {$mhd_x1 - 0.5}] [expr {$mhd_y - 2.1}] [expr {$mhd_x2 + 0.5}] [expr {$mhd_y + $mhd_unit + 0.8}]
tap n [expr {$mhd_x1 + 0.5}] [expr {$mhd_y - 1.8}] [expr {$mhd_x2 - 0.5}] [expr {$mhd_y - 0.4}]
metals 1 6 [expr {$mhd_x1 + 1.5}] [expr {$mhd_y - 1.8}] [expr {$mhd_x2 - 1.5}] [expr {$mhd_y - 0.4}]

# CLD east of MHD in the same well: HD on the west strip from the band,
# VDD on the east strip down to the well tie, EN from its gate to the east
set cld_x [expr {$mhd_x2 + 1.3}]
set cld_y [expr {$mhd_y + 0.7}]
set cld [fet CLD CLD 1 $cld_x $cld_y 1 0]
lassign [dict get $cld strips] cld_hd cld_vdd
set cld_top [dict get $cld y2]
via 1 [expr {$cld_hd - 0.1}] [expr {$cld_y + 0.1}] [expr {$cld_hd + 0.1}] [expr {$cld_top - 0.3}]
via 2 [expr {$cld_hd - 0.1}] [expr {$cld_y + 0.1}] [expr {$cld_hd + 0.1}] [expr {$cld_top - 0.3}]
rect m3 $mhd_x2 [expr {$mhd_y + 0.18}] [expr {$cld_hd + 0.2}] [expr {$cld_top - 0.25}]
rect m1 [expr {$cld_vdd - 0.13}] [expr {$mhd_y - 0.6}] [expr {$cld_vdd + 0.13}] [expr {$cld_y + 0.3}]
tap n [expr {$mhd_x2 - 0.6}] [expr {$mhd_y - 1.8}] [expr {$cld_vdd + 0.6}] [expr {$mhd_y - 0.4}]
rect nwell [expr {$mhd_x2 + 0.4}] [expr {$mhd_y - 2.1}] [expr {$cld_vdd + 1.1}] [expr {$mhd_y + $mhd_unit + 0.8}]
set cld_gate [expr {($cld_hd + $cld_vdd) / 2.0}]
set en_x 74.6
via 1 [expr {$cld_gate - 0.1}] [expr {$cld_top + 0.12}] [expr {$cld_gate + 0.1}] [expr {$cld_top + 0.32}]
rect m2 [expr {$cld_gate - 0.15}] [expr {$cld_top + 0.075}] [expr {$cld_vdd + 1.5}] [expr {$cld_top + 0.365}]
via 2 [expr {$cld_vdd + 1.05}] [expr {$cld_top + 0.075}] [expr {$cld_vdd + 1.45}] [expr {$cld_top + 0.365}]
rect m3 [expr {$cld_vdd + 1.0}] [expr {$cld_top + 0.02}] [expr {$en_x + 0.2}] [expr {$cld_top + 0.42}]
via 2 [expr {$en_x - 0.15}] [expr {$cld_top + 0.02}] [expr {$en_x + 0.15}] [expr {$cld_top + 0.42}]

# C_Y east of C_S4, its bottom plate down to the array's G3 line
device CY
place CY sg13g2::cap_cmim [list w [size CY w] l [size CY l] doports 0] 54.4 $caps_y
mim_tab $caps_y -1 55.0 59.0
rect m5 55.0 [expr {$tab_y - 1.3}] 59.0 [expr {$tab_y + 3.4}]
vias 4 55.0 [expr {$tab_y - 1.3}] 59.0 [expr {$tab_y + 0.7}]
rect m5 60.5 15.6 62.5 $caps_y
rect m5 [lindex $g3_x 0] 15.6 62.5 17.2
rect m5 [lindex $g3_x 0] 14.1 52.5 17.2
rect m5 55.0 15.6 62.5 21.0
rect m5 [lindex $g3_x 0] [expr {$yc - 0.5}] [lindex $g3_x 1] 17.2

# C_BP over the follower: bottom plate on the VDD strap, top plate to M5's gates
set cbp [mim_array CBP 2 75.6 $caps_y]
rect m5 76.0 [expr {$n_y + 1.0}] 80.0 $caps_y
vias 5 76.0 [expr {$n_y + 1.0}] 80.0 29.86
mim_tab $caps_y -1 82.0 86.0
metals 4 5 82.0 $tab_y 86.0 [expr {$tab_y + 3.4}]
rect m4 63.0 31.6 86.0 33.6
rect m4 63.0 15.0 65.0 33.6
rect m4 53.0 14.6 65.0 $north_top
metals 2 4 53.0 14.6 [lindex $p5_x 1] $north_top
metals 2 3 [lindex $p5_x 0] [expr {$d0 - 0.365}] [lindex $p5_x 1] $north_top

# ENB from MHF and MHD up to the inverter
set enb_lane {68.5 69.1}
rect m2 [lindex $enb_lane 0] 16.4 [lindex $enb_x 1] 16.9
rect m2 [lindex $enb_x 0] $north_top [lindex $enb_x 1] 16.9
rect m2 [expr {[dict get $mhd x1] + 0.15}] [expr {$mhd_y + $mhd_unit + 0.075}] [lindex $enb_lane 1] [expr {$mhd_y + $mhd_unit + 0.365}]

# ============================================================================
# Bias and switch strip along the north edge
# ============================================================================

# Each terminal rises on its own Metal4 lane to the strip's Metal3 line of
# its net. The control and bias lines end on the west edge with their ports.
set strip_y 68.4
set line_order {G4 G3 P5 VSS VDD ENB EN SETTLE SETTLEB VBD VBF VBP VBA}
set line_y 74.0
foreach net $line_order {
    dict set lines $net $line_y
    set line_y [expr {$line_y + 0.8}]
}
set north_edge [expr {$line_y + 0.5}]
set lanes {}

proc lane {net x y} {
    global lanes lines
    foreach other $lanes {
        lassign $other other_net other_x
        if {abs($other_x - $x) < 0.5 && $other_net ne $net} {
            error "lna_core: lane of $net at $x meets the lane of $other_net at $other_x"
        }
    }
    lappend lanes [list $net $x]
    set line [dict get $lines $net]
    rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$line + 0.4}]
    via 3 [expr {$x - 0.15}] $line [expr {$x + 0.15}] [expr {$line + 0.4}]
}

# A switch or inverter device with its gate lane to the west and a lane on
# each strip, from Via2 and Via3 near the top of the strip
proc bias_device {name x} {
    global strip_y
    set nets [list [pin $name 2] [pin $name 0]]
    set island [fet $name $name [fingers $name] $x $strip_y 1 0 1]
    set top [dict get $island y2]
    set k 0
    foreach sx [dict get $island strips] {
        via 2 [expr {$sx - 0.1}] [expr {$top - 0.75}] [expr {$sx + 0.1}] [expr {$top - 0.2}]
        via 3 [expr {$sx - 0.1}] [expr {$top - 0.75}] [expr {$sx + 0.1}] [expr {$top - 0.2}]
        lane [lindex $nets [expr {$k % 2}]] $sx [expr {$top - 0.75}]
        incr k
    }
    set gx [expr {$x - 0.7}]
    rect m2 [expr {$gx - 0.15}] [expr {$top + 0.075}] [expr {$x + 0.505}] [expr {$top + 0.365}]
    rect m3 [expr {$gx - 0.3}] [expr {$top + 0.075}] [expr {$gx + 0.3}] [expr {$top + 0.365}]
    via 2 [expr {$gx - 0.15}] [expr {$top + 0.075}] [expr {$gx + 0.15}] [expr {$top + 0.365}]
    via 3 [expr {$gx - 0.15}] [expr {$top + 0.075}] [expr {$gx + 0.15}] [expr {$top + 0.365}]
    lane [pin $name 1] $gx [expr {$top + 0.075}]
    return $island
}

# NMOS on a p+ tap strip, PMOS in one n-well on an n+ tap strip, each strip
# tied to the inverters' sources
set x 1.6
foreach name {IEN ISN SX SP} {
    set island [bias_device $name $x]
    if {[pin $name 2] eq "VSS"} {
        set sx [lindex [dict get $island strips] 0]
        rect m1 [expr {$sx - 0.13}] [expr {$strip_y - 0.8}] [expr {$sx + 0.13}] [expr {$strip_y + 0.2}]
    }
    set x [expr {[dict get $island x2] + 1.3}]
}
tap p 1.0 [expr {$strip_y - 1.2}] [expr {$x - 1.0}] [expr {$strip_y - 0.4}]
set link_x [expr {$x + 0.6}]
set x [expr {$x + 3.6}]
set well_start [expr {$x - 1.5}]
foreach name {IEP ISP SXP SY SPP} {
    set island [bias_device $name $x]
    if {[pin $name 2] eq "VDD"} {
        set sx [lindex [dict get $island strips] 0]
        rect m1 [expr {$sx - 0.13}] [expr {$strip_y - 0.8}] [expr {$sx + 0.13}] [expr {$strip_y + 0.2}]
    }
    set x [expr {[dict get $island x2] + 1.3}]
}
rect nwell $well_start [expr {$strip_y - 1.5}] [expr {$x - 0.7}] [expr {$strip_y + 5.8}]
tap n [expr {$well_start + 0.5}] [expr {$strip_y - 1.2}] [expr {$x - 1.2}] [expr {$strip_y - 0.4}]

# R_GX, R_GY and R_FP lying one above another, their heads on lanes, with a
# p+ strip 1.2 um under them, where its implant stays apart from theirs
tap p [expr {$x + 0.5}] [expr {$strip_y - 1.6}] [expr {$x + 50.0}] [expr {$strip_y - 0.8}]
metals 1 5 44.0 [expr {$strip_y - 1.6}] 46.0 [expr {$strip_y - 0.8}]
rect m5 44.0 [lindex [extent CS4] 3] 46.0 [expr {$strip_y - 0.8}]
set y $strip_y
foreach name {RGX RGY RFP} {
    lassign [res $name [expr {$x + 0.3}] [expr {$y + 0.6}] 1] west_x west_y east_x east_y
    foreach hx [list $west_x $east_x] {via 3 [expr {$hx - 0.15}] [expr {$west_y - 0.2}] [expr {$hx + 0.15}] [expr {$west_y + 0.2}]}
    lane [pin $name 0] $west_x $west_y
    lane [pin $name 1] $east_x $east_y
    set x [expr {$x + 1.0}]
    set y [expr {$y + 1.5}]
}

# Node, supply and cap links from the capacitors below
proc cap_link {net x y1} {
    global lines
    set line [dict get $lines $net]
    rect m5 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [expr {$line + 0.4}]
    via 4 [expr {$x - 0.15}] $line [expr {$x + 0.15}] [expr {$line + 0.4}]
    lane $net $x $line
}
set cx_top [lindex [extent CX] 3]
cap_link G4 $link_x $cx_top
cap_link VSS 45.0 [lindex [extent CS4] 3]
cap_link G3 56.3 [lindex [extent CY] 3]
lassign $cbp cbp_x1 - cbp_x2 cbp_y2
mim_tab $cbp_y2 1 80.0 84.0 4.0
cap_link P5 80.8 [expr {$cbp_y2 + 0.6}]
cap_link VDD 90.3 $cbp_y2

# ENB down to MHD and MHF
set enb_x 68.8
rect m2 [expr {$enb_x - 0.3}] 16.4 [expr {$enb_x + 0.3}] [dict get $lines ENB]
rect m2 [expr {$enb_x - 0.3}] [dict get $lines ENB] [expr {$enb_x + 0.3}] [expr {[dict get $lines ENB] + 0.4}]
via 2 [expr {$enb_x - 0.15}] [dict get $lines ENB] [expr {$enb_x + 0.15}] [expr {[dict get $lines ENB] + 0.4}]
lappend lanes [list ENB $enb_x]

# EN down the gap between C_Y and C_BP to CLD
rect m2 [expr {$en_x - 0.2}] $cld_top [expr {$en_x + 0.2}] [expr {[dict get $lines EN] + 0.4}]
via 2 [expr {$en_x - 0.15}] [dict get $lines EN] [expr {$en_x + 0.15}] [expr {[dict get $lines EN] + 0.4}]
lappend lanes [list EN $en_x]

# Control and bias lines down the west side to the input and the G2 switches
set en_y  13.6
set enb_y 14.4
set west_drops [list ENB -3.6 $enb_y EN -2.8 $en_y VBA -2.0 20.5 SETTLE -1.2 21.3 SETTLEB -0.4 22.1]
foreach {net x y} $west_drops {
    set line [dict get $lines $net]
    rect m2 [expr {$x - 0.2}] [expr {$y > 10 ? $y : 10.8}] [expr {$x + 0.2}] [expr {$line + 0.4}]
    via 2 [expr {$x - 0.15}] $line [expr {$x + 0.15}] [expr {$line + 0.4}]
    lappend lanes [list $net $x]
    if {$y > 10} {
        rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.6}] [expr {$y + 0.4}]
        via 2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.4}]
    }
}

# ============================================================================
# G2 switches and R_GA above the array
# ============================================================================

set ga_y 16.9
tap n 23.9 $ga_y 25.3 [expr {$ga_y + 4.0}]
metals 1 5 23.9 19.3 25.3 20.1
rect m5 23.9 17.7 25.3 24.5
vias 5 23.9 22.64 25.3 24.5
set sap [fet SAP SAP [fingers SAP] 25.9 $ga_y 1 0 1]
set sa [fet SA SA [fingers SA] 29.0 $ga_y 1 0 1]
rect nwell 23.5 [expr {$ga_y - 0.6}] 28.6 [expr {$ga_y + 4.7}]
lassign [res RGA 31.2 [expr {$ga_y - 1.0}] 1] rga_g2_x rga_y rga_vba_x
rect m3 25.9 [expr {$ga_y + 0.2}] [expr {$rga_g2_x + 0.2}] [expr {$ga_y + 0.8}]
rect m3 [expr {$rga_g2_x - 0.2}] [expr {$rga_y - 0.25}] [expr {$rga_g2_x + 0.2}] [expr {$ga_y + 0.8}]
rect m3 [lindex $g2_west 0] [expr {$top + 0.1}] [expr {$g2_west + 1.5}] [expr {$ga_y + 0.8}]
rect m3 25.9 [expr {$ga_y + 3.0}] [expr {$rga_vba_x + 0.2}] [expr {$ga_y + 3.6}]
rect m3 [expr {$rga_vba_x - 0.2}] [expr {$rga_y - 0.25}] [expr {$rga_vba_x + 0.2}] 20.9
rect m3 -2.0 20.5 [expr {$rga_vba_x + 0.2}] 20.9
foreach {island g2_parity} [list $sap 0 $sa 1] {
    set k 0
    foreach sx [dict get $island strips] {
        if {$k % 2 == $g2_parity} {
            via 2 [expr {$sx - 0.1}] [expr {$ga_y + 0.25}] [expr {$sx + 0.1}] [expr {$ga_y + 0.75}]
        } else {
            via 2 [expr {$sx - 0.1}] [expr {$ga_y + 3.05}] [expr {$sx + 0.1}] [expr {$ga_y + 3.55}]
        }
        incr k
    }
}
foreach {island net y} [list $sa SETTLE 21.3 $sap SETTLEB 22.1] {
    set gx [expr {[dict get $island x1] + 0.4}]
    rect m2 [expr {$gx - 0.15}] [expr {$ga_y + 4.075}] [expr {$gx + 0.15}] [expr {$y + 0.4}]
    via 2 [expr {$gx - 0.15}] $y [expr {$gx + 0.15}] [expr {$y + 0.4}]
    rect m3 -1.2 $y [expr {$gx + 0.15}] [expr {$y + 0.4}]
}
rect m3 -2.8 $en_y 17.4 [expr {$en_y + 0.4}]

# CLB north of R_B: FB on its east strip down to R_B's head, VSS on its
# west strip up to the strap, ENB from the west drop to its gate
set clb_x 14.0
set clb_y 9.0
set clb [fet CLB CLB 1 $clb_x $clb_y 1 0]
lassign [dict get $clb strips] clb_vss clb_fb
set clb_top [dict get $clb y2]
via 1 [expr {$clb_fb - 0.1}] [expr {$clb_y + 0.1}] [expr {$clb_fb + 0.1}] [expr {$clb_top - 0.25}]
rect m2 [expr {$clb_fb - 0.13}] [expr {$rb_high + 0.9}] [expr {$clb_fb + 0.13}] [expr {$clb_top - 0.2}]
via 1 [expr {$clb_vss - 0.1}] [expr {$clb_y + 0.1}] [expr {$clb_vss + 0.1}] [expr {$clb_top - 0.25}]
via 2 [expr {$clb_vss - 0.1}] [expr {$clb_y + 0.1}] [expr {$clb_vss + 0.1}] [expr {$clb_top - 0.25}]
rect m3 12.0 [expr {$clb_y - 0.1}] [expr {$clb_vss + 0.15}] [expr {$clb_top - 0.15}]
metals 3 6 12.0 [expr {$clb_y - 0.2}] 13.4 [expr {$clb_y + 1.3}]
set clb_gate [expr {($clb_vss + $clb_fb) / 2.0}]
via 1 [expr {$clb_gate - 0.1}] [expr {$clb_top + 0.12}] [expr {$clb_gate + 0.1}] [expr {$clb_top + 0.32}]
rect m2 [expr {$clb_gate - 0.15}] [expr {$clb_top + 0.075}] [expr {$clb_fb + 0.65}] [expr {$clb_top + 0.365}]
rect m2 [expr {$clb_fb + 0.35}] [expr {$clb_top + 0.075}] [expr {$clb_fb + 0.65}] [expr {$enb_y + 0.4}]
via 2 [expr {$clb_fb + 0.35}] [expr {$enb_y + 0.05}] [expr {$clb_fb + 0.65}] [expr {$enb_y + 0.35}]
rect m3 -3.0 $enb_y [expr {$clb_fb + 0.7}] [expr {$enb_y + 0.4}]
rect m2 [expr {$mfb_x1 + 0.29}] [expr {$m1_y1 + $unit + 0.075}] [expr {$mfb_x2 - 0.29}] [expr {$en_y + 0.4}]
via 2 16.6 [expr {$en_y + 0.05}] 17.3 [expr {$en_y + 0.35}]

# ============================================================================
# Supply straps on TopMetal1
# ============================================================================

set vss_x2 [expr {$m5_x - 1.4}]
# Kept off C_A's bottom plate where it rises to the G2 line
rect m6 $west_edge [expr {$d0 - 0.3}] $vss_x2 21.0
rect m6 [expr {$array_ring_x2 - 0.2}] -3.6 $vss_x2 21.0
rect m6 [expr {$array_ring_x2 - 0.2}] -3.6 $cb1_x2 -0.6
set vdd_y1 [expr {21.0 + 1.64}]
set vdd_y2 [expr {$tab_y - 1.64}]
rect m6 [expr {$mhf_x + 1.0}] 1.1 $well_x2 $vdd_y2
rect m6 $west_edge $vdd_y1 $well_x2 $vdd_y2

# ============================================================================
# Ports and inner net names
# ============================================================================

proc label_at {net layer x1 y1 x2 y2 {side c}} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $net $side $layer
}
set index 1
foreach net {VDD VSS RF_IN RF_OUT EN SETTLE VB1 VBA VBD VBF VBP} {
    switch $net {
        VDD {label_at VDD m6 [expr {$mhf_x + 2.0}] 12.0 [expr {$mhf_x + 4.0}] 14.0}
        VSS {label_at VSS m6 [expr {$first_island + 8.0}] 15.5 [expr {$first_island + 10.0}] 17.5}
        RF_IN {label_at RF_IN m5 $west_edge $plate_y1 [expr {$west_edge + 0.5}] $plate_y2 w}
        RF_OUT {label_at RF_OUT m6 {*}$rf_out_pad}
        VB1 {label_at VB1 m3 $west_edge [lindex $vb1_y 0] [expr {$west_edge + 0.5}] [lindex $vb1_y 1] w}
        default {
            set line [dict get $lines $net]
            label_at $net m3 $west_edge $line [expr {$west_edge + 0.5}] [expr {$line + 0.4}] w
        }
    }
    port make $index
    incr index
}
label_at X m4 $lane_x1 15.0 $lane_x2 16.0
label_at Y m4 30.5 [expr {$tab_y - 1.3}] 31.5 [expr {$tab_y - 0.3}]
label_at FB m3 $mfb_x1 [expr {$m1_y1 + $unit - 0.5}] [expr {$mfb_x1 + 0.5}] [expr {$m1_y1 + $unit - 0.18}]
label_at HD m3 [expr {$rd_x2 - 1.0}] [expr {$mhd_y + 0.18}] $rd_x2 [expr {$mhd_y + 2.1}]
label_at HF m5 [expr {$m5_x - 0.6}] [expr {$d0 - 0.8}] [expr {$m5_x}] [expr {$d0 + 1.5}]
label_at G2 m3 $g2_west 5.0 [expr {$g2_west + 1.5}] 6.0
label_at G3 m5 60.5 25.0 62.5 26.0
label_at G4 m5 [expr {$m4_x1 + 0.3}] 31.0 [expr {$m4_x1 + 1.5}] 32.0
label_at S4 m5 21.5 30.0 25.5 31.0
label_at P5 m4 63.0 20.0 64.0 21.0
label_at ENB m2 [expr {$enb_x - 0.3}] 40.0 [expr {$enb_x + 0.3}] 41.0
set line [dict get $lines SETTLEB]
label_at SETTLEB m3 $west_edge $line [expr {$west_edge + 0.5}] [expr {$line + 0.4}]

# Lines of the strip over the span of their lanes, the port lines to the west edge
foreach net $line_order {
    set xs {}
    foreach entry $lanes {if {[lindex $entry 0] eq $net} {lappend xs [lindex $entry 1]}}
    if {[llength $xs] == 0} {error "lna_core: strip line $net has no lane"}
    set xs [lsort -real $xs]
    set x1 [expr {$net in {EN SETTLE VBA VBD VBF VBP SETTLEB} ? $west_edge : [lindex $xs 0] - 0.15}]
    set line [dict get $lines $net]
    rect m3 $x1 $line [expr {[lindex $xs end] + 0.15}] [expr {$line + 0.4}]
}

# ============================================================================
# Output
# ============================================================================

# A device left out of the floorplan would otherwise pass silently until LVS
foreach name [dict keys $devices] {
    if {[lsearch -exact $drawn $name] < 0} {error "lna_core: $name has no place in the floorplan"}
}

# Region boxes for layout/plot_layout.py
set regions [open "[file rootname [file rootname $gds_file]].regions" w]
puts $regions "input 0 [expr {$m1_y1 - 2.0}] [expr {$mfb_x2 + 0.2}] [expr {$bar_y2 + 1.4}]"
puts $regions "coupling [join $ca]"
puts $regions "array $array_ring_x1 [expr {$d0 - 2.6}] $array_ring_x2 [expr {$top + 2.6}]"
puts $regions "G2_switches 23.5 [expr {$ga_y - 1.4}] [lindex [extent RGA] 2] [expr {$ga_y + 4.7}]"
puts $regions "follower $well_x1 [expr {$f_y1 - 0.3}] $well_x2 [expr {$f_y2 + 0.3}]"
puts $regions "driver 0 [expr {$n_y - 2.4}] [lindex [extent CY] 2] [lindex [extent CS4] 3]"
puts $regions "C_B1 [join $cb1]"
puts $regions "C_BP [join $cbp]"
puts $regions "bias [expr {$west_edge}] [expr {$strip_y - 1.5}] [lindex [extent RFP] 2] $north_edge"
close $regions

select top cell
puts "lna_core: [box values] um"
gds write $gds_file
quit -noprompt
