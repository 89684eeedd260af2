# ============================================================================
# column_bias.tcl  Layout of the shared column bias masters
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]
namespace import dawnlog::*
read_sizes

open_cell column_bias
units microns
snap internal

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# The rings abut, and only the upper one draws contacts on the shared side
make_device MBIAS MBIAS {} {gtc 0}
make_device MREF  MREF

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Substrate tap row along the bottom, clear of the masters' well
set tap_y       0.3
set well_clear  0.6
set ring_left   $ring_inset
set bias_bottom [expr {$tap_y + 0.145 + $well_clear + $ring_inset}]
set ring_right  [expr {$ring_left + max([ring_width MBIAS], [ring_width MREF])}]
set cell_right  [expr {$ring_right + $ring_inset}]

place_ring MBIAS $ring_left $bias_bottom
place_ring MREF  $ring_left [expr {$bias_bottom + [ring_height MBIAS]}]
set cell_top [expr {$bias_bottom + [ring_height MBIAS] + [ring_height MREF] + $ring_inset}]

# ----------------------------------------------------------------------------
# Masters
# ----------------------------------------------------------------------------

# Each master is a diode: every drain rises onto the gate bar, which runs on
# to the cell's right edge, and every source joins the ring on the left
proc wire_master {name} {
    global geometry ring_left cell_right
    set nf  [dict get $geometry($name) nf]
    set bar [gate_bar_y $name top]
    set y   [center_y $name]

    line metal1 0.23 [expr {[strip_x $name 0] - 0.115}] $bar $cell_right $bar flush
    for {set k 0} {$k <= $nf} {incr k 2} {
        line metal1 0.23 [strip_x $name $k] [expr {[strip_top $name] - 0.1}] \
            [strip_x $name $k] $bar flush
    }

    set last_source 0
    for {set k 1} {$k <= $nf} {incr k 2} {
        via1_pad [strip_x $name $k] $y
        set last_source $k
    }
    line metal2 0.32 $ring_left $y [strip_x $name $last_source] $y flush
    mcon $ring_left $y
    via1_pad $ring_left $y
}

wire_master MBIAS
wire_master MREF

# VDD along the left ring side, from one source strap to the other
set vdd_bottom [expr {[center_y MBIAS] - 0.16}]
set vdd_top    [expr {[center_y MREF] + 0.16}]
line metal2 0.32 $ring_left $vdd_bottom $ring_left $vdd_top flush

tap_row ptap 0 $cell_right $tap_y
mcon_bar 0.3 [expr {$cell_right - 0.3}] $tap_y

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

set ibias_y [gate_bar_y MBIAS top]
set iref_y  [gate_bar_y MREF top]
set ports [dict create \
    VDD   [list metal2 [expr {$ring_left - 0.16}] $vdd_bottom [expr {$ring_left + 0.16}] $vdd_top] \
    VSS   [list metal1 0.24 [expr {$tap_y - 0.115}] [expr {$cell_right - 0.24}] [expr {$tap_y + 0.115}]] \
    IBIAS [list metal1 [expr {$cell_right - 0.4}] [expr {$ibias_y - 0.115}] $cell_right [expr {$ibias_y + 0.115}]] \
    IREF  [list metal1 [expr {$cell_right - 0.4}] [expr {$iref_y - 0.115}] $cell_right [expr {$iref_y + 0.115}]]]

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
puts "column_bias: [on_grid [expr {$x2 - $x1}]] x [on_grid [expr {$y2 - $y1}]] um"
finish column_bias
quit -noprompt
