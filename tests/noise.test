source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require coogm::noise
package require coogm::bias

set sizing [coogm::sizer::load]
set limits [coogm::limits::corners]
set corners [dict get $limits corners]
set names [lmap corner $corners {dict get $corner name}]
set pi [expr {acos(-1)}]

# one node with a conductance and a capacitor to ground, and a noise current into it
proc rc_node {g c} {
    set circuit [coogm::model::circuit {out} {gnd {0.0 0.0}}]
    set circuit [coogm::model::conductance $circuit out gnd $g]
    return [coogm::model::capacitor $circuit out gnd $c]
}

# the model

test noise-1.1 {a thermal source through a known RC transfer integrates to the hand figure within 0.2 %} -body {
    set g 1e-4
    set c 1e-9
    set density 1e-22
    set corner [expr {$g / (2 * $pi * $c)}]
    set hand [expr {sqrt($density / ($g * $g) * $corner * (atan(1e6 / $corner) - atan(1e3 / $corner)))}]
    set sources [list [list one only out gnd $density 0.0]]
    set model [coogm::noise::totals [coogm::noise::densities [rc_node $g $c] $sources [coogm::noise::band 1e3 1e6 20]]]
    puts [format "RC node: model %.6g V, hand %.6g V" [dict get $model total] $hand]
    expr {abs([dict get $model total] / $hand - 1) < 0.002}
} -result 1

test noise-1.2 {a flicker source through a conductance integrates to K ln(f2 / f1) / g^2} -body {
    set sources [list [list one only out gnd 0.0 1e-18]]
    set model [coogm::noise::totals [coogm::noise::densities [rc_node 1e-4 0.0] $sources [coogm::noise::band 1e3 1e6 5]]]
    set hand [expr {sqrt(1e-18 * log(1e3) / 1e-8)}]
    expr {abs([dict get $model total] / $hand - 1) < 1e-9}
} -result 1

test noise-1.3 {of two sources of unequal size the larger is dominant, in either order} -body {
    set circuit [rc_node 1e-4 1e-12]
    set band [coogm::noise::band 1e4 1e6 10]
    set found {}
    foreach sources [list [list {a first out gnd 1e-22 0} {b second out gnd 4e-22 0}] \
            [list {a first out gnd 4e-22 0} {b second out gnd 1e-22 0}]] {
        set model [coogm::noise::totals [coogm::noise::densities $circuit $sources $band]]
        lappend found [dict get $model dominant] \
            [format %.4f [expr {[dict get $model groups second] / [dict get $model groups first]}]]
    }
    set found
} -result {second 2.0000 first 0.5000}

test noise-1.4 {a biquad device with no sized row fails naming it} -body {
    refusal {coogm::noise::sized_row {} xa3.xota.xplus}
} -result {no sized row for device xa3.xota.xplus}

test noise-1.5 {a device in no group of the split fails naming it} -body {
    refusal {coogm::noise::group xextra.xm1}
} -result {device xextra.xm1 belongs to no group of the noise split}

test noise-1.6 {the integral is exact for a power law, and refuses falling frequencies, negative or unequal lists} -body {
    list [format %.9f [expr {[coogm::noise::integrate {1e3 1e6} {1e-18 1e-21}] / (1e-15 * log(1e3))}]] \
        [refusal {coogm::noise::integrate {1e4 1e3} {1 1}}] \
        [refusal {coogm::noise::integrate {1e3 1e4} {1 -1}}] \
        [refusal {coogm::noise::integrate {1e3 1e4 1e5} {1 1}}]
} -result {1.000000000 {the frequencies do not rise at 1e4 Hz} {a negative density at 1e3 Hz} {a density needs two or more points, one value for each frequency}}

test noise-1.7 {the flattener passes parameters down and names nodes by their path} -body {
    set devices [coogm::noise::flatten [coogm::noise::subcircuits [read_case noise_netlist.spice]] top]
    lmap {name device} $devices {
        list $name [dict get $device nodes] [dict get $device parameters m]
    }
} -result {{xleaf_one.xn {in out out out} 3.0} {xleaf_two.xn {in mid mid mid} 2.0} {xc {mid out} 4.0}}

test noise-1.8 {the flattener refuses a wrong node count and an unknown subcircuit} -body {
    set circuits [coogm::noise::subcircuits [read_case noise_netlist.spice]]
    list [refusal {coogm::noise::flatten $circuits wrong_count}] [refusal {coogm::noise::flatten $circuits stranger}] \
        [refusal {coogm::noise::number 5q}]
} -result {{wrong_count: xleaf gives 1 nodes to leaf, which has 2} {stranger: xwho uses nothing, which is neither a kit device nor a subcircuit of the netlist} {'5q' is not a SPICE number}}

test noise-1.11 {a transcapacitance drives its node as j omega C over the node's conductance, and a row without cdg adds none} -body {
    set circuit [coogm::model::circuit {out} {gnd {0.0 0.0} in {1.0 0.0}}]
    set circuit [coogm::model::conductance $circuit out gnd 1e-6]
    set row {gm 0.0 gmb 0.0 gds 0.0 cgg 20e-15 cgd 1e-15 cgs 10e-15 cdd 1e-15 cdg 17e-15}
    set with [coogm::model::mos $circuit out in gnd gnd $row]
    set without [coogm::model::mos $circuit out in gnd gnd [dict remove $row cdg]]
    set f 1e6
    set omega [expr {2 * $pi * $f}]

    # hand: the drain node sees 1 uS and cgd to the held gate; the gate
    # drives j omega cdg into it, where a reciprocal cgd alone drives j omega cgd
    set node [list 1e-6 [expr {$omega * 1e-15}]]
    set hand_with [coogm::model::magnitude [coogm::model::div [list 0.0 [expr {$omega * 17e-15}]] $node]]
    set hand_without [coogm::model::magnitude [coogm::model::div [list 0.0 [expr {$omega * 1e-15}]] $node]]
    set model_with [coogm::model::magnitude [dict get [coogm::model::solve $with $f] out]]
    set model_without [coogm::model::magnitude [dict get [coogm::model::solve $without $f] out]]
    list [expr {abs($model_with / $hand_with - 1) < 1e-6}] [expr {abs($model_without / $hand_without - 1) < 1e-6}]
} -result {1 1}

# the biquad's circuit from the sizing at typical, and the bias devices' op
set typical [coogm::limits::find $limits typical]
set figures [dict get [coogm::sizer::at_bias $sizing $typical [dict get $sizing currents ib]] figures]
set text [coogm::tables::read_text [file join $root netlist vdiba_biquad.spice]]
set operating [coogm::noise::bias_operating $sizing [list $typical] [scratch noise_operating] \
    [coogm::bias::netlist [dict get $sizing bias] [dict get $sizing capacitors side]]]

test noise-1.9 {a bias device without op values fails naming it} -body {
    set partial [dict get $operating typical]
    dict unset partial devices xbias.xbranch_2.xservo.xtail
    refusal {coogm::noise::build $sizing $figures $partial $typical $text}
} -result {no operating values for device xbias.xbranch_2.xservo.xtail}

test noise-1.10 {the model carries every device of the biquad as a source, each in its group} -body {
    lassign [coogm::noise::build $sizing $figures [dict get $operating typical] $typical $text] circuit sources
    set counts {}
    foreach source $sources {
        dict incr counts [lindex $source 1]
    }
    lsort -stride 2 $counts
} -result {bias 49 buffer_1 2 buffer_2 2 ota_1 4 ota_2 4 tails 4}

# the bench's split

test noise-2.1 {the split sums each group's device spectra, leaving their parts out} -body {
    set split [coogm::noise::bench_split [file join $root tests cases noise_density.txt]]
    list [format %.4f [expr {1e6 * [dict get $split groups ota_1]}]] [format %.4f [expr {1e6 * [dict get $split groups buffer_2]}]] \
        [format %.4f [expr {1e6 * [dict get $split parts]}]] [format %.4f [expr {1e6 * [dict get $split spectrum]}]]
} -result {39.7995 29.8496 49.7494 49.7494}

test noise-2.2 {a garbled value, a missing section, an unknown device and a missing file each fail} -body {
    lmap name {noise_density_garbled.txt noise_density_no_values.txt noise_density_stranger.txt noise_density_none.txt} {
        string map [list [file join $root tests cases]/ ""] [refusal {coogm::noise::bench_split [file join $root tests cases $name]}]
    }
} -result {{noise_density_garbled.txt: '3.0e-08x' at point 1 is not a number} {noise_density_no_values.txt has no Variables or Values section} {device xa3.xbuffer.xm5 belongs to no group of the noise split} {no density file noise_density_none.txt}}

test noise-2.3 {parts just inside 0.5 % of vn_uvrms pass and just past fail, in both senses} -body {
    set raw [file join $root tests cases noise_density.txt]
    lmap name {inside_high outside_high inside_low outside_low} {
        set log [file join $root tests cases noise_log_$name.txt]
        expr {[catch {coogm::noise::bench_figures typical $log $raw}] ? "refused" : "accepted"}
    }
} -result {accepted refused accepted refused}

test noise-2.4 {a log with no vn_uvrms or with two fails} -body {
    set raw [file join $root tests cases noise_density.txt]
    lmap name {none twice} {
        string map [list [file join $root tests cases]/ ""] [refusal {coogm::noise::bench_figures typical [file join $root tests cases noise_log_$name.txt] $raw}]
    }
} -result {{noise_log_none.txt holds 0 vn_uvrms lines, not one} {noise_log_twice.txt holds 2 vn_uvrms lines, not one}}

test noise-2.5 {a corner that the sizing does not hold fails} -body {
    refusal {coogm::noise::bench_figures nokit_corner [file join $root tests cases noise_log_inside_high.txt] \
        [file join $root tests cases noise_density.txt]}
} -result {the sizing has no noise prediction at corner 'nokit_corner'}

# against ngspice

test noise-3.1 {onoise of a plain RC and the power-law integral of its spectrum match kT/C over the band within 0.5 %} -body {
    set kt [expr {1.380649e-23 * 300.15}]
    set r 1e4
    set c 1e-12
    set corner [expr {1 / (2 * $pi * $r * $c)}]
    set low [expr {$corner / 1e3}]
    set high [expr {$corner * 1e3}]
    set deck "kT/C of a plain RC\nV1 in 0 dc 0 ac 1\nR1 in out $r\nC1 out 0 $c\n.control\nset num_threads=1\n"
    append deck "noise v(out) v1 dec 40 $low $high 1\nsetplot noise2\nprint onoise_total\nsetplot noise1\n"
    append deck "set filetype=ascii\nwrite density.raw all\n.endc\n.end\n"
    set folder [scratch noise_rc]
    set output [ngspice $folder $deck]
    set hand [expr {sqrt($kt / $c * 2 / $pi * (atan(1e3) - atan(1e-3)))}]
    lassign [coogm::noise::read_raw [file join $folder density.raw]] columns rows
    set at [lsearch -exact $columns onoise_spectrum]
    set integral [expr {sqrt([coogm::noise::integrate [lmap row $rows {lindex $row 0}] \
        [lmap row $rows {expr {[lindex $row $at] ** 2}}]])}]
    set total [value_of onoise_total $output]
    puts [format "RC 10 kohm, 1 pF: onoise_total %.5g V, integral %.5g V, kT/C over the band %.5g V" $total $integral $hand]
    list [expr {abs($total / $hand - 1) < 0.005}] [expr {abs($integral / $hand - 1) < 0.005}]
} -result {1 1}

# the committed noise_lp bench at every corner
set splits {}
foreach corner $corners {
    set name [dict get $corner name]
    set folder [scratch noise_lp_$name]
    set output [ngspice $folder [biquad_deck noise_lp.sp $corner]]
    dict set splits $name [dict create vn [value_of vn_uvrms $output] split [coogm::noise::bench_split [file join $folder density.raw]]]
}

test noise-3.2 {the split's parts add to onoise_total within 0.5 % at every corner} -body {
    set found {}
    foreach name $names {
        set vn [dict get $splits $name vn]
        set parts [expr {1e6 * [dict get $splits $name split parts]}]
        puts [format "%-10s onoise_total %.3f uV, parts %.3f uV (%+.3f %%)" $name $vn $parts [expr {100 * ($parts / $vn - 1)}]]
        if {abs($parts / $vn - 1) > 0.005} {
            lappend found [list $name $vn $parts]
        }
    }
    set found
} -result {}

test noise-3.3 {the model's groups against the bench's split within 2 dB each at typical and slow_hot} -body {
    set found {}
    foreach name {typical slow_hot} {
        dict for {group predicted} [dict get $sizing predictions $name noise groups] {
            set measured [dict get $splits $name split groups $group]
            set error [expr {20 * log10($predicted / $measured)}]
            puts [format "%-10s %-9s model %.2f uV, split %.2f uV, %+.2f dB" $name $group [expr {1e6 * $predicted}] \
                [expr {1e6 * $measured}] $error]
            if {abs($error) > 2} {
                lappend found [list $name $group [format %.2f $error]]
            }
        }
    }
    set found
} -result {}

test noise-3.6 {the model's transimpedance from bias nodes to OUT at 1 MHz within 5 % of an AC run that injects current there, at typical} -body {
    set nodes {xbias.xbranch_1.xservo.x xbias.xbranch_2.xservo.x xbias.t1 xbias.s1 xbias.nb vg1 vg2}
    set sources [join [lmap node $nodes {format "I%d 0 xdut.%s dc 0 ac 0" [lsearch $nodes $node] $node}] \n]
    set runs {}
    foreach node $nodes {
        foreach other $nodes {
            lappend runs "alter I[lsearch $nodes $other] ac=[expr {$other eq $node}]"
        }
        lappend runs "ac lin 1 1meg 1meg" "let transfer = abs(v(out))" "print transfer"
    }
    set deck [biquad_deck noise_lp.sp $typical [list "VIN3 *" "VIN3 vin3 vref dc 0 ac 0\n$sources" \
        "noise v(out) *" [join $runs \n] "setplot *" "" "let vn_uvrms *" "" "print vn_uvrms" "" "set filetype*" "" "write density.raw*" ""]]
    set output [ngspice [scratch noise_injection] $deck]
    set measured [lmap {-> value} [regexp -all -inline -line {^transfer\s*=\s*(\S+)$} $output] {set value}]
    if {[llength $measured] != [llength $nodes]} {
        error "the injection run printed [llength $measured] transfers for [llength $nodes] nodes"
    }
    lassign [coogm::noise::build $sizing $figures [dict get $operating typical] $typical $text] circuit
    set z [coogm::model::impedances $circuit 1e6 out]
    set found {}
    foreach node $nodes value $measured {
        set model [coogm::model::magnitude [dict get $z $node]]
        puts [format "typical    %-28s model %8.1f ohm, AC run %8.1f ohm (%+.2f %%)" $node $model $value [expr {100 * ($model / $value - 1)}]]
        if {abs($model / $value - 1) > 0.05} {
            lappend found [list $node [format %.1f $model] [format %.1f $value]]
        }
    }
    set found
} -result {}

test noise-3.4 {a noise_lp run whose noise analysis fails prints no figure, and the post step refuses its log} -body {
    set typical [coogm::limits::find $limits typical]
    set deck [biquad_deck noise_lp.sp $typical [list "noise v(out) *" "noise v(out) vnothing dec 40 10k 20meg 1"]]
    set folder [scratch noise_lp_failed]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    coogm::tables::write_text [file join $folder deck.sp] $deck
    set here [pwd]
    cd $folder
    catch {exec ngspice -b deck.sp > run.log 2>@1}
    cd $here
    list [dict exists [printed [coogm::tables::read_text [file join $folder run.log]]] vn_uvrms] \
        [catch {coogm::noise::bench_figures typical [file join $folder run.log] [file join $folder density.raw]}]
} -result {0 1}

test noise-3.5 {the buffer bias branches put at most 10 uV at OUT at every corner} -body {
    set found {}
    foreach name $names {
        set bias [expr {1e6 * [dict get $splits $name split groups bias]}]
        puts [format "%-10s bias branches at OUT %.2f uV" $name $bias]
        if {$bias > 10} {
            lappend found [list $name [format %.2f $bias]]
        }
    }
    set found
} -result {}

cleanupTests
