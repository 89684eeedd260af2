# ============================================================================
# guard_ring.tcl  Kit transistors placed and wired by their guard rings
# ============================================================================

# Distance from a MOS gencell's bounding box to the centre line of its guard
# ring (well surround of the tap plus half a contact)
set ring_inset 0.265

# ----------------------------------------------------------------------------
# Device generation and geometry
# ----------------------------------------------------------------------------

# Generate each device at its own spot, since Magic refuses to place a copy
# exactly on top of another
set spare_x 200
proc make_device {name key {fingers {}} {options {}}} {
    global geometry spare_x
    set size [size $key]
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
    line locali 0.17 $x [center_y $name] $ring [center_y $name] flush
}

proc bridge_strip_to_gate {name k side} {
    set x [strip_x $name $k]
    if {$k == 0} {set gate 0} else {set gate [expr {$k - 1}]}
    if {$side eq "top"} {
        set bar [gate_bar_y $name top]
        line metal1 0.23 $x [expr {[strip_top $name] - 0.1}] $x $bar flush
    } else {
        set bar [gate_bar_y $name bottom]
        line metal1 0.23 $x [expr {[strip_bottom $name] + 0.1}] $x $bar flush
    }
    line metal1 0.23 $x $bar [gate_x $name $gate] $bar flush
}

