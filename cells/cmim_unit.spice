* cmim_unit, hand-written: one cap_cmim of 18.2 um by 18.2 um, top plate on PLUS
.subckt cmim_unit PLUS MINUS
XC1 PLUS MINUS cap_cmim w=18.2u l=18.2u
.ends
