source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# a refused layout run: non-zero exit, the expected words, nothing in gds/ or mag/
proc refused {name pattern args} {
    set folder [scratch $name]
    lassign [coogm layout [lindex $args 0] -out $folder {*}[lrange $args 1 end]] status output
    set files [built_files $folder]
    if {$status == 0} {
        return "accepted: $output"
    }
    if {![regexp -- $pattern $output]} {
        return "wrong message: $output"
    }
    if {[llength $files]} {
        return "left files: $files"
    }
    return refused
}

test layout-1.1 {pair_quad refuses zero fingers} {
    refused pair_zero {pair_quad: fingers} pair_quad fingers 0
} refused

test layout-1.2 {pair_quad refuses negative fingers} {
    refused pair_negative {pair_quad: fingers} pair_quad fingers -4
} refused

test layout-1.3 {pair_quad refuses an odd finger count} {
    refused pair_odd {pair_quad: fingers} pair_quad fingers 3
} refused

test layout-1.4 {pair_quad refuses an even count that fills no quad} {
    refused pair_six {pair_quad: fingers} pair_quad fingers 6
} refused

test layout-1.5 {pair_quad refuses a fractional finger count} {
    refused pair_fraction {pair_quad: fingers} pair_quad fingers 4.5
} refused

test layout-1.6 {pair_quad refuses a garbled number} {
    refused pair_garbled {pair_quad: parameter w must be a number} pair_quad w 2,0
} refused

test layout-1.7 {pair_quad refuses a gate just under the kit's minimum length} {
    refused pair_short {pair_quad: l} pair_quad l 0.125
} refused

test layout-1.8 {mirror_unit refuses zero fingers} {
    refused mirror_zero {mirror_unit: fingers} mirror_unit -name mirror_unit_n type n fingers 0
} refused

test layout-1.9 {mirror_unit refuses negative fingers} {
    refused mirror_negative {mirror_unit: fingers} mirror_unit -name mirror_unit_p type p fingers -2
} refused

test layout-1.10 {mirror_unit refuses an unknown type} {
    refused mirror_type {mirror_unit: type} mirror_unit -name mirror_unit_x type x
} refused

test layout-1.11 {cmim_unit refuses a side just under the kit's range} {
    refused cmim_small {cmim_unit: side} cmim_unit side 1.99
} refused

test layout-1.12 {cmim_unit refuses a side just over the kit's range} {
    refused cmim_large {cmim_unit: side} cmim_unit side 30.01
} refused

test layout-1.13 {cmim_unit refuses a side off the 0.01 um grid} {
    refused cmim_grid {cmim_unit: side} cmim_unit side 18.205
} refused

test layout-1.14 {guard_frame refuses a negative width} {
    refused guard_negative {guard_frame: width} guard_frame width -5
} refused

test layout-1.15 {guard_frame refuses an unknown ring set} {
    refused guard_rings {guard_frame: rings} guard_frame rings x
} refused

test layout-1.16 {an unknown kit stops before Magic starts} {
    refused kit_unknown {unknown kit 'nokit'} cmim_unit -kit nokit
} refused

test layout-1.17 {an unknown parameter is refused} {
    refused unknown_key {unknown parameter 'colour'} cmim_unit colour red
} refused

test layout-1.18 {a missing cell script is refused} {
    refused no_script {no leaf cell script cells/no_such_cell.tcl} no_such_cell
} refused

test layout-1.19 {parameters that are not pairs are refused} {
    refused odd_pairs {key value pairs} cmim_unit side
} refused

test layout-1.20 {a missing Magic fails the run} {
    set folder [scratch no_magic]
    set status [catch {
        exec env PATH=/usr/bin:/bin tclsh [file join $root bin coogm] layout cmim_unit -out $folder 2>@1
    } output]
    list $status [regexp {magic} $output] [built_files $folder]
} {1 1 {}}

test layout-1.21 {a refused run leaves the previous views as they were} {
    set folder [scratch keep_previous]
    lassign [coogm layout cmim_unit -out $folder] first
    set gds [file join $folder gds cmim_unit.gds]
    set before [list [file size $gds] [file mtime $gds]]
    after 1100
    lassign [coogm layout cmim_unit -out $folder side 1.0] second
    list $first $second [expr {[list [file size $gds] [file mtime $gds]] eq $before}]
} {0 1 1}

test layout-2.1 {cmim_unit draws at both ends of the kit's range} {
    set results {}
    foreach side {2.0 30.0} {
        set folder [scratch cmim_$side]
        lassign [coogm layout cmim_unit -out $folder side $side] status output
        lappend results $status [file exists [file join $folder gds cmim_unit.gds]]
    }
    set results
} {0 1 0 1}

test layout-2.2 {pair_quad draws with eight fingers a device} {
    set folder [scratch pair_eight]
    lassign [coogm layout pair_quad -out $folder fingers 8] status output
    list $status [file exists [file join $folder gds pair_quad.gds]]
} {0 1}

cleanupTests
