#!/usr/bin/env tclsh

# run each test file in its own tclsh and sum the totals that tcltest prints
set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

# tests that fail today and stay in, each with its reason; they do not fail the run
set listed {}
set channel [open [file join $folder misses.txt]]
set text [read $channel]
close $channel
foreach line [split $text \n] {
    if {[regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
        dict set listed $name $reason
    }
}
set missed {}

foreach file [lsort [glob -directory $folder *.test]] {
    set name [file tail $file]
    puts "== $name"
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        # tcltest closes each failed test with a line of its name and FAILED
        set failures {}
        foreach {-> test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
            lappend failures $test
        }
        foreach test [lsort -unique $failures] {
            if {[dict exists $listed $test]} {
                lappend missed $test
                incr fail -1
            }
        }
        incr failed $fail
        if {$skip > 0} {
            lappend broken "$name skipped $skip tests"
            incr failed $skip
        }
    } else {
        lappend broken "$name printed no totals"
        incr failed
    }
}

foreach line $broken {
    puts "broken: $line"
}
foreach test $missed {
    puts "listed miss: $test, [dict get $listed $test]"
}
dict for {test reason} $listed {
    if {$test ni $missed} {
        puts "listed miss that did not fail this run: $test"
    }
}
puts "unit tests: $passed passed, $failed failed"
puts "listed misses: [llength $missed]"
exit [expr {$failed > 0}]
