namespace eval cmim_unit {
    # TopMetal1 space (TM1.b) and wide Metal5 space (M5.f)
    variable top_metal_space 1.64
    variable bottom_metal_space 0.6

    # the generator's Metal5 enclosure of the MIM and MIM enclosure of the top plate
    variable bottom_enclosure 0.6
    variable top_inset 0.2
    variable top_width_min 1.64

    variable strap_width 2.0
}

# 18.2 um gives 499.8 fF with the perimeter term, so 10 and 20 units make 5 and 10 pF
proc cmim_unit::defaults {} {
    return {side 18.2}
}

proc cmim_unit::check {parameters} {
    set mim [dict get $::leaf_kit mim]
    leaf::require_centred cmim_unit side [dict get $parameters side] \
        [dict get $mim side_min_um] [dict get $mim side_max_um]
}

# the generator paints top metal of at least its minimum width over a small plate
proc cmim_unit::top_half {side} {
    variable top_inset
    variable top_width_min
    return [expr {max($side / 2.0 - $top_inset, $top_width_min / 2.0)}]
}

# margins from the Metal5 plate to the cell boundary, for units abutted upright
proc cmim_unit::margins {side} {
    variable top_metal_space
    variable bottom_metal_space
    variable bottom_enclosure

    # a neighbour's top strap ends on the south edge, so keep the top plate a full TopMetal1 space away
    set step [expr {$side / 2.0 + $bottom_enclosure - [top_half $side]}]
    set grid [dict get $::leaf_kit grid_um]
    set south [expr {ceil(($top_metal_space - $step) / $grid - 1e-6) * $grid}]

    set side_margin [expr {$bottom_metal_space / 2.0}]
    return [dict create west $side_margin east $side_margin \
        north $bottom_metal_space south $south]
}

proc cmim_unit::draw {parameters} {
    variable strap_width

    set side [dict get $parameters side]
    set margins [margins $side]

    # capacitor
    set bounds [leaf::device mim c1 [dict get $margins west] [dict get $margins south] \
        [list w $side l $side]]
    lassign $bounds x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]

    # cell boundary
    set left 0
    set right [expr {$x2 + [dict get $margins east]}]
    set bottom 0
    set top [expr {$y2 + [dict get $margins north]}]
    leaf::boundary $left $bottom $right $top

    # top plate strap to the north edge
    set top_half [top_half $side]
    set half [expr {min($strap_width, 2 * $top_half) / 2.0}]
    set overlap 1.0
    leaf::paint metal6 [expr {$xc - $half}] [expr {$yc + $top_half - $overlap}] [expr {$xc + $half}] $top
    leaf::port PLUS metal6 [expr {$xc - $half}] $y2 [expr {$xc + $half}] $top 1

    # bottom plate strap to the south edge
    set half [expr {$strap_width / 2.0}]
    leaf::paint metal5 [expr {$xc - $half}] $bottom [expr {$xc + $half}] [expr {$y1 + $overlap}]
    leaf::port MINUS metal5 [expr {$xc - $half}] $bottom [expr {$xc + $half}] $y1 2
}
