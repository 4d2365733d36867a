package provide coogm::sizer 0.1
package require coogm::tables
package require coogm::limits
package require coogm::model
package require coogm::kit

namespace eval coogm::sizer {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable spec_file [file join $root specs vdiba_biquad.tcl]
    variable sizing_file [file join $root build sizing vdiba_biquad.tcl]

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
    variable kit ""
}

# the kit, read once: the model asks for its MIM and diffusion figures at
# every frequency it solves
proc coogm::sizer::kit {} {
    variable kit
    if {$kit eq ""} {
        set kit [coogm::kit::load ihp-sg13g2]
    }
    return $kit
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

    set keys {{buffers buffer_2} {buffers buffer_1} f0 supply_current {loads buffer_2} {loads buffer_1}
        {bias ibuf} {bias unit w} {bias unit l} {bias unit fingers} {bias gate_units buffer_2} {bias gate_units buffer_1}
        {bias current} {bias reference w} {bias reference l} {bias gate_budget buffer_2} {bias gate_budget buffer_1} {capacitors side} {choices tail_ratio} {choices tail_length} {choices tail_gm_id}
        {choices pair_lengths} {choices pair_finger} {choices mirror_finger}}
    if {[dict exists $spec biquad]} {
        set keys [list {biquad f0} {biquad q} {noise limit} {noise low} {noise high} {noise margin} {rows f0_nominal} {rows q} \
            {estimate ota_excess} {estimate pmos_gamma} {estimate flicker} {estimate bias} {*}$keys]
    } else {
        set keys [list {ota gm} {*}$keys]
    }
    foreach key $keys {
        if {[catch {dict get $spec {*}$key} value]} {
            error "$path: the spec has no [join $key .]"
        }
        foreach number $value {
            if {![string is double -strict $number] || $number < 0 || ($number == 0 && [lindex $key 0] ne "loads")} {
                error "$path: [join $key .] must be a positive number, got '$value'"
            }
        }
    }
    if {[dict exists $spec biquad] && [catch {dict get $spec rows gain_dc_db} value]} {
        error "$path: the spec has no rows.gain_dc_db"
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

# the drain area of a device of w um in fingers over that of single fingers,
# as the kit's subcircuit sets AD: shared diffusions for an even count
proc coogm::sizer::junction {device} {
    set kit [kit]
    set z1 [dict get $kit diffusion z1]
    set z2 [dict get $kit diffusion z2]
    set count [dict get $device fingers]
    if {$count % 2 == 0} {
        return [expr {$z2 / 2.0 / $z1}]
    }
    return [expr {($z1 + ($count - 1) / 2.0 * $z2) / ($count * $z1)}]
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
        dict set result $name [dict create units $units junction [junction $unit] current [expr {$units * [dict get $m6 ids]}] \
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
    set shared [dict get $buffer junction]
    set drain_5 [expr {$units * $shared * ([dict get $m5 cdd] - [dict get $m5 cgd])}]
    set drain_6 [expr {$units * $shared * ([dict get $m6 cdd] - [dict get $m6 cgd])}]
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
            mirror [summary $mirror_out] tail [summary $tail_row] reference [summary $reference_row]] \
        rows [dict create plus $pair_diode minus $pair_out load_diode $load_row load_out $mirror_out tail $tail_row reference $reference_row]]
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
        set gate [mim [dict get $sizing capacitors gate_$buffer] [dict get $sizing capacitors side] $corner]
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
    set sizing [dict create f0 [dict get $spec f0] loads [dict get $spec loads] \
        supply_limit [dict get $spec supply_current] bias_current [dict get $spec bias current]]
    dict set sizing capacitors side [dict get $spec capacitors side]
    foreach buffer {buffer_2 buffer_1} {
        dict set sizing capacitors gate_$buffer [dict get $spec bias gate_units $buffer]
    }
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
    dict set sizing pair_current $pair_current
    dict set sizing gm_target $target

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

# the VDD current of one corner's figures: both reference currents, both
# tails, both buffers and the bias's own current
proc coogm::sizer::supply {sizing figures} {
    return [expr {2 * [dict get $sizing currents ib] + [dict get $figures a1 tail_current]
        + [dict get $figures a2 tail_current] + [dict get $figures levels buffer_2 current]
        + [dict get $figures levels buffer_1 current] + [dict get $sizing bias_current]}]
}

# the figures of a sizing at every corner, with the supply current
proc coogm::sizer::predict {sizing corners} {
    set figures {}
    foreach corner $corners {
        if {[catch {evaluate $sizing $corner} values]} {
            error "corner [dict get $corner name]: $values"
        }
        dict set values supply_current [supply $sizing $values]
        dict set figures [dict get $corner name] $values
    }
    return $figures
}

# size one VDIBA: the shortest pair and least gm/ID that meet every rule at
# every corner. Where no candidate reaches DR-5's loop gain, the one with the
# most loop gain that meets every other rule is taken and its shortfall kept
# under misses; where none meets the other rules, stop with the closest.
proc coogm::sizer::size {spec corners {gm_ids ""}} {
    variable pair_gm_ids
    variable rules
    if {$gm_ids eq ""} {
        set gm_ids $pair_gm_ids
    }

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
        foreach gm_id [lmap value $gm_ids {expr {$value >= $floor ? $value : [continue]}}] {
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
        foreach role {a1 a2 a2_step} {
            dict unset values $role rows
        }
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
    if {[dict exists $spec biquad]} {
        set sizing [compact [size_biquad $spec $corners [file join [file dirname [file normalize [dict get $options -out]]] work]]]
    } else {
        set sizing [compact [size $spec $corners]]
    }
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
    set simulated [log_value $log gm_us]
    set predicted [expr {1e6 * [dict get $sizing corners $corner a1 gm]}]
    return [format "predict_error_pct = %.4f" [expr {100.0 * ($predicted / $simulated - 1)}]]
}

# the one positive number that a log prints as "name = number"
proc coogm::sizer::log_value {log name} {
    if {![file exists $log]} {
        error "no log $log"
    }
    set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" [coogm::tables::read_text $log]]
    if {[llength $found] != 2} {
        error "$log holds [expr {[llength $found] / 2}] $name lines, not one"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || $value <= 0} {
        error "$log gives $name as '$value'"
    }
    return $value
}

# the capacitance of a number of cap_cmim units at a corner: area and
# perimeter terms of the kit's model, its corner factor and temperature terms
proc coogm::sizer::mim {units side corner} {
    set kit [kit]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    set scale [dict get $kit mim corners $cap]
    set area [expr {$side * $side * [dict get $kit mim area_ff_um2] * $scale}]
    set edge [expr {4 * $side * [dict get $kit mim perimeter_ff_um]}]
    set t [expr {[dict get $corner temp] - 27.0}]
    set drift [expr {1 + [dict get $kit mim tc1] * $t + [dict get $kit mim tc2] * $t * $t}]
    return [expr {$units * ($area + $edge) * 1e-15 * $drift}]
}

# the biquad's small-signal circuit at one corner from the VDIBA figures of
# that corner, with VIN3 driven and VIN1, VIN2 at AC ground; held_gates puts
# VG1 and VG2 on AC ground, as the servos hold them far under their unity gain
proc coogm::sizer::biquad_circuit {sizing figures corner held_gates} {
    set unknowns {out z1 w1 z2 s1 d1 s2 d2}
    set held {vin3 {1.0 0.0}}
    foreach node {gnd vdd nb vin1 vin2} {
        dict set held $node {0.0 0.0}
    }
    if {$held_gates} {
        dict set held vg1 {0.0 0.0}
        dict set held vg2 {0.0 0.0}
    } else {
        lappend unknowns vg1 vg2
    }
    set circuit [coogm::model::circuit $unknowns $held]

    # the OTAs: A1 from VIN3 and OUT into z1, A2 from w1 and z2 into z2
    set devices [dict get $sizing devices]
    foreach name {pair load tail unit} {
        set $name [junction [dict get $devices $name]]
    }
    foreach role {a1 a2} plus {vin3 w1} minus {out z2} z {z1 z2} source {s1 s2} diode {d1 d2} {
        set rows [dict get $figures $role rows]
        set circuit [coogm::model::mos $circuit $diode $plus $source gnd [dict get $rows plus] 1 $pair]
        set circuit [coogm::model::mos $circuit $z $minus $source gnd [dict get $rows minus] 1 $pair]
        set circuit [coogm::model::mos $circuit $diode $diode vdd vdd [dict get $rows load_diode] 1 $load]
        set circuit [coogm::model::mos $circuit $z $diode vdd vdd [dict get $rows load_out] 1 $load]
        set circuit [coogm::model::mos $circuit $source nb gnd gnd [dict get $rows tail] 1 $tail]
    }

    # the buffers, each M6 in its own well on W, and their gates' capacitors
    set side [dict get $sizing capacitors side]
    foreach buffer {buffer_1 buffer_2} z {z1 z2} w {w1 out} gate {vg1 vg2} {
        set levels [dict get $figures levels $buffer]
        set units [dict get $levels units]
        set circuit [coogm::model::mos $circuit $w $z vdd vdd [dict get $levels m5] $units $unit]
        set circuit [coogm::model::mos $circuit gnd $gate $w $w [dict get $levels m6] $units $unit]
        set circuit [coogm::model::capacitor $circuit $gate gnd [dict get $levels replica cgg]]
        set circuit [coogm::model::capacitor $circuit $gate gnd \
            [mim [dict get $sizing capacitors gate_$buffer] $side $corner]]
    }

    # C1 and C2 with their top plates on the z nodes, and OUT's load
    set circuit [coogm::model::capacitor $circuit z1 vin1 [mim [dict get $sizing capacitors c1] $side $corner]]
    set circuit [coogm::model::capacitor $circuit z2 vin2 [mim [dict get $sizing capacitors c2] $side $corner]]
    return [coogm::model::capacitor $circuit out gnd [dict get $sizing loads buffer_2]]
}

# OUT over VIN3 of the model at frequency f
proc coogm::sizer::response {sizing figures corner f} {
    set held [expr {$f < 1e4}]
    return [dict get [coogm::model::solve [biquad_circuit $sizing $figures $corner $held] $f] out]
}

# f0 where the LP phase lies 90 degrees from its phase at 1 kHz, Q as the
# gain there over the gain at 1 kHz, and that gain in dB
proc coogm::sizer::lp_figures {sizing figures corner} {
    set reference [response $sizing $figures $corner 1e3]
    set start [coogm::model::phase $reference]
    set quarter [expr {acos(0)}]
    set low 1e5
    set high 2e7
    foreach end {low high} {
        set lag [expr {$start - [coogm::model::phase [response $sizing $figures $corner [set $end]]]}]
        if {$lag < 0} {
            set lag [expr {$lag + 4 * $quarter}]
        }
        set $end.lag $lag
    }
    if {${low.lag} >= $quarter || ${high.lag} <= $quarter} {
        error "the LP phase at [dict get $corner name] does not pass 90 degrees between 100 kHz and 20 MHz"
    }
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set lag [expr {$start - [coogm::model::phase [response $sizing $figures $corner $middle]]}]
        if {$lag < 0} {
            set lag [expr {$lag + 4 * $quarter}]
        }
        if {$lag < $quarter} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high / $low < 1 + 1e-7} {
            break
        }
    }
    set f0 [expr {sqrt($low * $high)}]
    set gain [coogm::model::magnitude $reference]
    set peak [coogm::model::magnitude [response $sizing $figures $corner $f0]]
    return [dict create f0 $f0 q [expr {$peak / $gain}] gain_dc_db [expr {20 * log10($gain)}]]
}

# the VDIBA figures and the LP figures at one corner with IB1 = IB2 = ib
proc coogm::sizer::at_bias {sizing corner ib} {
    dict set sizing currents ib $ib
    set figures [evaluate $sizing $corner]
    dict set figures supply_current [supply $sizing $figures]
    return [dict create figures $figures lp [lp_figures $sizing $figures $corner]]
}

# the IB that puts the model's f0 at a frequency at one corner, by secant steps in log IB
proc coogm::sizer::bias_for_f0 {sizing corner f0 {ib ""}} {
    if {$ib eq ""} {
        set ib [dict get $sizing currents ib]
    }
    set result [at_bias $sizing $corner $ib]
    set error [expr {log([dict get $result lp f0] / $f0)}]
    set previous [list $ib $error]
    set ib [expr {$ib * exp(-1.6 * $error)}]
    for {set step 0} {$step < 12} {incr step} {
        set result [at_bias $sizing $corner $ib]
        set error [expr {log([dict get $result lp f0] / $f0)}]
        if {abs($error) < 1e-5} {
            return [list $ib $result]
        }
        lassign $previous last last_error
        if {$error == $last_error} {
            break
        }
        set next [expr {exp(log($ib) - $error * (log($ib) - log($last)) / ($error - $last_error))}]
        set previous [list $ib $error]
        set ib [expr {min(4 * $ib, max($ib / 4, $next))}]
    }
    error "no IB puts f0 at [format %.4g $f0] Hz at [dict get $corner name]; the last gave [format %.4g [dict get $result lp f0]] Hz"
}

# C2 of the first noise estimate: each OTA as kT/C times the budget's excess
# factor with C1 = C2 / Q^2, buffer 2's thermal noise flat from f0 to the
# band's top, buffer 1's over the band-pass's noise bandwidth, and the
# budget's flicker and bias shares, all within the margin of the limit
proc coogm::sizer::first_c2 {spec} {
    set kt [expr {1.380649e-23 * 300.15}]
    set pi 3.141592653589793
    set f0 [dict get $spec biquad f0]
    set q [dict get $spec biquad q]
    set estimate [dict get $spec estimate]
    set gamma [dict get $estimate pmos_gamma]
    set buffer_2 [expr {4 * $kt * $gamma * 2 / [dict get $spec buffers buffer_2] * ([dict get $spec noise high] - $f0)}]
    set buffer_1 [expr {4 * $kt * $gamma * 2 / [dict get $spec buffers buffer_1] * $pi / 2 * $f0 / $q}]
    set target [expr {[dict get $spec noise limit] * [dict get $spec noise margin]}]
    set left [expr {$target * $target - $buffer_2 - $buffer_1 - [dict get $estimate flicker] ** 2 - [dict get $estimate bias] ** 2}]
    if {$left <= 0} {
        error "lp_noise: the buffers, flicker and bias alone come to [format %.1f [expr {1e6 * sqrt($target * $target - $left)}]] uV against [format %.1f [expr {1e6 * $target}]] uV"
    }
    return [expr {$kt * [dict get $estimate ota_excess] * (1 + $q * $q) / $left}]
}

# the rows that the LP predictions miss at a corner, each as {row words value}
proc coogm::sizer::row_misses {spec name nominal tuned design} {
    set misses {}
    set rows [dict get $spec rows]
    set checks [list q [dict get $nominal lp q] gain_dc_db [dict get $nominal lp gain_dc_db]]
    if {$design} {
        lappend checks f0_nominal [dict get $nominal lp f0]
    }
    foreach {row value} $checks {
        lassign [dict get $rows $row] low high
        if {$value < $low || $value > $high} {
            lappend misses [list lp_$row "the $row at $name is [format %.4g $value] against $low to $high" $value]
        }
    }
    foreach {label result} [list nominal $nominal tuned $tuned] {
        set supply [dict get $result figures supply_current]
        if {$supply > [dict get $spec supply_current]} {
            lappend misses [list supply_current "the supply current at $name, $label bias, is [format %.1f [expr {1e6 * $supply}]] uA" $supply]
        }
    }
    return $misses
}

# C1 units for the target Q at the design corner, with IB set there for f0;
# Q falls as the square root of C1. Returns the sizing with c1 and ib set.
proc coogm::sizer::predistort {sizing design f0 q} {
    set c1 [dict get $sizing capacitors c1]
    set tried {}
    for {set step 0} {$step < 6} {incr step} {
        dict set sizing capacitors c1 $c1
        lassign [bias_for_f0 $sizing $design $f0] ib result
        dict set tried $c1 [list $ib [dict get $result lp q] [dict get $result figures a1 gm]]
        set next [expr {max(1, int(round($c1 * ([dict get $result lp q] / $q) ** 2)))}]
        if {[dict exists $tried $next]} {
            break
        }
        set c1 $next
    }
    set c1 [lindex [lsort -real -index 1 [lmap {units values} $tried {
        list $units [expr {abs([lindex $values 1] - $q)}]
    }]] 0 0]
    dict set sizing capacitors c1 $c1
    lassign [dict get $tried $c1] ib - gm
    dict set sizing currents ib $ib
    dict set sizing gm $gm
    return $sizing
}

# A2's offsets at every corner, at the nominal IB and at each corner's tuned IB
proc coogm::sizer::range_offsets {sizing corners tuned} {
    set offsets {}
    foreach corner $corners {
        foreach ib [list [dict get $sizing currents ib] [dict get $tuned [dict get $corner name]]] {
            dict set sizing currents ib $ib
            lappend offsets [a2_offset $sizing $corner]
        }
    }
    return $offsets
}

# the load's width over the tuning range: A2's offsets, which move buffer 1,
# centred between the largest and the least over every corner at the nominal
# and at the tuned bias
proc coogm::sizer::load_over_range {sizing corners tuned choices} {
    set pair_current [dict get $sizing pair_current]
    set unit [dict get $sizing devices unit]
    set ibuf [dict get $sizing currents ibuf]
    set scale [dict get $sizing choices load_scale]
    set previous ""
    for {set step 0} {$step < 6} {incr step} {
        dict set sizing devices load [load_size $pair_current $unit $ibuf $choices $scale]
        set offsets [range_offsets $sizing $corners $tuned]
        set centre [expr {([tcl::mathfunc::max {*}$offsets] + [tcl::mathfunc::min {*}$offsets]) / 2.0}]
        if {abs($centre) < 2e-5} {
            break
        }
        if {$previous eq ""} {
            set next [expr {$scale * 1.1}]
        } else {
            lassign $previous last last_centre
            if {$centre == $last_centre} {
                break
            }
            set next [expr {$scale - $centre * ($scale - $last) / ($centre - $last_centre)}]
        }
        set previous [list $scale $centre]
        set scale [expr {min(2.0, max(0.6, $next))}]
    }
    dict set sizing devices load [load_size $pair_current $unit $ibuf $choices $scale]
    dict set sizing choices load_scale $scale
    dict set sizing range_offsets [range_offsets $sizing $corners $tuned]
    return $sizing
}

# the biquad at a C2 of so many units: the VDIBA sized for the gm that the
# ideal equations ask, then C1 predistorted so that the model's Q is the
# target at the design corner with IB set for f0 there; the VDIBA is sized
# again for the gm that this IB gives, until the two agree within 1 %, and its
# load is then set over the tuning range. Last, the predictions at every
# corner at the nominal bias and at the bias that gives f0, and the noise at
# OUT at the nominal bias. Returns {sizing rows}, rows being the LP and
# supply rows that the predictions miss.
proc coogm::sizer::biquad_at {spec corners c2 work} {
    package require coogm::noise
    package require coogm::bias
    set design [design_corner $corners]
    set side [dict get $spec capacitors side]
    set unit [mim 1 $side $design]
    set f0 [dict get $spec biquad f0]
    set q [dict get $spec biquad q]

    set c1 [expr {max(1, int(round($c2 / ($q * $q))))}]
    set gm [expr {2 * 3.141592653589793 * $f0 * $unit * sqrt($c1 * $c2)}]
    set step_spec [dict replace $spec ota [dict create gm $gm]]
    set gm_ids ""
    for {set round 0} {$round < 4} {incr round} {
        set sizing [size $step_spec $corners $gm_ids]
        dict set sizing capacitors c2 $c2
        dict set sizing capacitors c1 $c1
        set sizing [predistort $sizing $design $f0 $q]
        set c1 [dict get $sizing capacitors c1]
        set change [expr {[dict get $sizing gm] / [dict get $step_spec ota gm] - 1}]
        if {abs($change) < 0.01} {
            break
        }
        # the next round keeps the chosen pair and asks for the gm that f0 needs
        dict set step_spec ota gm [dict get $sizing gm]
        dict set step_spec choices pair_lengths [dict get $sizing choices pair_l]
        set gm_ids [dict get $sizing choices pair_gm_id]
    }

    # the load over the tuning range, then C1 and IB again for it
    set tuned {}
    foreach corner $corners {
        dict set tuned [dict get $corner name] [lindex [bias_for_f0 $sizing $corner $f0] 0]
    }
    set sizing [load_over_range $sizing $corners $tuned [dict get $spec choices]]
    set sizing [predistort $sizing $design $f0 $q]
    set ib [dict get $sizing currents ib]

    # the predictions and the VDIBA's rules again at the nominal bias
    set predictions {}
    set figures {}
    set misses {}
    foreach corner $corners {
        set name [dict get $corner name]
        set nominal [at_bias $sizing $corner $ib]
        lassign [bias_for_f0 $sizing $corner $f0 $ib] tuned_ib tuned
        dict set figures $name [dict get $nominal figures]
        dict set predictions $name [dict create nominal [dict get $nominal lp] \
            nominal_supply [dict get $nominal figures supply_current] tuned_ib $tuned_ib tuned [dict get $tuned lp] \
            tuned_supply [dict get $tuned figures supply_current] \
            tuned_buffers [dict create buffer_2 [dict get $tuned figures levels buffer_2 current] \
                buffer_1 [dict get $tuned figures levels buffer_1 current]]]
        lappend misses {*}[row_misses $spec $name $nominal $tuned [expr {$name eq [dict get $design name]}]]
        lappend misses {*}[misses $sizing [dict get $nominal figures] $corner]
        foreach buffer {buffer_2 buffer_1} {
            set copy [dict get $tuned figures levels $buffer copy]
            set error [expr {[dict get $tuned figures levels $buffer current] / $copy - 1}]
            if {abs($error) > [dict get $coogm::sizer::rules buffer_copy]} {
                lappend misses [list buffer_current "$buffer at $name, tuned bias, runs [format %+.2f [expr {100 * $error}]] % off its copy" $error]
            }
        }
    }
    dict set sizing capacitors c1_f [mim [dict get $sizing capacitors c1] $side $design]
    dict set sizing capacitors c2_f [mim $c2 $side $design]
    dict set sizing biquad [dict get $spec biquad]

    # the noise at OUT and the bias branches' figures, with the bias devices
    # from an op of this sizing's netlist
    dict set sizing bias [dict get $spec bias]
    set folder [file join $work c2_$c2]
    set bias_text [coogm::bias::netlist [dict get $sizing bias] $side]
    set operating [coogm::noise::bias_operating $sizing $corners $folder $bias_text]
    set text [coogm::tables::read_text [file join $folder vdiba_biquad.spice]]
    set band [dict get $spec noise]
    set coefficients [coogm::bias::mismatch]
    foreach corner $corners {
        set name [dict get $corner name]
        dict set predictions $name noise [coogm::noise::predict $sizing [dict get $figures $name] \
            [dict get $operating $name] $corner $text [dict get $band low] [dict get $band high]]
        dict set sizing bias_devices $name [dict map {device row} [dict get $operating $name devices] {
            dict filter $row key ids gm gds sid sfl margin
        }]
        set report [coogm::bias::corner_report $sizing $corner [dict get $operating $name] [dict get $figures $name] $coefficients]
        dict set sizing bias_report $name $report
        lappend misses {*}[coogm::bias::misses $report $name]
    }
    coogm::bias::window $sizing $corners
    set target [expr {[dict get $band limit] * [dict get $band margin]}]
    lassign [noisiest $predictions] worst_corner worst
    if {$worst > $target} {
        lappend misses [list lp_noise "the noise at $worst_corner is [format %.1f [expr {1e6 * $worst}]] uV against [format %.1f [expr {1e6 * $target}]] uV" $worst]
    }

    dict set sizing corners $figures
    dict set sizing predictions $predictions
    dict set sizing misses [lmap miss $misses {lindex $miss 1}]
    return [list $sizing [lsearch -all -inline -regexp -index 0 $misses {^(lp_|supply_current)}]]
}

# the corner with the most predicted noise at OUT, and that noise; the first of equals
proc coogm::sizer::noisiest {predictions} {
    set worst ""
    dict for {name values} $predictions {
        set total [dict get $values noise total]
        if {$worst eq "" || $total > [lindex $worst 1]} {
            set worst [list $name $total]
        }
    }
    return $worst
}

# the C2 that the noise at the worst corner asks, in units, from the noise at
# c2 units: the OTA and tail groups scale as 1 / C, since gm and currents
# follow C; the buffers and the bias stay
proc coogm::sizer::c2_for_noise {noise c2 target} {
    set scaled 0.0
    set fixed 0.0
    dict for {group value} [dict get $noise groups] {
        if {$group in {ota_1 ota_2 tails}} {
            set scaled [expr {$scaled + $value * $value}]
        } else {
            set fixed [expr {$fixed + $value * $value}]
        }
    }
    set left [expr {$target * $target - $fixed}]
    if {$left <= 0} {
        error "lp_noise: the buffers and the bias alone give [format %.1f [expr {1e6 * sqrt($fixed)}]] uV against [format %.1f [expr {1e6 * $target}]] uV"
    }
    return [expr {max(1, int(ceil($c2 * $scaled / $left - 1e-9)))}]
}

# size the biquad: the least C2 whose predicted noise at the worst corner
# stays within the spec's margin of the limit while every LP and supply row
# holds. The first noise estimate gives the first C2, the noise model's groups
# the next; each C2 tried is a whole biquad sizing.
proc coogm::sizer::size_biquad {spec corners work} {
    set design [design_corner $corners]
    set unit [mim 1 [dict get $spec capacitors side] $design]
    set band [dict get $spec noise]
    set target [expr {[dict get $band limit] * [dict get $band margin]}]
    set c2 [expr {int(ceil([first_c2 $spec] / $unit - 1e-9))}]

    set tried {}
    set raised 0
    for {set attempt 0} {$attempt < 6} {incr attempt} {
        lassign [biquad_at $spec $corners $c2 $work] sizing rows
        set worst_corner [lindex [noisiest [dict get $sizing predictions]] 0]
        dict set tried $c2 [list $sizing $rows]
        set others [lsearch -all -inline -not -index 0 $rows lp_noise]
        if {[llength $rows] == 0} {
            set next [expr {min($c2 - 1, [c2_for_noise [dict get $sizing predictions $worst_corner noise] $c2 $target])}]
            if {$next < 1 || [dict exists $tried $next]} {
                break
            }
        } elseif {[llength $others] == 0} {
            set next [expr {max($c2 + 1, [c2_for_noise [dict get $sizing predictions $worst_corner noise] $c2 $target])}]
        } elseif {[lsearch -index 0 $others supply_current] >= 0 || $raised} {
            break
        } else {
            set next [expr {$c2 + 2}]
            set raised 1
        }
        if {[dict exists $tried $next]} {
            break
        }
        set c2 $next
    }

    set met [lsort -integer [lmap {units result} $tried {
        expr {[llength [lindex $result 1]] == 0 ? $units : [continue]}
    }]]
    if {[llength $met]} {
        set chosen [lindex $met 0]
        set sizing [lindex [dict get $tried $chosen] 0]
        foreach units [lsort -integer [dict keys $tried]] {
            lassign [dict get $tried $units] tried_sizing tried_rows
            lassign [noisiest [dict get $tried_sizing predictions]] noisiest_corner noisiest
            dict set sizing c2_tried $units [dict create rows [expr {[llength $tried_rows] ? "missed" : "met"}] \
                noise $noisiest corner $noisiest_corner]
        }
        return $sizing
    }
    set best [lindex [lsort -integer -index 0 [lmap {units result} $tried {
        list [llength [lindex $result 1]] $units
    }]] 0 1]
    set rows [lindex [dict get $tried $best] 1]
    error "[lindex $rows 0 0]: no C2 meets every row; with $best units of C2: [join [lmap miss $rows {lindex $miss 1}] {; }]"
}
