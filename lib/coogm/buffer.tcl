package provide coogm::buffer 0.1
package require coogm::biquad
package require coogm::kit
package require coogm::limits
package require coogm::tables
package require coogm::sizer
package require coogm::noise

namespace eval coogm::buffer {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable benches [file join $root benches buffer]
    variable netlists [list [file join $root netlist vdiba_biquad.spice]]
    variable folder [file join $root build buffer]
    variable decks {op loop gain noise powerup line vdiba vdiba_loop}

    # IBUF in amperes, and each buffer's current as a multiple of it
    variable ibuf 1e-6
    variable ratios {buffer_2 20 buffer_1 10}

    # rules of the architecture: current in per cent of the copy, servo error
    # and saturation margin in mV, loop gain in dB, phase margin in degrees,
    # in-band gain change in per cent
    variable limits {
        buffer_current 5.0
        copy_current 2.0
        servo_error 0.5
        saturation 20.0
        loop_gain 60.0
        phase_margin 60.0
        band_gain 5.0
    }
}

# the kit devices under the top-level instances of a bench, as ngspice
# operating-point prefixes such as @n.xb2.xm6.nsg13_lv_pmos; the lower
# devices of a stack, NAME_LOWER_N, sit in their linear region by design and
# are left out, so that a stack's margin is its top device's
proc coogm::buffer::devices {netlist_text bench_text} {
    set kit [coogm::kit::load ihp-sg13g2]
    set primitives [list [dict get $kit devices nmos] [dict get $kit devices pmos]]
    set top [lsearch -all -inline -regexp [split $bench_text \n] {^[xX]}]
    set text "$netlist_text\n.subckt bench_top\n[join $top \n]\n.ends\n"
    set found {}
    dict for {name device} [coogm::noise::flatten [coogm::noise::subcircuits $text] bench_top] {
        if {[dict get $device model] in $primitives && ![regexp {_lower_[0-9]+$} $name]} {
            lappend found "@n.$name.n[dict get $device model]"
        }
    }
    if {[llength $found] == 0} {
        error "the bench instantiates no device of the netlist"
    }
    return $found
}

# a bench with the files it includes from the bench folder written in place
proc coogm::buffer::expand {text} {
    variable benches
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+\.cir)\s*$} $line -> name]} {
            set path [file join $benches $name]
            if {![file exists $path]} {
                error "the bench includes $name, which is not in $benches"
            }
            lappend lines [coogm::tables::read_text $path]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# control lines that print every device's VDS minus VDSAT in mV
proc coogm::buffer::margin_lines {devices} {
    set lines {}
    foreach device $devices {
        lappend lines "let margin = 1e3 * (abs($device\[vds\]) - abs($device\[vdss\]))"
        lappend lines "echo \"margin [string range $device 3 end] \$&margin\""
    }
    return [join $lines \n]\n
}

# the deck of one bench at one corner, with the kit's sections for it; with
# a seed, the mismatch section and the seed as a deck option, since the kit
# draws its mismatch while the deck is read
proc coogm::buffer::deck {bench corner {seed ""}} {
    variable ibuf
    set kit [coogm::kit::load ihp-sg13g2]
    set process [dict get $corner process]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    foreach {kind key} [list mos $process cap $cap] {
        if {![dict exists $kit sections $kind $key]} {
            error "corner [dict get $corner name]: the kit has no $kind section for '$key'"
        }
    }
    set lines {}
    lappend lines "buffer bench $bench at [dict get $corner name]"
    if {$seed eq ""} {
        lappend lines [list .lib [dict get $kit models mos] [dict get $kit sections mos $process]]
    } else {
        lappend lines [list .lib [dict get $kit models mos] [dict get $kit sections mismatch $process]]
        lappend lines ".option seed=$seed"
    }
    lappend lines [list .lib [dict get $kit models cap] [dict get $kit sections cap $cap]]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param supply=[dict get $corner vdd] ibuf=$ibuf"

    # the VDIBA benches take the tails' reference current from the sizing
    if {[string first "\{ib\}" [coogm::tables::read_text [file join $coogm::buffer::benches $bench.cir]]] >= 0} {
        lappend lines ".param ib=[dict get [coogm::sizer::load] currents ib]"
    }
    lappend lines ".include vdiba_biquad.spice"
    lappend lines ".include $bench.cir"
    lappend lines ".end"
    return [join $lines \n]\n
}

# write the run folder of one bench and corner, with the seed's line for
# the bench's control block (set rndseed) where a seed is given
proc coogm::buffer::prepare {bench corner out {seed ""}} {
    variable benches
    variable netlists
    set path [file join $benches $bench.cir]
    if {![file exists $path]} {
        error "no bench $path"
    }
    foreach netlist $netlists {
        if {![file exists $netlist]} {
            error "no netlist $netlist"
        }
    }
    set kit [coogm::kit::load ihp-sg13g2]
    set work [file join $out $bench [dict get $corner name]]
    file delete -force $work
    file mkdir $work
    file copy [dict get $kit spiceinit] [file join $work .spiceinit]
    foreach file [glob -directory $benches *.cir] {
        file copy $file $work
    }
    set text {}
    foreach netlist $netlists {
        file copy $netlist $work
        append text [coogm::tables::read_text $netlist]
    }
    set devices [devices $text [expand [coogm::tables::read_text $path]]]
    coogm::tables::write_text [file join $work margins.control] [margin_lines $devices]
    coogm::tables::write_text [file join $work seed.control] [expr {$seed eq "" ? "" : "set rndseed=$seed\n"}]
    coogm::tables::write_text [file join $work deck.sp] [deck $bench $corner $seed]
    return $work
}

# run benches at corners, jobs at a time, one ngspice thread each; a dict
# keyed by bench and corner of each run's output text. With seeds, each
# bench runs once per seed with the kit's mismatch, and the dict is keyed by
# bench, corner and seed.
proc coogm::buffer::run {benches corners out {jobs ""} {seeds ""}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {$jobs eq ""} {
        set jobs [coogm::tables::cores]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a positive whole number, got '$jobs'"
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set queue {}
    foreach bench $benches {
        foreach corner $corners {
            if {$seeds eq ""} {
                lappend queue [list $bench $corner [prepare $bench $corner $out] ""]
                continue
            }
            foreach seed $seeds {
                if {![string is integer -strict $seed] || $seed < 1} {
                    error "a seed must be a positive whole number, got '$seed'"
                }
                lappend queue [list $bench $corner [prepare $bench $corner [file join $out seed_$seed] $seed] $seed]
            }
        }
    }
    set outputs {}
    while {[llength $queue]} {
        set batch [lrange $queue 0 [expr {$jobs - 1}]]
        set queue [lrange $queue $jobs end]
        set channels {}
        foreach item $batch {
            lassign $item bench corner work seed
            set here [pwd]
            cd $work
            lappend channels [list $bench [dict get $corner name] $work [open [list | ngspice -b deck.sp 2>@1] r] $seed]
            cd $here
        }
        foreach item $channels {
            lassign $item bench name work channel seed
            set text [read $channel]
            set status [catch {close $channel} message]
            coogm::tables::write_text [file join $work ngspice.out] $text
            if {$status} {
                error "$bench at $name: ngspice failed ($message), see [file join $work ngspice.out]"
            }
            if {$seed eq ""} {
                dict set outputs $bench $name $text
            } else {
                dict set outputs $bench $name $seed $text
            }
        }
    }
    return $outputs
}

# one run's measures and margins; an error line, a garbled number or an
# early end fails
proc coogm::buffer::parse {text} {
    set measures {}
    set margins {}
    set done 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice reported '[string trim $line]' on line $number"
        }
        if {[regexp {^bench done$} $line]} {
            set done 1
            continue
        }
        if {[regexp {^(measure|margin)\s} $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != 3} {
                error "line $number is not a name and a value: $line"
            }
            lassign $words kind name value
            if {![coogm::biquad::decimal $value]} {
                error "line $number: $name has no number but '$value'"
            }
            if {$kind eq "measure"} {
                dict set measures $name [expr {double($value)}]
            } else {
                dict set margins $name [expr {double($value)}]
            }
        }
    }
    if {!$done} {
        error "the bench did not reach its end"
    }
    return [dict create measures $measures margins $margins]
}

# the parsed runs of each bench at each corner; a run that is missing fails
proc coogm::buffer::gather {outputs benches corners} {
    set gathered {}
    foreach corner $corners {
        foreach bench $benches {
            if {![dict exists $outputs $bench $corner]} {
                error "no $bench run at $corner"
            }
            dict set gathered $corner $bench [parse [dict get $outputs $bench $corner]]
        }
    }
    return $gathered
}

proc coogm::buffer::value {record name} {
    if {![dict exists $record measures $name]} {
        error "no measure $name"
    }
    return [dict get $record measures $name]
}

# the rules at one corner, from the parsed op, loop and gain runs that are
# given; one row per rule and figure
proc coogm::buffer::check {corner records} {
    variable limits
    variable ratios
    set rows {}
    if {[dict exists $records op]} {
        set op [dict get $records op]
        set ibuf [value $op ibuf_ua]
        if {$ibuf <= 0} {
            error "$corner: IBUF of $ibuf uA"
        }
        dict for {name ratio} $ratios {
            set nominal [expr {$ratio * $ibuf}]
            set deviation [expr {100.0 * ([value $op ${name}_ua] / $nominal - 1)}]
            lappend rows [row $corner buffer_current $name $deviation % [dict get $limits buffer_current] magnitude]
        }
        foreach name {source_2 source_1 target} {
            set deviation [expr {100.0 * ([value $op ${name}_ua] / $ibuf - 1)}]
            lappend rows [row $corner copy_current $name $deviation % [dict get $limits copy_current] magnitude]
        }
        foreach name {servo_2 servo_1} {
            lappend rows [row $corner servo_error $name [value $op ${name}_error_mv] mV [dict get $limits servo_error] magnitude]
        }
        set margins [dict get $op margins]
        if {[dict size $margins] == 0} {
            error "$corner: the op run printed no saturation margin"
        }
        # every device under the limit, or the one with the least margin
        set least ""
        set under 0
        dict for {device margin} $margins {
            if {$least eq "" || $margin < [dict get $margins $least]} {
                set least $device
            }
            if {$margin < [dict get $limits saturation]} {
                lappend rows [row $corner saturation $device $margin mV [dict get $limits saturation] floor]
                incr under
            }
        }
        if {!$under} {
            lappend rows [row $corner saturation $least [dict get $margins $least] mV [dict get $limits saturation] floor]
        }
    }
    if {[dict exists $records loop]} {
        set loop [dict get $records loop]
        foreach servo {servo_2 servo_1} {
            lappend rows [row $corner loop_gain $servo [value $loop ${servo}_dc_db] dB [dict get $limits loop_gain] floor]
            lappend rows [row $corner phase_margin $servo [value $loop ${servo}_pm_deg] deg [dict get $limits phase_margin] floor]
        }
    }
    if {[dict exists $records gain]} {
        set gain [dict get $records gain]
        foreach buffer {buffer_2 buffer_1} {
            lappend rows [row $corner band_gain $buffer [value $gain ${buffer}_band_change_pct] % [dict get $limits band_gain] magnitude]
        }
    }
    return $rows
}

# a magnitude passes when its size is under the limit, a floor when it is at
# least the limit
proc coogm::buffer::row {corner rule figure value unit limit kind} {
    if {$kind eq "magnitude"} {
        set pass [expr {abs($value) < $limit}]
        set distance [expr {abs($value) - $limit}]
    } else {
        set pass [expr {$value >= $limit}]
        set distance [expr {$limit - $value}]
    }
    return [dict create corner $corner rule $rule figure $figure value $value unit $unit \
        limit $limit kind $kind pass $pass distance $distance]
}

# for each rule, the row nearest to failing or furthest past its limit
proc coogm::buffer::worst {rows} {
    set worst {}
    foreach row $rows {
        set rule [dict get $row rule]
        if {![dict exists $worst $rule] || [dict get $row distance] > [dict get $worst $rule distance]} {
            dict set worst $rule $row
        }
    }
    return $worst
}

proc coogm::buffer::misses {rows} {
    set found {}
    foreach row $rows {
        if {![dict get $row pass]} {
            lappend found [list [dict get $row corner] [dict get $row rule] [dict get $row figure]]
        }
    }
    return $found
}

proc coogm::buffer::format_row {row} {
    set limit [expr {[dict get $row kind] eq "magnitude" ? "under" : "at least"}]
    return [format "%-10s %-15s %-62s %10.4g %-4s %-8s %-6s %s" [dict get $row corner] [dict get $row rule] \
        [dict get $row figure] [dict get $row value] [dict get $row unit] $limit [dict get $row limit] \
        [expr {[dict get $row pass] ? "pass" : "miss"}]]
}

# every measure of the gathered runs, one line per bench, corner and name
proc coogm::buffer::figures {gathered} {
    set lines {}
    dict for {corner runs} $gathered {
        dict for {bench record} $runs {
            dict for {name value} [dict get $record measures] {
                lappend lines [format "%-8s %-10s %-32s %.6g" $bench $corner $name $value]
            }
        }
    }
    return $lines
}

# coogm buffer [-benches NAMES] [-corners NAMES] [-out FOLDER] [-jobs N]:
# run, print every figure and the rules; true when every rule passes
proc coogm::buffer::report {args} {
    variable decks
    variable folder
    set options [coogm::tables::options "" [dict create -benches $decks -corners "" -out $folder -jobs [coogm::tables::cores]] $args]
    set limits [coogm::limits::corners]
    set names [dict get $options -corners]
    if {$names eq ""} {
        set names [lmap corner [dict get $limits corners] {dict get $corner name}]
    }
    set corners [lmap name $names {coogm::limits::find $limits $name}]
    set benches [dict get $options -benches]
    foreach bench $benches {
        if {$bench ni $decks} {
            error "no bench '$bench'; benches are [join $decks {, }]"
        }
    }
    # power-up runs at the two corners that bound VG and the z level; at
    # fast_cold, slow_fast and fast_slow its transient stalls on the IBUF node
    set gathered {}
    set steady [lsearch -all -inline -not -exact $benches powerup]
    if {[llength $steady]} {
        set gathered [gather [run $steady $corners [dict get $options -out] [dict get $options -jobs]] $steady $names]
    }
    if {"powerup" in $benches} {
        set ends [lmap corner $corners {expr {[dict get $corner name] in {slow_cold fast_hot} ? $corner : [continue]}}]
        set ends_names [lmap corner $ends {dict get $corner name}]
        if {[llength $ends]} {
            set rise [gather [run {powerup} $ends [dict get $options -out] [dict get $options -jobs]] {powerup} $ends_names]
            dict for {name records} $rise {
                dict set gathered $name powerup [dict get $records powerup]
            }
        }
    }

    foreach line [figures $gathered] {
        puts $line
    }
    set rows {}
    dict for {name records} $gathered {
        lappend rows {*}[check $name [dict filter $records key op loop gain]]
    }
    puts ""
    foreach row $rows {
        puts [format_row $row]
    }
    puts ""
    puts "worst corner of each rule:"
    dict for {rule row} [worst $rows] {
        puts [format_row $row]
    }
    set missed [misses $rows]
    puts ""
    puts "buffer rules: [llength $rows] checked, [expr {[llength $rows] - [llength $missed]}] met"
    return [expr {[llength $missed] == 0}]
}
