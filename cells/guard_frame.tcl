namespace eval guard_frame {
    # tie diffusion and Metal1 width of each ring, with one row of contacts down the middle
    variable tie_width 0.5
    variable contact_width 0.16

    # NWell enclosure of its tie (NW.e) and NWell space to a substrate tie (NW.f)
    variable well_enclosure 0.24
    variable well_to_tie 0.24

    # Magic grows the pSD implant this far past p+ diffusion
    variable implant_overhang 0.03

    # smallest clear area whose hole keeps the pSD, Activ and NWell notch and enclosed-area rules
    variable clear_min 0.62
}

proc guard_frame::defaults {} {
    return {width 20 height 20 rings pn}
}

proc guard_frame::check {parameters} {
    variable clear_min

    set rings [dict get $parameters rings]
    if {$rings ni {p n pn}} {
        error "guard_frame: rings must be p, n or pn, got '$rings'"
    }

    foreach key {width height} {
        leaf::require_length guard_frame $key [dict get $parameters $key] $clear_min
    }
}

# distance from the cell's lower-left corner to the clear area, in x and y
proc guard_frame::depth {rings} {
    variable tie_width
    variable well_enclosure
    variable well_to_tie
    variable implant_overhang

    set well [expr {2 * $well_enclosure + $tie_width}]
    switch -- $rings {
        p {return [expr {$tie_width + 2 * $implant_overhang}]}
        n {return $well}
        pn {return [expr {$well + $well_to_tie + $tie_width + $implant_overhang}]}
    }
}

# paint a rectangular ring of the given width whose outer edge is the box x1 y1 x2 y2
proc guard_frame::ring {layer x1 y1 x2 y2 width} {
    leaf::paint $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    leaf::paint $layer $x1 [expr {$y2 - $width}] $x2 $y2
    leaf::paint $layer $x1 $y1 [expr {$x1 + $width}] $y2
    leaf::paint $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# a tie ring of diffusion, contacts and Metal1 whose outer edge is the box x1 y1 x2 y2
proc guard_frame::tie {diffusion contact x1 y1 x2 y2} {
    variable tie_width
    variable contact_width

    ring metal1 $x1 $y1 $x2 $y2 $tie_width
    ring $diffusion $x1 $y1 $x2 $y2 $tie_width

    set inset [expr {($tie_width - $contact_width) / 2.0}]
    ring $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}] $contact_width
}

proc guard_frame::draw {parameters} {
    variable tie_width
    variable well_enclosure
    variable well_to_tie
    variable implant_overhang

    set width [dict get $parameters width]
    set height [dict get $parameters height]
    set rings [dict get $parameters rings]

    set depth [depth $rings]
    set right [expr {$width + 2 * $depth}]
    set top [expr {$height + 2 * $depth}]
    set middle [expr {$right / 2.0}]
    set label_half [expr {$tie_width / 2.0}]
    set inset $implant_overhang

    # n-well ring, tied to VDD
    if {[string match *n* $rings]} {
        set well [expr {2 * $well_enclosure + $tie_width}]
        ring nwell 0 0 $right $top $well

        set edge $well_enclosure
        tie nsd nsc $edge $edge [expr {$right - $edge}] [expr {$top - $edge}]
        leaf::port VDD metal1 [expr {$middle - $label_half}] $edge \
            [expr {$middle + $label_half}] [expr {$edge + $tie_width}] 1 power
        set inset [expr {$well + $well_to_tie}]
    }

    # p+ substrate ring, tied to VSS
    if {[string match *p* $rings]} {
        tie psd psc $inset $inset [expr {$right - $inset}] [expr {$top - $inset}]
        leaf::port VSS metal1 [expr {$middle - $label_half}] $inset \
            [expr {$middle + $label_half}] [expr {$inset + $tie_width}] 2 ground
    }

    # cell boundary
    leaf::boundary 0 0 $right $top
}
