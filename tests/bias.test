source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require coogm::bias
package require coogm::buffer
package require coogm::carlo

set sizing [coogm::sizer::load]
set limits [coogm::limits::corners]
set corners [dict get $limits corners]
set names [lmap corner $corners {dict get $corner name}]
set pi [expr {acos(-1)}]

# a loop of one transconductor from SENSE into S, with a conductance and a
# capacitor on S: gain gm / g, unity near gm / (2 pi C)
proc single_pole {gm g c} {
    set circuit [coogm::model::circuit {s} {sense {1.0 0.0} gnd {0.0 0.0}}]
    set circuit [coogm::model::mos $circuit s sense gnd gnd [dict create gm $gm gmb 0 gds 0 cgg 0 cgd 0 cgs 0 cdd 0]]
    set circuit [coogm::model::conductance $circuit s gnd $g]
    return [coogm::model::capacitor $circuit s gnd $c]
}

# a bias report of one corner that meets every rule, for the rule tests
proc passing_report {} {
    set loop {dc_db 80 unity_hz 10e3 phase_margin 85 offset_sigma 0.5e-3 gate_share 0.03}
    return [dict create buffer_2 {copy_error 0.01 prediction_error 0.01} buffer_1 {copy_error 0.01 prediction_error 0.01} \
        servo_2 $loop servo_1 $loop least_margin {xbias.xbank.xreference 0.05}]
}

proc missed {report} {
    lmap miss [coogm::bias::misses $report typical] {lindex $miss 0}
}

# the generator

test bias-1.1 {a stack of three is three devices in series, the top one named as the stack} -body {
    coogm::bias::stack XSINK OUT NB VSS VSS nmos {w 0.15 l 100 stack 3}
} -result {{XSINK OUT NB sink_1 VSS sg13_lv_nmos w=0.15u l=100u} {XSINK_LOWER_2 sink_1 NB sink_2 VSS sg13_lv_nmos w=0.15u l=100u} {XSINK_LOWER_3 sink_2 NB VSS VSS sg13_lv_nmos w=0.15u l=100u}}

test bias-1.2 {a size that is missing, not positive or not whole fails naming it} -body {
    list [refusal {coogm::bias::size {servo_2 {load {w 1}}} servo_2 load}] \
        [refusal {coogm::bias::size {servo_2 {load {w 0 l 1}}} servo_2 load}] \
        [refusal {coogm::bias::size {servo_2 {sink {w 1 l 1 stack 1.5}}} servo_2 sink}] \
        [refusal {coogm::bias::size {servo_2 {}} servo_2 drive}]
} -result {{bias.servo_2.load has no l} {bias.servo_2.load.w must be a positive number, got '0'} {bias.servo_2.sink.stack must be a positive whole number, got '1.5'} {the bias design has no servo_2.drive}}

# the kit's mismatch

test bias-2.1 {the threshold coefficients are read from the kit's mismatch file} -body {
    set coefficients [coogm::bias::mismatch]
    list [dict get $coefficients nmos vt] [dict get $coefficients pmos vt] [dict get $coefficients nmos dw]
} -result {0.0039 0.0022 4e-9}

test bias-2.2 {a mismatch file without a coefficient, and a missing file, fail} -body {
    list [refusal {coogm::bias::mismatch [file join $root tests cases mismatch_no_pmos_vt.lib]}] \
        [string match "no mismatch file *" [refusal {coogm::bias::mismatch [file join $root tests cases mismatch_none.lib]}]]
} -match glob -result {{*mismatch_no_pmos_vt.lib gives no sg13g2_lv_pmos_delvto_mm} 1}

test bias-2.3 {a device's current sigma agrees with a hand calculation} -body {
    # 10 x 10 um nMOS at 0.1 uA and 1 uS: 0.39 mV through gm, and 0.05 %, 0.04 % and 0.02 % of the current
    set hand [expr {hypot(1e-6 * 0.39e-3, 1e-7 * sqrt(0.0005 ** 2 + 0.0004 ** 2 + 0.0002 ** 2))}]
    set sigma [coogm::bias::current_sigma [coogm::bias::mismatch] nmos {w 10e-6 l 10e-6} 1e-6 1e-7]
    format %.6f [expr {$sigma / $hand}]
} -result 1.000000

# the loop model

test bias-3.1 {a single-pole loop gives its DC gain, unity-gain frequency and 90 degrees} -body {
    set figures [coogm::bias::loop_figures [single_pole 1e-6 1e-9 1e-11]]
    set unity [expr {sqrt((1e-6 / (2 * $pi * 1e-11)) ** 2 - (1e-9 / (2 * $pi * 1e-11)) ** 2)}]
    list [format %.3f [dict get $figures dc_db]] [format %.4f [expr {[dict get $figures unity_hz] / $unity}]] \
        [format %.2f [dict get $figures phase_margin]]
} -result {60.000 1.0000 90.06}

test bias-3.2 {the offset of a single transconductor is its current sigma over its gm} -body {
    set device [dict create nodes {s sense gnd gnd} parameters {w 10e-6 l 10e-6} row {gm 1e-6 ids 1e-7} type nmos]
    set coefficients [coogm::bias::mismatch]
    set sigma [coogm::bias::offset_sigma [single_pole 1e-6 1e-9 1e-11] [dict create x $device] $coefficients]
    format %.5f [expr {$sigma / ([coogm::bias::current_sigma $coefficients nmos {w 10e-6 l 10e-6} 1e-6 1e-7] / 1e-6)}]
} -result 1.00000

test bias-3.3 {a loop that never falls under unity and one under unity at 0.1 Hz fail} -body {
    list [refusal {coogm::bias::loop_figures [single_pole 1e-3 1e-9 1e-15]}] \
        [refusal {coogm::bias::loop_figures [single_pole 1e-9 1e-6 1e-12]}]
} -result {{the servo loop gain stays over 1 up to 100 MHz} {the servo loop gains 0.001 at 0.1 Hz}}

# the rules, each just inside and just past its limit

test bias-4.1 {a report that meets every rule has no miss} -body {
    missed [passing_report]
} -result {}

test bias-4.2 {each rule just past its limit misses, just inside it does not} -body {
    set found {}
    foreach {key value} {
        {buffer_1 copy_error} 0.0501 {buffer_1 copy_error} -0.0499 {buffer_2 prediction_error} -0.0301 {buffer_2 prediction_error} 0.0299
        {servo_2 dc_db} 59.99 {servo_2 dc_db} 60.0 {servo_1 unity_hz} 2999 {servo_1 unity_hz} 3000
        {servo_1 unity_hz} 30001 {servo_1 unity_hz} 30000 {servo_2 phase_margin} 59.9 {servo_2 phase_margin} 60.0
        {servo_1 offset_sigma} 1.001e-3 {servo_1 offset_sigma} 1.0e-3 {servo_2 gate_share} 0.05 {servo_2 gate_share} 0.0499
        least_margin {x 0.0199} least_margin {x 0.020}
    } {
        set report [passing_report]
        dict set report {*}$key $value
        lappend found [missed $report]
    }
    set found
} -result {buffer_copy {} buffer_prediction {} servo_gain {} unity {} unity {} phase_margin {} offset_sigma {} gate_share {} saturation {}}

test bias-4.3 {the least margin is found in either order, and the lower devices of a stack are left out} -body {
    list [coogm::bias::least_margin {a {margin 0.03} b {margin 0.02}}] [coogm::bias::least_margin {b {margin 0.02} a {margin 0.03}}] \
        [coogm::bias::least_margin {xsink {margin 0.04} xsink_lower_2 {margin -0.1}}] [refusal {coogm::bias::least_margin {}}]
} -result {{b 0.02} {b 0.02} {xsink 0.04} {no bias device to judge the saturation margin by}}

# a sizing whose servo 2 crosses unity at the given frequencies, corner by corner
proc window_sizing {frequencies} {
    set sizing [dict create bias {gate_units {buffer_2 20 buffer_1 20} gate_budget {buffer_2 40 buffer_1 40}}]
    foreach name {one two} f $frequencies {
        dict set sizing bias_report $name servo_2 unity_hz $f
        dict set sizing bias_report $name servo_1 unity_hz 10e3
    }
    return $sizing
}

test bias-4.4 {a window that C_G can reach names the units, one that it cannot names the best, one inside passes} -body {
    set two {{name one} {name two}}
    list [refusal {coogm::bias::window [window_sizing {5e3 40e3}] $two}] \
        [refusal {coogm::bias::window [window_sizing {2e3 40e3}] $two}] \
        [refusal {coogm::bias::window [window_sizing {3e3 30e3}] $two}]
} -result {{unity: servo 2 crosses unity at 5 to 40 kHz with 20 units of C_G; 27 to 33 units would put every corner in 3.0 to 30.0 kHz} {unity: servo 2 crosses unity at 2 to 40 kHz with 20 units of C_G, and no C_G within the budget of 40 units puts every corner in 3.0 to 30.0 kHz; the best, 19 units, gives 2.11 to 42.1 kHz} accepted}

# against the buffer benches at every corner

set check [file join $root build tests bias_benches]
file delete -force $check
set gathered [coogm::buffer::gather [coogm::buffer::run {loop noise} $corners $check] {loop noise} $names]
set extremes [lmap name {slow_cold fast_hot} {coogm::limits::find $limits $name}]
set powerup [coogm::buffer::gather [coogm::buffer::run {powerup} $extremes [file join $check powerup]] {powerup} {slow_cold fast_hot}]

test bias-5.1 {each servo's unity-gain frequency from the loop bench within 20 % of the sizer's and inside 3 to 30 kHz} -body {
    set found {}
    foreach name $names {
        foreach number {2 1} {
            set predicted [dict get $sizing bias_report $name servo_$number unity_hz]
            set measured [dict get $gathered $name loop measures servo_${number}_ugf_hz]
            set dc [dict get $gathered $name loop measures servo_${number}_dc_db]
            set margin [dict get $gathered $name loop measures servo_${number}_pm_deg]
            puts [format "%-10s servo %d unity %.2f kHz predicted, %.2f kHz loop bench (%+.1f %%); DC %.1f dB predicted, %.1f dB bench; PM %.1f, %.1f degrees" \
                $name $number [expr {$predicted / 1e3}] [expr {$measured / 1e3}] [expr {100 * ($predicted / $measured - 1)}] \
                [dict get $sizing bias_report $name servo_$number dc_db] $dc [dict get $sizing bias_report $name servo_$number phase_margin] $margin]
            if {abs($predicted / $measured - 1) > 0.2 || $measured < 3e3 || $measured > 30e3} {
                lappend found [list $name $number [format %.0f $measured]]
            }
        }
    }
    set found
} -result {}

test bias-5.2 {power-up settles within 1 ms at slow_cold and fast_hot} -body {
    set found {}
    foreach name {slow_cold fast_hot} {
        foreach number {2 1} {
            set settle [dict get $powerup $name powerup measures servo_${number}_settle_us]
            puts [format "%-10s servo %d settles in %.1f us" $name $number $settle]
            if {$settle > 1000} {
                lappend found [list $name $number $settle]
            }
        }
    }
    set found
} -result {}

test bias-5.3 {the bias branches' noise at the open W within 2 dB of the sizer's figure at typical} -body {
    set measures [dict get $gathered typical noise measures]
    set found {}
    foreach buffer {buffer_2 buffer_1} number {2 1} {
        set total [dict get $measures noise_w${number}_uv]
        set alone [dict get $measures noise_w${number}a_uv]
        set measured [expr {sqrt($total * $total - $alone * $alone)}]
        set predicted [expr {1e6 * [dict get $sizing bias_report typical open_noise $buffer]}]
        set error [expr {20 * log10($predicted / $measured)}]
        puts [format "typical    bias at W%d: %.2f uV predicted, %.2f uV from the noise bench (%+.2f dB)" $number $predicted $measured $error]
        if {abs($error) > 2} {
            lappend found [list $buffer [format %.2f $error]]
        }
    }
    set found
} -result {}

# the op of the generated netlist

test bias-5.4 {the directly simulated devices' currents in the sizing agree with an op of the committed biquad netlist within 5 % at every corner} -body {
    set netlist_devices [coogm::noise::bias_devices [coogm::tables::read_text [file join $root netlist vdiba_biquad.spice]]]
    set found {}
    set worst 0.0
    foreach corner $corners {
        set name [dict get $corner name]
        set devices [dict get $sizing bias_devices $name]
        set lines {}
        dict for {device values} $netlist_devices {
            lappend lines "print @n.xdut.$device.n[dict get $values model]\\\[ids\\\]"
        }
        set deck [biquad_deck op.sp $corner [list "print idd_ua" "print idd_ua\n[join $lines \n]"]]
        set output [ngspice [scratch bias_op_$name] $deck]
        dict for {device values} $devices {
            if {![regexp -line "^@n\\.xdut\\.[string map {. \\.} $device]\\.n\\S+\\\[ids\\\]\\s*=\\s*(\\S+)" $output -> current]} {
                lappend found [list $name $device missing]
                continue
            }
            set error [expr {abs($current) / [dict get $values ids] - 1}]
            set worst [expr {max($worst, abs($error))}]
            if {abs($error) > 0.05} {
                lappend found [list $name $device [format %.2f [expr {100 * $error}]]]
            }
        }
    }
    puts [format "bias devices: worst current difference %.3f %% over seven corners" [expr {100 * $worst}]]
    set found
} -result {}

# the buffer op bench under the kit's mismatch: 30 samples at typical

set typical [coogm::limits::find $limits typical]
set seeds {}
for {set seed 1} {$seed <= 30} {incr seed} {
    lappend seeds $seed
}
set carlo [coogm::buffer::run {op} [list $typical] [file join $check carlo] "" $seeds]

# mean and standard deviation of a list
proc spread {values} {
    set seed 0
    set result [coogm::carlo::spread [lmap value $values {list [incr seed] $value}]]
    return [list [dict get $result mean] [dict get $result sigma]]
}

proc sample {seed name} {
    return [dict get [coogm::buffer::parse [dict get $::carlo op typical $seed]] measures $name]
}

test bias-6.1 {over 30 samples each buffer current's sigma is under 3 % of its copy} -body {
    set found {}
    foreach buffer {buffer_2 buffer_1} copy {20 10} {
        lassign [spread [lmap seed $seeds {sample $seed ${buffer}_ua}]] mean sigma
        puts [format "typical    %s over 30 samples: mean %.3f uA, sigma %.3f uA (%.2f %% of its copy)" $buffer $mean $sigma [expr {100 * $sigma / $copy}]]
        if {$sigma / $copy > 0.03} {
            lappend found [list $buffer [format %.2f [expr {100 * $sigma / $copy}]]]
        }
    }
    set found
} -result {}

test bias-6.2 {each servo's predicted offset sigma within 25 % of the sigma of its error over 30 samples} -body {
    set found {}
    foreach number {2 1} {
        lassign [spread [lmap seed $seeds {sample $seed servo_${number}_error_mv}]] mean sigma
        set predicted [expr {1e3 * [dict get $sizing bias_report typical servo_$number offset_sigma]}]
        puts [format "typical    servo %d offset sigma: %.3f mV predicted, %.3f mV over 30 samples (mean %+.3f mV)" $number $predicted $sigma $mean]
        if {abs($predicted / $sigma - 1) > 0.25} {
            lappend found [list $number [format %.3f $predicted] [format %.3f $sigma]]
        }
    }
    set found
} -result {}

test bias-6.3 {two runs with one seed agree and two seeds differ} -body {
    set again [coogm::buffer::run {op} [list $typical] [file join $check again] "" {7}]
    set first [dict get [coogm::buffer::parse [dict get $carlo op typical 7]] measures]
    set second [dict get [coogm::buffer::parse [dict get $again op typical 7]] measures]
    set other [dict get [coogm::buffer::parse [dict get $carlo op typical 8]] measures]
    list [expr {[dict get $first buffer_1_ua] == [dict get $second buffer_1_ua]}] \
        [expr {[dict get $first servo_2_error_mv] == [dict get $second servo_2_error_mv]}] \
        [expr {[dict get $first buffer_1_ua] != [dict get $other buffer_1_ua]}]
} -result {1 1 1}

test bias-6.4 {a seed that is not a positive whole number is refused} -body {
    refusal {coogm::buffer::run {op} [list $typical] [file join $check refused] "" {0}}
} -result {a seed must be a positive whole number, got '0'}

test bias-6.5 {each servo's offset sigma over 30 samples is at most 1 mV} -body {
    set found {}
    foreach number {2 1} {
        lassign [spread [lmap seed $seeds {sample $seed servo_${number}_error_mv}]] mean sigma
        if {$sigma > 1.0} {
            lappend found [list $number [format %.3f $sigma]]
        }
    }
    set found
} -result {}

cleanupTests
