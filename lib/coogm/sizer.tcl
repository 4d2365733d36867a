package provide coogm::sizer 0.1
package require coogm::tables
package require coogm::limits

namespace eval coogm::sizer {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable spec_file [file join $root specs vdiba.tcl]
    variable sizing_file [file join $root build sizing vdiba.tcl]

    # rules of the architecture: gm/ID floors, loop gain, saturation margin,
    # signal trough and A2's common-mode step in V, buffer current as a fraction
    variable rules {
        pair_gm_id 18
        buffer_gm_id 25
        loop_gain 25
        margin 0.020
        trough 0.050
        common_mode_step 0.050
        buffer_copy 0.05
    }
    variable pair_gm_ids {18 20 22 24 26}
    variable folder ""
}

# the spec dict of a spec file, run in a safe interpreter, with every key checked
proc coogm::sizer::read_spec {path} {
    if {![file exists $path]} {
        error "no spec file $path"
    }
    set child [interp create -safe]
    try {
        if {[catch {$child eval [coogm::tables::read_text $path]} message]} {
            error "$path: $message"
        }
        if {![$child eval {info exists spec}]} {
            error "$path sets no dict named spec"
        }
        set spec [$child eval {set spec}]
    } finally {
        interp delete $child
    }

    foreach key {{ota gm} {buffers buffer_2} {buffers buffer_1} f0 supply_current {loads buffer_2} {loads buffer_1}
            {bias ibuf} {bias unit w} {bias unit l} {bias unit fingers} {bias gate buffer_2} {bias gate buffer_1}
            {bias current} {choices tail_ratio} {choices tail_length} {choices tail_gm_id} {choices pair_lengths}
            {choices pair_finger} {choices mirror_finger}} {
        if {[catch {dict get $spec {*}$key} value]} {
            error "$path: the spec has no [join $key .]"
        }
        foreach number $value {
            if {![string is double -strict $number] || $number < 0 || ($number == 0 && [lindex $key 0] ne "loads")} {
                error "$path: [join $key .] must be a positive number, got '$value'"
            }
        }
    }
    if {[dict get $spec bias unit fingers] != int([dict get $spec bias unit fingers])} {
        error "$path: bias.unit.fingers must be a whole number"
    }
    return $spec
}

# one device's row at a bias, for its whole width; by is id_w or vgs
proc coogm::sizer::row {corner type l vds vsb by value w} {
    variable folder
    set row [coogm::tables::lookup $corner $type -l $l -vds $vds -vsb $vsb -$by $value -folder $folder]
    return [coogm::tables::for_width $row $w]
}

# a diode-connected device carrying current: the row where VDS equals VGS
proc coogm::sizer::diode {corner type l current w} {
    set vgs 0.4
    for {set step 0} {$step < 40} {incr step} {
        set row [row $corner $type $l $vgs 0 id_w [expr {$current / $w}] $w]
        if {abs([dict get $row vgs] - $vgs) < 1e-6} {
            return $row
        }
        set vgs [dict get $row vgs]
    }
    error "the diode at $corner does not settle"
}

# the operating figures that the report keeps of a device row
proc coogm::sizer::summary {row} {
    set vds [dict get $row vds]
    set vdsat [dict get $row vdsat]
    return [dict create vgs [dict get $row vgs] vds $vds vsb [dict get $row vsb] vdsat $vdsat \
        margin [expr {$vds - $vdsat}] ids [dict get $row ids] gm [dict get $row gm] gds [dict get $row gds]]
}

# width rounded to fingers of at most the given width on the 0.01 um grid
proc coogm::sizer::fingers {w finger {multiple 1}} {
    set count [expr {$multiple * int(ceil($w / ($finger * $multiple) - 1e-9))}]
    set count [expr {max($count, $multiple)}]
    set each [expr {max(0.15, round(100.0 * $w / $count) / 100.0)}]
    return [dict create w [expr {round(100.0 * $each * $count) / 100.0}] finger $each fingers $count]
}

# the buffers and their bias at one corner: levels, currents and betas.
# The loop puts OUT at VREF plus A1's offset and w1 at z2 less A2's, with
# the offset taken as Iz = gm (VP - VN + offset).
proc coogm::sizer::buffers {sizing corner vdd {out_shift 0} {w1_shift 0}} {
    set unit [dict get $sizing devices unit]
    set w [dict get $unit w]
    set l [dict get $unit l]
    set ibuf [dict get $sizing currents ibuf]
    set density [expr {$ibuf / $w}]
    set vref [expr {$vdd / 2.0}]
    set out [expr {$vref + $out_shift}]

    # buffer 2: replica at VREF, M6 at OUT
    set replica_2 [row $corner pmos $l $vref 0 id_w $density $w]
    set vg2 [expr {$vref - [dict get $replica_2 vgs]}]
    set m6_2 [row $corner pmos $l $out 0 vgs [expr {$out - $vg2}] $w]
    set per_unit_2 [dict get $m6_2 ids]
    set m5_2 [row $corner pmos $l [expr {$vdd - $out}] 0 id_w [expr {$per_unit_2 / $w}] $w]
    set z2 [expr {$vdd - [dict get $m5_2 vgs]}]

    # buffer 1: target diode, replica at the target, M6 at w1 = z2
    set target [diode $corner pmos $l $ibuf $w]
    set t1 [expr {$vdd - [dict get $target vgs]}]
    set replica_1 [row $corner pmos $l $t1 0 id_w $density $w]
    set vg1 [expr {$t1 - [dict get $replica_1 vgs]}]
    set w1 [expr {$z2 + $w1_shift}]
    set m6_1 [row $corner pmos $l $w1 0 vgs [expr {$w1 - $vg1}] $w]
    set per_unit_1 [dict get $m6_1 ids]
    set m5_1 [row $corner pmos $l [expr {$vdd - $w1}] 0 id_w [expr {$per_unit_1 / $w}] $w]
    set z1 [expr {$vdd - [dict get $m5_1 vgs]}]

    set result [dict create vref $vref out $out z2 $z2 t1 $t1 w1 $w1 z1 $z1 vg2 $vg2 vg1 $vg1]
    foreach name {buffer_2 buffer_1} m5 [list $m5_2 $m5_1] m6 [list $m6_2 $m6_1] replica [list $replica_2 $replica_1] {
        set units [dict get $sizing units $name]
        dict set result $name [dict create units $units current [expr {$units * [dict get $m6 ids]}] \
            copy [expr {$units * $ibuf}] m5 $m5 m6 $m6 replica $replica \
            beta_dc [expr {[dict get $m5 gm] / ([dict get $m6 gm] + [dict get $m5 gds] + [dict get $m6 gds])}] \
            gm_id [expr {[dict get $m5 gm] / [dict get $m5 ids]}]]
    }
    dict set result target $target
    return $result
}

# W over Z of one buffer at frequency f with load on W, its gate held by C_G
# alone: the servo is taken as open above its unity-gain frequency, so VG
# follows W through M6's gate capacitance to its source and well
proc coogm::sizer::buffer_gain {buffer gate load f} {
    set units [dict get $buffer units]
    set m5 [dict get $buffer m5]
    set m6 [dict get $buffer m6]
    set replica [dict get $buffer replica]
    set omega [expr {2 * 3.141592653589793 * $f}]

    set gm5 [expr {$units * [dict get $m5 gm]}]
    set gds5 [expr {$units * [dict get $m5 gds]}]
    set gm6 [expr {$units * [dict get $m6 gm]}]
    set gds6 [expr {$units * [dict get $m6 gds]}]
    set miller [expr {$units * [dict get $m5 cgd]}]
    set drain_5 [expr {$units * ([dict get $m5 cdd] - [dict get $m5 cgd])}]
    set drain_6 [expr {$units * ([dict get $m6 cdd] - [dict get $m6 cgd])}]
    set gate_w [expr {$units * ([dict get $m6 cgg] - [dict get $m6 cgd])}]
    set gate_other [expr {$gate + $units * [dict get $m6 cgd] + [dict get $replica cgg]}]
    set k [expr {$f == 0 ? 0.0 : $gate_w / ($gate_w + $gate_other)}]

    # W's node: M5's current against M6 as a conductance gm6 (1 - k)
    set real [expr {$gds5 + $gds6 + $gm6 * (1 - $k)}]
    set imaginary [expr {$omega * ($miller + $drain_5 + $drain_6 + $gate_w * (1 - $k) + $load)}]
    set top_real $gm5
    set top_imaginary [expr {-$omega * $miller}]
    set magnitude [expr {hypot($top_real, $top_imaginary) / hypot($real, $imaginary)}]
    set phase [expr {atan2($top_imaginary, $top_real) - atan2($imaginary, $real)}]
    return [dict create magnitude $magnitude phase $phase k $k]
}

# one OTA at one corner: inputs at common, output held at out, tail mirrored
# from the reference diode carrying ib
proc coogm::sizer::ota {sizing corner vdd common out ib} {
    set devices [dict get $sizing devices]
    foreach name {pair load tail reference} {
        set $name [dict get $devices $name]
    }
    set reference_row [diode $corner nmos [dict get $reference l] $ib [dict get $reference w]]
    set vnb [dict get $reference_row vgs]

    # the pair's source: the tail's current at its VDS sets the pair's VGS
    set source [expr {$common - 0.4}]
    set settled 0
    for {set step 0} {$step < 60 && !$settled} {incr step} {
        if {$source < 0.05} {
            error "the tail's VDS falls to [format %.3f $source] V at $corner, under the grid's 0.05 V"
        }
        set tail_row [row $corner nmos [dict get $tail l] $source 0 vgs $vnb [dict get $tail w]]
        set half [expr {[dict get $tail_row ids] / 2.0}]
        set pair_row [row $corner nmos [dict get $pair l] [expr {$out - $source}] $source id_w \
            [expr {$half / [dict get $pair w]}] [dict get $pair w]]
        set next [expr {$common - [dict get $pair_row vgs]}]
        set settled [expr {abs($next - $source) < 1e-6}]
        set source [expr {$source + 0.7 * ($next - $source)}]
    }
    if {!$settled} {
        error "the pair's source at $corner does not settle"
    }
    set vgs [dict get $pair_row vgs]

    # diode side: the load diode carries the pair device's current
    set load_row [diode $corner pmos [dict get $load l] $half [dict get $load w]]
    set diode_level [expr {$vdd - [dict get $load_row vgs]}]
    set pair_diode [row $corner nmos [dict get $pair l] [expr {$diode_level - $source}] $source vgs $vgs [dict get $pair w]]
    set load_row [diode $corner pmos [dict get $load l] [dict get $pair_diode ids] [dict get $load w]]
    set diode_level [expr {$vdd - [dict get $load_row vgs]}]

    # output side at the held level; the surplus current sets the offset
    set pair_out [row $corner nmos [dict get $pair l] [expr {$out - $source}] $source vgs $vgs [dict get $pair w]]
    set mirror_out [row $corner pmos [dict get $load l] [expr {$vdd - $out}] 0 vgs [dict get $load_row vgs] [dict get $load w]]
    set surplus [expr {[dict get $mirror_out ids] - [dict get $pair_out ids]}]
    set gm_pair [dict get $pair_out gm]
    set gds [expr {[dict get $pair_out gds] + [dict get $mirror_out gds]}]

    # the mirror passes VP's half of the signal current a little short, as the
    # diode also feeds its own and the pair's output conductance
    set mirror [expr {[dict get $mirror_out gm] / ([dict get $load_row gm] + [dict get $load_row gds] + [dict get $pair_diode gds])}]
    set gm [expr {$gm_pair * (1 + $mirror) / 2.0}]

    # the pair's source at the signal trough, 50 mV under the common mode
    set trough [expr {$source - [dict get $coogm::sizer::rules trough]}]

    return [dict create gm $gm gm_pair $gm_pair mirror_gain $mirror gds $gds gain [expr {$gm / $gds}] offset [expr {$surplus / $gm}] \
        gate [dict get $pair_out cgg] \
        source $source diode_level $diode_level tail_current [dict get $tail_row ids] nb $vnb \
        trough_margin [expr {$trough - [dict get $tail_row vdsat]}] \
        devices [dict create pair [summary $pair_out] pair_diode [summary $pair_diode] load [summary $load_row] \
            mirror [summary $mirror_out] tail [summary $tail_row] reference [summary $reference_row]]]
}

# every figure of the sized VDIBA at one corner, in both of its roles
proc coogm::sizer::evaluate {sizing corner} {
    variable rules
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set ib [dict get $sizing currents ib]

    # the OTAs' offsets move OUT and w1, which moves the buffer currents
    set offset_1 0
    set offset_2 0
    for {set pass 0} {$pass < 2} {incr pass} {
        set levels [buffers $sizing $name $vdd $offset_1 [expr {-$offset_2}]]
        set a1 [ota $sizing $name $vdd [dict get $levels vref] [dict get $levels z1] $ib]
        set a2 [ota $sizing $name $vdd [dict get $levels z2] [dict get $levels z2] $ib]
        set offset_1 [dict get $a1 offset]
        set offset_2 [dict get $a2 offset]
    }

    # A2's pair with its inputs 50 mV over the z level
    set step [dict get $rules common_mode_step]
    set a2_step [ota $sizing $name $vdd [expr {[dict get $levels z2] + $step}] [dict get $levels z2] $ib]

    set beta_2 [dict get $levels buffer_2 beta_dc]
    set beta_1 [dict get $levels buffer_1 beta_dc]
    set gain_1 [dict get $a1 gain]
    set gain_2 [dict get $a2 gain]
    set loop [expr {$beta_1 * $beta_2 * $gain_1 * $gain_2 / (1 + $gain_2)}]

    set f0 [dict get $sizing f0]
    foreach buffer {buffer_2 buffer_1} {
        set gate [dict get $sizing gate $buffer]
        set reader [expr {$buffer eq "buffer_2" ? $a1 : $a2}]
        set load [expr {[dict get $sizing loads $buffer] + [dict get $reader gate]}]
        set band [buffer_gain [dict get $levels $buffer] $gate $load $f0]
        dict set levels $buffer beta_f0 [dict get $band magnitude]
        dict set levels $buffer phase_f0 [dict get $band phase]
        dict set levels $buffer k [dict get $band k]
        dict set levels $buffer load $load
    }
    return [dict create vdd $vdd levels $levels a1 $a1 a2 $a2 a2_step $a2_step loop_gain $loop]
}

# the rules that one corner's figures miss, each as {rule words value}
proc coogm::sizer::misses {sizing figures corner} {
    variable rules
    set name [dict get $corner name]
    set least [dict get $rules margin]
    set misses {}

    # every device saturated, A2's pair also with its inputs over the z level
    set groups [list a1 [dict get $figures a1 devices] a2 [dict get $figures a2 devices] \
        a2_step [dict create pair [dict get $figures a2_step devices pair]]]
    foreach buffer {buffer_2 buffer_1} {
        set devices {}
        foreach device {m5 m6 replica} {
            dict set devices $device [summary [dict get $figures levels $buffer $device]]
        }
        lappend groups $buffer $devices
    }
    set labels {a1 "A1's" a2 "A2's" a2_step "A2's, with its inputs 50 mV over the z level," buffer_2 "buffer 2's" buffer_1 "buffer 1's"}
    foreach {group devices} $groups {
        dict for {device values} $devices {
            set margin [dict get $values margin]
            if {$margin < $least} {
                lappend misses [list saturation "[dict get $labels $group] $device at $name has [format %.1f [expr {1e3 * $margin}]] mV over VDSAT" $margin]
            }
        }
    }

    # A1's tail at the signal trough
    set trough [dict get $figures a1 trough_margin]
    if {$trough <= 0} {
        lappend misses [list trough "A1's tail at $name is [format %.1f [expr {-1e3 * $trough}]] mV under VDSAT at the signal trough" $trough]
    }

    # buffer currents within 5 % of their copies, offsets inside what is left
    set copy [dict get $rules buffer_copy]
    foreach buffer {buffer_2 buffer_1} role {a1 a2} {
        set values [dict get $figures levels $buffer]
        set error [expr {[dict get $values current] / [dict get $values copy] - 1}]
        if {abs($error) > $copy} {
            lappend misses [list buffer_current "$buffer at $name runs [format %+.2f [expr {100 * $error}]] % off its copy" $error]
        }
    }
    foreach role {a1 a2} buffer {buffer_2 buffer_1} {
        set bound [offset_bound $figures $buffer]
        set offset [dict get $figures $role offset]
        if {abs($offset) > $bound} {
            lappend misses [list offset "[string toupper $role]'s systematic offset at $name is [format %.3f [expr {1e3 * $offset}]] mV against [format %.3f [expr {1e3 * $bound}]] mV" $offset]
        }
    }

    # DR-5's loop gain
    set loop [dict get $figures loop_gain]
    if {$loop < [dict get $rules loop_gain]} {
        lappend misses [list loop_gain "the loop gain at $name is [format %.1f $loop] against [dict get $rules loop_gain]" $loop]
    }

    # supply current with every branch
    set supply [dict get $figures supply_current]
    if {$supply > [dict get $sizing supply_limit]} {
        lappend misses [list supply_current "the supply current at $name is [format %.1f [expr {1e6 * $supply}]] uA against [format %.1f [expr {1e6 * [dict get $sizing supply_limit]}]] uA" $supply]
    }
    return $misses
}

# the offset that moves a buffer by what its 5 % leaves after its predicted error:
# an offset at M6's source shifts its current by gm6 / ID per volt
proc coogm::sizer::offset_bound {figures buffer} {
    variable rules
    set values [dict get $figures levels $buffer]
    set m6 [dict get $values m6]
    set left [expr {[dict get $rules buffer_copy] - abs([dict get $values current] / [dict get $values copy] - 1)}]
    return [expr {max(0.0, $left) / ([dict get $m6 gm] / [dict get $m6 ids])}]
}

# the corner used for the design point: typical, or the first corner
proc coogm::sizer::design_corner {corners} {
    foreach corner $corners {
        if {[dict get $corner name] eq "typical"} {
            return $corner
        }
    }
    return [lindex $corners 0]
}

# one candidate design for a pair length and gm/ID, its bias set for the target gm
proc coogm::sizer::candidate {spec corners pair_l gm_id} {
    set design [design_corner $corners]
    set name [dict get $design name]
    set vdd [dict get $design vdd]
    set vref [expr {$vdd / 2.0}]
    set choices [dict get $spec choices]
    set target [dict get $spec ota gm]

    # buffer units: the bias's finger at IBUF, counted for each buffer's gm
    set unit [dict get $spec bias unit]
    set ibuf [dict get $spec bias ibuf]
    set sizing [dict create f0 [dict get $spec f0] loads [dict get $spec loads] gate [dict get $spec bias gate] \
        supply_limit [dict get $spec supply_current] bias_current [dict get $spec bias current]]
    dict set sizing devices unit [dict create type pmos w [dict get $unit w] l [dict get $unit l] fingers [dict get $unit fingers]]
    dict set sizing currents ibuf $ibuf
    set m5 [row $name pmos [dict get $unit l] [expr {$vdd - $vref}] 0 id_w [expr {$ibuf / [dict get $unit w]}] [dict get $unit w]]
    foreach buffer {buffer_2 buffer_1} {
        dict set sizing units $buffer [expr {max(1, int(ceil([dict get $spec buffers $buffer] / [dict get $m5 gm] - 1e-9)))}]
    }
    set levels [buffers $sizing $name $vdd]

    # pair width at A1's bias for gm/ID
    set pair_current [expr {$target / $gm_id}]
    set source [expr {$vref - 0.4}]
    for {set step 0} {$step < 60} {incr step} {
        set pair_row [coogm::tables::lookup $name nmos -l $pair_l -vds [expr {[dict get $levels z1] - $source}] \
            -vsb $source -gm_id $gm_id -folder $coogm::sizer::folder]
        set next [expr {$vref - [dict get $pair_row vgs]}]
        if {abs($next - $source) < 1e-6} {
            break
        }
        set source $next
    }
    set pair [fingers [expr {$pair_current / [dict get $pair_row id_w]}] [dict get $choices pair_finger] 4]
    dict set pair type nmos
    dict set pair l $pair_l

    # the load at M5's current density and length, to be scaled below
    set load [load_size $pair_current $unit $ibuf $choices 1.0]

    # tail at its gm/ID and VDS, the reference a ratio of its fingers
    set ratio [dict get $choices tail_ratio]
    set tail_l [dict get $choices tail_length]
    set tail_row [coogm::tables::lookup $name nmos -l $tail_l -vds $source -gm_id [dict get $choices tail_gm_id] \
        -folder $coogm::sizer::folder]
    set reference [fingers [expr {2 * $pair_current / [dict get $tail_row id_w] / $ratio}] [dict get $choices mirror_finger]]
    dict set reference type nmos
    dict set reference l $tail_l
    set tail [dict create type nmos l $tail_l finger [dict get $reference finger] \
        fingers [expr {$ratio * [dict get $reference fingers]}] w [expr {round(100.0 * $ratio * [dict get $reference w]) / 100.0}]]
    dict set sizing devices [dict merge [dict get $sizing devices] [dict create pair $pair load $load tail $tail reference $reference]]
    dict set sizing choices [dict create pair_gm_id $gm_id pair_l $pair_l tail_ratio $ratio]

    dict set sizing currents ib [expr {2 * $pair_current / $ratio}]
    set sizing [bias_for_gm $sizing $design $target]

    # M6 of buffer 1 sits at w1, which A2's systematic offset moves. A load at
    # exactly M5's density leaves A2's diode under the z level, since M5 of
    # buffer 2 has more VDS than the diode; so the load is widened until A2's
    # offset vanishes where it is largest.
    set worst ""
    foreach corner $corners {
        set offset [a2_offset $sizing $corner]
        if {$worst eq "" || abs($offset) > abs([lindex $worst 1])} {
            set worst [list $corner $offset]
        }
    }
    lassign $worst corner offset
    set scale 1.0
    set previous [list 1.0 $offset]
    set scale 1.05
    for {set step 0} {$step < 8 && abs($offset) > 1e-5} {incr step} {
        dict set sizing devices load [load_size $pair_current $unit $ibuf $choices $scale]
        set offset [a2_offset $sizing $corner]
        lassign $previous last_scale last_offset
        if {$offset == $last_offset} {
            break
        }
        set next [expr {$scale - $offset * ($scale - $last_scale) / ($offset - $last_offset)}]
        set previous [list $scale $offset]
        set scale [expr {min(1.5, max(0.7, $next))}]
    }
    dict set sizing devices load [load_size $pair_current $unit $ibuf $choices [lindex $previous 0]]
    dict set sizing choices load_scale [lindex $previous 0]
    return [bias_for_gm $sizing $design $target]
}

# the load's size for the pair's current at M5's density times 1 / scale
proc coogm::sizer::load_size {pair_current unit ibuf choices scale} {
    set load [fingers [expr {$scale * $pair_current * [dict get $unit w] / $ibuf}] [dict get $choices mirror_finger]]
    dict set load type pmos
    dict set load l [dict get $unit l]
    return $load
}

# A2's systematic offset at one corner, with the buffers at their nominal levels
proc coogm::sizer::a2_offset {sizing corner} {
    set vdd [dict get $corner vdd]
    set levels [buffers $sizing [dict get $corner name] $vdd]
    return [dict get [ota $sizing [dict get $corner name] $vdd [dict get $levels z2] [dict get $levels z2] \
        [dict get $sizing currents ib]] offset]
}

# the reference current that gives the target gm in A1's place at the design corner
proc coogm::sizer::bias_for_gm {sizing design target} {
    set name [dict get $design name]
    set vdd [dict get $design vdd]
    set levels [buffers $sizing $name $vdd]
    set ib [dict get $sizing currents ib]
    for {set step 0} {$step < 20} {incr step} {
        set a1 [ota $sizing $name $vdd [dict get $levels vref] [dict get $levels z1] $ib]
        set ratio [expr {$target / [dict get $a1 gm]}]
        if {abs($ratio - 1) < 1e-6} {
            break
        }
        set ib [expr {$ib * $ratio}]
    }
    dict set sizing currents ib $ib
    dict set sizing currents tail [dict get $a1 tail_current]
    return $sizing
}

# the figures of a sizing at every corner, with the supply current
proc coogm::sizer::predict {sizing corners} {
    set figures {}
    foreach corner $corners {
        if {[catch {evaluate $sizing $corner} values]} {
            error "corner [dict get $corner name]: $values"
        }
        set supply [expr {2 * [dict get $sizing currents ib] + [dict get $values a1 tail_current]
            + [dict get $values a2 tail_current] + [dict get $values levels buffer_2 current]
            + [dict get $values levels buffer_1 current] + [dict get $sizing bias_current]}]
        dict set values supply_current $supply
        dict set figures [dict get $corner name] $values
    }
    return $figures
}

# size one VDIBA: the shortest pair and least gm/ID that meet every rule at
# every corner. Where no candidate reaches DR-5's loop gain, the one with the
# most loop gain that meets every other rule is taken and its shortfall kept
# under misses; where none meets the other rules, stop with the closest.
proc coogm::sizer::size {spec corners} {
    variable pair_gm_ids
    variable rules

    # the buffer density rule at the design corner, before any search
    set design [design_corner $corners]
    set unit [dict get $spec bias unit]
    set vdd [dict get $design vdd]
    set m5 [row [dict get $design name] pmos [dict get $unit l] [expr {$vdd / 2.0}] 0 id_w \
        [expr {[dict get $spec bias ibuf] / [dict get $unit w]}] [dict get $unit w]]
    set buffer_gm_id [expr {[dict get $m5 gm] / [dict get $m5 ids]}]
    if {$buffer_gm_id < [dict get $rules buffer_gm_id]} {
        error "buffer_gm_id: the buffer finger runs at gm/ID [format %.2f $buffer_gm_id] at [dict get $design name], under [dict get $rules buffer_gm_id]"
    }

    set best ""
    set fallback ""
    set floor [dict get $rules pair_gm_id]
    foreach pair_l [dict get $spec choices pair_lengths] {
        foreach gm_id [lmap value $pair_gm_ids {expr {$value >= $floor ? $value : [continue]}}] {
            set where "pair L $pair_l um, gm/ID $gm_id"
            if {[catch {candidate $spec $corners $pair_l $gm_id} sizing]} {
                set found [list [list reach "$where: $sizing" 0]]
            } elseif {[catch {predict $sizing $corners} figures]} {
                set found [list [list reach "$where: $figures" 0]]
            } else {
                set found {}
                foreach corner $corners {
                    lappend found {*}[misses $sizing [dict get $figures [dict get $corner name]] $corner]
                }
                dict set sizing corners $figures
                dict set sizing choices buffer_gm_id $buffer_gm_id
                set others [lsearch -all -inline -not -index 0 $found loop_gain]
                if {[llength $found] == 0} {
                    dict set sizing misses {}
                    return $sizing
                }
                if {[llength $others] == 0} {
                    dict set sizing misses [lmap miss $found {lindex $miss 1}]
                    set least [tcl::mathfunc::min {*}[lmap miss $found {lindex $miss 2}]]
                    set fallback [more_loop $fallback [list $least $sizing]]
                }
            }
            if {$best eq "" || [llength $found] < [llength [lindex $best 1]]} {
                set best [list $where $found]
            }
        }
    }
    if {$fallback ne ""} {
        return [lindex $fallback 1]
    }
    lassign $best where found
    lassign [lindex $found 0] rule words
    error "$rule: no design meets every rule; the closest, $where, misses [llength $found]: [join [lmap miss $found {lindex $miss 1}] {; }]"
}

# of two {least_loop_gain sizing} pairs the one with more loop gain; the first
# where they are equal, the second where the first is empty
proc coogm::sizer::more_loop {first second} {
    if {$first eq "" || [lindex $second 0] > [lindex $first 0]} {
        return $second
    }
    return $first
}

# the sizing without the table rows: each device's operating figures only
proc coogm::sizer::compact {sizing} {
    dict for {name values} [dict get $sizing corners] {
        foreach buffer {buffer_2 buffer_1} {
            foreach device {m5 m6 replica} {
                dict set values levels $buffer $device [summary [dict get $values levels $buffer $device]]
            }
        }
        dict set values levels target [summary [dict get $values levels target]]
        dict set sizing corners $name $values
    }
    return $sizing
}

# coogm size [-spec FILE] [-out FILE] [-limits FILE] [-corners NAMES] [-tables FOLDER]
proc coogm::sizer::run {args} {
    variable spec_file
    variable sizing_file
    variable folder
    set options [coogm::tables::options "" [dict create -spec $spec_file -out $sizing_file -limits "" -corners "" \
        -tables ""] $args]
    set folder [dict get $options -tables]
    set spec [read_spec [dict get $options -spec]]
    set limits [coogm::limits::corners [dict get $options -limits]]
    set names [dict get $options -corners]
    if {$names eq ""} {
        set names [lmap corner [dict get $limits corners] {dict get $corner name}]
    }
    set corners [lmap name $names {coogm::limits::find $limits $name}]

    set start [clock milliseconds]
    set sizing [compact [size $spec $corners]]
    dict set sizing seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    dict set sizing spec [file normalize [dict get $options -spec]]

    set out [file normalize [dict get $options -out]]
    file mkdir [file dirname $out]
    coogm::tables::write_text $out.part "# generated by bin/coogm size (lib/coogm/sizer.tcl)\n[format_dict $sizing 0]\n"
    file rename -force $out.part $out
    return $out
}

# a nested dict written one key to a line, as far down as values are dicts of dicts
proc coogm::sizer::format_dict {value depth} {
    set pad [string repeat "    " $depth]
    set lines {}
    dict for {key item} $value {
        if {[llength $item] > 1 && [llength $item] % 2 == 0 && [is_nested $item]} {
            lappend lines "$pad[list $key] \{"
            lappend lines [format_dict $item [expr {$depth + 1}]]
            lappend lines "$pad\}"
        } else {
            lappend lines "$pad[list $key] [list $item]"
        }
    }
    return [join $lines \n]
}

proc coogm::sizer::is_nested {value} {
    dict for {key item} $value {
        if {[llength $item] > 1 && [llength $item] % 2 == 0} {
            return 1
        }
    }
    return 0
}

# the sizing dict that coogm size wrote
proc coogm::sizer::load {{path ""}} {
    variable sizing_file
    if {$path eq ""} {
        set path $sizing_file
    }
    if {![file exists $path]} {
        error "no sizing $path (make sizing writes it)"
    }
    set text [coogm::tables::read_text $path]
    if {![string match "# generated by bin/coogm size *" $text]} {
        error "$path does not start with the line of its generator"
    }
    set body [string range $text [string first \n $text] end]
    if {[catch {dict size $body}] || ![dict exists $body corners] || ![dict exists $body devices]} {
        error "$path is not a sizing dict"
    }
    return $body
}

# the printed figure "predict_error_pct = X" for gm_ota: the sizing's A1 gm at
# the corner against the gm_us line of the deck's log, in per cent of the latter
proc coogm::sizer::gm_error {corner log {path ""}} {
    set sizing [load $path]
    if {![dict exists $sizing corners $corner a1 gm]} {
        error "the sizing has no corner '$corner'"
    }
    if {![file exists $log]} {
        error "no log $log"
    }
    set found [regexp -all -inline -line {^gm_us\s*=\s*(\S+)\s*$} [coogm::tables::read_text $log]]
    if {[llength $found] != 2} {
        error "$log holds [expr {[llength $found] / 2}] gm_us lines, not one"
    }
    set simulated [lindex $found 1]
    if {![string is double -strict $simulated] || $simulated <= 0} {
        error "$log gives gm_us as '$simulated'"
    }
    set predicted [expr {1e6 * [dict get $sizing corners $corner a1 gm]}]
    return [format "predict_error_pct = %.4f" [expr {100.0 * ($predicted / $simulated - 1)}]]
}
