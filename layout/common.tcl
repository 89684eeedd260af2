# ============================================================================
# common.tcl  Drawing helpers shared by the Dawnlog layouts
# ============================================================================

namespace eval dawnlog {
    namespace export *
    variable grid 0.005
    variable device
    array set device {}

    # Generator rules, mirrored from the kit's device generator
    variable rule
    array set rule {
        diff_to_contact      0.145
        contact              0.17
        poly_surround        0.08
        li_surround          0.08
        well_surround        0.18
        min_effective_length 0.185
        nfet_poly_contact    0.275
        pfet_poly_contact    0.32
        diff_poly_space      0.075
        gate_extension       0.13
        min_all_contacts     0.26
    }

    # Sides of the channel that carry a poly contact row, by device
    variable contacts
    array set contacts {}
}

# ----------------------------------------------------------------------------
# Cells and units
# ----------------------------------------------------------------------------

proc dawnlog::on_grid {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc dawnlog::read_sizes {} {
    if {![info exists ::env(SIZES)]} {
        error "SIZES does not name a sizes file"
    }
    uplevel #0 [list source $::env(SIZES)]
}

proc dawnlog::size {name} {
    if {![info exists ::device($name)]} {
        error "no size for device $name in $::env(SIZES)"
    }
    return $::device($name)
}

# Start the cell afresh, so that a copy left from an earlier run is not read
proc dawnlog::open_cell {name} {
    drc off
    file delete -force $name.mag
    if {[lsearch [cellname list allcells] (UNNAMED)] >= 0} {
        cellname rename (UNNAMED) $name
    }
    load $name
    box values 0 0 0 0
}

# Read the box in microns.  Restore the old units afterwards, because the
# kit's drawing procedures read the box in internal units.
proc dawnlog::box_um {} {
    set saved [lindex [units] 0]
    units microns
    set values [box values]
    units $saved
    return $values
}

proc dawnlog::set_box {x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

proc dawnlog::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# ----------------------------------------------------------------------------
# Wires and vias
# ----------------------------------------------------------------------------

# Straight wire of given width between two points on one axis.  Its ends
# are grown by half the width, so that wires meeting at a corner overlap,
# unless they are asked to end flush with the points.
proc dawnlog::line {layer width x1 y1 x2 y2 {ends grown}} {
    set half [expr {$width / 2.0}]
    set grow [expr {$ends eq "flush" ? 0 : $half}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $grow}] \
                    [expr {$x1 + $half}] [expr {max($y1, $y2) + $grow}]
    } elseif {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $grow}] [expr {$y1 - $half}] \
                    [expr {max($x1, $x2) + $grow}] [expr {$y1 + $half}]
    } else {
        error "line $layer from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# Wire that turns once, first along x and then along y
proc dawnlog::line_xy {layer width x1 y1 x2 y2} {
    line $layer $width $x1 $y1 $x2 $y1
    line $layer $width $x2 $y1 $x2 $y2
}

# Local interconnect to metal 1 contact centred at a point.  Metal 1 covers
# the cut by 0.06 along the given axis and 0.03 across it.
proc dawnlog::mcon {x y {axis x}} {
    set h 0.085
    rect mcon [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$axis eq "x"} {
        rect m1 [expr {$x - $h - 0.06}] [expr {$y - $h - 0.03}] \
                [expr {$x + $h + 0.06}] [expr {$y + $h + 0.03}]
    } else {
        rect m1 [expr {$x - $h - 0.03}] [expr {$y - $h - 0.06}] \
                [expr {$x + $h + 0.03}] [expr {$y + $h + 0.06}]
    }
}

# Row of contacts along a local interconnect bar, one cut area per span
proc dawnlog::mcon_bar {x1 x2 y} {
    set h 0.085
    rect mcon $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - $h - 0.03}] \
            [expr {$x2 + 0.06}] [expr {$y + $h + 0.03}]
}

# Metal 1 to metal 2 via centred at a point, metal 1 grown along the given
# axis and metal 2 across it, as the kit's via procedure does for axis x
proc dawnlog::via1 {x y {axis x}} {
    set h 0.13
    set along [expr {$h + 0.05}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$axis eq "x"} {
        rect m1 [expr {$x - $along}] [expr {$y - $h}] [expr {$x + $along}] [expr {$y + $h}]
        rect m2 [expr {$x - $h}] [expr {$y - $along}] [expr {$x + $h}] [expr {$y + $along}]
    } else {
        rect m1 [expr {$x - $h}] [expr {$y - $along}] [expr {$x + $h}] [expr {$y + $along}]
        rect m2 [expr {$x - $along}] [expr {$y - $h}] [expr {$x + $along}] [expr {$y + $h}]
    }
}

# Metal 1 to metal 2 via with one pad size on both metals.  A pad 0.26
# wide lets two vias sit on strips 0.44 apart.
proc dawnlog::via1_pad {x y {width 0.32} {height 0.32}} {
    set h 0.13
    set half_width  [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    foreach layer {m1 m2} {
        rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
                    [expr {$x + $half_width}] [expr {$y + $half_height}]
    }
}

# Via cut of half side h centred at a point, with square pads on both metals
proc dawnlog::square_via {cut lower upper h pad x y} {
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
}

proc dawnlog::via2 {x y} {square_via via2 m2 m3 0.14 0.185 $x $y}
proc dawnlog::via3 {x y} {square_via via3 m3 m4 0.16 0.22 $x $y}

# Local interconnect up to metal 2 at one point
proc dawnlog::li_to_m2 {x y} {
    mcon $x $y
    via1 $x $y
}

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

# Horizontal tap strip between x1 and x2 centred on y, with its contact row
# and local interconnect.  Kind is ptap (substrate) or ntap (well).
proc dawnlog::tap_layers {kind} {
    if {$kind eq "ptap"} {
        return {psd psc}
    }
    return {nsd nsc}
}

proc dawnlog::tap_row {kind x1 x2 y} {
    lassign [tap_layers $kind] diff contact
    rect $diff $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
}

# Vertical tap strip between y1 and y2 centred on x
proc dawnlog::tap_column {kind x y1 y2} {
    lassign [tap_layers $kind] diff contact
    rect $diff [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Choose the poly contact rows of a device, top, bottom, both or none,
# before it is placed.  A contact row left out saves its height.
proc dawnlog::gate_contacts {name sides} {
    variable contacts
    set contacts($name) $sides
}

proc dawnlog::contact_flags {name} {
    variable contacts
    set sides both
    if {[info exists contacts($name)]} {set sides $contacts($name)}
    return [list [expr {$sides in {top both}}] [expr {$sides in {bottom both}}]]
}

# Place one kit transistor named as in the sizes file, with the centre of
# its diffusion at (x, y).  Mirror 1 flips it left to right so that its
# drain is on the right.
proc dawnlog::place_device {name x y {mirror 0} args} {
    variable device
    set size  [size $name]
    set kind  [dict get $size kind]
    set w     [dict get $size w]
    set l     [dict get $size l]
    set nf    [dict get $size nf]
    set shape [shape $name]
    lassign [contact_flags $name] topc botc

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf \
        guard 0 topc $topc botc $botc viagate 0 viasrc 100 viadrn 100 {*}$args
    select cell $name
    if {$mirror} {sideways}
    lassign [box_um] x1 y1 x2 y2

    set width  [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    if {abs($width - 2 * [dict get $shape half_width]) > 0.006 ||
        abs($height - [dict get $shape high] - [dict get $shape low]) > 0.006} {
        error "$name: generated size $width x $height differs from the expected shape"
    }

    set dx [on_grid [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [on_grid [expr {$y - $y1 - [dict get $shape low]}]]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear

    set device($name) [dict merge $shape [dict create x $x y $y mirror $mirror \
        kind $kind w $w l $l nf $nf]]
    return $device($name)
}

# Outline of a generated transistor about the centre of its diffusion, as
# high and low reaches above and below it and a half width.  Fingers too
# short for a full contact row get alternate rows, both drawn.
proc dawnlog::device_shape {kind w l nf {topc 1} {botc 1}} {
    variable rule
    set pfet [string match pfet* $kind]
    set alternate [expr {$nf > 1 && $l < $rule(min_all_contacts)}]
    if {$alternate} {
        set topc 1
        set botc 1
    }

    set gate_length $l
    if {$nf > 1 && $l < $rule(min_effective_length)} {
        set gate_length $rule(min_effective_length)
    }
    set pitch [expr {$gate_length + 2 * $rule(diff_to_contact)}]
    set diff_half [expr {$nf * $pitch / 2.0 + $rule(diff_to_contact)}]

    set to_contact [expr {$pfet ? $rule(pfet_poly_contact) : $rule(nfet_poly_contact)}]
    set poly_contact_width [expr {$rule(contact) + 2 * $rule(poly_surround)}]
    set stem [expr {$to_contact - $poly_contact_width / 2.0}]
    set grow [expr {$rule(diff_poly_space) - $stem}]
    if {$l < $poly_contact_width && $grow > 0} {
        set to_contact [expr {$to_contact + $grow}]
    }
    set contact_y [expr {$w / 2.0 + $to_contact}]

    # The generator grows the well from the gate poly, contacts included
    set half_width $diff_half
    if {$pfet} {
        set half_width [expr {$diff_half + $rule(well_surround)}]
        set with_contact [expr {$contact_y + $rule(well_surround)}]
        set bare [expr {$w / 2.0 + $rule(gate_extension) + $rule(well_surround)}]
    } else {
        set with_contact [expr {$contact_y + $rule(contact) / 2.0 + $rule(poly_surround)}]
        set bare [expr {$w / 2.0 + $rule(gate_extension)}]
    }
    set cut [expr {max($l - 2 * $rule(poly_surround), $rule(contact))}]
    return [dict create pfet $pfet pitch $pitch diff_half $diff_half \
        contact_y $contact_y half_width $half_width \
        high [expr {$topc ? $with_contact : $bare}] \
        low  [expr {$botc ? $with_contact : $bare}] \
        topc $topc botc $botc alternate $alternate \
        gate_li_half [expr {$cut / 2.0 + $rule(li_surround)}]]
}

proc dawnlog::shape {name} {
    set size [size $name]
    return [device_shape [dict get $size kind] [dict get $size w] \
        [dict get $size l] [dict get $size nf] {*}[contact_flags $name]]
}

# One dimension of a device before it is placed
proc dawnlog::extent {name key} {
    return [dict get [shape $name] $key]
}

proc dawnlog::device {name} {
    variable device
    return $device($name)
}

proc dawnlog::field {name key} {
    variable device
    return [dict get $device($name) $key]
}

# Source and drain stripe j (0 at the drain end) as an x position
proc dawnlog::x_stripe {name j} {
    set d [device $name]
    set offset [expr {($j - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
    if {[dict get $d mirror]} {set offset [expr {-$offset}]}
    return [on_grid [expr {[dict get $d x] + $offset}]]
}

proc dawnlog::x_drain {name} {return [x_stripe $name 0]}
proc dawnlog::x_source {name} {return [x_stripe $name [field $name nf]]}

proc dawnlog::stripes {name parity} {
    set list {}
    for {set j 0} {$j <= [field $name nf]} {incr j} {
        if {$j % 2 == $parity} {lappend list [x_stripe $name $j]}
    }
    return $list
}

proc dawnlog::drains {name} {return [stripes $name 0]}
proc dawnlog::sources {name} {return [stripes $name 1]}

proc dawnlog::x_gate {name k} {
    set d [device $name]
    set offset [expr {($k - ([dict get $d nf] - 1) / 2.0) * [dict get $d pitch]}]
    if {[dict get $d mirror]} {set offset [expr {-$offset}]}
    return [on_grid [expr {[dict get $d x] + $offset}]]
}

# Poly contact row above (1) or below (-1) the channel
proc dawnlog::y_gate {name side} {
    set d [device $name]
    return [on_grid [expr {[dict get $d y] + $side * [dict get $d contact_y]}]]
}

proc dawnlog::top {name} {
    return [on_grid [expr {[field $name y] + [field $name high]}]]
}

proc dawnlog::bottom {name} {
    return [on_grid [expr {[field $name y] - [field $name low]}]]
}

proc dawnlog::left {name} {
    return [on_grid [expr {[field $name x] - [field $name half_width]}]]
}

proc dawnlog::right {name} {
    return [on_grid [expr {[field $name x] + [field $name half_width]}]]
}

proc dawnlog::diff_top {name} {
    return [on_grid [expr {[field $name y] + [field $name w] / 2.0}]]
}

proc dawnlog::diff_bottom {name} {
    return [on_grid [expr {[field $name y] - [field $name w] / 2.0}]]
}

proc dawnlog::diff_left {name} {
    return [on_grid [expr {[field $name x] - [field $name diff_half]}]]
}

proc dawnlog::diff_right {name} {
    return [on_grid [expr {[field $name x] + [field $name diff_half]}]]
}

# Local interconnect bar joining every poly contact of one row.  With span
# "stripes" it reaches over the outer stripes too, for contacts down to them.
proc dawnlog::gate_bar {name side {span gates}} {
    set nf [field $name nf]
    if {$span eq "stripes"} {
        set half 0.085
        set a [x_stripe $name 0]
        set b [x_stripe $name $nf]
    } else {
        set half [field $name gate_li_half]
        set a [x_gate $name 0]
        set b [x_gate $name [expr {$nf - 1}]]
    }
    set y [y_gate $name $side]
    rect li [expr {min($a, $b) - $half}] [expr {$y - 0.085}] \
            [expr {max($a, $b) + $half}] [expr {$y + 0.085}]
}

proc dawnlog::require_single_finger {args} {
    foreach name $args {
        require_fingers $name 1
    }
}

proc dawnlog::require_fingers {name most} {
    set nf [dict get [size $name] nf]
    if {$nf > $most} {
        error "$name has $nf fingers; this floorplan draws it with at most $most"
    }
}

# ----------------------------------------------------------------------------
# Labels and output
# ----------------------------------------------------------------------------

# Port label on a shape of the cell itself, which is painted if missing
proc dawnlog::pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Record the abutment box in the cell so that arrays can be stepped by it
proc dawnlog::set_outline {x1 y1 x2 y2} {
    set saved [lindex [units] 0]
    set_box $x1 $y1 $x2 $y2
    units internal
    property FIXED_BBOX [box values]
    units $saved
}

# Abutment box of a cell and its bounding box, both in its own microns.
# The abutment box is the bounding box when the cell records none.  This
# loads the cell, so read frames before opening the parent.
proc dawnlog::frame {cell} {
    load $cell
    box values 0 0 0 0
    select top cell
    set bounds [box_um]
    select clear
    set outline $bounds
    if {![catch {property FIXED_BBOX} bbox] && [llength $bbox] == 4} {
        set saved [lindex [units] 0]
        units internal
        box values {*}$bbox
        units $saved
        set outline [box_um]
    }
    return [list $outline $bounds]
}

# Labelled pins of a cell as name, layer and rectangle in its own microns
proc dawnlog::pins {cell names} {
    load $cell
    box values 0 0 0 0
    set result [dict create]
    foreach name $names {
        if {[catch {findlabel $name}]} {
            error "$cell has no label $name"
        }
        set area [box_um]
        select area
        set layer {}
        foreach entry [lindex [what -list] 1] {
            lassign $entry text label_layer owner
            if {$text eq $name && $owner eq {}} {set layer $label_layer}
        }
        select clear
        if {$layer eq {}} {
            error "$cell: label $name is not on a layer of the cell itself"
        }
        dict set result $name [list $layer {*}$area]
    }
    return $result
}

# Place an instance of a cell, given its frame, with the lower left corner
# of its abutment box at (x, y)
proc dawnlog::place_cell {cell frame name x y} {
    lassign $frame outline bounds
    lassign $outline ox1 oy1
    lassign $bounds bx1 by1
    box values 0 0 0 0
    set use [getcell $cell]
    select cell $use
    identify $name
    select cell $name
    lassign [box_um] ix1 iy1
    set dx [on_grid [expr {$x + $bx1 - $ox1 - $ix1}]]
    set dy [on_grid [expr {$y + $by1 - $oy1 - $iy1}]]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

# Write the cell, its generated devices too unless told "alone", and GDS
proc dawnlog::finish {name {scope all}} {
    select clear
    box values 0 0 0 0
    save $name
    if {$scope ne "alone"} {writeall force}
    file mkdir ../gds
    gds write ../gds/$name.gds
}
