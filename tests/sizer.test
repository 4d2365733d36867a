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
    size_refusal -spec [file join $root tests cases spec_vdiba.tcl] -limits [file join $root tests cases extra_corner.limits.toml] -corners warm
} -match glob -result {1 {coogm size: no table for corner 'warm': * is missing (make tables builds it)}}

test sizer-2.5 {a missing table folder stops} -body {
    size_refusal -spec [file join $root tests cases spec_vdiba.tcl] -tables [scratch no_tables] -corners typical
} -match glob -result {1 {coogm size: no table for corner 'typical': *}}

test sizer-2.6 {a bias off the grid stops naming the axis} -body {
    size_refusal -spec [file join $root tests cases spec_vdiba.tcl] -limits [file join $root tests cases high_supply.limits.toml]
} -match glob -result {1 {coogm size: * VDS * V is off the grid, which spans 0.05 to 1.35 V*}}

test sizer-2.7 {a Q window that the predistortion cannot reach stops naming the row and its value} -body {
    size_refusal -spec [file join $root tests cases spec_high_q.tcl] -corners typical
} -match glob -result {1 {coogm size: lp_q: no C2 meets every row; with * units of C2: the q at typical is 0.7* against 0.8 to 0.9*}}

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

# the pair's current is the last VDIBA round's gm target over gm/ID 22, and
# its width that current over the table's ID/W at A1's typical bias
test sizer-4.1 {the pair's current and width agree with a hand calculation within 1 %} -body {
    set pair [dict get $sizing devices pair]
    set current [expr {[dict get $sizing gm_target] / 22.0}]
    set bias [dict get $sizing corners typical a1 devices pair]
    set row [coogm::tables::lookup typical nmos -l 4 -vds [dict get $bias vds] -vsb [dict get $bias vsb] -gm_id 22]
    set width [expr {$current / [dict get $row id_w]}]
    puts [format "pair: ID = %.4g A / 22 = %.4g A, W = %.4g A / %.5g A/um = %.2f um, sized %.2f um in %d fingers" \
        [dict get $sizing gm_target] $current $current [dict get $row id_w] $width [dict get $pair w] [dict get $pair fingers]]
    list [dict get $sizing choices pair_gm_id] [dict get $pair l] \
        [expr {abs([dict get $sizing pair_current] / $current - 1) < 0.01}] \
        [expr {abs([dict get $pair w] / $width - 1) < 0.01}]
} -result {22 4 1 1}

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
        set gate [coogm::sizer::mim [dict get $sizing capacitors gate_$buffer] [dict get $sizing capacitors side] $typical]
        set band [coogm::sizer::buffer_gain $levels $gate 1.24e-12 2e6]
        foreach {label predicted simulated} [list dc [dict get $levels beta_dc] [measure typical gain ${buffer}_gain_dc] \
                band [dict get $band magnitude] [measure typical gain ${buffer}_gain_band]] {
            puts [format "typical    %s beta %-4s predicted %.5f simulated %.5f" $buffer $label $predicted $simulated]
            lappend results [expr {abs($predicted / $simulated - 1) < 0.01}]
        }
    }
    set results
} -result {1 1 1 1}

# the biquad: the model against AC and op runs of the generated netlist

set lp {}
foreach corner $corners {
    dict set lp [dict get $corner name] [printed [ngspice [scratch ac_lp_[dict get $corner name]] [biquad_deck ac_lp.sp $corner]]]
}

test sizer-6.1 {the model's f0 at typical within 3 %, and its Q within 0.03 and DC gain within 0.1 dB at every corner, against ac_lp} -body {
    set found {}
    foreach name $names {
        set predicted [dict get $sizing predictions $name nominal]
        set measured [dict get $lp $name]
        set f0 [expr {[dict get $predicted f0] / 1e6 / [dict get $measured f0_mhz] - 1}]
        set q [expr {[dict get $predicted q] - [dict get $measured q]}]
        set gain [expr {[dict get $predicted gain_dc_db] - [dict get $measured gain_dc_db]}]
        puts [format "%-10s f0 %.4f MHz against %.4f (%+.2f %%), Q %.4f against %.4f, DC %.3f dB against %.3f" $name \
            [expr {[dict get $predicted f0] / 1e6}] [dict get $measured f0_mhz] [expr {100 * $f0}] [dict get $predicted q] \
            [dict get $measured q] [dict get $predicted gain_dc_db] [dict get $measured gain_dc_db]]
        if {($name eq "typical" && abs($f0) > 0.03) || abs($q) > 0.03 || abs($gain) > 0.1} {
            lappend found [list $name [format %.4f $f0] [format %.4f $q] [format %.3f $gain]]
        }
    }
    set found
} -result {}

test sizer-6.2 {at each corner's tuned bias each buffer's current is within 5 % of its copy in an op of the biquad} -body {
    set found {}
    foreach corner $corners {
        set name [dict get $corner name]
        set ib [format %.6g [dict get $sizing predictions $name tuned_ib]]
        set deck [biquad_deck op.sp $corner [list "IB1 *" "IB1 vdd ib1 $ib" "IB2 *" "IB2 vdd ib2 $ib" \
            "print idd_ua" "print idd_ua @n.xdut.xa2.xbuffer.xm6.nsg13_lv_pmos\[ids\] @n.xdut.xa1.xbuffer.xm6.nsg13_lv_pmos\[ids\]"]]
        set output [ngspice [scratch op_tuned_$name] $deck]
        foreach buffer {buffer_2 buffer_1} instance {xa2 xa1} units {20 10} {
            set current [expr {abs([value_of "@n.xdut.$instance.xbuffer.xm6.nsg13_lv_pmos\\\[ids\\\]" $output])}]
            set error [expr {100 * ($current / ($units * 1e-6) - 1)}]
            puts [format "%-10s tuned IB %.4g A: %s %.4f uA, %+.2f %% off its copy" $name $ib $buffer [expr {1e6 * $current}] $error]
            if {abs($error) > 5} {
                lappend found [list $name $buffer [format %.2f $error]]
            }
        }
    }
    set found
} -result {}

test sizer-6.3 {each buffer's phase at 2 MHz against 100 Hz agrees with the sizer's within 0.3 degrees at every corner} -body {
    set found {}
    foreach corner $corners {
        set name [dict get $corner name]
        set figures [coogm::sizer::evaluate $sizing $corner]
        foreach buffer {buffer_2 buffer_1} {
            set gate [coogm::sizer::mim [dict get $sizing capacitors gate_$buffer] [dict get $sizing capacitors side] $corner]
            set band [coogm::sizer::buffer_gain [dict get $figures levels $buffer] $gate 1.24e-12 2e6]
            set predicted [expr {[dict get $band phase] * 180 / acos(-1)}]
            set measured [measure $name gain ${buffer}_phase_band_deg]
            puts [format "%-10s %s phase at 2 MHz predicted %.3f deg, gain bench %.3f deg" $name $buffer $predicted $measured]
            if {abs($predicted - $measured) > 0.3} {
                lappend found [list $name $buffer [format %.3f $predicted] [format %.3f $measured]]
            }
        }
        coogm::tables::forget
    }
    set found
} -result {}

# the ideal bench's circuit with the sizer's gm, C and beta at typical, and
# only its LP measure
proc ideal_lp {gm1 gm2 c1 c2 beta1 beta2} {
    set text [coogm::tables::read_text [file join $::root benches behavioural biquad.sp]]
    set circuit [string range $text 0 [expr {[string first ".control" $text] - 1}]]
    regsub -line {^\.param gm1=.*$} $circuit ".param gm1=$gm1 gm2=$gm2 c1=$c1 c2=$c2" circuit
    regsub -line {^\.param beta1=.*$} $circuit ".param beta1=$beta1 beta2=$beta2" circuit
    append circuit ".control\nset num_threads=1\nac dec 400 1k 100meg\n"
    append circuit "let gain = mag(v(out))\nlet phase = cph(v(out)) * 180 / pi\n"
    append circuit "meas ac gain_dc find gain at=1k\nmeas ac phase_dc find phase at=1k\n"
    append circuit "let quarter = phase_dc - 90\nmeas ac f0 when phase=\$&quarter\nmeas ac peak find gain at=\$&f0\n"
    append circuit "let f0_mhz = f0 / 1e6\nlet q = peak / gain_dc\nprint f0_mhz q\n.endc\n.end\n"
    return [printed [ngspice [scratch ideal_lp] $circuit]]
}

test sizer-6.4 {ac_lp at typical against the ideal bench for the same gm, C and beta: f0 within 25 %, Q raised by the poles} -body {
    set figures [coogm::sizer::evaluate $sizing [coogm::limits::find $limits typical]]
    set ideal [ideal_lp [dict get $figures a1 gm] [dict get $figures a2 gm] [dict get $sizing capacitors c1_f] \
        [dict get $sizing capacitors c2_f] [dict get $figures levels buffer_1 beta_dc] [dict get $figures levels buffer_2 beta_dc]]
    set f0 [dict get $lp typical f0_mhz]
    set q [dict get $lp typical q]
    puts [format "typical    ideal bench f0 %.4f MHz Q %.4f, ac_lp f0 %.4f MHz Q %.4f" [dict get $ideal f0_mhz] \
        [dict get $ideal q] $f0 $q]
    list [expr {abs($f0 / [dict get $ideal f0_mhz] - 1) < 0.25}] [expr {$q > [dict get $ideal q] && $q < 1.5 * [dict get $ideal q]}]
} -result {1 1}

test sizer-6.5 {the op's VDD current at typical within 2 % of the sum of the sizer's branch currents} -body {
    set output [ngspice [scratch op_typical] [biquad_deck op.sp [coogm::limits::find $limits typical]]]
    set measured [value_of idd_ua $output]
    set predicted [expr {1e6 * [dict get $sizing predictions typical nominal_supply]}]
    puts [format "typical    idd %.3f uA, branches %.3f uA" $measured $predicted]
    expr {abs($measured / $predicted - 1) < 0.02}
} -result 1

test sizer-6.6 {an ac_lp run whose f0 measure fails prints no figure} -body {
    set deck [biquad_deck ac_lp.sp [coogm::limits::find $limits typical] [list "ac dec *" "ac dec 100 1k 1meg"]]
    set folder [scratch ac_lp_short]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    coogm::tables::write_text [file join $folder deck.sp] $deck
    set here [pwd]
    cd $folder
    catch {exec ngspice -b deck.sp 2>@1} output
    cd $here
    list [dict exists [printed $output] f0_mhz] [dict exists [printed $output] q] [dict exists [printed $output] gain_dc_db]
} -result {0 0 0}

# the small-signal model's solver

test sizer-7.1 {an RC low-pass in the model has its pole where 1 / (2 pi R C) puts it} -body {
    set circuit [coogm::model::circuit {out} {in {1.0 0.0} gnd {0.0 0.0}}]
    set circuit [coogm::model::conductance $circuit in out 1e-3]
    set circuit [coogm::model::capacitor $circuit out gnd 1e-9]
    set value [dict get [coogm::model::solve $circuit [expr {1 / (2 * acos(-1) * 1e3 * 1e-9)}]] out]
    list [format %.6f [coogm::model::magnitude $value]] [format %.4f [expr {[coogm::model::phase $value] * 180 / acos(-1)}]]
} -result {0.707107 -45.0000}

test sizer-7.2 {a common-source stage in the model gains -gm / gds} -body {
    set circuit [coogm::model::circuit {out} {in {1.0 0.0} gnd {0.0 0.0}}]
    set circuit [coogm::model::mos $circuit out in gnd gnd {gm 1e-3 gmb 0 gds 1e-5 cgg 0 cgd 0 cgs 0 cdd 0}]
    format %.6f [lindex [dict get [coogm::model::solve $circuit 1] out] 0]
} -result {-100.000000}

test sizer-7.3 {a node with nothing on it makes the model singular} -body {
    set circuit [coogm::model::circuit {out loose} {in {1.0 0.0} gnd {0.0 0.0}}]
    set circuit [coogm::model::conductance $circuit in out 1e-3]
    refusal {coogm::model::solve $circuit 1e3}
} -result {the small-signal model is singular at node loose}

# C2 from the noise limit

test sizer-8.1 {the C2 that the noise groups ask agrees with a hand calculation} -body {
    # 10 units with 50 uV of OTAs and 50 uV of buffer: 7500 uV2 left of 100 uV, 25000 / 7500 of 10 units is 3.33, so 4
    coogm::sizer::c2_for_noise {groups {ota_1 30e-6 ota_2 40e-6 buffer_2 50e-6}} 10 100e-6
} -result 4

test sizer-8.2 {a target just at the fixed groups' noise stops naming lp_noise, just over it gives a C2} -body {
    list [refusal {coogm::sizer::c2_for_noise {groups {ota_1 30e-6 buffer_2 30e-6 bias 40e-6}} 10 50e-6}] \
        [string is integer -strict [coogm::sizer::c2_for_noise {groups {ota_1 30e-6 buffer_2 30e-6 bias 40e-6}} 10 50.01e-6]]
} -result {{lp_noise: the buffers and the bias alone give 50.0 uV against 50.0 uV} 1}

test sizer-8.3 {the noisiest corner is found in either order} -body {
    list [coogm::sizer::noisiest {typical {noise {total 80e-6}} fast_hot {noise {total 99e-6}}}] \
        [coogm::sizer::noisiest {fast_hot {noise {total 99e-6}} typical {noise {total 80e-6}}}]
} -result {{fast_hot 99e-6} {fast_hot 99e-6}}

test sizer-8.4 {the chosen C2 is the least that met, and one unit fewer was tried and missed} -body {
    set chosen [dict get $sizing capacitors c2]
    set tried [dict get $sizing c2_tried]
    puts "C2 tried: [dict map {units values} $tried {format "%s %.2f uV at %s" [dict get $values rows] [expr {1e6 * [dict get $values noise]}] [dict get $values corner]}]"
    set met [lsort -integer [dict keys [dict filter $tried script {units values} {expr {[dict get $values rows] eq "met"}}]]]
    list [expr {[lindex $met 0] == $chosen}] [expr {$chosen == 1 || [dict get $tried [expr {$chosen - 1}] rows] eq "missed"}]
} -result {1 1}

test sizer-8.5 {the predicted noise is within the spec's margin of the limit at every corner} -body {
    set spec [coogm::sizer::read_spec [file join $root specs vdiba_biquad.tcl]]
    set target [expr {[dict get $spec noise limit] * [dict get $spec noise margin]}]
    lmap name $names {
        expr {[dict get $sizing predictions $name noise total] <= $target ? [continue] : $name}
    }
} -result {}

cleanupTests
