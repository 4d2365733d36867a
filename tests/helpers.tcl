package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2

# a fresh folder under build/tests for one test
proc scratch {name} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# run coogm; return its exit status and everything it printed
proc coogm {args} {
    set status [catch {exec tclsh [file join $::root bin coogm] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# every file under a folder, tmp/ aside
proc built_files {folder} {
    set files {}
    foreach sub {gds mag} {
        lappend files {*}[glob -nocomplain -directory [file join $folder $sub] *]
    }
    return $files
}

# run one ngspice deck in its own folder beside a copy of the kit's .spiceinit
proc ngspice {folder deck} {
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed in $folder: $output"
    }
    return $output
}

# a refused call: the words it gave, or "accepted"
proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

proc value_of {name text} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no number for $name in the output"
    }
    return $value
}

proc read_case {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# a deck of the committed bench's body for one corner, with the kit's sections
proc biquad_deck {bench corner {replace {}}} {
    set kit [coogm::kit::load ihp-sg13g2]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    set body [lrange [split [coogm::tables::read_text [file join $::root benches $bench]] \n] 1 end]
    set lines [list "$bench at [dict get $corner name]"]
    lappend lines [list .lib [dict get $kit models mos] [dict get $kit sections mos [dict get $corner process]]]
    lappend lines [list .lib [dict get $kit models cap] [dict get $kit sections cap $cap]]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    lappend lines ".include [file join $::root netlist vdiba_biquad.spice]"
    foreach line $body {
        foreach {pattern text} $replace {
            if {[string match $pattern $line]} {
                set line $text
            }
        }
        lappend lines $line
    }
    return [join $lines \n]\n
}

# the printed figures of a deck's run, by name
proc printed {output} {
    set values {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)$} $output] {
        dict set values $name $value
    }
    return $values
}
