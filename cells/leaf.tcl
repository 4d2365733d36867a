namespace eval leaf {}

# merge given parameters over a cell's defaults, refusing unknown keys and non-numbers
proc leaf::parameters {script given} {
    set defaults [::${script}::defaults]
    if {[llength $given] % 2} {
        error "$script: parameters must be key value pairs"
    }
    dict for {key value} $given {
        if {![dict exists $defaults $key]} {
            error "$script: unknown parameter '$key'; known are [join [dict keys $defaults] {, }]"
        }
        if {[string is double -strict [dict get $defaults $key]] && ![string is double -strict $value]} {
            error "$script: parameter $key must be a number, got '$value'"
        }
    }
    return [dict merge $defaults $given]
}

proc leaf::require_count {script key value {multiple 1}} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$script: $key must be a positive whole number, got '$value'"
    }
    if {$value % $multiple} {
        error "$script: $key must be a multiple of $multiple, got $value"
    }
}

# a length in um between low and high (high may be empty) on a pitch of the kit's grid
proc leaf::require_length {script key value low {high ""} {pitch ""}} {
    if {$value < $low - 1e-9} {
        error "$script: $key must be at least $low um, got $value"
    }
    if {$high ne "" && $value > $high + 1e-9} {
        error "$script: $key must be at most $high um, got $value"
    }
    if {$pitch eq ""} {
        set pitch [dict get $::leaf_kit grid_um]
    }
    set steps [expr {$value / $pitch}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$script: $key must be a multiple of [format %g $pitch] um, got $value"
    }
}

# a size that a generator centres on its origin, so that each half must fall on the grid
proc leaf::require_centred {script key value low {high ""}} {
    set pitch [expr {2 * [dict get $::leaf_kit grid_um]}]
    leaf::require_length $script $key $value $low $high $pitch
}

proc leaf::snap {value} {
    set grid [dict get $::leaf_kit grid_um]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc leaf::set_box {x1 y1 x2 y2} {
    magic::box values [leaf::snap $x1] [leaf::snap $y1] [leaf::snap $x2] [leaf::snap $y2]
}

# paint between two corners given in any order
proc leaf::paint {layer xa ya xb yb} {
    leaf::set_box [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
    magic::paint $layer
}

# place a kit device from its generator with its lower-left corner at x y; return its box
proc leaf::device {kind instance x y parameters} {
    set generator [dict get $::leaf_kit generators $kind]
    leaf::set_box $x $y $x $y
    magic::gencell $generator $instance {*}$parameters
    magic::select cell $instance
    set bounds [magic::box values]
    if {[lindex $bounds 2] <= [lindex $bounds 0]} {
        error "generator $generator drew nothing for $instance"
    }
    magic::select clear
    return $bounds
}

# cell outline for abutment; Magic reads FIXED_BBOX in the current units, here um
proc leaf::boundary {x1 y1 x2 y2} {
    leaf::set_box $x1 $y1 $x2 $y2
    magic::property FIXED_BBOX [magic::box values]
}

# label a port on metal in the top cell
proc leaf::port {name layer x1 y1 x2 y2 index {use signal}} {
    leaf::set_box $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port make $index
    magic::port use $use
    magic::port class bidirectional
}

proc leaf::build {script name given} {
    namespace eval :: [list source [file join $::leaf_root cells $script.tcl]]
    set parameters [leaf::parameters $script $given]
    ::${script}::check $parameters

    magic::load $name -silent
    magic::box values 0 0 0 0
    ::${script}::draw $parameters
    magic::writeall force
    magic::gds write $name.gds
}
