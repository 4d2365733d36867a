* the biquad's DC loop: both VDIBAs with the buffer bias, the capacitors open
* A1 takes VIN3 at VREF and OUT, A2 takes w1 and its own z2, as in the biquad
VDD vdd 0 {supply}
VREF vref 0 {supply/2}
IBUF vdd ibuf_sense {ibuf}
VIBUF ibuf_sense ibuf 0
XBIAS vdd 0 ibuf vref vg1 vg2 buffer_bias
IB1 vdd nb1 {ib}
IB2 vdd nb2 {ib}
XREFERENCE_1 nb1 0 tail_reference
XREFERENCE_2 nb2 0 tail_reference
XA1 vdd 0 vref out z1 w1 nb1 vg1 vdiba units=10
XA2 vdd 0 w1 z2 z2 out nb2 vg2 vdiba units=20
CLOAD out 0 1p
.nodeset v(out)={supply/2} v(w1)={supply*0.74} v(z2)={supply*0.74} v(z1)={supply*0.74}
.nodeset v(vg2)={supply*0.25} v(vg1)={supply*0.5}
.nodeset v(xbias.s2)={supply/2} v(xbias.s1)={supply*0.74} v(xbias.t1)={supply*0.74}

.control
set num_threads=1
op
let buffer_2 = 1e6 * abs(@n.xa2.xbuffer.xm6.nsg13_lv_pmos[ids])
let buffer_1 = 1e6 * abs(@n.xa1.xbuffer.xm6.nsg13_lv_pmos[ids])
let tail_1 = 1e6 * abs(@n.xa1.xota.xtail.nsg13_lv_nmos[ids])
let tail_2 = 1e6 * abs(@n.xa2.xota.xtail.nsg13_lv_nmos[ids])
let gm_1 = 1e6 * abs(@n.xa1.xota.xminus.nsg13_lv_nmos[gm])
let gm_2 = 1e6 * abs(@n.xa2.xota.xminus.nsg13_lv_nmos[gm])
let out_shift = 1e3 * (v(out) - v(vref))
let w1_shift = 1e3 * (v(w1) - v(z2))
let reference = 1e6 * abs(i(VIBUF))
let supply_current = -1e6 * i(VDD)
echo "measure ibuf_ua $&reference"
echo "measure buffer_2_ua $&buffer_2"
echo "measure buffer_1_ua $&buffer_1"
echo "measure tail_1_ua $&tail_1"
echo "measure tail_2_ua $&tail_2"
echo "measure gm_1_us $&gm_1"
echo "measure gm_2_us $&gm_2"
echo "measure out_shift_mv $&out_shift"
echo "measure w1_shift_mv $&w1_shift"
echo "measure z1_v $&v(z1)"
echo "measure z2_v $&v(z2)"
echo "measure w1_v $&v(w1)"
echo "measure out_v $&v(out)"
echo "measure idd_ua $&supply_current"
.include margins.control
echo "bench done"
.endc
