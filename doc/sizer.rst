Sizer
=====

``coogm size`` sizes the VDIBA biquad for the default target, f0 2 MHz and Q 0.707 with 1 pF on OUT. It takes C2 from the noise limit with the noise model of doc/noise.rst and C1 from Q, sizes one VDIBA (the OTA and the inverting buffer's M5 and M6) for the gm that f0 asks, predistorts C1 so that the loop poles leave Q at its target, and sets the nominal IB1 = IB2 from a small-signal model of the whole biquad. It then predicts f0, Q, DC gain and supply current at every corner of the limits, at the nominal bias and at the bias that gives 2 MHz, and the output noise at the nominal bias. It then checks the buffer bias at every corner from an op of the biquad's netlist: each servo's loop, offset and noise, the buffer currents and the saturation margins. ``coogm netlist`` writes the cell, the biquad with its buffer bias, and the decks that signoff runs.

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
vdiba_biquad.spice  the same, the buffer bias of lib/coogm/bias.tcl, and vdiba_biquad
gm_ota.sp           signoff's deck for the gm_prediction row
op.sp               signoff's deck for supply_current: idd_ua
ac_lp.sp            signoff's deck for lp_f0_nominal, lp_q and lp_gain_dc
noise_lp.sp         signoff's deck for lp_noise and noise_prediction (doc/noise.rst)
==================  ===============================================================

Their committed copies in netlist/ and benches/ are renewed by ``make netlist-copy`` and held equal to a fresh build by signoff's ``[[rebuilt]]`` entries.

=================  ===============================================================
spec key           meaning
=================  ===============================================================
biquad             f0 and Q
supply_current     the supply-current limit, 150 uA
noise              the noise limit and its band, 120 uV rms from 10 kHz to 20 MHz, and the margin 0.85
rows               the windows of f0 at the nominal bias, Q and the DC gain
estimate           the terms of the first noise estimate, which gives the first C2 tried
capacitors         the side of a cap_cmim unit, 18.2 um (0.4998 pF at typical)
buffers            gm of each buffer at typical, 560 and 280 uA/V
bias               IBUF, the replica's finger, the C_G units and their budget, each servo's devices (doc/buffer.rst) and the bias's own current
choices            tail ratio, tail L and gm/ID, the pair lengths tried, finger widths
=================  ===============================================================

The biquad step
---------------

1. The first C2 from the first noise estimate: each OTA as kT/C times the noise budget's excess factor 3.7, with C1 = C2 / Q^2; buffer 2's thermal noise flat from f0 to 20 MHz and buffer 1's over the band-pass's noise bandwidth, both with the kit's pMOS noise factor 1.47; the budget's 45 uV of flicker and 10 uV of bias, all within the noise margin, 0.85 of the limit. This gives 3.87 pF, so 8 units.
2. C1 = C2 / Q^2 in whole units and the gm of the ideal equations, for which the VDIBA step sizes the OTA.
3. C1 predistorted: in the model, with IB set for 2 MHz at typical, C1 is stepped (Q falls as its square root) to the whole count whose Q lies nearest 0.707. The VDIBA step then sizes again for the gm that this IB gives, keeping the chosen pair, until the gm it was sized for and the gm it runs at agree within 1 %.
4. The OTA load's width set over the tuning range (below), then C1 and IB again.
5. At every corner: f0, Q and DC gain at the nominal IB, the IB that gives 2 MHz, the supply current at both, and the VDIBA's rules at the nominal bias and the buffer currents at the tuned one.
6. The noise at OUT at every corner at the nominal IB, from the noise model with the bias devices from one op deck a corner of this sizing's netlist (doc/noise.rst), and the bias step below from the same op.

Steps 2 to 6 make one biquad sizing for one C2. The sizer takes the least C2 whose noise at the worst corner stays within the margin while every LP and supply row holds. After a C2 that holds, it tries the one that the worst corner's noise groups point to, at least one unit fewer, and after a C2 whose noise misses, the one they point to, at least one unit more, until the C2 one unit under the chosen one has been tried and missed. A row other than the noise that misses raises C2 by two units once, and a supply row that misses ends the search. Where no C2 holds every row, the sizer stops with the row and its values at the C2 that missed the fewest. The other misses are kept under ``misses`` in the sizing.

The bias step
~~~~~~~~~~~~~

``lib/coogm/bias.tcl`` writes the buffer bias from the spec's design and judges it at every corner from the op of the biquad that the noise step runs. Every bias device is taken at its op values, since most of them are narrower than 1 um, longer than 10 um or stacked, where the tables do not hold. For each servo the loop is opened at its sense input, as the loop bench opens it, with the bank, the branch, C_G and M6's gate on VG, and W held by the filter loop. The nodal model gives the DC gain at 0.1 Hz, the unity-gain frequency and the phase margin. The input-referred random offset is the root sum of every servo device's current mismatch carried to S by the opened loop, over the gain from the sense input to S. Each device's mismatch comes from the kit's coefficients in sg13g2_moslv_mismatch.lib, as the kit draws them once for an instance: threshold 3.9 mV um (nMOS) and 2.2 mV um (pMOS) over the root of m W L through gm, mobility factor 0.5 % and 0.33 % um, and 4 nm of width and 2 nm of length through the current. The bias branches' noise at each open W, with Z held and 1.24 pF on W as the buffer noise bench has it, comes from the same circuit and the noise model's integration.

The rules of the buffer design are checked per corner: each buffer within 5 % of its copy and 3 % of the prediction in the biquad's op, each servo at 60 dB or more, crossing unity between 3 and 30 kHz with 60 degrees of phase margin, an offset sigma of at most 1 mV, C_G's share k under 0.05, and every bias device 20 mV over VDSAT, a stack judged at its top device. A rule that misses goes under ``misses`` in the sizing. A servo whose unity-gain frequency leaves the window at any corner stops the sizer: the frequency goes as 1 / C_G, so the error names the C_G units that would put every corner inside, or, where the spread is wider than the window, the units that come nearest within the area budget (``bias gate_budget``) and the window they give. The figures of every corner are kept under ``bias_report``, and each bias device's current, gm, gds, noise densities and margin under ``bias_devices``.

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

Sizes from ``make sizing`` on the current commit, 202 s on 8 cores for two biquad sizings (C2 of 8 and 7 units) with their op decks, noise models and bias checks:

===============  ============================  ===================================================
part             size                          reason
===============  ============================  ===================================================
C2               8 units, 4.00 pF              the least whose noise at fast_hot, 101.8 uV, is under 102 uV (7 units gave 105.3 uV)
C1               27 units, 13.49 pF            predistorted from 16 units; Q 0.705 in the model
IB1, IB2         3.528 uA                      f0 2 MHz at typical in the model; A1's gm 115.7 uA/V
pair             39.36/4 um, 8 fingers         gm/ID 22 at typical, L 4 um
load             127.4/0.5 um, 26 fingers      M5's L; 1.21 times the width of M5's current density
tail             9.3/2 um, 3 fingers           gm/ID 14 at its VDS at typical
reference        3.1/2 um, 1 finger            a third of the tail
M5, M6           20/0.5 um, 4 fingers a unit   the replica's finger at 1 uA, gm/ID 28.6 at typical
buffer units     20 (buffer 2), 10 (buffer 1)  560 and 280 uA/V at 28 uA/V a unit
===============  ============================  ===================================================

The ideal bench's circuit (benches/behavioural/biquad.sp) with the same gm, C and beta gives f0 2.563 MHz and Q 0.517 at typical: the z-node parasitics and the loop poles take f0 down by a fifth, and the excess phase that the predistortion answers raises Q.

Results
-------

The predictions beside ngspice runs of the generated netlists on the current commit. The ac_lp figures come from the committed deck at each corner, run by ``tclsh tests/sizer.test`` and by ``signoff sim signoff/vdiba_biquad.toml ac_lp --schematic --samples 0`` (the same figures), the op and gm figures from ``signoff sim ... op --schematic`` and ``gm_ota --schematic``. doc/noise.rst gives the noise at each corner.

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
     - 2.0000, 2.0025
     - 0.7050, 0.7173
     - -0.258, -0.259
     - 69.44, 69.33
     - 115.74, 115.59
     - 3.528
     - 69.4
   * - slow_hot
     - 1.3701, 1.3726
     - 0.6782, 0.6889
     - -0.337, -0.336
     - 68.95, 68.61
     - 84.85, 84.62
     - 6.558
     - 92.5
   * - slow_cold
     - 2.1263, 2.1268
     - 0.6985, 0.7105
     - -0.236, -0.236
     - 66.79, 68.43
     - 133.62, 133.29
     - 3.228
     - 64.5
   * - fast_cold
     - 2.8087, 2.8208
     - 0.7360, 0.7496
     - -0.216, -0.216
     - 70.65, 70.48
     - 152.15, 151.88
     - 2.087
     - 58.7
   * - fast_hot
     - 1.7410, 1.7524
     - 0.7024, 0.7184
     - -0.419, -0.402
     - 71.78, 71.13
     - 92.69, 92.71
     - 4.465
     - 79.5
   * - slow_fast
     - 1.9717, 1.9739
     - 0.7012, 0.7141
     - -0.256, -0.255
     - 69.22, 69.37
     - 113.82, 113.64
     - 3.609
     - 69.9
   * - fast_slow
     - 2.0295, 2.0340
     - 0.7087, 0.7214
     - -0.262, -0.262
     - 69.65, 69.26
     - 117.76, 117.60
     - 3.446
     - 69.0

Over signoff's 30 samples (``signoff sim signoff/vdiba_biquad.toml ac_lp --schematic``) f0 ran from 1.937 to 2.059 MHz at typical, and Q from 0.680 to 0.774 and the DC gain from -0.420 to -0.213 dB over the seven corners. Every binding row that these decks measure is met on the schematic at every corner.

The VDIBA in the biquad's DC loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/buffer/vdiba.cir`` and ``benches/buffer/vdiba_loop.cir`` hold both VDIBAs, the reference diodes and the buffer bias in the biquad's DC loop with the capacitors open, at the nominal IB. The figures below come from their runs at the seven corners by ``tclsh tests/sizer.test`` on the sizing above.

.. list-table::
   :header-rows: 1

   * - corner
     - buffer 2 predicted, op (uA)
     - buffer 1 predicted, op (uA)
   * - typical
     - 20.12, 19.96
     - 10.18, 10.35
   * - slow_hot
     - 20.16, 20.06
     - 10.10, 10.19
   * - slow_cold
     - 20.15, 19.51
     - 10.02, 10.12
   * - fast_cold
     - 20.09, 19.74
     - 10.37, 10.67
   * - fast_hot
     - 20.12, 20.48
     - 10.44, 10.73
   * - slow_fast
     - 20.12, 19.69
     - 10.21, 10.37
   * - fast_slow
     - 20.10, 20.11
     - 10.17, 10.32

At typical A1's offset is +0.194 mV predicted and +0.209 mV in the op, A2's +0.079 and +0.073 mV, and the loop gain 32.98 predicted and 33.31 in the AC run of the opened loop. At fast_hot the offsets are +0.279 against +0.347 mV and -0.158 against -0.092 mV (A2's bound there 0.271 mV), and the loop gain 20.20 against 21.27. Buffer 2 at slow_cold runs 3.16 % under the prediction, past the 3 % of the rule (listed miss sizer-5.2). Buffer 1 runs 6.68 % over its copy at fast_cold and 7.27 % at fast_hot, past the 5 % of the rule (listed miss sizer-5.3), since T1 sits 0.9 to 1.8 mV under z2 (doc/buffer.rst); and the sizer predicts 2.9 and 2.8 % less than the op there. The offsets come from the op, A1's as OUT - VREF and A2's as z2 - w1. Every device of both VDIBAs and both reference diodes has 20 mV over VDSAT at every corner in the op (test sizer-5.1).

The bias at every corner
~~~~~~~~~~~~~~~~~~~~~~~~

The bias step's predictions beside the buffer benches, run by ``tclsh tests/bias.test`` on the generated netlist of the current commit:

.. list-table::
   :header-rows: 1

   * - corner
     - servo 2 unity, predicted and loop bench (kHz)
     - DC gain (dB)
     - PM (degrees)
     - servo 1 unity (kHz)
     - DC gain (dB)
     - PM (degrees)
   * - typical
     - 18.20, 18.81
     - 96.8, 84.2
     - 83.9, 83.7
     - 19.82, 20.47
     - 93.3, 79.6
     - 81.1, 80.7
   * - slow_hot
     - 12.90, 13.28
     - 85.2, 81.4
     - 83.7, 83.5
     - 14.83, 15.25
     - 88.3, 81.2
     - 80.5, 80.2
   * - slow_cold
     - 20.21, 20.85
     - 65.6, 65.4
     - 84.0, 83.7
     - 24.08, 24.82
     - 92.8, 91.1
     - 79.8, 79.4
   * - fast_cold
     - 18.74, 19.50
     - 93.5, 76.8
     - 86.0, 85.9
     - 21.18, 22.01
     - 89.8, 72.1
     - 83.4, 83.2
   * - fast_hot
     - 12.74, 13.20
     - 89.6, 61.4
     - 85.7, 85.5
     - 14.25, 14.74
     - 83.7, 55.0
     - 83.6, 83.5
   * - slow_fast
     - 14.38, 14.87
     - 95.7, 77.1
     - 85.7, 85.5
     - 16.67, 17.22
     - 92.6, 72.8
     - 82.9, 82.6
   * - fast_slow
     - 21.39, 22.11
     - 96.1, 89.0
     - 82.4, 82.0
     - 22.19, 22.91
     - 93.2, 84.8
     - 79.8, 79.4

The unity-gain frequency lay 2.7 to 3.9 % under the loop bench at every corner, and the phase margin within 0.4 degrees. The DC gain is not a figure that the model holds: it lies 0.2 to 29 dB over the bench, most at fast_hot, because the op values carry no conductance of the junction and gate leakage that the nA outputs meet at 125 C. The rule of 60 dB is therefore held on the loop bench (tests/buffer.test 1.7), where servo 1 misses it at fast_hot.

Each servo's offset sigma at typical is predicted at 0.593 mV (servo 2) and 0.748 mV (servo 1), and over the corners at 0.44 to 0.82 mV and 0.63 to 0.95 mV, servo 1 the most at slow_cold. Thirty samples of the buffer op bench with the kit's mismatch and seeds 1 to 30, each written as ``.option seed=N`` and ``set rndseed=N``, gave 0.553 mV and 0.652 mV at typical, each prediction within 15 %. A probe of one 0.15/8 um nMOS with m=3 over 40 samples gave 2.39 % of current spread where the kit's coefficients give 2.89 %, so the width term runs high for the narrowest devices; the nMOS-input servo 1 before servo_shifted was mostly such devices, and its prediction ran 37 % high. The buffer currents spread 7.02 % (buffer 2) and 6.75 % (buffer 1) of their copies, one sigma, against 3 % (listed miss bias-6.1). At about 3 % of a buffer's current per mV, the servos' offsets account for about 1.7 and 2 % of those. The IBUF copies that set buffer 2 (the target's sink, 3.5 um2, and the target, source and replica, one 10 um2 unit each) spread 2 to 3.6 % each by the kit's coefficients; that share was reckoned, not simulated apart. Three runs of the same 30 samples with the bank's nMOS devices at 1.75/2, 3.5/4 and 7/8 um (the same W/L) gave buffer 2 a spread of 7.30, 5.31 and 4.46 % and the target's current 4.91, 2.50 and 1.26 %, while the nMOS-input servo 1 of those runs, whose tail was a 0.525/2 um copy of the bank's diode, lost current with the diode's length, its unity-gain frequency falling to 4.3 kHz at slow_cold and its offset rising to 11.1 and 17.7 mV; the larger bank was not kept. The bias noise at the open W at typical is 24.35 uV predicted against 25.91 uV (W2) and 35.69 against 37.43 uV (W1) from the noise bench. Power-up settles within 44 to 135 us at slow_cold and fast_hot, counted to within 1 mV of each servo's final error.

Second opinions
~~~~~~~~~~~~~~~

``tests/sizer.test`` and ``tests/bias.test`` hold the sizer against other analyses at these points:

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
each servo's unity gain, seven corners                  benches/buffer/loop.cir            20 %
the bias noise at each open W, typical                  benches/buffer/noise.cir           2 dB
each servo's offset sigma, typical                      30 Monte Carlo samples of op.cir   25 %
the bias devices' currents, seven corners               an op of the committed netlist     5 %
C2 from the noise groups                                hand calculation                   exact
======================================================  =================================  ===========

The model's f0 lay within 0.65 % of ac_lp, its Q 0.011 to 0.016 under it and its DC gain within 0.017 dB; the buffer phase at 2 MHz within 0.30 degrees (fast_hot, buffer 1: -6.06 predicted, -5.76 simulated); the supply current 0.2 % over the op at typical. Over the corners it runs 0.9 % over the op at fast_hot to 2.4 % under it at slow_cold, where the bias branches draw 2.3 uA more than at typical, as the long devices on NB carry more there, and the spec's bias current is the typical figure.

Listed misses
-------------

**Buffer 1 at the tuned bias** (test sizer-6.2, pending row coogm:case:tuned_buffer_current). At slow_hot the IB for 2 MHz is 6.56 uA, 1.86 times the nominal, and buffer 1 then runs +7.08 % over its copy in the op of the biquad, and +9.67 % at fast_hot (IB 4.47 uA), against 5 %. A2's pair then carries more current than its load was matched to, and its offset moves w1; at fast_hot T1's gap under z2 (doc/buffer.rst) adds to it. The sizer predicts +6.22 % and +6.88 % there. A first sizing, whose load was matched only at the bias of its VDIBA step, predicted +11.9 % at slow_hot. Centring A2's offsets over the tuning range brought the prediction down, and the other corners stay within 4.1 % in the op.

**The buffer bias.** The generated bias meets the unity-gain window, the phase margin and the noise share at OUT at every corner. These rules miss:

* the buffer currents' spread over 30 samples, 7.02 % and 6.75 % of the copies against 3 % (bias-6.1), which the IBUF bank and the unit copies of M5 and M6 set;
* buffer 1 at +7.12 % of its copy at fast_cold and +7.86 % at fast_hot, the servo errors up to 1.44 mV, servo 2's output sink's margins at slow_cold and slow_hot, the lower IBUF diode's 19.97 mV at fast_hot, and servo 1's loop gain at fast_hot (buffer-1.2, 1.4, 1.5 and 1.7, doc/buffer.rst);
* buffer 2 at slow_cold 3.16 % under the prediction (sizer-5.2).

**DR-5's loop gain** is 20.2 at fast_hot (21.1 in the AC run) against 25 (test sizer-5.7, pending row coogm:sizer:loop_gain). At fast_hot the load's output device has 0.17 V of VSD, since the load runs at M5's density and L of 0.5 um and the z level is 1.149 V, so its output conductance (2.3 uS) matches the pair's and A1 tops out near 24 whatever the pair. The attempts ran ``coogm::sizer::candidate`` and ``coogm::sizer::evaluate`` at the seven corners from a scratch script for the gm of 133.3 uA/V of the architecture's budget. The first three came from an earlier state of the sizer, before the mirror's gain entered the OTA gm and before the sign of A2's offset at w1 was put right.

================================================  =============================  ==========================================
attempt                                           loop gain at fast_hot          other misses
================================================  =============================  ==========================================
L 4 um, gm/ID 20, tail gm/ID 20, load at density  19.5                           A2's offset 0.99 mV over its bound, reference diode 14 mV under VDSAT
L 6 and 8 um, gm/ID 20, same                      20.8, 21.8                     reference diode; 1.5 and 2.6 pF of pair gate
L 4 and 6 um, gm/ID 24, tail gm/ID 14             20.8, 22.3                     A2's pair 16 and 12 mV over VDSAT at z + 50 mV
L 4 um, gm/ID 22, widened load                    20.2                           none
================================================  =============================  ==========================================

With 20.2 the DC gain L / (1 + L) is -0.42 dB, and ac_lp measured -0.405 dB at fast_hot on the current sizing, inside the lp_gain_dc row's 0.5 dB. A shorter buffer finger would raise the load's VSD, but the finger is the landed replica's until the bias is generated.
