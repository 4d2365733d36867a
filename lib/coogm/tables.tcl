package provide coogm::tables 0.1
package require coogm::kit
package require coogm::limits

namespace eval coogm::tables {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable folder [file join $root build tables]

    variable lengths {0.13 0.2 0.3 0.5 0.75 1 1.5 2 3 4 6 8 10}

    # fine over the saturation knee, coarse where the curves are smooth
    variable vds_grid {0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.85 0.95 1.05 1.15 1.25 1.35}
    variable vsb_grid {0 0.1 0.2 0.3 0.4 0.6 0.8 1}
    variable vgs_step 0.01
    variable vgs_points 121
    variable finger_um 5

    variable quantities {ids gm gds gmb cgg cgd cgs cgsol cgdol cdd cjd vth vdss sid sfl}
    variable columns {l vgs vds vsb ids gm gds gmb cgg cgd cgs cdd vth vdsat sid sfl gm_id id_w ft gm_gds gamma}
    variable extensive {ids gm gds gmb cgg cgd cgs cdd sid sfl}
    variable logarithmic {ids gm gds gmb sid sfl}
    variable header_keys {generator kit corner device model section temperature_c supply_v finger_um lengths_um vds_v vsb_v vgs_v}

    variable boltzmann 1.380649e-23
    variable pi 3.141592653589793

    # loaded tables, by corner and device
    variable cache
    array set cache {}
}

# deck of one corner: every length of both devices on its own drain and bulk
# sources, one gate sweep for all, alter stepping VDS and VSB in one process
proc coogm::tables::deck {kit corner lengths} {
    variable vds_grid
    variable vsb_grid
    variable vgs_step
    variable vgs_points
    variable finger_um

    set process [dict get $corner process]
    if {![dict exists $kit sections mos $process]} {
        error "corner [dict get $corner name]: kit [dict get $kit name] has no MOS model section for process '$process'"
    }
    set section [dict get $kit sections mos $process]
    set vgs_max [expr {($vgs_points - 1) * $vgs_step}]

    set lines {}
    lappend lines "coogm device sweep, corner [dict get $corner name]"
    lappend lines [list .lib [dict get $kit models mos] $section]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ""
    lappend lines "* pMOS gates follow the sweep inverted, so both types see the same magnitude"
    lappend lines "vgate gate 0 0"
    lappend lines "egate_p gate_p 0 gate 0 -1"
    foreach type {n p} {
        set index 0
        foreach l $lengths {
            incr index
            set device [dict get $kit devices ${type}mos]
            lappend lines "vdrain_$type$index drain_$type$index 0 0"
            lappend lines "vbulk_$type$index bulk_$type$index 0 0"
            set gate [expr {$type eq "n" ? "gate" : "gate_p"}]
            lappend lines "x$type$index drain_$type$index $gate 0 bulk_$type$index $device w=${finger_um}u l=${l}u ng=1"
        }
    }

    lappend lines ""
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set appendwrite"
    lappend lines "save [join [vectors $kit $lengths]]"
    lappend lines "foreach vds [join $vds_grid]"
    lappend lines "  foreach vsb [join $vsb_grid]"
    set count [llength $lengths]
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "    alter vdrain_n$index dc = \$vds"
        lappend lines "    alter vbulk_n$index dc = -\$vsb"
        lappend lines "    alter vdrain_p$index dc = -\$vds"
        lappend lines "    alter vbulk_p$index dc = \$vsb"
    }
    lappend lines "    dc vgate 0 $vgs_max $vgs_step"
    lappend lines "    wrdata sweep.txt [join [vectors $kit $lengths]]"
    lappend lines "    destroy"
    lappend lines "  end"
    lappend lines "end"
    lappend lines "echo sweep done"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# saved vectors in the order that wrdata writes them: type, length, quantity
proc coogm::tables::vectors {kit lengths} {
    variable quantities
    set vectors {}
    foreach type {n p} {
        set model [dict get $kit devices ${type}mos]
        for {set index 1} {$index <= [llength $lengths]} {incr index} {
            foreach quantity $quantities {
                lappend vectors "@n.x$type$index.n$model\[$quantity\]"
            }
        }
    }
    return $vectors
}

# coogm characterise [-limits FILE] [-out FOLDER] [-corners NAMES] [-lengths UM] [-jobs N]
proc coogm::tables::characterise {args} {
    variable folder
    variable lengths

    set options [options "" [dict create -limits "" -out $folder -corners "" -lengths $lengths -jobs [cores]] $args]
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a positive whole number, got '$jobs'"
    }
    set chosen_lengths [dict get $options -lengths]
    check_lengths $chosen_lengths

    set limits [coogm::limits::corners [dict get $options -limits]]
    set kit [coogm::kit::load [dict get $limits kit]]
    set ::env(PDK) [dict get $kit name]
    set ::env(OMP_NUM_THREADS) 1

    set names [dict get $options -corners]
    if {$names eq ""} {
        set names [lmap corner [dict get $limits corners] {dict get $corner name}]
    }
    set corners [lmap name $names {coogm::limits::find $limits $name}]
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }

    # one folder and one ngspice process per corner
    set out [file normalize [dict get $options -out]]
    set runs {}
    foreach corner $corners {
        set work [file join $out [dict get $corner name]]
        file delete -force $work
        file mkdir $work
        file copy -force [dict get $kit spiceinit] [file join $work .spiceinit]
        write_text [file join $work deck.sp] [deck $kit $corner $chosen_lengths]
        lappend runs [list $corner $work]
    }
    set failures [run_parallel $runs $jobs $kit $chosen_lengths]
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return [lmap run $runs {file join [lindex $run 1] nmos.tsv}]
}

# the defaults overridden by option and value pairs; an unknown option is refused
proc coogm::tables::options {kind defaults arguments} {
    if {[llength $arguments] % 2} {
        error "${kind}options must be pairs, got '$arguments'"
    }
    foreach {option value} $arguments {
        if {![dict exists $defaults $option]} {
            error "unknown ${kind}option $option; expected one of [join [dict keys $defaults] {, }]"
        }
        dict set defaults $option $value
    }
    return $defaults
}

proc coogm::tables::check_lengths {chosen} {
    variable lengths
    if {[llength $chosen] == 0} {
        error "no lengths given"
    }
    foreach l $chosen {
        if {[lsearch -real $lengths $l] < 0} {
            error "length $l um is not on the grid [join $lengths {, }]"
        }
    }
    if {[lsort -real -unique $chosen] ne $chosen} {
        error "lengths must rise and not repeat, got [join $chosen {, }]"
    }
}

proc coogm::tables::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# run the decks at most jobs at a time; each finished sweep is turned into its
# tables by a process of its own, so that corners are written side by side
proc coogm::tables::run_parallel {runs jobs kit lengths} {
    variable done
    variable running
    set failures {}
    set queue [lmap run $runs {list sweep {*}$run}]
    set running 0
    set done {}

    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            lassign [lindex $queue 0] step corner work
            set queue [lrange $queue 1 end]
            start $step $corner $work $kit $lengths
            incr running
        }
        vwait [namespace current]::done
        foreach finished $done {
            lassign $finished step corner work status message
            set name [dict get $corner name]
            if {$status == 0 && $step eq "sweep"} {
                set queue [linsert $queue 0 [list write $corner $work]]
            } elseif {$status && $step eq "sweep"} {
                lappend failures "corner $name: ngspice failed ($message); see [file join $work ngspice.out]"
            } elseif {$status} {
                set words [string trim [read_text [file join $work write.out]]]
                lappend failures "corner $name: [expr {$words eq "" ? $message : $words}]"
            }
        }
        set done {}
    }
    return $failures
}

# one step of a corner as a child process: the ngspice sweep, or the writer
proc coogm::tables::start {step corner work kit lengths} {
    variable root
    if {$step eq "sweep"} {
        set command [list ngspice -b deck.sp]
        set log ngspice.out
    } else {
        set script [list write_tables $kit $corner $lengths $work]
        write_text [file join $work write.tcl] [join [list \
            [list lappend auto_path [file join $root lib]] \
            "package require coogm::tables" \
            [list if "\[catch {coogm::tables::$script} message\]" {puts stderr $message; exit 1}]] \n]\n
        set command [list [info nameofexecutable] write.tcl]
        set log write.out
    }
    set here [pwd]
    cd $work
    set channel [open [list | {*}$command 2>@1] r]
    cd $here
    set output [open [file join $work $log] w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::drain $channel $output $step $corner $work]
}

proc coogm::tables::drain {channel output step corner work} {
    variable done
    variable running
    puts -nonewline $output [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    close $output
    incr running -1
    lappend done [list $step $corner $work $status [string trim $message]]
}

# split the sweep into one table per device, with the derived columns
proc coogm::tables::write_tables {kit corner lengths work} {
    variable vds_grid
    variable vsb_grid
    variable vgs_points
    variable quantities
    variable finger_um
    variable boltzmann
    variable pi

    set log [read_text [file join $work ngspice.out]]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "ngspice reported '[string trim $line]'"
        }
    }
    if {![regexp -line {^sweep done$} $log]} {
        error "ngspice stopped before the end of the sweep"
    }
    set sweep [file join $work sweep.txt]
    if {![file exists $sweep]} {
        error "ngspice wrote no sweep.txt"
    }
    set rows [split [string trim [read_text $sweep]] \n]
    set blocks [expr {[llength $vds_grid] * [llength $vsb_grid]}]
    if {[llength $rows] != $blocks * $vgs_points} {
        error "sweep.txt has [llength $rows] rows, expected [expr {$blocks * $vgs_points}]"
    }
    set width [expr {1 + 2 * [llength $lengths] * [llength $quantities]}]
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    set four_kt [expr {4 * $boltzmann * $kelvin}]
    set per_type [expr {[llength $lengths] * [llength $quantities]}]

    # parse every row once; the sum refuses a field that is not a number, and
    # the character check the infinities and hexadecimals that it takes
    set parsed {}
    set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    foreach row $rows {
        if {[catch {llength $row}]} {
            error "sweep.txt has a row that does not split into fields: '[string range $row 0 60]'"
        }
        set fields $row
        if {[llength $fields] != $width} {
            error "sweep.txt has a row of [llength $fields] fields, expected $width"
        }
        if {[catch {::tcl::mathop::+ {*}$fields}] || [regexp {[^-+0-9.eE \t]} $row]} {
            error "sweep.txt has a field that is not a number: '[lindex $fields [lsearch -not -regexp $fields $number]]'"
        }
        lappend parsed $fields
    }
    set layout "%s\t%.3f\t%s\t%s[string repeat \t%.6g 17]"

    foreach type {n p} offset [list 0 $per_type] {
        set device ${type}mos
        set lines [header $kit $corner $device $lengths]
        set base_length $offset
        foreach l $lengths {
            set block 0
            foreach vds $vds_grid {
                foreach vsb $vsb_grid {
                    set start [expr {$block * $vgs_points}]
                    for {set point 0} {$point < $vgs_points} {incr point} {
                        set fields [lindex $parsed [expr {$start + $point}]]
                        set vgs [lindex $fields 0]
                        lassign [lrange $fields [expr {1 + $base_length}] [expr {$base_length + [llength $quantities]}]] \
                            ids gm gds gmb cgg cgd cgs cgsol cgdol cdd cjd vth vdss sid sfl
                        set ids [expr {abs($ids)}]

                        # PSP gives the gate overlaps apart from its intrinsic charges;
                        # they dominate at short L and in weak inversion
                        set gate [expr {$cgg + $cgsol + $cgdol}]
                        set gate_drain [expr {$cgd + $cgdol}]
                        set gate_source [expr {$cgs + $cgsol}]
                        set drain [expr {$cdd + $cjd + $cgdol}]

                        # deep in cut-off at -40 C the model gives gm a small negative
                        # value at femtoamps; keep its sign and refuse only a zero
                        if {$ids == 0 || $gm == 0 || $gds == 0 || $gate == 0} {
                            error "$device L $l um, VDS $vds, VSB $vsb, VGS [format %.3f $vgs]: ids, gm, gds or cgg is zero"
                        }
                        set gm_id [expr {$gm / $ids}]
                        set id_w [expr {$ids / $finger_um}]
                        set ft [expr {$gm / (2 * $pi * $gate)}]
                        set gm_gds [expr {$gm / $gds}]
                        set gamma [expr {$sid / ($four_kt * $gm)}]
                        lappend lines [format $layout $l $vgs $vds $vsb $ids $gm $gds $gmb \
                            $gate $gate_drain $gate_source $drain $vth [expr {abs($vdss)}] $sid $sfl $gm_id $id_w $ft $gm_gds $gamma]
                    }
                    incr block
                }
            }
            incr base_length [llength $quantities]
        }
        set path [file join $work $device.tsv]
        write_text $path.part [join $lines \n]\n
        file rename -force $path.part $path
    }
    file delete [file join $work sweep.txt]
}

proc coogm::tables::header {kit corner device lengths} {
    variable columns
    variable vds_grid
    variable vsb_grid
    variable vgs_step
    variable vgs_points
    variable finger_um

    set model [dict get $kit devices $device]
    set lines {}
    lappend lines "# generator bin/coogm characterise (lib/coogm/tables.tcl)"
    lappend lines "# kit [dict get $kit name]"
    lappend lines "# corner [dict get $corner name]"
    lappend lines "# device $device"
    lappend lines "# model $model"
    lappend lines "# section [dict get $kit sections mos [dict get $corner process]]"
    lappend lines "# temperature_c [dict get $corner temp]"
    lappend lines "# supply_v [dict get $corner vdd]"
    lappend lines "# finger_um $finger_um"
    lappend lines "# lengths_um [join $lengths]"
    lappend lines "# vds_v [join $vds_grid]"
    lappend lines "# vsb_v [join $vsb_grid]"
    lappend lines "# vgs_v 0 [format %g [expr {($vgs_points - 1) * $vgs_step}]] $vgs_step"
    lappend lines "# one finger of W = $finger_um um: ids gm gds gmb cgg cgd cgs cdd sid sfl are the finger's own, id_w is per um"
    lappend lines "# cgg = cgg + cgsol + cgdol, cgd = cgd + cgdol, cgs = cgs + cgsol, cdd = cdd + cjd + cgdol of the model"
    lappend lines "# pMOS rows give magnitudes: vgs is VSG, vds is VSD, vsb is VBS"
    lappend lines "# units: um V V V A S S S F F F F V V A2/Hz A2/Hz(at 1 Hz) 1/V A/um Hz 1 1"
    lappend lines [join $columns \t]
    return $lines
}

# read one table; check its header, its grid and every number
proc coogm::tables::load {corner device {folder ""}} {
    variable cache
    variable columns
    variable header_keys
    variable vgs_points

    if {$folder eq ""} {
        set folder $coogm::tables::folder
    }
    if {$device ni {nmos pmos}} {
        error "unknown device '$device'; the tables hold nmos and pmos"
    }
    set key [list [file normalize $folder] $corner $device]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    set path [file join $folder $corner $device.tsv]
    if {![file exists $path]} {
        error "no table for corner '$corner': $path is missing (make tables builds it)"
    }

    set lines [split [read_text $path] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set info [dict create]
    set index 0
    while {$index < [llength $lines] && [string match "#*" [lindex $lines $index]]} {
        set line [string range [lindex $lines $index] 2 end]
        set name [lindex [split $line] 0]
        if {$name in $header_keys} {
            dict set info $name [string range $line [string length $name]+1 end]
        }
        incr index
    }
    foreach name $header_keys {
        if {![dict exists $info $name]} {
            error "$path: header has no $name"
        }
    }
    if {[dict get $info corner] ne $corner || [dict get $info device] ne $device} {
        error "$path: header names corner [dict get $info corner] and device [dict get $info device]"
    }
    if {[lindex $lines $index] ne [join $columns \t]} {
        error "$path: the column line is not '[join $columns { }]'"
    }
    incr index
    set rows [lrange $lines $index end]

    # every row: one plain number per column, separated by tabs. A regexp per
    # row takes seconds on the full grid, so the characters are checked once
    # and each row is summed, which refuses any field that is not a number.
    set bad -1
    if {[regexp -indices {[^-+0-9.eE\t\n]} [join $rows \n] where]} {
        set bad [regexp -all \n [string range [join $rows \n] 0 [lindex $where 0]]]
    } else {
        set count [llength $columns]
        set position 0
        foreach row $rows {
            set fields [split $row \t]
            if {[llength $fields] != $count || [catch {::tcl::mathop::+ {*}$fields}]} {
                set bad $position
                break
            }
            incr position
        }
    }
    if {$bad >= 0} {
        error "$path line [expr {$index + $bad + 1}]: garbled row '[string range [lindex $rows $bad] 0 60]'"
    }

    set lengths [dict get $info lengths_um]
    set vds_values [dict get $info vds_v]
    set vsb_values [dict get $info vsb_v]
    set expected [expr {[llength $lengths] * [llength $vds_values] * [llength $vsb_values] * $vgs_points}]
    if {[llength $rows] != $expected} {
        error "$path: [llength $rows] rows, expected $expected; the table is truncated or padded"
    }

    # group the rows by curve and check that each curve is where the grid says
    set curves [dict create]
    set row 0
    foreach l $lengths {
        foreach vds $vds_values {
            foreach vsb $vsb_values {
                set first [split [lindex $rows $row] \t]
                set last [split [lindex $rows [expr {$row + $vgs_points - 1}]] \t]
                foreach fields [list $first $last] {
                    if {abs([lindex $fields 0] - $l) > 1e-9 || abs([lindex $fields 2] - $vds) > 1e-9
                            || abs([lindex $fields 3] - $vsb) > 1e-9} {
                        error "$path line [expr {$index + $row + 1}]: rows out of grid order at L $l, VDS $vds, VSB $vsb"
                    }
                }
                dict set curves [list $l $vds $vsb] [lrange $rows $row [expr {$row + $vgs_points - 1}]]
                incr row $vgs_points
            }
        }
    }

    set table [dict create path $path info $info lengths $lengths vds $vds_values vsb $vsb_values curves $curves]
    set cache($key) $table
    return $table
}

proc coogm::tables::forget {} {
    variable cache
    array unset cache
}

# interpolated row at a corner, device, L, VDS and VSB where one of vgs, gm_id
# or id_w has the given value; extensive columns are those of one finger
proc coogm::tables::lookup {corner device args} {
    variable columns

    set options [options "lookup " [dict create -l "" -vds "" -vsb 0 -vgs "" -gm_id "" -id_w "" -between_lengths 0 -folder ""] $args]
    foreach option {-l -vds -vsb} {
        set value [dict get $options $option]
        if {![string is double -strict $value]} {
            error "lookup needs a number for $option, got '$value'"
        }
    }
    set keys [lmap option {-vgs -gm_id -id_w} {expr {[dict get $options $option] ne "" ? $option : [continue]}}]
    if {[llength $keys] != 1} {
        error "lookup needs exactly one of -vgs, -gm_id and -id_w"
    }
    set by [string range [lindex $keys 0] 1 end]
    set target [dict get $options -$by]
    if {![string is double -strict $target]} {
        error "lookup needs a number for -$by, got '$target'"
    }

    set table [load $corner $device [dict get $options -folder]]
    set l [dict get $options -l]
    set vds [dict get $options -vds]
    set vsb [dict get $options -vsb]

    set l_points [bracket $l [dict get $table lengths] "L" um]
    if {[llength $l_points] > 1 && ![dict get $options -between_lengths]} {
        error "L $l um lies between the grid lengths [lindex $l_points 0 0] and [lindex $l_points 1 0] um; ask with -between_lengths 1 to interpolate"
    }
    set vds_points [bracket $vds [dict get $table vds] "VDS" V]
    set vsb_points [bracket $vsb [dict get $table vsb] "VSB" V]

    set rows {}
    set weights {}
    foreach l_point $l_points {
        lassign $l_point l_grid l_weight
        foreach vds_point $vds_points {
            lassign $vds_point vds_grid vds_weight
            foreach vsb_point $vsb_points {
                lassign $vsb_point vsb_grid vsb_weight
                set curve [dict get $table curves [list $l_grid $vds_grid $vsb_grid]]
                lappend rows [on_curve $curve $by $target "$device at $corner, L $l_grid um, VDS $vds_grid V, VSB $vsb_grid V"]
                lappend weights [expr {$l_weight * $vds_weight * $vsb_weight}]
            }
        }
    }
    set answer [blend $rows $weights]
    dict set answer l $l
    dict set answer vds $vds
    dict set answer vsb $vsb
    dict set answer $by $target
    return $answer
}

# the grid points around value with their linear weights; off the grid is an error
proc coogm::tables::bracket {value grid name unit} {
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        error "$name $value $unit is off the grid, which spans $low to $high $unit"
    }
    foreach point $grid {
        if {abs($value - $point) <= 1e-9} {
            return [list [list $point 1.0]]
        }
    }
    for {set index 1} {$index < [llength $grid]} {incr index} {
        set upper [lindex $grid $index]
        if {$value < $upper} {
            set lower [lindex $grid [expr {$index - 1}]]
            set fraction [expr {($value - $lower) / double($upper - $lower)}]
            return [list [list $lower [expr {1.0 - $fraction}]] [list $upper $fraction]]
        }
    }
    error "$name $value $unit could not be placed on the grid"
}

# the row of one curve (rows of text in VGS order) where column by equals target
proc coogm::tables::on_curve {curve by target where} {
    variable columns
    set rows [lmap line $curve {split $line \t}]
    set column [lsearch -exact $columns $by]
    set values [lmap row $rows {lindex $row $column}]

    switch -- $by {
        vgs {
            set position [locate $values $target rising]
        }
        id_w {
            if {$target <= 0} {
                error "ID/W must be positive, got $target"
            }
            set position [locate [lmap value $values {expr {log($value)}}] [expr {log($target)}] rising]
        }
        gm_id {
            set position [locate $values $target falling_after_peak]
        }
    }
    if {[lindex $position 0] eq "below" || [lindex $position 0] eq "above"} {
        lassign $position side limit
        set shown [format %.4g [expr {$by eq "id_w" ? exp($limit) : $limit}]]
        error "$by $target is [expr {$side eq "below" ? "under" : "over"}] the reach of $where, which ends at $shown"
    }
    lassign $position index fraction
    if {$fraction == 0} {
        return [lindex $rows $index]
    }
    set lower [lindex $rows $index]
    set upper [lindex $rows [expr {$index + 1}]]
    set blended [blend [list $lower $upper] [list [expr {1.0 - $fraction}] $fraction]]
    return [lmap column $columns {dict get $blended $column}]
}

# rows weighted into one: currents, conductances and noise densities grow
# exponentially in weak inversion, so they are weighted in their logarithm
# wherever they are positive, the rest linearly; the ratios are formed again
proc coogm::tables::blend {rows weights} {
    variable columns
    variable logarithmic
    variable finger_um
    variable pi
    set answer [dict create]
    set index 0
    foreach column $columns {
        set values [lmap row $rows {lindex $row $index}]
        incr index
        set sum 0.0
        if {$column in $logarithmic && [tcl::mathfunc::min {*}$values] > 0} {
            foreach value $values weight $weights {
                set sum [expr {$sum + $weight * log($value)}]
            }
            set sum [expr {exp($sum)}]
        } else {
            foreach value $values weight $weights {
                set sum [expr {$sum + $weight * $value}]
            }
        }
        dict set answer $column $sum
    }
    if {[llength $rows] > 1} {
        dict set answer gm_id [expr {[dict get $answer gm] / [dict get $answer ids]}]
        dict set answer id_w [expr {[dict get $answer ids] / $finger_um}]
        dict set answer ft [expr {[dict get $answer gm] / (2 * $pi * [dict get $answer cgg])}]
        dict set answer gm_gds [expr {[dict get $answer gm] / [dict get $answer gds]}]
    }
    return $answer
}

# index and fraction of target in values, or {below|above limit}. rising: the
# values rise with the index near the target. falling_after_peak: only the part
# from the greatest value on, where they fall, as gm/ID does above weak inversion.
proc coogm::tables::locate {values target mode} {
    set count [llength $values]
    if {$count < 2} {
        error "a curve needs at least two points"
    }
    set start 0
    if {$mode eq "falling_after_peak"} {
        set peak [lindex $values 0]
        for {set index 1} {$index < $count} {incr index} {
            if {[lindex $values $index] > $peak} {
                set peak [lindex $values $index]
                set start $index
            }
        }
        if {$target > $peak} {
            return [list above $peak]
        }
        set last [lindex $values end]
        if {$target < $last} {
            return [list below $last]
        }
        for {set index $start} {$index < $count - 1} {incr index} {
            set a [lindex $values $index]
            set b [lindex $values [expr {$index + 1}]]
            if {$target == $a} {
                return [list $index 0]
            }
            if {$b > $a} {
                error "the curve rises again after its peak at point [expr {$index + 1}]"
            }
            if {$target > $b} {
                return [list $index [expr {($a - $target) / double($a - $b)}]]
            }
        }
        return [list [expr {$count - 1}] 0]
    }
    if {$mode ne "rising"} {
        error "unknown locate mode '$mode'"
    }
    set last [lindex $values end]
    if {$target > $last} {
        return [list above $last]
    }
    if {$target == $last} {
        return [list [expr {$count - 1}] 0]
    }

    # search down from the top, so that a dip far below the target does not matter
    for {set index [expr {$count - 2}]} {$index >= 0} {incr index -1} {
        set a [lindex $values $index]
        set b [lindex $values [expr {$index + 1}]]
        if {$b <= $a} {
            error "the curve does not rise at point [expr {$index + 1}]"
        }
        if {$target >= $a} {
            return [list $index [expr {($target - $a) / double($b - $a)}]]
        }
    }
    return [list below [lindex $values 0]]
}

# a looked-up row scaled to a device of width w_um: extensive columns times w/finger
proc coogm::tables::for_width {row w_um} {
    variable extensive
    variable finger_um
    if {![string is double -strict $w_um] || $w_um <= 0} {
        error "width must be a positive number of um, got '$w_um'"
    }
    set scale [expr {$w_um / double($finger_um)}]
    foreach column $extensive {
        dict set row $column [expr {[dict get $row $column] * $scale}]
    }
    return $row
}

proc coogm::tables::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc coogm::tables::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
