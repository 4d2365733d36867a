source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require coogm::behavioural

set deck [file join $root benches behavioural biquad.sp]
set cases [file join $root tests cases]
set faults [file join $root tests faults]

# the bench run once; the limit tests change its figures
set output [coogm::behavioural::run $deck [scratch behavioural_run]]
set records [coogm::behavioural::parse $output]
set parameters [coogm::behavioural::parameters $deck]

# the rows that miss, as function, beta1, beta2 and figure
proc misses {rows} {
    set found {}
    foreach row $rows {
        if {![dict get $row pass]} {
            lappend found [list [dict get $row function] [dict get $row beta1] [dict get $row beta2] [dict get $row figure]]
        }
    }
    return $found
}

# the run's records with one figure of one function at beta1 = beta2 = 0.9 changed
proc changed {function figure script} {
    set key [list $function 0.9 0.9]
    set record [dict get $::records $key]
    set value [dict get $record $figure]
    dict set record $figure [apply [list value $script] $value]
    return [dict replace $::records $key $record]
}

proc run_patched {name patch} {
    set folder [scratch $name]
    file copy $::deck [file join $folder biquad.sp]
    exec patch -s -d $folder -p1 -i [file join $::faults $patch]
    return [coogm behavioural -deck [file join $folder biquad.sp] -out [file join $folder run]]
}

# the table of every figure, without the summary of the furthest ones below it
proc table_of {text} {
    return [string range $text 0 [string first "furthest from the equations" $text]]
}

test behavioural-1.1 {the ideal bench meets the beta-aware equations for all five functions and four beta pairs} -body {
    set rows [coogm::behavioural::check $records $parameters]
    dict for {kind row} [coogm::behavioural::worst $rows] {
        puts [coogm::behavioural::format_row $row]
    }
    list [llength $rows] [misses $rows]
} -result {60 {}}

test behavioural-1.2 {the deck holds the worked example's gm and C} -body {
    dict values $parameters
} -result {0.00065601 0.00065601 3e-11 1.5e-11}

# the bench's f0 at beta 1 against Section V by hand: 656.01 uA/V / sqrt(30 pF x 15 pF) / 2 pi = 4.921804 MHz
test behavioural-1.3 {the bench's f0 and Q at beta 1 against the hand figures of Section V} -body {
    set lp [dict get $records {lp 1.0 1.0}]
    list [expr {abs([dict get $lp f0_hz] / 4.921804e6 - 1) < 1e-4}] [expr {abs([dict get $lp q] / 0.7071068 - 1) < 1e-4}]
} -result {1 1}

test behavioural-1.4 {coogm behavioural prints every figure and exits 0} -body {
    lassign [coogm behavioural -out [scratch behavioural_command]] status text
    list $status [regexp -line {^behavioural bench: 60 figures, 60 within limits$} $text]
} -result {0 1}

# limits: just inside passes, just past misses

test behavioural-2.1 {f0 1 % off passes, 1.01 % off misses} -body {
    list [misses [coogm::behavioural::check [changed lp f0_hz {expr {$value * 1.0099}}] $parameters]] \
        [misses [coogm::behavioural::check [changed lp f0_hz {expr {$value * 1.0101}}] $parameters]] \
        [misses [coogm::behavioural::check [changed lp f0_hz {expr {$value * 0.9899}}] $parameters]]
} -result {{} {{lp 0.9 0.9 f0_hz}} {{lp 0.9 0.9 f0_hz}}}

test behavioural-2.2 {Q 2 % off passes, 2.01 % off misses} -body {
    list [misses [coogm::behavioural::check [changed lp q {expr {$value * 0.9801}}] $parameters]] \
        [misses [coogm::behavioural::check [changed lp q {expr {$value * 1.0201}}] $parameters]]
} -result {{} {{lp 0.9 0.9 q}}}

test behavioural-2.3 {a gain 0.099 dB off passes, 0.101 dB off misses, either way} -body {
    list [misses [coogm::behavioural::check [changed hp gain_db {expr {$value + 0.099}}] $parameters]] \
        [misses [coogm::behavioural::check [changed hp gain_db {expr {$value + 0.101}}] $parameters]] \
        [misses [coogm::behavioural::check [changed lp gain_db {expr {$value - 0.101}}] $parameters]] \
        [misses [coogm::behavioural::check [changed ap gain_f0_db {expr {$value + 0.101}}] $parameters]]
} -result {{} {{hp 0.9 0.9 gain_db}} {{lp 0.9 0.9 gain_db}} {{ap 0.9 0.9 gain_f0_db}}}

test behavioural-2.4 {the BR notch 1.01 % off misses, and so does a BP centre} -body {
    list [misses [coogm::behavioural::check [changed br notch_hz {expr {$value * 0.9899}}] $parameters]] \
        [misses [coogm::behavioural::check [changed bp centre_hz {expr {$value * 1.0101}}] $parameters]]
} -result {{{br 0.9 0.9 notch_hz}} {{bp 0.9 0.9 centre_hz}}}

test behavioural-2.5 {a response of the wrong sign misses, and so does a real part of zero} -body {
    list [misses [coogm::behavioural::check [changed ap real {expr {-$value}}] $parameters]] \
        [misses [coogm::behavioural::check [changed lp real {expr {0.0}}] $parameters]]
} -result {{{ap 0.9 0.9 real}} {{lp 0.9 0.9 real}}}

# the furthest row of a kind, with the two deviations in both orders

test behavioural-3.1 {worst picks the larger deviation whichever row comes first} -body {
    set small {function lp beta1 1 beta2 1 figure f0_hz kind frequency measured 1 expected 1 deviation 0.2 pass 1}
    set large {function bp beta1 0.9 beta2 1 figure centre_hz kind frequency measured 1 expected 1 deviation -0.5 pass 1}
    list [dict get [coogm::behavioural::worst [list $small $large]] frequency function] \
        [dict get [coogm::behavioural::worst [list $large $small]] frequency function]
} -result {bp bp}

test behavioural-3.2 {worst keeps each kind apart} -body {
    set gain {function hp beta1 1 beta2 1 figure gain_db kind gain measured 0 expected 0 deviation 0.05 pass 1}
    set ratio {function lp beta1 1 beta2 1 figure q kind ratio measured 1 expected 1 deviation 1.5 pass 1}
    lsort [dict keys [coogm::behavioural::worst [list $gain $ratio]]]
} -result {gain ratio}

# missing and garbled input

test behavioural-4.1 {a missing measure line fails the check} -body {
    refusal {coogm::behavioural::check [dict remove $records {br 0.9 1.0}] $parameters}
} -result {no measure line for br at beta1 0.9, beta2 1}

test behavioural-4.2 {a measure that ngspice could not make leaves a line that fails to parse} -body {
    refusal {coogm::behavioural::parse [read_case behavioural_failed_measure.txt]}
} -result {line 3 is not a function, two betas and name-value pairs: measure br 1 1 notch_hz  gain_hz 1e3 gain_db 3.58563E-07 real -1}

test behavioural-4.3 {a garbled number, NaN and a missing figure fail to parse} -body {
    list [refusal {coogm::behavioural::parse "measure hp 1 1 gain_hz 1e9 gain_db -0.9x real -0.9"}] \
        [refusal {coogm::behavioural::parse "measure hp 1 1 gain_hz 1e9 gain_db nan real -0.9"}] \
        [refusal {coogm::behavioural::parse "measure hp 1 1 gain_hz 1e9 real -0.9"}]
} -result {{line 1: gain_db '-0.9x' is not a number} {line 1: gain_db 'nan' is not a number} {line 1: hp lacks gain_db}}

test behavioural-4.4 {an unknown function or figure, a repeated line and an empty output fail to parse} -body {
    list [refusal {coogm::behavioural::parse "measure lowpass 1 1 q 0.7"}] \
        [refusal {coogm::behavioural::parse "measure hp 1 1 gain_hz 1e9 gain_db 0 real -1 q 1"}] \
        [refusal {coogm::behavioural::parse "measure hp 1 1 gain_hz 1e9 gain_db 0 real -1\nmeasure hp 1 1 gain_hz 1e9 gain_db 0 real -1"}] \
        [refusal {coogm::behavioural::parse "bench done"}]
} -result {{line 1 names no known function: measure lowpass 1 1 q 0.7} {line 1: hp has no figure q} {line 2 repeats hp at beta1 1, beta2 1} {the output holds no measure line}}

test behavioural-4.5 {a deck without a gm2 parameter fails} -body {
    refusal {coogm::behavioural::parameters [file join $cases behavioural_no_gm2.sp]}
} -match glob -result {*behavioural_no_gm2.sp sets no .param gm2}

test behavioural-4.6 {a missing deck, a deck that stops early and a missing ngspice fail the run} -body {
    set folder [scratch behavioural_early]
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder early.sp] w]
    puts -nonewline $channel [string map {{echo "bench done"} {}} $text]
    close $channel
    list [string match "no deck *" [refusal {coogm::behavioural::run [file join $folder none.sp] [file join $folder run]}]] \
        [string match "the deck did not reach its end*" [refusal {coogm::behavioural::run [file join $folder early.sp] [file join $folder run]}]] \
        [catch {exec /usr/bin/env PATH=/nonexistent [info nameofexecutable] [file join $root bin coogm] behavioural -out [file join $folder run] 2>@1} text] \
        $text
} -result {1 1 1 {coogm behavioural: ngspice is not on PATH
child process exited abnormally}}

# planted bugs in copies of the deck

test behavioural-5.1 {betas swapped between A1 and A2: the notch and HP gain miss at unequal betas} -body {
    lassign [run_patched behavioural_betas behavioural_betas_swapped.patch] status text
    list $status [regexp -all -line {^(hp|br) +(1 +0\.9|0\.9 +1) .* miss$} [table_of $text]] \
        [regexp -line {^behavioural bench: 60 figures, 56 within limits$} $text]
} -result {1 4 1}

test behavioural-5.2 {C1 and C2 swapped: Q misses at every beta pair} -body {
    lassign [run_patched behavioural_capacitors behavioural_capacitors_swapped.patch] status text
    list $status [regexp -all -line {^lp .* q .* miss$} [table_of $text]]
} -result {1 4}

test behavioural-5.3 {a buffer that does not invert: the notch is never found and the run fails} -body {
    lassign [run_patched behavioural_sign behavioural_buffer_not_inverting.patch] status text
    list $status [string match "*measure  notch  when(WHEN) : out of interval*" $text]
} -result {1 1}

cleanupTests
