# ============================================================================
# scds_column.tcl  Layout of the SCDS column cell
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]
namespace import dawnlog::*
read_sizes

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

open_cell scds_column
units microns
snap internal

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Fold MLOAD into rows as wide as MSRC when its finger count divides evenly
set row_fingers  [dict get [size MSRC] nf]
set load_fingers [dict get [size MLOAD] nf]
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

# COL's trunk comes down onto the bottom plate, so a small capacitor moves
# right until the trunk lands on it
set trunk_col [expr {($mirror_left + $mirror_split) / 2.0}]
set cap_x     [on_grid [expr {max(0.0, $trunk_col + 1.0 - [instance_width CH])}]]
set cap_right [expr {$cap_x + [instance_width CH]}]

# Trunks run in metal3 over MBUF's first drain, first gate and first source,
# clear of the capacitor. MBUF stays right of the capacitor, since its strap
# vias would otherwise fall under the plate (capm.8).
set mbuf_width   [instance_width MBUF]
set mbuf_pitch   [finger_pitch MBUF]
set mbuf_fingers [dict get $geometry(MBUF) nf]
set trunk_clear  [expr {$cap_right + 0.6}]
set mbuf_reach   [expr {$mbuf_width / 2.0 + $mbuf_fingers * $mbuf_pitch / 2.0}]
set cell_right   [expr {max($mirror_split + $ring_inset, $trunk_clear + $mbuf_reach,
                            $cap_right + $mbuf_width)}]
set mbuf_left    [expr {$cell_right - $mbuf_width}]
set mbuf_x       [expr {$mbuf_left + $mbuf_width / 2.0}]
set trunk_vss    [expr {$mbuf_x - $mbuf_fingers * $mbuf_pitch / 2.0}]
set trunk_vdd    [expr {$trunk_vss + $mbuf_pitch / 2.0}]
set trunk_buf    [expr {$trunk_vss + $mbuf_pitch}]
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

place CH   $cap_x $cap_bottom
place MBUF $mbuf_left $cap_bottom

# MSRC on the bottom row, MLOAD rows above
place_ring MSRC  $mirror_left  $mirror_bottom
set y [expr {$mirror_bottom + [ring_height MSRC]}]
foreach name [lreverse $load_names] {
    place_ring $name $mirror_left $y
    set y [expr {$y + [ring_height $name]}]
}
set mirror_top $y
set cell_top [expr {$mirror_top + $ring_inset}]

# One well over the whole mirror block
rect nwell 0 [expr {$mirror_bottom - $ring_inset}] [expr {$mirror_split + $ring_inset}] $cell_top

# ----------------------------------------------------------------------------
# Mirror block
# ----------------------------------------------------------------------------

set strap_width 0.32

# Strip vias and straps of each row
set source_reach [expr {max($trunk_vdd, $mirror_split)}]
foreach name [concat $load_names MSRC] {
    set nf [dict get $geometry($name) nf]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            via1_pad [strip_x $name $k] [drain_strap_y $name]
        } else {
            via1_pad [strip_x $name $k] [source_strap_y $name]
        }
    }
    line metal2 $strap_width [strip_x $name 0] [drain_strap_y $name] [strip_x $name $nf] [drain_strap_y $name] flush
    line metal2 $strap_width [strip_x $name 0] [source_strap_y $name] $source_reach [source_strap_y $name] flush
    via2 $trunk_vdd [source_strap_y $name]
    mcon $mirror_split [source_strap_y $name]
    via1_pad $mirror_split [source_strap_y $name]
}

# Gate bars joined along the left ring into IBIAS
set ibias_rows [concat $load_names MSRC]
foreach name $ibias_rows {
    set bar_y [gate_bar_y $name top]
    line metal1 0.23 $mirror_left $bar_y [gate_right $name] $bar_y flush
}
line metal1 0.3 $mirror_left [gate_bar_y MSRC top] $mirror_left [gate_bar_y [lindex $load_names 0] top] flush

set top_load [lindex $load_names 0]

# COL and BUF drain straps
foreach name $load_names {
    via2 $trunk_col [drain_strap_y $name]
}
line metal2 $strap_width [strip_x MSRC 0] [drain_strap_y MSRC] $trunk_buf [drain_strap_y MSRC] flush
via2 $trunk_buf [drain_strap_y MSRC]

# ----------------------------------------------------------------------------
# Source follower and hold capacitor
# ----------------------------------------------------------------------------

# Drains joined on a lower strap, sources on an upper one that also ties
# the well on the right ring side
set mbuf_drain_y  [drain_strap_y MBUF]
set mbuf_source_y [source_strap_y MBUF]
set mbuf_ring     [lindex [ring_box MBUF] 2]
for {set k 0} {$k <= $mbuf_fingers} {incr k} {
    if {$k % 2 == 0} {
        via1_pad [strip_x MBUF $k] $mbuf_drain_y
    } else {
        via1_pad [strip_x MBUF $k] $mbuf_source_y
    }
}
set last_drain [expr {$mbuf_fingers - $mbuf_fingers % 2}]
if {$last_drain > 0} {
    line metal2 $strap_width $trunk_vss $mbuf_drain_y [strip_x MBUF $last_drain] $mbuf_drain_y flush
}
line metal2 $strap_width $trunk_buf $mbuf_source_y $mbuf_ring $mbuf_source_y flush
via2 $trunk_vss $mbuf_drain_y
via2 $trunk_buf $mbuf_source_y
mcon $mbuf_ring $mbuf_source_y
via1_pad $mbuf_ring $mbuf_source_y

# X leaves the top plate downwards to a metal3 island below the bottom plate,
# on the drop to MCLN or well clear of it to leave no metal2 notch
lassign [instance_box CH] cap_x1 cap_y1 cap_x2 cap_y2
set cap_w       [dict get [size CH] w]
set plate_left  [expr {$cap_x1 + 0.395}]
set plate_right [expr {$cap_x1 + 0.2 + $cap_w - 0.195}]
set x_strip     [strip_x MCLN 0]
set island_x    [expr {min(max($x_strip, $plate_left + 0.5), $plate_right - 0.5)}]
set offset      [expr {$island_x - $x_strip}]
if {$offset != 0 && abs($offset) < 0.6} {
    set island_x [expr {$offset > 0 ? $x_strip + 0.6 : $x_strip - 0.6}]
}
line metal4 0.5 $island_x [expr {$cap_y1 + 1.0}] $island_x $x_wire_y flush
rect metal3 [expr {$island_x - 0.3}] [expr {$x_wire_y - 0.3}] \
            [expr {$island_x + 0.3}] [expr {$x_wire_y + 0.3}]
via3 $island_x $x_wire_y
via2 $island_x $x_wire_y

set mbuf_gate_y [gate_bar_y MBUF bottom]
set mbuf_gate_left [expr {[gate_x MBUF 0] - [dict get $geometry(MBUF) l] / 2.0}]
line metal1 0.23 $mbuf_gate_left $mbuf_gate_y [gate_right MBUF] $mbuf_gate_y flush
via1_pad $mbuf_x $mbuf_gate_y
line metal2 0.3 $mbuf_x $mbuf_gate_y $mbuf_x $x_wire_y flush

# ----------------------------------------------------------------------------
# Switches and inverters
# ----------------------------------------------------------------------------

# Gate bars of minimum devices fall short of the metal1 minimum area
set narrow 0.26
foreach name [concat $nfet_row $pfet_row] {
    line metal1 0.23 [expr {[gate_x $name 0] - 0.2}] [gate_bar_y $name top] [expr {[gate_x $name 0] + 0.2}] [gate_bar_y $name top] flush
    line metal1 0.23 [expr {[gate_x $name 0] - 0.2}] [gate_bar_y $name bottom] [expr {[gate_x $name 0] + 0.2}] [gate_bar_y $name bottom] flush
}
foreach name [concat $nfet_row $pfet_row] {
    via1_pad [strip_x $name 0] [center_y $name] $narrow 0.32
}
foreach name {MCLN MSLN MCLP MSLP} {
    via1_pad [strip_x $name 1] [center_y $name] $narrow 0.32
}
foreach name {MCIN MSIN MCIP MSIP} {
    tie_strip_to_ring $name 1 right
}

# X to the transmission gate, from the island where a small plate leaves it
# left of the switch
line metal2 0.3 [expr {min($island_x, $x_strip)}] $x_wire_y $mbuf_x $x_wire_y flush
line metal2 $narrow $x_strip $x_wire_y $x_strip [center_y MCLP] flush

# Drain and source columns between the rows
foreach nfet {MCIN MSIN MSLN} pfet {MCIP MSIP MSLP} {
    line metal2 $narrow [strip_x $nfet 0] [center_y $nfet] [strip_x $nfet 0] [center_y $pfet] flush
}
line metal2 $narrow [strip_x MSLN 1] [center_y MSLN] [strip_x MSLN 1] [center_y MSLP] flush

# CLAMP and SEL gates
line metal1 0.23 0 [gate_bar_y MCLN top] [gate_x MCIN 0] [gate_bar_y MCLN top] flush
line metal1 0.23 [gate_x MSIN 0] [gate_bar_y MSLN top] $cell_right [gate_bar_y MSLN top] flush
foreach nfet {MCIN MSIN} pfet {MCIP MSIP} {
    line metal1 0.23 [gate_x $nfet 0] [gate_bar_y $nfet bottom] [gate_x $nfet 0] [gate_bar_y $pfet top] flush
}

# CLAMPB and SELB under the pfet row
foreach inverter {MCIP MSIP} switch {MCLP MSLP} {
    set drain [strip_x $inverter 0]
    line metal2 $narrow $drain [center_y $inverter] $drain $invert_wire_y flush
    via1_pad $drain $invert_wire_y $narrow 0.32
    line metal1 0.26 $drain $invert_wire_y [gate_x $switch 0] $invert_wire_y flush
    line metal1 0.23 [gate_x $switch 0] $invert_wire_y [gate_x $switch 0] [gate_bar_y $switch bottom] flush
}

# Ring ties and BUF
lassign [ring_box MSLN] nx1 ny1 nx2 ny2
set vss_tie_y [expr {[center_y MSLN] - 0.6}]
mcon $nx2 $vss_tie_y
via1_pad $nx2 $vss_tie_y
line metal2 0.3 $nx2 $vss_tie_y $trunk_vss $vss_tie_y flush
via2 $trunk_vss $vss_tie_y

set vdd_tie_y [center_y MSLP]
mcon $nx2 $vdd_tie_y
via1_pad $nx2 $vdd_tie_y
line metal2 0.3 $nx2 $vdd_tie_y $trunk_vdd $vdd_tie_y flush
via2 $trunk_vdd $vdd_tie_y

set buf_y [center_y MSLN]
line metal2 0.3 [strip_x MSLN 1] $buf_y $trunk_buf $buf_y flush
via2 $trunk_buf $buf_y

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------

set pin_depth 0.6
set pin_y     [expr {$cell_top - $pin_depth / 2.0}]
line metal3 $trunk_width $trunk_vss $vss_tie_y $trunk_vss $pin_y flush
line metal3 $trunk_width $trunk_vdd $vdd_tie_y $trunk_vdd [source_strap_y $top_load] flush
line metal3 $trunk_width $trunk_buf $buf_y $trunk_buf [drain_strap_y MSRC] flush
line metal3 $trunk_width $trunk_col [expr {$cap_y2 - 0.5}] $trunk_col $pin_y flush
via2 $trunk_vss $pin_y
via2 $trunk_col $pin_y

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

set vdd_pin_x [expr {[strip_x $top_load 1] + 0.6}]

set ibias_y  [gate_bar_y MSRC top]
set clamp_y  [gate_bar_y MCLN top]
set sel_y    [gate_bar_y MSLN top]
set vclamp_x [strip_x MCLN 1]
set out_x    [strip_x MSLN 0]
line metal2 $narrow $vclamp_x [center_y MCLN] $vclamp_x 0 flush
line metal2 $narrow $out_x [center_y MSLP] $out_x 0 flush

set half_narrow [expr {$narrow / 2.0}]
set ports [dict create \
    VDD    [list metal2 [expr {$vdd_pin_x - 0.2}] [source_strap_y $top_load] [expr {$vdd_pin_x + 0.2}] $cell_top] \
    VSS    [list metal2 [expr {$trunk_vss - 0.2}] [expr {$cell_top - $pin_depth}] [expr {$trunk_vss + 0.2}] $cell_top] \
    COL    [list metal2 [expr {$trunk_col - 0.2}] [expr {$cell_top - $pin_depth}] [expr {$trunk_col + 0.2}] $cell_top] \
    IBIAS  [list metal1 0 [expr {$ibias_y - 0.15}] [expr {$mirror_left + 0.15}] [expr {$ibias_y + 0.15}]] \
    VCLAMP [list metal2 [expr {$vclamp_x - $half_narrow}] 0 [expr {$vclamp_x + $half_narrow}] 0.3] \
    CLAMP  [list metal1 0 [expr {$clamp_y - 0.115}] 0.4 [expr {$clamp_y + 0.115}]] \
    SEL    [list metal1 [expr {$cell_right - 0.4}] [expr {$sel_y - 0.115}] $cell_right [expr {$sel_y + 0.115}]] \
    OUT    [list metal2 [expr {$out_x - $half_narrow}] 0 [expr {$out_x + $half_narrow}] 0.3]]

# Ports are numbered in the schematic's order
set index 1
dict for {name shape} $ports {
    pin $name $index {*}$shape
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
lassign [box_um] x1 y1 x2 y2
select clear
puts "scds_column: [on_grid [expr {$x2 - $x1}]] x [on_grid [expr {$y2 - $y1}]] um"
finish scds_column
quit -noprompt
