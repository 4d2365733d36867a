* noise at W from 10 kHz to 20 MHz, and the part of M5 and M6 alone
* A second copy of each buffer has VG from an ideal source set to the first
* copy's operating point, so its noise is that of M5 and M6 alone.
VDD vdd 0 {supply}
VREF vref 0 {supply/2}
IBUF vdd ibuf_sense {ibuf}
VIBUF ibuf_sense ibuf 0
XBIAS vdd 0 ibuf vref vg1 vg2 buffer_bias
.include hold.cir
.nodeset v(xbias.s2)={supply/2} v(xbias.s1)={supply*0.74} v(xbias.t1)={supply*0.74}
XB2_ALONE vdd 0 z2a w2a vg2a inverting_buffer units=20
XB1_ALONE vdd 0 z1a w1a vg1a inverting_buffer units=10
CLOAD_2A w2a 0 1.24p
CLOAD_1A w1a 0 1.24p
VG_2A vg2a 0 0.3
VG_1A vg1a 0 0.6
BHOLD_2A drive2a 0 v={supply/2 * (1 + tanh(1e4 * (v(w2a) - v(vref))))}
RHOLD_2A drive2a z2a 1Meg
CHOLD_2A z2a 0 1
BHOLD_1A drive1a 0 v={supply/2 * (1 + tanh(1e4 * (v(w1a) - v(z2a))))}
RHOLD_1A drive1a z1a 1Meg
CHOLD_1A z1a 0 1

.control
set num_threads=1
op
let gate_2 = v(vg2)
let gate_1 = v(vg1)
alter VG_2A dc=$&gate_2
alter VG_1A dc=$&gate_1
op
let current_2 = 1e6 * abs(@n.xb2_alone.xm6.nsg13_lv_pmos[ids])
let current_1 = 1e6 * abs(@n.xb1_alone.xm6.nsg13_lv_pmos[ids])
echo "measure alone_2_ua $&current_2"
echo "measure alone_1_ua $&current_1"
let gm = @n.xb2_alone.xm5.nsg13_lv_pmos[gm]
let gds = @n.xb2_alone.xm5.nsg13_lv_pmos[gds]
echo "measure alone_2_m5_gm $&gm"
echo "measure alone_2_m5_gds $&gds"
let gm = @n.xb2_alone.xm6.nsg13_lv_pmos[gm]
let gds = @n.xb2_alone.xm6.nsg13_lv_pmos[gds]
echo "measure alone_2_m6_gm $&gm"
echo "measure alone_2_m6_gds $&gds"
alter VAC_2 ac=1
destroy all
foreach node w2 w2a w1 w1a
  noise v($node) VAC_2 dec 50 10k 20meg 1
  setplot noise2
  let total = 1e6 * onoise_total
  echo "measure noise_{$node}_uv $&total"
  destroy all
end
echo "bench done"
.endc
