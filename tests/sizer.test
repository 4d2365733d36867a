source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require coogm::sizer
package require coogm::buffer

set sizing [coogm::sizer::load]
set limits [coogm::limits::corners]
set corners [dict get $limits corners]
set names [lmap corner $corners {dict get $corner name}]

# the sizer's refusal, from a run of coogm size with a spec and limits case
proc size_refusal {args} {
    lassign [coogm size {*}$args -out [file join [scratch size_refusal] vdiba.tcl]] status output
    return [list $status $output]
}

# a figures dict of one corner that meets every rule, for the rule tests
proc passing_figures {} {
    set device {vgs 0.4 vds 0.3 vsb 0 vdsat 0.1 margin 0.2 ids 1e-6 gm 28e-6 gds 1e-7}
    set buffer [dict create current 20e-6 copy 20e-6 m5 $device m6 $device replica $device]
    set ota [dict create offset 0 trough_margin 0.05 devices [dict create pair $device tail $device]]
    return [dict create levels [dict create buffer_2 $buffer buffer_1 [dict replace $buffer current 10e-6 copy 10e-6]] \
        a1 $ota a2 $ota a2_step $ota loop_gain 30 supply_current 100e-6]
}

# the rules that a figures dict misses at a corner, by name
proc missed {figures} {
    set rows [coogm::sizer::misses {supply_limit 150e-6} $figures {name typical}]
    return [lmap row $rows {lindex $row 0}]
}

# spec files

test sizer-1.1 {a garbled spec file fails with its name} -body {
    refusal {coogm::sizer::read_spec [file join $root tests cases spec_garbled.tcl]}
} -match glob -result {*spec_garbled.tcl: missing close-brace}

test sizer-1.2 {a spec without the OTA's gm fails naming the key} -body {
    refusal {coogm::sizer::read_spec [file join $root tests cases spec_no_ota.tcl]}
} -match glob -result {*spec_no_ota.tcl: the spec has no ota.gm}

test sizer-1.3 {a gm that is not a number fails} -body {
    refusal {coogm::sizer::read_spec [file join $root tests cases spec_text_gm.tcl]}
} -match glob -result {*spec_text_gm.tcl: ota.gm must be a positive number, got 'fast'}

test sizer-1.4 {a missing spec file fails} -body {
    refusal {coogm::sizer::read_spec [file join $root tests cases spec_none.tcl]}
} -match glob -result {no spec file *spec_none.tcl}

# targets and biases that no design meets stop with the rule and the best value

test sizer-2.1 {a gm that needs more current than the supply limit stops naming the supply} -body {
    size_refusal -spec [file join $root tests cases spec_large_gm.tcl] -corners typical
} -match glob -result {1 {coogm size: supply_current: no design meets every rule; the closest, * the supply current at typical is * uA against 150.0 uA*}}

test sizer-2.2 {a tail in strong inversion has no headroom at slow_cold and stops naming the rule} -body {
    size_refusal -spec [file join $root tests cases spec_strong_tail.tcl] -corners slow_cold
} -match regexp -result {^1 \{coogm size: (trough|saturation): no design meets every rule; the closest, .* at slow_cold .*\}$}

test sizer-2.3 {a buffer finger under the density rule stops before any search} -body {
    size_refusal -spec [file join $root tests cases spec_narrow_buffer.tcl] -corners typical
} -match glob -result {1 {coogm size: buffer_gm_id: the buffer finger runs at gm/ID * at typical, under 25}}

test sizer-2.4 {a corner without tables stops naming the table} -body {
    size_refusal -limits [file join $root tests cases extra_corner.limits.toml] -corners warm
} -match glob -result {1 {coogm size: no table for corner 'warm': * is missing (make tables builds it)}}

test sizer-2.5 {a missing table folder stops} -body {
    size_refusal -tables [scratch no_tables] -corners typical
} -match glob -result {1 {coogm size: no table for corner 'typical': *}}

test sizer-2.6 {a bias off the grid stops naming the axis} -body {
    size_refusal -limits [file join $root tests cases high_supply.limits.toml]
} -match glob -result {1 {coogm size: * VDS * V is off the grid, which spans 0.05 to 1.35 V*}}

# the rules, each just inside and just past its limit

test sizer-3.1 {a figures dict that meets every rule has no miss} -body {
    missed [passing_figures]
} -result {}

test sizer-3.2 {saturation margin just under and just at 20 mV} -body {
    set figures [passing_figures]
    dict set figures a1 devices tail margin 0.0199
    set under [missed $figures]
    dict set figures a1 devices tail margin 0.0200
    list $under [missed $figures]
} -result {saturation {}}

test sizer-3.3 {the tail just under and just over VDSAT at the trough} -body {
    set figures [passing_figures]
    dict set figures a1 trough_margin -0.0001
    set under [missed $figures]
    dict set figures a1 trough_margin 0.0001
    list $under [missed $figures]
} -result {trough {}}

test sizer-3.4 {a buffer just past and just inside 5 % of its copy, both senses} -body {
    set results {}
    foreach current {10.51e-6 9.49e-6 10.49e-6 9.51e-6} {
        set figures [passing_figures]
        dict set figures levels buffer_1 current $current
        dict set figures levels buffer_1 m6 gm 1e-9
        lappend results [missed $figures]
    }
    set results
} -result {buffer_current buffer_current {} {}}

test sizer-3.5 {the loop gain just under and at 25} -body {
    set figures [passing_figures]
    dict set figures loop_gain 24.99
    set under [missed $figures]
    dict set figures loop_gain 25
    list $under [missed $figures]
} -result {loop_gain {}}

test sizer-3.6 {the supply current just over and at the limit} -body {
    set figures [passing_figures]
    dict set figures supply_current 150.01e-6
    set over [missed $figures]
    dict set figures supply_current 150e-6
    list $over [missed $figures]
} -result {supply_current {}}

test sizer-3.7 {an offset just past and just inside what buffer 1's 5 % leaves, both signs} -body {
    # buffer 1 runs 3 % over its copy at gm/ID 25 per volt, so 0.8 mV is left
    set results {}
    foreach offset {0.00081 -0.00081 0.00079 -0.00079} {
        set figures [passing_figures]
        dict set figures levels buffer_1 current 10.3e-6
        dict set figures levels buffer_1 m6 gm 25e-6
        dict set figures a2 offset $offset
        lappend results [missed $figures]
    }
    set results
} -result {offset offset {} {}}

test sizer-3.8 {the fallback keeps the candidate with more loop gain, in either order} -body {
    list [lindex [coogm::sizer::more_loop {20.1 first} {19.8 second}] 1] \
        [lindex [coogm::sizer::more_loop {19.8 first} {20.1 second}] 1] \
        [lindex [coogm::sizer::more_loop {} {19.8 second}] 1]
} -result {first second second}

# the sizing against a hand calculation

# gm 133.3 uA/V at gm/ID 22 asks ID = 133.3e-6 / 22 = 6.0591 uA of each pair
# device. At A1's typical bias (L 4 um, VDS 0.541 V, VSB 0.343 V) the table
# gives ID/W = 1.3351e-7 A/um at gm/ID 22, so W = 6.0591e-6 / 1.3351e-7 =
# 45.38 um, which is 12 fingers of 3.78 um.
test sizer-4.1 {the pair's current and width agree with a hand calculation within 1 %} -body {
    set pair [dict get $sizing devices pair]
    set row [coogm::tables::lookup typical nmos -l 4 -vds 0.541 -vsb 0.343 -gm_id 22]
    list [dict get $sizing choices pair_gm_id] [dict get $pair l] [dict get $pair fingers] \
        [expr {abs([dict get $row id_w] / 1.3351e-7 - 1) < 0.01}] \
        [expr {abs([dict get $pair w] / 45.38 - 1) < 0.01}] \
        [expr {abs([dict get $sizing corners typical a1 devices pair ids] / 6.0591e-6 - 1) < 0.03}]
} -result {22 4 12 1 1 1}

# the generated VDIBA in the biquad's DC loop at every corner

set check [file join $root build tests sizer_benches]
file delete -force $check
set outputs [coogm::buffer::run {vdiba vdiba_loop gain} $corners $check]
set gathered [coogm::buffer::gather $outputs {vdiba vdiba_loop gain} $names]

proc measure {corner bench name} {
    return [dict get $::gathered $corner $bench measures $name]
}

test sizer-5.1 {every device of both VDIBAs and both reference diodes has 20 mV over VDSAT at every corner} -body {
    set found {}
    foreach name $names {
        dict for {device margin} [dict get $gathered $name vdiba margins] {
            if {[regexp {^(xa1|xa2|xreference)} $device] && $margin < 20} {
                lappend found [list $name $device $margin]
            }
        }
    }
    set found
} -result {}

test sizer-5.2 {each buffer's current is within 3 % of the sizer's prediction at every corner} -body {
    set found {}
    foreach name $names {
        foreach buffer {buffer_2 buffer_1} {
            set simulated [expr {1e-6 * [measure $name vdiba ${buffer}_ua]}]
            set predicted [dict get $sizing corners $name levels $buffer current]
            set error [expr {100 * ($simulated / $predicted - 1)}]
            puts [format "%-10s %s simulated %.4f uA predicted %.4f uA, %+.2f %%" $name $buffer [expr {1e6 * $simulated}] \
                [expr {1e6 * $predicted}] $error]
            if {abs($error) > 3} {
                lappend found [list $name $buffer [format %.2f $error]]
            }
        }
    }
    set found
} -result {}

test sizer-5.3 {each buffer's current is within 5 % of its copy at every corner} -body {
    set found {}
    foreach name $names {
        foreach buffer {buffer_2 buffer_1} units {20 10} {
            set error [expr {100 * ([measure $name vdiba ${buffer}_ua] / ($units * [measure $name vdiba ibuf_ua]) - 1)}]
            if {abs($error) > 5} {
                lappend found [list $name $buffer [format %.2f $error]]
            }
        }
    }
    set found
} -result {}

test sizer-5.4 {A1's gm, the tails and the z level in the loop agree with the prediction at every corner} -body {
    set found {}
    foreach name $names {
        foreach {figure measured predicted limit} [list \
                gm [expr {1e-6 * [measure $name vdiba gm_1_us]}] [dict get $sizing corners $name a1 gm_pair] 0.03 \
                tail [expr {1e-6 * [measure $name vdiba tail_1_ua]}] [dict get $sizing corners $name a1 tail_current] 0.03 \
                z2 [measure $name vdiba z2_v] [dict get $sizing corners $name levels z2] 0.01] {
            if {abs($measured / $predicted - 1) > $limit} {
                lappend found [list $name $figure $measured $predicted]
            }
        }
    }
    set found
} -result {}

test sizer-5.5 {each OTA's systematic offset agrees with the op within 0.15 mV at typical and fast_hot and stays inside its bound} -body {
    set found {}
    foreach name {typical fast_hot} {
        set figures [dict get $sizing corners $name]
        # OUT sits at VREF plus A1's offset, w1 at z2 less A2's
        foreach role {a1 a2} simulated [list [measure $name vdiba out_shift_mv] [expr {-[measure $name vdiba w1_shift_mv]}]] \
                buffer {buffer_2 buffer_1} {
            set predicted [expr {1e3 * [dict get $figures $role offset]}]
            set bound [expr {1e3 * [coogm::sizer::offset_bound $figures $buffer]}]
            puts [format "%-10s %s offset simulated %+.3f mV predicted %+.3f mV bound %.3f mV" $name $role $simulated $predicted $bound]
            if {abs($simulated - $predicted) > 0.15 || abs($simulated) > $bound} {
                lappend found [list $name $role $simulated $predicted $bound]
            }
        }
    }
    set found
} -result {}

test sizer-5.6 {DR-5's loop gain agrees with an AC run of the opened loop within 10 % at typical and fast_hot} -body {
    set found {}
    foreach name {typical fast_hot} {
        set simulated [measure $name vdiba_loop loop_gain]
        set predicted [dict get $sizing corners $name loop_gain]
        puts [format "%-10s loop gain simulated %.2f predicted %.2f" $name $simulated $predicted]
        if {abs($predicted / $simulated - 1) > 0.10} {
            lappend found [list $name $simulated $predicted]
        }
    }
    set found
} -result {}

test sizer-5.7 {DR-5's loop gain is at least 25 at every corner} -body {
    set found {}
    foreach name $names {
        set loop [dict get $sizing corners $name loop_gain]
        if {$loop < 25} {
            lappend found [list $name [format %.1f $loop]]
        }
    }
    set found
} -result {}

test sizer-5.8 {beta at DC and at 2 MHz agrees with the gain bench within 1 % at typical, with the bench's 1.24 pF} -body {
    coogm::tables::forget
    set typical [coogm::limits::find $limits typical]
    set figures [coogm::sizer::evaluate $sizing $typical]
    set results {}
    foreach buffer {buffer_2 buffer_1} {
        set levels [dict get $figures levels $buffer]
        set band [coogm::sizer::buffer_gain $levels [dict get $sizing gate $buffer] 1.24e-12 2e6]
        foreach {label predicted simulated} [list dc [dict get $levels beta_dc] [measure typical gain ${buffer}_gain_dc] \
                band [dict get $band magnitude] [measure typical gain ${buffer}_gain_band]] {
            puts [format "typical    %s beta %-4s predicted %.5f simulated %.5f" $buffer $label $predicted $simulated]
            lappend results [expr {abs($predicted / $simulated - 1) < 0.01}]
        }
    }
    set results
} -result {1 1 1 1}

cleanupTests
