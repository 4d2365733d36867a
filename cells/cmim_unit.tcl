namespace eval cmim_unit {}

# 18.2 um gives 499.8 fF with the perimeter term, so 10 and 20 units make 5 and 10 pF
proc cmim_unit::defaults {} {
    return {side 18.2}
}

proc cmim_unit::check {parameters} {
    set mim [dict get $::leaf_kit mim]
    leaf::require_range cmim_unit side [dict get $parameters side] \
        [dict get $mim side_min_um] [dict get $mim side_max_um]
}

proc cmim_unit::draw {parameters} {
    set side [dict get $parameters side]
    set bounds [leaf::device mim c1 0 0 [list w $side l $side]]
    lassign $bounds x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    leaf::port PLUS metal6 [expr {$xc - 1}] [expr {$yc - 1}] [expr {$xc + 1}] [expr {$yc + 1}] 1
    leaf::port MINUS metal5 $x1 $y1 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] 2
}
