#!/usr/bin/env tclsh

# noise_lp's predict_error_db and the split by group: coogm's noise
# prediction at this corner against the deck's vn_uvrms, and the density
# plot that the deck wrote, summed by group
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require coogm::noise

if {[catch {
    set folder $::env(SIGNOFF_DIR)
    puts [coogm::noise::bench_figures $::env(SIGNOFF_CORNER) [file join $folder run.log] [file join $folder density.raw]]
} message]} {
    puts stderr "noise_lp post: $message"
    exit 1
}
