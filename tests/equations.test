source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require coogm::biquad

proc near {value reference {tolerance 1e-5}} {
    return [expr {abs($value / $reference - 1) <= $tolerance}]
}

# coogm equations's printed line for one name
proc printed {output name} {
    if {![regexp -line "^$name +(.*)$" $output -> text]} {
        error "no line $name in: $output"
    }
    return $text
}

set worked {gm1 656.01u gm2 656.01u c1 30p c2 15p}

# Voltage Mode Universal Filter Using VDIBA, Section V, by hand:
#   sqrt(C1 C2) = sqrt(30 pF x 15 pF) = 21.21320 pF
#   w0 = 656.01 uA/V / 21.21320 pF = 30.92461 Mrad/s, f0 = w0 / 2 pi = 4.921804 MHz
#   BW = gm2 / C2 = 656.01 uA/V / 15 pF = 43.734 Mrad/s = 6.960482 MHz
#   Q = sqrt(C2 / C1) = sqrt(0.5) = 0.7071068
test equations-1.1 {the worked example of Section V against the hand figures} -body {
    set poles [coogm::biquad::poles $worked]
    list [near [dict get $poles w0] 30.92461e6] [near [dict get $poles f0] 4.921804e6] \
        [near [dict get $poles bw_rad] 43.734e6] [near [dict get $poles bw_hz] 6.960482e6] \
        [near [dict get $poles q] 0.7071068]
} -result {1 1 1 1 1}

test equations-1.2 {the paper's rounded figures: f0 4.92 MHz, Q 0.707, BW 43.7 Mrad/s or 6.96 MHz} -body {
    set poles [coogm::biquad::poles $worked]
    list [format %.3g [expr {[dict get $poles f0] / 1e6}]] [format %.3g [dict get $poles q]] \
        [format %.3g [expr {[dict get $poles bw_rad] / 1e6}]] [format %.3g [expr {[dict get $poles bw_hz] / 1e6}]]
} -result {4.92 0.707 43.7 6.96}

test equations-1.3 {coogm equations prints the bandwidth in Mrad/s and in MHz, never 43.7 MHz} -body {
    lassign [coogm equations -gm 656.01u -c1 30p -c2 15p] status output
    list $status [printed $output w0] [printed $output f0] [printed $output bw_rad] \
        [printed $output bw_hz] [printed $output q] [regexp {43\.7[0-9]* MHz} $output]
} -result {0 {30.925 Mrad/s} {4.9218 MHz} {43.734 Mrad/s} {6.9605 MHz} 0.70711 0}

# beta1 = beta2 = 0.9, by hand from the worked example:
#   f0 = 0.9 x 4.921804 MHz = 4.429624 MHz, Q = 0.9 x 0.7071068 = 0.6363961
#   BR notch = f0 / sqrt(beta2) = 4.429624 / 0.9486833 = 4.669233 MHz
#   AP at f0 = |-(1 - beta2) w0^2 + j beta1 beta2 b w0| / (b w0) with w0 / b = Q
#            = sqrt((0.1 x 0.6363961)^2 + 0.81^2) = sqrt(0.00405 + 0.6561) = 0.8124962 = -1.803574 dB
test equations-1.4 {beta-aware figures at beta 0.9 against the hand figures} -body {
    set values [dict merge $worked {beta1 0.9 beta2 0.9}]
    set lp [coogm::biquad::figures lp $values]
    list [near [dict get $lp f0] 4.429624e6] [near [dict get $lp q] 0.6363961] \
        [near [dict get [coogm::biquad::figures br $values] notch] 4.669233e6] \
        [near [dict get [coogm::biquad::figures ap $values] gain_f0_db] -1.803574] \
        [dict get [coogm::biquad::figures hp $values] gain_hf] \
        [near [dict get [coogm::biquad::figures bp $values] gain_centre] 0.81]
} -result {1 1 1 1 -0.9 1}

# the notch follows beta2 only: f0 is sqrt(0.9) x 4.921804 = 4.669233 MHz in both orders,
# and the notch f0 / sqrt(beta2) is 4.921804 MHz for beta2 0.9 and 4.669233 MHz for beta2 1
test equations-1.5 {unequal betas in both orders move the BR notch and HP gain with beta2} -body {
    set first [coogm::biquad::figures br [dict merge $worked {beta1 1 beta2 0.9}]]
    set second [coogm::biquad::figures br [dict merge $worked {beta1 0.9 beta2 1}]]
    list [near [dict get $first f0] 4.669233e6] [near [dict get $second f0] 4.669233e6] \
        [near [dict get $first notch] 4.921804e6] [near [dict get $second notch] 4.669233e6] \
        [dict get $first gain_hf] [dict get $second gain_hf]
} -result {1 1 1 1 -0.9 -1.0}

# f0 2 MHz, Q 0.707, C2 7.5 pF, by hand:
#   gm2 = w0 C2 / Q = 2 pi x 2 MHz x 7.5 pF / 0.707 = 94.24778 uA/V / 0.707 = 133.3066 uA/V
#   C1 = C2 / Q^2 = 7.5 pF / 0.499849 = 15.00453 pF
test equations-1.6 {gm and C1 from f0, Q and C2 against the hand figures, and back} -body {
    set design [coogm::biquad::design {f0 2meg q 0.707 c2 7.5p}]
    set poles [coogm::biquad::poles $design]
    list [near [dict get $design gm2] 133.3066e-6] [near [dict get $design gm1] 133.3066e-6] \
        [near [dict get $design c1] 15.00453e-12] [near [dict get $poles f0] 2e6 1e-9] [near [dict get $poles q] 0.707 1e-9]
} -result {1 1 1 1 1}

# gm2 150 uA/V, f0 2 MHz, Q 0.707, beta 0.97, 0.3 pF on z2 and 0.4 pF on z1, by hand:
#   C2 in all = gm2 Q / w0 = 150 uA/V x 0.707 / 12.56637 Mrad/s = 8.439191 pF, drawn 8.139191 pF
#   C1 in all = beta1 beta2 C2 / Q^2 = 0.9409 x 8.439191 / 0.499849 = 15.88567 pF, drawn 15.48567 pF
test equations-1.7 {C1 and C2 from gm2, with beta and the z-node parasitics taken off} -body {
    set design [coogm::biquad::design {f0 2meg q 0.707 gm2 150u beta1 0.97 beta2 0.97 c1_parasitic 0.4p c2_parasitic 0.3p}]
    list [near [dict get $design c2_total] 8.439191e-12] [near [dict get $design c2] 8.139191e-12] \
        [near [dict get $design c1_total] 15.88567e-12] [near [dict get $design c1] 15.48567e-12]
} -result {1 1 1 1}

test equations-1.8 {the input sets of Table I} -body {
    lmap function {lp hp bp br ap} {coogm::biquad::inputs $function}
} -result {{0 0 1} {0 1 0} {1 0 0} {0 1 -1} {1 1 -1}}

# at OUT each response is the paper's inverted: LP +1 at DC, HP -beta2 far above f0,
# BP +beta1 beta2 at f0, BR and AP -1 at DC
test equations-1.9 {the sign and size of each response at OUT} -body {
    set values [dict merge $worked {beta1 0.9 beta2 0.9}]
    set f0 [dict get [coogm::biquad::poles $values] f0]
    set result {}
    foreach {function frequency} [list lp 1 hp 1e12 bp $f0 br 1 ap 1] {
        set point [coogm::biquad::evaluate [coogm::biquad::transfer $function $values] $frequency]
        lappend result [format %.4f [dict get $point real]]
    }
    set result
} -result {1.0000 -0.9000 0.8100 -1.0000 -1.0000}

test equations-1.10 {LP at f0 is Q times its DC gain, 90 degrees behind} -body {
    set transfer [coogm::biquad::transfer lp $worked]
    set point [coogm::biquad::evaluate $transfer 4.921804e6]
    list [near [dict get $point magnitude] 0.7071068] [format %.3f [dict get $point phase_deg]]
} -result {1 -90.000}

test equations-1.11 {SPICE suffixes, with m as milli and meg as mega} -body {
    lmap text {30p 656.01u 2meg 2MEG 1M 1k 1e3u 0.5} {coogm::biquad::number $text}
} -result {3e-11 0.00065601 2000000.0 2000000.0 0.001 1000.0 0.001 0.5}

test equations-1.12 {coogm equations -function prints the input set, transfer function and figures} -body {
    lassign [coogm equations -gm 656.01u -c1 30p -c2 15p -beta1 0.9 -beta2 0.9 -function br] status output
    list $status [printed $output inputs] [printed $output notch] [printed $output numerator]
} -result {0 {VIN1 ref, VIN2 vin, VIN3 -vin} {4.6692 MHz} {-0.9 s^2 + 0 s - 7.7463e+14}}

test equations-1.13 {coogm equations with -f0 and -q prints gm, C and the poles they give} -body {
    lassign [coogm equations -f0 2meg -q 0.707 -c2 7.5p] status output
    list $status [printed $output gm2] [printed $output c1] [printed $output f0] [printed $output q]
} -result {0 {133.31 uA/V} {15.005 pF} {2 MHz} 0.707}

# refusals

test equations-2.1 {a negative capacitance stops} -body {
    refusal {coogm::biquad::poles {gm1 1u gm2 1u c1 -3p c2 1p}}
} -result {c1 must be positive, got -3p}

test equations-2.2 {a zero gm stops} -body {
    refusal {coogm::biquad::poles {gm1 0 gm2 1u c1 3p c2 1p}}
} -result {gm1 must be positive, got 0}

test equations-2.3 {a missing parameter stops} -body {
    refusal {coogm::biquad::poles {gm1 1u gm2 1u c2 1p}}
} -result {c1 is missing}

test equations-2.4 {a garbled number stops, and so do NaN, Infinity and hexadecimal} -body {
    list [refusal {coogm::biquad::poles {gm1 1x gm2 1u c1 1p c2 1p}}] \
        [refusal {coogm::biquad::number nan c1}] [refusal {coogm::biquad::number -Infinity c1}] [refusal {coogm::biquad::number 0x10 c1}]
} -result {{gm1 '1x' is not a number} {c1 'nan' is not a number} {c1 '-Infinity' is not a number} {c1 '0x10' is not a number}}

test equations-2.5 {a negative or zero beta stops} -body {
    list [refusal {coogm::biquad::poles {gm1 1u gm2 1u c1 1p c2 1p beta1 -0.9}}] \
        [refusal {coogm::biquad::poles {gm1 1u gm2 1u c1 1p c2 1p beta2 0}}]
} -result {{beta1 must be positive, got -0.9} {beta2 must be positive, got 0}}

# Q 3 with C2 1 pF needs C1 of 1 pF / 9 = 0.1111 pF in all
test equations-2.6 {a Q whose C1 falls under the z1 parasitic stops, just inside it passes} -body {
    set inside [coogm::biquad::design {f0 2meg q 3 c2 1p c1_parasitic 0.111p}]
    list [expr {[dict get $inside c1] > 0}] \
        [string match "Q 3 needs C1/C2 of 0.1111*the drawn capacitance ratio would be negative" \
            [refusal {coogm::biquad::design {f0 2meg q 3 c2 1p c1_parasitic 0.1112p}}]]
} -result {1 1}

test equations-2.7 {a gm2 whose C2 falls under the z2 parasitic stops} -body {
    refusal {coogm::biquad::design {f0 2meg q 0.707 gm2 1u c2_parasitic 1p}}
} -result {gm2 1 uA/V at Q 0.707 needs C2 of 56.261 fF in all, not more than the 1 pF already on z2}

test equations-2.8 {a zero or negative Q stops} -body {
    list [refusal {coogm::biquad::design {f0 2meg q 0 c2 1p}}] [refusal {coogm::biquad::design {f0 2meg q -0.7 c2 1p}}]
} -result {{q must be positive, got 0} {q must be positive, got -0.7}}

test equations-2.9 {the inverse takes exactly one of C2 and gm2} -body {
    list [refusal {coogm::biquad::design {f0 2meg q 0.7}}] [refusal {coogm::biquad::design {f0 2meg q 0.7 c2 1p gm2 1u}}]
} -result {{give one of c2 and gm2} {give one of c2 and gm2}}

test equations-2.10 {an unknown function stops} -body {
    refusal {coogm::biquad::inputs notch}
} -result {unknown function 'notch'; expected one of lp, hp, bp, br, ap}

test equations-2.11 {coogm equations refuses bad options with a message and a failing status} -body {
    list [coogm equations -gm 1u -gm1 1u -c1 1p -c2 1p] [coogm equations -gm 1u -c1 1p -c2 1p -r 5] \
        [coogm equations -gm 1u -c1 1p] [coogm equations -gm 1u -c1 1p -c2 1p -function] \
        [coogm equations -gm 1u -c1 1p -c2 1p -c1_parasitic 1p]
} -result {{1 {coogm equations: give -gm or -gm1, not both}} {1 {coogm equations: unknown option -r; expected one of -gm, -gm1, -gm2, -c1, -c2, -beta1, -beta2, -function, -f0, -q, -gm_ratio, -c1_parasitic, -c2_parasitic}} {1 {coogm equations: c2 is missing}} {1 {coogm equations: options must be pairs, got '-gm 1u -c1 1p -c2 1p -function'}} {1 {coogm equations: -c1_parasitic belongs with -f0 and -q}}}

test equations-2.12 {coogm equations refuses a negative capacitance and a zero gm} -body {
    list [coogm equations -gm 1u -c1 -3p -c2 1p] [coogm equations -gm 0 -c1 3p -c2 1p]
} -result {{1 {coogm equations: c1 must be positive, got -3p}} {1 {coogm equations: gm1 must be positive, got 0}}}

cleanupTests
