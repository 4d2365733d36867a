* pair_quad, hand-written: nMOS input pair as a 2x2 common-centroid quad with end dummies, w 2 um, l 1 um, 4 fingers per device
.subckt pair_quad DA GA DB GB S VSS

* top row, A B B A
XA1 DA GA S VSS sg13_lv_nmos w=2u l=1u ng=1
XB1 DB GB S VSS sg13_lv_nmos w=2u l=1u ng=1
XB2 DB GB S VSS sg13_lv_nmos w=2u l=1u ng=1
XA2 DA GA S VSS sg13_lv_nmos w=2u l=1u ng=1

* bottom row, B A A B
XB3 DB GB S VSS sg13_lv_nmos w=2u l=1u ng=1
XA3 DA GA S VSS sg13_lv_nmos w=2u l=1u ng=1
XA4 DA GA S VSS sg13_lv_nmos w=2u l=1u ng=1
XB4 DB GB S VSS sg13_lv_nmos w=2u l=1u ng=1

* one dummy at each end of each row, every terminal on VSS
XD1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XD2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XD3 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XD4 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=1
.ends
