* cases for the flattener of tests/noise.test
.subckt leaf A B count=2
XN A B B B sg13_lv_nmos w=5u l=1u ng=1 m={count}
.ends

.subckt top IN OUT
XLEAF_ONE IN OUT leaf count=3
XLEAF_TWO IN MID leaf
XC MID OUT cap_cmim w=18.2u l=18.2u m=4
.ends

.subckt wrong_count IN
XLEAF IN leaf
.ends

.subckt stranger IN OUT
XWHO IN OUT nothing
.ends
