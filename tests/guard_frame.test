source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require coogm::extract
package require coogm::kit

set frame [file join $root build gds guard_frame.gds]

proc check {gds cell ports name} {
    if {[catch {coogm::extract::check_wiring $gds $cell $ports [scratch $name]} result]} {
        return "refused: $result"
    }
    return "ports: $result"
}

test frame-1.1 {the built frame has VDD and VSS on separate nets and no device} {
    check $frame guard_frame {VDD VSS} frame_built
} {ports: VDD VSS}

test frame-1.2 {the expected ports may come in either order} {
    check $frame guard_frame {VSS VDD} frame_order
} {ports: VDD VSS}

test frame-1.3 {a metal1 bridge between the rings is refused as a short} {
    set folder [scratch frame_bridge]
    file copy $frame $folder
    set kit [coogm::kit::load ihp-sg13g2]
    set here [pwd]
    cd $folder
    exec magic -dnull -noconsole -rcfile [dict get $kit magicrc] \
        [file join $root tests cases bridge_rings.tcl] < /dev/null > bridge.log 2>@1
    cd $here
    regexp {refused: guard_frame: Ports '\S+' and '\S+' are electrically shorted} \
        [check [file join $folder guard_frame_bridged.gds] guard_frame {VDD VSS} frame_bridged]
} 1

test frame-1.4 {a port that the layout lacks is refused} {
    check $frame guard_frame {VDD VSS VBB} frame_extra
} {refused: guard_frame: port VBB is missing from the extracted netlist, which has VDD, VSS}

test frame-1.5 {a port that is not expected is refused} {
    check $frame guard_frame {VDD} frame_fewer
} {refused: guard_frame: the extracted netlist has port VSS, which is not expected}

test frame-1.6 {a cell with a device is refused} {
    check [file join $root build gds mirror_unit_n.gds] mirror_unit_n {D G S} frame_device
} {refused: mirror_unit_n: 2 devices extracted where none are drawn}

test frame-1.7 {a missing layout is refused} {
    check [file join $root build gds no_such_cell.gds] no_such_cell {VDD VSS} frame_missing
} "refused: no layout [file join $root build gds no_such_cell.gds]"

test frame-1.8 {a netlist without the subcircuit is refused} {
    catch {coogm::extract::ports "* empty\n.ends\n" guard_frame} result
    set result
} {the netlist holds 0 subcircuits named guard_frame, expected one}

test frame-1.9 {a netlist with the subcircuit twice is refused} {
    catch {coogm::extract::ports ".subckt guard_frame VDD VSS\n.ends\n.subckt guard_frame VDD\n.ends\n" guard_frame} result
    set result
} {the netlist holds 2 subcircuits named guard_frame, expected one}

cleanupTests
