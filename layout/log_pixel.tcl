# ============================================================================
# log_pixel.tcl  Layout of the logarithmic pixel
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
namespace import dawnlog::*
read_sizes
require_single_finger PD MN1 MN3 MP1 MP3 MN4 MN5 MN6
require_fingers MP4 2

set cell          log_pixel
set margin        0.3
set well_margin   0.635
set wire_width    0.26
set bus_width     0.3
set line_width    0.3
set line_pitch    0.9
set well_space    1.27
set well_ndiff    0.34
set well_surround 0.18
set diff_space    0.27
set poly_space    0.21
set gate_ext      0.13
set contact_half  0.165
set row_pitch     0.54
set tap_half      0.145
set tap_poly      0.2
set poly_tap      0.055
set li_half       0.085
set li_space      0.17
set li_overhang   0.02
set m1_space      0.14
set m1_wide_space 0.28
set m1_clear      0.4
set m2_clear      0.6
set guard_offset  0.34
set fence_half    0.07
set drop_offset   0.6
set trunk_offset  0.5
set clog_lift     0.3
set follower_gap  0.2

# Each gate row goes on the side of its net, which keeps LOG low in the
# band and the row selects high, away from it.
foreach {name sides} {
    MN2  top     PD   top     MN1  top     MN3  bottom  MP1  top
    CLOG bottom  MN6  bottom  MN4  top     MP4  top     MN5  bottom
    MP3  none
} {
    gate_contacts $name $sides
}

proc width_of {name} {
    return [dict get [size $name] w]
}

proc li_stub {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc li_bar {x1 x2 y} {
    rect li [expr {min($x1, $x2) - 0.085}] [expr {$y - 0.085}] \
            [expr {max($x1, $x2) + 0.085}] [expr {$y + 0.085}]
}

# Contact cut alone, for local interconnect under a metal 1 plate
proc mcon_cut {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

open_cell $cell

# ----------------------------------------------------------------------------
# Reference switch and load row
# ----------------------------------------------------------------------------

# MN3 lies along the bottom edge with its gate row facing the cell edge.
# A VSS poly line under the ground rail hides its MODEB gate from the MN2
# gate heads, which poly would otherwise see across the bare rail.
set mn3_y [on_grid [expr {$margin + [extent MN3 low]}]]
set mn3_guard_y [on_grid [expr {$mn3_y + [width_of MN3] / 2.0 + $gate_ext + $poly_space + 0.075}]]
set vss_y [on_grid [expr {$mn3_guard_y + 0.075 + $poly_tap + $tap_half}]]

# VSS takes the even stripes of MN2, the outer ones, and LOG the odd ones,
# which keeps the LOG junction small and inside the device.  The LOG
# stripes stay on local interconnect so that metal 1 above the load is
# free for the shield.
set mn2_y [on_grid [expr {$vss_y + $tap_half + $diff_space + [width_of MN2] / 2.0}]]

# The load row moves right where MN3, kept clear of the guard's tie at the
# left end, reaches further left than the row's last LOG stripe, which
# happens when the load has few fingers
set mn2_nf [dict get [size MN2] nf]
set last_log [expr {$mn2_nf % 2 ? $mn2_nf : $mn2_nf - 1}]
set riser_offset [expr {[extent MN2 diff_half] + ($last_log - $mn2_nf / 2.0) * [extent MN2 pitch]}]
set mn3_reach [expr {[extent MN3 pitch] / 2.0 + [extent MN3 diff_half]
                     + 2 * $contact_half + $poly_space}]
set load_shift [on_grid [expr {max(0.0, $mn3_reach - $riser_offset)}]]
place_device MN2 [expr {$margin + $load_shift + [extent MN2 diff_half]}] $mn2_y 0 viasrc 0
set log_y [y_gate MN2 1]

gate_bar MN2 1 stripes
foreach x [drains MN2] {
    line m1 $wire_width $x [diff_bottom MN2] $x $vss_y
}
foreach x [sources MN2] {
    li_stub $x [diff_top MN2] $log_y
}

# MN3 source under the last LOG stripe of MN2, and its riser through a gap
# in the rail's local interconnect, covered by the rail's metal 1
set riser_x [lindex [sources MN2] end]
place_device MN3 [expr {$riser_x - [extent MN3 pitch] / 2.0}] $mn3_y 0 viasrc 0 viadrn 0
if {[diff_left MN3] < $margin} {
    error "MN3 at l = [field MN3 l] um does not fit under the load row"
}
li_stub $riser_x [diff_top MN3] [diff_bottom MN2]
set rail_gap [list [expr {$riser_x - $li_half - $li_space}] [expr {$riser_x + $li_half + $li_space}]]

# Guard line over the LOG bar, its metal 1 shield top, and the lowest rows
# of the band above them
set guard_y      [on_grid [expr {$log_y + $guard_offset}]]
set shield_top   [on_grid [expr {$guard_y + $li_half + 0.03}]]
set m1_floor     [on_grid [expr {$shield_top + $m1_wide_space}]]
set contact_row  [on_grid [expr {$log_y + $row_pitch}]]
set bare_bottom  [on_grid [expr {$guard_y + $li_half + $li_space + $li_overhang}]]

# VSS poly line under the detector and MN1, whose long gate ends would
# otherwise see the MN2 gate heads
set poly_guard_y [on_grid [expr {$log_y + $contact_half + $poly_space + 0.075}]]
set band_bottom  [on_grid [expr {$poly_guard_y + 0.075 + $poly_space + $gate_ext}]]

# ----------------------------------------------------------------------------
# Photodetector
# ----------------------------------------------------------------------------

# The gate row is at the top, so that PDW keeps clear of the LOG bar.  The
# drain and source metal runs the height of the device and so keeps a wide
# metal space above the shield.
set pdw_x [on_grid [expr {$well_margin + $well_surround + $tap_half}]]
set pd_x  [expr {$pdw_x + $tap_half + $diff_space + [extent PD diff_half]}]
set pd_bottom [on_grid [expr {max($band_bottom, $m1_floor)}]]
place_device PD $pd_x [expr {$pd_bottom + [width_of PD] / 2.0}] 1
set pd_right [right PD]

# Detector well tap
set pdw_gate_y [y_gate PD 1]
set pdw_low    [diff_bottom PD]
set pdw_high   [expr {$pdw_gate_y + 0.125}]
tap_column ntap $pdw_x $pdw_low $pdw_high
rect nwell $well_margin [expr {min([bottom PD], $pdw_low - $well_surround)}] \
    $pd_right [expr {max([top PD], $pdw_high + $well_surround)}]
li_bar $pdw_x [x_gate PD 0] $pdw_gate_y
set pdw_y [on_grid [expr {$pdw_low + 0.3}]]
li_to_m2 $pdw_x $pdw_y

set vpd_x [on_grid [expr {$pdw_x - $m2_clear}]]
set vpd_y [on_grid [expr {[diff_top PD] - 0.3}]]
line m1 $wire_width [x_source PD] $vpd_y $vpd_x $vpd_y
via1 $vpd_x $vpd_y

# ----------------------------------------------------------------------------
# Signal switch, reference switch and reference segment
# ----------------------------------------------------------------------------

place_device MN1 [expr {$pd_right + $well_ndiff + [extent MN1 diff_half]}] \
    [expr {$band_bottom + [width_of MN1] / 2.0}] 0 viasrc 0 viadrn 0
set mn1_y [field MN1 y]

# MP1 stands over MN1 at the left of the supply well, its bare gate end
# clear of the MN1 gate row on MODE
set supply_left [on_grid [expr {$pd_right + $well_space}]]
set mp1_bottom [expr {max([y_gate MN1 1] + $contact_half + $poly_space + $gate_ext,
    [diff_top MN1] + $well_ndiff + $well_surround + $gate_ext)}]
place_device MP1 [expr {$supply_left + [extent MP1 half_width]}] \
    [expr {$mp1_bottom + [width_of MP1] / 2.0}]
set ref_x   [x_drain MP1]
set vbref_x [x_gate MP1 0]
set trunk_x [on_grid [expr {[diff_right MN1] + $trunk_offset + $li_half + $li_space}]]

# PDD from the detector drain to the MN1 drain, clear of the shield
set pdd_y [on_grid [expr {min(max($mn1_y, $m1_floor + $wire_width / 2.0),
    [diff_top MN1] + $li_overhang - 0.085)}]]
line m1 $wire_width [x_drain PD] $pdd_y [x_drain MN1] $pdd_y
mcon [x_drain MN1] $pdd_y
set pdd_x [on_grid [expr {([x_drain PD] + [x_drain MN1]) / 2.0}]]
via1 $pdd_x $pdd_y

# MODE drop on the MN1 gate row, as far from the MN1 source as the column
# buses allow
set gate_low  [expr {[x_gate MN1 0] - [field MN1 l] / 2.0 + 0.2}]
set gate_high [expr {[x_gate MN1 0] + [field MN1 l] / 2.0 - 0.2}]
set mode_x {}
for {set x [on_grid $gate_low]} {$x <= $gate_high} {set x [on_grid [expr {$x + 0.05}]]} {
    if {abs($x - $vbref_x) >= $m2_clear - 0.001 && abs($x - $ref_x) >= $m2_clear - 0.001} {
        set mode_x $x
        break
    }
}
if {$mode_x eq {}} {
    error "no place for the MODE drop on the MN1 gate row"
}
set mode_y [y_gate MN1 1]
li_to_m2 $mode_x $mode_y

# REF from MP1 down to its bus, and from MN3 along its channel to the bus
via1 $ref_x [field MP1 y] y
mcon [x_drain MN3] $mn3_y
line m1 $wire_width [x_drain MN3] $mn3_y $ref_x $mn3_y
via1 $ref_x $mn3_y

li_to_m2 $vbref_x [y_gate MP1 1]

# MN1 source straight down to the LOG bar
li_stub [x_source MN1] $log_y [diff_bottom MN1]

# Poly guard, tied down to the guard line between the MN1 source and the
# trunk
set tie_x [on_grid [expr {([x_source MN1] + $trunk_x) / 2.0}]]
set tie_y [expr {$poly_guard_y + 0.06}]
rect poly [diff_left PD] [expr {$poly_guard_y - 0.075}] [expr {$tie_x + 0.165}] [expr {$poly_guard_y + 0.075}]
rect poly [expr {$tie_x - 0.165}] [expr {$tie_y - 0.135}] [expr {$tie_x + 0.165}] [expr {$tie_y + 0.135}]
rect polycont [expr {$tie_x - 0.085}] [expr {$tie_y - 0.085}] [expr {$tie_x + 0.085}] [expr {$tie_y + 0.085}]
li_stub $tie_x $guard_y [expr {$tie_y + 0.165}]

# ----------------------------------------------------------------------------
# Log capacitor slot
# ----------------------------------------------------------------------------

# CLOG sits beside MP1 with its gate row over MN1, lifted clear of the MN1
# gate on MODE.  A wide one reaches past the LOG trunk, and the select
# devices move right to make room.
set clog_left  [expr {[diff_right MP1] + $diff_space}]
set clog_x     [expr {$clog_left + [extent CLOG diff_half]}]
set clog_right [expr {$clog_left + 2 * [extent CLOG diff_half]}]

set clog_contact [expr {max([y_gate MN1 1] + $row_pitch,
    [diff_top MN1] + $well_ndiff + $well_surround) + $clog_lift}]
place_device CLOG $clog_x [expr {$clog_contact + [extent CLOG contact_y]}]
set clog_gate_y [y_gate CLOG -1]

# VDD roof on metal 1 over the CLOG gate, clear of the trunk contact
set roof_bottom [on_grid [expr {max([diff_bottom CLOG], $clog_gate_y + 0.115 + $m1_wide_space)}]]

# ----------------------------------------------------------------------------
# LOG trunk and fence
# ----------------------------------------------------------------------------

# The trunk leaves the bar on local interconnect and turns to metal 1 above
# the shield, up beside MN1 to the CLOG gate row.  Its metal 1 ends flush
# at the contacts, because a grown end would pass the contact pad and come
# inside the wide metal space of the CLOG roof.
set trunk_y [on_grid [expr {$m1_floor + $wire_width / 2.0}]]
li_stub $trunk_x $log_y $trunk_y
mcon $trunk_x $trunk_y
line m1 $wire_width $trunk_x $trunk_y $trunk_x $clog_gate_y flush
mcon $trunk_x $clog_gate_y

# A VSS fence on local interconnect and metal 1 stands between the trunk
# and the select devices.  Each layer couples only to the nearest shape
# beside it, so the fence hides the trunk from RS, RSB, SF and COL.
set fence_x [on_grid [expr {$trunk_x + $wire_width / 2.0 + $m1_wide_space + $fence_half}]]

# ----------------------------------------------------------------------------
# Row select transmission gate and kick compensation
# ----------------------------------------------------------------------------

# MN4 and MP4 stand beside the fence, clear of CLOG
set mn4_left [on_grid [expr {max($fence_x + $li_half + $li_space - 0.06,
                                 $clog_right + 0.35)}]]
place_device MN4 [expr {$mn4_left + [extent MN4 diff_half]}] \
    [expr {$bare_bottom + [width_of MN4] / 2.0}] 0 viasrc 0 viadrn 0
set col_x [x_drain MN4]
set sf_x  [x_source MN4]

# MN6 and MN5 are a mirror pair about one axis, their gate rows on one
# line over the LOG bar and their drops at one distance either side.
# The RS drop clears the SF riser from MN4.
set rs_x [on_grid [expr {max($col_x + $m2_clear,
                             $sf_x + $wire_width / 2.0 + $m1_space + 0.18,
                             [diff_right MN4] + $diff_space + [extent MN6 diff_half] - $drop_offset)}]]
set pair_pitch [expr {[extent MN6 diff_half] + [extent MN5 diff_half] + $diff_space}]
set pair_y     [expr {$contact_row + [extent MN6 contact_y] - [width_of MN6] / 2.0}]
place_device MN6 [expr {$rs_x + $drop_offset}] [expr {$pair_y + [width_of MN6] / 2.0}] \
    0 viasrc 0 viadrn 0
place_device MN5 [expr {$rs_x + $drop_offset + $pair_pitch}] \
    [expr {$pair_y + [width_of MN5] / 2.0}] 1 viasrc 0 viadrn 0
set rsb_x [on_grid [expr {[x_gate MN5 0] + $drop_offset}]]
if {[y_gate MN6 -1] != [y_gate MN5 -1]} {
    error "MN5 and MN6 gate rows differ: [y_gate MN5 -1] and [y_gate MN6 -1]"
}

set n_top    [expr {max([diff_top MN6], [diff_top MN5], [diff_top MN4])}]
set select_y [on_grid [expr {max([y_gate MN4 1], $n_top + $li_overhang + $li_space + $li_half)}]]

# MP4 COL stripe over that of MN4
set mp4_nf     [dict get [size MP4] nf]
set mp4_pitch  [extent MP4 pitch]
set mp4_x      [expr {$col_x - ($mp4_nf - 1 - $mp4_nf / 2.0) * $mp4_pitch}]
set mp4_bottom [expr {max($n_top + $well_ndiff + $gate_ext + $well_surround,
    [y_gate MN4 1] + $contact_half + $poly_space + $gate_ext,
    $select_y + $m1_clear)}]
place_device MP4 $mp4_x [expr {$mp4_bottom + [width_of MP4] / 2.0}]
set mp4_y  [field MP4 y]
set sf_top [x_stripe MP4 $mp4_nf]

# Compensation gates onto the LOG bar
foreach name {MN6 MN5} {
    li_stub [x_gate $name 0] $log_y [y_gate $name -1]
}

# VSS poly on the outer side of each compensation gate, tied down to the
# guard line.  Poly couples to the nearest poly beside it, and without
# these the MN6 gate would see the RS gate of MN4 where MN5 sees nothing.
set poly_top [expr {max([diff_top MN6], [diff_top MN5]) + $gate_ext}]
foreach x [list [expr {[diff_left MN6] - 0.15}] [expr {[diff_right MN5] + 0.15}]] {
    set x [on_grid $x]
    rect poly [expr {$x - 0.075}] [expr {$contact_row - 0.165}] [expr {$x + 0.075}] $poly_top
    rect poly [expr {$x - 0.135}] [expr {$contact_row - 0.165}] [expr {$x + 0.135}] [expr {$contact_row + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$contact_row - 0.085}] [expr {$x + 0.085}] [expr {$contact_row + 0.085}]
    rect li [expr {$x - 0.165}] $guard_y [expr {$x + 0.165}] [expr {$contact_row + 0.085}]
}

# RS bar from MN6 to the MN4 gate, and its drop
foreach x [list [x_drain MN6] [x_source MN6]] {
    li_stub $x [diff_top MN6] $select_y
}

# The drop to the MN4 gate is as wide as its contact head, which leaves no
# notch below the bar when a wide MN5 lifts the bar over the gate row.
set head_half [field MN4 gate_li_half]
rect li [expr {[x_gate MN4 0] - $head_half}] [y_gate MN4 1] \
        [expr {[x_gate MN4 0] + $head_half}] $select_y
li_bar [x_gate MN4 0] [x_source MN6] $select_y
li_to_m2 $rs_x $select_y

# RSB bar from MN5, the mirror of the RS bar, and its drop on to the MP4
# gate row
foreach x [list [x_drain MN5] [x_source MN5]] {
    li_stub $x [diff_top MN5] $select_y
}
li_bar [x_source MN5] $rsb_x $select_y
li_to_m2 $rsb_x $select_y
gate_bar MP4 1
li_bar [x_gate MP4 0] $rsb_x [y_gate MP4 1]
li_to_m2 $rsb_x [y_gate MP4 1]

# COL from MN4 to MP4
set riser_y [on_grid [expr {[diff_top MN4] + $li_overhang - 0.115}]]
mcon $col_x $riser_y y
line m1 $wire_width $col_x $riser_y $col_x $mp4_y
via1 $col_x $mp4_y y

# SF from MN4 to MP4.  With two fingers SF takes both outer stripes of
# MP4, strapped over its gate row.
set jog_y [diff_bottom MP4]
mcon $sf_x $riser_y y
line m1 $wire_width $sf_x $riser_y $sf_x $jog_y
line m1 $wire_width $sf_x $jog_y $sf_top $jog_y
line m1 $wire_width $sf_top $jog_y $sf_top $mp4_y
if {$mp4_nf == 2} {
    set strap_y [y_gate MP4 1]
    foreach j {0 2} {
        line m1 $wire_width [x_stripe MP4 $j] $mp4_y [x_stripe MP4 $j] $strap_y
    }
    line m1 $wire_width [x_stripe MP4 0] $strap_y [x_stripe MP4 2] $strap_y
}

# ----------------------------------------------------------------------------
# Log capacitor
# ----------------------------------------------------------------------------

gate_bar CLOG -1
li_bar [x_gate CLOG 0] $trunk_x $clog_gate_y

# Short fingers get gate rows on alternate sides, joined by a bar on the
# right.
set clog_poly_top [expr {[diff_top CLOG] + $gate_ext}]
if {[field CLOG alternate]} {
    gate_bar CLOG 1
    set join_x [expr {[diff_right CLOG] + 0.25}]
    li_bar [x_gate CLOG 0] $join_x [y_gate CLOG 1]
    li_bar [x_gate CLOG 0] $join_x $clog_gate_y
    li_stub $join_x $clog_gate_y [y_gate CLOG 1]
    set clog_poly_top [expr {[y_gate CLOG 1] + $contact_half}]
}

# ----------------------------------------------------------------------------
# Supply tap row and supply well
# ----------------------------------------------------------------------------

set vdd_y [on_grid [expr {max([y_gate MP1 1] + $contact_half, [y_gate MP4 1] + $contact_half,
    $clog_poly_top) + $tap_poly + $tap_half}]]
set tap_left  [diff_left MP1]
set tap_right [expr {max([diff_right MP4], [diff_right CLOG])}]
tap_row ntap $tap_left $tap_right $vdd_y
mcon_bar [expr {$tap_left + 0.3}] [expr {$tap_right - 0.3}] $vdd_y

line m1 $wire_width [x_source MP1] [field MP1 y] [x_source MP1] $vdd_y
foreach x [concat [drains CLOG] [sources CLOG]] {
    line m1 $wire_width $x [field CLOG y] $x $vdd_y
}

rect m1 [diff_left CLOG] $roof_bottom [diff_right CLOG] $vdd_y

set supply_top   [on_grid [expr {$vdd_y + $tap_half + $well_surround}]]
set supply_right [expr {max([right MP4], [right CLOG], $tap_right + $well_surround)}]
rect nwell $supply_left [bottom MP1] [right MP1] $supply_top
rect nwell [left CLOG] [bottom MP4] $supply_right $supply_top
rect nwell [left CLOG] [bottom CLOG] [right CLOG] $supply_top

# ----------------------------------------------------------------------------
# Source follower in its own well
# ----------------------------------------------------------------------------

# MP3 drain and the VSS bus face the pair, SF and the VDD bus take the
# outer side.  The MP3 gate is drawn bare and its poly carried down out of
# the SF well to a contact of its own, which keeps LOG off the well.
set vss_x  [on_grid [expr {max($rsb_x + $m2_clear,
    $supply_right + $well_space + $well_surround + $tap_half,
    [diff_right MN5] + $well_ndiff + $well_surround + $tap_half)}]]
set follower_gate_y $contact_row
set follower_bottom [expr {$follower_gate_y + $contact_half + $follower_gap + $well_surround + $gate_ext}]
place_device MP3 [expr {$vss_x + [extent MP3 pitch] / 2.0}] \
    [expr {$follower_bottom + [width_of MP3] / 2.0}] 0 viasrc 0
set follower_x [x_source MP3]
set vdd_x      [on_grid [expr {$follower_x + $m2_clear}]]

set gate_x    [x_gate MP3 0]
set gate_half [expr {[field MP3 l] / 2.0}]
rect poly [expr {$gate_x - $gate_half}] [expr {$follower_gate_y - $contact_half}] \
          [expr {$gate_x + $gate_half}] [expr {[diff_bottom MP3] - $gate_ext}]
rect polycont [expr {$gate_x - 0.085}] [expr {$follower_gate_y - 0.085}] \
              [expr {$gate_x + 0.085}] [expr {$follower_gate_y + 0.085}]

# Well tap over the SF stripe only, clear of the gate end
set sf_tap_y     [on_grid [expr {[diff_top MP3] + $diff_space + $tap_half}]]
set sf_tap_left  [expr {$follower_x - $tap_half}]
set sf_tap_right [expr {$follower_x + $tap_half + 0.12}]
tap_row ntap $sf_tap_left $sf_tap_right $sf_tap_y
rect nwell [left MP3] [bottom MP3] [expr {max([right MP3], $sf_tap_right + $well_surround)}] \
    [expr {$sf_tap_y + $tap_half + $well_surround}]
li_stub $follower_x [diff_top MP3] $sf_tap_y
li_stub $gate_x $log_y [expr {$follower_gate_y + $contact_half}]
via1 $vss_x [field MP3 y]

# SF over the pair to the follower well tap
line m1 $wire_width $sf_top $mp4_y $follower_x $mp4_y
line m1 $wire_width $follower_x $mp4_y $follower_x $sf_tap_y
mcon $follower_x $sf_tap_y

rect m1 $tap_left [expr {$vdd_y - $bus_width / 2.0}] $vdd_x [expr {$vdd_y + $bus_width / 2.0}]
via1 $vdd_x $vdd_y

# LOG bar out to the follower gate
set bar_end [expr {[x_stripe MN2 [field MN2 nf]] + 0.085}]
if {[x_gate MP3 0] > $bar_end} {
    rect li $bar_end [expr {$log_y - 0.085}] [expr {[x_gate MP3 0] + 0.085}] [expr {$log_y + 0.085}]
}

# ----------------------------------------------------------------------------
# Outline and ground rail
# ----------------------------------------------------------------------------

set width 0
foreach x [list [expr {[diff_right MN2] + $margin}] [expr {[right MP3] + $well_margin}]] {
    set width [expr {max($width, $x)}]
}
set width [on_grid $width]

set height 0
foreach y [list [expr {[top PD] + 0.1}] [expr {$supply_top + 0.1}]] {
    set height [expr {max($height, $y)}]
}
set height [on_grid $height]

# MN3 guard, tied down at the left end of the rail
set guard_tie [expr {$margin + $contact_half}]
rect poly [expr {$guard_tie - $contact_half}] [expr {$mn3_guard_y - 0.075}] \
    [expr {[x_gate MN3 0] + [field MN3 l] / 2.0}] [expr {$mn3_guard_y + 0.075}]
rect poly [expr {$guard_tie - $contact_half}] [expr {$mn3_guard_y - $contact_half}] \
    [expr {$guard_tie + $contact_half}] [expr {$mn3_guard_y + $contact_half}]
rect polycont [expr {$guard_tie - 0.085}] [expr {$mn3_guard_y - 0.085}] \
    [expr {$guard_tie + 0.085}] [expr {$mn3_guard_y + 0.085}]
li_stub $guard_tie [expr {$mn3_guard_y - $contact_half}] $vss_y
set rail_left [expr {$guard_tie + $contact_half + $diff_space}]
li_bar $guard_tie $rail_left $vss_y

lassign $rail_gap gap_low gap_high
foreach {low high} [list $rail_left [expr {$gap_low + 0.04}] [expr {$gap_high - 0.04}] [expr {$width - $margin}]] {
    tap_row ptap $low $high $vss_y
    mcon_bar [expr {$low + 0.3}] [expr {$high - 0.3}] $vss_y
}
rect m1 $margin [expr {$vss_y - $bus_width / 2.0}] [expr {$width - $margin}] [expr {$vss_y + $bus_width / 2.0}]
via1 $vss_x $vss_y

# ----------------------------------------------------------------------------
# LOG shield
# ----------------------------------------------------------------------------

# A VSS plate on metal 1 covers the load and the LOG bar, so that no row
# line or column bus above sees the MN2 gate.  Over the bar runs a VSS
# guard line on local interconnect, broken only where LOG rises, which
# hides the bar from the rows of devices above it.
set shield_left  $margin
set shield_right [expr {$width - $margin}]
rect m1 $shield_left $vss_y $shield_right $shield_top

set risers [list [x_source MN1] $li_half  $trunk_x $li_half \
                 [x_gate MN6 0] [field MN6 gate_li_half] \
                 [x_gate MN5 0] [field MN5 gate_li_half] \
                 $gate_x $li_half]
set gaps {}
foreach {x half} $risers {
    lappend gaps [list [expr {$x - $half - $li_space}] [expr {$x + $half + $li_space}]]
}
set gaps [lsort -real -index 0 $gaps]
set start [expr {$shield_left + 0.06}]
set pieces {}
foreach gap [concat $gaps [list [list [expr {$shield_right - 0.06}] $shield_right]]] {
    lassign $gap low high
    if {$low - $start >= 0.33} {
        lappend pieces [list $start $low]
    }
    set start [expr {max($start, $high)}]
}
foreach piece $pieces {
    lassign $piece low high
    rect li $low [expr {$guard_y - $li_half}] $high [expr {$guard_y + $li_half}]
    set count [expr {max(1, int(($high - $low) / 2.0))}]
    for {set i 0} {$i < $count} {incr i} {
        mcon_cut [on_grid [expr {$low + ($high - $low) * ($i + 0.5) / $count}]] $guard_y
    }
}

# Fence from the guard up to the supply tap row, or to the CLOG gate row
# where a wide CLOG reaches over it
set fence_top [expr {$vdd_y - $tap_half - $li_space}]
if {[diff_right CLOG] + 0.2 > $fence_x - $fence_half} {
    set fence_top [expr {min($fence_top, $clog_gate_y - $contact_half - $li_space)}]
}
rect li [expr {$fence_x - $li_half}] $guard_y [expr {$fence_x + $li_half}] $fence_top
rect m1 [expr {$fence_x - $fence_half}] $shield_top [expr {$fence_x + $fence_half}] \
    [expr {$fence_top - 0.03}]

# ----------------------------------------------------------------------------
# Row lines and column buses
# ----------------------------------------------------------------------------

# MODEB drop on the MN3 gate row, from its REF end, clear of every other
# metal 2 vertical
set columns [list $vpd_x $vdd_x $vss_x $vbref_x $ref_x $col_x $pdw_x $pdd_x $mode_x $rsb_x $rs_x]
set modeb_x {}
set modeb_y [y_gate MN3 -1]
set gate_low  [expr {[x_gate MN3 0] - [field MN3 l] / 2.0 + 0.2}]
set gate_high [expr {[x_gate MN3 0] + [field MN3 l] / 2.0 - 0.2}]
for {set x [on_grid $gate_low]} {$x <= $gate_high} {set x [on_grid [expr {$x + 0.05}]]} {
    set clear 1
    foreach column $columns {
        if {abs($x - $column) < $m2_clear - 0.001} {set clear 0}
    }
    if {$clear} {
        set modeb_x $x
        break
    }
}
if {$modeb_x eq {}} {
    error "no place for the MODEB drop on the MN3 gate row"
}
li_to_m2 $modeb_x $modeb_y

# Row lines run edge to edge on metal 3 over the shield, RS and RSB side
# by side at the bottom, furthest from the band.  The top line sits over
# the shield of the LOG bar, so that RS and RSB keep the places where
# their wiring to LOG matches.
set half_line [expr {$line_width / 2.0}]
set lines [dict create]
set drops [list PDW $pdw_x $pdw_y  PDD $pdd_x $pdd_y  MODE $mode_x $mode_y \
                MODEB $modeb_x $modeb_y  RSB $rsb_x [y_gate MP4 1]  RS $rs_x $select_y]
set y [expr {[diff_top MN2] + 0.4}]
foreach {name x foot} $drops {
    set y [on_grid $y]
    dict set lines $name $y
    line m2 $bus_width $x $foot $x $y
    via2 $x $y
    set y [expr {$y - $line_pitch}]
}
dict for {name y} $lines {
    rect m3 0 [expr {$y - $half_line}] $width [expr {$y + $half_line}]
}

set half_bus [expr {$bus_width / 2.0}]
set buses [dict create VPD $vpd_x VDD $vdd_x VSS $vss_x VBREF $vbref_x REF $ref_x COL $col_x]
dict for {name x} $buses {
    rect m2 [expr {$x - $half_bus}] 0 [expr {$x + $half_bus}] $height
}

# Metal 2 track check
set verticals [dict values $buses]
foreach {name x foot} $drops {lappend verticals $x}
foreach a $verticals {
    foreach b $verticals {
        if {$a != $b && abs($a - $b) < $m2_clear - 0.001} {
            error "metal 2 verticals at $a and $b are closer than $m2_clear"
        }
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set port_y [expr {$height - 0.4}]
set index  1
foreach name {VPD VDD VSS PDW PDD MODE MODEB RS RSB VBREF REF COL} {
    if {[dict exists $buses $name]} {
        set x [dict get $buses $name]
        pin $name $index metal2 [expr {$x - $half_bus}] $port_y [expr {$x + $half_bus}] $height
    } else {
        set y [dict get $lines $name]
        pin $name $index metal3 0 [expr {$y - $half_line}] 0.3 [expr {$y + $half_line}]
    }
    incr index
}

set_outline 0 0 $width $height
puts "log_pixel: $width x $height um"
finish $cell
quit -noprompt
