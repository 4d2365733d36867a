source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require coogm::kit

# drawn area of one GDS layer in um2, flattened and merged
proc layer_area {gds layer datatype} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
index = layout.find_layer(int(sys.argv[2]), int(sys.argv[3]))
if index is None:
    sys.exit("no such layer in " + sys.argv[1])
region = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
print(region.area() * layout.dbu ** 2)
}
    return [exec $python -c $script $gds $layer $datatype]
}

# 18.2 um by hand: 331.24 um2 of MIM, 496.86 fF from the area,
# 499.77 fF with 40 aF/um on the 72.8 um perimeter
set side 18.2
set hand_area 331.24
set hand_density_ff 496.86
set hand_spice_ff 499.77

test cmim-1.1 {the drawn MIM area is the side squared} {
    set folder [scratch cmim_area]
    lassign [coogm layout cmim_unit -out $folder side $side] status output
    set area [layer_area [file join $folder gds cmim_unit.gds] 36 0]
    list $status [expr {abs($area - $hand_area) < 0.01}]
} {0 1}

test cmim-1.2 {drawn area times the kit's density agrees with ngspice within 2 %} {
    set kit [coogm::kit::load ihp-sg13g2]
    set density [dict get $kit mim area_ff_um2]
    set drawn_ff [expr {[layer_area [file join $root build tests cmim_area gds cmim_unit.gds] 36 0] * $density}]

    set folder [scratch cmim_spice]
    set output [ngspice $folder [string map [list @side $side] {cap_cmim unit against its drawn area
.lib cornerCAP.lib cap_typ
XC1 plus 0 cap_cmim w=@sideu l=@sideu
V1 plus 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let c_ff = mag(v1#branch) / (2 * pi * 1e6) * 1e15
echo "c_ff = $&c_ff"
.endc
.end
}]]
    set spice_ff [value_of c_ff $output]

    list [expr {abs($drawn_ff - $hand_density_ff) < 0.05}] \
        [expr {abs($spice_ff - $hand_spice_ff) / $hand_spice_ff < 0.002}] \
        [expr {abs($drawn_ff - $spice_ff) / $spice_ff < 0.02}]
} {1 1 1}

cleanupTests
