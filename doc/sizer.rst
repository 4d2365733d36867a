Sizer
=====

``coogm size`` sizes the VDIBA biquad for the default target, f0 2 MHz and Q 0.707 with 1 pF on OUT. It picks C2 from a first noise estimate and C1 from Q, sizes one VDIBA (the OTA and the inverting buffer's M5 and M6) for the gm that f0 asks, predistorts C1 so that the loop poles leave Q at its target, and sets the nominal IB1 = IB2 from a small-signal model of the whole biquad. It then predicts f0, Q, DC gain and supply current at every corner of the limits, at the nominal bias and at the bias that gives 2 MHz. ``coogm netlist`` writes the cell, the biquad and the decks that signoff runs. The buffer bias is the hand-written one of netlist/buffer.spice.

Running
-------

::

    make sizing netlist
    bin/coogm size [-spec FILE] [-out FILE] [-limits FILE] [-corners NAMES] [-tables FOLDER]
    bin/coogm netlist [-sizing FILE] [-out FOLDER]
    make netlist-copy

The spec is ``specs/vdiba_biquad.tcl``, a Tcl script that sets a dict named ``spec``. It runs in a safe interpreter, and a missing key, a value that is not a positive number or a script error stops the sizer with the file's name. A spec with ``ota.gm`` in place of ``biquad`` sizes the VDIBA alone for that gm (tests/cases/spec_vdiba.tcl is one). The sizing goes to ``build/sizing/vdiba_biquad.tcl`` as a Tcl dict under a line that names its generator.

``coogm netlist`` writes into ``build/netlist``:

==================  ===============================================================
file                content
==================  ===============================================================
vdiba.spice         vdiba_ota, inverting_buffer, vdiba and tail_reference
vdiba_biquad.spice  the same, the buffer bias of netlist/buffer.spice, and vdiba_biquad
gm_ota.sp           signoff's deck for the gm_prediction row
op.sp               signoff's deck for supply_current: idd_ua
ac_lp.sp            signoff's deck for lp_f0_nominal, lp_q and lp_gain_dc
==================  ===============================================================

Their committed copies in netlist/ and benches/ are renewed by ``make netlist-copy`` and held equal to a fresh build by signoff's ``[[rebuilt]]`` entries.

=================  ===============================================================
spec key           meaning
=================  ===============================================================
biquad             f0 and Q
supply_current     the supply-current limit, 150 uA
noise              the noise limit and its band, 120 uV rms from 10 kHz to 20 MHz
rows               the windows of f0 at the nominal bias, Q and the DC gain
estimate           the terms of the first noise estimate
capacitors         the side of a cap_cmim unit, 18.2 um (0.4998 pF at typical)
buffers            gm of each buffer at typical, 560 and 280 uA/V
bias               IBUF, the replica's finger, the C_G units and the bias's own current
choices            tail ratio, tail L and gm/ID, the pair lengths tried, finger widths
=================  ===============================================================

The biquad step
---------------

1. C2 from the first noise estimate: each OTA as kT/C times the noise budget's excess factor 3.7, with C1 = C2 / Q^2; buffer 2's thermal noise flat from f0 to 20 MHz and buffer 1's over the band-pass's noise bandwidth, both with the kit's pMOS noise factor 1.47; the budget's 45 uV of flicker and 10 uV of bias, all within 0.8 of the limit. This gives 4.84 pF, so 10 units.
2. C1 = C2 / Q^2 in whole units and the gm of the ideal equations, for which the VDIBA step sizes the OTA.
3. C1 predistorted: in the model, with IB set for 2 MHz at typical, C1 is stepped (Q falls as its square root) to the whole count whose Q lies nearest 0.707. The VDIBA step then sizes again for the gm that this IB gives, keeping the chosen pair, until the gm it was sized for and the gm it runs at agree within 1 %.
4. The OTA load's width set over the tuning range (below), then C1 and IB again.
5. At every corner: f0, Q and DC gain at the nominal IB, the IB that gives 2 MHz, the supply current at both, and the VDIBA's rules at the nominal bias and the buffer currents at the tuned one.

A row that misses (f0 at the nominal bias at typical, Q or DC gain at any corner, the supply current at either bias) raises C2 by two units and sizes again, three times at most, and the sizer then stops with the row and its values. The other misses are kept under ``misses`` in the sizing.

The model
~~~~~~~~~

``lib/coogm/model.tcl`` solves the biquad's nodal equations at a frequency: every transistor of both VDIBAs is a table row at its own bias (gm, gmb, gds and its gate-source, gate-drain, gate-bulk and drain-bulk capacitances), C1 and C2 are cap_cmim units with the kit's corner factors and temperature terms, and OUT carries the 1 pF load. The unknowns are OUT, z1, w1, z2, the OTAs' sources and mirror diodes, and VG1 and VG2, which C_G and the replicas' gates hold. The servos are taken as open at and above 100 kHz and as holding VG below 10 kHz. f0 is where the phase of OUT over VIN3 lies 90 degrees from its phase at 1 kHz, Q the gain there over the gain at 1 kHz, as the ac_lp deck measures them. A device of an even finger count shares its drain diffusions, and its drain-bulk capacitance is the table's times 0.559, the ratio of the kit's AD for shared and single fingers.

The load's width
~~~~~~~~~~~~~~~~

A load at exactly M5's current density leaves A2's diode under the z level, because M5 of buffer 2 has VDD - VREF across it while the diode has only its VSG. A2's offset then moves w1 and buffer 1's current: for L 4 um and gm/ID 18 at fast_hot the VDIBA step predicted -0.76 mV and buffer 1 6.6 % over its copy. The VDIBA step therefore widens the load until A2's offset vanishes at the corner where it is largest. The biquad step then sets the width so that A2's offsets are centred between the largest and the least over every corner at the nominal IB and at each corner's tuned IB. The tuned IB spans 2.51 to 7.99 uA against 4.27 uA nominal, and no one width holds buffer 1 within 5 % at both ends (listed miss below).

The VDIBA step
--------------

The same OTA serves as A1, with its inputs at VREF, and as A2, with its inputs at the z level, so every corner is evaluated in both places, with the buffers at 20 units (buffer 2, on OUT) and 10 units (buffer 1, on w1). Each candidate is checked at every corner against these rules of the architecture:

* every device of both OTAs and both buffers has 20 mV over VDSAT, and A2's pair has it also with its inputs 50 mV over the z level,
* A1's tail stays over VDSAT at the signal trough, 50 mV under the common mode,
* each buffer's predicted current is within 5 % of its copy of IBUF,
* each OTA's systematic offset stays inside what the 5 % of the buffer it moves leaves over, at that buffer's gm/ID (A1 moves OUT and so buffer 2, A2 moves w1 and so buffer 1),
* DR-5's loop gain beta1 beta2 A1 A2 / (1 + A2) is at least 25,
* the supply current with both tails, both references, both buffers and the bias's own current is within the limit.

The buffer finger must reach gm/ID 25 at typical before any search. The search tries the pair lengths of the spec, shortest first, and gm/ID 18, 20, 22, 24 and 26, and takes the first candidate that meets every rule. Where none reaches the loop gain, it takes the candidate with the most loop gain at its worst corner that meets every other rule. Where none meets the other rules, it stops with the rule that the closest candidate missed, every miss with its value, or the grid axis that a lookup left.

Every device is looked up at its own VDS and VSB at each corner. A diode's VGS is found where VDS equals VGS. The pair's source follows from the tail's current at its own VDS, so A1's and A2's tails differ (12.9 and 14.3 uA at typical). The buffers' levels follow from the bias: M6 of buffer 2 sits at OUT, the replica of buffer 2 at VREF, the target diode sets T1, and M6 of buffer 1 sits at w1. The filter loop puts OUT at VREF plus A1's offset and w1 at z2 less A2's, with the offset taken as Iz = gm (VP - VN + offset). The OTA gm is the transconductance Iz / (VP - VN): the pair's gm times (1 + m) / 2, where m is the mirror's gain, 0.97 to 0.98.

The pair's gate loads OUT (A1's v-) and w1 and z2 (A2's inputs). At gm/ID 20 and typical the VDIBA step gave 0.15 pF at L 2 um, 0.66 pF at 4 um, 1.5 pF at 6 um and 2.6 pF at 8 um, so the spec tries 2, 3 and 4 um only.

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - subcircuit
     - ports
     - content
   * - vdiba_ota
     - VDD VSS VP VN Z NB
     - nMOS pair (XPLUS on VP drives the load's diode, XMINUS on VN drives Z), pMOS mirror load, nMOS tail on NB
   * - inverting_buffer
     - VDD VSS Z W VG, parameter units
     - M5 and M6, units repeats of the buffer finger (m on the kit device)
   * - vdiba
     - VDD VSS VP VN Z W NB VG, parameter units
     - vdiba_ota and inverting_buffer; Iz = gm (VP - VN), W = -beta Z
   * - tail_reference
     - NB VSS
     - the diode that IB1 or IB2 feeds; one tail finger of three
   * - vdiba_biquad
     - VDD VSS IB1 IB2 IBUF VREF VIN1 VIN2 VIN3 OUT
     - A1 (buffer of 10 units) and A2 (20 units), both reference diodes, buffer_bias, C1 from z1 to VIN1 and C2 from z2 to VIN2, top plates on the z nodes

Sizes from ``make sizing`` on the current commit, 98 s on 8 cores (the VDIBA step alone, ``-spec tests/cases/spec_vdiba.tcl``, 72 s):

===============  ============================  ===================================================
part             size                          reason
===============  ============================  ===================================================
C2               10 units, 5.00 pF             first noise estimate, 4.84 pF
C1               33 units, 16.49 pF            predistorted from 20 units; Q 0.705 in the model
IB1, IB2         4.269 uA                      f0 2 MHz at typical in the model; A1's gm 140.1 uA/V
pair             47.64/4 um, 12 fingers        gm/ID 22 at typical, L 4 um
load             155.2/0.5 um, 32 fingers      M5's L; 1.22 times the width of M5's current density
tail             11.25/2 um, 3 fingers         gm/ID 14 at its VDS at typical
reference        3.75/2 um, 1 finger           a third of the tail
M5, M6           20/0.5 um, 4 fingers a unit   the replica's finger at 1 uA, gm/ID 28.6 at typical
buffer units     20 (buffer 2), 10 (buffer 1)  560 and 280 uA/V at 28 uA/V a unit
===============  ============================  ===================================================

The ideal bench's circuit (benches/behavioural/biquad.sp) with the same gm, C and beta gives f0 2.510 MHz and Q 0.523 at typical: the z-node parasitics and the loop poles take f0 down by a fifth, and the excess phase that the predistortion answers raises Q.

Results
-------

The predictions beside ngspice runs of the generated netlists. The ac_lp and op figures come from the committed decks at each corner, run by ``tclsh tests/sizer.test`` and by ``signoff sim signoff/vdiba_biquad.toml ac_lp --schematic`` (the same figures); the gm figures from ``signoff sim ... gm_ota --schematic``.

.. list-table::
   :header-rows: 1

   * - corner
     - f0 predicted, ac_lp (MHz)
     - Q predicted, ac_lp
     - DC gain predicted, ac_lp (dB)
     - supply predicted, op (uA)
     - OTA gm predicted, gm_ota (uA/V)
     - IB for 2 MHz (uA)
     - supply at that IB (uA)
   * - typical
     - 2.0000, 1.9988
     - 0.7047, 0.7176
     - -0.258, -0.259
     - 75.05, 74.80
     - 140.07, 139.59
     - 4.269
     - 75.1
   * - slow_hot
     - 1.3673, 1.3668
     - 0.6785, 0.6893
     - -0.337, -0.336
     - 74.46, 74.18
     - 102.68, 102.24
     - 7.992
     - 103.3
   * - slow_cold
     - 2.1253, 2.1198
     - 0.6979, 0.7092
     - -0.235, -0.236
     - 71.87, 71.79
     - 161.71, 160.82
     - 3.907
     - 69.2
   * - fast_cold
     - 2.8154, 2.8208
     - 0.7350, 0.7493
     - -0.216, -0.216
     - 76.48, 76.28
     - 184.14, 183.34
     - 2.511
     - 61.9
   * - fast_hot
     - 1.7422, 1.7499
     - 0.7021, 0.7201
     - -0.419, -0.408
     - 77.82, 77.73
     - 112.18, 112.03
     - 5.404
     - 87.2
   * - slow_fast
     - 1.9722, 1.9703
     - 0.7007, 0.7134
     - -0.255, -0.256
     - 74.78, 74.66
     - 137.75, 137.23
     - 4.367
     - 75.6
   * - fast_slow
     - 2.0290, 2.0283
     - 0.7084, 0.7218
     - -0.261, -0.262
     - 75.31, 74.95
     - 142.51, 142.04
     - 4.171
     - 74.5

Over signoff's 30 samples at typical (``--samples 30``) f0 ran from 1.948 to 2.048 MHz (sigma 0.025 MHz), Q from 0.699 to 0.753 (sigma 0.013) and the DC gain from -0.261 to -0.257 dB. Every binding row that these decks measure is met on the schematic at every corner.

The VDIBA in the biquad's DC loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/buffer/vdiba.cir`` and ``benches/buffer/vdiba_loop.cir`` hold both VDIBAs, the reference diodes and the buffer bias in the biquad's DC loop with the capacitors open, at the nominal IB. The figures below come from their runs at the seven corners by ``tclsh tests/sizer.test`` on the sizing above.

.. list-table::
   :header-rows: 1

   * - corner
     - A1, A2 predicted
     - A1, A2 simulated
     - loop gain predicted, AC
     - buffer 2 predicted, op (uA)
     - buffer 1 predicted, op (uA)
     - A1 offset predicted, op (mV)
     - A2 offset predicted, op (mV)
     - least margin in the op (mV)
   * - typical
     - 35.3, 26.2
     - 35.6, 26.3
     - 33.00, 33.29
     - 20.12, 20.23
     - 10.18, 10.24
     - +0.200, +0.207
     - +0.088, +0.100
     - 173.9
   * - slow_hot
     - 27.0, 20.6
     - 27.4, 20.8
     - 25.11, 25.49
     - 20.16, 20.18
     - 10.09, 10.20
     - +0.343, +0.368
     - +0.218, +0.234
     - 108.8
   * - slow_cold
     - 38.3, 33.1
     - 38.6, 33.2
     - 36.21, 36.54
     - 20.15, 19.93
     - 10.02, 10.27
     - +0.197, +0.221
     - +0.174, +0.167
     - 95.4, A1's tail
   * - fast_cold
     - 42.7, 29.9
     - 43.0, 30.0
     - 39.69, 39.98
     - 20.09, 20.37
     - 10.36, 10.33
     - +0.118, +0.121
     - -0.006, +0.011
     - 189.8
   * - fast_hot
     - 22.5, 15.3
     - 23.2, 15.9
     - 20.20, 20.98
     - 20.13, 20.65
     - 10.43, 10.30
     - +0.290, +0.281
     - -0.137, -0.046
     - 26.4, A1's load diode
   * - slow_fast
     - 35.7, 26.0
     - 36.0, 26.2
     - 33.36, 33.67
     - 20.13, 20.19
     - 10.20, 10.32
     - +0.217, +0.229
     - +0.092, +0.104
     - 173.5
   * - fast_slow
     - 34.8, 26.4
     - 35.1, 26.5
     - 32.59, 32.87
     - 20.11, 20.28
     - 10.16, 10.17
     - +0.179, +0.187
     - +0.080, +0.097
     - 154.6

A1's simulated gain is v(z1) over v(minus) in the opened loop, and A2's follows from its closed gain z2 / w1 there, A2 / (1 + A2). The offsets come from the op: A1's as OUT - VREF, A2's as z2 - w1. The least margin is that of the devices of both VDIBAs and both reference diodes.

Second opinions
~~~~~~~~~~~~~~~

``tests/sizer.test`` holds the sizer against other analyses at these points:

======================================================  =================================  ===========
figure                                                  against                            limit
======================================================  =================================  ===========
f0 at typical, Q and DC gain at seven corners           ac_lp.sp run by the test           3 %, 0.03, 0.1 dB
supply current at typical                               op.sp run by the test              2 %
buffer phase at 2 MHz, seven corners                    benches/buffer/gain.cir            0.3 degrees
beta at 100 Hz and at 2 MHz, typical, 1.24 pF           benches/buffer/gain.cir            1 %
buffer currents, seven corners                          op of the DC loop                  3 %
pair gm, tail current, z2, seven corners                op of the DC loop                  3 %, 1 %
A1's and A2's offsets, typical and fast_hot             OUT - VREF and z2 - w1 in the op   0.15 mV
DR-5's loop gain, typical and fast_hot                  AC run of the opened loop          10 %
pair current and width                                  hand calculation at typical        1 %
f0 and Q at typical                                     the ideal bench's circuit          25 %, Q raised
the solver                                              an RC pole and a common source     exact
======================================================  =================================  ===========

The model's f0 lay within 0.44 % of ac_lp, its Q 0.011 to 0.018 under it and its DC gain within 0.011 dB; the buffer phase at 2 MHz within 0.27 degrees (slow_hot, buffer 1: -6.18 predicted, -5.91 simulated); the supply current 0.3 % over the op.

Listed misses
-------------

**Buffer 1 at the tuned bias** (test sizer-6.2, pending row coogm:case:tuned_buffer_current). At slow_hot the IB for 2 MHz is 7.99 uA, 1.87 times the nominal, and buffer 1 then runs +7.16 % over its copy in the op of the biquad, and +5.37 % at fast_hot (IB 5.40 uA), against 5 %. A2's pair then carries more current than its load was matched to, and its offset moves w1. A first sizing, whose load was matched only at the bias of its VDIBA step, predicted +11.9 % at slow_hot. Centring A2's offsets over the tuning range brought the prediction to +6.2 % (+7.16 % in the op), and the other corners stay within 3.4 %.

**DR-5's loop gain** is 20.2 at fast_hot (21.0 in the AC run) against 25 (test sizer-5.7, pending row coogm:sizer:loop_gain). At fast_hot the load's output device has 0.17 V of VSD, since the load runs at M5's density and L of 0.5 um and the z level is 1.149 V, so its output conductance (2.3 uS) matches the pair's and A1 tops out near 24 whatever the pair. The attempts ran ``coogm::sizer::candidate`` and ``coogm::sizer::evaluate`` at the seven corners from a scratch script for the gm of 133.3 uA/V of the architecture's budget. The first three came from an earlier state of the sizer, before the mirror's gain entered the OTA gm and before the sign of A2's offset at w1 was put right.

================================================  =============================  ==========================================
attempt                                           loop gain at fast_hot          other misses
================================================  =============================  ==========================================
L 4 um, gm/ID 20, tail gm/ID 20, load at density  19.5                           A2's offset 0.99 mV over its bound, reference diode 14 mV under VDSAT
L 6 and 8 um, gm/ID 20, same                      20.8, 21.8                     reference diode; 1.5 and 2.6 pF of pair gate
L 4 and 6 um, gm/ID 24, tail gm/ID 14             20.8, 22.3                     A2's pair 16 and 12 mV over VDSAT at z + 50 mV
L 4 um, gm/ID 22, widened load                    20.2                           none
================================================  =============================  ==========================================

With 20.2 the DC gain L / (1 + L) is -0.42 dB, and ac_lp measured -0.408 dB at fast_hot, inside the lp_gain_dc row's 0.5 dB. A shorter buffer finger would raise the load's VSD, but the finger is the landed replica's until the bias is generated.
