# ============================================================================
# pixel_column.tcl  Five log pixels stacked above one SCDS column
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
namespace import dawnlog::*

set cell       pixel_column
set rows       5
set jog_pitch  0.7
set jog_clear  0.6
set stub_width 0.3
set jog_width  0.3
set spacing    0.14
set tag        0.2

# Pixel buses that the column takes at its top edge, pixel name first
set joined {COL COL VDD VDD VSS VSS}
set pixel_buses  {VPD VDD VSS VBREF COL}
set pixel_locals {PDW PDD MODE MODEB RS RSB}
set column_ports {VDD VSS COL IBIAS VCLAMP CLAMP SEL OUT}

# ----------------------------------------------------------------------------
# Subcells
# ----------------------------------------------------------------------------

set pixel_frame  [frame log_pixel]
set pixel_pins   [pins log_pixel [concat $pixel_buses $pixel_locals]]
set column_frame [frame scds_column]
set column_pins  [pins scds_column $column_ports]

lassign [lindex $pixel_frame 0]  px1 py1 px2 py2
lassign [lindex $column_frame 0] cx1 cy1 cx2 cy2
set pixel_width   [expr {$px2 - $px1}]
set pixel_height  [expr {$py2 - $py1}]
set column_width  [expr {$cx2 - $cx1}]
set column_height [expr {$cy2 - $cy1}]

open_cell $cell

# Centre the column under the pixels, the block starting at x = 0
set width      [expr {max($pixel_width, $column_width)}]
set column_x   [on_grid [expr {($width - $column_width) / 2.0}]]
set pixel_x    [on_grid [expr {($width - $pixel_width) / 2.0}]]
set column_top $column_height
set levels     [expr {[llength $joined] / 2}]
set stack_y    [on_grid [expr {$column_top + 2 * $jog_clear + ($levels - 1) * $jog_pitch}]]

place_cell scds_column $column_frame column $column_x 0
for {set i 0} {$i < $rows} {incr i} {
    place_cell log_pixel $pixel_frame pixel$i $pixel_x [expr {$stack_y + $i * $pixel_height}]
}

# Pin of a subcell moved into the block, as layer and rectangle
proc placed {pins name dx dy ox oy} {
    lassign [dict get $pins $name] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 - $ox + $dx}] [expr {$y1 - $oy + $dy}] \
                        [expr {$x2 - $ox + $dx}] [expr {$y2 - $oy + $dy}]]
}

proc pixel_pin {name row} {
    global pixel_pins pixel_x stack_y pixel_height px1 py1
    return [placed $pixel_pins $name $pixel_x [expr {$stack_y + $row * $pixel_height}] $px1 $py1]
}

proc column_pin {name} {
    global column_pins column_x cx1 cy1
    return [placed $column_pins $name $column_x 0 $cx1 $cy1]
}

proc centre_x {pin} {
    lassign $pin layer x1 y1 x2 y2
    return [on_grid [expr {($x1 + $x2) / 2.0}]]
}

# ----------------------------------------------------------------------------
# Joins between the pixel buses and the column's top pins
# ----------------------------------------------------------------------------

# Each join drops from the lowest pixel, crosses on metal 1 at its own level
# and drops again onto the column pin.  Levels are chosen so that no pixel
# side drop runs beside a column side drop of another net.
set nets {}
foreach {pixel_name column_name} $joined {
    set upper [centre_x [pixel_pin $pixel_name 0]]
    set lower [centre_x [column_pin $column_name]]
    lassign [column_pin $column_name] layer x1 y1 x2 y2
    if {$layer ne "metal2"} {
        error "scds_column pin $column_name is on $layer, not metal2"
    }
    lappend nets [list $column_name $upper $lower [expr {$x2 - $x1}]]
}

proc clashes {order} {
    global stub_width spacing
    set count [llength $order]
    for {set a 0} {$a < $count} {incr a} {
        for {set b 0} {$b < $count} {incr b} {
            if {$a == $b} continue
            lassign [lindex $order $a] name_a upper_a lower_a width_a
            lassign [lindex $order $b] name_b upper_b lower_b width_b
            set reach [expr {($stub_width + $width_b) / 2.0 + $spacing + 0.05}]
            if {abs($upper_a - $lower_b) < $reach && $b > $a} {return 1}
        }
    }
    return 0
}

proc permutations {list} {
    if {[llength $list] <= 1} {return [list $list]}
    set result {}
    foreach item $list {
        set rest [lsearch -all -inline -not -exact $list $item]
        foreach tail [permutations $rest] {
            lappend result [concat [list $item] $tail]
        }
    }
    return $result
}

# Level 0 is the lowest; a later net sits higher, so its column drop is longer
set chosen {}
foreach order [permutations $nets] {
    if {![clashes $order]} {
        set chosen $order
        break
    }
}
if {$chosen eq {}} {
    error "no order of levels joins the pixel buses to the column pins"
}

set level 0
foreach net $chosen {
    lassign $net name upper lower pin_width
    set y [on_grid [expr {$column_top + $jog_clear + $level * $jog_pitch}]]
    lassign [column_pin $name] layer x1 y1 x2 y2
    set pin_bottom [expr {max($y1, $column_top - 0.3)}]
    rect m2 [expr {$upper - $stub_width / 2.0}] [expr {$y - 0.18}] \
            [expr {$upper + $stub_width / 2.0}] [expr {$stack_y + 0.3}]
    rect m2 $x1 $pin_bottom $x2 [expr {$y + 0.18}]
    line m1 $jog_width $upper $y $lower $y
    via1 $upper $y
    via1 $lower $y

    # Bridge drops that nearly meet, which would otherwise leave a notch
    if {abs($upper - $lower) < 1.0} {
        set reach [expr {max($stub_width, $pin_width) / 2.0}]
        rect m2 [expr {min($upper, $lower) - $reach}] [expr {$y - 0.18}] \
                [expr {max($upper, $lower) + $reach}] [expr {$y + 0.18}]
    }
    incr level
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc tag_pin {name pin index} {
    lassign $pin layer x1 y1 x2 y2
    pin $name $index $layer $x1 $y1 $x2 $y2
}

set top [expr {$rows - 1}]
set index 1
foreach {name source} {
    VPD    {pixel VPD}
    VDD    {pixel VDD}
    VSS    {pixel VSS}
    IBIAS  {column IBIAS}
    IREF   {pixel VBREF}
    VCLAMP {column VCLAMP}
    CLAMP  {column CLAMP}
    SEL    {column SEL}
    OUT    {column OUT}
    COL    {pixel COL}
} {
    lassign $source owner pin_name
    if {$owner eq "pixel"} {
        tag_pin $name [pixel_pin $pin_name $top] $index
    } else {
        tag_pin $name [column_pin $pin_name] $index
    }
    incr index
}
for {set i 0} {$i < $rows} {incr i} {
    foreach name $pixel_locals {
        tag_pin $name$i [pixel_pin $name $i] $index
        incr index
    }
}

set height [expr {$stack_y + $rows * $pixel_height}]
set_outline 0 0 $width $height
puts "pixel_column: [on_grid $width] x [on_grid $height] um"
finish $cell alone
quit -noprompt
