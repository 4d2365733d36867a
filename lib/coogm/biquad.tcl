package provide coogm::biquad 0.1

namespace eval coogm::biquad {
    variable pi 3.141592653589793

    # Table I of the paper: the coefficient of vin on VIN1, VIN2 and VIN3
    variable input_sets {
        lp {0 0 1}
        hp {0 1 0}
        bp {1 0 0}
        br {0 1 -1}
        ap {1 1 -1}
    }

    variable suffixes {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable prefixes {T 1e12 G 1e9 M 1e6 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# a number in SPICE's notation: 656.01u, 30p, 2meg, 1.5e-12
proc coogm::biquad::number {text {name value}} {
    variable suffixes
    set lower [string tolower [string trim $text]]
    set scale 1
    foreach {suffix factor} $suffixes {
        set length [string length $suffix]
        if {[string range $lower end-[expr {$length - 1}] end] eq $suffix} {
            set lower [string range $lower 0 end-$length]
            set scale $factor
            break
        }
    }

    if {![decimal $lower]} {
        error "$name '$text' is not a number"
    }
    return [expr {double($lower) * $scale}]
}

# a decimal number; string is double would also take Inf, NaN and hexadecimal
proc coogm::biquad::decimal {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# value with an engineering prefix and its unit, five figures
proc coogm::biquad::engineering {value unit} {
    variable prefixes
    if {$value == 0} {
        return "0 $unit"
    }
    foreach {prefix scale} $prefixes {
        if {abs($value) >= $scale * 0.99999995} {
            return "[format %.5g [expr {$value / $scale}]] $prefix$unit"
        }
    }
    return "[format %.5g [expr {$value / 1e-15}]] f$unit"
}

# the named values of a dict that must be there and be positive
proc coogm::biquad::positive {values names} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$name is missing"
        }
        set value [number [dict get $values $name] $name]
        if {$value <= 0} {
            error "$name must be positive, got [dict get $values $name]"
        }
        dict set values $name $value
    }
    return $values
}

proc coogm::biquad::with_betas {values} {
    foreach name {beta1 beta2} {
        if {![dict exists $values $name]} {
            dict set values $name 1
        }
    }
    return [positive $values {beta1 beta2}]
}

# w0, f0, bandwidth in rad/s and in Hz and Q from gm1, gm2, C1, C2, beta1, beta2
proc coogm::biquad::poles {values} {
    variable pi
    set values [with_betas [positive $values {gm1 gm2 c1 c2}]]
    dict with values {}

    set w0 [expr {sqrt($beta1 * $beta2 * $gm1 * $gm2 / ($c1 * $c2))}]
    set bandwidth [expr {$gm2 / $c2}]
    return [dict create \
        w0 $w0 \
        f0 [expr {$w0 / (2 * $pi)}] \
        bw_rad $bandwidth \
        bw_hz [expr {$bandwidth / (2 * $pi)}] \
        q [expr {$w0 / $bandwidth}]]
}

# gm1, gm2, C1 and C2 for f0, Q and beta, from a chosen C2 or gm2; the
# parasitic capacitances of z1 and z2 come off the drawn capacitors
proc coogm::biquad::design {values} {
    variable pi
    if {![dict exists $values gm_ratio]} {
        dict set values gm_ratio 1
    }
    foreach name {c1_parasitic c2_parasitic} {
        if {![dict exists $values $name]} {
            dict set values $name 0
        }
        set value [number [dict get $values $name] $name]
        if {$value < 0} {
            error "$name must not be negative, got [dict get $values $name]"
        }
        dict set values $name $value
    }
    set values [with_betas [positive $values {f0 q gm_ratio}]]
    set chosen {}
    foreach name {c2 gm2} {
        if {[dict exists $values $name]} {
            lappend chosen $name
        }
    }
    if {[llength $chosen] != 1} {
        error "give one of c2 and gm2"
    }
    set values [positive $values $chosen]
    dict with values {}
    set w0 [expr {2 * $pi * $f0}]

    # Q^2 = beta1 beta2 (gm1/gm2) C2/C1 and BW = gm2/C2 = w0/Q
    if {$chosen eq "c2"} {
        set c2_total [expr {$c2 + $c2_parasitic}]
        set gm2 [expr {$w0 * $c2_total / $q}]
    } else {
        set c2_total [expr {$gm2 * $q / $w0}]
        set c2 [expr {$c2_total - $c2_parasitic}]
        if {$c2 <= 0} {
            error "gm2 [engineering $gm2 A/V] at Q [format %g $q] needs C2 of [engineering $c2_total F] in all,\
                not more than the [engineering $c2_parasitic F] already on z2"
        }
    }
    set c1_total [expr {$beta1 * $beta2 * $gm_ratio * $c2_total / ($q * $q)}]
    set c1 [expr {$c1_total - $c1_parasitic}]
    if {$c1 <= 0} {
        error "Q [format %g $q] needs C1/C2 of [format %.4g [expr {$c1_total / $c2_total}]], which leaves\
            C1 [engineering $c1_total F] in all, not more than the [engineering $c1_parasitic F]\
            already on z1; the drawn capacitance ratio would be negative"
    }
    return [dict create gm1 [expr {$gm_ratio * $gm2}] gm2 $gm2 c1 $c1 c2 $c2 \
        c1_total $c1_total c2_total $c2_total beta1 $beta1 beta2 $beta2]
}

# coefficients of VIN1, VIN2 and VIN3 for one function of Table I
proc coogm::biquad::inputs {function} {
    variable input_sets
    if {![dict exists $input_sets $function]} {
        error "unknown function '$function'; expected one of [join [dict keys $input_sets] {, }]"
    }
    return [dict get $input_sets $function]
}

proc coogm::biquad::functions {} {
    variable input_sets
    return [dict keys $input_sets]
}

# OUT/vin as numerator and denominator coefficients of s^2, s and 1, from
# V(z2) (s^2 + b s + beta1 beta2 a b) = s^2 V2 - beta1 b s V1 - beta1 a b V3
# and OUT = -beta2 V(z2), with a = gm1/C1 and b = gm2/C2
proc coogm::biquad::transfer {function values} {
    lassign [inputs $function] k1 k2 k3
    set values [with_betas [positive $values {gm1 gm2 c1 c2}]]
    dict with values {}
    set a [expr {$gm1 / $c1}]
    set b [expr {$gm2 / $c2}]

    set numerator [list \
        [expr {-$beta2 * $k2}] \
        [expr {$beta1 * $beta2 * $b * $k1}] \
        [expr {$beta1 * $beta2 * $a * $b * $k3}]]
    set denominator [list 1.0 $b [expr {$beta1 * $beta2 * $a * $b}]]
    return [dict create numerator $numerator denominator $denominator]
}

# the transfer function at one frequency in Hz
proc coogm::biquad::evaluate {transfer frequency} {
    variable pi
    set w [expr {2 * $pi * $frequency}]
    set parts {}
    foreach side {numerator denominator} {
        lassign [dict get $transfer $side] c2 c1 c0
        # at s = jw: c2 s^2 + c1 s + c0 = (c0 - c2 w^2) + j c1 w
        lappend parts [expr {$c0 - $c2 * $w * $w}] [expr {$c1 * $w}]
    }
    lassign $parts nr ni dr di
    set squared [expr {$dr * $dr + $di * $di}]
    if {$squared == 0} {
        error "the transfer function has a pole at [engineering $frequency Hz]"
    }
    set real [expr {($nr * $dr + $ni * $di) / $squared}]
    set imaginary [expr {($ni * $dr - $nr * $di) / $squared}]
    set magnitude [expr {hypot($real, $imaginary)}]
    return [dict create real $real imaginary $imaginary magnitude $magnitude \
        db [expr {$magnitude > 0 ? 20 * log10($magnitude) : "-Inf"}] \
        phase_deg [expr {atan2($imaginary, $real) * 180 / $pi}]]
}

# the figures that the architecture states for one function at OUT, beta-aware
proc coogm::biquad::figures {function values} {
    variable pi
    set poles [poles $values]
    set transfer [transfer $function $values]
    set f0 [dict get $poles f0]
    lassign [dict get $transfer numerator] n2 n1 n0

    set figures [dict create f0 $f0 q [dict get $poles q]]
    switch -- $function {
        lp {
            dict set figures gain_dc [expr {$n0 / [lindex [dict get $transfer denominator] 2]}]
        }
        hp {
            dict set figures gain_hf $n2
        }
        bp {
            dict set figures gain_centre [dict get [evaluate $transfer $f0] real]
        }
        br {
            # the zeros sit at w^2 = n0/n2 on the imaginary axis
            dict set figures notch [expr {sqrt($n0 / $n2) / (2 * $pi)}]
            dict set figures gain_dc [expr {$n0 / [lindex [dict get $transfer denominator] 2]}]
            dict set figures gain_hf $n2
        }
        ap {
            dict set figures gain_dc [expr {$n0 / [lindex [dict get $transfer denominator] 2]}]
            dict set figures gain_f0_db [dict get [evaluate $transfer $f0] db]
            dict set figures gain_hf $n2
        }
    }
    return $figures
}

# coefficients of s^2, s and 1 written out with their signs
proc coogm::biquad::polynomial {coefficients} {
    set text ""
    foreach coefficient $coefficients power {" s^2" " s" ""} {
        if {$text eq ""} {
            set text [format %.5g $coefficient]$power
        } else {
            append text [expr {$coefficient < 0 ? " - " : " + "}] [format %.5g [expr {abs($coefficient)}]] $power
        }
    }
    return $text
}

# coogm equations: the poles from gm and C, or gm and C from f0 and Q, and
# with -function the input set, transfer function and figures at OUT
proc coogm::biquad::report {args} {
    if {[llength $args] % 2} {
        error "options must be pairs, got '$args'"
    }
    set known {-gm -gm1 -gm2 -c1 -c2 -beta1 -beta2 -function -f0 -q -gm_ratio -c1_parasitic -c2_parasitic}
    set values {}
    set function ""
    foreach {option value} $args {
        if {$option ni $known} {
            error "unknown option $option; expected one of [join $known {, }]"
        }
        set name [string range $option 1 end]
        if {[dict exists $values $name] || ($name eq "function" && $function ne "")} {
            error "$option is given twice"
        }
        if {$name eq "function"} {
            set function $value
        } else {
            dict set values $name $value
        }
    }
    if {$function ne "" && $function ne "all"} {
        inputs $function
    }

    # one -gm stands for equal gm1 and gm2
    if {[dict exists $values gm]} {
        foreach name {gm1 gm2} {
            if {[dict exists $values $name]} {
                error "give -gm or -$name, not both"
            }
            dict set values $name [dict get $values gm]
        }
        dict unset values gm
    }

    set lines {}
    if {[dict exists $values f0] || [dict exists $values q]} {
        foreach name {gm1 c1} {
            if {[dict exists $values $name]} {
                error "-$name is an output when -f0 and -q are given"
            }
        }
        set design [design $values]
        foreach {name unit} {gm1 A/V gm2 A/V c1 F c2 F c1_total F c2_total F} {
            lappend lines [format "%-12s %s" $name [engineering [dict get $design $name] $unit]]
        }
        set values [dict create {*}[dict filter $design key gm1 gm2 beta1 beta2] \
            c1 [dict get $design c1_total] c2 [dict get $design c2_total]]
    } else {
        foreach name {gm_ratio c1_parasitic c2_parasitic} {
            if {[dict exists $values $name]} {
                error "-$name belongs with -f0 and -q"
            }
        }
    }

    set poles [poles $values]
    foreach {name unit} {w0 rad/s f0 Hz bw_rad rad/s bw_hz Hz} {
        lappend lines [format "%-12s %s" $name [engineering [dict get $poles $name] $unit]]
    }
    lappend lines [format "%-12s %.5g" q [dict get $poles q]]

    set chosen [expr {$function eq "all" ? [functions] : $function}]
    foreach name $chosen {
        lappend lines "" [format "%-12s %s" function $name]
        set sources [lmap input {VIN1 VIN2 VIN3} coefficient [inputs $name] {
            string cat $input " " [dict get {0 ref 1 vin -1 -vin} $coefficient]
        }]
        lappend lines [format "%-12s %s" inputs [join $sources {, }]]
        set transfer [transfer $name $values]
        foreach side {numerator denominator} {
            lappend lines [format "%-12s %s" $side [polynomial [dict get $transfer $side]]]
        }
        dict for {figure value} [figures $name $values] {
            if {$figure in {f0 q}} {
                continue
            }
            switch -glob -- $figure {
                notch {set text [engineering $value Hz]}
                *_db {set text [format "%.4f dB" $value]}
                default {set text [format "%.5g (%.4f dB)" $value [expr {20 * log10(abs($value))}]]}
            }
            lappend lines [format "%-12s %s" $figure $text]
        }
    }
    return [join $lines \n]
}
