package provide coogm::limits 0.1
package require coogm::toml

namespace eval coogm::limits {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable default [file join $root signoff vdiba_biquad.limits.toml]
}

# the kit and the corners of a limits file, each corner a dict
proc coogm::limits::corners {{path ""}} {
    variable default
    if {$path eq ""} {
        set path $default
    }
    set document [coogm::toml::read_file $path]

    if {![dict exists $document kit]} {
        error "$path names no kit"
    }
    if {![dict exists $document corner] || [llength [dict get $document corner]] == 0} {
        error "$path lists no \[\[corner\]\]"
    }

    set corners {}
    set names {}
    foreach corner [dict get $document corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                set label [expr {[dict exists $corner name] ? [dict get $corner name] : "#[expr {[llength $corners] + 1}]"}]
                error "$path: corner $label has no $key"
            }
        }
        set name [dict get $corner name]
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "$path: corner name '$name' is not a plain lower-case name"
        }
        if {$name in $names} {
            error "$path: corner $name is listed twice"
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "$path: corner $name has $key '[dict get $corner $key]', not a number"
            }
        }
        if {[dict get $corner vdd] <= 0} {
            error "$path: corner $name has a supply of [dict get $corner vdd] V"
        }
        lappend names $name
        lappend corners $corner
    }
    return [dict create kit [dict get $document kit] corners $corners]
}

# one corner by name, from a limits file
proc coogm::limits::corner {name {path ""}} {
    return [find [corners $path] $name]
}

# one corner by name, from the limits that corners returned
proc coogm::limits::find {limits name} {
    foreach corner [dict get $limits corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    set known [lmap corner [dict get $limits corners] {dict get $corner name}]
    error "unknown corner '$name'; the limits name [join $known {, }]"
}
