#!/usr/bin/env tclsh

# writes the density plots and logs that tests/noise.test reads: two device
# spectra of 40 and 30 nV/rtHz, flat from 10 kHz to 1 MHz, whose parts come
# to 49.7494 uV, and logs just inside and just past 0.5 % of that
set folder [file dirname [file normalize [info script]]]

proc raw {names rows} {
    set lines [list "Title: written by tests/cases/noise_cases.tcl" "Date: none" \
        "Plotname: Noise Spectral Density Curves" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: [llength $rows]" "Variables:"]
    set index 0
    foreach name $names {
        lappend lines "\t$index\t$name\t[expr {$index == 0 ? "frequency grid=3" : "voltage-density"}]"
        incr index
    }
    lappend lines "Values:"
    set point 0
    foreach row $rows {
        lappend lines " $point\t[lindex $row 0]"
        foreach value [lrange $row 1 end] {
            lappend lines "\t$value"
        }
        incr point
    }
    return [join $lines \n]\n
}

proc write {folder name text} {
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
}

set names {frequency inoise_spectrum onoise_n.xdut.xa1.xota.xplus.nsg13_lv_nmos
    onoise_n.xdut.xa1.xota.xplus.nsg13_lv_nmos_idid onoise_n.xdut.xa2.xbuffer.xm5.nsg13_lv_pmos
    onoise_n.xdut.xa2.xbuffer.xm5.nsg13_lv_pmos_flicker onoise_spectrum}
set rows [lmap f {1.0e+04 1.0e+05 1.0e+06} {list $f 1.0e-07 4.0e-08 4.0e-08 3.0e-08 0.0e+00 5.0e-08}]
write $folder noise_density.txt [raw $names $rows]

set garbled $rows
lset garbled 1 4 3.0e-08x
write $folder noise_density_garbled.txt [raw $names $garbled]

write $folder noise_density_stranger.txt [raw [lreplace $names 4 4 onoise_n.xdut.xa3.xbuffer.xm5.nsg13_lv_pmos] $rows]

set text [raw $names $rows]
write $folder noise_density_no_values.txt [string range $text 0 [string first Values: $text]-1]

set parts [expr {5e-8 * sqrt(990000.0) * 1e6}]
foreach {name ratio} {inside_high 1.004 outside_high 1.006 inside_low 0.996 outside_low 0.994} {
    write $folder noise_log_$name.txt [format "* written by tests/cases/noise_cases.tcl\nvn_uvrms = %.4f\n" [expr {$parts / $ratio}]]
}
write $folder noise_log_twice.txt [format "* written by tests/cases/noise_cases.tcl\nvn_uvrms = %.4f\nvn_uvrms = %.4f\n" $parts $parts]
write $folder noise_log_none.txt "* written by tests/cases/noise_cases.tcl\nError: no such vector onoise_total\n"
