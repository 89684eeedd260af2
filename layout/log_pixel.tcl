# ============================================================================
# log_pixel.tcl  Layout of the logarithmic pixel
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
namespace import dawnlog::*
read_sizes
require_single_finger PD MN1 MP1 MP2 MP3 MP4

set cell        log_pixel
set margin      0.3
set bus_width   0.3
set wire_width  0.26
set track_pitch 0.45
set well_space  1.27
set well_ndiff  0.34
set poly_tap    0.2
set tap_half    0.145

open_cell $cell

# ----------------------------------------------------------------------------
# Bottom row: photodetector, MN1, MN2 and the source follower MP3
# ----------------------------------------------------------------------------

set low 0
foreach name {PD MN1 MN2 MP3} {
    set low [expr {max($low, [extent $name half_height])}]
}
set vss_y [on_grid [expr {$margin + $tap_half}]]
set row_y [on_grid [expr {$vss_y + $tap_half + $poly_tap + $low}]]

set vpd_x 0.6
place_device PD  [expr {$vpd_x + 0.45 + [extent PD half_width]}] $row_y 1
place_device MN1 [expr {[right PD] + $well_ndiff + [extent MN1 diff_half]}] $row_y
set log_x [on_grid [expr {[x_source MN1] + 0.5}]]
place_device MN2 [expr {$log_x + 0.5 + [extent MN2 diff_half]}] $row_y
place_device MP3 [expr {[diff_right MN2] + $well_ndiff + [extent MP3 half_width]}] $row_y

# Body tap of MP3 on its source side
set sf_x      [on_grid [expr {[diff_right MP3] + 0.27 + $tap_half}]]
set sf_half   [expr {max([field MP3 w] / 2.0, 0.25)}]
set mp3_low   [expr {min([diff_bottom MP3], $row_y - $sf_half) - 0.18}]
set mp3_high  [expr {max([diff_top MP3], $row_y + $sf_half) + 0.18}]
set mp3_right [on_grid [expr {$sf_x + $tap_half + 0.18}]]
tap_column ntap $sf_x [expr {$row_y - $sf_half}] [expr {$row_y + $sf_half}]
rect nwell [left MP3] $mp3_low $mp3_right $mp3_high
rect li [x_source MP3] [expr {$row_y - 0.085}] $sf_x [expr {$row_y + 0.085}]
mcon $sf_x $row_y y

# Well tap of the photodetector above its gate, joined to the gate
set pdw_y     [on_grid [expr {[top PD] + $poly_tap + $tap_half}]]
set pd_high   [on_grid [expr {$pdw_y + $tap_half + 0.18}]]
tap_row ntap [diff_left PD] [diff_right PD] $pdw_y
rect nwell [left PD] [expr {[diff_bottom PD] - 0.18}] [right PD] $pd_high
set half [field PD gate_li_half]
rect li [expr {[field PD x] - $half}] [y_gate PD 1] [expr {[field PD x] + $half}] $pdw_y

# ----------------------------------------------------------------------------
# Bottom row wiring
# ----------------------------------------------------------------------------

foreach x [sources MN2] {
    line m1 $wire_width $x [diff_bottom MN2] $x $vss_y
}
line m1 $wire_width [x_drain MP3] [diff_bottom MP3] [x_drain MP3] $vss_y

# MN2 drains tie to its gates over the top contact row
gate_bar MN2 1 stripes
set mn2_gate_y [y_gate MN2 1]
foreach x [drains MN2] {
    line m1 $wire_width $x [diff_top MN2] $x $mn2_gate_y
    mcon $x $mn2_gate_y y
}
set last_drain [lindex [drains MN2] end]
line_xy m1 $wire_width $last_drain $mn2_gate_y [x_gate MP3 0] [y_gate MP3 1]
mcon [x_gate MP3 0] [y_gate MP3 1]

line m1 $wire_width [x_source MN1] $row_y [lindex [drains MN2] 0] $row_y
via1 $log_x $row_y
line m1 $wire_width [x_drain PD] $row_y [x_drain MN1] $row_y
line m1 $wire_width [x_source PD] $row_y $vpd_x $row_y
via1 $vpd_x $row_y

# ----------------------------------------------------------------------------
# Channel tracks to the left edge
# ----------------------------------------------------------------------------

set pdd_y  [on_grid [expr {$pdw_y + $track_pitch}]]
set mode_y [on_grid [expr {$pdd_y + $track_pitch}]]

set edge [expr {$wire_width / 2.0}]
proc edge_track {x y} {
    rect m1 0 [expr {$y - $::edge}] $x [expr {$y + $::edge}]
}

set pdw_contact [expr {[diff_left PD] + 0.3}]
mcon $pdw_contact $pdw_y
edge_track $pdw_contact $pdw_y

line m1 $wire_width [x_drain PD] [diff_top PD] [x_drain PD] $pdd_y
edge_track [x_drain PD] $pdd_y

mcon [x_gate MN1 0] [y_gate MN1 1]
edge_track [x_gate MN1 0] $mode_y

# ----------------------------------------------------------------------------
# Middle row in the supply well: MP1, MP2 and the row switch MP4
# ----------------------------------------------------------------------------

set well_y [expr {max($pd_high, $mp3_high) + $well_space}]
foreach name {MN1 MN2} {
    set well_y [expr {max($well_y, [diff_top $name] + $well_ndiff)}]
}
set well_y [on_grid $well_y]

set middle_y 0
foreach name {MP1 MP2 MP4} {
    set middle_y [expr {max($middle_y, $well_y + [extent $name half_height],
        $mode_y + 0.3 + [dict get [size $name] w] / 2.0)}]
}
set middle_y [on_grid $middle_y]

place_device MP2 [x_gate MN1 0] $middle_y 1
place_device MP1 [expr {[diff_left MP2] - 0.35 - [extent MP1 diff_half]}] $middle_y 1
place_device MP4 [expr {$sf_x - [extent MP4 pitch] / 2.0}] $middle_y
if {[diff_left MP4] < [diff_right MP2] + 1.0} {
    error "MP4 overlaps MP2; widen the bottom row"
}

# MODE joins the gates of MN1 and MP2
line m1 $wire_width [x_gate MN1 0] [y_gate MN1 1] [x_gate MP2 0] [y_gate MP2 -1]
mcon [x_gate MP2 0] [y_gate MP2 -1]

# Source follower output climbs from the MP3 tap to the MP4 source
line m1 $wire_width $sf_x $row_y $sf_x [diff_bottom MP4]

set ref_x [on_grid [expr {([x_drain MP1] + [x_source MP2]) / 2.0}]]
line m1 $wire_width [x_drain MP1] $middle_y [x_source MP2] $middle_y
via1 $ref_x $middle_y

# Supply well tap under the VDD drop keeps the middle row within latch-up reach
set vdd_x [on_grid [expr {[x_source MP1] - 0.6}]]
set vdd_half [expr {max([field MP1 w] / 2.0, 0.25)}]
tap_column ntap $vdd_x [expr {$middle_y - $vdd_half}] [expr {$middle_y + $vdd_half}]
mcon $vdd_x $middle_y y
line m1 $wire_width $vdd_x $middle_y [x_source MP1] $middle_y
via1 $vdd_x $middle_y

set vbref_x [x_gate MP1 0]
mcon $vbref_x [y_gate MP1 1]
via1 $vbref_x [y_gate MP1 1]

line m1 $wire_width [x_drain MP2] $middle_y $log_x $middle_y
via1 $log_x $middle_y

set col_x [on_grid [expr {[x_drain MP4] - 0.55}]]
line m1 $wire_width $col_x $middle_y [x_drain MP4] $middle_y
via1 $col_x $middle_y

mcon [x_gate MP4 0] [y_gate MP4 1]

# ----------------------------------------------------------------------------
# Log capacitor and supply rail
# ----------------------------------------------------------------------------

set middle_top 0
foreach name {MP1 MP2 MP4} {
    set middle_top [expr {max($middle_top, [y_gate $name 1])}]
}
set clog_y [on_grid [expr {$middle_top + 0.55 + [extent CLOG contact_y]}]]
place_device CLOG [expr {$margin + [extent CLOG half_width]}] $clog_y

gate_bar CLOG -1
set clog_gate_y [y_gate CLOG -1]
set inset [expr {[field CLOG gate_li_half] - 0.08 - 0.085}]
set first [x_gate CLOG 0]
set last  [x_gate CLOG [expr {[field CLOG nf] - 1}]]
mcon_bar [expr {min($first, $last) - $inset}] [expr {max($first, $last) + $inset}] $clog_gate_y
line m1 $wire_width $log_x $clog_gate_y [field CLOG x] $clog_gate_y
via1 $log_x $clog_gate_y
line m2 $bus_width $log_x $row_y $log_x $clog_gate_y

# Supply tap row runs out to MP4, so no p-diffusion of the well is out of
# latch-up reach when the load row makes the pixel wider than CLOG
set vdd_y [on_grid [expr {[top CLOG] + $poly_tap + $tap_half}]]
set tap_right [expr {max([diff_right CLOG], [diff_right MP4])}]
tap_row ntap [diff_left CLOG] $tap_right $vdd_y
foreach x [concat [drains CLOG] [sources CLOG]] {
    line m1 $wire_width $x [diff_top CLOG] $x $vdd_y
}

# ----------------------------------------------------------------------------
# Outline, supply well and rails
# ----------------------------------------------------------------------------

set vss_x [on_grid [expr {$mp3_right + 0.5}]]
set width 0
foreach x [list [right CLOG] $mp3_right [right MP4] [expr {$vss_x + $bus_width}]] {
    set width [expr {max($width, $x)}]
}
set width [on_grid [expr {$width + $margin}]]

# Stacked pixels put this supply well above the next pixel's lowest well
set well_top  [on_grid [expr {$vdd_y + $tap_half + 0.18}]]
set low_well  [expr {min([bottom PD], $mp3_low)}]
set top_space [expr {max($margin, $well_space - $low_well)}]
set height    [on_grid [expr {$well_top + $top_space}]]

set well_left  [expr {min([left CLOG], [left MP1], $vdd_x - $tap_half - 0.18)}]
set well_right [expr {max([right CLOG], [right MP4])}]
rect nwell $well_left $well_y $well_right $well_top

mcon_bar [expr {[diff_left CLOG] + 0.3}] [expr {$tap_right - 0.3}] $vdd_y
rect m1 $margin [expr {$vdd_y - 0.15}] [expr {$width - $margin}] [expr {$vdd_y + 0.15}]

tap_row ptap $margin [expr {$width - $margin}] $vss_y
mcon_bar [expr {$margin + 0.3}] [expr {$width - $margin - 0.3}] $vss_y
rect m1 $margin [expr {$vss_y - 0.15}] [expr {$width - $margin}] [expr {$vss_y + 0.15}]

via1 $vdd_x $vdd_y
via1 $vss_x $vss_y

# Row select leaves on the right edge
set rsb_y [y_gate MP4 1]
rect m1 [x_gate MP4 0] [expr {$rsb_y - $edge}] $width [expr {$rsb_y + $edge}]

# ----------------------------------------------------------------------------
# Buses and ports
# ----------------------------------------------------------------------------

set half_bus [expr {$bus_width / 2.0}]
foreach x [list $vpd_x $vdd_x $vss_x $vbref_x $ref_x $col_x] {
    rect m2 [expr {$x - $half_bus}] 0 [expr {$x + $half_bus}] $height
}

set port_y [expr {$height - 0.4}]
set index  1
foreach {name layer x1 y1 x2 y2} [list \
    VPD   metal2 [expr {$vpd_x - $half_bus}]   $port_y [expr {$vpd_x + $half_bus}]   $height \
    VDD   metal2 [expr {$vdd_x - $half_bus}]   $port_y [expr {$vdd_x + $half_bus}]   $height \
    VSS   metal2 [expr {$vss_x - $half_bus}]   $port_y [expr {$vss_x + $half_bus}]   $height \
    PDW   metal1 0 [expr {$pdw_y - $edge}]  0.2 [expr {$pdw_y + $edge}] \
    PDD   metal1 0 [expr {$pdd_y - $edge}]  0.2 [expr {$pdd_y + $edge}] \
    MODE  metal1 0 [expr {$mode_y - $edge}] 0.2 [expr {$mode_y + $edge}] \
    RSB   metal1 [expr {$width - 0.2}] [expr {$rsb_y - $edge}] $width [expr {$rsb_y + $edge}] \
    VBREF metal2 [expr {$vbref_x - $half_bus}] $port_y [expr {$vbref_x + $half_bus}] $height \
    REF   metal2 [expr {$ref_x - $half_bus}]   $port_y [expr {$ref_x + $half_bus}]   $height \
    COL   metal2 [expr {$col_x - $half_bus}]   $port_y [expr {$col_x + $half_bus}]   $height] {
    pin $name $index $layer $x1 $y1 $x2 $y2
    incr index
}

set_outline 0 0 $width $height
puts "log_pixel: $width x $height um"
finish $cell
quit -noprompt
