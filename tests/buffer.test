source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require coogm::buffer

set corners [dict get [coogm::limits::corners] corners]
set names [lmap corner $corners {dict get $corner name}]

# op, loop and gain at every corner, once for the rule tests
set outputs [coogm::buffer::run {op loop gain} $corners [scratch buffer_rules]]
set gathered [coogm::buffer::gather $outputs {op loop gain} $names]
set rows {}
dict for {corner records} $gathered {
    lappend rows {*}[coogm::buffer::check $corner $records]
}

# the misses of one rule, as corner and figure
proc rule_misses {rule} {
    set found {}
    foreach row $::rows {
        if {[dict get $row rule] eq $rule && ![dict get $row pass]} {
            lappend found [list [dict get $row corner] [dict get $row figure] [format %.4g [dict get $row value]]]
        }
    }
    return $found
}

test buffer-1.1 {every corner of the limits has its op, loop and gain run and every rule} -body {
    set kinds {}
    foreach corner $names {
        lappend kinds [llength [lsort -unique [lmap row $rows {expr {[dict get $row corner] eq $corner ? [dict get $row rule] : [continue]}}]]]
    }
    list [lsort [dict keys $gathered]] [lsort -unique $kinds]
} -result [list [lsort $names] 7]

test buffer-1.2 {each buffer within 5 % of its copy of IBUF at every corner} -body {
    rule_misses buffer_current
} -result {}

test buffer-1.3 {the source into S and the target's sink within 2 % of IBUF at every corner} -body {
    rule_misses copy_current
} -result {}

test buffer-1.4 {servo error under 0.5 mV at every corner} -body {
    rule_misses servo_error
} -result {}

test buffer-1.5 {every device saturated with 20 mV of margin at every corner} -body {
    rule_misses saturation
} -result {}

test buffer-1.6 {buffer gain in band within 5 % of its gain at 100 Hz at every corner} -body {
    rule_misses band_gain
} -result {}

test buffer-1.7 {servo loop gain of 60 dB at every corner} -body {
    rule_misses loop_gain
} -result {}

test buffer-1.8 {servo phase margin of 60 degrees at every corner} -body {
    rule_misses phase_margin
} -result {}

# rules just inside and just past their limits

proc op_record {args} {
    set measures [dict create ibuf_ua 1.0 buffer_2_ua 20.0 buffer_1_ua 10.0 source_2_ua 1.0 source_1_ua 1.0 \
        target_ua 1.0 servo_2_error_mv 0.0 servo_1_error_mv 0.0]
    set margins [dict create xm5 100.0 xm6 100.0]
    foreach {name value} $args {
        if {[dict exists $measures $name]} {
            dict set measures $name $value
        } else {
            dict set margins $name $value
        }
    }
    return [dict create op [dict create measures $measures margins $margins]]
}

proc verdicts {records} {
    lmap row [coogm::buffer::check typical $records] {
        expr {[dict get $row pass] ? [continue] : [list [dict get $row rule] [dict get $row figure]]}
    }
}

test buffer-2.1 {a buffer 4.99 % off its copy passes, 5.01 % off misses, either way} -body {
    list [verdicts [op_record buffer_2_ua 20.998]] [verdicts [op_record buffer_2_ua 21.002]] \
        [verdicts [op_record buffer_1_ua 9.499]]
} -result {{} {{buffer_current buffer_2}} {{buffer_current buffer_1}}}

test buffer-2.2 {a copy 1.99 % off passes, 2.01 % off misses} -body {
    list [verdicts [op_record source_2_ua 1.0199]] [verdicts [op_record target_ua 0.9799]]
} -result {{} {{copy_current target}}}

test buffer-2.3 {a servo error of 0.499 mV passes, -0.501 mV misses} -body {
    list [verdicts [op_record servo_1_error_mv 0.499]] [verdicts [op_record servo_1_error_mv -0.501]]
} -result {{} {{servo_error servo_1}}}

test buffer-2.4 {a margin of 20 mV passes, 19.9 mV misses} -body {
    list [verdicts [op_record xm6 20.0]] [verdicts [op_record xm6 19.9]]
} -result {{} {{saturation xm6}}}

test buffer-2.5 {loop gain, phase margin and in-band gain each just past their limits} -body {
    set loop [dict create measures [dict create servo_2_dc_db 59.99 servo_2_pm_deg 60.0 servo_1_dc_db 60.0 servo_1_pm_deg 59.99]]
    set gain [dict create measures [dict create buffer_2_band_change_pct 4.99 buffer_1_band_change_pct -5.01]]
    verdicts [dict create loop $loop gain $gain]
} -result {{loop_gain servo_2} {phase_margin servo_1} {band_gain buffer_1}}

# the worst corner, with the two corners in both orders

test buffer-3.1 {worst picks the corner further past its limit whichever comes first} -body {
    set near [coogm::buffer::row slow_cold servo_error servo_2 0.2 mV 0.5 magnitude]
    set far [coogm::buffer::row fast_hot servo_error servo_2 -0.7 mV 0.5 magnitude]
    list [dict get [coogm::buffer::worst [list $near $far]] servo_error corner] \
        [dict get [coogm::buffer::worst [list $far $near]] servo_error corner]
} -result {fast_hot fast_hot}

test buffer-3.2 {worst picks the least margin of a floor whichever comes first} -body {
    set low [coogm::buffer::row slow_cold saturation xsink 25.0 mV 20.0 floor]
    set high [coogm::buffer::row typical saturation xtail 80.0 mV 20.0 floor]
    list [dict get [coogm::buffer::worst [list $low $high]] saturation corner] \
        [dict get [coogm::buffer::worst [list $high $low]] saturation corner]
} -result {slow_cold slow_cold}

test buffer-3.4 {the op check reports every device under the limit, not only the least} -body {
    lmap row [coogm::buffer::check typical [op_record xm5 15.0 xm6 10.0]] {
        expr {[dict get $row rule] eq "saturation" ? [dict get $row figure] : [continue]}
    }
} -result {xm5 xm6}

test buffer-3.3 {the op check reports the device with the least margin in either order} -body {
    set first [op_record xm5 30.0 xm6 45.0]
    set second [op_record xm5 45.0 xm6 30.0]
    list [lmap row [coogm::buffer::check typical $first] {expr {[dict get $row rule] eq "saturation" ? [dict get $row figure] : [continue]}}] \
        [lmap row [coogm::buffer::check typical $second] {expr {[dict get $row rule] eq "saturation" ? [dict get $row figure] : [continue]}}]
} -result {xm5 xm6}

# missing and garbled input

test buffer-4.1 {a corner without its run fails} -body {
    refusal {coogm::buffer::gather [dict remove $outputs loop] {op loop} {typical}}
} -result {no loop run at typical}

test buffer-4.2 {a missing measure line fails} -body {
    set record [op_record]
    dict unset record op measures servo_2_error_mv
    refusal {coogm::buffer::check typical $record}
} -result {no measure servo_2_error_mv}

test buffer-4.3 {a garbled number fails} -body {
    refusal {coogm::buffer::parse [read_case buffer_garbled.txt]}
} -result {line 2: buffer_1_ua has no number but '1O.2'}

test buffer-4.4 {a run that ends early fails, and so does an ngspice error line} -body {
    list [refusal {coogm::buffer::parse [read_case buffer_early_end.txt]}] \
        [refusal {coogm::buffer::parse "Error: no such vector\nbench done\n"}]
} -result {{the bench did not reach its end} {ngspice reported 'Error: no such vector' on line 1}}

test buffer-4.5 {an op run without margins fails} -body {
    set record [op_record]
    dict set record op margins {}
    refusal {coogm::buffer::check typical $record}
} -result {typical: the op run printed no saturation margin}

# the netlists that the buffer benches include, as one text
proc netlist_text {} {
    set text {}
    foreach netlist $coogm::buffer::netlists {
        append text [coogm::tables::read_text $netlist]
    }
    return $text
}

test buffer-4.6 {a bench that instantiates nothing of the netlist fails} -body {
    refusal {coogm::buffer::devices [netlist_text] "VDD vdd 0 1.2\n"}
} -result {the bench instantiates no device of the netlist}

test buffer-4.7 {the device list reaches every kit device under the bench's instances} -body {
    set devices [coogm::buffer::devices [netlist_text] \
        [coogm::buffer::expand [coogm::tables::read_text [file join $root benches buffer op.cir]]]]
    list [llength $devices] [lindex $devices 0] [expr {"@n.xb2.xm6.nsg13_lv_pmos" in $devices}]
} -result {47 @n.xbias.xbank.xreference_top.nsg13_lv_nmos 1}

# the planted fault: buffer 2's servo with its inputs swapped

test buffer-5.1 {a servo with swapped inputs breaks the rules at typical} -body {
    set folder [scratch buffer_fault]
    foreach netlist $coogm::buffer::netlists {
        file copy $netlist $folder
    }
    exec patch -s -d $folder -p1 -i [file join $root tests faults buffer_servo_inverted.patch]
    set saved $coogm::buffer::netlists
    set coogm::buffer::netlists [lmap netlist $saved {file join $folder [file tail $netlist]}]
    set typical [coogm::limits::find [dict create corners $corners] typical]
    set fault [coogm::buffer::run {op} [list $typical] [file join $folder run]]
    set coogm::buffer::netlists $saved
    set found {}
    foreach row [coogm::buffer::check typical [dict get [coogm::buffer::gather $fault {op} {typical}] typical]] {
        if {![dict get $row pass]} {
            lappend found [dict get $row rule]
        }
    }
    expr {"servo_error" in $found}
} -result 1

# second opinions at one corner

set typical [coogm::limits::find [dict create corners $corners] typical]
set op [dict get $gathered typical op measures]

test buffer-6.1 {buffer 2's current against a lone M6 at the same VGS and VDS} -body {
    set folder [scratch buffer_lone]
    set deck "lone M6 of buffer 2 at typical\n"
    append deck ".lib [dict get [coogm::kit::load ihp-sg13g2] models mos] mos_tt\n"
    append deck ".temp 27\n"
    append deck "VSOURCE s 0 [dict get $op w2_v]\n"
    append deck "VGATE g 0 [dict get $op vg2_v]\n"
    append deck "VDRAIN d 0 0\n"
    append deck "XM6 d g s s sg13_lv_pmos w=20u l=0.5u ng=4 m=20\n"
    append deck ".control\nset num_threads=1\nop\nlet lone = 1e6 * abs(i(VDRAIN))\necho \"lone \$&lone\"\n.endc\n.end\n"
    set output [ngspice $folder $deck]
    regexp -line {^lone (\S+)$} $output -> lone
    set deviation [expr {100 * ($lone / [dict get $op buffer_2_ua] - 1)}]
    puts "buffer 2 [dict get $op buffer_2_ua] uA, lone M6 $lone uA, [format %+.3f $deviation] %"
    expr {abs($deviation) < 0.5}
} -result 1

test buffer-6.2 {noise of M5 and M6 at W2 against 4 k T gamma gm over gm6 squared at typical} -body {
    set noise [dict get [coogm::buffer::parse [dict get [coogm::buffer::run {noise} [list $typical] [scratch buffer_noise]] noise typical]] measures]
    set gm5 [dict get $noise alone_2_m5_gm]
    set gm6 [dict get $noise alone_2_m6_gm]
    set conductance [expr {$gm6 + [dict get $noise alone_2_m5_gds] + [dict get $noise alone_2_m6_gds]}]
    # gamma from the device table at M5's and M6's density, 1 uA per 20 um
    set gamma [dict get [coogm::tables::lookup typical pmos -l 0.5 -vds 0.6 -id_w 5e-8] gamma]
    set density [expr {4 * 1.380649e-23 * 300.15 * $gamma * ($gm5 + $gm6) / $conductance ** 2}]
    set pole [expr {$conductance / (2 * acos(-1) * 1.24e-12)}]
    set band [expr {$pole * (atan(20e6 / $pole) - atan(10e3 / $pole))}]
    set hand [expr {1e6 * sqrt($density * $band)}]
    set simulated [dict get $noise noise_w2a_uv]
    puts "M5 and M6 at W2: .noise $simulated uV, hand $hand uV (gamma $gamma)"
    expr {abs($simulated / $hand - 1) < 0.15}
} -result 1

test buffer-6.3 {servo 2's closed-loop step against the two-pole loop from its gain and phase margin} -body {
    set loop [dict get $gathered typical loop measures]
    set step [dict get [coogm::buffer::parse [dict get [coogm::buffer::run {servo_step} [list $typical] [scratch buffer_step]] servo_step typical]] measures]
    set unity [expr {2 * acos(-1) * [dict get $loop servo_2_ugf_hz]}]
    set margin [expr {[dict get $loop servo_2_pm_deg] * acos(-1) / 180}]

    # loop unity / s / (1 + s / p2) with p2 from the phase margin
    set second [expr {$unity * tan($margin)}]
    set natural [expr {sqrt($unity * $second)}]
    set damping [expr {$second / (2 * $natural)}]
    set times {}
    foreach level {0.1 0.9} {
        set time 0.0
        set interval [expr {0.001 / $natural}]
        for {set index 0} {$index < 200000} {incr index} {
            set time [expr {$index * $interval}]
            if {$damping > 1} {
                set root1 [expr {-$natural * ($damping - sqrt($damping ** 2 - 1))}]
                set root2 [expr {-$natural * ($damping + sqrt($damping ** 2 - 1))}]
                set response [expr {1 - ($root2 * exp($root1 * $time) - $root1 * exp($root2 * $time)) / ($root2 - $root1)}]
            } else {
                set damped [expr {$natural * sqrt(1 - $damping ** 2)}]
                set response [expr {1 - exp(-$damping * $natural * $time) * (cos($damped * $time) + $damping * $natural / $damped * sin($damped * $time))}]
            }
            if {$response >= $level} {
                break
            }
        }
        lappend times $time
    }
    set predicted [expr {1e6 * ([lindex $times 1] - [lindex $times 0])}]
    set measured [dict get $step rise_us]
    puts "servo 2 step: rise $measured us against $predicted us predicted, overshoot [dict get $step overshoot_pct] %, damping $damping"
    list [expr {abs($measured / $predicted - 1) < 0.3}] [expr {[dict get $step overshoot_pct] < 5}]
} -result {1 1}

cleanupTests
