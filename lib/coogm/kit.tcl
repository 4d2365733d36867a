package provide coogm::kit 0.1

namespace eval coogm::kit {
    variable folder [file normalize [file join [file dirname [info script]] .. .. kits]]
}

proc coogm::kit::load {name} {
    variable folder

    if {![regexp {^[A-Za-z0-9][A-Za-z0-9_.-]*$} $name]} {
        error "kit name '$name' is not a plain name"
    }
    set path [file join $folder $name.tcl]
    if {![file exists $path]} {
        error "unknown kit '$name': no file [file join kits $name.tcl]"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit '$name' needs PDK_ROOT, which is not set"
    }

    # run the kit file in a child interpreter so that it sees only pdk_root
    set child [interp create]
    try {
        $child eval [list set pdk_root $::env(PDK_ROOT)]
        $child eval [list source $path]
        if {![$child eval {info exists kit}]} {
            error "kit file [file join kits $name.tcl] sets no dict named kit"
        }
        set kit [$child eval {set kit}]
    } finally {
        interp delete $child
    }

    if {[dict get $kit name] ne $name} {
        error "kit file [file join kits $name.tcl] names itself '[dict get $kit name]'"
    }
    foreach key {magicrc spiceinit} {
        if {![file exists [dict get $kit $key]]} {
            error "kit '$name': $key [dict get $kit $key] does not exist"
        }
    }
    return $kit
}
