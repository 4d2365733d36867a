package provide coogm::carlo 0.1
package require coogm::biquad
package require coogm::buffer
package require coogm::limits
package require coogm::tables
package require coogm::toml

namespace eval coogm::carlo {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable config signoff/vdiba_biquad.toml
    variable folder [file join $root build mc]
    variable header {row where value unit netlist}

    # the buffer op bench's figures that mc spreads, each with its copy of
    # IBUF where it is a current
    variable buffer_figures {servo_2_error_mv "" servo_1_error_mv "" buffer_2_ua 20 buffer_1_ua 10}
}

# the bench's rows of the limits; a row without corners holds at every corner
proc coogm::carlo::rows {bench {path ""}} {
    if {$path eq ""} {
        set path $coogm::limits::default
    }
    set names [lmap corner [dict get [coogm::limits::corners $path] corners] {dict get $corner name}]
    set document [coogm::toml::read_file $path]
    if {![dict exists $document spec]} {
        error "$path lists no \[\[spec\]\]"
    }

    set rows {}
    foreach spec [dict get $document spec] {
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                error "$path: a \[\[spec\]\] has no $key"
            }
        }
        set name [dict get $spec name]
        if {![string match $bench.* [dict get $spec figure]]} {
            continue
        }
        if {[dict exists $spec at]} {
            error "$path: row $name sweeps conditions with at, which mc does not run"
        }
        if {[dict exists $spec statistic] && [dict get $spec statistic] ne "worst"} {
            error "$path: row $name is judged by the [dict get $spec statistic] of its samples, not by each sample"
        }

        # limits and corners
        set row [dict create name $name figure [dict get $spec figure] min "" max "" unit "" corners $names]
        foreach key {min max} {
            if {[dict exists $spec $key]} {
                if {![string is double -strict [dict get $spec $key]]} {
                    error "$path: row $name has $key '[dict get $spec $key]', not a number"
                }
                dict set row $key [dict get $spec $key]
            }
        }
        if {[dict exists $spec unit]} {
            dict set row unit [dict get $spec unit]
        }
        if {[dict exists $spec corners]} {
            foreach corner [dict get $spec corners] {
                if {$corner ni $names} {
                    error "$path: row $name lists corner '$corner', which the limits do not define"
                }
            }
            dict set row corners [dict get $spec corners]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path has no row on bench $bench"
    }
    return $rows
}

# one line of comma-separated values
proc coogm::carlo::fields {path line number} {
    set fields {}
    set rest $line
    while {1} {
        if {[string index $rest 0] eq "\""} {
            if {![regexp {^"((?:[^"]|"")*)"(,|$)} $rest whole text comma]} {
                error "$path line $number has a quote that is not closed before a comma: $line"
            }
            set text [string map {{""} {"}} $text]
        } elseif {![regexp {^([^,"]*)(,|$)} $rest whole text comma]} {
            error "$path line $number has a quote inside a field: $line"
        }
        lappend fields $text
        set rest [string range $rest [string length $whole] end]
        if {$comma eq ""} {
            return $fields
        }
    }
}

# each row's samples and values from values.csv of one corner
proc coogm::carlo::read_values {path corner} {
    variable header
    if {![file exists $path]} {
        error "no values file $path"
    }
    set lines [split [coogm::tables::read_text $path] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        error "$path is empty"
    }

    set values {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trimright $line \r]
        set words [fields $path $line $number]
        if {$number == 1} {
            if {$words ne $header} {
                error "$path line 1 is '$line', not the header [join $header ,]"
            }
            continue
        }
        if {[llength $words] != [llength $header]} {
            error "$path line $number has [llength $words] fields, not [llength $header]: $line"
        }

        # one sample of this corner on the schematic
        lassign $words row where value unit netlist
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $row]} {
            error "$path line $number names no row: $line"
        }
        if {![regexp {^(\S+) sample ([1-9][0-9]*)$} $where -> place sample]} {
            error "$path line $number: '$where' is not one mismatch sample of a corner"
        }
        if {$place ne $corner} {
            error "$path line $number is at $place, in the run of $corner"
        }
        if {![coogm::biquad::decimal $value]} {
            error "$path line $number: row $row has '$value' for sample $sample, not a number"
        }
        if {$netlist ne "schematic"} {
            error "$path line $number was simulated on the $netlist netlist, not the schematic"
        }
        if {[dict exists $values $row] && [lsearch -exact -index 0 [dict get $values $row] $sample] >= 0} {
            error "$path line $number gives row $row a second value for sample $sample"
        }
        dict lappend values $row [list $sample $value]
    }
    return $values
}

# the seed of one run deck
proc coogm::carlo::seed_of {path} {
    if {![file exists $path]} {
        error "no run deck $path"
    }
    set seeds {}
    foreach line [split [coogm::tables::read_text $path] \n] {
        if {[regexp -nocase {^\s*\.options?\s(.*)$} $line -> settings]} {
            foreach {-> seed} [regexp -all -inline -nocase {\mseed\s*=\s*(\S+)} $settings] {
                lappend seeds $seed
            }
        }
    }
    if {[llength $seeds] == 0} {
        error "$path sets no seed"
    }
    if {[llength $seeds] > 1} {
        error "$path sets the seed [llength $seeds] times"
    }
    set seed [lindex $seeds 0]
    if {![regexp {^[1-9][0-9]*$} $seed]} {
        error "$path sets the seed '$seed', not a positive whole number"
    }
    return $seed
}

# each row's seeds and values in one corner's run folder
proc coogm::carlo::collect {folder corner bench} {
    set values [read_values [file join $folder spec values.csv] $corner]
    set seeds {}
    set collected {}
    dict for {row pairs} $values {
        foreach pair $pairs {
            lassign $pair sample value
            if {![dict exists $seeds $sample]} {
                set seed [seed_of [file join $folder spec $bench ${corner}_sample_$sample run.sp]]
                # hold the seed to the sample's number, which signoff names each sample by
                if {$seed != $sample} {
                    error "the run deck of $corner sample $sample sets seed $seed"
                }
                dict set seeds $sample $seed
            }
            dict lappend collected $row [list [dict get $seeds $sample] $value]
        }
    }
    return $collected
}

# each row at one corner; a row its limits do not list there stays, not judged
proc coogm::carlo::judge {rows corner samples collected} {
    set results {}
    foreach row $rows {
        set name [dict get $row name]
        set result [dict merge $row [dict create corner $corner judged 0]]
        if {$corner ni [dict get $row corners]} {
            lappend results $result
            continue
        }
        if {![dict exists $collected $name]} {
            error "row $name has no value at $corner"
        }
        set pairs [dict get $collected $name]
        if {[llength $pairs] != $samples} {
            error "row $name has [llength $pairs] values at $corner for $samples samples"
        }

        # least, greatest and outside
        set least [lindex $pairs 0]
        set greatest [lindex $pairs 0]
        set outside {}
        foreach pair $pairs {
            lassign $pair seed value
            if {$value < [lindex $least 1]} {
                set least $pair
            }
            if {$value > [lindex $greatest 1]} {
                set greatest $pair
            }
            if {[dict get $row min] ne "" && $value < [dict get $row min]} {
                lappend outside [list $seed $value below [dict get $row min]]
            } elseif {[dict get $row max] ne "" && $value > [dict get $row max]} {
                lappend outside [list $seed $value above [dict get $row max]]
            }
        }
        dict set result judged 1
        dict set result samples [llength $pairs]
        dict set result least $least
        dict set result greatest $greatest
        dict set result outside $outside
        lappend results $result
    }
    return $results
}

# one corner's samples in their own folder, jobs at a time
proc coogm::carlo::simulate {corner bench samples folder jobs} {
    variable root
    variable config
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on PATH"
    }
    set here [pwd]
    cd $root
    set status [catch {exec signoff sim $config $bench --corner $corner --schematic --samples $samples --out $folder -j $jobs 2>@1} output options]
    cd $here
    regsub {\nchild process exited abnormally$} $output {} output
    file mkdir $folder
    set log [file join $folder sim.log]
    coogm::tables::write_text $log $output\n

    # exit status
    set code 0
    if {$status} {
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} {
            error "signoff sim at $corner did not finish ($reason); see $log"
        }
        set code [lindex $reason 2]
    }
    check_exit $corner $code $output $log
}

# accept an exit of 1 only beside a missed row and no failed run, since
# signoff sim also exits 1 when a sample misses a row
proc coogm::carlo::check_exit {corner code output log} {
    if {$code == 0} {
        return
    }
    set lines [split [string trim $output] \n]
    set missed [lsearch -regexp $lines {^row \S+, missed\M}]
    set broken [lsearch -inline -regexp $lines {runs failed|^row \S+, not measured|^SIGNOFF ERROR|^Traceback}]
    if {$code == 1 && $missed >= 0 && $broken eq ""} {
        return
    }
    set cause [expr {$broken eq "" ? [lindex $lines end] : $broken}]
    error "signoff sim at $corner exited with $code: $cause; see $log"
}

proc coogm::carlo::limits_text {result} {
    set min [dict get $result min]
    set max [dict get $result max]
    if {$min ne "" && $max ne ""} {
        set text "$min to $max"
    } elseif {$min ne ""} {
        set text "at least $min"
    } elseif {$max ne ""} {
        set text "at most $max"
    } else {
        set text "no limit"
    }
    return [string trim "$text [dict get $result unit]"]
}

proc coogm::carlo::count {number word} {
    return "$number $word[expr {$number == 1 ? "" : "s"}]"
}

# one line per row and corner, one per sample outside
proc coogm::carlo::format_report {bench samples results failures} {
    set lines [list "$bench over $samples mismatch samples at each corner, on the schematic" ""]
    lappend lines [format "%-10s %-15s %-18s %7s  %-26s %-26s %-18s %s" corner row figure samples least greatest limits outside]
    set judged 0
    set outside 0
    foreach result $results {
        set corner [dict get $result corner]
        set name [dict get $result name]
        if {![dict get $result judged]} {
            lappend lines [format "%-10s %-15s %-18s %s" $corner $name [dict get $result figure] \
                "not judged, its limits list [join [dict get $result corners] {, }]"]
            continue
        }
        incr judged
        set ends [lmap end {least greatest} {
            lassign [dict get $result $end] seed value
            format "%s (seed %s)" $value $seed
        }]
        lappend lines [format "%-10s %-15s %-18s %7d  %-26s %-26s %-18s %d" $corner $name [dict get $result figure] \
            [dict get $result samples] {*}$ends [limits_text $result] [llength [dict get $result outside]]]
        foreach miss [dict get $result outside] {
            lassign $miss seed value side limit
            lappend lines [format "%-10s %-15s seed %s gave %s, %s %s" "" $name $seed $value $side $limit]
            incr outside
        }
    }

    # corners not read
    if {[dict size $failures]} {
        lappend lines ""
        dict for {corner reason} $failures {
            lappend lines "$corner not read: $reason"
        }
    }
    lappend lines ""
    lappend lines "mc: [count $judged row] judged, [count $outside sample] outside, [count [dict size $failures] corner] not read"
    return [join $lines \n]
}

# mean, sigma, least and greatest of seed and value pairs, the ends with
# their seeds
proc coogm::carlo::spread {pairs} {
    if {[llength $pairs] < 2} {
        error "a spread needs two samples or more, got [llength $pairs]"
    }
    set sum 0.0
    set least [lindex $pairs 0]
    set greatest [lindex $pairs 0]
    foreach pair $pairs {
        lassign $pair seed value
        if {![string is double -strict $value]} {
            error "sample of seed $seed has '$value', not a number"
        }
        set sum [expr {$sum + $value}]
        if {$value < [lindex $least 1]} {
            set least $pair
        }
        if {$value > [lindex $greatest 1]} {
            set greatest $pair
        }
    }
    set mean [expr {$sum / [llength $pairs]}]
    set squares 0.0
    foreach pair $pairs {
        set squares [expr {$squares + ([lindex $pair 1] - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($squares / ([llength $pairs] - 1))}] least $least greatest $greatest]
}

# the buffer op bench at each corner, one run a seed: each figure's spread
proc coogm::carlo::buffer_spread {corners samples out jobs} {
    variable buffer_figures
    set seeds {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend seeds $seed
    }
    set outputs [coogm::buffer::run {op} $corners $out $jobs $seeds]
    set result {}
    foreach corner $corners {
        set name [dict get $corner name]
        set records [lmap seed $seeds {
            list $seed [dict get [coogm::buffer::parse [dict get $outputs op $name $seed]] measures]
        }]
        dict for {figure copy} $buffer_figures {
            set pairs [lmap record $records {
                lassign $record seed measures
                if {![dict exists $measures $figure]} {
                    error "the op run of seed $seed at $name printed no $figure"
                }
                list $seed [dict get $measures $figure]
            }]
            dict set result $name $figure [dict merge [spread $pairs] [dict create copy $copy]]
        }
    }
    return $result
}

# one line per corner and figure of the buffer op bench
proc coogm::carlo::format_buffer {samples spreads} {
    set lines [list "buffer op bench over $samples mismatch samples" ""]
    lappend lines [format "%-10s %-17s %10s %10s %9s  %-24s %s" corner figure mean sigma "of copy" least greatest]
    dict for {corner figures} $spreads {
        dict for {figure spread} $figures {
            set copy [dict get $spread copy]
            set share [expr {$copy eq "" ? "" : [format "%.2f %%" [expr {100 * [dict get $spread sigma] / $copy}]]}]
            set ends [lmap end {least greatest} {
                lassign [dict get $spread $end] seed value
                format "%.4g (seed %s)" $value $seed
            }]
            lappend lines [format "%-10s %-17s %10.4g %10.4g %9s  %-24s %s" $corner $figure \
                [dict get $spread mean] [dict get $spread sigma] $share {*}$ends]
        }
    }
    return [join $lines \n]
}

# true when every corner was read and every sample lies inside its rows
proc coogm::carlo::report {args} {
    variable folder

    # options
    set options [coogm::tables::options "" [dict create -samples 300 -corners "" -bench ac_lp -out $folder -jobs 2 \
        -buffer_corners {typical slow_cold fast_cold}] $args]
    set samples [dict get $options -samples]
    if {![regexp {^[1-9][0-9]*$} $samples] || $samples < 2} {
        error "-samples must be a whole number of 2 or more, got '$samples'"
    }
    # pass signoff its cores, since by default it takes every core that nproc reports
    set jobs [dict get $options -jobs]
    if {![regexp {^[1-9][0-9]*$} $jobs]} {
        error "-jobs must be a positive whole number, got '$jobs'"
    }
    set bench [dict get $options -bench]
    set rows [rows $bench]

    # corners
    set limits [coogm::limits::corners]
    set names [dict get $options -corners]
    if {$names eq ""} {
        set names [lmap corner [dict get $limits corners] {dict get $corner name}]
    }
    foreach name $names {
        coogm::limits::find $limits $name
    }
    set buffer_corners [lmap name [dict get $options -buffer_corners] {coogm::limits::find $limits $name}]

    # no report left from an earlier run
    set out [file normalize [dict get $options -out]]
    file mkdir $out
    file delete [file join $out report.txt]

    # run corners one at a time, since signoff sim already spreads its samples over the jobs
    set results {}
    set failures {}
    foreach name $names {
        if {$name ni [concat {*}[lmap row $rows {dict get $row corners}]]} {
            lappend results {*}[judge $rows $name $samples {}]
            continue
        }
        puts "mc: $bench at $name, $samples samples"
        flush stdout
        set run [file join $out $name]
        if {[catch {
            simulate $name $bench $samples $run $jobs
            lappend results {*}[judge $rows $name $samples [collect $run $name $bench]]
        } message]} {
            dict set failures $name $message
        }
    }

    # the buffer op bench, where the servos' offsets and the buffer currents show
    set buffer_text ""
    set buffer_read 1
    if {[llength $buffer_corners]} {
        puts "mc: buffer op bench at [join [dict get $options -buffer_corners] {, }], $samples samples"
        flush stdout
        if {[catch {buffer_spread $buffer_corners $samples [file join $out buffer] $jobs} spreads]} {
            set buffer_text "buffer op bench not read: $spreads"
            set buffer_read 0
        } else {
            set buffer_text [format_buffer $samples $spreads]
        }
    }

    # report
    set text [format_report $bench $samples $results $failures]
    if {$buffer_text ne ""} {
        append text \n\n$buffer_text
    }
    coogm::tables::write_text [file join $out report.txt] $text\n
    puts $text
    set outside [llength [concat {*}[lmap result $results {expr {[dict get $result judged] ? [dict get $result outside] : [continue]}}]]]
    return [expr {$outside == 0 && [dict size $failures] == 0 && $buffer_read}]
}
