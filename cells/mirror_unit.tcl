namespace eval mirror_unit {
    # spacings from the kit's DRC deck (NW.b1, NW.e, Act.b, pSD.b, Mn.b), Magic's via and tap implant, and bus sizes, in um
    variable rules {
        well_space 1.8
        tap_well_enclosure 0.24
        active_space 0.21
        implant_space 0.31
        tap_implant_growth 0.03
        metal2_space 0.21
        bus_space 0.22
        bus_height 0.30
        via_side 0.20
    }
}

proc mirror_unit::defaults {} {
    return {type n w 2.0 l 1.0 fingers 2}
}

proc mirror_unit::check {parameters} {
    set type [dict get $parameters type]
    if {$type ni {n p}} {
        error "mirror_unit: type must be n or p, got '$type'"
    }
    leaf::require_count mirror_unit fingers [dict get $parameters fingers]

    set generator [dict get $::leaf_kit generators [kind $type]]
    set limits [${generator}_defaults]
    leaf::require_centred mirror_unit w [dict get $parameters w] [dict get $limits wmin]
    leaf::require_centred mirror_unit l [dict get $parameters l] [dict get $limits lmin]
}

proc mirror_unit::kind {type} {
    return [expr {$type eq "n" ? "nmos" : "pmos"}]
}

# finger pitch, dogbone overhang and gate contact offset as the generator draws them
proc mirror_unit::fingers_drawn {w l} {
    set kit $::sg13g2::ruleset
    set contact [dict get $kit contact_size]
    set spacing [dict get $kit diff_poly_space]
    set head_height [expr {$contact + 2 * [dict get $kit diff_surround]}]
    set poly_head [expr {$contact + 2 * [dict get $kit poly_surround]}]

    # compare as the generator does, with half a nanometre of slack
    set narrow [expr {$w + 0.0005 < $head_height}]
    set short [expr {$l + 0.0005 < $poly_head}]

    set head 0.0
    set to_drain [dict get $kit gate_to_diffcont]
    set to_gate [dict get $kit gate_to_polycont]
    set overrides {}
    if {$narrow} {
        set head [expr {($head_height - $w) / 2.0}]
        set to_drain [expr {$to_drain + max(0.0, $spacing - ($to_drain - $head_height / 2.0))}]
        if {$short} {
            set to_gate [expr {$to_gate + ($poly_head - $w) / 2.0}]
        } else {
            # move the gate contact clear of the drain and source heads, which the generator does only for short gates
            set to_gate [leaf::snap [expr {$to_gate + $head}]]
            set overrides [list gate_to_polycont $to_gate]
        }
    }
    return [dict create pitch [expr {$l + 2 * $to_drain}] head $head head_height $head_height \
        poly_head $poly_head gate_to_contact $to_gate overrides $overrides]
}

proc mirror_unit::draw {parameters} {
    variable rules
    set type [dict get $parameters type]
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set fingers [dict get $parameters fingers]
    set kit $::sg13g2::ruleset
    set contact [dict get $kit contact_size]
    set diffusion_surround [dict get $kit diff_surround]
    set well_surround [dict get $kit sub_surround]
    set half_bus [expr {[dict get $rules bus_height] / 2.0}]
    set half_via [expr {[dict get $rules via_side] / 2.0}]
    set half_stripe [expr {$contact / 2.0 + [dict get $kit metal_surround]}]
    set drawn [fingers_drawn $w $l]
    dict with drawn {}

    # frame heights, shared by both types
    set well_margin [expr {[dict get $rules well_space] / 2.0}]
    set tap_bottom [expr {$well_margin + [dict get $rules tap_well_enclosure]}]
    set source_y [expr {$tap_bottom + $head_height / 2.0}]
    set drain_y [expr {$source_y + 2 * $half_bus + [dict get $rules bus_space]}]
    set gate_bottom [expr {$drain_y + $half_bus + $head}]
    set gate_top [expr {$gate_bottom + $w}]
    set contact_y [expr {$gate_top + $gate_to_contact}]
    set well_top [expr {$gate_top + $head + $well_surround}]
    set height [expr {$well_top + $well_margin}]

    # side margins
    if {$type eq "p"} {
        set side [expr {$well_surround + $well_margin}]
        set device_inset $well_surround
        set bottom_inset [expr {$well_surround + $head}]
    } else {
        set side [expr {[dict get $rules active_space] / 2.0}]
        set device_inset 0.0
        set bottom_inset [dict get $kit gate_extension]
    }

    # place the device and hold it to the expected outline
    set options [list w $w l $l nf $fingers m 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 \
        doports 0 conn_gates [expr {$fingers > 1}] {*}$overrides]
    lassign [leaf::device [kind $type] M1 0 0 $options] x1 y1 x2 y2
    set expected_width [expr {$fingers * $pitch + $head_height + 2 * $device_inset}]
    set expected_height [expr {$bottom_inset + $w + $gate_to_contact + $poly_head / 2.0}]
    if {abs($x2 - $x1 - $expected_width) > 0.001 || abs($y2 - $y1 - $expected_height) > 0.001} {
        error "mirror_unit: the generator drew [expr {$x2 - $x1}] by [expr {$y2 - $y1}] um,\
            not the expected $expected_width by $expected_height um"
    }

    # move it into the frame
    set width [expr {$fingers * $pitch + $head_height + 2 * $side}]
    magic::select cell M1
    magic::move to [leaf::snap [expr {$side - $device_inset}]] [leaf::snap [expr {$gate_bottom - $bottom_inset}]]
    magic::select clear
    set left $side
    set right [expr {$width - $side}]

    # well and tap
    if {$type eq "p"} {
        leaf::paint nwell [expr {$left - $well_surround}] $well_margin [expr {$right + $well_surround}] $well_top
        set tap nsd
        set tap_contact nsc
    } else {
        set tap psd
        set tap_contact psc
    }

    # keep the tap's implant half a pSD space inside the edge
    set tap_edge [expr {[dict get $rules implant_space] / 2.0 + [dict get $rules tap_implant_growth]}]
    set tap_left [expr {max($left, $tap_edge)}]
    set tap_right [expr {min($right, $width - $tap_edge)}]
    leaf::paint $tap $tap_left $tap_bottom $tap_right [expr {$tap_bottom + $head_height}]
    leaf::paint $tap_contact [expr {$tap_left + $diffusion_surround}] [expr {$source_y - $contact / 2.0}] \
        [expr {$tap_right - $diffusion_surround}] [expr {$source_y + $contact / 2.0}]
    leaf::paint metal1 $tap_left [expr {$source_y - $half_bus}] $tap_right [expr {$source_y + $half_bus}]

    # drain and source stripes down to their buses
    set first_stripe [expr {$left + $head_height / 2.0}]
    set stripe_top [expr {$gate_bottom + $w / 2.0}]
    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {$first_stripe + $column * $pitch}]
        set y [expr {$column % 2 ? $source_y : $drain_y}]
        leaf::paint metal1 [expr {$x - $half_stripe}] [expr {$y - $half_bus}] [expr {$x + $half_stripe}] $stripe_top
        leaf::paint via1 [expr {$x - $half_via}] [expr {$y - $half_via}] [expr {$x + $half_via}] [expr {$y + $half_via}]
    }

    # gate strap over the poly contacts
    set last_stripe [expr {$first_stripe + $fingers * $pitch}]
    set strap_bottom [expr {$contact_y - $contact / 2.0}]
    set gate_y [expr {$strap_bottom + $half_bus}]
    leaf::paint metal1 [expr {$first_stripe - $half_stripe}] $strap_bottom \
        [expr {$last_stripe + $half_stripe}] [expr {$strap_bottom + 2 * $half_bus}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [expr {$first_stripe + ($finger + 0.5) * $pitch}]
        leaf::paint via1 [expr {$x - $half_via}] [expr {$gate_y - $half_via}] \
            [expr {$x + $half_via}] [expr {$gate_y + $half_via}]
    }

    # buses stop half a Metal2 space short of the edge
    set bus_left [expr {[dict get $rules metal2_space] / 2.0}]
    set bus_right [expr {$width - $bus_left}]
    set index 1
    foreach {name y} [list D $drain_y G $gate_y S $source_y] {
        leaf::paint metal2 $bus_left [expr {$y - $half_bus}] $bus_right [expr {$y + $half_bus}]
        leaf::port $name metal2 $bus_left [expr {$y - $half_bus}] $bus_right [expr {$y + $half_bus}] $index
        incr index
    }

    # abutment box
    leaf::boundary 0 0 $width $height
}
