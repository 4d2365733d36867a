source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require coogm::tables
package require coogm::limits

set tables [file join $root build tables]
set boltzmann 1.380649e-23

# one lv device of one 5 um finger at a fixed bias, with its drain current sensed into v(sense)
proc single_device {device l vgs vds vsb analysis} {
    set sign [expr {$device eq "nmos" ? 1 : -1}]
    set model [expr {$device eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    return "single $device
.lib $lib mos_tt
.temp 27
vgate gate 0 dc [expr {$sign * $vgs}] ac 1
vdrain supply 0 [expr {$sign * $vds}]
vsense supply drain 0
vbulk bulk 0 [expr {-$sign * $vsb}]
hsense sense 0 vsense 1
x1 drain gate 0 bulk $model w=5u l=${l}u ng=1
.control
set num_threads=1
$analysis
.endc
.end
"
}

# ids, gm, then the other columns of the table, from an op of the lone device;
# the capacitances are summed from the model's parts as the table sums them
proc op_point {device l vgs vds vsb} {
    set model [expr {$device eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set names {ids gm gds gmb cgg cgd cgs cgsol cgdol cdd cjd vth vdss}
    set analysis "op
print [join [lmap name $names {string cat @n.x1.n$model \[ $name \]}]]"
    set output [ngspice [scratch op_$device] [single_device $device $l $vgs $vds $vsb $analysis]]
    foreach name $names {
        set $name [value_of "@n.x1.n$model\\\[$name\\\]" $output]
    }
    return [list [expr {abs($ids)}] $gm $gds $gmb [expr {$cgg + $cgsol + $cgdol}] [expr {$cgd + $cgdol}] \
        [expr {$cgs + $cgsol}] [expr {$cdd + $cjd + $cgdol}] $vth [expr {abs($vdss)}]]
}

# small-signal capacitances and the unity current-gain frequency of one device
# from AC runs: gate driven with the drain AC-grounded, then drain driven with
# the gate AC-grounded
proc ac_point {device l vgs vds vsb} {
    set sign [expr {$device eq "nmos" ? 1 : -1}]
    set model [expr {$device eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set deck "ac $device
.lib $lib mos_tt
.temp 27
vgate gate 0 dc [expr {$sign * $vgs}] ac 1
vdrain drain 0 dc [expr {$sign * $vds}] ac 0
vbulk bulk 0 [expr {-$sign * $vsb}]
x1 drain gate 0 bulk $model w=5u l=${l}u ng=1
.control
set num_threads=1
ac lin 1 1e6 1e6
let gate_ac = -imag(i(vgate)) / (2 * pi * 1e6)
print gate_ac
ac dec 50 1e7 1e12
let current_gain = abs(i(vdrain) / i(vgate))
meas ac unity_ac when current_gain=1
alter vgate acmag=0
alter vdrain acmag=1
ac lin 1 1e6 1e6
let drain_ac = -imag(i(vdrain)) / (2 * pi * 1e6)
let gate_drain_ac = imag(i(vgate)) / (2 * pi * 1e6)
print drain_ac gate_drain_ac
.endc
.end
"
    set output [ngspice [scratch ac_$device] $deck]
    return [dict create cgg [value_of gate_ac $output] cdd [value_of drain_ac $output] \
        cgd [value_of gate_drain_ac $output] ft [value_of unity_ac $output]]
}

# the table's capacitances and ft at one point beside the AC run's, each with
# whether it lies within its limit: 3 % for capacitances, 25 % for ft
proc ac_opinion {device l gm_id vds folder} {
    set row [coogm::tables::lookup typical $device -l $l -vds $vds -gm_id $gm_id -folder $folder]
    set measured [ac_point $device $l [dict get $row vgs] $vds 0]
    set verdicts {}
    foreach {name limit} {cgg 0.03 cdd 0.03 cgd 0.03 ft 0.25} {
        compare "$device $name against AC, $folder" [dict get $row $name] [dict get $measured $name]
        lappend verdicts $name [expr {[ratio_error [dict get $row $name] [dict get $measured $name]] < $limit}]
    }
    return $verdicts
}

# drain current noise density in A2/Hz at one frequency
proc noise_density {device l vgs vds vsb frequency} {
    set analysis "noise v(sense) vgate lin 1 $frequency $frequency
setplot noise1
let density = onoise_spectrum^2
print density"
    set output [ngspice [scratch noise_$device] [single_device $device $l $vgs $vds $vsb $analysis]]
    return [value_of density $output]
}

proc ratio_error {measured reference} {
    return [expr {abs($measured / $reference - 1)}]
}

# print a second opinion beside the table's figure, for the log
proc compare {label table reference} {
    puts [format "%-34s table %-12.5g reference %-12.5g error %+.2f %%" $label $table $reference \
        [expr {100 * ($table / $reference - 1)}]]
}

# a copy of one built table with its lines changed by a script given the list of lines
proc damaged_copy {name corner device change} {
    set source [file join $::root build tests two_corners $corner $device.tsv]
    set folder [scratch $name]
    file mkdir [file join $folder $corner]
    set channel [open $source]
    set lines [split [read $channel] \n]
    close $channel
    set lines [apply [list lines $change] $lines]
    set channel [open [file join $folder $corner $device.tsv] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    coogm::tables::forget
    return $folder
}

# the limits file

test tables-1.1 {the corners of the locked limits are read with their supplies and temperatures} -body {
    set limits [coogm::limits::corners]
    list [dict get $limits kit] [lmap corner [dict get $limits corners] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
    }]
} -result {ihp-sg13g2 {{typical tt 1.2 27} {slow_hot ss 1.08 125} {slow_cold ss 1.08 -40} {fast_cold ff 1.32 -40} {fast_hot ff 1.32 125} {slow_fast sf 1.2 27} {fast_slow fs 1.2 27}}}

test tables-1.2 {a garbled limits file fails with its line} -body {
    refusal {coogm::limits::corners [file join $root tests cases garbled.limits.toml]}
} -match glob -result {*garbled.limits.toml line 6: *}

test tables-1.3 {a corner without a temperature fails} -body {
    refusal {coogm::limits::corners [file join $root tests cases no_temperature.limits.toml]}
} -match glob -result {*corner hot has no temp}

test tables-1.4 {the reader takes arrays over lines, inline tables and both string kinds} -body {
    coogm::toml::parse "title = 'a # b' # note\n\[\[row\]\]\nx = \[1,\n  2.5, # two\n  -3e2\]\n\[\[row\]\]\nat = {vdd = 1.0, name = \"q\\\"r\"}\n" text
} -result {title {a # b} row {{x {1 2.5 -3e2}} {at {vdd 1.0 name q\"r}}}}

test tables-1.5 {a key given twice fails} {
    refusal {coogm::toml::parse "\[\[corner\]\]\nname = \"a\"\nname = \"b\"\n" text}
} {text line 3: key corner.name is defined twice}

test tables-1.6 {an unknown corner is refused before any simulation} {
    set folder [scratch unknown_corner]
    lassign [coogm characterise -corners nocorner -out $folder] status output
    list $status $output [glob -nocomplain -directory $folder *]
} {1 {coogm characterise: unknown corner 'nocorner'; the limits name typical, slow_hot, slow_cold, fast_cold, fast_hot, slow_fast, fast_slow} {}}

test tables-1.7 {a corner whose kit is nokit is refused} {
    set folder [scratch nokit]
    lassign [coogm characterise -limits [file join $root tests cases nokit.limits.toml] -out $folder] status output
    list $status $output
} {1 {coogm characterise: unknown kit 'nokit': no file kits/nokit.tcl}}

test tables-1.8 {a process that the kit has no section for is refused} {
    set folder [scratch no_section]
    lassign [coogm characterise -limits [file join $root tests cases no_section.limits.toml] -out $folder] status output
    list $status $output
} {1 {coogm characterise: corner odd: kit ihp-sg13g2 has no MOS model section for process 'xx'}}

test tables-1.9 {a length off the grid is refused} {
    lassign [coogm characterise -corners typical -lengths {0.5 0.6} -out [scratch off_length]] status output
    list $status $output
} {1 {coogm characterise: length 0.6 um is not on the grid 0.13, 0.2, 0.3, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8, 10}}

test tables-1.10 {a missing ngspice fails the run} {
    set folder [scratch no_ngspice]
    set status [catch {
        exec env PATH=/usr/bin:/bin tclsh [file join $root bin coogm] characterise -corners typical -out $folder 2>@1
    } output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
} {1 {coogm characterise: ngspice is not on PATH}}

test tables-1.11 {a date, a dotted key and a multi-line string are refused} {
    lmap text [list "a = 1979-05-27\n" "a.b = 1\n" "x = \"\"\"y\"\"\"\n"] {
        refusal {coogm::toml::parse $text text}
    }
} {{text line 1: expected a value} {text line 1: expected '='} {text line 1: multi-line strings are not read}}

# one model load per corner: a stand-in ngspice on PATH notes every start

test tables-2.1 {a two-corner run starts ngspice exactly twice} {
    set folder [scratch two_corners]
    set bin [file join $folder bin]
    file mkdir $bin
    file copy [file join $root tests cases ngspice_counter] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    set count [file join $folder starts.txt]
    set status [catch {
        exec env PATH=$bin:$env(PATH) REAL_NGSPICE=[auto_execok ngspice] COUNT_FILE=$count \
            tclsh [file join $root bin coogm] characterise -corners {typical slow_hot} -lengths {0.5 2} -out $folder 2>@1
    } output]
    set channel [open $count]
    set starts [split [string trim [read $channel]] \n]
    close $channel
    list $status [llength $starts] [lsort [glob -tails -directory $folder */*.tsv]]
} {0 2 {slow_hot/nmos.tsv slow_hot/pmos.tsv typical/nmos.tsv typical/pmos.tsv}}

test tables-2.2 {each table's header names its corner, temperature, supply and generator} {
    coogm::tables::forget
    set info [dict get [coogm::tables::load slow_hot pmos [file join $root build tests two_corners]] info]
    list [dict get $info kit] [dict get $info corner] [dict get $info device] [dict get $info temperature_c] \
        [dict get $info supply_v] [dict get $info section] [dict get $info lengths_um] [dict get $info generator]
} {ihp-sg13g2 slow_hot pmos 125 1.08 mos_ss {0.5 2} {bin/coogm characterise (lib/coogm/tables.tcl)}}

test tables-2.3 {a sweep that leaves no data fails the run with the writer's words} {
    set folder [scratch silent_sweep]
    set bin [file join $folder bin]
    file mkdir $bin
    file copy [file join $root tests cases ngspice_silent] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    set status [catch {
        exec env PATH=$bin:$env(PATH) tclsh [file join $root bin coogm] characterise -corners typical -lengths 0.5 \
            -out [file join $folder tables] 2>@1
    } output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output [glob -nocomplain -tails -directory [file join $folder tables typical] *.tsv]
} {1 {coogm characterise: corner typical: ngspice stopped before the end of the sweep} {}}

# second opinions at one point each, on the tables that make tables built

test tables-3.1 {table ids and gm of the nMOS agree with an ngspice op within 1 %} {
    coogm::tables::forget
    set row [coogm::tables::lookup typical nmos -l 2 -vds 0.3 -vsb 0.2 -vgs 0.45]
    set values [op_point nmos 2 0.45 0.3 0.2]
    lassign $values ids gm
    set others [lrange $values 2 end]
    compare "nmos ids (A) against op" [dict get $row ids] $ids
    compare "nmos gm (S) against op" [dict get $row gm] $gm
    set agree {}
    foreach name {gds gmb cgg cgd cgs cdd vth vdsat} value $others {
        compare "nmos $name against op" [dict get $row $name] $value
        lappend agree [expr {[ratio_error [dict get $row $name] $value] < 0.01}]
    }
    list [expr {[ratio_error [dict get $row ids] $ids] < 0.01}] [expr {[ratio_error [dict get $row gm] $gm] < 0.01}] $agree
} {1 1 {1 1 1 1 1 1 1 1}}

test tables-3.2 {table ids and gm of the pMOS agree with an ngspice op within 1 %} {
    set row [coogm::tables::lookup typical pmos -l 0.5 -vds 0.45 -vsb 0.1 -vgs 0.4]
    lassign [op_point pmos 0.5 0.4 0.45 0.1] ids gm
    compare "pmos ids (A) against op" [dict get $row ids] $ids
    compare "pmos gm (S) against op" [dict get $row gm] $gm
    list [expr {[ratio_error [dict get $row ids] $ids] < 0.01}] [expr {[ratio_error [dict get $row gm] $gm] < 0.01}]
} {1 1}

test tables-3.3 {a lookup by gm/ID between grid points agrees with an op at the VGS it returns} {
    set row [coogm::tables::lookup typical nmos -l 2 -vds 0.325 -vsb 0.05 -gm_id 18]
    lassign [op_point nmos 2 [dict get $row vgs] 0.325 0.05] ids gm
    compare "nmos gm/ID 18 ids (A) against op" [dict get $row ids] $ids
    compare "nmos gm/ID 18 gm (S) against op" [dict get $row gm] $gm
    list [expr {[ratio_error [dict get $row ids] $ids] < 0.01}] [expr {[ratio_error [dict get $row gm] $gm] < 0.01}] \
        [expr {abs($gm / $ids - 18) < 0.18}]
} {1 1 1}

# by hand from an op of sg13_lv_nmos, W 5 um, L 0.5 um, VGS = VDS = 0.6 V at typical:
# gm = 1.020422 mS, and cgg 17.25300 fF + cgsol 3.158437 fF + cgdol 3.024924 fF = 23.43636 fF,
# so ft = 1.020422e-3 / (2 pi 23.43636e-15) = 6.9296 GHz
test tables-3.4 {ft equals gm over 2 pi times the total gate capacitance, worked by hand at one point} {
    set row [coogm::tables::lookup typical nmos -l 0.5 -vds 0.6 -vgs 0.6]
    compare "nmos ft (Hz) against hand" [dict get $row ft] 6.9296e9
    list [expr {[ratio_error [dict get $row gm] 1.020422e-3] < 0.005}] \
        [expr {[ratio_error [dict get $row cgg] 23.43636e-15] < 0.005}] \
        [expr {[ratio_error [dict get $row ft] 6.9296e9] < 0.005}]
} {1 1 1}

test tables-3.5 {gamma from sid agrees with a .noise run at 1 MHz within 5 %, nMOS and pMOS} {
    set results {}
    foreach {device l vgs} {nmos 4 0.3 pmos 2 0.4} {
        set row [coogm::tables::lookup typical $device -l $l -vds 0.3 -vgs $vgs]
        set density [noise_density $device $l $vgs 0.3 0 1e6]
        set four_kt_gm [expr {4 * $boltzmann * 300.15 * [dict get $row gm]}]
        set measured [expr {($density - [dict get $row sfl] / 1e6) / $four_kt_gm}]
        compare "$device gamma against .noise 1 MHz" [dict get $row gamma] $measured
        lappend results $device [expr {[ratio_error [dict get $row gamma] $measured] < 0.05}]
    }
    set results
} {nmos 1 pmos 1}

test tables-3.6 {flicker from sfl agrees with a .noise run at 1 kHz within 10 %, nMOS and pMOS} {
    set results {}
    foreach {device l vgs} {nmos 2 0.45 pmos 0.5 0.4} {
        set row [coogm::tables::lookup typical $device -l $l -vds 0.3 -vgs $vgs]
        set density [noise_density $device $l $vgs 0.3 0 1e3]
        set measured [expr {($density - [dict get $row sid]) * 1e3}]
        compare "$device sfl (A2) against .noise 1 kHz" [dict get $row sfl] $measured
        lappend results $device [expr {[ratio_error [dict get $row sfl] $measured] < 0.10}]
    }
    set results
} {nmos 1 pmos 1}

test tables-3.7 {every corner of the limits has both tables and answers at VSB 0.9 V and VDS 1.1 V} {
    coogm::tables::forget
    set missing {}
    foreach corner [dict get [coogm::limits::corners] corners] {
        foreach device {nmos pmos} {
            if {[catch {coogm::tables::lookup [dict get $corner name] $device -l 4 -vds 1.1 -vsb 0.9 -vgs 0.6} row]} {
                lappend missing $row
            } elseif {[dict get $row ids] <= 0} {
                lappend missing "[dict get $corner name] $device: no current"
            }
        }
        coogm::tables::forget
    }
    set missing
} {}

# capacitances and ft against AC runs of the same device, short L, moderate
# inversion, VDS between grid points

test tables-3.8 {nMOS gate, drain and gate-drain capacitances agree with an AC run within 3 %, ft with the unity current gain within 25 %} {
    coogm::tables::forget
    ac_opinion nmos 0.13 15 0.8 $tables
} {cgg 1 cdd 1 cgd 1 ft 1}

test tables-3.9 {pMOS gate, drain and gate-drain capacitances agree with an AC run within 3 %, ft with the unity current gain within 25 %} {
    ac_opinion pmos 0.13 15 0.425 $tables
} {cgg 1 cdd 1 cgd 1 ft 1}

test tables-3.10 {tables built with the overlaps dropped fail the AC comparisons} {
    set tree [scratch overlaps_dropped]
    foreach part {bin lib kits} {
        file copy [file join $root $part] [file join $tree $part]
    }
    file mkdir [file join $tree signoff]
    file copy [file join $root signoff vdiba_biquad.limits.toml] [file join $tree signoff]
    exec patch -s -d $tree -p1 -i [file join $root tests faults tables_overlaps_dropped.patch]
    set folder [file join $tree tables]
    exec tclsh [file join $tree bin coogm] characterise -corners typical -lengths 0.13 -out $folder 2>@1
    coogm::tables::forget
    list [ac_opinion nmos 0.13 15 0.8 $folder] [ac_opinion pmos 0.13 15 0.425 $folder]
} {{cgg 0 cdd 0 cgd 0 ft 0} {cgg 0 cdd 0 cgd 0 ft 0}}

# the lookup's grid, reach and interpolation

set small [file join $root build tests two_corners]

test tables-4.1 {an L between grid lengths without interpolation is refused} {
    refusal {coogm::tables::lookup typical nmos -l 1 -vds 0.3 -gm_id 18 -folder $small}
} {L 1 um lies between the grid lengths 0.5 and 2 um; ask with -between_lengths 1 to interpolate}

test tables-4.2 {with interpolation an L between grid lengths lies between its neighbours} {
    set short [dict get [coogm::tables::lookup typical nmos -l 0.5 -vds 0.3 -gm_id 18 -folder $small] gm_gds]
    set long [dict get [coogm::tables::lookup typical nmos -l 2 -vds 0.3 -gm_id 18 -folder $small] gm_gds]
    set between [dict get [coogm::tables::lookup typical nmos -l 1 -vds 0.3 -gm_id 18 -between_lengths 1 -folder $small] gm_gds]
    expr {$short < $between && $between < $long}
} 1

test tables-4.3 {a VDS just past each end of the grid is refused} {
    list [refusal {coogm::tables::lookup typical nmos -l 0.5 -vds 1.4 -vgs 0.6 -folder $small}] \
        [refusal {coogm::tables::lookup typical nmos -l 0.5 -vds 0.0499 -gm_id 18 -folder $small}] \
        [dict get [coogm::tables::lookup typical nmos -l 0.5 -vds 1.35 -vgs 0.6 -folder $small] vds]
} {{VDS 1.4 V is off the grid, which spans 0.05 to 1.35 V} {VDS 0.0499 V is off the grid, which spans 0.05 to 1.35 V} 1.35}

test tables-4.4 {a VSB just past the grid and an L just past the longest are refused} {
    list [refusal {coogm::tables::lookup typical nmos -l 0.5 -vds 1.1 -vsb 1.05 -vgs 0.6 -folder $small}] \
        [refusal {coogm::tables::lookup typical nmos -l 2.01 -vds 0.3 -gm_id 18 -between_lengths 1 -folder $small}] \
        [dict get [coogm::tables::lookup typical nmos -l 0.5 -vds 1.1 -vsb 1 -vgs 0.6 -folder $small] vsb]
} {{VSB 1.05 V is off the grid, which spans 0 to 1 V} {L 2.01 um is off the grid, which spans 0.5 to 2 um} 1}

test tables-4.12 {the full tables reach L 10 um and refuse an L just past it} {
    coogm::tables::forget
    set row [coogm::tables::lookup typical pmos -l 10 -vds 1.15 -vsb 0.9 -gm_id 20]
    list [expr {[dict get $row ids] > 0}] \
        [refusal {coogm::tables::lookup typical pmos -l 10.01 -vds 1.15 -vgs 0.6 -between_lengths 1}]
} {1 {L 10.01 um is off the grid, which spans 0.13 to 10 um}}

test tables-4.5 {a gm/ID over the device's peak and one under its reach at 1.2 V are refused} {
    list [refusal {coogm::tables::lookup typical nmos -l 0.5 -vds 0.3 -gm_id 40 -folder $small}] \
        [refusal {coogm::tables::lookup typical nmos -l 0.5 -vds 0.3 -gm_id 1 -folder $small}]
} {{gm_id 40 is over the reach of nmos at typical, L 0.5 um, VDS 0.3 V, VSB 0 V, which ends at 30.92} {gm_id 1 is under the reach of nmos at typical, L 0.5 um, VDS 0.3 V, VSB 0 V, which ends at 1.078}}

test tables-4.6 {a gm/ID lookup takes the branch above the peak} {
    set row [coogm::tables::lookup typical nmos -l 0.5 -vds 0.3 -gm_id 25 -folder $small]
    set weak [coogm::tables::lookup typical nmos -l 0.5 -vds 0.3 -vgs 0.1 -folder $small]
    list [expr {[dict get $row vgs] > 0.2}] [expr {[dict get $weak gm_id] > 25}]
} {1 1}

test tables-4.7 {VDS halfway between two grid points gives the geometric mean of the currents and the mean of the capacitances, by VGS} {
    set low [coogm::tables::lookup typical nmos -l 0.5 -vds 0.3 -vgs 0.45 -folder $small]
    set high [coogm::tables::lookup typical nmos -l 0.5 -vds 0.35 -vgs 0.45 -folder $small]
    set middle [coogm::tables::lookup typical nmos -l 0.5 -vds 0.325 -vgs 0.45 -folder $small]
    list [expr {abs([dict get $middle ids] / sqrt([dict get $low ids] * [dict get $high ids]) - 1) < 1e-9}] \
        [expr {abs([dict get $middle cgg] / (([dict get $low cgg] + [dict get $high cgg]) / 2) - 1) < 1e-9}]
} {1 1}

# weak inversion between two VGS points, where a linear weighting of the
# current is 0.94 % high: the lookup against an op at that VGS
test tables-4.13 {a current between two VGS points in weak inversion agrees with an op within 0.2 %} {
    set row [coogm::tables::lookup typical pmos -l 0.5 -vds 0.6 -vgs 0.315 -folder $small]
    lassign [op_point pmos 0.5 0.315 0.6 0] ids gm
    compare "pmos ids (A) at VSG 0.315 against op" [dict get $row ids] $ids
    list [expr {[ratio_error [dict get $row ids] $ids] < 0.002}] [expr {[ratio_error [dict get $row gm] $gm] < 0.002}]
} {1 1}

test tables-4.8 {a lookup by ID/W returns the current density it was asked for} {
    set row [coogm::tables::lookup typical pmos -l 2 -vds 0.4 -id_w 1e-6 -folder $small]
    list [expr {abs([dict get $row id_w] / 1e-6 - 1) < 0.01}] [expr {abs([dict get $row ids] / 5e-6 - 1) < 0.01}]
} {1 1}

test tables-4.9 {for_width scales the finger's currents and capacitances, not its ratios} {
    set row [coogm::tables::lookup typical nmos -l 0.5 -vds 0.3 -gm_id 18 -folder $small]
    set wide [coogm::tables::for_width $row 20]
    list [expr {abs([dict get $wide ids] / [dict get $row ids] - 4) < 1e-9}] \
        [expr {abs([dict get $wide cgg] / [dict get $row cgg] - 4) < 1e-9}] \
        [expr {[dict get $wide gm_id] == [dict get $row gm_id]}]
} {1 1 1}

test tables-4.10 {lookup needs exactly one of vgs, gm_id and id_w} {
    list [refusal {coogm::tables::lookup typical nmos -l 0.5 -vds 0.3 -folder $small}] \
        [refusal {coogm::tables::lookup typical nmos -l 0.5 -vds 0.3 -vgs 0.4 -gm_id 18 -folder $small}]
} {{lookup needs exactly one of -vgs, -gm_id and -id_w} {lookup needs exactly one of -vgs, -gm_id and -id_w}}

test tables-4.11 {an unknown device is refused} {
    refusal {coogm::tables::lookup typical xmos -l 0.5 -vds 0.3 -vgs 0.4 -folder $small}
} {unknown device 'xmos'; the tables hold nmos and pmos}

# locate picks the falling side of a peaked curve wherever the peak lies

test tables-5.1 {a value on both sides of an early peak is found on the falling side} {
    coogm::tables::locate {10 30 25 20 15 5} 20 falling_after_peak
} {3 0}

test tables-5.2 {a value on both sides of a late peak is found on the falling side} {
    coogm::tables::locate {5 10 20 30 28} 29 falling_after_peak
} {3 0.5}

test tables-5.3 {a value over the peak and one under the last point are out of reach} {
    list [coogm::tables::locate {5 10 30 20} 31 falling_after_peak] [coogm::tables::locate {5 10 30 20} 19 falling_after_peak]
} {{above 30} {below 20}}

test tables-5.4 {a curve that rises again after its peak is refused when the search meets it} {
    refusal {coogm::tables::locate {5 30 20 25 10} 12 falling_after_peak}
} {the curve rises again after its peak at point 3}

test tables-5.5 {a rising curve is located between its points and refused outside them} {
    list [coogm::tables::locate {0 1 2 4} 3 rising] [coogm::tables::locate {0 1 2 4} -0.1 rising] \
        [coogm::tables::locate {0 1 2 4} 4.1 rising]
} {{2 0.5} {below 0} {above 4}}

# damaged tables fail with a clear error

test tables-6.1 {a missing table is refused} {
    coogm::tables::forget
    refusal {coogm::tables::lookup slow_cold nmos -l 0.5 -vds 0.3 -vgs 0.4 -folder $small}
} "no table for corner 'slow_cold': [file join $small slow_cold nmos.tsv] is missing (make tables builds it)"

test tables-6.2 {a truncated table is refused} -body {
    set folder [damaged_copy truncated typical nmos {lrange $lines 0 end-51}]
    refusal {coogm::tables::lookup typical nmos -l 0.5 -vds 0.3 -vgs 0.4 -folder $folder}
} -match glob -result {*nmos.tsv: 40606 rows, expected 40656; the table is truncated or padded}

test tables-6.3 {a garbled number is refused with its line} -body {
    set folder [damaged_copy garbled typical nmos {
        set fields [split [lindex $lines 999] \t]
        lset fields 5 1.2.3e-4
        lreplace $lines 999 999 [join $fields \t]
    }]
    refusal {coogm::tables::lookup typical nmos -l 0.5 -vds 0.3 -vgs 0.4 -folder $folder}
} -match glob -result {*nmos.tsv line 1000: garbled row*}

test tables-6.4 {a table with a header line missing is refused} -body {
    set folder [damaged_copy no_temperature typical pmos {lsearch -all -inline -not -glob $lines {# temperature_c*}}]
    refusal {coogm::tables::lookup typical pmos -l 0.5 -vds 0.3 -vgs 0.4 -folder $folder}
} -match glob -result {*pmos.tsv: header has no temperature_c}

test tables-6.5 {a table filed under the wrong corner is refused} -body {
    set folder [damaged_copy wrong_corner typical nmos {
        lmap line $lines {expr {$line eq "# corner typical" ? "# corner slow_hot" : $line}}
    }]
    refusal {coogm::tables::lookup typical nmos -l 0.5 -vds 0.3 -vgs 0.4 -folder $folder}
} -match glob -result {*nmos.tsv: header names corner slow_hot and device nmos}

test tables-6.6 {rows out of grid order are refused} -body {
    set folder [damaged_copy reordered typical nmos {
        set first [lsearch -glob $lines {0.5*}]
        set a [lindex $lines $first]
        set b [lindex $lines [expr {$first + 121}]]
        lreplace [lreplace $lines $first $first $b] [expr {$first + 121}] [expr {$first + 121}] $a
    }]
    refusal {coogm::tables::lookup typical nmos -l 0.5 -vds 0.3 -vgs 0.4 -folder $folder}
} -match glob -result {*rows out of grid order at L 0.5, VDS 0.05, VSB 0}

test tables-6.7 {a number cut short, an infinity and a row with a field missing are each refused with its line} -body {
    set results {}
    foreach {name change} {
        cut {set fields [split [lindex $lines 2999] \t]; lset fields 8 1e; lreplace $lines 2999 2999 [join $fields \t]}
        infinite {set fields [split [lindex $lines 2999] \t]; lset fields 8 inf; lreplace $lines 2999 2999 [join $fields \t]}
        short {set fields [split [lindex $lines 2999] \t]; lreplace $lines 2999 2999 [join [lrange $fields 0 end-1] \t]}
    } {
        set folder [damaged_copy $name typical nmos $change]
        lappend results [regexp {nmos.tsv line 3000: garbled row} \
            [refusal {coogm::tables::lookup typical nmos -l 0.5 -vds 0.3 -vgs 0.4 -folder $folder}]]
    }
    set results
} -result {1 1 1}

# the sweep that ngspice wrote is checked before any table is written

proc sweep_case {name log sweep} {
    set work [scratch $name]
    set channel [open [file join $work ngspice.out] w]
    puts $channel $log
    close $channel
    if {$sweep ne ""} {
        set channel [open [file join $work sweep.txt] w]
        puts $channel $sweep
        close $channel
    }
    set kit [coogm::kit::load ihp-sg13g2]
    set corner [coogm::limits::corner typical]
    set result [refusal {coogm::tables::write_tables $kit $corner {0.5} $work}]
    list $result [glob -nocomplain -tails -directory $work *.tsv]
}

test tables-7.1 {a sweep that stopped early is refused} {
    sweep_case stopped "No. of Data Rows : 121" ""
} {{ngspice stopped before the end of the sweep} {}}

test tables-7.2 {an error in the ngspice log is refused} {
    sweep_case log_error "Error: no such vector\nsweep done" ""
} {{ngspice reported 'Error: no such vector'} {}}

test tables-7.3 {a sweep with too few rows is refused} {
    sweep_case short_sweep "sweep done" [string repeat "0 1 2\n" 10]
} {{sweep.txt has 10 rows, expected 20328} {}}

test tables-7.4 {a sweep row with a field that is not a number is refused} {
    set row [join [lrepeat 31 1e-3]]
    set rows [lrepeat 20328 $row]
    lset rows 17 [join [lreplace [lrepeat 31 1e-3] 4 4 nan]]
    sweep_case nan_sweep "sweep done" [join $rows \n]
} {{sweep.txt has a field that is not a number: 'nan'} {}}

test tables-7.5 {a sweep row with a missing field is refused} {
    set rows [lrepeat 20328 [join [lrepeat 31 1e-3]]]
    lset rows 40 [join [lrepeat 30 1e-3]]
    sweep_case short_row "sweep done" [join $rows \n]
} {{sweep.txt has a row of 30 fields, expected 31} {}}

cleanupTests
