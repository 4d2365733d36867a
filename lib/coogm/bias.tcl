package provide coogm::bias 0.1
package require coogm::kit
package require coogm::model
package require coogm::noise
package require coogm::tables

namespace eval coogm::bias {
    # rules of the buffer bias: servo gain in dB, unity-gain window in Hz,
    # phase margin in degrees, offset sigma and saturation margin in V, the
    # gate capacitor's share k, buffer current against its copy and against
    # the sizer's prediction as fractions
    variable rules {
        servo_gain 60.0
        unity_low 3e3
        unity_high 30e3
        phase_margin 60.0
        offset_sigma 1e-3
        margin 0.020
        gate_share 0.05
        buffer_copy 0.05
        buffer_prediction 0.03
    }
}

# one kit device line with its size dict: w and l in um, ng, m
proc coogm::bias::device {name drain gate source bulk type size} {
    set kit [coogm::kit::load ihp-sg13g2]
    set line [format "%s %s %s %s %s %s w=%gu l=%gu" $name $drain $gate $source $bulk \
        [dict get $kit devices $type] [dict get $size w] [dict get $size l]]
    if {[dict exists $size ng] && [dict get $size ng] > 1} {
        append line " ng=[dict get $size ng]"
    }
    if {[dict exists $size m] && [dict get $size m] > 1} {
        append line " m=[dict get $size m]"
    }
    return $line
}

# a stack of equal devices in series from drain to source, one gate; the
# top one keeps the name, the ones under it are NAME_LOWER_2 and on, which
# sit in their linear region by design
proc coogm::bias::stack {name drain gate source bulk type size} {
    set count [expr {[dict exists $size stack] ? [dict get $size stack] : 1}]
    if {$count < 1 || $count != int($count)} {
        error "$name: a stack of '$count' devices"
    }
    if {$count == 1} {
        return [list [device $name $drain $gate $source $bulk $type $size]]
    }
    set lines {}
    set top $drain
    for {set index 1} {$index <= $count} {incr index} {
        set bottom [expr {$index == $count ? $source : "[string tolower [string range $name 1 end]]_$index"}]
        set member [expr {$index == 1 ? $name : "${name}_LOWER_$index"}]
        lappend lines [device $member $top $gate $bottom $bulk $type $size]
        set top $bottom
    }
    return $lines
}

# a role's size dict from the bias design, checked: w and l positive numbers,
# ng, m and stack positive whole numbers where given
proc coogm::bias::size {bias servo role} {
    if {![dict exists $bias $servo $role]} {
        error "the bias design has no $servo.$role"
    }
    set size [dict get $bias $servo $role]
    if {[catch {dict size $size}]} {
        error "bias.$servo.$role is not a dict of sizes"
    }
    foreach key {w l} {
        if {![dict exists $size $key]} {
            error "bias.$servo.$role has no $key"
        }
    }
    dict for {key value} $size {
        if {$key ni {w l ng m stack}} {
            error "bias.$servo.$role has an unknown key $key"
        }
        if {![string is double -strict $value] || $value <= 0 || ($key ni {w l} && $value != int($value))} {
            error "bias.$servo.$role.$key must be a positive [expr {$key in {w l} ? "number" : "whole number"}], got '$value'"
        }
    }
    return $size
}

# the unit finger of M5 and M6 as a size dict
proc coogm::bias::unit {bias} {
    set unit [dict get $bias unit]
    return [dict create w [dict get $unit w] l [dict get $unit l] ng [dict get $unit fingers]]
}

# the folded pMOS stage of a servo from the servo's sizes: pair on PLUS and
# MINUS under a tail on TP, nMOS folds and cascodes on NB and NC, a pMOS
# mirror load with shunt diodes, and the drive against a sink on OUT
proc coogm::bias::folded_stage {bias servo plus minus} {
    set lines {}
    lappend lines [device XTAIL tail TP VDD VDD pmos [size $bias $servo tail]]
    lappend lines [device XPLUS fold_x $plus tail tail pmos [size $bias $servo pair]]
    lappend lines [device XMINUS fold_d $minus tail tail pmos [size $bias $servo pair]]
    lappend lines [device XFOLD_D fold_d NB VSS VSS nmos [size $bias $servo fold]]
    lappend lines [device XFOLD_X fold_x NB VSS VSS nmos [size $bias $servo fold]]
    lappend lines [device XCASCODE_D d NC fold_d VSS nmos [size $bias $servo cascode]]
    lappend lines [device XCASCODE_X x NC fold_x VSS nmos [size $bias $servo cascode]]
    lappend lines [device XLOAD_D d d VDD VDD pmos [size $bias $servo load]]
    lappend lines [device XLOAD_X x d VDD VDD pmos [size $bias $servo load]]
    lappend lines [device XSHUNT_D d d VDD VDD pmos [size $bias $servo shunt]]
    lappend lines [device XSHUNT_X x x VDD VDD pmos [size $bias $servo shunt]]
    lappend lines [device XDRIVE OUT x VDD VDD pmos [size $bias $servo drive]]
    lappend lines {*}[stack XSINK OUT NB VSS VSS nmos [size $bias $servo sink]]
    return $lines
}

# the subcircuits of the buffer bias for a bias design: the bank, both
# servos, both branches and buffer_bias
proc coogm::bias::netlist {bias side} {
    set unit [unit $bias]
    set reference [dict get $bias reference]
    set lines {}

    lappend lines "* servo of buffer 2: pMOS pair folded into nMOS cascodes, pMOS mirror load"
    lappend lines "* with a shunt diode on each side, a pMOS drive and an nMOS sink at VG"
    lappend lines ".subckt servo_p VDD VSS PLUS MINUS OUT NB NC TP"
    lappend lines {*}[folded_stage $bias servo_2 PLUS MINUS]
    lappend lines ".ends"
    lappend lines ""

    lappend lines "* servo of buffer 1: both inputs shifted down by matched nMOS followers on"
    lappend lines "* NB sinks into the folded pMOS stage of servo_p, since T1 and S1 sit at"
    lappend lines "* z2's level, where a pMOS pair's tail has no headroom"
    lappend lines ".subckt servo_shifted VDD VSS PLUS MINUS OUT NB NC TP"
    lappend lines [device XFOLLOW_PLUS VDD PLUS plus_low VSS nmos [size $bias servo_1 follower]]
    lappend lines [device XFOLLOW_MINUS VDD MINUS minus_low VSS nmos [size $bias servo_1 follower]]
    lappend lines [device XSHIFT_PLUS plus_low NB VSS VSS nmos [size $bias servo_1 shift]]
    lappend lines [device XSHIFT_MINUS minus_low NB VSS VSS nmos [size $bias servo_1 shift]]
    lappend lines {*}[folded_stage $bias servo_1 plus_low minus_low]
    lappend lines ".ends"
    lappend lines ""

    lappend lines "* IBUF reference, buffer 1's target and the source cascode gate: the target"
    lappend lines "* is one M5 finger at buffer 2's current density, so T1 sits at z2's level,"
    lappend lines "* and PCAS sits two M5 fingers below VDD"
    lappend lines ".subckt buffer_bank VDD VSS IBUF NB T1 PCAS"
    lappend lines [device XREFERENCE_TOP IBUF IBUF NB VSS nmos $reference]
    lappend lines [device XREFERENCE NB NB VSS VSS nmos $reference]
    lappend lines [device XTARGET T1 T1 VDD VDD pmos $unit]
    lappend lines [device XTARGET_CASCODE T1 IBUF target_sink VSS nmos $reference]
    lappend lines [device XTARGET_SINK target_sink NB VSS VSS nmos $reference]
    lappend lines [device XCASCODE_UPPER K K VDD VDD pmos $unit]
    lappend lines [device XCASCODE_LOWER PCAS PCAS K K pmos $unit]
    lappend lines [device XCASCODE_SINK PCAS NB VSS VSS nmos $reference]
    lappend lines ".ends"
    lappend lines ""

    set gate [format "cap_cmim w=%gu l=%gu" $side $side]
    lappend lines "* bias branch of buffer 2: source copied from the target, replica, servo, C_G"
    lappend lines ".subckt buffer_branch_2 VDD VSS TARGET SENSE S VG NB NC T1 PCAS"
    lappend lines [device XSOURCE source T1 VDD VDD pmos $unit]
    lappend lines [device XSOURCE_CASCODE S PCAS source source pmos $unit]
    lappend lines [device XREPLICA VSS VG S S pmos $unit]
    lappend lines "XSERVO VDD VSS TARGET SENSE VG NB NC T1 servo_p"
    lappend lines "XGATE VG VSS $gate m=[dict get $bias gate_units buffer_2]"
    lappend lines ".ends"
    lappend lines ""
    lappend lines "* bias branch of buffer 1: source copied from the target at its own VDS, replica, servo, C_G"
    lappend lines ".subckt buffer_branch_1 VDD VSS TARGET SENSE S VG NB NC T1"
    lappend lines [device XSOURCE S T1 VDD VDD pmos $unit]
    lappend lines [device XREPLICA VSS VG S S pmos $unit]
    lappend lines "XSERVO VDD VSS TARGET SENSE VG NB NC T1 servo_shifted"
    lappend lines "XGATE VG VSS $gate m=[dict get $bias gate_units buffer_1]"
    lappend lines ".ends"
    lappend lines ""
    lappend lines "* both bias branches from IBUF; the servos sense S through SENSE, which benches may break"
    lappend lines ".subckt buffer_bias VDD VSS IBUF VREF VG1 VG2"
    lappend lines "XBANK VDD VSS IBUF NB T1 PCAS buffer_bank"
    lappend lines "XBRANCH_2 VDD VSS VREF S2 S2 VG2 NB IBUF T1 PCAS buffer_branch_2"
    lappend lines "XBRANCH_1 VDD VSS T1 S1 S1 VG1 NB IBUF T1 buffer_branch_1"
    lappend lines ".ends"
    return [join $lines \n]\n
}

# the kit's mismatch coefficients of both lv devices from its mismatch
# file: threshold in V um, mobility factor in um, width and length in m
proc coogm::bias::mismatch {{path ""}} {
    if {$path eq ""} {
        set path [dict get [coogm::kit::load ihp-sg13g2] models mismatch]
    }
    if {![file exists $path]} {
        error "no mismatch file $path"
    }
    set text [coogm::tables::read_text $path]
    set coefficients {}
    foreach type {nmos pmos} {
        foreach {key name} {vt delvto beta factuo dw dw dl dl} {
            if {![regexp -line "^\\.param\\s+sg13g2_lv_${type}_${name}_mm\\s*=\\s*(\\S+)\\s*\$" $text -> value]
                    || ![string is double -strict $value]} {
                error "$path gives no sg13g2_lv_${type}_${name}_mm"
            }
            dict set coefficients $type $key $value
        }
    }
    return $coefficients
}

# the standard deviation of a device's drain current from the kit's
# mismatch: threshold through gm, mobility, width and length through the
# current, as the kit draws them once for an instance of m devices
proc coogm::bias::current_sigma {coefficients type parameters gm ids} {
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set m [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1.0}]
    set area [expr {$m * $w * $l * 1e12}]
    set c [dict get $coefficients $type]
    set vt [expr {[dict get $c vt] / sqrt($area)}]
    set beta [expr {[dict get $c beta] / sqrt($area)}]
    set relative [expr {hypot(hypot($beta, [dict get $c dw] / $w), [dict get $c dl] / $l)}]
    return [expr {hypot($gm * $vt, $ids * $relative)}]
}

# a small-signal circuit of flattened bias devices at their op values, the
# op's names being prefix and the device's path: held nodes and any further
# nodes given, cap_cmim units as capacitors. Returns {circuit devices}, each
# MOS device as {nodes parameters row type}.
proc coogm::bias::operating_circuit {devices operating prefix side corner held {more {}}} {
    set kit [coogm::kit::load ihp-sg13g2]
    set nodes $more
    dict for {name device} $devices {
        lappend nodes {*}[dict get $device nodes]
    }
    set unknowns [lmap node [lsort -unique $nodes] {expr {[dict exists $held $node] ? [continue] : $node}}]
    set circuit [coogm::model::circuit $unknowns $held]
    set mos {}
    dict for {name device} $devices {
        set parameters [dict get $device parameters]
        if {[dict get $device model] eq [dict get $kit devices mim]} {
            set circuit [coogm::model::capacitor $circuit {*}[dict get $device nodes] \
                [coogm::sizer::mim [expr {int([dict get $parameters m])}] $side $corner]]
            continue
        }
        if {![dict exists $operating devices $prefix$name]} {
            error "no operating values for device $prefix$name"
        }
        set row [dict get $operating devices $prefix$name]
        set circuit [coogm::model::mos $circuit {*}[dict get $device nodes] $row]
        dict set mos $name [dict create nodes [dict get $device nodes] parameters $parameters row $row \
            type [expr {[dict get $device model] eq [dict get $kit devices nmos] ? "nmos" : "pmos"}]]
    }
    return [list $circuit $mos]
}

# the loop of one servo broken at its sense input, as the loop bench breaks
# it: bank and branch, every device at its op values, M6's gate on VG with W
# held by the filter loop, SENSE driven and S the output
proc coogm::bias::loop_circuit {bias side number operating corner gate_load} {
    set text [netlist $bias $side]
    append text ".subckt servo_loop VDD VSS IBUF VREF SENSE\nXBANK VDD VSS IBUF NB T1 PCAS buffer_bank\n"
    if {$number == 2} {
        append text "XBRANCH_2 VDD VSS VREF SENSE S VG NB IBUF T1 PCAS buffer_branch_2\n.ends\n"
    } else {
        append text "XBRANCH_1 VDD VSS T1 SENSE S VG NB IBUF T1 buffer_branch_1\n.ends\n"
    }
    set devices [coogm::noise::flatten [coogm::noise::subcircuits $text] servo_loop]
    set held {vdd {0.0 0.0} vss {0.0 0.0} vref {0.0 0.0} sense {1.0 0.0}}
    lassign [operating_circuit $devices $operating xbias. $side $corner $held] circuit mos
    set circuit [coogm::model::capacitor $circuit vg vss $gate_load]
    return [list $circuit [dict filter $mos key xbranch_$number.xservo.*]]
}

# loop gain S over SENSE, sign turned so that a negative feedback is positive
proc coogm::bias::loop_gain {circuit f} {
    set value [dict get [coogm::model::solve $circuit $f] s]
    return [list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]]
}

# DC gain in dB at 0.1 Hz, the unity-gain frequency and the phase margin
proc coogm::bias::loop_figures {circuit} {
    set gain [coogm::model::magnitude [loop_gain $circuit 0.1]]
    if {$gain <= 1} {
        error "the servo loop gains [format %.3g $gain] at 0.1 Hz"
    }
    set low 0.1
    set high ""
    foreach f {1 10 100 1e3 1e4 1e5 1e6 1e7 1e8} {
        if {[coogm::model::magnitude [loop_gain $circuit $f]] < 1} {
            set high $f
            break
        }
        set low $f
    }
    if {$high eq ""} {
        error "the servo loop gain stays over 1 up to 100 MHz"
    }
    for {set step 0} {$step < 40 && $high / $low > 1.0001} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[coogm::model::magnitude [loop_gain $circuit $middle]] >= 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set unity [expr {sqrt($low * $high)}]
    set phase [expr {[coogm::model::phase [loop_gain $circuit $unity]] * 180 / acos(-1)}]
    return [dict create dc_db [expr {20 * log10($gain)}] unity_hz $unity phase_margin [expr {180 + $phase}]]
}

# the servo's input-referred random offset sigma: each servo device's
# current mismatch carried to S by the loop opened at SENSE, over the gain
# from SENSE to S, both at 0.1 Hz
proc coogm::bias::offset_sigma {circuit servo coefficients} {
    set z [coogm::model::impedances $circuit 0.1 s]
    set gain [coogm::model::magnitude [loop_gain $circuit 0.1]]
    set power 0.0
    dict for {name device} $servo {
        lassign [dict get $device nodes] drain gate source
        set row [dict get $device row]
        set at_drain [expr {[dict exists $z $drain] ? [dict get $z $drain] : {0.0 0.0}}]
        set at_source [expr {[dict exists $z $source] ? [dict get $z $source] : {0.0 0.0}}]
        set transfer [coogm::model::magnitude [coogm::model::sub $at_source $at_drain]]
        set sigma [current_sigma $coefficients [dict get $device type] [dict get $device parameters] \
            [dict get $row gm] [dict get $row ids]]
        set power [expr {$power + ($transfer * $sigma) ** 2}]
    }
    return [expr {sqrt($power) / $gain}]
}

# the bias branches' figures at one corner from the op of the biquad and
# the sizer's figures there: both gate levels, the buffer currents against
# their copies and the prediction, each servo's loop, offset sigma and gate
# share, and the bias device with the least saturation margin
proc coogm::bias::corner_report {sizing corner operating figures coefficients} {
    set bias [dict get $sizing bias]
    set side [dict get $sizing capacitors side]
    set report [dict create gates [dict get $operating gates]]
    foreach buffer {buffer_2 buffer_1} number {2 1} {
        set levels [dict get $figures levels $buffer]
        set current [dict get $operating buffers $buffer]
        dict set report $buffer [dict create current $current \
            copy_error [expr {$current / [dict get $levels copy] - 1}] \
            prediction_error [expr {$current / [dict get $levels current] - 1}]]
        set load [expr {[dict get $levels units] * [dict get $levels m6 cgg]}]
        lassign [loop_circuit $bias $side $number $operating $corner $load] circuit servo
        set loop [loop_figures $circuit]
        dict set loop offset_sigma [offset_sigma $circuit $servo $coefficients]
        dict set loop gate_share [dict get $levels k]
        dict set report servo_$number $loop
    }
    dict set report least_margin [least_margin [dict get $operating devices]]
    dict set report open_noise [open_noise $sizing $corner $operating $figures]
    return $report
}

# the device of the least saturation margin and that margin, the first of
# equals; the lower devices of a stack are left out
proc coogm::bias::least_margin {devices} {
    set least ""
    dict for {name row} $devices {
        if {[regexp {_lower_[0-9]+$} $name]} {
            continue
        }
        if {$least eq "" || [dict get $row margin] < [lindex $least 1]} {
            set least [list $name [dict get $row margin]]
        }
    }
    if {$least eq ""} {
        error "no bias device to judge the saturation margin by"
    }
    return $least
}

# the rules that one corner's bias report misses, each as {rule words value}
proc coogm::bias::misses {report name} {
    variable rules
    set found {}
    foreach buffer {buffer_2 buffer_1} {
        foreach {key limit words} [list copy_error buffer_copy "its copy" prediction_error buffer_prediction "the prediction"] {
            set error [dict get $report $buffer $key]
            if {abs($error) > [dict get $rules $limit]} {
                lappend found [list $limit "$buffer at $name runs [format %+.2f [expr {100 * $error}]] % off $words" $error]
            }
        }
    }
    foreach number {2 1} {
        set loop [dict get $report servo_$number]
        set gain [dict get $loop dc_db]
        if {$gain < [dict get $rules servo_gain]} {
            lappend found [list servo_gain "servo $number at $name gains [format %.1f $gain] dB against [dict get $rules servo_gain]" $gain]
        }
        set unity [dict get $loop unity_hz]
        if {$unity < [dict get $rules unity_low] || $unity > [dict get $rules unity_high]} {
            lappend found [list unity "servo $number at $name crosses unity at [format %.3g [expr {$unity / 1e3}]] kHz, outside [expr {[dict get $rules unity_low] / 1e3}] to [expr {[dict get $rules unity_high] / 1e3}] kHz" $unity]
        }
        set margin [dict get $loop phase_margin]
        if {$margin < [dict get $rules phase_margin]} {
            lappend found [list phase_margin "servo $number at $name has [format %.1f $margin] degrees of phase margin" $margin]
        }
        set sigma [dict get $loop offset_sigma]
        if {$sigma > [dict get $rules offset_sigma]} {
            lappend found [list offset_sigma "servo $number's offset sigma at $name is [format %.3f [expr {1e3 * $sigma}]] mV against [expr {1e3 * [dict get $rules offset_sigma]}] mV" $sigma]
        }
        set share [dict get $loop gate_share]
        if {$share >= [dict get $rules gate_share]} {
            lappend found [list gate_share "C_G of servo $number at $name leaves k at [format %.4f $share] against [dict get $rules gate_share]" $share]
        }
    }
    lassign [dict get $report least_margin] device margin
    if {$margin < [dict get $rules margin]} {
        lappend found [list saturation "$device at $name has [format %.1f [expr {1e3 * $margin}]] mV over VDSAT" $margin]
    }
    return $found
}

# stop when a servo's unity-gain frequency leaves the window at a corner:
# in a loop whose pole on C_G dominates, the frequency goes as 1 / C_G, so
# the error names the C_G units that would put every corner inside, or the
# narrowest window that the area budget allows
proc coogm::bias::window {sizing corners} {
    variable rules
    set low [dict get $rules unity_low]
    set high [dict get $rules unity_high]
    foreach number {2 1} {
        set units [dict get $sizing bias gate_units buffer_$number]
        set budget [dict get $sizing bias gate_budget buffer_$number]
        set values [lmap corner $corners {
            dict get $sizing bias_report [dict get $corner name] servo_$number unity_hz
        }]
        set least [tcl::mathfunc::min {*}$values]
        set most [tcl::mathfunc::max {*}$values]
        if {$least >= $low && $most <= $high} {
            continue
        }
        set fewest [expr {int(ceil($units * $most / $high - 1e-9))}]
        set greatest [expr {int(floor($units * $least / $low + 1e-9))}]
        set words [format "servo %d crosses unity at %.3g to %.3g kHz with %d units of C_G" $number \
            [expr {$least / 1e3}] [expr {$most / 1e3}] $units]
        if {$fewest <= min($greatest, $budget)} {
            error "unity: $words; $fewest to [expr {min($greatest, $budget)}] units would put every corner in [expr {$low / 1e3}] to [expr {$high / 1e3}] kHz"
        }
        set best [expr {max(1, min($budget, int(round($units * sqrt($least * $most / ($low * $high))))))}]
        error "unity: $words, and no C_G within the budget of $budget units puts every corner in [expr {$low / 1e3}] to [expr {$high / 1e3}] kHz; the best, $best units, gives [format %.3g [expr {$least * $units / $best / 1e3}]] to [format %.3g [expr {$most * $units / $best / 1e3}]] kHz"
    }
}

# the bias branches' noise at each open W from 10 kHz to 20 MHz, as the
# buffer noise bench sees it: Z held at AC ground, 1.24 pF on W, M5 and M6
# from the sizer's table rows, every bias device at its op values and a
# noise source; returns {buffer_2 V buffer_1 V}
proc coogm::bias::open_noise {sizing corner operating figures {load 1.24e-12}} {
    set side [dict get $sizing capacitors side]
    set text [netlist [dict get $sizing bias] $side]
    append text ".subckt open_w VDD VSS IBUF VREF\nXBIAS VDD VSS IBUF VREF VG1 VG2 buffer_bias\n.ends\n"
    set devices [coogm::noise::flatten [coogm::noise::subcircuits $text] open_w]
    set held {vdd {0.0 0.0} vss {0.0 0.0} vref {0.0 0.0} z2 {0.0 0.0} z1 {0.0 0.0}}
    lassign [operating_circuit $devices $operating "" $side $corner $held {w2 w1}] circuit mos
    set sources [lmap {name device} $mos {
        set row [dict get $device row]
        lassign [dict get $device nodes] drain gate source
        list $name bias $drain $source [dict get $row sid] [dict get $row sfl]
    }]
    foreach buffer {buffer_2 buffer_1} w {w2 w1} z {z2 z1} gate {vg2 vg1} {
        set levels [dict get $figures levels $buffer]
        set units [dict get $levels units]
        set shared [dict get $levels junction]
        set circuit [coogm::model::mos $circuit $w $z vdd vdd [dict get $levels m5] $units $shared]
        set circuit [coogm::model::mos $circuit vss $gate $w $w [dict get $levels m6] $units $shared]
        set circuit [coogm::model::capacitor $circuit $w vss $load]
    }
    set band [coogm::noise::band 1e4 2e7 10]
    set result {}
    foreach buffer {buffer_2 buffer_1} w {w2 w1} {
        dict set result $buffer [dict get [coogm::noise::totals [coogm::noise::densities $circuit $sources $band $w]] total]
    }
    return $result
}
