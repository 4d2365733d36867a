* DR-5's loop gain: the biquad's DC loop of vdiba.cir opened for AC at A1's v-
* 1 GH closes the loop at DC and 1 F brings the test signal to v-, so at
* 1 kHz OUT / v- is beta1 beta2 A1 A2 / (1 + A2) with A2 in its own feedback
VDD vdd 0 {supply}
VREF vref 0 {supply/2}
IBUF vdd ibuf_sense {ibuf}
VIBUF ibuf_sense ibuf 0
XBIAS vdd 0 ibuf vref vg1 vg2 buffer_bias
IB1 vdd nb1 {ib}
IB2 vdd nb2 {ib}
XREFERENCE_1 nb1 0 tail_reference
XREFERENCE_2 nb2 0 tail_reference
XA1 vdd 0 vref minus z1 w1 nb1 vg1 vdiba units=10
XA2 vdd 0 w1 z2 z2 out nb2 vg2 vdiba units=20
CLOAD out 0 1p
LBREAK out minus 1e9
CBREAK minus test 1
VTEST test 0 dc 0 ac 1
.nodeset v(out)={supply/2} v(minus)={supply/2} v(w1)={supply*0.74} v(z2)={supply*0.74} v(z1)={supply*0.74}
.nodeset v(vg2)={supply*0.25} v(vg1)={supply*0.5}
.nodeset v(xbias.s2)={supply/2} v(xbias.s1)={supply*0.74} v(xbias.t1)={supply*0.74}

.control
set num_threads=1
ac lin 1 1k 1k
let loop = mag(v(out) / v(minus))
let a1 = mag(v(z1) / v(minus))
let a2_closed = mag(v(z2) / v(w1))
echo "measure loop_gain $&loop"
echo "measure a1_gain $&a1"
echo "measure a2_closed $&a2_closed"
echo "bench done"
.endc
