package provide coogm::noise 0.1
package require coogm::sizer
package require coogm::netlist
package require coogm::model
package require coogm::kit

namespace eval coogm::noise {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable boltzmann 1.380649e-23
    variable quantities {ids gm gds gmb cgg cgd cgs cgsol cgdol cdg cdd cjd sid sfl vds vdss}
    variable points_per_decade 20

    # the groups of the split, by the instance path that a device name starts with
    variable groups {
        xa1.xota.xtail tails
        xa2.xota.xtail tails
        xreference_1. tails
        xreference_2. tails
        xa1.xota. ota_1
        xa2.xota. ota_2
        xa1.xbuffer. buffer_1
        xa2.xbuffer. buffer_2
        xbias. bias
        xc1 capacitors
        xc2 capacitors
    }

    # the nodes of vdiba_biquad that the benches hold at AC ground
    variable held_nodes {vdd vss vref vin1 vin2 vin3}
}

# a SPICE number with its scale suffix
proc coogm::noise::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpf])[a-z]*$} $text -> value suffix]
            && [string is double -strict $value]} {
        return [expr {$value * [dict get $scales $suffix]}]
    }
    error "'$text' is not a SPICE number"
}

# the subcircuits of a netlist: name -> {ports defaults lines}
proc coogm::noise::subcircuits {text} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend joined [string tolower $line]
        }
    }
    set found {}
    set current ""
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            if {$current ne ""} {
                error "subcircuit [lindex $words 1] starts inside $current"
            }
            set current [lindex $words 1]
            set ports {}
            set defaults {}
            foreach word [lrange $words 2 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set defaults $key $value
                } else {
                    lappend ports $word
                }
            }
            dict set found $current [dict create ports $ports defaults $defaults lines {}]
        } elseif {[lindex $words 0] eq ".ends"} {
            if {$current eq ""} {
                error ".ends outside a subcircuit"
            }
            set current ""
        } elseif {$current ne ""} {
            dict with found $current {
                lappend lines $words
            }
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return $found
}

# a parameter value: a number, or {name} from the instance's parameters
proc coogm::noise::parameter {value parameters} {
    if {[regexp {^\{(\w+)\}$} $value -> name]} {
        if {![dict exists $parameters $name]} {
            error "parameter $name is not set"
        }
        return [parameter [dict get $parameters $name] {}]
    }
    return [number $value]
}

# every kit device under a subcircuit, flattened: instance path ->
# {model nodes parameters}, nodes named by their path below the top
proc coogm::noise::flatten {circuits top {prefix ""} {map ""} {parameters ""}} {
    if {![dict exists $circuits $top]} {
        error "the netlist has no subcircuit $top"
    }
    set kit [coogm::kit::load ihp-sg13g2]
    set models [lmap type {nmos pmos mim} {dict get $kit devices $type}]
    set circuit [dict get $circuits $top]
    set values [dict merge [dict get $circuit defaults] $parameters]
    if {$map eq ""} {
        foreach port [dict get $circuit ports] {
            dict set map $port $port
        }
    }
    set devices {}
    foreach words [dict get $circuit lines] {
        set name [lindex $words 0]
        if {![string match x* $name]} {
            error "$top: element $name is not a subcircuit instance"
        }
        set given {}
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set given $key $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lmap node [lrange $nodes 0 end-1] {
            expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}
        }]
        if {$model in $models} {
            set resolved {}
            dict for {key value} $given {
                dict set resolved $key [parameter $value $values]
            }
            dict set devices $prefix$name [dict create model $model nodes $nodes parameters $resolved]
        } else {
            if {![dict exists $circuits $model]} {
                error "$top: $name uses $model, which is neither a kit device nor a subcircuit of the netlist"
            }
            set ports [dict get $circuits $model ports]
            if {[llength $ports] != [llength $nodes]} {
                error "$top: $name gives [llength $nodes] nodes to $model, which has [llength $ports]"
            }
            set inner {}
            foreach port $ports node $nodes {
                dict set inner $port $node
            }
            set passed {}
            dict for {key value} $given {
                dict set passed $key [parameter $value $values]
            }
            set devices [dict merge $devices [flatten $circuits $model "$prefix$name." $inner $passed]]
        }
    }
    return $devices
}

# the group of a device of vdiba_biquad, by its instance path
proc coogm::noise::group {name} {
    variable groups
    foreach {start group} $groups {
        if {[string match $start* $name]} {
            return $group
        }
    }
    error "device $name belongs to no group of the noise split"
}

# the ngspice deck that prints every bias device's operating values at a corner
proc coogm::noise::op_deck {sizing corner netlist devices} {
    variable quantities
    set kit [coogm::kit::load ihp-sg13g2]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    set lines [list "operating point of the bias devices at [dict get $corner name]"]
    lappend lines [list .lib [dict get $kit models mos] [dict get $kit sections mos [dict get $corner process]]]
    lappend lines [list .lib [dict get $kit models cap] [dict get $kit sections cap $cap]]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    lappend lines ".include $netlist"
    lappend lines {*}[lrange [coogm::netlist::biquad_bench $sizing "op"] 2 end]
    lappend lines ".control" "set num_threads=1" "op"
    foreach cell {xa2 xa1} {
        lappend lines "print @n.xdut.$cell.xbuffer.xm6.n[dict get $kit devices pmos]\[ids\]"
    }
    lappend lines "print v(xdut.vg2) v(xdut.vg1)"
    dict for {name device} $devices {
        set model [dict get $device model]
        foreach quantity $quantities {
            lappend lines "print @n.xdut.$name.n$model\[$quantity\]"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# the bias devices' operating values at every corner, from one op deck per
# corner of the biquad netlist that the sizing and the bias subcircuits give,
# run side by side in folder: corner -> {devices {device row} buffers
# {buffer_2 current buffer_1 current}}
proc coogm::noise::bias_operating {sizing corners folder bias} {
    variable quantities
    set netlist [file join $folder vdiba_biquad.spice]
    file mkdir $folder
    coogm::tables::write_text $netlist [coogm::netlist::vdiba_biquad $sizing $bias]
    set devices [bias_devices [coogm::tables::read_text $netlist]]

    set kit [coogm::kit::load ihp-sg13g2]
    set runs {}
    foreach corner $corners {
        set name [dict get $corner name]
        set work [file join $folder $name]
        file delete -force $work
        file mkdir $work
        file copy -force [dict get $kit spiceinit] $work
        coogm::tables::write_text [file join $work deck.sp] [op_deck $sizing $corner $netlist $devices]
        set here [pwd]
        cd $work
        set channel [open "|ngspice -b deck.sp 2>@1"]
        cd $here
        lappend runs $name $channel
    }
    set found {}
    set failures {}
    foreach {name channel} $runs {
        set output [read $channel]
        if {[catch {close $channel} message]} {
            lappend failures "$name: ngspice failed ([string range $message 0 200])"
            continue
        }
        coogm::tables::write_text [file join $folder $name ngspice.out] $output
        if {[catch {parse_operating $output $devices} values]} {
            lappend failures "$name: $values"
            continue
        }
        dict set found $name $values
    }
    if {[llength $failures]} {
        error "the bias op decks in $folder failed: [join $failures {; }]"
    }
    return $found
}

# the kit MOS devices of the buffer bias in a biquad netlist
proc coogm::noise::bias_devices {text} {
    set kit [coogm::kit::load ihp-sg13g2]
    set mos [lmap type {nmos pmos} {dict get $kit devices $type}]
    set devices {}
    dict for {name device} [flatten [subcircuits $text] vdiba_biquad] {
        if {[group $name] eq "bias" && [dict get $device model] in $mos} {
            dict set devices $name $device
        }
    }
    return $devices
}

# an op run's printed values: each bias device as a row with the tables'
# sums of capacitances and its saturation margin, both M6 currents and both
# gate levels
proc coogm::noise::parse_operating {output devices} {
    variable quantities
    set printed {}
    foreach {-> name value} [regexp -all -inline -line {^@n\.xdut\.(\S+)\s*=\s*(\S+)\s*$} $output] {
        dict set printed $name $value
    }
    set rows {}
    dict for {name device} $devices {
        set values {}
        foreach quantity $quantities {
            set key "$name.n[dict get $device model]\[$quantity\]"
            if {![dict exists $printed $key] || ![string is double -strict [dict get $printed $key]]} {
                error "no value of $quantity for $name"
            }
            dict set values $quantity [dict get $printed $key]
        }
        dict with values {
            dict set rows $name [dict create ids [expr {abs($ids)}] gm $gm gds $gds gmb $gmb \
                cgg [expr {$cgg + $cgsol + $cgdol}] cgd [expr {$cgd + $cgdol}] cgs [expr {$cgs + $cgsol}] \
                cdg [expr {$cdg + $cgdol}] cdd [expr {$cdd + $cjd + $cgdol}] sid $sid sfl $sfl \
                margin [expr {abs($vds) - abs($vdss)}]]
        }
    }
    set buffers {}
    foreach cell {xa2 xa1} buffer {buffer_2 buffer_1} {
        set key "$cell.xbuffer.xm6.nsg13_lv_pmos\[ids\]"
        if {![dict exists $printed $key] || ![string is double -strict [dict get $printed $key]]} {
            error "no current for $cell's M6"
        }
        dict set buffers $buffer [expr {abs([dict get $printed $key])}]
    }
    set gates {}
    foreach node {vg2 vg1} {
        if {![regexp -line "^v\\(xdut\\.$node\\)\\s*=\\s*(\\S+)\\s*\$" $output -> value] || ![string is double -strict $value]} {
            error "no level of $node"
        }
        dict set gates $node $value
    }
    return [dict create devices $rows buffers $buffers gates $gates]
}

# the table row of a VDIBA or reference device of the biquad from the sizer's
# figures at one corner, with the number of instances it stands for
proc coogm::noise::sized_row {figures name} {
    set roles {xa1 {a1 buffer_1} xa2 {a2 buffer_2}}
    if {[regexp {^(xa[12])\.xota\.x(\w+)$} $name -> cell device]} {
        set ota [lindex [dict get $roles $cell] 0]
        set key [dict get {plus plus minus minus load_diode load_diode load_out load_out tail tail} $device]
        return [list [dict get $figures $ota rows $key] 1]
    }
    if {[regexp {^(xa[12])\.xbuffer\.x(m5|m6)$} $name -> cell device]} {
        set buffer [lindex [dict get $roles $cell] 1]
        return [list [dict get $figures levels $buffer $device] [dict get $figures levels $buffer units]]
    }
    if {[regexp {^xreference_([12])\.xdiode$} $name -> index]} {
        return [list [dict get $figures a$index rows reference] 1]
    }
    error "no sized row for device $name"
}

# the biquad's small-signal circuit at one corner with a noise source for
# every MOS device: the VDIBAs and the reference diodes from the sizer's table
# rows, the buffer bias from its op values; returns {circuit sources}, each
# source as {device group drain source sid sfl}
proc coogm::noise::build {sizing figures operating corner text} {
    variable held_nodes
    set kit [coogm::kit::load ihp-sg13g2]
    set side [dict get $sizing capacitors side]
    set devices [flatten [subcircuits $text] vdiba_biquad]

    set nodes {}
    dict for {name device} $devices {
        lappend nodes {*}[dict get $device nodes]
    }
    set unknowns [lmap node [lsort -unique $nodes] {expr {$node in $held_nodes ? [continue] : $node}}]
    set held {}
    foreach node $held_nodes {
        dict set held $node {0.0 0.0}
    }
    set circuit [coogm::model::circuit $unknowns $held]
    set sources {}

    dict for {name device} $devices {
        set nodes [dict get $device nodes]
        set parameters [dict get $device parameters]
        if {[dict get $device model] eq [dict get $kit devices mim]} {
            set units [expr {[dict exists $parameters m] ? int([dict get $parameters m]) : 1}]
            set w [expr {1e6 * [dict get $parameters w]}]
            if {abs($w - $side) > 1e-6} {
                error "$name is a cap_cmim of $w um, not of the sizing's $side um"
            }
            set circuit [coogm::model::capacitor $circuit {*}$nodes [coogm::sizer::mim $units $side $corner]]
            continue
        }
        lassign $nodes drain gate source bulk
        if {[group $name] eq "bias"} {
            if {![dict exists $operating devices $name]} {
                error "no operating values for device $name"
            }
            set row [dict get $operating devices $name]
            set count 1
            set junction 1.0
        } else {
            lassign [sized_row $figures $name] row count
            set fingers [expr {[dict exists $parameters ng] ? int([dict get $parameters ng]) : 1}]
            set junction [coogm::sizer::junction [dict create fingers $fingers]]
        }
        set circuit [coogm::model::mos $circuit $drain $gate $source $bulk $row $count $junction]
        lappend sources [list $name [group $name] $drain $source \
            [expr {$count * [dict get $row sid]}] [expr {$count * [dict get $row sfl]}]]
    }
    set circuit [coogm::model::capacitor $circuit out vss [dict get $sizing loads buffer_2]]
    return [list $circuit $sources]
}

# the output noise density at a node, OUT unless given, by group at each
# frequency of a list: f -> group -> V2/Hz
proc coogm::noise::densities {circuit sources frequencies {output out}} {
    set result {}
    foreach f $frequencies {
        set z [coogm::model::impedances $circuit $f $output]
        set by_group {}
        foreach source $sources {
            lassign $source name group drain source_node sid sfl
            set at_drain [expr {[dict exists $z $drain] ? [dict get $z $drain] : {0.0 0.0}}]
            set at_source [expr {[dict exists $z $source_node] ? [dict get $z $source_node] : {0.0 0.0}}]
            set gain [coogm::model::magnitude [coogm::model::sub $at_source $at_drain]]
            set before [expr {[dict exists $by_group $group] ? [dict get $by_group $group] : 0.0}]
            dict set by_group $group [expr {$before + $gain * $gain * ($sid + $sfl / $f)}]
        }
        dict set result $f $by_group
    }
    return $result
}

# the frequencies of the band, log spaced, both ends included
proc coogm::noise::band {low high per_decade} {
    if {!($low > 0 && $high > $low)} {
        error "the band $low to $high Hz is empty"
    }
    set count [expr {max(1, int(ceil($per_decade * log10($high / $low) - 1e-9)))}]
    set frequencies {}
    for {set step 0} {$step <= $count} {incr step} {
        lappend frequencies [expr {$low * pow($high / $low, double($step) / $count)}]
    }
    return $frequencies
}

# the integral of a density sampled at rising frequencies, taken as a power
# law between neighbouring points, as ngspice integrates its noise
proc coogm::noise::integrate {frequencies values} {
    if {[llength $frequencies] != [llength $values] || [llength $frequencies] < 2} {
        error "a density needs two or more points, one value for each frequency"
    }
    set sum 0.0
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] s1 [lrange $values 0 end-1] s2 [lrange $values 1 end] {
        if {!($f2 > $f1)} {
            error "the frequencies do not rise at $f1 Hz"
        }
        if {$s1 < 0 || $s2 < 0} {
            error "a negative density at $f1 Hz"
        }
        if {$s1 == 0 || $s2 == 0} {
            set sum [expr {$sum + ($s1 + $s2) / 2.0 * ($f2 - $f1)}]
            continue
        }
        set exponent [expr {log($s2 / $s1) / log($f2 / $f1)}]
        if {abs($exponent + 1) < 1e-9} {
            set sum [expr {$sum + $s1 * $f1 * log($f2 / $f1)}]
        } else {
            set sum [expr {$sum + $s1 * $f1 / ($exponent + 1) * (pow($f2 / $f1, $exponent + 1) - 1)}]
        }
    }
    return $sum
}

# the rms noise by group over the band from a densities dict, and the total
proc coogm::noise::totals {densities} {
    set frequencies [lsort -real [dict keys $densities]]
    set names [lsort -unique [concat {*}[lmap f $frequencies {dict keys [dict get $densities $f]}]]]
    set groups {}
    set power 0.0
    foreach group $names {
        set values [lmap f $frequencies {
            expr {[dict exists $densities $f $group] ? [dict get $densities $f $group] : 0.0}
        }]
        set part [integrate $frequencies $values]
        set power [expr {$power + $part}]
        dict set groups $group [expr {sqrt($part)}]
    }
    return [dict create total [expr {sqrt($power)}] groups $groups dominant [dominant $groups]]
}

# the group with the most noise; the first of equals
proc coogm::noise::dominant {groups} {
    set best ""
    dict for {group value} $groups {
        if {$best eq "" || $value > [dict get $groups $best]} {
            set best $group
        }
    }
    return $best
}

# the predicted noise at OUT at one corner: total, groups and dominant group
proc coogm::noise::predict {sizing figures operating corner text low high} {
    variable points_per_decade
    lassign [build $sizing $figures $operating $corner $text] circuit sources
    return [totals [densities $circuit $sources [band $low $high $points_per_decade]]]
}

# the density plot that a noise deck wrote with ngspice's ascii write:
# names and one list of values per point
proc coogm::noise::read_raw {path} {
    if {![file exists $path]} {
        error "no density file $path"
    }
    set text [coogm::tables::read_text $path]
    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $text -> count]
            || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $text -> points]} {
        error "$path has no variable or point count"
    }
    set start [string first "\nVariables:" $text]
    set values_at [string first "\nValues:" $text]
    if {$start < 0 || $values_at < 0} {
        error "$path has no Variables or Values section"
    }
    set names {}
    foreach line [lrange [split [string range $text $start $values_at] \n] 2 end] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> index name] || $index != [llength $names]} {
            error "$path: variable line '$line' is out of order"
        }
        lappend names $name
    }
    if {[llength $names] != $count} {
        error "$path lists [llength $names] variables, not $count"
    }
    set numbers [regexp -all -inline {\S+} [string range $text [expr {$values_at + 8}] end]]
    if {[llength $numbers] != $points * ($count + 1)} {
        error "$path holds [llength $numbers] values, not $points points of $count"
    }
    set rows {}
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * ($count + 1)}]
        if {[lindex $numbers $base] != $point} {
            error "$path: point $point is out of order"
        }
        set row [lrange $numbers [expr {$base + 1}] [expr {$base + $count}]]
        foreach value $row {
            if {![string is double -strict $value]} {
                error "$path: '$value' at point $point is not a number"
            }
        }
        lappend rows $row
    }
    return [list $names $rows]
}

# the bench's split by group from its density plot: each device's own
# spectrum (the vector named after the device alone) summed by group and
# integrated, and onoise_spectrum integrated beside it
proc coogm::noise::bench_split {path} {
    lassign [read_raw $path] names rows
    if {[lindex $names 0] ne "frequency"} {
        error "$path does not start with frequency"
    }
    set spectrum [lsearch -exact $names onoise_spectrum]
    if {$spectrum < 0} {
        error "$path has no onoise_spectrum"
    }
    set columns {}
    set column -1
    foreach name $names {
        incr column
        if {[regexp {^onoise_[a-z]\.xdut\.(.+)\.n(sg13_lv_[np]mos)$} $name -> device]} {
            dict lappend columns [group $device] $column
        } elseif {[regexp {^onoise_r\.xdut\.(.+)\.r1$} $name -> device]} {
            dict lappend columns [group $device] $column
        } elseif {[regexp {^onoise_[a-z]\.xdut\.} $name]
                && ![regexp {^onoise_[a-z]\.xdut\..*\.n?sg13_lv_[np]mos_\w+$|^onoise_r\.xdut\..*\.r1_\w+$} $name]} {
            error "$path: vector $name is neither a device's spectrum nor one of its parts"
        }
    }
    if {[dict size $columns] == 0} {
        error "$path holds no device spectrum of the biquad"
    }
    set frequencies [lmap row $rows {lindex $row 0}]
    set groups {}
    set power 0.0
    dict for {group list} $columns {
        set values [lmap row $rows {
            set sum 0.0
            foreach column $list {
                set sum [expr {$sum + [lindex $row $column] ** 2}]
            }
            set sum
        }]
        set part [integrate $frequencies $values]
        set power [expr {$power + $part}]
        dict set groups $group [expr {sqrt($part)}]
    }
    set total [integrate $frequencies [lmap row $rows {expr {[lindex $row $spectrum] ** 2}}]]
    return [dict create groups $groups parts [expr {sqrt($power)}] spectrum [expr {sqrt($total)}]]
}

# the noise_lp figures after a run: predict_error_db, the sizing's noise at
# the corner against the vn_uvrms line of the log, and the split by group of
# the density plot, whose parts must add to vn_uvrms within 0.5 %
proc coogm::noise::bench_figures {corner log raw {path ""}} {
    set sizing [coogm::sizer::load $path]
    if {![dict exists $sizing predictions $corner noise total]} {
        error "the sizing has no noise prediction at corner '$corner'"
    }
    set simulated [coogm::sizer::log_value $log vn_uvrms]
    set split [bench_split $raw]
    set parts [expr {1e6 * [dict get $split parts]}]
    if {abs($parts / $simulated - 1) > 0.005} {
        error "the split's parts add to [format %.3f $parts] uV against vn_uvrms [format %.3f $simulated] uV"
    }

    set predicted [expr {1e6 * [dict get $sizing predictions $corner noise total]}]
    set lines [list [format "predict_error_db = %.4f" [expr {20 * log10($predicted / $simulated)}]]]
    dict for {group value} [dict get $split groups] {
        lappend lines [format "split_%s_uv = %.4f" $group [expr {1e6 * $value}]]
    }
    lappend lines [format "split_parts_uv = %.4f" $parts]
    return [join $lines \n]
}
