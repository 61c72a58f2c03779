# ============================================================================
# lna_core.tcl    Magic layout of the LNA core
# ============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     layout/lna_core.tcl NETLIST GDS
#
# Every device size comes from the xschem netlist, and every position from the
# drawn extent of the device beside it.

set netlist_file [lindex $argv end-1]
set gds_file     [lindex $argv end]

# ----------------------------------------------------------------------------
# Floorplan rules
# ----------------------------------------------------------------------------

set device_gap    1.5     ;# between neighbours in the device row
set lane_width    0.3     ;# Metal4 lanes from terminals into the channel
set lane_space    0.4
set track_width   0.5     ;# Metal3 tracks in the channel
set track_space   0.4
set rf_space      1.2     ;# around the tracks of the signal nets
set island_gap    0.49    ;# between diffusion islands of the M2/M3 array
set cap_gap       2.0     ;# between MIM units of one array (TopMetal1 plates)
set tap_width     1.0     ;# ntap and ptap strips

# Nets that carry the stage currents or the RF input get wide lanes and tracks
set wide_nets {VSS 2.0 VDD 2.0 RF_IN 1.0 HF 1.0 RF_OUT 1.0 X 0.6 Y 0.6 HD 1.0 S4 2.0}

# Channel tracks from the device row down to the MIM row. VSS lies on the
# ptap strip under the device row. The signal nets come next, so that their
# lanes stay short, with G2 and RF_IN nearest the bias tracks that C_A's lanes
# cross. G2 is kept three tracks away from RF_OUT.
set track_order {
    VSS X Y G4 G3 RF_OUT HF RF_IN G2 HD P5 FB ENB SETTLEB VDD
    EN SETTLE VB1 VBA VBD VBF VBP
}
set signal_nets {RF_IN G2 X Y G3 G4 RF_OUT}

# Nets of neighbouring devices, joined on Metal3 between the device row and
# the VSS track rather than in the channel. S4 must stay a few ohm from M4's
# sources to R_S4 and C_S4, which a channel track with its lanes is not.
set local_nets {S4}
set local_top -1.4
set west_ports {RF_IN}
set east_ports {VDD VSS EN SETTLE VB1 VBA VBD VBF VBP}

# Devices whose sources must stay a fraction of an ohm from their port
set plated_devices {M1}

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
        set words [regexp -all -inline {\S+} $rest]
        set pins {}
        set params [dict create]
        set model ""
        foreach word $words {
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
foreach name [dict keys $devices] {
    if {[dict get $devices $name model] eq "cparasitic"} {
        error "lna_core: $name is an estimated wire load, which the drawn core replaces"
    }
}

proc device {name} {
    global devices
    if {![dict exists $devices $name]} {error "lna_core: no device $name in the netlist"}
    return [dict get $devices $name]
}

proc pin {name index} {
    return [lindex [dict get [device $name] pins] $index]
}

proc size {name key} {
    return [si_to_um [dict get [device $name] params $key]]
}

proc fingers {name} {
    return [dict get [device $name] params ng]
}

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

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Via between two metals, drawn with the enclosures of the kit's via procedures
proc via {level x1 y1 x2 y2} {
    set least [expr {$level == 5 ? 0.62 : 0.2}]
    if {abs($x2 - $x1) < $least - 1e-6 || abs($y2 - $y1) < $least - 1e-6} {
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
    switch $level {
        1 {sg13g2::via1_draw}
        2 {sg13g2::via2_draw}
        3 {sg13g2::via3_draw}
        4 {sg13g2::via4_draw}
        5 {sg13g2::via5_draw}
    }
    units microns
}

# Via array over a whole overlap of two metals, drawn as columns one cut
# wide. Magic spaces the cuts of a wider via box by 0.29 um both ways, while
# the kit's array rule needs 0.29 um in one direction only, so columns 0.48
# um apart with cuts 0.41 um apart along each hold 17% more cuts.
proc via_columns {level x1 y1 x2 y2} {
    for {set x $x1} {$x + 0.2 <= $x2 + 1e-6} {set x [expr {$x + 0.48}]} {
        via $level $x $y1 [expr {$x + 0.2}] $y2
    }
}

# Stack of vias centred on a point, from Metal(from) up to Metal(to)
proc stack {from to x y {half 0.1}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc place {instance generator params x y} {
    set cell [magic::gencell_makecell $generator {*}$params]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell
    identify $instance
    select cell $instance
    set extent [box values]
    select clear
    return $extent
}

proc net_width {net {default 0}} {
    global wide_nets lane_width
    if {$default == 0} {set default $lane_width}
    if {[dict exists $wide_nets $net]} {return [dict get $wide_nets $net]}
    return $default
}

# ----------------------------------------------------------------------------
# Lanes and tracks
# ----------------------------------------------------------------------------

# A lane is a Metal4 strip from a terminal into the channel. Lanes never share
# an x, so each one reaches its own track without crossing another lane.
set lanes {}

proc lane_fixed {net x1 x2 ystart layer} {
    global lanes
    foreach other $lanes {
        lassign $other other_net ox1 ox2
        if {$x1 < $ox2 + 0.2 && $x2 > $ox1 - 0.2 && $other_net ne $net} {
            error "lna_core: lane of $net at $x1 meets the lane of $other_net at $ox1"
        }
    }
    lappend lanes [list $net $x1 $x2 $ystart $layer]
    return $x2
}

# Nearest x at or after the one asked where a lane of this width is free,
# searching towards the other end of the span when the first direction fails
proc free_x {net x width low high} {
    global lanes
    foreach step {0.1 -0.1} {
        for {set at $x} {$at >= $low && $at + $width <= $high} {set at [expr {$at + $step}]} {
            set clash 0
            foreach other $lanes {
                lassign $other other_net ox1 ox2
                if {$at < $ox2 + 0.35 && $at + $width > $ox1 - 0.35 && $other_net ne $net} {set clash 1; break}
            }
            if {!$clash} {return [snap $at]}
        }
    }
    error "lna_core: no free lane for $net between $low and $high"
}

proc lane {net x1 ystart} {
    return [lane_fixed $net $x1 [expr {$x1 + [net_width $net]}] $ystart 4]
}

# ----------------------------------------------------------------------------
# Device row: MOSFETs, resistors and small MIM capacitors
# ----------------------------------------------------------------------------

proc mos_params {name topc botc} {
    set nf [fingers $name]
    set params [list w [expr {[size $name w] / $nf}] l [size $name l] nf $nf m 1 \
        guard 0 topc $topc botc $botc conn_gates [expr {$nf > 1}] doports 0]
    if {$nf > 1} {lappend params viasrc 0 viadrn 0}
    return $params
}

proc mos_model {name} {
    return [dict get [device $name] model]
}

# Finger geometry of a placed device: strip centres, strip and gate rows
proc mos_geometry {extent name} {
    lassign $extent x1 y1 x2 y2
    # A PMOS cell also holds its n-well, which reaches past the diffusion
    if {[mos_model $name] eq "sg13_lv_pmos"} {
        set margin [dict get $sg13g2::ruleset sub_surround]
        set below $margin
    } else {
        set margin 0.0
        set below 0.18
    }
    set nf    [fingers $name]
    set w     [expr {[size $name w] / $nf}]
    set pitch [expr {($x2 - $x1 - 2 * $margin - 0.30) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {$x1 + $margin + 0.15 + $k * $pitch}]}
    set diff_bottom [expr {$y1 + $below}]
    set diff_top    [expr {$diff_bottom + $w}]
    return [dict create strips $strips pitch $pitch bottom $diff_bottom top $diff_top w $w]
}

# Via1 and Via2 on one strip, only under the band that collects it. The
# generator's full-length Metal2 strips are left out because, side by side,
# they double the source to drain wiring capacitance of every finger.
proc strip_via {x ylow yhigh} {
    via 1 [expr {$x - 0.1}] $ylow [expr {$x + 0.1}] $yhigh
    via 2 [expr {$x - 0.1}] $ylow [expr {$x + 0.1}] $yhigh
}

# Metal3 band over the strips of one parity
proc band {strips parity ylow yhigh xlow xhigh} {
    rect m3 $xlow $ylow $xhigh $yhigh
    set k 0
    foreach x $strips {
        if {$k % 2 == $parity} {strip_via $x $ylow $yhigh}
        incr k
    }
}

# A MOSFET of the device row: source on the even strips, drain on the odd
# ones, gate contacted on top, each terminal dropped on its own lane.
proc row_mos {name x y} {
    global lane_space plated_devices
    lassign [dict get [device $name] pins] drain gate source bulk
    set extent [place $name [concat sg13g2::[mos_model $name]] [mos_params $name 1 0] $x $y]
    set g [mos_geometry $extent $name]
    set strips [dict get $g strips]
    set top [dict get $g top]
    set bottom [dict get $g bottom]

    set sy1 [expr {$bottom + 0.18}]
    set sy2 [expr {$top - 0.18}]
    set mid [expr {($sy1 + $sy2) / 2.0}]
    set first [lindex $strips 0]
    set last [lindex $strips end]

    # Gate lane west of the device
    set gate_x2 [expr {[lindex $extent 0] - $lane_space}]
    set gate_x1 [expr {$gate_x2 - [net_width $gate]}]
    set gate_y [expr {$top + 0.22}]
    set gate_at [expr {$first + [dict get $g pitch] / 2.0}]
    if {[fingers $name] == 1} {
        # A lone gate pad is under the Metal2 minimum area
        rect m2 [expr {$gate_at - 0.28}] [expr {$gate_y - 0.145}] [expr {$gate_at + 0.28}] [expr {$gate_y + 0.145}]
    }
    via 2 [expr {$gate_at - 0.1}] [expr {$gate_y - 0.1}] [expr {$gate_at + 0.1}] [expr {$gate_y + 0.1}]
    rect m3 $gate_x1 [expr {$gate_y - 0.145}] [expr {$gate_at + 0.145}] [expr {$gate_y + 0.145}]
    via 3 $gate_x1 [expr {$gate_y - 0.1}] [expr {$gate_x1 + [net_width $gate]}] [expr {$gate_y + 0.1}]
    lane $gate $gate_x1 [expr {$gate_y + 0.145}]

    if {[fingers $name] == 1} {
        # One finger: each strip drops straight onto a narrow lane
        set band_x2 [expr {$last + 0.15}]
        foreach net [list $source $drain] x [list $first $last] {
            via 2 [expr {$x - 0.1}] $sy1 [expr {$x + 0.1}] $sy2
            via 3 [expr {$x - 0.1}] [expr {$sy1 + 0.05}] [expr {$x + 0.1}] [expr {$sy2 - 0.05}]
            lane_fixed $net [expr {$x - 0.15}] [expr {$x + 0.15}] [expr {$sy2 - 0.05}] 4
        }
    } elseif {[lsearch $plated_devices $name] >= 0} {
        # Sources on a plate of Metal2 to Metal5 with Via1 along each whole
        # strip, drains on a Metal1 bar below the diffusion
        set plate_x1 [expr {$first - 0.145}]
        set plate_x2 [expr {$last + 0.145}]
        set plate_y1 [expr {$bottom + 0.07}]
        set plate_y2 [expr {$gate_y - 0.385}]
        set k 0
        foreach x $strips {
            if {$k % 2 == 0} {via 1 [expr {$x - 0.1}] [expr {$bottom + 0.12}] [expr {$x + 0.1}] $plate_y2}
            incr k
        }
        foreach layer {m2 m3 m4 m5} {rect $layer $plate_x1 $plate_y1 $plate_x2 $plate_y2}
        foreach level {2 3 4} {
            via_columns $level [expr {$plate_x1 + 0.05}] [expr {$plate_y1 + 0.05}] \
                [expr {$plate_x2 - 0.05}] [expr {$plate_y2 - 0.05}]
        }
        global source_bands
        dict set source_bands $name [list $plate_x1 $plate_y1 $plate_y2 $plate_x2]

        set bar_y2 [expr {$bottom - 0.3}]
        set bar_y1 [expr {$bar_y2 - 0.8}]
        rect m1 [expr {$first - 0.13}] $bar_y1 [expr {$last + 0.13}] $bar_y2
        set k 0
        foreach x $strips {
            if {$k % 2 == 1} {rect m1 [expr {$x - 0.13}] $bar_y1 [expr {$x + 0.13}] [expr {$bottom + 0.1}]}
            incr k
        }
        set source_x1 [expr {$first - 0.1}]
        set source_x2 [lane $source $source_x1 [expr {$plate_y2 - 0.05}]]
        set drain_x1 [expr {$source_x2 + $lane_space}]
        set drain_x2 [lane $drain $drain_x1 [expr {$bar_y2 - 0.05}]]
        set via_y1 [expr {$bar_y1 + 0.09}]
        set via_y2 [expr {$bar_y2 - 0.09}]
        via 1 $drain_x1 $via_y1 [expr {$drain_x1 + 1.4}] $via_y2
        via 2 $drain_x1 $via_y1 [expr {$drain_x1 + 1.4}] $via_y2
        via 3 $drain_x1 $via_y1 [expr {$drain_x1 + 0.62}] $via_y2
        set band_x2 [expr {max($plate_x2, $drain_x1 + 1.45)}]
    } else {
        if {[dict get $g w] < 3.0} {error "lna_core: $name needs fingers of 3 um or more for two bands"}
        # Source and drain lanes under the bands, the bands extended to reach them
        set source_x1 [expr {$first - 0.1}]
        set source_x2 [lane $source $source_x1 [expr {$sy2}]]
        set drain_x1 [expr {max($source_x2 + $lane_space, [lindex $strips 1] - 0.1)}]
        set drain_x2 [lane $drain $drain_x1 [expr {$mid - 0.105}]]
        set band_x2 [expr {max($last + 0.145, $drain_x2)}]
        band $strips 0 [expr {$mid + 0.105}] $sy2 [expr {$first - 0.145}] $band_x2
        global source_bands
        dict set source_bands $name [list [expr {$first - 0.145}] [expr {$mid + 0.105}] $sy2 $band_x2]
        band $strips 1 $sy1 [expr {$mid - 0.105}] [expr {$first - 0.145}] $band_x2
        via 3 $source_x1 [expr {$mid + 0.155}] $source_x2 [expr {$sy2 - 0.05}]
        via 3 $drain_x1 [expr {$sy1 + 0.05}] $drain_x2 [expr {$mid - 0.155}]
    }
    return [list [expr {min($gate_x1, [lindex $extent 0])}] [lindex $extent 1] $band_x2 [lindex $extent 3]]
}

# An rppd of the device row, upright: the first pin at the bottom head
proc row_res {name x y} {
    global lane_space local_nets local_top
    lassign [dict get [device $name] pins] low high body
    set params [list w [size $name w] l [size $name l] m 1 nx 1 guard 0 bar 0 doports 0]
    set extent [place $name sg13g2::rppd $params $x $y]
    lassign $extent x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2.0}]
    set half [expr {[size $name w] / 2.0 - 0.07}]
    if {$half < 0.1} {set half 0.1}

    # Head contacts lie 0.19 um inside the poly ends
    set head_low [expr {$y1 + 0.19}]
    set head_high [expr {$y2 - 0.19}]

    set low_w [net_width $low]
    # The kit's head pad on a narrow resistor is under the Metal2 minimum area
    rect m2 [expr {$centre - max($half, 0.25)}] [expr {$head_low - 0.2}] [expr {$centre + max($half, 0.25)}] [expr {$head_low + 0.2}]
    rect m2 [expr {$centre - max($half, 0.25)}] [expr {$head_high - 0.2}] [expr {$centre + max($half, 0.25)}] [expr {$head_high + 0.2}]
    via 2 [expr {$centre - $half}] [expr {$head_low - 0.1}] [expr {$centre + $half}] [expr {$head_low + 0.1}]

    # The low pad reaches 1 um below the resistor, so that Via3 to the lane
    # has rows of cuts rather than the one row that the head holds. On a
    # local net it reaches down to the strap, with no via in between.
    set pad_bottom [expr {$y1 - 1.0}]
    if {[lsearch $local_nets $low] >= 0} {set pad_bottom [expr {$local_top - $low_w}]}
    rect m3 [expr {$centre - max($half, $low_w / 2.0) - 0.045}] $pad_bottom \
        [expr {$centre + max($half, $low_w / 2.0) + 0.045}] [expr {$head_low + 0.2}]
    via 3 [expr {$centre - $low_w / 2.0}] [expr {$y1 - 0.95}] [expr {$centre + $low_w / 2.0}] [expr {$head_low + 0.1}]
    lane $low [expr {$centre - $low_w / 2.0}] [expr {$head_low + 0.145}]

    set high_x1 [expr {$x2 + $lane_space}]
    set high_x2 [expr {$high_x1 + [net_width $high]}]
    via 2 [expr {$centre - $half}] [expr {$head_high - 0.1}] [expr {$centre + $half}] [expr {$head_high + 0.1}]
    rect m3 [expr {$centre - $half - 0.045}] [expr {$head_high - 0.145}] $high_x2 [expr {$head_high + 0.145}]
    via 3 $high_x1 [expr {$head_high - 0.1}] $high_x2 [expr {$head_high + 0.1}]
    lane $high $high_x1 [expr {$head_high + 0.145}]
    return [list $x1 $y1 $high_x2 $y2]
}

# A single MIM capacitor of the device row, tabs south, the top plate's tab
# on the side given
proc row_cap {name x y {top_side east}} {
    lassign [dict get [device $name] pins] top bottom
    set extent [place $name sg13g2::cap_cmim [list w [size $name w] l [size $name l] doports 0] $x [expr {$y + 4.0}]]
    lassign $extent x1 y1 x2 y2
    cap_tabs $x1 $x2 $y1 -1 $top $bottom $top_side
    return [list $x1 $y $x2 $y2]
}

# Tabs of a MIM array towards the channel (direction -1 south, +1 north):
# the bottom plate on Metal5, the top plate on TopMetal1 down to a Metal5
# landing, both then on Metal4 lanes.
proc cap_tabs {x1 x2 edge direction top bottom top_side} {
    set bottom_w [net_width $bottom 0.6]
    set top_w [net_width $top 0.6]
    set tab_w [expr {max(2.0, $top_w)}]
    if {$top_side eq "east"} {
        set tx2 [expr {$x2 - 1.0}]
        set tx1 [expr {$tx2 - $tab_w}]
        set bx1 [expr {$x1 + 1.0}]
    } else {
        set tx1 [expr {$x1 + 1.0}]
        set tx2 [expr {$tx1 + $tab_w}]
        set bx1 [expr {$x2 - 1.0 - $bottom_w}]
    }
    set d $direction
    set bx1 [free_x $bottom $bx1 $bottom_w [expr {$x1 + 1.0}] [expr {$x2 - 1.0}]]
    rect m5 $bx1 [expr {$edge - $d * 0.5}] [expr {$bx1 + $bottom_w}] [expr {$edge + $d * 1.2}]
    via 4 $bx1 [expr {$edge + $d * 0.6}] [expr {$bx1 + $bottom_w}] [expr {$edge + $d * 1.1}]
    lane $bottom $bx1 [expr {$edge + $d * 0.6}]

    set lane_x1 [free_x $top [expr {$tx2 - $top_w}] $top_w [expr {$x1 + 1.0}] [expr {$x2 - 1.0}]]
    set tx2 [expr {$lane_x1 + $top_w}]
    set tx1 [expr {$tx2 - $tab_w}]
    if {abs($tx1 - $bx1) < $tab_w + 1.0 || abs($bx1 - $tx1) < $bottom_w + 1.0} {
        if {$tx1 < $bx1 + $bottom_w + 1.0 && $tx2 > $bx1 - 1.0} {
            error "lna_core: MIM tabs of $top and $bottom overlap"
        }
    }
    # Four TopVia1 cuts and four rows of Via4 on the landing, since one
    # TopVia1 alone is 2.2 ohm in series with the plate
    rect m6 $tx1 [expr {$edge - $d * 2.0}] $tx2 [expr {$edge + $d * 3.6}]
    rect m5 $tx1 [expr {$edge + $d * 1.6}] $tx2 [expr {$edge + $d * 3.6}]
    via 5 [expr {$tx1 + 0.26}] [expr {$edge + $d * 2.0}] [expr {$tx2 - 0.26}] [expr {$edge + $d * 3.5}]
    via 4 $lane_x1 [expr {$edge + $d * 1.7}] $tx2 [expr {$edge + $d * 3.5}]
    lane $top $lane_x1 [expr {$edge + $d * 1.7}]
}

# An array of MIM units on one merged bottom plate, top plates bridged on
# TopMetal1. Returns the extent.
proc cap_array {base columns x y direction top_side} {
    global cap_gap drawn
    set units [array_units $base]
    lappend drawn {*}$units
    set first [lindex $units 0]
    lassign [dict get [device $first] pins] top bottom
    set side [size $first w]
    set rows [expr {int(ceil([llength $units] / double($columns)))}]
    set plate [expr {$side + 1.2}]
    set pitch [expr {$plate + $cap_gap - 1.6}]
    set index 0
    foreach unit $units {
        set column [expr {$index % $columns}]
        set row [expr {$index / $columns}]
        if {[size $unit w] != $side || [size $unit l] != $side} {error "lna_core: $unit differs from $first"}
        regsub -all {[][]} $unit _ instance
        place $instance sg13g2::cap_cmim [list w $side l $side doports 0] \
            [expr {$x + $column * $pitch}] [expr {$y + $row * $pitch}]
        incr index
    }
    set pitch [expr {$plate + $cap_gap - 1.6}]
    set x2 [expr {$x + ($columns - 1) * $pitch + $plate}]
    set y2 [expr {$y + ($rows - 1) * $pitch + $plate}]
    rect m5 $x $y $x2 $y2

    # TopMetal1 bridges between neighbouring top plates
    set inset [expr {($plate - ($side - 0.4)) / 2.0}]
    for {set index 0} {$index < [llength $units]} {incr index} {
        set column [expr {$index % $columns}]
        set row [expr {$index / $columns}]
        set cx [expr {$x + $column * $pitch + $plate / 2.0}]
        set cy [expr {$y + $row * $pitch + $plate / 2.0}]
        if {$column + 1 < $columns && $index + 1 < [llength $units]} {
            rect m6 [expr {$cx + $plate / 2.0 - $inset - 1.0}] [expr {$cy - 1.0}] \
                [expr {$cx + $pitch - $plate / 2.0 + $inset + 1.0}] [expr {$cy + 1.0}]
        }
        if {$index + $columns < [llength $units]} {
            rect m6 [expr {$cx - 1.0}] [expr {$cy + $plate / 2.0 - $inset - 1.0}] \
                [expr {$cx + 1.0}] [expr {$cy + $pitch - $plate / 2.0 + $inset + 1.0}]
        }
    }
    if {$direction < 0} {set edge $y} else {set edge $y2}
    # The top plate leaves from the end unit on its side, the merged bottom
    # plate from the far end
    set tab_x1 $x
    set tab_x2 $x2
    cap_tabs $tab_x1 $tab_x2 $edge $direction $top $bottom $top_side
    return [list $x $y $x2 $y2]
}

# ----------------------------------------------------------------------------
# M2/M3 array
# ----------------------------------------------------------------------------

# Place one diffusion island with its diffusion bottom at y
proc island {instance name nf topc botc x y {generator_vias 0}} {
    set unit [expr {[size $name w] / [fingers $name]}]
    set params [list w $unit l [size $name l] nf $nf m 1 guard 0 topc $topc botc $botc \
        conn_gates [expr {$nf > 1}] doports 0]
    if {!$generator_vias} {lappend params viasrc 0 viadrn 0}
    set extent [place $instance sg13g2::[mos_model $name] $params $x $y]
    if {$topc} {
        set bottom [expr {[lindex $extent 1] + 0.18}]
    } else {
        set bottom [expr {[lindex $extent 3] - 0.18 - $unit}]
    }
    select cell $instance
    move n [snap [expr {$y - $bottom}]]um
    select clear
    set extent [place_extent $instance]
    set pitch [expr {([lindex $extent 2] - [lindex $extent 0] - 0.30) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {[lindex $extent 0] + 0.15 + $k * $pitch}]}
    return [dict create extent $extent strips $strips]
}

proc place_extent {instance} {
    select cell $instance
    set extent [box values]
    select clear
    return $extent
}

# Island sequence of one row, symmetric about its centre: dummy, M2, M3, M2,
# M3, M2, dummy. Each M2 island holds an even number of fingers so that VSS
# ends it on both sides.
proc array_pattern {} {
    set m2 [fingers M2]
    set m3 [fingers M3]
    if {$m2 % 4 != 0 || $m3 % 4 != 0} {
        error "lna_core: M2 ($m2) and M3 ($m3) need a multiple of 4 fingers for two symmetric rows"
    }
    set m2_row [expr {$m2 / 2}]
    set m3_group [expr {$m3 / 4}]
    set outer [expr {2 * int(round($m2_row / 8.0))}]
    if {$outer < 2} {set outer 2}
    set inner [expr {$m2_row - 2 * $outer}]
    if {$inner < 2 || $inner % 2 != 0} {error "lna_core: no even split of $m2_row M2 fingers per row"}
    return [list DUMMY 1 M2 $outer M3 $m3_group M2 $inner M3 $m3_group M2 $outer DUMMY 1]
}

# Two rows of 4 um fingers. Per row from north to south: G3 on the M3 islands'
# gate straps, the RF_OUT band, the HF band (M3 islands only), the VSS band
# (Metal3 and Metal4), and the G2 gate line. G2 is collected on the west end,
# RF_OUT on the east end, and VSS on both ends outside them.
proc m2m3_array {x y} {
    global island_gap drawn m2_boxes
    lappend drawn M2 M3
    set unit [expr {[size M2 w] / [fingers M2]}]
    if {abs($unit - [size M3 w] / [fingers M3]) > 1e-6 || [size M2 l] != [size M3 l]} {
        error "lna_core: M2 and M3 fingers differ"
    }
    foreach {name index} {M2 0 M3 2} {
        if {[pin M2 0] ne [pin M3 2]} {error "lna_core: M2 drain and M3 source no longer share RF_OUT"}
    }
    set pattern [array_pattern]
    set g2 [pin M2 1]
    set g3 [pin M3 1]
    set hf [pin M3 0]
    set out [pin M2 0]
    set vss [pin M2 2]

    # Collectors twice the width of other VSS lanes, for the M2 source strap
    set vss_w [expr {2 * [net_width $vss]}]
    set west_vss $x
    set west_g2 [expr {$west_vss + $vss_w + 0.4}]
    set g2_w 0.6
    set first_island [expr {$west_g2 + $g2_w + 0.6}]

    set row_pitch [expr {$unit + 2.2}]
    set rows {}
    for {set row 0} {$row < 2} {incr row} {
        set bottom [expr {$y + 0.6 + $row * $row_pitch}]
        set top [expr {$bottom + $unit}]
        set sy1 [expr {$bottom + 0.18}]
        set sy2 [expr {$top - 0.18}]
        set span [expr {$sy2 - $sy1}]
        set out_y1 [expr {$sy2 - 0.28 * $span}]
        set hf_y2 [expr {$out_y1 - 0.25}]
        set hf_y1 [expr {$hf_y2 - 0.25 * $span}]
        set vss_y2 [expr {$hf_y1 - 0.25}]

        set cursor $first_island
        set count 0
        set islands {}
        foreach {kind nf} $pattern {
            set name [expr {$kind eq "DUMMY" ? "M2" : $kind}]
            set topc [expr {$kind ne "M2"}]
            set island [island "A${row}_$count" $name $nf $topc [expr {!$topc}] $cursor $bottom \
                [expr {$kind eq "DUMMY"}]]
            dict set island kind $kind
            lappend islands $island
            set cursor [expr {[lindex [dict get $island extent] 2] + $island_gap}]
            incr count
        }
        set east_end [expr {$cursor - $island_gap}]
        set east_out [expr {$east_end + 0.6}]
        set out_w [net_width $out]
        set east_vss [expr {$east_out + $out_w + 0.4}]

        # Bands and their vias
        set first_x [lindex [dict get [lindex $islands 0] extent] 0]
        rect m3 [expr {$first_x - 0.1}] $sy1 [expr {$east_end + 0.1}] $vss_y2
        rect m3 [lindex [dict get [lindex $islands 1] extent] 0] $out_y1 $east_out $sy2
        rect m4 $west_vss $sy1 [expr {$east_vss + $vss_w}] $vss_y2

        # The M2 islands have no HF band, so their VSS bands reach up to the
        # RF_OUT band for more cuts on every source strip
        set vss_top [expr {$out_y1 - 0.35}]
        set m2_spans {}
        foreach island $islands {
            if {[dict get $island kind] ne "M2"} continue
            lassign [dict get $island extent] ix1 iy1 ix2 iy2
            rect m3 $ix1 $vss_y2 $ix2 $vss_top
            rect m4 $ix1 $vss_y2 $ix2 $vss_top
            lappend m2_spans [list $ix1 $ix2]
            lappend m2_boxes [list $ix1 $bottom $ix2 $top]
        }
        for {set vx [expr {$first_x - 0.05}]} {$vx + 0.2 <= $east_end + 0.05} {set vx [expr {$vx + 0.48}]} {
            set column_top $vss_y2
            foreach span $m2_spans {
                if {$vx >= [lindex $span 0] + 0.05 && $vx + 0.2 <= [lindex $span 1] - 0.05} {set column_top $vss_top}
            }
            via 3 $vx [expr {$sy1 + 0.05}] [expr {$vx + 0.2}] [expr {$column_top - 0.05}]
        }
        foreach island $islands {
            set strips [dict get $island strips]
            lassign [dict get $island extent] ix1 iy1 ix2 iy2
            set k 0
            foreach sx $strips {
                switch [dict get $island kind] {
                    DUMMY {via 2 [expr {$sx - 0.1}] $sy1 [expr {$sx + 0.1}] $vss_y2}
                    M2 {
                        if {$k % 2 == 0} {strip_via $sx $sy1 $vss_top} else {strip_via $sx $out_y1 $sy2}
                    }
                    M3 {
                        if {$k % 2 == 0} {strip_via $sx $out_y1 $sy2} else {strip_via $sx $hf_y1 $hf_y2}
                    }
                }
                incr k
            }
            switch [dict get $island kind] {
                DUMMY {
                    # Gate, source and drain all on VSS, so LVS drops the dummy
                    rect m2 [expr {[lindex $strips 0] - 0.1}] [expr {$top - 0.4}] \
                        [expr {[lindex $strips end] + 0.1}] [expr {$top + 0.365}]
                }
                M3 {
                    set centre [expr {($ix1 + $ix2) / 2.0}]
                    rect m3 [expr {$ix1 - 0.045}] $hf_y1 [expr {$ix2 + 0.045}] $hf_y2
                    set hf_x1 [expr {$centre - 0.95}]
                    via 3 $hf_x1 [expr {$hf_y1 + 0.05}] [expr {$hf_x1 + 0.4}] [expr {$hf_y2 - 0.05}]
                    via 4 $hf_x1 [expr {$hf_y1 + 0.05}] [expr {$hf_x1 + 0.4}] [expr {$hf_y2 - 0.05}]
                    rect m4 [expr {$hf_x1 - 0.05}] $hf_y1 [expr {$hf_x1 + 0.45}] $hf_y2
                    lane_fixed $hf $hf_x1 [expr {$hf_x1 + 0.4}] $hf_y2 5
                    set g3_x1 [expr {$centre + 0.45}]
                    foreach level {2 3 4} {
                        via $level $g3_x1 [expr {$top + 0.12}] [expr {$g3_x1 + 0.4}] [expr {$top + 0.32}]
                    }
                    # Pads of the stack meet the minimum metal areas
                    rect m3 [expr {$g3_x1 - 0.05}] [expr {$top + 0.03}] [expr {$g3_x1 + 0.45}] [expr {$top + 0.41}]
                    rect m4 [expr {$g3_x1 - 0.05}] [expr {$top + 0.03}] [expr {$g3_x1 + 0.45}] [expr {$top + 0.41}]
                    lane_fixed $g3 $g3_x1 [expr {$g3_x1 + 0.4}] [expr {$top + 0.365}] 5
                }
            }
        }

        # G2 line along the row bottom, over the M2 islands' gate straps
        set last_m2 [lindex [dict get [lindex $islands end-1] extent] 2]
        rect m2 $west_g2 [expr {$bottom - 0.365}] $last_m2 [expr {$bottom - 0.075}]
        via 2 $west_g2 [expr {$bottom - 0.32}] [expr {$west_g2 + $g2_w}] [expr {$bottom - 0.12}]
        lappend rows [list $bottom $top $east_out $east_vss $sy1 $sy2 $vss_top $first_x $east_end]
    }

    # Straps over the M2 islands join the VSS band of the north row to the
    # south row, which the channel section joins to the VSS track
    lassign [lindex $rows 0] bottom0 - - - sy1_0 - vss_top0 first_x east_end
    lassign [lindex $rows 1] bottom1 top1 east_out east_vss sy1_1
    foreach span $m2_spans {
        rect m4 [lindex $span 0] $vss_top0 [lindex $span 1] $sy1_1
    }
    global array_sheet
    set array_sheet [list $first_x $east_end $sy1_0]

    # Collectors
    set low [expr {$bottom0 - 0.6}]
    set high [expr {$top1 + 0.6}]
    rect m4 $west_vss $low [expr {$west_vss + $vss_w}] $high
    rect m4 $east_vss $low [expr {$east_vss + $vss_w}] $high
    rect m3 $west_g2 [expr {$low - 0.5}] [expr {$west_g2 + $g2_w}] [expr {$bottom1 - 0.075}]
    rect m3 $east_out [expr {$low - 0.5}] [expr {$east_out + $out_w}] [expr {$high + 0.5}]
    via 3 $west_g2 [expr {$low - 0.45}] [expr {$west_g2 + $g2_w}] [expr {$low - 0.05}]
    via 3 $east_out [expr {$low - 0.45}] [expr {$east_out + $out_w}] [expr {$low - 0.05}]
    via 3 $east_out [expr {$high + 0.05}] [expr {$east_out + $out_w}] [expr {$high + 0.45}]
    lane_fixed $vss $west_vss [expr {$west_vss + $vss_w}] $high 4
    lane_fixed $g2 $west_g2 [expr {$west_g2 + $g2_w}] [expr {$low - 0.05}] 4
    lane_fixed $out $east_out [expr {$east_out + $out_w}] [expr {$low - 0.05}] 4
    lane_fixed $vss $east_vss [expr {$east_vss + $vss_w}] $high 4
    return [list $x $low [expr {$east_vss + $vss_w}] [expr {$high + 0.5}] $east_out $out_w $west_g2 $g2_w]
}

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

# Taps are drawn as plain n+ or p+ diffusion. Magic's ntap type makes it
# write nBuLay under the well, and its extraction then gives the well's
# junctions an infinite capacitance.
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

# Via1 and Via2 stacks that tie a tap strip to the Metal3 above it
proc tap_ties {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect m3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    for {set x [expr {$x1 + 0.5}]} {$x + 0.8 < $x2} {set x [expr {$x + 2.0}]} {
        via 1 $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
        via 2 $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    }
}

# ----------------------------------------------------------------------------
# Device row
# ----------------------------------------------------------------------------

load lna_core -force
units microns
drc off

# West to east in signal order: input, driver with its gate bias, follower
# gate bias, auxiliary gate bias, the M2/M3 array and the follower supply.
# The VBP filter, the R_B footer and the inverters carry no signal and close
# the row.
set row_plan {
    mos M1  res RB  res RL
    cap CX  res RGX mos SX  well {SXP}  mos M4  res RS4 cap {CS4 west}  res RD  well {MHD}
    cap CY  res RGY well {SY SAP}  res RGA mos SA
    array M2
    ring {M5 MHF}
    res RFP mos SP  mos MFB mos IEN mos ISN well {SPP IEP ISP}
}

set cursor 0.0
set row_top 0.0
set drawn {}
set source_bands [dict create]
set wells {}
set rings {}
set array_info {}
set m2_boxes {}

proc row_item {kind name} {
    global cursor row_top device_gap lane_space drawn
    lappend drawn [lindex $name 0]
    switch $kind {
        mos {
            set x [expr {$cursor + [net_width [pin $name 1]] + $lane_space}]
            set extent [row_mos $name $x 0.0]
        }
        res {
            set extent [row_res $name [expr {$cursor + 0.5}] 0.0]
        }
        cap {
            set extent [row_cap [lindex $name 0] $cursor 0.0 {*}[lrange $name 1 end]]
        }
    }
    set cursor [expr {[lindex $extent 2] + $device_gap}]
    set row_top [expr {max($row_top, [lindex $extent 3])}]
    return $extent
}

foreach {kind item} $row_plan {
    switch $kind {
        well - ring {
            set start $cursor
            set cursor [expr {$cursor + ($kind eq "ring" ? 2.5 : 0.5)}]
            set well_top 0.0
            foreach name $item {
                set well_top [expr {max($well_top, [lindex [row_item mos $name] 3])}]
            }
            set stop [expr {$cursor - $device_gap + ($kind eq "ring" ? 2.5 : 0.5)}]
            lappend wells [list $kind $start $stop $well_top]
            set cursor [expr {$stop + $device_gap}]
        }
        array {
            set array_info [m2m3_array $cursor 0.0]
            set cursor [expr {[lindex $array_info 2] + $device_gap}]
            set row_top [expr {max($row_top, [lindex $array_info 3])}]
        }
        default {row_item $kind $item}
    }
}
set row_east $cursor

# ----------------------------------------------------------------------------
# Supply rail, n-wells and ring
# ----------------------------------------------------------------------------

set rail_y1 [expr {$row_top + 2.0}]
set rail_y2 [expr {$rail_y1 + 2.0}]
set rail_mid [expr {($rail_y1 + $rail_y2) / 2.0}]
rect m3 0 $rail_y1 $row_east $rail_y2

# Each well is tied just above its devices, within the latch-up distance of
# every PMOS diffusion, and the tie reaches the rail on Metal3.
foreach well $wells {
    lassign $well kind x1 x2 well_top
    set tie_y1 [expr {$well_top + 1.0}]
    set tie_y2 [expr {$tie_y1 + $tap_width}]
    set bottom [expr {$kind eq "ring" ? -2.8 : -0.8}]
    rect nwell $x1 $bottom $x2 [expr {$tie_y2 + 0.5}]
    tap n [expr {$x1 + 0.4}] $tie_y1 [expr {$x2 - 0.4}] $tie_y2
    tap_ties [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] [expr {($tie_y1 + $tie_y2) / 2.0}]
    # Straps, not one sheet, to stay under the Metal3 width that needs slits
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.4} {set x [expr {$x + 12.0}]} {
        rect m3 $x [expr {($tie_y1 + $tie_y2) / 2.0 - 0.2}] [expr {min($x + 3.0, $x2 - 0.4)}] $rail_y2
    }
    if {$kind eq "ring"} {
        # Tap ring of the follower supply well
        tap n [expr {$x1 + 0.4}] -2.4 [expr {$x1 + 0.4 + $tap_width}] $tie_y2
        tap n [expr {$x2 - 0.4 - $tap_width}] -2.4 [expr {$x2 - 0.4}] $tie_y2
        tap n [expr {$x1 + 0.4}] -2.4 [expr {$x2 - 0.4}] [expr {-2.4 + $tap_width}]
    }
}

# Rail to the channel past the east end of the row
lane_fixed VDD $row_east [expr {$row_east + 2.0}] $rail_y2 4
rect m4 $row_east $rail_y1 [expr {$row_east + 2.0}] $rail_y2
via 3 [expr {$row_east + 0.05}] [expr {$rail_y1 + 0.05}] [expr {$row_east + 1.95}] [expr {$rail_y2 - 0.05}]
rect m3 $row_east $rail_y1 [expr {$row_east + 2.0}] $rail_y2

# RF_OUT leaves on the north edge on Metal5, above the rail and its lanes
lassign $array_info ax1 ay1 ax2 ay2 out_x out_w
set north_edge [expr {$rail_y2 + 2.0}]
via 4 $out_x [expr {$ay2 - 0.45}] [expr {$out_x + $out_w}] [expr {$ay2 - 0.05}]
rect m4 $out_x [expr {$ay2 - 0.5}] [expr {$out_x + $out_w}] $ay2
rect m5 $out_x [expr {$ay2 - 0.5}] [expr {$out_x + $out_w}] $north_edge

# ----------------------------------------------------------------------------
# MIM row
# ----------------------------------------------------------------------------

# Tracks first, so the MIM row knows where the channel ends
set used_nets {}
foreach entry $lanes {lappend used_nets [lindex $entry 0]}
foreach net {RF_IN G2 VB1 VSS VDD P5} {lappend used_nets $net}
set track_y [expr {-4.0}]
set tracks [dict create]
set last_space $track_space
foreach net $track_order {
    if {[lsearch $used_nets $net] < 0} continue
    set width [net_width $net $track_width]
    set space [expr {[lsearch $signal_nets $net] >= 0 ? $rf_space : $track_space}]
    if {[dict size $tracks] > 0} {set track_y [expr {$track_y - max($space, $last_space)}]}
    dict set tracks $net [list [expr {$track_y - $width}] $track_y]
    set track_y [expr {$track_y - $width}]
    set last_space $space
}
set track_y [expr {$track_y - $track_space}]

# Local straps over the west to east span of their lanes
set local_spans {}
foreach net $local_nets {
    if {[lsearch $used_nets $net] < 0} continue
    set width [net_width $net $track_width]
    if {$local_top - $width < -4.0 + $track_space} {error "lna_core: local strap of $net needs more room above VSS"}
    set xs {}
    foreach entry $lanes {if {[lindex $entry 0] eq $net} {lappend xs [lindex $entry 1] [lindex $entry 2]}}
    set xs [lsort -real $xs]
    foreach other $local_spans {
        lassign $other other_net ox1 ox2
        if {[lindex $xs 0] < $ox2 + 1.0 && [lindex $xs end] > $ox1 - 1.0} {
            error "lna_core: local strap of $net meets the strap of $other_net"
        }
    }
    lappend local_spans [list $net [lindex $xs 0] [lindex $xs end]]
    dict set tracks $net [list [expr {$local_top - $width}] $local_top]
}
foreach net [lsort -unique $used_nets] {
    if {![dict exists $tracks $net]} {error "lna_core: net $net has no channel track"}
}
set channel_bottom $track_y

# Substrate ties under the VSS track
lassign [dict get $tracks VSS] vss_y1 vss_y2
set vss_mid [expr {($vss_y1 + $vss_y2) / 2.0}]

set cap_top [expr {$channel_bottom - 1.0 - 3.6}]
set mim_plan {CA 2 west CB1 4 east CBP 1 east}

# C_A ends under the array's G2 collector, so that its bottom-plate lane
# continues the collector lane straight through the channel
lassign $array_info ax1 ay1 ax2 ay2 out_x out_w g2_x g2_w
set ca_columns [lindex $mim_plan [expr {[lsearch -exact $mim_plan CA] + 1}]]
set ca_plate [expr {[size [lindex [array_units CA] 0] w] + 1.2}]
set ca_width [expr {($ca_columns - 1) * ($ca_plate + $cap_gap - 1.6) + $ca_plate}]
set cap_x [expr {$g2_x + $g2_w + 1.0 - $ca_width}]
foreach {base columns side} $mim_plan {
    set first [lindex [array_units $base] 0]
    set plate [expr {[size $first w] + 1.2}]
    set pitch [expr {$plate + $cap_gap - 1.6}]
    set rows [expr {int(ceil([llength [array_units $base]] / double($columns)))}]
    set height [expr {($rows - 1) * $pitch + $plate}]
    set extent [cap_array $base $columns $cap_x [expr {$cap_top - $height}] 1 $side]
    set cap_x [expr {[lindex $extent 2] + 4.0}]
    if {$base eq "CA"} {set cap_x [expr {max($cap_x, $out_x + $out_w + 4.0)}]}
}

# A device left out of both plans would otherwise pass silently until LVS
foreach name [dict keys $devices] {
    if {[lsearch -exact $drawn $name] < 0} {error "lna_core: $name has no place in row_plan or mim_plan"}
}

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

set west_edge -3.0
set east_edge [expr {max($row_east + 4.0, $cap_x)}]

foreach net [dict keys $tracks] {
    set xs {}
    foreach entry $lanes {
        lassign $entry lane_net x1 x2
        if {$lane_net eq $net} {lappend xs $x1 $x2}
    }
    set xs [lsort -real $xs]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {[lsearch $west_ports $net] >= 0} {set x1 $west_edge}
    if {[lsearch $east_ports $net] >= 0} {set x2 $east_edge}
    if {$net eq "VSS"} {set x1 $west_edge}
    if {$x2 - $x1 < 2.0} {set x2 [expr {$x1 + 2.0}]}
    lassign [dict get $tracks $net] y1 y2
    rect m3 $x1 $y1 $x2 $y2
}

foreach entry $lanes {
    lassign $entry net x1 x2 ystart layer
    lassign [dict get $tracks $net] y1 y2
    if {$ystart > $y2} {
        rect m$layer $x1 $y1 $x2 $ystart
    } else {
        rect m$layer $x1 $ystart $x2 $y2
    }
    set vx1 [expr {$x1 + 0.05}]
    set vx2 [expr {$x2 - 0.05}]
    set vy1 [expr {$y1 + 0.05}]
    set vy2 [expr {$y2 - 0.05}]
    if {$layer == 5} {via 4 $vx1 $vy1 $vx2 $vy2}
    via 3 $vx1 $vy1 $vx2 $vy2
}

# VSS sheet from the array's south row down to the VSS track, on a Metal3
# apron that widens the track under the array
lassign $array_sheet sheet_x1 sheet_x2 sheet_y2
rect m4 $sheet_x1 $vss_y1 $sheet_x2 $sheet_y2
rect m3 $sheet_x1 $vss_y1 $sheet_x2 $ay1
via_columns 3 [expr {$sheet_x1 + 0.05}] [expr {$vss_y1 + 0.05}] [expr {$sheet_x2 - 0.05}] [expr {$ay1 - 0.05}]

tap p $west_edge [expr {$vss_mid - $tap_width / 2.0}] $east_edge [expr {$vss_mid + $tap_width / 2.0}]
tap_ties $west_edge $east_edge $vss_mid

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

# RF_IN enters on M1's source plate itself, the shortest strap to the input.
# The lead is Metal2, Metal3 and Metal5 in parallel, with a Metal4 pad at
# the edge to join them, since M1's gate lane crosses the lead on Metal4.
lassign [dict get $source_bands M1] m1_x1 m1_y1 m1_y2 m1_x2
set pad_x2 $m1_x1
foreach entry $lanes {
    lassign $entry lane_net x1
    if {$x1 > $west_edge && $x1 < $pad_x2} {set pad_x2 $x1}
}
set pad_x2 [expr {$pad_x2 - 0.3}]
foreach layer {m2 m3 m5} {rect $layer $west_edge $m1_y1 $m1_x1 $m1_y2}
rect m4 $west_edge $m1_y1 $pad_x2 $m1_y2
via_columns 2 [expr {$west_edge + 0.05}] [expr {$m1_y1 + 0.05}] [expr {$m1_x1 - 0.24}] [expr {$m1_y2 - 0.05}]
foreach level {3 4} {
    via_columns $level [expr {$west_edge + 0.05}] [expr {$m1_y1 + 0.05}] [expr {$pad_x2 - 0.05}] [expr {$m1_y2 - 0.05}]
}

set port_order {VDD VSS RF_IN RF_OUT EN SETTLE VB1 VBA VBD VBF VBP}
set index 1
foreach net $port_order {
    if {$net eq "RF_OUT"} {
        box values [snap $out_x] [snap [expr {$north_edge - 0.5}]] [snap [expr {$out_x + $out_w}]] [snap $north_edge]
        label $net n m5
    } else {
        lassign [dict get $tracks $net] y1 y2
        if {$net eq "RF_IN"} {lassign [list $m1_y1 $m1_y2] y1 y2}
        if {[lsearch $west_ports $net] >= 0} {
            box values [snap $west_edge] [snap $y1] [snap [expr {$west_edge + 0.5}]] [snap $y2]
            label $net w m3
        } else {
            box values [snap [expr {$east_edge - 0.5}]] [snap $y1] [snap $east_edge] [snap $y2]
            label $net e m3
        }
    }
    port make $index
    incr index
}

# Inner nets, for probes and for the extraction's names
foreach net {X Y G2 G3 G4 S4 HF HD P5 FB ENB SETTLEB} {
    if {![dict exists $tracks $net]} continue
    lassign [dict get $tracks $net] y1 y2
    set xs {}
    foreach entry $lanes {if {[lindex $entry 0] eq $net} {lappend xs [lindex $entry 1]}}
    set x [lindex [lsort -real $xs] 0]
    box values [snap $x] [snap $y1] [snap [expr {$x + 0.3}]] [snap $y2]
    label $net c m3
}

# ----------------------------------------------------------------------------
# Strap description for layout/strap_resistance.py
# ----------------------------------------------------------------------------

set straps [open "[file rootname [file rootname $gds_file]].straps" w]
puts $straps "strap RF_IN"
puts $straps "probe m3 [expr {$west_edge + 0.05}] [expr {($m1_y1 + $m1_y2) / 2.0}]"
puts $straps "window $west_edge [expr {$m1_y1 - 2.0}] [expr {$m1_x2 + 2.0}] [expr {$m1_y2 + 2.0}]"
puts $straps "terminal m1 $m1_x1 [expr {$m1_y1 - 0.1}] $m1_x2 [expr {$m1_y2 + 0.2}]"
puts $straps "destination m3 $west_edge $m1_y1 [expr {$west_edge + 0.1}] $m1_y2"
puts $straps "strap M2_source"
puts $straps "probe m3 [expr {$sheet_x1 + 1.0}] $vss_mid"
puts $straps "window [expr {$ax1 - 1.0}] $vss_y1 [expr {$ax2 + 1.0}] [expr {$ay2 + 1.0}]"
foreach box $m2_boxes {puts $straps "terminal m1 $box"}
puts $straps "destination m3 [expr {$ax1 - 1.0}] $vss_y1 [expr {$ax2 + 1.0}] $vss_y2"
close $straps

select top cell
puts "lna_core: [box values] um"
gds write $gds_file
quit -noprompt
