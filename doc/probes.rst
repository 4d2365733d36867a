Buffer replica probes
=====================

The probes in ``benches/probes`` test the inverting buffer of the VDIBA
before the cell exists. Each buffer is a pMOS common-source device M5
(source VDD, gate Z, drain W) loaded by a pMOS M6 (source W, gate VG, drain
VSS), each in its own n-well tied to its source. VG comes from a replica of
M6 at an eighth of its width and current, sunk by an nMOS mirror from IBUF.
Buffer 2's replica is one pMOS diode from VREF down to VG. Buffer 1's replica
is two stacked pMOS diodes from VDD down to VG.

Two questions are probed. The first is whether the nMOS sinks under the
replicas keep their headroom at slow_cold, where the replica gate sits close
to VSS. The second is how much of the replica's and the sink's noise reaches W,
since M6 follows VG with a gain near 1.

Probe circuit
-------------

``buffers.cir`` holds both buffers, their replicas, the IBUF mirror and two
kinds of gauges. The corner decks supply the model section, the temperature
and the VDD source, and include it. VREF is an ideal source at VDD/2.

======================  ======  ==========  =======  =============================================
device                  type    W/L (um)    fingers  connection
======================  ======  ==========  =======  =============================================
XM5_2, XM6_2            pMOS    40/0.5      8        buffer 2, M5 on z2, M6 from w2 to VSS
XREPLICA_2              pMOS    5/0.5       1        diode from VREF to the replica node of buffer 2
XM5_1, XM6_1            pMOS    20/0.5      8        buffer 1, fingers of 2.5 um
XREPLICA_1A, _1B        pMOS    2.5/0.5     1        stacked diodes from VDD to the replica node of buffer 1
XREFERENCE              nMOS    2/1         1        diode fed by IBUF, 2.5 uA
XSINK_2A, _2B           nMOS    2/1         1        sink of buffer 2, two units, 5 uA
XSINK_1                 nMOS    2/1         1        sink of buffer 1, one unit, 2.5 uA
CLOAD_2, CLOAD_1        ideal   1.24 pF              load on each W
======================  ======  ==========  =======  =============================================

M6 therefore aims at 40 uA in buffer 2 and 20 uA in buffer 1. At typical M6 of
buffer 2 runs at gm/ID 15, which puts its gm near the 560 uA/V of the noise
budget. The replica uses one finger of the same width as M6's fingers, so the
ratio of eight is a finger count.

The filter loop holds W's DC level. A bounded control source drives Z through
a 1 MOhm and 1 F low-pass so that W2 sits at VREF and W1 sits at the level of
z2, which is what A1 and A2 do in the biquad. Z is an AC ground above a
microhertz, so AC and noise analyses see the open buffer. ``VAC_2`` and
``VAC_1`` drive Z through the 1 F capacitors for the pole measurement.

Two diodes ``XGAUGE_2`` and ``XGAUGE_1`` repeat the replicas at the same
current density from ideal sinks, and give Vsg(IBUF) free of the sink. A unit
sink ``XSINK_GAUGE`` and a copy at four times the length, each with its own
reference diode, share a drain source that the replica decks sweep.

===============  =======  ============================================================
parameter        default  meaning
===============  =======  ============================================================
``supply``                VDD, set by the deck
``ibuf``         2.5u     IBUF into the reference diode
``finger``       5u       finger width of buffer 2, buffer 1 uses half
``fingers``      1        replica fingers, M5 and M6 carry eight times as many
``length``       0.5u     L of M5, M6, replicas and gauges
``sink_width``   2u       W of one sink unit
``sink_length``  1u       L of one sink unit
``rgate``        1m       resistor from each replica node to M6's gate, a short by default
``cgate_pf``     0        capacitor from M6's gate to VSS, in pF
===============  =======  ============================================================

Running the probes
------------------

``benches/probes/run`` runs every deck, or only the decks named on its command
line. For each deck it makes ``build/probes/NAME/``, copies the kit's
``.spiceinit`` there, runs ``ngspice -b`` from that folder, keeps the log in
``output.txt`` and prints the result lines. Each deck sets ``num_threads`` to 1
before its first analysis. A full run takes a few seconds.

========================  ========================  ============================================
deck                      corner                    content
========================  ========================  ============================================
``replica_typical``       mos_tt, 1.20 V, 27 C      sink sweep, then 21 sizes of M5, M6 and replicas
``replica_slow_cold``     mos_ss, 1.08 V, -40 C     the same
``replica_slow_hot``      mos_ss, 1.08 V, 125 C     the same
``replica_fast_hot``      mos_ff, 1.32 V, 125 C     the same
``noise_typical``         mos_tt, 1.20 V, 27 C      .noise at W2 and W1 with four gate filters
========================  ========================  ============================================

The replica decks print one row per buffer and size.

=======================  ==============================================================
column                   meaning
=======================  ==============================================================
``m6_ua``                M6's current, against ``target_ua`` (eight sink units of IBUF)
``m6_over_8_replica``    M6's current over eight times the replica's own current
``vg_mv``                replica node, which is also the sink's VDS
``sink_vdsat_mv``        the sink's saturation voltage from the PSP operating point
``gauge_vsg_mv``         Vsg of the gauge diode, that is Vsg(IBUF)
``margin_mv``            VREF - Vsg - VDSAT for buffer 2, VDD - 2 Vsg - VDSAT for buffer 1
``w_mv``, ``z_mv``       W and Z levels
``m5_cgg_ff``            M5's gate capacitance, which loads the z node
``pole_mhz``             -3 dB frequency from Z to W with 1.24 pF on W
=======================  ==============================================================

Sink headroom
-------------

The claim under test is that at slow_cold both replicas ask for VG at or below
VSS, so that both sinks leave saturation and the buffers run below their copy
of IBUF. The table gives the sizes above at four corners, from
``benches/probes/run replica_typical replica_slow_cold replica_slow_hot
replica_fast_hot`` (rows with ``length_um`` 0.5 and ``m6_width_um`` 40 or 20).
Vsg is the gauge's, that is Vsg(IBUF), and z is z2 for buffer 2 and z1 for
buffer 1.

==========  ======  ========  ========  ==========  ==========  ============  ========
corner      buffer  M6 (uA)   target    VG (mV)     VDSAT (mV)  Vsg (mV)      z (mV)
==========  ======  ========  ========  ==========  ==========  ============  ========
typical     2       36.8      40        153         135         455           752
typical     1       22.0      20        297         135         453           741
slow_cold   2       23.3      40        44          108         526           583
slow_cold   1       16.9      20        70          108         524           565
slow_hot    2       33.2      40        110         175         447           649
slow_hot    1       21.1      20        203         175         444           631
fast_hot    2       45.3      40        307         176         348           965
fast_hot    1       28.2      20        598         176         344           946
==========  ======  ========  ========  ==========  ==========  ============  ========

The claim holds. At slow_cold Vsg(IBUF) is 526 mV at this size, so buffer 2's
replica would need VG at 14 mV and buffer 1's at 32 mV with an ideal sink. The
real sinks fall into triode instead, VG settles at 44 mV and 70 mV against a
VDSAT of 108 mV, and M6 carries 58 % of its target in buffer 2 and 85 % in
buffer 1. slow_hot, which was not part of the question, shows the same
collapse for buffer 2 at 83 % with VG at 110 mV against 175 mV.

The probe shows a second effect that an ideal sink hides. The sink's copy
depends on its VDS all the way up, because the 2/1 um nMOS has a large drain
conductance and the copy is exact only where the sink's VDS equals the
reference diode's VGS, 0.3 V to 0.4 V. The copy below comes from the sink
sweep of the same runs.

=========  ==============  ==============  ==================  ==================
VDS (mV)   typical, 2/1    typical, 8/4    slow_cold, 2/1      slow_cold, 8/4
=========  ==============  ==============  ==================  ==================
100        0.814           0.884           0.772               0.867
150        0.878           0.944           0.817               0.904
300        0.989           1.021           0.932               0.988
400        1.056           1.067           1.003               1.038
600        1.177           1.147           1.133               1.129
=========  ==============  ==============  ==================  ==================

So a sink just at VDSAT delivers about 0.78 of IBUF at slow_cold, and a sink
at 600 mV delivers 1.13 to 1.22 of it over the four corners. M6 also runs 2 to
20 % above eight times its replica, since M6 sees a larger VDS than the diode.
Buffer 1 shows the largest excess because its W follows z2, which buffer 2
sets. Across the four corners buffer 2 spans 23.3 to 45.3 uA and buffer 1
spans 16.9 to 28.2 uA. The 14.2 to 14.4 uA spread quoted in the architecture
for its single-buffer probe does not carry over to real sinks.

Widening M5, M6 and the replicas
--------------------------------

The suggested fix widens the pMOS devices until Vsg(IBUF) at slow_cold is at
most VREF minus the sink's VDSAT, and for buffer 1 until 2 Vsg(IBUF) is at most
VDD minus VDSAT. The replica decks scale all pMOS devices of both buffers
together, with buffer 1 at half the width of buffer 2. The table gives the
first size on the grid where ``margin_mv`` turns positive at slow_cold, from
``benches/probes/run replica_slow_cold``. The size below it fails by 3 to
49 mV.

==========  ==========================  ==========================
L (um)      buffer 2, M6 W (W/L)        buffer 1, M6 W (W/L)
==========  ==========================  ==========================
0.5         400 um (800), margin +1 mV  80 um (160), margin +52 mV
0.75        480 um (640), margin +2 mV  80 um (107), margin +37 mV
1           640 um (640), margin +6 mV  80 um (80), margin +20 mV
==========  ==========================  ==========================

Buffer 2 sets the size. At 40 um its margin is -94 mV and each doubling of the
width buys 23 to 36 mV, so the fix needs ten times the baseline width at
L = 0.5 um. Longer channels need more width and more area for the same Vsg.

The price is compared at L = 0.5 um between the baseline (M6 40 um and 20 um)
and the smallest passing size (M6 400 um and 200 um), from
``benches/probes/run replica_typical replica_slow_cold replica_slow_hot
replica_fast_hot``.

================================  ==============  ==============
figure                            40 um, 20 um    400 um, 200 um
================================  ==============  ==============
pMOS gate area, both buffers      65 um2          650 um2
M6 gm/ID, buffer 2, typical       15.0            26.3
M6 gm/ID, buffer 2, slow_cold     20.6            34.4
pole, buffer 2, typical           114.6 MHz       160.3 MHz
pole, buffer 2, slow_cold         94.6 MHz        165.2 MHz
pole, buffer 1, slow_cold         65.2 MHz        108.6 MHz
M5 gate on z2, typical            119 fF          696 fF
M6, buffer 2, slow_cold           23.3 uA         33.3 uA
M6, buffer 1, slow_cold           16.9 uA         19.4 uA
M6, buffer 1, typical             22.0 uA         26.4 uA
M6, buffer 2, fast_hot            45.3 uA         51.7 uA
M6, buffer 1, fast_hot            28.2 uA         32.0 uA
z2 at fast_hot                    965 mV          1103 mV
================================  ==============  ==============

The gate area itself is small beside the 15,000 um2 of MIM. gm/ID rises
toward weak inversion, which raises gm at the same current, and the output
pole rises with it because the load is fixed. The pole figures leave out the
n-well to substrate capacitance of M6, whose well is on W and grows with the
width. The probe does not model it.

The fix does not restore the current. With the margin met, buffer 2's sink
sits at 116 mV and delivers about 0.79 of IBUF, so M6 carries 83 % of its
target at slow_cold. Elsewhere the wider devices lower Vsg, which raises
every sink's VDS and its copy. Buffer 1 then runs 32 % high at typical and
60 % high at fast_hot, and the two buffers draw 83.7 uA at fast_hot against
60 uA in the budget. z2 at fast_hot rises by 138 mV, which leaves 217 mV under
VDD for A2's pMOS load instead of 355 mV. M5's gate adds 0.58 pF more to z2.

A sink whose copy does not follow its VDS is needed in any case. The 8/4 um
sink of the sweep cuts the error at 100 mV from 23 % to 13 % at slow_cold but
does not remove it. Other arrangements were not probed.

Replica noise at W
------------------

The claim under test is that buffer 2's replica at an eighth puts four times
the noise density of M5 plus M6 at W, and that buffer 1's stacked diodes put
eight times. The table lists the contributions at W for the baseline size at
typical, from ``benches/probes/run noise_typical``. Densities are in
nV/rtHz, band figures in uV rms from 10 kHz to 20 MHz, and the last column is
the replica's power over that of M5 and M6. "Beyond" is everything except M5
and M6, that is the replica, the sink and the IBUF reference diode.

======  =======  ====  ====  =======  =====  =========  ======  =====  ============
buffer  point    M5    M6    replica  sink   reference  beyond  total  replica/M5M6
======  =======  ====  ====  =======  =====  =========  ======  =====  ============
2       100 kHz  17.6  17.6  46.6     27.9   37.0       65.8    70.3   3.53
2       2 MHz    7.3   7.3   19.4     14.2   18.6       30.4    32.1   3.57
2       band     32.0  31.9  84.4     62.5   81.6       133.0   140.4  3.49
1       100 kHz  24.8  24.7  90.6     74.9   71.8       137.8   142.1  6.69
1       2 MHz    9.8   9.8   36.6     37.8   36.2       63.9    65.4   6.95
1       band     44.4  44.3  160.5    168.1  160.3      282.4   289.2  6.54
======  =======  ====  ====  =======  =====  =========  ======  =====  ============

The claim holds for the replica diodes alone, at 3.5 times for buffer 2 and
6.5 to 7 times for buffer 1 in power. It leaves out the sink and the IBUF
reference diode, which reach VG through the same impedance and add as much
again. In buffer 1 the sink looks into the two stacked diodes and its share
at W exceeds the replica's. At 2 MHz the total power at W is 9.7 times that
of M5 and M6 in buffer 2 and 22 times in buffer 1. Over the band, buffer 2's
M5 and M6 give 45 uV, near the 40 uV that the budget allows buffer 2, while
the open buffer gives 140 uV.

The same deck repeats the runs with a capacitor on M6's gate, with and without
a 1 MOhm resistor between the replica node and the gate.

=======================  ======  ============  ============  =============
gate filter              buffer  2 MHz total   2 MHz beyond  band beyond
=======================  ======  ============  ============  =============
none                     2       32.1          30.4          133.0
10 pF on VG              2       18.2          15.0          54.4
1 MOhm, 10 pF            2       10.4          1.0           22.0
1 MOhm, 1 pF             2       15.3          10.0          69.7
none                     1       65.4          63.9          282.4
10 pF on VG              1       17.2          10.0          83.8
1 MOhm, 10 pF            1       14.0          1.1           35.0
1 MOhm, 1 pF             1       18.1          10.6          92.7
=======================  ======  ============  ============  =============

10 pF on VG leaves the density at 100 kHz as it was. At 2 MHz it halves the
replica's density in buffer 2 and cuts it to a sixth in buffer 1. Buffer 2
still has 15.0 nV/rtHz beyond M5 and M6, which is twice their power, and the
band still carries 54 uV beyond their 44 uV. In buffer 1, 10 pF leaves 10.0
nV/rtHz at 2 MHz and 84 uV over the band.

With 1 MOhm in front of the 10 pF the corner falls to 16 kHz and the replica
chain drops out of the upper band. The resistor's own noise is 15.9 uV of
buffer 2's band, about half of what remains there, and 15.5 uV of buffer 1's.
It lies mostly below 100 kHz, well under f0. With 1 pF the resistor's
noise brings 9.7 nV/rtHz back at 2 MHz, so the capacitor cannot shrink to
1 pF behind this resistor.

A 10 pF MIM capacitor takes about 6,700 um2 at 1.5 fF/um2, so two of them add
13,300 um2 to a block meant to stay under 30,000 um2. A 1 MOhm resistor in
rhigh is about 735 squares at 1360 ohm per square. With the filter, VG settles
with a 10 us time constant after power-up.

Limits of the probes
--------------------

The probes use ideal VREF and IBUF sources and a DC-only model of the filter
loop, so the noise figures at W are those of the open buffer. The loop's
shaping of that noise at OUT is not included. M6's n-well to substrate
capacitance is not modelled. The noise deck runs at typical only, the replica
decks at four of the seven corners, and neither includes mismatch or the
capacitor corners. The pole figures were taken without a gate filter.
