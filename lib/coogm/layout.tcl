package provide coogm::layout 0.1
package require coogm::kit

namespace eval coogm::layout {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# draw one leaf cell with Magic and move its views into OUT/mag and OUT/gds
proc coogm::layout::draw {script args} {
    variable root

    set options [dict create -kit ihp-sg13g2 -name $script -out [file join $root build]]
    while {[string match -* [lindex $args 0]]} {
        set option [lindex $args 0]
        if {![dict exists $options $option]} {
            error "unknown option $option; expected one of [join [dict keys $options] {, }]"
        }
        if {[llength $args] < 2} {
            error "option $option needs a value"
        }
        dict set options $option [lindex $args 1]
        set args [lrange $args 2 end]
    }
    if {[llength $args] % 2} {
        error "cell parameters must be key value pairs, got '$args'"
    }
    set name [dict get $options -name]
    set out [file normalize [dict get $options -out]]

    set source [file join $root cells $script.tcl]
    if {![regexp {^[a-z][a-z0-9_]*$} $script] || ![file exists $source]} {
        error "no leaf cell script cells/$script.tcl"
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "cell name '$name' is not a plain lower-case name"
    }
    set kit [coogm::kit::load [dict get $options -kit]]

    # work in a private folder so that a failed run leaves nothing in mag/ or gds/
    set work [file join $out tmp layout-$name]
    file delete -force $work
    file mkdir $work
    set driver [file join $work driver.tcl]
    set channel [open $driver w]
    puts $channel [list cd $work]
    puts $channel [list set ::leaf_root $root]
    puts $channel [list set ::leaf_kit $kit]
    puts $channel [list source [file join $root cells leaf.tcl]]
    puts $channel [list set arguments [list $script $name $args]]
    puts $channel {if {[catch {leaf::build {*}$arguments} message]} {
    puts stderr "coogm layout: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0}
    close $channel

    set log [file join $work magic.log]
    set status [catch {
        exec magic -dnull -noconsole -rcfile [dict get $kit magicrc] $driver \
            < /dev/null > $log 2>@1
    } result options]
    if {$status} {
        set reasons {}
        if {[file exists $log]} {
            set reasons [lsearch -all -inline [split [read_file $log] \n] {coogm layout:*}]
        }
        if {$reasons eq ""} {
            set reasons [list "magic failed on $name ([string trim $result]); see $log"]
        }
        error [string map {{coogm layout: } {}} [join $reasons \n]]
    }

    set gds [file join $work $name.gds]
    set mag [file join $work $name.mag]
    foreach view [list $gds $mag] {
        if {![file exists $view] || [file size $view] == 0} {
            error "magic wrote no [file tail $view]; see $log"
        }
    }

    file mkdir [file join $out mag] [file join $out gds]
    foreach cell [glob -directory $work *.mag] {
        file rename -force $cell [file join $out mag [file tail $cell]]
    }
    file rename -force $gds [file join $out gds $name.gds]
    file delete -force $work
    return [file join $out gds $name.gds]
}

proc coogm::layout::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
