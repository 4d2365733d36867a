package provide coogm::behavioural 0.1
package require coogm::biquad
package require coogm::kit
package require coogm::tables

namespace eval coogm::behavioural {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable deck [file join $root benches behavioural biquad.sp]
    variable folder [file join $root build behavioural]

    variable beta_pairs {{1 1} {1 0.9} {0.9 1} {0.9 0.9}}

    # the figures that each function's measure line carries, and their kinds
    variable figures {
        lp {f0_hz frequency q ratio gain_db gain real sign}
        hp {gain_db gain real sign}
        bp {centre_hz frequency gain_db gain real sign}
        br {notch_hz frequency gain_db gain real sign}
        ap {gain_f0_db gain gain_db gain real sign}
    }
    variable places {lp {gain_hz} hp {gain_hz} bp {gain_hz} br {gain_hz} ap {gain_f0_hz gain_hz}}

    # limits: frequencies and Q in per cent, gains in dB
    variable limits {frequency 1.0 ratio 2.0 gain 0.1}
    variable units {frequency % ratio % gain dB sign ""}
}

# run the deck in its own folder beside the kit's .spiceinit; the output text
proc coogm::behavioural::run {{path ""} {out ""}} {
    variable deck
    variable folder
    if {$path eq ""} {
        set path $deck
    }
    if {$out eq ""} {
        set out $folder
    }
    if {![file exists $path]} {
        error "no deck $path"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set kit [coogm::kit::load ihp-sg13g2]
    set ::env(PDK) [dict get $kit name]
    set ::env(OMP_NUM_THREADS) 1

    file delete -force $out
    file mkdir $out
    file copy [dict get $kit spiceinit] [file join $out .spiceinit]
    file copy $path [file join $out deck.sp]
    set here [pwd]
    cd $out
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    coogm::tables::write_text [file join $out ngspice.out] $output\n

    if {$status} {
        error "ngspice failed, see [file join $out ngspice.out]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported '[string trim $line]', see [file join $out ngspice.out]"
        }
    }
    if {![regexp -line {^bench done$} $output]} {
        error "the deck did not reach its end, see [file join $out ngspice.out]"
    }
    return $output
}

# gm1, gm2, C1 and C2 from the deck's .param lines
proc coogm::behavioural::parameters {deck} {
    set values {}
    foreach line [split [coogm::tables::read_text $deck] \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} {
            continue
        }
        foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $assignments] {
            dict set values [string tolower $name] $value
        }
    }
    set chosen {}
    foreach name {gm1 gm2 c1 c2} {
        if {![dict exists $values $name]} {
            error "$deck sets no .param $name"
        }
        dict set chosen $name [coogm::biquad::number [dict get $values $name] $name]
    }
    return $chosen
}

# the measure lines of a run: a dict keyed by function, beta1 and beta2
proc coogm::behavioural::parse {text} {
    variable figures
    variable places
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^measure\M} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words -> function beta1 beta2
        set pairs [lrange $words 4 end]
        if {![dict exists $figures $function]} {
            error "line $number names no known function: $line"
        }
        if {[llength $pairs] % 2 || ![string is double -strict $beta1] || ![string is double -strict $beta2]} {
            error "line $number is not a function, two betas and name-value pairs: $line"
        }
        set expected [concat [dict keys [dict get $figures $function]] [dict get $places $function]]
        set record {}
        foreach {name value} $pairs {
            if {$name ni $expected} {
                error "line $number: $function has no figure $name"
            }
            if {![coogm::biquad::decimal $value]} {
                error "line $number: $name '$value' is not a number"
            }
            dict set record $name $value
        }
        foreach name $expected {
            if {![dict exists $record $name]} {
                error "line $number: $function lacks $name"
            }
        }
        set key [list $function [expr {double($beta1)}] [expr {double($beta2)}]]
        if {[dict exists $records $key]} {
            error "line $number repeats $function at beta1 $beta1, beta2 $beta2"
        }
        dict set records $key $record
    }
    if {[dict size $records] == 0} {
        error "the output holds no measure line"
    }
    return $records
}

# each measured figure against the beta-aware equations: one row per figure
proc coogm::behavioural::check {records parameters} {
    variable beta_pairs
    variable figures
    variable limits
    set rows {}
    foreach pair $beta_pairs {
        lassign $pair beta1 beta2
        set values [dict merge $parameters [dict create beta1 $beta1 beta2 $beta2]]
        foreach function [dict keys $figures] {
            set key [list $function [expr {double($beta1)}] [expr {double($beta2)}]]
            if {![dict exists $records $key]} {
                error "no measure line for $function at beta1 $beta1, beta2 $beta2"
            }
            set record [dict get $records $key]
            set equations [coogm::biquad::figures $function $values]
            set transfer [coogm::biquad::transfer $function $values]

            dict for {figure kind} [dict get $figures $function] {
                set measured [dict get $record $figure]
                switch -- $figure {
                    f0_hz - centre_hz {set expected [dict get $equations f0]}
                    notch_hz {set expected [dict get $equations notch]}
                    q {set expected [dict get $equations q]}
                    gain_db {set expected [dict get [coogm::biquad::evaluate $transfer [dict get $record gain_hz]] db]}
                    gain_f0_db {set expected [dict get [coogm::biquad::evaluate $transfer [dict get $record gain_f0_hz]] db]}
                    real {set expected [dict get [coogm::biquad::evaluate $transfer [dict get $record gain_hz]] real]}
                }
                switch -- $kind {
                    frequency - ratio {
                        set deviation [expr {100 * ($measured / $expected - 1)}]
                        set pass [expr {abs($deviation) <= [dict get $limits $kind]}]
                    }
                    gain {
                        set deviation [expr {$measured - $expected}]
                        set pass [expr {abs($deviation) <= [dict get $limits $kind]}]
                    }
                    sign {
                        # a real part of zero has no sign, so it never passes
                        set deviation [expr {$measured * $expected > 0 ? 0 : 1}]
                        set pass [expr {$deviation == 0}]
                    }
                }
                lappend rows [dict create function $function beta1 $beta1 beta2 $beta2 figure $figure \
                    kind $kind measured $measured expected $expected deviation $deviation pass $pass]
            }
        }
    }
    return $rows
}

# for each kind of figure, the row furthest from its equation
proc coogm::behavioural::worst {rows} {
    set worst {}
    foreach row $rows {
        set kind [dict get $row kind]
        if {![dict exists $worst $kind]
                || abs([dict get $row deviation]) > abs([dict get $worst $kind deviation])} {
            dict set worst $kind $row
        }
    }
    return $worst
}

proc coogm::behavioural::format_row {row} {
    variable limits
    variable units
    set kind [dict get $row kind]
    set unit [dict get $units $kind]
    if {$kind eq "sign"} {
        set deviation [expr {[dict get $row pass] ? "same" : "opposite"}]
        set limit same
    } else {
        set deviation "[format %+.2g [dict get $row deviation]] $unit"
        set limit "[dict get $limits $kind] $unit"
    }
    return [format "%-4s %-5s %-5s %-11s %-12.6g %-12.6g %-12s %-8s %s" \
        [dict get $row function] [dict get $row beta1] [dict get $row beta2] [dict get $row figure] \
        [dict get $row measured] [dict get $row expected] $deviation $limit \
        [expr {[dict get $row pass] ? "pass" : "miss"}]]
}

# coogm behavioural [-deck FILE] [-out FOLDER]: run, check and print; true when all pass
proc coogm::behavioural::report {args} {
    variable deck
    variable folder
    set options [coogm::tables::options "" [dict create -deck $deck -out $folder] $args]
    set chosen [dict get $options -deck]
    set rows [check [parse [run $chosen [dict get $options -out]]] [parameters $chosen]]

    puts [format "%-4s %-5s %-5s %-11s %-12s %-12s %-12s %-8s %s" \
        function beta1 beta2 figure measured equations deviation limit verdict]
    foreach row $rows {
        puts [format_row $row]
    }
    puts ""
    puts "furthest from the equations:"
    dict for {kind row} [worst $rows] {
        puts [format_row $row]
    }
    set misses 0
    foreach row $rows {
        incr misses [expr {![dict get $row pass]}]
    }
    puts ""
    puts "behavioural bench: [llength $rows] figures, [expr {[llength $rows] - $misses}] within limits"
    return [expr {$misses == 0}]
}
