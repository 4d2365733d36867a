source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require coogm::carlo

set cases [file join $root tests cases]
set rows [coogm::carlo::rows ac_lp [file join $cases carlo.limits.toml]]

# the fixture's rows of those names
proc rows_named {args} {
    lmap row $::rows {expr {[dict get $row name] in $args ? $row : [continue]}}
}

# one row's values as seed and value pairs, seeds from 1
proc seeded {args} {
    set seed 0
    lmap value $args {list [incr seed] $value}
}

# the judged results of one row at one corner
proc judged {name corner args} {
    set results [coogm::carlo::judge [rows_named $name] $corner [llength $args] [dict create $name [seeded {*}$args]]]
    return [lindex $results 0]
}

# an error with the cases folder left out
proc refused {script} {
    string map [list $::cases CASES] [uplevel 1 [list refusal $script]]
}

# the rows of the limits

test carlo-1.1 {the ac_lp rows come with their limits and corners, a row without corners at every corner} -body {
    lmap row $rows {list [dict get $row name] [dict get $row min] [dict get $row max] [dict get $row corners]}
} -result {{lp_f0_nominal 1.8 2.2 typical} {lp_q 0.607 0.807 {typical fast_cold}} {lp_gain_dc -0.5 0.5 {typical fast_cold}}}

# judging

test carlo-2.1 {a value just under min and one just over max are outside, with their seeds} -body {
    dict get [judged lp_q typical 0.7 0.6069 0.8071] outside
} -result {{2 0.6069 below 0.607} {3 0.8071 above 0.807}}

test carlo-2.2 {values just inside and at min and max are not outside} -body {
    dict get [judged lp_q typical 0.6071 0.8069 0.607 0.807] outside
} -result {}

test carlo-2.3 {least and greatest with their seeds whichever comes first} -body {
    set rising [judged lp_q typical 0.70 0.72]
    set falling [judged lp_q typical 0.72 0.70]
    list [dict get $rising least] [dict get $rising greatest] [dict get $falling least] [dict get $falling greatest]
} -result {{1 0.70} {2 0.72} {2 0.70} {1 0.72}}

test carlo-2.4 {a row is judged only at the corners it lists} -body {
    set typical [judged lp_f0_nominal typical 2.0 2.5]
    set fast_cold [judged lp_f0_nominal fast_cold 2.0 2.5]
    list [dict get $typical judged] [dict get $typical outside] [dict get $fast_cold judged] [dict exists $fast_cold outside]
} -result {1 {{2 2.5 above 2.2}} 0 0}

test carlo-2.5 {the report gives each row's count, ends and seeds, a sample outside, and a row not judged} -body {
    set results [coogm::carlo::judge $rows typical 2 [dict create lp_f0_nominal [seeded 2.0 2.1] lp_q [seeded 0.7 0.81] lp_gain_dc [seeded -0.2 -0.3]]]
    lappend results {*}[coogm::carlo::judge [rows_named lp_f0_nominal] fast_cold 2 {}]
    set text [coogm::carlo::format_report ac_lp 2 $results {}]
    list [regexp -line {^typical\s+lp_q\s+ac_lp.q\s+2\s+0.7 \(seed 1\)\s+0.81 \(seed 2\)\s+0.607 to 0.807\s+1$} $text] \
        [regexp -line {^\s+lp_q\s+seed 2 gave 0.81, above 0.807$} $text] \
        [regexp -line {^fast_cold\s+lp_f0_nominal\s+ac_lp.f0_mhz\s+not judged, its limits list typical$} $text] \
        [lindex [split $text \n] end]
} -result {1 1 1 {mc: 3 rows judged, 1 sample outside, 0 corners not read}}

# reading a run folder

test carlo-3.1 {a run folder gives each row's values with the seeds of their run decks} -body {
    coogm::carlo::collect [file join $cases carlo typical] typical ac_lp
} -result {lp_f0_nominal {{1 2.0012} {2 1.9876} {3 2.0203}} lp_q {{1 0.7123} {2 0.6901} {3 0.7388}} lp_gain_dc {{1 -0.2601} {2 -0.2583} {3 -0.2597}}}

test carlo-3.2 {the seed is read from the run deck's .option line} -body {
    coogm::carlo::seed_of [file join $cases carlo typical spec ac_lp typical_sample_2 run.sp]
} -result 2

# what cannot be read fails

test carlo-4.1 {a missing values file fails} -body {
    refused {coogm::carlo::collect [file join $cases carlo fast_cold] fast_cold ac_lp}
} -result {no values file CASES/carlo/fast_cold/spec/values.csv}

test carlo-4.2 {a line of four fields fails} -body {
    refused {coogm::carlo::read_values [file join $cases carlo_garbled.csv] typical}
} -result {CASES/carlo_garbled.csv line 6 has 4 fields, not 5: lp_q,typical sample 2,0.6901,schematic}

test carlo-4.3 {a value that is not a number fails} -body {
    refused {coogm::carlo::read_values [file join $cases carlo_text_value.csv] typical}
} -result {CASES/carlo_text_value.csv line 6: row lp_q has '0.69O1' for sample 2, not a number}

test carlo-4.4 {a run deck without a seed fails} -body {
    refused {coogm::carlo::seed_of [file join $cases carlo_no_seed.sp]}
} -result {CASES/carlo_no_seed.sp sets no seed}

test carlo-4.5 {a row with fewer values than samples fails} -body {
    set values [coogm::carlo::read_values [file join $cases carlo_short.csv] typical]
    refused {coogm::carlo::judge $rows typical 3 $values}
} -result {row lp_q has 2 values at typical for 3 samples}

test carlo-4.6 {signoff's exit 1 passes beside a missed row only, and any other exit fails} -body {
    set missed "row lp_f0_nominal, missed on the schematic: 2.87 MHz\nrow lp_q, met on the schematic: 0.77"
    set failed "ac_lp typical mismatch: 1 of 2 runs failed: ngspice stopped; see run.log\n$missed"
    list [refusal {coogm::carlo::check_exit typical 1 $missed sim.log}] \
        [refusal {coogm::carlo::check_exit typical 1 $failed sim.log}] \
        [refusal {coogm::carlo::check_exit typical 2 "SIGNOFF ERROR: there is no bench ac" sim.log}]
} -result {accepted {signoff sim at typical exited with 1: ac_lp typical mismatch: 1 of 2 runs failed: ngspice stopped; see run.log; see sim.log} {signoff sim at typical exited with 2: SIGNOFF ERROR: there is no bench ac; see sim.log}}

test carlo-4.7 {a run deck whose seed is not its sample's number fails} -body {
    refused {coogm::carlo::collect [file join $cases carlo_other_seed typical] typical ac_lp}
} -result {the run deck of typical sample 2 sets seed 7}

# two samples at typical through signoff sim

test carlo-5.1 {two samples a row with seeds, a sample's q as its run log prints it, and the buffer op bench's four figures} -body {
    set out [scratch carlo_live]
    coogm::carlo::report -samples 2 -corners typical -buffer_corners typical -out $out
    set text [coogm::tables::read_text [file join $out report.txt]]
    set counts [lmap row {lp_f0_nominal lp_q lp_gain_dc} {
        set count none
        regexp -line "^typical\\s+$row\\s+\\S+\\s+(\\d+)\\s+\\S+ \\(seed \\d+\\)\\s+\\S+ \\(seed \\d+\\)" $text -> count
        set count
    }]

    # the greatest q against the q line of its sample's log
    set run [file join $out typical]
    set result [lindex [coogm::carlo::judge [rows_named lp_q] typical 2 [coogm::carlo::collect $run typical ac_lp]] 0]
    lassign [dict get $result greatest] seed q
    set log [coogm::tables::read_text [file join $run spec ac_lp typical_sample_$seed run.log]]
    regexp -line {^q = (\S+)$} $log -> logged
    set figures [regexp -all -inline -line {^typical\s+(?:servo_[12]_error_mv|buffer_[12]_ua)\s} $text]
    list $counts [expr {abs($q - $logged) <= 1e-9 * abs($logged)}] [llength $figures]
} -result {{2 2 2} 1 4}

# the spread of the buffer op bench's figures

test carlo-6.1 {mean and sigma of two samples by hand, and least and greatest with their seeds whichever comes first} -body {
    set one [coogm::carlo::spread {{1 9.0} {2 11.0}}]
    set two [coogm::carlo::spread {{1 11.0} {2 9.0}}]
    list [dict get $one mean] [format %.6f [dict get $one sigma]] [dict get $one least] [dict get $one greatest] \
        [dict get $two least] [dict get $two greatest]
} -result {10.0 1.414214 {1 9.0} {2 11.0} {2 9.0} {1 11.0}}

test carlo-6.2 {a spread of one sample and a value that is not a number fail} -body {
    list [refusal {coogm::carlo::spread {{1 9.0}}}] [refusal {coogm::carlo::spread {{1 9.0} {2 1O.5}}}]
} -result {{a spread needs two samples or more, got 1} {sample of seed 2 has '1O.5', not a number}}

test carlo-6.3 {a current's sigma is given as a share of its copy, an error's is not} -body {
    set spreads [dict create typical [dict create \
        servo_1_error_mv [dict merge [coogm::carlo::spread {{1 -0.5} {2 0.5}}] {copy ""}] \
        buffer_1_ua [dict merge [coogm::carlo::spread {{1 9.7} {2 10.3}}] {copy 10}]]]
    lrange [split [coogm::carlo::format_buffer 2 $spreads] \n] 3 end
} -result {{typical    servo_1_error_mv           0     0.7071            -0.5 (seed 1)            0.5 (seed 2)} {typical    buffer_1_ua               10     0.4243    4.24 %  9.7 (seed 1)             10.3 (seed 2)}}

cleanupTests
