#!/usr/bin/env tclsh

# gm_ota's predict_error_pct: coogm's table prediction of A1's gm at this corner
# against the gm that the deck printed into run.log
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require coogm::sizer

if {[catch {
    puts [coogm::sizer::gm_error $::env(SIGNOFF_CORNER) [file join $::env(SIGNOFF_DIR) run.log]]
} message]} {
    puts stderr "gm_ota post: $message"
    exit 1
}
