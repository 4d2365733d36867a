* both buffers with the filter loop's DC hold of Z
* The hold drives Z through 1 Meg and 1 F, so it acts at DC only and Z is
* an AC ground. A tanh gain of 1e4 holds W within 0.1 mV; a gain of 200
* left W 2 mV off, which moved M6 by 6 %.
XB2 vdd 0 z2 w2 vg2 inverting_buffer units=20
XB1 vdd 0 z1 w1 vg1 inverting_buffer units=10
CLOAD_2 w2 0 1.24p
CLOAD_1 w1 0 1.24p
BHOLD_2 drive2 0 v={supply/2 * (1 + tanh(1e4 * (v(w2) - v(vref))))}
RHOLD_2 drive2 z2 1Meg
CHOLD_2 z2 ac2 1
VAC_2 ac2 0 dc 0 ac 0
BHOLD_1 drive1 0 v={supply/2 * (1 + tanh(1e4 * (v(w1) - v(z2))))}
RHOLD_1 drive1 z1 1Meg
CHOLD_1 z1 ac1 1
VAC_1 ac1 0 dc 0 ac 0
.nodeset v(w2)={supply/2} v(w1)={supply*0.75} v(z2)={supply*0.7} v(z1)={supply*0.7}
.nodeset v(vg2)={supply*0.25} v(vg1)={supply*0.5}
