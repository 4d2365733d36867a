namespace eval pair_quad {
    # upper limits of w and l; the lower ones are the generator's wmin and lmin
    variable largest 10.0

    # slot order from left to right
    variable rows {top {A B B A} bottom {B A A B}}

    # the bottom row is the top row turned by 180 degrees with A and B exchanged
    variable drain_track {top {A drain_a_top B drain_b_top} bottom {A drain_a_bottom B drain_b_bottom}}
    variable gate_track {top {A gate_a_top B gate_b_top} bottom {A gate_a_bottom B gate_b_bottom}}

    # wiring in um
    variable ring 0.36
    variable tap_inset 0.10
    variable track_width 0.30
    variable track_pitch 0.54
    variable track_clearance 0.40
    variable row_clearance 0.30
    variable via 0.20
    variable via_reach 0.15
    variable stripe_width 0.26
    variable metal1_space 0.18
    variable riser_width 0.30
    variable slot_gap 0.21
    variable strap_offset 0.35
    variable row_offset 1.24

    # inside a generated device: contact centre to the diffusion or poly edge, half the poly
    # contact, and the poly end beyond the channel on the side without gate contacts
    variable contact_reach 0.15
    variable gate_half 0.08
    variable gate_extension 0.18
}

proc pair_quad::defaults {} {
    return {w 2.0 l 1.0 fingers 4}
}

proc pair_quad::check {parameters} {
    variable largest

    leaf::require_count pair_quad fingers [dict get $parameters fingers] 4
    set limits [[dict get $::leaf_kit generators nmos]_defaults]
    leaf::require_centred pair_quad w [dict get $parameters w] [dict get $limits wmin] $largest
    leaf::require_centred pair_quad l [dict get $parameters l] [dict get $limits lmin] $largest
}

proc pair_quad::draw {parameters} {
    variable rows
    variable ring
    variable track_pitch
    variable track_clearance
    variable row_clearance
    variable row_offset
    variable contact_reach
    variable gate_extension

    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set per_slot [expr {[dict get $parameters fingers] / 4}]
    set left [expr {$ring + $row_offset}]

    # bottom gate tracks and the bottom row, gate contacts on its lower edge
    set tracks [dict create]
    dict set tracks gate_a_bottom [expr {$ring + $track_clearance}]
    dict set tracks gate_b_bottom [expr {[dict get $tracks gate_a_bottom] + $track_pitch}]
    set gate_bottom [expr {[dict get $tracks gate_b_bottom] + $track_clearance}]
    set bottom [place_row bottom $left [expr {$gate_bottom - $contact_reach}] $w $l $per_slot]
    set channel_bottom [expr {[lindex $bottom 0 3] - $gate_extension - $w / 2.0}]

    # drain and source tracks between the rows
    set y [expr {[lindex $bottom 0 3] + $row_clearance}]
    foreach name {drain_b_bottom drain_a_bottom source drain_b_top drain_a_top} {
        dict set tracks $name $y
        set y [expr {$y + $track_pitch}]
    }

    # top row, gate contacts on its upper edge, and the top gate tracks
    set y [expr {[dict get $tracks drain_a_top] + $row_clearance}]
    set top [place_row top $left $y $w $l $per_slot]
    set channel_top [expr {[lindex $top 0 1] + $gate_extension + $w / 2.0}]
    set gate_top [expr {[lindex $top 0 3] - $contact_reach}]
    dict set tracks gate_a_top [expr {$gate_top + $track_clearance}]
    dict set tracks gate_b_top [expr {[dict get $tracks gate_a_top] + $track_pitch}]

    set width [expr {[lindex $top end 2] + $row_offset + $ring}]
    set height [expr {[dict get $tracks gate_b_top] + $track_clearance + $ring}]
    set placed [list \
        top $top $gate_top $channel_top \
        bottom $bottom $gate_bottom $channel_bottom]

    # substrate tie and dummies
    tie_ring $width $height
    foreach {row boxes gate_centre channel_centre} $placed {
        tie_dummy $row [lindex $boxes 0] $ring $gate_centre $channel_centre
        tie_dummy $row [lindex $boxes end] [expr {$width - $ring}] $gate_centre $channel_centre
    }

    # every bus spans the whole cell, so all have the same length
    foreach y [dict values $tracks] {
        track $y $width
    }

    foreach {row boxes gate_centre channel_centre} $placed {
        foreach device [dict get $rows $row] column {1 2 3 4} {
            wire_slot $row $device $column [lindex $boxes $column] $per_slot $w $l \
                $gate_centre $channel_centre $tracks
        }
    }

    straps $width $tracks
    ports $width $tracks $channel_bottom
}

# place the six devices of one row from the left; return their boxes
proc pair_quad::place_row {row x y w l per_slot} {
    variable rows
    variable slot_gap

    if {$row eq "top"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set boxes {}
    foreach device [list dummy {*}[dict get $rows $row] dummy] column {0 1 2 3 4 5} {
        set fingers [expr {$device eq "dummy" ? 1 : $per_slot}]
        set generator [list w $w l $l nf $fingers m 1 {*}$contacts guard 0 \
            viasrc 0 viadrn 0 viagate 0 doports 0]
        set box [leaf::device nmos [string tolower $row$column$device] $x $y $generator]
        lappend boxes $box
        set x [expr {[lindex $box 2] + $slot_gap}]
    }
    return $boxes
}

# x of every source and drain contact of a device, from the left
proc pair_quad::contact_columns {box fingers} {
    variable contact_reach

    lassign $box x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 2 * $contact_reach) / $fingers}]
    set columns {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend columns [expr {$x1 + $contact_reach + $index * $pitch}]
    }
    return $columns
}

proc pair_quad::wire_slot {row device column box fingers w l gate_centre channel_centre tracks} {
    variable drain_track
    variable gate_track
    variable stripe_width
    variable riser_width
    variable gate_half
    variable metal1_space

    # drains face the outer side of each half row, so the right half mirrors the left
    set columns [contact_columns $box $fingers]
    set drain_y [dict get $tracks [dict get $drain_track $row $device]]
    set source_y [dict get $tracks source]
    for {set index 0} {$index <= $fingers} {incr index} {
        set x [lindex $columns $index]
        set from_outer [expr {$column <= 2 ? $index : $fingers - $index}]
        set target [expr {$from_outer % 2 ? $source_y : $drain_y}]
        wire metal1 $x $channel_centre $target $stripe_width
        via via1 $x $target
    }

    # gate strip over the poly contacts, lifted where a narrow channel brings the
    # drain and source contacts within Metal1 spacing of it
    set toward [expr {$gate_centre > $channel_centre ? 1 : -1}]
    set contact_edge [expr {$channel_centre + $toward * max($w - 0.14, 0.16) / 2.0}]
    set gap [expr {$toward * ($gate_centre - $contact_edge) - $gate_half}]
    set lift [expr {$toward * max(0.0, $metal1_space - $gap)}]
    set strip_near [expr {$gate_centre + $lift - $toward * $gate_half}]
    set strip_far [expr {$gate_centre + $lift + $toward * $gate_half}]
    # half the Metal1 over a poly contact: l less 0.07 of poly a side, at least 0.16, plus 0.05 a side
    set pad [expr {max($l - 0.14, 0.16) / 2.0 + 0.05}]
    for {set index 0} {$index < $fingers} {incr index} {
        set x [expr {([lindex $columns $index] + [lindex $columns $index+1]) / 2.0}]
        leaf::paint metal1 [expr {$x - $pad}] $gate_centre [expr {$x + $pad}] $strip_far
    }
    set first [expr {([lindex $columns 0] + [lindex $columns 1]) / 2.0}]
    set last [expr {([lindex $columns end-1] + [lindex $columns end]) / 2.0}]
    leaf::paint metal1 [expr {$first - $pad}] $strip_near [expr {$last + $pad}] $strip_far

    # riser to the gate track at the slot centre
    set centre [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
    set gate_y [dict get $tracks [dict get $gate_track $row $device]]
    wire metal1 $centre $strip_near $gate_y $riser_width
    via via1 $centre $gate_y
}

# tie gate, drain and source of a dummy to the ring edge at x = edge
proc pair_quad::tie_dummy {row box edge gate_centre channel_centre} {
    variable stripe_width
    variable gate_half
    variable gate_extension

    lassign $box x1 y1 x2 y2
    set half [expr {$stripe_width / 2.0}]
    if {$edge < $x1} {
        lassign [contact_columns $box 1] outer inner
        set inward $half
    } else {
        lassign [contact_columns $box 1] inner outer
        set inward -$half
    }
    if {$row eq "top"} {
        set end $y1
        set bar [expr {$y1 + $gate_extension}]
        set gate_edge [expr {$gate_centre + $gate_half}]
    } else {
        set end $y2
        set bar [expr {$y2 - $gate_extension}]
        set gate_edge [expr {$gate_centre - $gate_half}]
    }

    # cover only the outer contact with the plate, since M1.f asks 0.6 um of space beside
    # Metal1 wider than 5 um; bars reach the gate and the inner contact
    leaf::paint metal1 $edge $end [expr {$outer + $inward}] $gate_edge
    leaf::paint metal1 $edge [expr {$gate_centre - $gate_half}] \
        [expr {($outer + $inner) / 2.0}] [expr {$gate_centre + $gate_half}]
    leaf::paint metal1 [expr {$inner - $half}] $channel_centre [expr {$inner + $half}] $end
    leaf::paint metal1 $edge $end [expr {$inner + $inward}] $bar
}

# Metal3 straps join the two tracks of each net; those of A run on the left, those of B on the right
proc pair_quad::straps {width tracks} {
    variable ring
    variable strap_offset
    variable track_pitch
    variable track_width
    variable via_reach

    set outer [expr {$ring + $strap_offset}]
    set inner [expr {$outer + $track_pitch}]
    set joins [list \
        $outer gate_a_bottom gate_a_top \
        $inner drain_a_bottom drain_a_top \
        [expr {$width - $outer}] gate_b_bottom gate_b_top \
        [expr {$width - $inner}] drain_b_bottom drain_b_top]
    set half [expr {$track_width / 2.0}]
    foreach {x from to} $joins {
        set y_from [dict get $tracks $from]
        set y_to [dict get $tracks $to]
        leaf::paint metal3 [expr {$x - $half}] [expr {$y_from - $via_reach}] \
            [expr {$x + $half}] [expr {$y_to + $via_reach}]
        via via2 $x $y_from
        via via2 $x $y_to
    }
}

# p+ tap ring with contacts along its whole length
proc pair_quad::tie_ring {width height} {
    variable ring
    variable tap_inset

    set sides [list \
        0 0 $width $ring \
        0 [expr {$height - $ring}] $width $height \
        0 0 $ring $height \
        [expr {$width - $ring}] 0 $width $height]
    foreach {x1 y1 x2 y2} $sides {
        leaf::paint metal1 $x1 $y1 $x2 $y2
        leaf::paint psd $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} $sides {
        leaf::paint psc [expr {$x1 + $tap_inset}] [expr {$y1 + $tap_inset}] \
            [expr {$x2 - $tap_inset}] [expr {$y2 - $tap_inset}]
    }
}

proc pair_quad::ports {width tracks vss_y} {
    variable track_width
    variable via_reach
    variable tap_inset

    set ports [list \
        DA drain_a_top 0 \
        GA gate_a_top 0 \
        DB drain_b_bottom [expr {$width - $track_width}] \
        GB gate_b_bottom [expr {$width - $track_width}] \
        S source 0]
    set index 1
    foreach {name track x} $ports {
        set y [dict get $tracks $track]
        leaf::port $name metal2 $x [expr {$y - $via_reach}] [expr {$x + $track_width}] \
            [expr {$y + $via_reach}] $index
        incr index
    }

    # on the ring's outer band, clear of the tap contacts
    leaf::port VSS metal1 0 [expr {$vss_y - $via_reach}] $tap_inset [expr {$vss_y + $via_reach}] \
        $index ground
}

# a wire along x from y_from that ends one via reach past y_to
proc pair_quad::wire {layer x y_from y_to width} {
    variable via_reach

    set half [expr {$width / 2.0}]
    set end [expr {$y_to < $y_from ? $y_to - $via_reach : $y_to + $via_reach}]
    leaf::paint $layer [expr {$x - $half}] $y_from [expr {$x + $half}] $end
}

proc pair_quad::via {layer x y} {
    variable via

    set half [expr {$via / 2.0}]
    leaf::paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pair_quad::track {y width} {
    variable track_width

    set half [expr {$track_width / 2.0}]
    leaf::paint metal2 0 [expr {$y - $half}] $width [expr {$y + $half}]
}
