Noise
=====

The noise model predicts the biquad's output noise at OUT from 10 kHz to 20 MHz, the band of the lp_noise row, for each corner and by group of devices. The sizer takes C2 from it, and the noise_lp bench measures the same figure with ngspice's ``.noise`` and splits it by the same groups. The prediction minus the measurement is the noise_prediction row.

The model
---------

``lib/coogm/noise.tcl`` flattens the vdiba_biquad subcircuit of the sizing's netlist into its kit devices, each named by its instance path as ngspice names it (``xa2.xota.xminus``, ``xbias.xbranch_1.xservo.xsink``), and builds the small-signal circuit of ``lib/coogm/model.tcl`` from them with the nodes that the netlist gives. Every MOS device is a gm, gmb and gds with its gate-source, gate-drain, gate-bulk and drain-bulk capacitances, and carries a noise current from drain to source of density

    S(f) = sid + sfl / f

where sid and sfl are the device's thermal and flicker densities (sfl is given at 1 Hz). The devices take their values from two places:

=====================================  ==============================================================
devices                                values
=====================================  ==============================================================
both OTAs, both buffers' M5 and M6     the sizer's table rows at that corner's predicted bias
both reference diodes                  the sizer's table rows, the diode carrying IB
the buffer bias (49 devices)           an op of the sizing's netlist at that corner, one deck a corner
=====================================  ==============================================================

The bias branches (doc/buffer.rst) have devices of 0.15 um width, lengths up to 120 um and stacks of them in series. The tables cannot stand for those, so the sizer runs one op deck a corner of the whole biquad and reads every bias device's ids, gm, gds, gmb, capacitances (with the tables' sums of overlaps and junctions), sid and sfl. It reads cdg as well, the drain charge's share of the gate, which in a saturated device is far over cgd, the gate charge's share of the drain: 17 fF against 0.13 fF for servo 1's 0.3/40 um drive in weak inversion. The model adds cdg - cgd as a transcapacitance from gate to drain, a current returned at the source, so that the noise on a servo's high-impedance node x reaches VG through the drive above a few hundred kHz as it does in the bench. Without it the bias group at OUT came out 4.8 dB under the bench's split at typical. The table rows of the OTAs and buffers have no cdg and keep the reciprocal cgd. The cap_cmim units are capacitors with the kit's corner factor and temperature terms, C_G included, and OUT carries the bench's 1 pF. VDD, VSS, VREF and VIN1 to VIN3 are AC ground, and IB1, IB2 and IBUF, fed from ideal current sources, are nodes like any other. The servo loops are therefore in the circuit, and VG is held only as far as each servo holds it.

One solve of the transposed nodal matrix at a frequency gives the transimpedance from every node to OUT, so each source's share at OUT is its density times the squared difference of the transimpedances at its drain and source. The densities are summed by group at 20 points a decade and integrated between neighbouring points as a power law, which is the rule ngspice integrates its own noise by. One corner takes about 0.7 s.

Groups
~~~~~~

=============  ====================================================================
group          devices
=============  ====================================================================
ota_1          A1's pair and load (xa1.xota.xplus, xminus, xload_diode, xload_out)
ota_2          A2's pair and load
buffer_1       M5 and M6 of buffer 1, in A1
buffer_2       M5 and M6 of buffer 2, in A2, which drives OUT
bias           both bias branches and the IBUF bank (xbias)
tails          both OTA tails and both IB reference diodes
capacitors     the series resistances of C1 and C2 (bench only)
=============  ====================================================================

The model leaves the series resistance of the MIM units out. In the bench it comes to 0.03 to 0.04 uV at OUT.

C2 from the noise limit
-----------------------

The spec's noise margin of 0.85 puts the target at 102 uV. The first C2 comes from the first noise estimate (doc/sizer.rst). Each C2 tried is a whole biquad sizing, with its op decks and the noise at every corner. The sizer takes the least C2 whose noise at the worst corner stays under the target while every LP and supply row holds. The next C2 to try follows from the worst corner's groups: ota_1, ota_2 and tails scale as 1 / C, since the OTAs' gm and currents follow C, while the buffers and the bias stay. The sizing keeps the C2 tried under ``c2_tried``, the noise at each corner under ``predictions CORNER noise``, and the bias devices' currents, gm, gds, sid and sfl under ``bias_devices``.

``make sizing`` on the current commit started from 8 units, which gave 101.8 uV at fast_hot, tried 7 units, which gave 105.3 uV there, and took 8 units (4.00 pF), with C1 predistorted to 27 units (13.49 pF) and IB 3.528 uA. It took 202 s on 8 cores. With the hand-drawn bias before it, whose bias share at OUT was 14 to 22 uV, the same search took 9 units.

The noise_lp bench
------------------

``benches/noise_lp.sp`` is generated by ``coogm netlist`` and held by a ``[[rebuilt]]`` entry. It runs ``noise v(out) vin3 dec 40 10k 20meg 1``, prints vn_uvrms as onoise_total in uV, and writes the density plot to density.raw in the run's folder. Its post script, ``benches/noise_lp_post.tcl``, prints:

==================  =================================================================================
figure              content
==================  =================================================================================
predict_error_db    20 log10 of the sizing's noise at the corner over vn_uvrms
split_GROUP_uv      the group's devices' spectra, summed as powers and integrated, in uV
split_parts_uv      all groups together
==================  =================================================================================

ngspice 45 prints wrong integrated totals per PSP device and lists each device's flicker entry twice, so the split reads the density plot only. It takes the vector named after each device alone (``onoise_n.xdut.PATH.nsg13_lv_nmos``) and leaves out that device's parts (``_idid``, ``_flicker`` and the others), whose powers add up to it. A device vector that no group claims fails the script, as does a part sum more than 0.5 % from vn_uvrms, a missing log line, a log with two, a missing or garbled density file, or a corner that the sizing does not hold. A failed noise analysis prints no vn_uvrms, so the rows fail.

Results
-------

Predictions from ``make sizing`` on the current commit, bench figures from ``signoff sim signoff/vdiba_biquad.toml noise_lp --schematic`` on the same netlist:

==========  ===================  =================  ================  ==================
corner      predicted (uV rms)   noise_lp (uV rms)  error (dB)        bias at OUT (uV)
==========  ===================  =================  ================  ==================
typical     83.30                85.24              -0.20             3.82
slow_hot    96.36                98.45              -0.19             3.96
slow_cold   69.07                70.68              -0.20             3.88
fast_cold   73.85                75.88              -0.24             3.49
fast_hot    101.80               104.47             -0.23             3.93
slow_fast   83.22                85.25              -0.21             3.72
fast_slow   83.33                85.30              -0.20             3.88
==========  ===================  =================  ================  ==================

lp_noise is met on the schematic at every corner, the most at fast_hot with 104.5 uV against 120 uV. noise_prediction is met at every corner, -0.24 to -0.19 dB against 2 dB.

By group at typical and slow_hot, the model against the bench's split (``tclsh tests/noise.test``, test noise-3.3):

=========  ===========================  ===========================
group      typical, model / split (uV)  slow_hot, model / split (uV)
=========  ===========================  ===========================
ota_2      56.90 / 58.90                64.46 / 66.52
ota_1      38.61 / 39.00                42.88 / 43.29
buffer_2   37.21 / 37.47                47.62 / 48.01
buffer_1   26.92 / 27.67                29.85 / 30.78
tails      9.34 / 9.57                  10.87 / 11.22
bias       3.71 / 3.82                  3.86 / 3.96
=========  ===========================  ===========================

Every group lies within 0.31 dB of the bench, the model low in each. A2 is the largest term, since it and buffer 1 reach OUT through a band-pass whose noise bandwidth is about twice the LP's. Buffer 2 is the one term that rises most from typical to slow_hot (37 to 48 uV), since it drives OUT with nearly flat noise above f0 and its gm per current falls at 125 C.

Second opinions
---------------

``tests/noise.test`` holds the model and the split against hand figures and other analyses:

=====================================================  =====================================  =====
figure                                                 against                                limit
=====================================================  =====================================  =====
one thermal source through an RC node, 1 kHz to 1 MHz  S fc (atan(f2/fc) - atan(f1/fc)) / g2  0.2 %
one flicker source through a conductance               K ln(f2/f1) / g2                       exact
onoise_total of a plain RC, 10 kohm and 1 pF           kT/C over the band                     0.5 %
the power-law integral of that RC's spectrum           kT/C over the band                     0.5 %
the split's parts, seven corners                       onoise_total of the same run           0.5 %
each group, typical and slow_hot                       the bench's split                      2 dB
a transcapacitance into a node of known admittance     j omega cdg over that admittance       exact
seven bias nodes' transimpedance to OUT at 1 MHz       an AC run injecting current there      5 %
=====================================================  =====================================  =====

The RC gave 64.329 uV from both ngspice and the integral against 64.333 uV by hand, and the parts came within 0.001 % of onoise_total at every corner. The transimpedances from servo 1's and servo 2's x, T1, S1, NB, VG1 and VG2 to OUT came within 1.9 % of the AC run at typical (test 3.6).

The bias branches
-----------------

The bias group at OUT is 3.49 to 3.96 uV at the seven corners, under the 10 uV of the noise budget (test noise-3.5). With the hand-drawn bias, whose servos crossed unity at 43 to 155 kHz, the same split gave 14.2 to 21.9 uV. The generated servos cross unity at 13 to 25 kHz (doc/buffer.rst), so the noise they pass to VG lies where the filter loop suppresses it at OUT.
