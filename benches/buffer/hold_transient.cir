* both buffers with a hold of Z fast enough for transients
* The hold settles in about 10 us with a loop gain near 60, which stands in
* for the filter loop; its error of a few mV is left in the figures.
XB2 vdd 0 z2 w2 vg2 inverting_buffer units=20
XB1 vdd 0 z1 w1 vg1 inverting_buffer units=10
CLOAD_2 w2 0 1.24p
CLOAD_1 w1 0 1.24p
BHOLD_2 drive2 0 v={v(vdd)/2 * (1 + tanh(100 * (v(w2) - v(vref))))}
RHOLD_2 drive2 z2 1Meg
CHOLD_2 z2 0 10p
BHOLD_1 drive1 0 v={v(vdd)/2 * (1 + tanh(100 * (v(w1) - v(z2))))}
RHOLD_1 drive1 z1 1Meg
CHOLD_1 z1 0 10p
