#!/usr/bin/env tclsh

# run each test file in its own tclsh and sum the totals that tcltest prints
set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach file [lsort [glob -directory $folder *.test]] {
    set name [file tail $file]
    puts "== $name"
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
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
puts "unit tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
