package provide coogm::model 0.1

namespace eval coogm::model {
    variable pi 3.141592653589793
}

# complex numbers as {real imaginary}
proc coogm::model::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc coogm::model::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc coogm::model::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc coogm::model::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by zero in the small-signal model"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc coogm::model::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc coogm::model::phase {a} {
    return [expr {atan2([lindex $a 1], [lindex $a 0])}]
}

# a circuit: the unknown nodes, the nodes held at an AC voltage, and elements
proc coogm::model::circuit {unknowns held} {
    return [dict create unknowns $unknowns held $held elements {}]
}

# a MOS device of one table row at its own width: gm, gmb, gds and its
# capacitances between drain, gate, source and bulk;
# junction scales the drain's capacitance to its bulk, which a device of
# shared diffusions has less of than a table row of single fingers
proc coogm::model::mos {circuit drain gate source bulk row {count 1} {junction 1.0}} {
    foreach name {gm gmb gds cgg cgd cgs cdd} {
        set $name [expr {$count * [dict get $row $name]}]
    }
    set cdd [expr {$cgd + $junction * ($cdd - $cgd)}]
    dict lappend circuit elements [list mos $drain $gate $source $bulk $gm $gmb $gds]
    dict lappend circuit elements [list capacitor $gate $source $cgs]
    dict lappend circuit elements [list capacitor $gate $drain $cgd]
    dict lappend circuit elements [list capacitor $gate $bulk [expr {$cgg - $cgs - $cgd}]]
    dict lappend circuit elements [list capacitor $drain $bulk [expr {$cdd - $cgd}]]

    # a saturated device's drain charge follows its gate through cdg, far
    # over the gate charge's cgd on the drain: 17 fF against 0.13 fF for a
    # 0.3/40 um pMOS in weak inversion, which passes its gate's noise to the
    # drain above a few hundred kHz; rows without cdg keep the reciprocal cgd
    if {[dict exists $row cdg]} {
        set cdg [expr {$count * [dict get $row cdg]}]
        dict lappend circuit elements [list transcapacitor $drain $source $gate $source [expr {$cgd - $cdg}]]
    }
    return $circuit
}

proc coogm::model::capacitor {circuit a b value} {
    dict lappend circuit elements [list capacitor $a $b $value]
    return $circuit
}

proc coogm::model::conductance {circuit a b value} {
    dict lappend circuit elements [list conductance $a $b $value]
    return $circuit
}

# the admittance matrix of a circuit at frequency f over its unknowns, and
# the currents that its held nodes drive into them
proc coogm::model::assemble {circuit f} {
    variable pi
    set unknowns [dict get $circuit unknowns]
    set held [dict get $circuit held]
    set count [llength $unknowns]
    set index {}
    set position 0
    foreach node $unknowns {
        dict set index $node $position
        incr position
    }
    set zero {0.0 0.0}
    set matrix [lrepeat $count [lrepeat $count $zero]]
    set right [lrepeat $count $zero]
    set omega [expr {2 * $pi * $f}]

    # one admittance y from node a to node b: a stamp in the rows of unknowns,
    # a current on the right for held nodes
    set stamp {{a b y} {
        upvar 1 matrix matrix right right index index held held
        foreach {row other} [list $a $b $b $a] {
            if {![dict exists $index $row]} {
                continue
            }
            set r [dict get $index $row]
            lset matrix $r $r [coogm::model::add [lindex $matrix $r $r] $y]
            if {[dict exists $index $other]} {
                set c [dict get $index $other]
                lset matrix $r $c [coogm::model::sub [lindex $matrix $r $c] $y]
            } elseif {[dict exists $held $other]} {
                lset right $r [coogm::model::add [lindex $right $r] [coogm::model::mul $y [dict get $held $other]]]
            }
        }
    }}
    # a transadmittance: current y (v(p) - v(n)) from node from into node to,
    # y complex
    set transfer {{from to p n y} {
        upvar 1 matrix matrix right right index index held held
        foreach {node sign} [list $from 1 $to -1] {
            if {![dict exists $index $node]} {
                continue
            }
            set r [dict get $index $node]
            foreach {control weight} [list $p 1 $n -1] {
                set term [coogm::model::mul [list [expr {$sign * $weight}] 0.0] $y]
                if {[dict exists $index $control]} {
                    set c [dict get $index $control]
                    lset matrix $r $c [coogm::model::add [lindex $matrix $r $c] $term]
                } elseif {[dict exists $held $control]} {
                    lset right $r [coogm::model::sub [lindex $right $r] [coogm::model::mul $term [dict get $held $control]]]
                }
            }
        }
    }}

    foreach element [dict get $circuit elements] {
        switch -- [lindex $element 0] {
            capacitor {
                lassign $element - a b value
                apply $stamp $a $b [list 0.0 [expr {$omega * $value}]]
            }
            conductance {
                lassign $element - a b value
                apply $stamp $a $b [list $value 0.0]
            }
            mos {
                lassign $element - drain gate source bulk gm gmb gds
                apply $stamp $drain $source [list $gds 0.0]
                apply $transfer $drain $source $gate $source [list $gm 0.0]
                apply $transfer $drain $source $bulk $source [list $gmb 0.0]
            }
            transcapacitor {
                lassign $element - from to p n value
                apply $transfer $from $to $p $n [list 0.0 [expr {$omega * $value}]]
            }
        }
    }

    return [list $matrix $right]
}

# the node voltages at frequency f, with each held node at its given value
proc coogm::model::solve {circuit f} {
    lassign [assemble $circuit $f] matrix right
    set values [eliminate $matrix $right [dict get $circuit unknowns]]
    set result {}
    foreach node [dict get $circuit unknowns] value $values {
        dict set result $node $value
    }
    return $result
}

# the voltage at node that a unit current into each unknown node gives, with
# every held node at AC ground: one solve of the transposed matrix serves
# every noise source of the circuit
proc coogm::model::impedances {circuit f node} {
    set unknowns [dict get $circuit unknowns]
    set at [lsearch -exact $unknowns $node]
    if {$at < 0} {
        error "node $node is not an unknown of the small-signal model"
    }
    lassign [assemble $circuit $f] matrix
    set count [llength $unknowns]
    set transposed {}
    for {set c 0} {$c < $count} {incr c} {
        lappend transposed [lmap row $matrix {lindex $row $c}]
    }
    set right [lrepeat $count {0.0 0.0}]
    lset right $at {1.0 0.0}
    set result {}
    foreach name $unknowns value [eliminate $transposed $right $unknowns] {
        dict set result $name $value
    }
    return $result
}

# Gaussian elimination with partial pivoting
proc coogm::model::eliminate {matrix right unknowns} {
    set count [llength $unknowns]
    set zero {0.0 0.0}
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        set best [magnitude [lindex $matrix $k $k]]
        for {set r [expr {$k + 1}]} {$r < $count} {incr r} {
            set size [magnitude [lindex $matrix $r $k]]
            if {$size > $best} {
                set best $size
                set pivot $r
            }
        }
        if {$best == 0} {
            error "the small-signal model is singular at node [lindex $unknowns $k]"
        }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $right $k]
            lset right $k [lindex $right $pivot]
            lset right $pivot $swap
        }
        set diagonal [lindex $matrix $k $k]
        for {set r [expr {$k + 1}]} {$r < $count} {incr r} {
            set factor [div [lindex $matrix $r $k] $diagonal]
            if {[lindex $factor 0] == 0 && [lindex $factor 1] == 0} {
                continue
            }
            for {set c $k} {$c < $count} {incr c} {
                lset matrix $r $c [sub [lindex $matrix $r $c] [mul $factor [lindex $matrix $k $c]]]
            }
            lset right $r [sub [lindex $right $r] [mul $factor [lindex $right $k]]]
        }
    }
    set values [lrepeat $count $zero]
    for {set r [expr {$count - 1}]} {$r >= 0} {incr r -1} {
        set sum [lindex $right $r]
        for {set c [expr {$r + 1}]} {$c < $count} {incr c} {
            set sum [sub $sum [mul [lindex $matrix $r $c] [lindex $values $c]]]
        }
        lset values $r [div $sum [lindex $matrix $r $r]]
    }
    return $values
}
