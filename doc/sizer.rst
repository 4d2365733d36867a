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
     - 2.0000, 2.0036
     - 0.7050, 0.7181
     - -0.258, -0.258
     - 68.84, 68.24
     - 115.74, 115.59
     - 3.528
     - 68.8
   * - slow_hot
     - 1.3701, 1.3728
     - 0.6782, 0.6888
     - -0.337, -0.336
     - 68.35, 67.98
     - 84.85, 84.62
     - 6.558
     - 91.9
   * - slow_cold
     - 2.1263, 2.1275
     - 0.6985, 0.7101
     - -0.236, -0.236
     - 66.19, 65.94
     - 133.62, 133.29
     - 3.228
     - 63.9
   * - fast_cold
     - 2.8087, 2.8204
     - 0.7360, 0.7506
     - -0.216, -0.216
     - 70.05, 69.13
     - 152.15, 151.88
     - 2.087
     - 58.1
   * - fast_hot
     - 1.7410, 1.7519
     - 0.7024, 0.7196
     - -0.419, -0.405
     - 71.18, 70.91
     - 92.69, 92.71
     - 4.465
     - 78.9
   * - slow_fast
     - 1.9717, 1.9745
     - 0.7012, 0.7138
     - -0.256, -0.255
     - 68.62, 68.18
     - 113.82, 113.64
     - 3.609
     - 69.3
   * - fast_slow
     - 2.0295, 2.0335
     - 0.7087, 0.7222
     - -0.262, -0.262
     - 69.05, 68.29
     - 117.76, 117.60
     - 3.446
     - 68.4

Over signoff's 30 samples at typical (``--samples 30``) f0 ran from 1.964 to 2.070 MHz, Q from 0.696 to 0.742 and the DC gain from -0.260 to -0.257 dB. Every binding row that these decks measure is met on the schematic at every corner.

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
     - 10.18, 10.22
   * - slow_hot
     - 20.16, 20.06
     - 10.10, 10.22
   * - slow_cold
     - 20.15, 19.52
     - 10.02, 10.21
   * - fast_cold
     - 20.09, 19.74
     - 10.37, 10.39
   * - fast_hot
     - 20.12, 20.47
     - 10.44, 10.42
   * - slow_fast
     - 20.12, 19.70
     - 10.21, 10.44
   * - fast_slow
     - 20.10, 20.10
     - 10.17, 10.07

At typical A1's offset is +0.194 mV predicted and +0.197 mV in the op, A2's +0.079 and +0.073 mV, and the loop gain 32.98 predicted and 33.32 in the AC run of the opened loop. At fast_hot the offsets are +0.279 against +0.288 mV and -0.158 against -0.093 mV (A2's bound there 0.271 mV), and the loop gain 20.20 against 21.11. Buffer 2 at slow_cold runs 3.12 % under the prediction, past the 3 % of the rule (listed miss sizer-5.2). The offsets come from the op, A1's as OUT - VREF and A2's as z2 - w1. Every device of both VDIBAs and both reference diodes has 20 mV over VDSAT at every corner in the op (test sizer-5.1).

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
     - 18.20, 18.82
     - 96.8, 84.2
     - 85.4, 83.7
     - 15.99, 16.49
     - 86.3, 76.3
     - 85.9, 85.8
   * - slow_hot
     - 12.90, 13.28
     - 85.2, 81.4
     - 85.0, 83.5
     - 8.99, 9.23
     - 80.7, 75.0
     - 87.0, 87.0
   * - slow_cold
     - 20.20, 20.85
     - 65.6, 65.4
     - 85.6, 83.7
     - 17.97, 18.51
     - 59.7, 59.3
     - 85.6, 85.6
   * - fast_cold
     - 18.75, 19.51
     - 93.5, 76.8
     - 87.4, 85.9
     - 26.97, 28.01
     - 90.2, 73.9
     - 84.4, 84.3
   * - fast_hot
     - 12.75, 13.22
     - 89.6, 61.4
     - 86.8, 85.5
     - 8.72, 8.96
     - 79.5, 50.7
     - 87.7, 88.0
   * - slow_fast
     - 14.38, 14.87
     - 95.7, 77.1
     - 86.9, 85.5
     - 16.59, 17.13
     - 85.9, 71.8
     - 85.5, 85.5
   * - fast_slow
     - 21.39, 22.12
     - 96.1, 89.0
     - 84.1, 82.0
     - 15.26, 15.72
     - 86.6, 79.8
     - 86.2, 86.2

The unity-gain frequency lay 2.6 to 3.9 % under the loop bench at every corner, and the phase margin within 2.1 degrees. The DC gain is not a figure that the model holds: it lies 0.2 to 29 dB over the bench, most at fast_hot, because the op values carry no conductance of the junction and gate leakage that the nA outputs meet at 125 C. The rule of 60 dB is therefore held on the loop bench (tests/buffer.test 1.7), where servo 1 misses it at slow_cold and fast_hot.

Each servo's offset sigma at typical is predicted at 0.593 mV (servo 2) and 10.64 mV (servo 1). Thirty samples of the buffer op bench with the kit's mismatch and seeds 1 to 30, each written as ``.option seed=N`` and ``set rndseed=N``, gave 0.553 mV and 7.77 mV. Servo 1's prediction is 37 % high (listed miss bias-6.2). A probe of one 0.15/8 um nMOS with m=3 over 40 samples gave 2.39 % of current spread where the kit's coefficients give 2.89 %, so the width term runs high for the narrowest devices, and most of servo 1's devices are 0.15 um wide. The buffer currents spread 7.28 % (buffer 2) and 28.35 % (buffer 1) of their copies, one sigma, against 3 % (listed miss bias-6.1). Servo 1's offset, at about 3 % of buffer 1's current per mV, sets buffer 1's spread. Servo 2's 0.55 mV accounts for about 1.4 % of buffer 2's. The IBUF copies that set buffer 2 (the target's sink, 3.5 um2, and the target, source and replica, one 10 um2 unit each) spread 2 to 3.6 % each by the kit's coefficients; that share was reckoned, not simulated apart. Three runs of the same 30 samples with the bank's nMOS devices at 1.75/2, 3.5/4 and 7/8 um (the same W/L) gave buffer 2 a spread of 7.30, 5.31 and 4.46 % and the target's current 4.91, 2.50 and 1.26 %, while servo 1's tail, a 0.525/2 um copy of the bank's diode, lost current with the diode's length, its unity-gain frequency falling to 4.3 kHz at slow_cold and its offset rising to 11.1 and 17.7 mV; the larger bank was not kept. The bias noise at the open W at typical is 23.80 uV predicted against 25.92 uV (W2) and 75.59 against 76.65 uV (W1) from the noise bench. Power-up settles within 42 to 306 us at slow_cold and fast_hot.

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

The model's f0 lay within 0.62 % of ac_lp, its Q 0.011 to 0.017 under it and its DC gain within 0.014 dB; the buffer phase at 2 MHz within 0.27 degrees (slow_hot, buffer 1: -6.18 predicted, -5.91 simulated); the supply current 0.9 % over the op.

Listed misses
-------------

**Buffer 1 at the tuned bias** (test sizer-6.2, pending row coogm:case:tuned_buffer_current). At slow_hot the IB for 2 MHz is 6.56 uA, 1.86 times the nominal, and buffer 1 then runs +7.36 % over its copy in the op of the biquad, and +6.53 % at fast_hot (IB 4.47 uA), against 5 %. A2's pair then carries more current than its load was matched to, and its offset moves w1. The sizer predicts +6.22 % and +6.88 % there. A first sizing, whose load was matched only at the bias of its VDIBA step, predicted +11.9 % at slow_hot. Centring A2's offsets over the tuning range brought the prediction down, and the other corners stay within 4.6 % in the op.

**The buffer bias.** The generated bias meets the unity-gain window, the phase margin and the noise share at OUT at every corner. These rules miss:

* servo 1's offset sigma, 8.4 to 13.7 mV over the corners in the model and 7.77 mV over 30 samples at typical, against 1 mV, kept under ``misses`` in the sizing (servo 1's first stage is the landed one, doc/buffer.rst);
* the buffer currents' spread over 30 samples, 7.28 % and 28.35 % of the copies against 3 % (bias-6.1), and servo 1's offset prediction, 37 % over the samples against 25 % (bias-6.2);
* buffer 1 at +5.27 % of its copy at slow_fast, the servo errors up to 0.93 mV, the output sinks' margins at slow_cold and servo 1's loop gain at slow_cold and fast_hot (buffer-1.2, 1.4, 1.5 and 1.7, doc/buffer.rst);
* buffer 2 at slow_cold 3.12 % under the prediction (sizer-5.2).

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
