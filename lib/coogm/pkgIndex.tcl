package ifneeded coogm::kit 0.1 [list source [file join $dir kit.tcl]]
package ifneeded coogm::layout 0.1 [list source [file join $dir layout.tcl]]
package ifneeded coogm::extract 0.1 [list source [file join $dir extract.tcl]]
