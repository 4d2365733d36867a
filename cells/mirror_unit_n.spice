* mirror_unit_n, hand-written: one sg13_lv_nmos of two 2.0 um fingers at l 1.0 um (w is their sum), bulk on its source
.subckt mirror_unit_n D G S
XM1 D G S S sg13_lv_nmos w=4u l=1u ng=2
.ends
