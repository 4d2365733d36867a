* mirror_unit_p, hand-written: one sg13_lv_pmos of two 2.0 um fingers at l 1.0 um (w is their sum), in its own n-well tied to its source
.subckt mirror_unit_p D G S
XM1 D G S S sg13_lv_pmos w=4u l=1u ng=2
.ends
