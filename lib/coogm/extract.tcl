package provide coogm::extract 0.1
package require coogm::kit

namespace eval coogm::extract {}

# extract one cell of a GDS with Magic; return the netlist text and the warnings
proc coogm::extract::netlist {gds cell folder {kit ihp-sg13g2}} {
    if {![file exists $gds]} {
        error "no layout $gds"
    }
    set kit [coogm::kit::load $kit]
    file delete -force $folder
    file mkdir $folder

    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel [list cd $folder]
    puts $channel [list gds read [file normalize $gds]]
    puts $channel [list load $cell]
    puts $channel {if {[cellname list self] eq ""} {exit 1}}
    puts $channel {extract path .}
    puts $channel {extract all}
    puts $channel {ext2spice lvs}
    puts $channel {ext2spice hierarchy off}
    puts $channel {ext2spice subcircuit top on}
    puts $channel [list ext2spice -o $cell.spice]
    puts $channel {exit 0}
    close $channel

    set log [file join $folder magic.log]
    if {[catch {
        exec magic -dnull -noconsole -rcfile [dict get $kit magicrc] $script < /dev/null > $log 2>@1
    } result]} {
        error "magic could not extract $cell from $gds ([string trim $result]); see $log"
    }
    set path [file join $folder $cell.spice]
    if {![file exists $path]} {
        error "magic wrote no netlist of $cell; see $log"
    }
    return [list [read_text $path] [read_text $log]]
}

# ports of the one .subckt named cell
proc coogm::extract::ports {text cell} {
    set found [regexp -all -inline -line "^\\.subckt\\s+$cell\\s*(.*)$" $text]
    if {[llength $found] != 2} {
        error "the netlist holds [expr {[llength $found] / 2}] subcircuits named $cell, expected one"
    }
    return [regexp -all -inline {\S+} [lindex $found 1]]
}

# device lines inside the netlist
proc coogm::extract::devices {text} {
    return [regexp -all -inline -line {^[XMCRDQ]\S*\s.*$} $text]
}

# every expected port present, none shorted to another, and no device
proc coogm::extract::check_wiring {gds cell expected folder} {
    lassign [netlist $gds $cell $folder] text log

    foreach line [regexp -all -inline -line {Ports "[^"]+" and "[^"]+" are electrically shorted} $log] {
        error "$cell: [string map {\" '} $line]"
    }
    set ports [ports $text $cell]
    foreach port $expected {
        if {$port ni $ports} {
            error "$cell: port $port is missing from the extracted netlist, which has [join $ports {, }]"
        }
    }
    foreach port $ports {
        if {$port ni $expected} {
            error "$cell: the extracted netlist has port $port, which is not expected"
        }
    }
    set devices [devices $text]
    if {[llength $devices]} {
        error "$cell: [llength $devices] devices extracted where none are drawn"
    }
    return $ports
}

proc coogm::extract::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
