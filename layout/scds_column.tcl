# ============================================================================
# scds_column.tcl  Layout of the SCDS column cell
# ============================================================================

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# Distance from a MOS gencell's bounding box to the centre line of its guard
# ring (well surround of the tap plus half a contact)
set ring_inset 0.265

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc paint_centered {layer x y width height} {
    paint_box $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc hwire {layer x1 x2 y width} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    paint_box $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    paint_box $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc mcon_at {x y} {
    paint_centered locali $x $y 0.17 0.17
    paint_centered metal1 $x $y 0.29 0.29
    paint_centered mcon   $x $y 0.17 0.17
}

# Narrow patches (0.26 wide) let two vias sit on strips 0.44 apart
proc via1_at {x y {width 0.32} {height 0.32}} {
    paint_centered metal1 $x $y $width $height
    paint_centered metal2 $x $y $width $height
    paint_centered via1   $x $y 0.26 0.26
}

proc via2_at {x y} {
    paint_centered metal2 $x $y 0.37 0.37
    paint_centered metal3 $x $y 0.37 0.37
    paint_centered via2   $x $y 0.28 0.28
}

proc via3_at {x y} {
    paint_centered metal3 $x $y 0.44 0.44
    paint_centered metal4 $x $y 0.44 0.44
    paint_centered via3   $x $y 0.32 0.32
}

# Ports are numbered in the schematic's order
proc pin {name layer x1 y1 x2 y2} {
    set order {VDD VSS COL IBIAS IREF VCLAMP CLAMP SEL OUT}
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $order $name] + 1}]
}

# ----------------------------------------------------------------------------
# Device generation and geometry
# ----------------------------------------------------------------------------

# Generate each device at its own spot, since Magic refuses to place a copy
# exactly on top of another
set spare_x 200
proc make_device {name key {fingers {}} {options {}}} {
    global device geometry spare_x
    set size $device($key)
    set kind [dict get $size kind]
    set w    [dict get $size w]
    set l    [dict get $size l]
    set nf   [dict get $size nf]
    if {$fingers ne {}} {set nf $fingers}
    box values ${spare_x}um 0um ${spare_x}um 0um
    set spare_x [expr {$spare_x + 50}]
    if {$kind eq "cap_mim_m3_1"} {
        magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l
    } else {
        magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf {*}$options
    }
    set geometry($name) [dict create kind $kind w $w l $l nf $nf]
    return $name
}

proc instance_box {name} {
    select cell $name
    set result [box values]
    select clear
    return $result
}

proc instance_width {name} {
    lassign [instance_box $name] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc instance_height {name} {
    lassign [instance_box $name] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

proc place {name x y} {
    select cell $name
    move to [on_grid $x]um [on_grid $y]um
    select clear
}

# Ring centre lines of a MOS gencell, or its box shrunk by the well surround
proc ring_box {name} {
    global ring_inset
    lassign [instance_box $name] x1 y1 x2 y2
    return [list [expr {$x1 + $ring_inset}] [expr {$y1 + $ring_inset}] \
                 [expr {$x2 - $ring_inset}] [expr {$y2 - $ring_inset}]]
}

proc ring_width {name} {
    lassign [ring_box $name] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc ring_height {name} {
    lassign [ring_box $name] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

proc place_ring {name x y} {
    global ring_inset
    place $name [expr {$x - $ring_inset}] [expr {$y - $ring_inset}]
}

proc center_x {name} {
    lassign [instance_box $name] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

proc center_y {name} {
    lassign [instance_box $name] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc finger_pitch {name} {
    global geometry
    return [expr {[dict get $geometry($name) l] + 0.29}]
}

# Source and drain strips count from 0 at the left, even strips being drains
proc strip_x {name k} {
    global geometry
    set nf [dict get $geometry($name) nf]
    return [expr {[center_x $name] + ($k - $nf / 2.0) * [finger_pitch $name]}]
}

proc gate_x {name i} {
    global geometry
    set nf [dict get $geometry($name) nf]
    return [expr {[center_x $name] + ($i + 0.5 - $nf / 2.0) * [finger_pitch $name]}]
}

proc gate_right {name} {
    global geometry
    set nf [dict get $geometry($name) nf]
    return [expr {[gate_x $name [expr {$nf - 1}]] + [dict get $geometry($name) l] / 2.0}]
}

# Centre of the metal1 bar over the top or bottom poly contacts
proc gate_bar_y {name side} {
    global geometry
    set w [dict get $geometry($name) w]
    if {[string match pfet* [dict get $geometry($name) kind]]} {
        set offset [expr {$w / 2.0 + 0.32}]
    } else {
        set offset [expr {$w / 2.0 + 0.275}]
    }
    if {$side eq "top"} {
        return [expr {[center_y $name] + $offset}]
    }
    return [expr {[center_y $name] - $offset}]
}

# Metal1 strips end half a finger width from the centre
proc strip_top {name} {
    global geometry
    return [expr {[center_y $name] + [dict get $geometry($name) w] / 2.0}]
}

proc strip_bottom {name} {
    global geometry
    return [expr {[center_y $name] - [dict get $geometry($name) w] / 2.0}]
}

# Metal2 straps over the lower and upper halves of the diffusion
proc drain_strap_y {name} {
    global geometry
    return [expr {[center_y $name] - [dict get $geometry($name) w] / 4.0}]
}

proc source_strap_y {name} {
    global geometry
    return [expr {[center_y $name] + [dict get $geometry($name) w] / 4.0}]
}

proc tie_strip_to_ring {name k side} {
    set x [strip_x $name $k]
    lassign [ring_box $name] x1 y1 x2 y2
    if {$side eq "right"} {set ring $x2} else {set ring $x1}
    hwire locali $x $ring [center_y $name] 0.17
}

proc bridge_strip_to_gate {name k side} {
    set x [strip_x $name $k]
    if {$k == 0} {set gate 0} else {set gate [expr {$k - 1}]}
    if {$side eq "top"} {
        set bar [gate_bar_y $name top]
        vwire metal1 $x [expr {[strip_top $name] - 0.1}] $bar 0.23
    } else {
        set bar [gate_bar_y $name bottom]
        vwire metal1 $x [expr {[strip_bottom $name] + 0.1}] $bar 0.23
    }
    hwire metal1 $x [gate_x $name $gate] $bar 0.23
}

# ----------------------------------------------------------------------------
# Cell and sizes
# ----------------------------------------------------------------------------

source $env(SIZES)

# Start from an empty cell, as load would read a .mag left by an earlier run
foreach stale [glob -nocomplain scds_column.mag] {file delete $stale}
cellname rename (UNNAMED) scds_column
load scds_column
units microns
snap internal

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Fold MLOAD into rows as wide as MSRC when its finger count divides evenly
set row_fingers  [dict get $device(MSRC) nf]
set load_fingers [dict get $device(MLOAD) nf]
set load_rows    1
for {set fold $row_fingers} {$fold >= 1} {incr fold -1} {
    if {$load_fingers % $fold == 0} {
        set load_rows [expr {$load_fingers / $fold}]
        break
    }
}

# Abutted devices share a guard ring side. Only one of them draws contacts
# there, since two cut arrays of different length would not line up.
set load_names {}
for {set row 1} {$row <= $load_rows} {incr row} {
    if {$row == 1} {set options {}} else {set options {gtc 0}}
    lappend load_names [make_device MLOAD_$row MLOAD [expr {$load_fingers / $load_rows}] $options]
}
make_device MSRC  MSRC  {} {gtc 0}
make_device MBIAS MBIAS {} {glc 0}
make_device MREF  MREF  {} {glc 0}
make_device MBUF  MBUF
make_device CH    CH

set nfet_row {MCLN MCIN MSIN MSLN}
set pfet_row {MCLP MCIP MSIP MSLP}
foreach name [concat $nfet_row $pfet_row] {
    if {$name in {MCLN MCLP}} {set options {}} else {set options {glc 0}}
    make_device $name $name {} $options
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Columns of the mirror block
set mirror_left  $ring_inset
set mirror_split $mirror_left
foreach name [concat $load_names MSRC] {
    set mirror_split [expr {max($mirror_split, $mirror_left + [ring_width $name])}]
}
set side_width   [expr {max([ring_width MBIAS], [ring_width MREF])}]
set mirror_right [expr {$mirror_split + $side_width}]

# Trunks run in metal3 over the MBUF strips and gate, clear of the capacitor
set mbuf_width   [instance_width MBUF]
set mbuf_half    [expr {[finger_pitch MBUF] / 2.0}]
set trunk_clear  [expr {[instance_width CH] + 0.6}]
set cell_right   [expr {max($mirror_right + $ring_inset,
                            $trunk_clear + $mbuf_width / 2.0 + $mbuf_half)}]
set mbuf_left    [expr {$cell_right - $mbuf_width}]
set mbuf_x       [expr {$mbuf_left + $mbuf_width / 2.0}]
set trunk_vss    [expr {$mbuf_x - $mbuf_half}]
set trunk_vdd    $mbuf_x
set trunk_buf    [expr {$mbuf_x + $mbuf_half}]
set trunk_width  0.4

# Switch block sits left of the trunks, below the capacitor
set switch_right [expr {$trunk_vss - 0.8}]
set switch_width 0
foreach name $nfet_row {
    set switch_width [expr {$switch_width + [ring_width $name]}]
}
set switch_left  [expr {$switch_right - $switch_width}]

# Rows from the bottom edge up. The capacitor keeps 1.34 um from the X island
# (capm.11) and the mirror well 1.27 um from the MBUF well (nwell.2a).
set invert_wire_y 0.45
set pfet_bottom   1.0
set pfet_height   0
foreach name $pfet_row {
    set pfet_height [expr {max($pfet_height, [ring_height $name])}]
}
set pfet_top      [expr {$pfet_bottom + $pfet_height}]
set nfet_bottom   [expr {$pfet_top + 1.0}]
set nfet_height   0
foreach name $nfet_row {
    set nfet_height [expr {max($nfet_height, [ring_height $name])}]
}
set nfet_top      [expr {$nfet_bottom + $nfet_height}]
set x_wire_y      [expr {$nfet_top + 0.5}]
set cap_bottom    [expr {$x_wire_y + 1.6}]
set cap_top       [expr {$cap_bottom + [instance_height CH]}]
set mbuf_top      [expr {$cap_bottom + [instance_height MBUF]}]
set mirror_bottom [expr {max($cap_top, $mbuf_top) + 1.3 + $ring_inset}]

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

set x $switch_left
foreach nfet $nfet_row pfet $pfet_row {
    place_ring $nfet $x $nfet_bottom
    place_ring $pfet $x $pfet_bottom
    set x [expr {$x + [ring_width $nfet]}]
}

place CH   0 $cap_bottom
place MBUF $mbuf_left $cap_bottom

# MSRC and MBIAS share the bottom row, MLOAD rows above, MREF at the top
place_ring MSRC  $mirror_left  $mirror_bottom
place_ring MBIAS $mirror_split $mirror_bottom
set y [expr {$mirror_bottom + [ring_height MSRC]}]
foreach name [lreverse $load_names] {
    place_ring $name $mirror_left $y
    set y [expr {$y + [ring_height $name]}]
}
set mirror_top $y
place_ring MREF $mirror_split [expr {$mirror_top - [ring_height MREF]}]
set cell_top [expr {$mirror_top + $ring_inset}]

# One well over the whole mirror block
paint_box nwell 0 [expr {$mirror_bottom - $ring_inset}] $cell_right $cell_top

# ----------------------------------------------------------------------------
# Mirror block
# ----------------------------------------------------------------------------

set strap_width 0.32

# Strip vias and straps of each row
set source_reach [expr {max($trunk_vdd, [strip_x MREF 1], [strip_x MBIAS 1])}]
foreach name [concat $load_names MSRC] {
    set nf [dict get $geometry($name) nf]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            via1_at [strip_x $name $k] [drain_strap_y $name]
        } else {
            via1_at [strip_x $name $k] [source_strap_y $name]
        }
    }
    hwire metal2 [strip_x $name 0] [strip_x $name $nf] [drain_strap_y $name] $strap_width
    hwire metal2 [strip_x $name 0] $source_reach [source_strap_y $name] $strap_width
    via2_at $trunk_vdd [source_strap_y $name]
    mcon_at $mirror_split [source_strap_y $name]
    via1_at $mirror_split [source_strap_y $name]
}

# Gate bars joined along the left ring into IBIAS
set ibias_rows [concat $load_names MSRC]
foreach name $ibias_rows {
    set bar_y [gate_bar_y $name top]
    hwire metal1 $mirror_left [gate_right $name] $bar_y 0.23
}
vwire metal1 $mirror_left [gate_bar_y MSRC top] [gate_bar_y [lindex $load_names 0] top] 0.3

# MBIAS diode beside MSRC
via1_at [strip_x MBIAS 1] [source_strap_y MSRC]
hwire metal1 [gate_right MSRC] [gate_right MBIAS] [gate_bar_y MBIAS top] 0.23
bridge_strip_to_gate MBIAS 0 top

# MREF diode, source dropped to the top MLOAD strap
set top_load [lindex $load_names 0]
via1_at [strip_x MREF 1] [center_y MREF]
vwire metal2 [strip_x MREF 1] [center_y MREF] [source_strap_y $top_load] $strap_width
bridge_strip_to_gate MREF 0 top

# COL and BUF drain straps
set trunk_col [expr {($mirror_left + $mirror_split) / 2.0}]
foreach name $load_names {
    via2_at $trunk_col [drain_strap_y $name]
}
hwire metal2 [strip_x MSRC 0] $trunk_buf [drain_strap_y MSRC] $strap_width
via2_at $trunk_buf [drain_strap_y MSRC]

# ----------------------------------------------------------------------------
# Source follower and hold capacitor
# ----------------------------------------------------------------------------

set mbuf_y [center_y MBUF]
via1_at [strip_x MBUF 0] $mbuf_y
via2_at [strip_x MBUF 0] $mbuf_y
via1_at [strip_x MBUF 1] $mbuf_y
via2_at [strip_x MBUF 1] $mbuf_y
tie_strip_to_ring MBUF 1 right

# X leaves the top plate downwards to a metal3 island below the bottom plate,
# on the drop to MCLN or well clear of it to leave no metal2 notch
lassign [instance_box CH] cap_x1 cap_y1 cap_x2 cap_y2
set cap_w       [dict get $device(CH) w]
set plate_left  [expr {$cap_x1 + 0.395}]
set plate_right [expr {$cap_x1 + 0.2 + $cap_w - 0.195}]
set x_strip     [strip_x MCLN 0]
set island_x    [expr {min(max($x_strip, $plate_left + 0.5), $plate_right - 0.5)}]
set offset      [expr {$island_x - $x_strip}]
if {$offset != 0 && abs($offset) < 0.6} {
    set island_x [expr {$offset > 0 ? $x_strip + 0.6 : $x_strip - 0.6}]
}
vwire metal4 $island_x [expr {$cap_y1 + 1.0}] $x_wire_y 0.5
paint_centered metal3 $island_x $x_wire_y 0.6 0.6
via3_at $island_x $x_wire_y
via2_at $island_x $x_wire_y

set mbuf_gate_y [gate_bar_y MBUF bottom]
via1_at $mbuf_x $mbuf_gate_y
vwire metal2 $mbuf_x $mbuf_gate_y $x_wire_y 0.3

# ----------------------------------------------------------------------------
# Switches and inverters
# ----------------------------------------------------------------------------

# Gate bars of minimum devices fall short of the metal1 minimum area
set narrow 0.26
foreach name [concat $nfet_row $pfet_row] {
    hwire metal1 [expr {[gate_x $name 0] - 0.2}] [expr {[gate_x $name 0] + 0.2}] [gate_bar_y $name top] 0.23
    hwire metal1 [expr {[gate_x $name 0] - 0.2}] [expr {[gate_x $name 0] + 0.2}] [gate_bar_y $name bottom] 0.23
}
foreach name [concat $nfet_row $pfet_row] {
    via1_at [strip_x $name 0] [center_y $name] $narrow 0.32
}
foreach name {MCLN MSLN MCLP MSLP} {
    via1_at [strip_x $name 1] [center_y $name] $narrow 0.32
}
foreach name {MCIN MSIN MCIP MSIP} {
    tie_strip_to_ring $name 1 right
}

# X to the transmission gate
hwire metal2 $x_strip $mbuf_x $x_wire_y 0.3
vwire metal2 $x_strip $x_wire_y [center_y MCLP] $narrow

# Drain and source columns between the rows
foreach nfet {MCIN MSIN MSLN} pfet {MCIP MSIP MSLP} {
    vwire metal2 [strip_x $nfet 0] [center_y $nfet] [center_y $pfet] $narrow
}
vwire metal2 [strip_x MSLN 1] [center_y MSLN] [center_y MSLP] $narrow

# CLAMP and SEL gates
hwire metal1 0 [gate_x MCIN 0] [gate_bar_y MCLN top] 0.23
hwire metal1 [gate_x MSIN 0] $cell_right [gate_bar_y MSLN top] 0.23
foreach nfet {MCIN MSIN} pfet {MCIP MSIP} {
    vwire metal1 [gate_x $nfet 0] [gate_bar_y $nfet bottom] [gate_bar_y $pfet top] 0.23
}

# CLAMPB and SELB under the pfet row
foreach inverter {MCIP MSIP} switch {MCLP MSLP} {
    set drain [strip_x $inverter 0]
    vwire metal2 $drain [center_y $inverter] $invert_wire_y $narrow
    via1_at $drain $invert_wire_y $narrow 0.32
    hwire metal1 $drain [gate_x $switch 0] $invert_wire_y 0.26
    vwire metal1 [gate_x $switch 0] $invert_wire_y [gate_bar_y $switch bottom] 0.23
}

# Ring ties and BUF
lassign [ring_box MSLN] nx1 ny1 nx2 ny2
set vss_tie_y [expr {[center_y MSLN] - 0.6}]
mcon_at $nx2 $vss_tie_y
via1_at $nx2 $vss_tie_y
hwire metal2 $nx2 $trunk_vss $vss_tie_y 0.3
via2_at $trunk_vss $vss_tie_y

set vdd_tie_y [center_y MSLP]
mcon_at $nx2 $vdd_tie_y
via1_at $nx2 $vdd_tie_y
hwire metal2 $nx2 $trunk_vdd $vdd_tie_y 0.3
via2_at $trunk_vdd $vdd_tie_y

set buf_y [center_y MSLN]
hwire metal2 [strip_x MSLN 1] $trunk_buf $buf_y 0.3
via2_at $trunk_buf $buf_y

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------

set pin_depth 0.6
set pin_y     [expr {$cell_top - $pin_depth / 2.0}]
vwire metal3 $trunk_vss $vss_tie_y $pin_y $trunk_width
vwire metal3 $trunk_vdd $vdd_tie_y [source_strap_y $top_load] $trunk_width
vwire metal3 $trunk_buf $buf_y [drain_strap_y MSRC] $trunk_width
vwire metal3 $trunk_col [expr {$cap_y2 - 0.5}] $pin_y $trunk_width
via2_at $trunk_vss $pin_y
via2_at $trunk_col $pin_y

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

set vdd_pin_x [expr {[strip_x $top_load 1] + 0.6}]
set iref_x    [gate_x MREF 0]
set iref_bar  [gate_bar_y MREF top]
via1_at $iref_x $iref_bar

pin VDD  metal2 [expr {$vdd_pin_x - 0.2}] [source_strap_y $top_load] [expr {$vdd_pin_x + 0.2}] $cell_top
pin COL  metal2 [expr {$trunk_col - 0.2}] [expr {$cell_top - $pin_depth}] [expr {$trunk_col + 0.2}] $cell_top
pin IREF metal2 [expr {$iref_x - 0.2}] $iref_bar [expr {$iref_x + 0.2}] $cell_top
pin VSS  metal2 [expr {$trunk_vss - 0.2}] [expr {$cell_top - $pin_depth}] [expr {$trunk_vss + 0.2}] $cell_top

set ibias_y [gate_bar_y MSRC top]
pin IBIAS metal1 0 [expr {$ibias_y - 0.15}] [expr {$mirror_left + 0.15}] [expr {$ibias_y + 0.15}]

set clamp_y [gate_bar_y MCLN top]
pin CLAMP metal1 0 [expr {$clamp_y - 0.115}] 0.4 [expr {$clamp_y + 0.115}]
set sel_y [gate_bar_y MSLN top]
pin SEL metal1 [expr {$cell_right - 0.4}] [expr {$sel_y - 0.115}] $cell_right [expr {$sel_y + 0.115}]

set vclamp_x [strip_x MCLN 1]
vwire metal2 $vclamp_x [center_y MCLN] 0 $narrow
pin VCLAMP metal2 [expr {$vclamp_x - $narrow / 2.0}] 0 [expr {$vclamp_x + $narrow / 2.0}] 0.3
set out_x [strip_x MSLN 0]
vwire metal2 $out_x [center_y MSLP] 0 $narrow
pin OUT metal2 [expr {$out_x - $narrow / 2.0}] 0 [expr {$out_x + $narrow / 2.0}] 0.3

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "scds_column: [box values] um"
select clear
save scds_column
writeall force
gds write ../gds/scds_column.gds
quit -noprompt
