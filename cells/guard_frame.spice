* guard_frame, hand-written: p+ substrate ring on VSS inside an n-well ring on VDD, no devices
.subckt guard_frame VDD VSS
.ends
