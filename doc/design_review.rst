Design review
=============

The architecture had one review round before any design work, by three readers who were each given only the requirements and the architecture and who each hunted one kind of failure: ordinary operation, limits and mode changes, and budgets. Their numbers came from hand calculation and single-device ngspice probes on the kit's models. A second reading of the architecture raised the cases R2-1 and R2-2. Both were probed on one buffer with the kit's models, and both held (doc/probes.rst). They moved the buffer bias from a passive replica to a replica held by a servo, and that change had its own reading, which raised R3-1 to R3-5. A measurement of the landed tables against a published point of another project's tables on the same kit raised R4-1, and one of the landed buffers in the closed loop with behavioural OTAs raised R4-2 and R4-3. The review of the table changes that followed raised R5-1 to R5-4, and a transistor-level biquad measured outside the project raised R6-1 to R6-4. Monte Carlo runs at every corner raised R9-1 and R9-2. Servo 1's change to inputs shifted by nMOS followers had one reading, by a reader given only the architecture's buffer bias and these findings, which raised R10-1 to R10-6, and the noise tests of the changed netlist raised R10-7. Every finding below changed the design or its list of open items, and none eased a row of the specification.

The last column names the test, bench or make target that covers each finding. Where that part is not built yet, the row says so and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - finding and failing case
     - fix
     - covered by
   * - DR-1
     - high
     - The fault pair_fingers_halved cannot fail lp_noise. With C1, C2 and Q fixed the OTAs' thermal noise does not depend on gm, and halving the pair only doubles its flicker power (about 85 to 90 uV rms against 120). A patch that changes the sizing moves the predictions with it.
     - The patch changes the realization (netlist writer and tiler) and leaves the sizing. It has entries for lp_f0_nominal and gm_prediction, and lp_noise is kept as an expected miss that is listed.
     - fault entries of pair_fingers_halved, not built yet (coogm:fault:pair_fingers_halved)
   * - DR-2
     - high
     - Poles inside the w0 loop raise Q. With buffer 2 at 10 f0 and mirror doublets at 15 to 30 MHz, typical gives Q 0.85 to 0.90, past 0.807, and c2_half_units then lands inside the Q window.
     - The sizer's model carries every loop pole and predistorts C1/C2 to Q = 0.707, with the excess phase budgeted well under 0.17 rad. c2_half_units also gets an lp_f0_nominal entry.
     - tests/sizer.test 6.1 (the model's Q within 0.03 of ac_lp at every corner, with C1 predistorted in the model of every device's conductances and capacitances); spec row lp_q, met on the schematic; the c2_half_units entries, not built yet
   * - DR-3
     - high
     - A diode-loaded buffer's current is set by Vsg = VDD/2. Sized for 20 uA at typical it gives 5.6 uA at ss, -40 C, 1.08 V and 47 to 71 uA at ff, 125 C, 1.32 V, neither of which was a corner.
     - Corners slow_cold and fast_hot in the locked limits, buffer L of at least 0.5 um, and the buffer current made a copy of a bias input (DR-8).
     - spec rows lp_q, supply_current and supply_current_tuned at slow_cold and fast_hot, not built yet
   * - DR-4
     - medium
     - At slow_hot with the tuned bias the pair's source sits near 0.09 V at the signal trough, where a 1:2 tail mirror delivers 0.6 to 0.8 of its current and gm falls 4 to 12 % under the prediction.
     - Pair gm/ID of 18 or more, a wide tail in weak inversion, and a sizer constraint on the tail's VDS at the trough at slow_hot and slow_cold.
     - the sizer's trough rule at every corner (tests/sizer.test 3.3 and 5.1) and spec row gm_prediction, met on the schematic (doc/sizer.rst)
   * - DR-5
     - medium
     - A gm/gds of 40 cannot be met where the pair sits and aims at the wrong figure. A VDS grid of 0.1, 0.3 and 0.6 V misses the saturation knee and the 0.66 V that buffers and mirrors reach at 1.32 V.
     - The DC gain criterion is the loop gain beta1 beta2 A1 A2/(1 + A2) of at least 25 at the worst corner, at real VDS and VSB. VDS grid 0.05 to 0.75 V in 50 mV steps, and a lookup off the grid is an error.
     - tests/tables.test for the VDS grid (extended to 1.35 V by R5-1) and the refusal of a lookup off it; the sizer's loop gain against an AC run of the opened loop (tests/sizer.test 5.6), with fast_hot at 20.2 a listed miss (sizer-5.7, coogm:sizer:loop_gain); spec row lp_gain_dc, not built yet
   * - DR-6
     - medium
     - Beta under 1 spoils HP, BP, BR and AP and nothing checks them. At beta 0.896 AP dips 1.9 dB at f0 and the BR notch sits 5.6 % above f0.
     - Buffer L of at least 0.5 um, the ac_functions bench compared with the beta-aware equations at the measured beta, and the ripple stated in the datasheet.
     - tests/behavioural.test, which runs benches/behavioural/biquad.sp at beta 1, at 0.9 and at the two unequal pairs against the beta-aware equations of lib/coogm/biquad.tcl (``bin/coogm behavioural``); the ac_functions check on the transistor biquad, not built yet (coogm:bench:ac_functions)
   * - DR-7
     - medium
     - The hd3 row has a lone negative max, which signoff judges failing whenever it is met.
     - The hd3 bench lists hd3_dbc in as_printed.
     - the hd3 bench, not built yet (coogm:bench:hd3)
   * - DR-8
     - high
     - Noise and current do not close with a diode-loaded buffer. A small-signal model of the first design gives 116 uV rms at typical and 143 uV at slow_hot, with the kit's pMOS thermal noise factor near 1.47 and a band-pass noise bandwidth for A2 and buffer 1. Raising the buffers far enough draws about 165 uA at fast_hot.
     - The buffer load's gate is held by a replica fed from a new bias input IBUF, so every buffer current is a copy of a bias current, and VREF feeds buffer 2's replica. The budgets were rewritten.
     - spec rows lp_noise and supply_current at every corner, met on the schematic; the sizer's noise and supply predictions at every corner (doc/noise.rst, tests/noise.test 3.3, tests/sizer.test 6.5)
   * - DR-9
     - medium
     - With the replica-held buffer the z nodes idle at VDD - Vsg(IBUF), 0.53 V at slow_cold and 0.94 V at fast_hot. A2's inputs follow them, so its tail headroom at slow_cold is no better and its pMOS load has 0.38 V at fast_hot.
     - The sizer checks every device's saturation margin at each corner's z level and sizes A2's pair for the lowest level.
     - the sizer's saturation rule at every corner, held by the op of the biquad's DC loop (tests/sizer.test 5.1)
   * - DR-10
     - medium
     - The f0 window at nominal bias has little room. The loop poles and A2's v- gate on z2 (about 0.17 pF) pull f0 at typical to 1.82 to 1.87 MHz when the bias comes from the ideal equations.
     - A2's v- gate added to z2, and the nominal bias set from the full model's f0 with the poles and the bench's definition.
     - tests/sizer.test 6.1 (the model's f0 at typical within 3 % of ac_lp, the nominal IB set for 2 MHz in that model); spec row lp_f0_nominal with 30 samples, met on the schematic
   * - R2-1
     - high
     - The nMOS sinks under the buffer replicas lose their headroom. At slow_cold Vsg(IBUF) is about 0.53 V, so buffer 2's replica puts VG near VREF - Vsg and buffer 1's near VDD - 2 Vsg, both under the sink's saturation voltage. In the one-buffer probe (doc/probes.rst) M6 carries 58 % of its target in buffer 2 and 85 % in buffer 1 at slow_cold, and 83 % in buffer 2 at slow_hot. The same probe shows that a sink's copy follows its VDS from 0.78 of IBUF at VDSAT to 1.13 to 1.22 at 600 mV. Widening M5 and M6 tenfold brings Vsg under the limit but leaves buffer 2 at 83 % at slow_cold and buffer 1 up to 60 % high at fast_hot.
     - A servo drives VG so that a replica's source sits at its target, and the replica is fed from VDD, so no sink sits under VG. Rule for the buffer: each buffer's current within 5 % of its IBUF copy at every corner, every device saturated, and every IBUF copy that sets a buffer current within 2 % at every corner.
     - benches/probes/replica_*.sp (the probe); benches/buffer/op.cir at seven corners on the generated bias, held by tests/buffer.test 1.2 to 1.5, and the sizer's bias step at every corner (doc/sizer.rst), with the misses listed in tests/misses.txt (coogm:case:buffer_sink_headroom, coogm:case:servo_error)
   * - R2-2
     - high
     - The noise budget leaves out the replicas and their sinks. M6 follows VG with a gain near 1, so the replica's and the sink's noise reach W. In the one-buffer probe at typical, what is not M5 or M6 gives 133 uV rms at W2 from 10 kHz to 20 MHz against 45 uV from M5 and M6, and 282 uV at W1. With 10 pF from VG to VSS 54 uV and 84 uV remain, and with 1 MOhm then 10 pF 22 uV and 35 uV.
     - The servo's dominant pole on a MIM capacitor C_G from VG to VSS (10 to 30 kHz) filters the bias branch's noise. Rule for the noise model: a thermal and a flicker source for every replica, source, target, servo device and C_G's path, so that their share at OUT is predicted and not assumed.
     - benches/probes/noise_typical.sp (the probe); benches/buffer/noise.cir at seven corners and tests/buffer.test 6.2; the sizer's bias noise at each open W against the noise bench at typical (tests/bias.test 5.3, -0.74 and -0.12 dB); the noise model carries all 47 bias devices from an op of the netlist (tests/noise.test 1.10) and spec row lp_noise is met on the schematic; their share at OUT, 3.4 to 4.5 uV, is under 10 uV at every corner (tests/noise.test 3.5)
   * - R3-1
     - high
     - A MOS capacitor cannot serve as C_G. Tied from VG to VSS it is in depletion at a VG of 0.13 V and gives about an eighth of its nominal value, so M6's gate capacitance drags VG along with W, the buffer gain in band rises near 1.4 and Q reaches about 0.83 at slow_cold. Tied to VDD it couples supply steps into VG and leaks tens of nA into it at fast_hot.
     - C_G is made of MIM units from VG to VSS, sized so that C_gw / (C_gw + C_G) stays under 0.05 at every corner, with the area budget raised to match.
     - benches/buffer/gain.cir at seven corners, held by tests/buffer.test 1.6; the sizer's k at every corner (coogm::bias::misses, tests/bias.test 4.2); spec row lp_q, met on the schematic; spec row area, not built yet
   * - R3-2
     - high
     - With the buffers in weak inversion the z level runs from 0.67 V at slow_cold to 1.15 V at fast_hot. At fast_hot A2's pair then has less VDS than its saturation voltage under a load at gm/ID 12, and its gm falls by about a third.
     - The OTA's pMOS load runs at the current density and L of the buffer's M5, so the pair's VDS equals its own VGS at every corner, and the sizer checks A2's pair at the z level plus 50 mV at fast_hot.
     - the sizer's saturation rule with A2's inputs 50 mV over the z level at every corner, and the op of the biquad's DC loop (tests/sizer.test 5.1); spec row lp_q at fast_hot, not built yet
   * - R3-3
     - medium
     - A systematic OTA offset moves OUT and w1 away from the servo targets, and the servos cannot see it. A load at gm/ID 15 to 20 gave offsets near 8 and 12 mV at fast_hot, which put the buffer currents 18 % and 28 % high.
     - The load at the buffer's density removes the systematic part, the sizer bounds each OTA's systematic offset at every corner, and random offsets go to the Monte Carlo runs.
     - tests/sizer.test 5.2, 5.3 and 5.5 (buffer currents within 3 % of the prediction and 5 % of the copy at every corner, offsets against the op at typical and fast_hot); the load's width is set to null A2's offset (doc/sizer.rst); 30-sample Monte Carlo of lp_q and lp_gain_dc, not built yet
   * - R3-4
     - medium
     - The kit's lv pMOS does not reach gm/ID 25 at 125 C, and buffer gm per current is lowest at the hot corners, so checking poles at slow_cold alone misses the worst case.
     - The buffer rule is a current density set at typical, and the buffer poles and noise are checked at every corner.
     - benches/buffer/gain.cir (-3 dB frequency on 1.24 pF) and benches/buffer/noise.cir at every corner; tests/tables.test holds the tables that the sizer reads at every corner; spec rows lp_q and lp_noise at slow_hot and fast_hot, not built yet
   * - R3-5
     - medium
     - A pMOS-input servo for buffer 1 has no tail headroom at slow_cold, since its inputs sit at the z level of 0.67 V.
     - Buffer 1's servo took an nMOS input pair and an output stage that reaches its lowest VG; since R9-1 its inputs are shifted down by nMOS followers into a pMOS pair, whose inputs then sit at 0.39 V at slow_cold. Servo tails set only the servo's bandwidth and are exempt from the 2 % copy rule.
     - the generated servo_shifted (lib/coogm/bias.tcl); benches/buffer/op.cir at every corner, held by tests/buffer.test 1.5 (servo tails saturated, servo 1's with 29 mV at fast_hot; servo 2's output sink is the listed miss buffer-1.5)
   * - R4-1
     - high
     - The tables' gate capacitance was PSP's intrinsic cgg alone, without the overlaps cgsol and cgdol that the model reports apart. At nMOS L 0.13 um, gm/ID 15, VDS 0.75 V at typical the table gave 1.20 fF and ft 60 GHz, where an AC run of the gate gives 7.27 fF and ft is near 9.9 GHz. The z-node parasitics, M6's gate capacitance behind k, the mirror doublets and the buffer poles would all come out several times low. The ft test read gm and cgg from an op of the same device, so it could not fail.
     - The capacitance columns are the sums a node sees: cgg + cgsol + cgdol at the gate, cgd + cgdol from gate to drain, cgs + cgsol from gate to source, cdd + cjd + cgdol at the drain, and ft from the total gate capacitance. doc/tables.rst separates the tests that compare with op values of the same model from those that compare with another analysis.
     - tests/tables.test 3.8 and 3.9 (gate, drain and gate-drain capacitance against AC runs within 3 %, ft against the unity current-gain frequency within 25 %, nMOS and pMOS at L 0.13 um between VDS grid points), and 3.10, which builds tables with tests/faults/tables_overlaps_dropped.patch and requires all eight comparisons to fail
   * - R4-2
     - medium
     - The hand-drawn bias puts 12.5 to 21.9 uV rms at OUT (behavioural OTAs, seven corners) against under 10 uV in the noise budget. Servo 1 crosses unity up to 222 kHz, so its folding devices' noise reaches the band where the filter loop suppresses little. The bias also lifts Q and f0, since VG is not an AC ground at f0.
     - Generated servos crossing unity at 10 to 30 kHz with long, low-gm folding and mirror devices; the noise model carries every bias device; the sizer's beta takes the gain at f0.
     - tests/noise.test 3.5 (the bias group of the noise_lp split under 10 uV at every corner: 3.4 to 4.5 uV with the generated servos crossing unity at 9 to 28 kHz, against 14.2 to 21.9 uV with the hand-drawn ones); spec rows lp_noise and noise_prediction, met on the schematic; tests/sizer.test 6.1 for Q
   * - R4-3
     - medium
     - ngspice 45 prints wrong integrated noise totals per PSP device and lists each device's flicker entry twice, so a split or a prediction check built on those totals reports nonsense.
     - Splits integrate the spectra of the density plot, and the sum of the parts is held against onoise_total.
     - benches/noise_lp_post.tcl, which reads only the density plot and fails when the parts stray 0.5 % from vn_uvrms; tests/noise.test 3.2 (parts within 0.5 % of onoise_total at every corner, 0.001 % measured) and 2.1 to 2.5
   * - R5-1
     - high
     - The grid stopped at 0.75 V of VDS and 0.4 V of VSB, and a lookup off it is an error. A2's input pair sits at VSB 0.57 V at typical and 0.9 V at fast_hot, A2's tail sees the same as VDS, buffer 1's M6 and replica see 0.81 to 1.15 V of VSD and servo_p's drive up to 0.95 V, so the sizer would stop at typical on the device that sets w0.
     - VDS to 1.35 V and VSB to 1 V with coarser steps above 0.75 V and 0.4 V, L to 10 um, still one model load per corner. Devices narrower than 1 um, longer than 10 um or stacked are simulated by the sizer and never looked up.
     - tests/tables.test 3.7 (a lookup at VSB 0.9 V and VDS 1.1 V at every corner, both devices), 4.3, 4.4 and 4.12 (VDS 1.4 V, VSB 1.05 V and L 10.01 um refused with the axis named); the sizer's check of every device on the grid at every corner, not built yet (coogm:sizer:sizing)
   * - R5-2
     - medium
     - Narrow and stacked devices do not scale from 5 um fingers: a 0.15/10 um device against the scaled table is +11 % at typical, -47 % at slow_cold and +83 % at fast_hot, and a stack of twelve carries 0.47 to 0.80 of one device twelve times as long.
     - Devices narrower than 1 um, longer than 10 um or stacked are simulated by the sizer at their bias point, one op deck per corner, and never looked up.
     - the sizer's bias step takes every bias device from an op of the biquad per corner (coogm::noise::bias_operating); tests/bias.test 5.4 holds those currents against an op of the committed netlist at seven corners, and 5.1 the servo loops built from them against the loop bench
   * - R5-3
     - high
     - OUT carries about 2.2 pF, not 1.24 pF, and buffer 2's pole sits at 16 to 26 f0, so a rule of buffer poles above 30 f0 cannot hold within the supply limit.
     - The 30 f0 rule is dropped. The sizer's model carries OUT's real capacitance (the load, A1's v- gate, M5's drain, M6's gate to W) and every device's capacitances, and the predistortion takes the excess phase at typical.
     - tests/sizer.test 6.3 (each buffer's phase at 2 MHz against the gain bench within 0.3 degrees at every corner) and 6.1 (Q within 0.03 of ac_lp at every corner)
   * - R5-4
     - medium
     - A 10 to 30 kHz servo window (3:1) cannot hold: the landed servo 1 spans 45 to 155 kHz and servo 2 43 to 105 kHz, a weak-inversion gm from copies of IBUF falls as 1/T and C_G spreads 1.22:1.
     - The window is 3 to 30 kHz, the upper bound for the noise and the lower one for power-up under 1 ms.
     - the sizer's unity-gain frequency at every corner, which stops the sizing outside the window (coogm::bias::window, tests/bias.test 4.4); tests/bias.test 5.1 (loop bench at seven corners within 20 % of the sizer and inside the window: 9.0 to 28.0 kHz) and 5.2 (power-up within 1 ms at slow_cold and fast_hot)
   * - R6-1
     - high
     - The buffer currents spread far past the 5 % rule under mismatch, buffer 1 by 35 % and buffer 2 by 18 % one sigma over 30 samples, set by the servos' random offsets of 10.6 and 5.8 mV.
     - Each servo's input-referred random offset is at most 1 mV one sigma, with large input pairs and low-gm, large-area folding and mirror devices, predicted from the kit's mismatch coefficients.
     - the sizer's offset sigma at every corner (coogm::bias::offset_sigma, tests/bias.test 3.2); tests/bias.test 6.1 and 6.2 (30 samples at typical): servo 2 at 0.55 mV against 0.59 mV predicted; servo 1 at 7.77 mV and the buffer currents at 7.28 % and 28.35 % are the listed misses bias-6.1 and bias-6.2 (coogm:case:servo_1_offset)
   * - R6-2
     - medium
     - At the bias that tunes f0 to 2 MHz the OTA tails leave the current that the load was matched to, so the OTA outputs move off the z level and buffer 1 runs 7 to 9 % over its copy at the hot corners.
     - The load's width is set over the tuning range (A2's offsets centred over every corner at the nominal and the tuned bias), and the sizer checks the buffer currents at both biases.
     - tests/sizer.test 6.2 (op of the biquad at each corner's tuned bias, buffer currents within 5 % of the copy), with the corners that miss listed
   * - R6-3
     - medium
     - The OTA tails and the IB reference diodes put 7 to 14.5 uV at OUT, which the noise budget did not count, and A2's tail carries 9 to 17 % more than A1's, since the two tails sit at different VDS.
     - Tails and reference diodes are a group of the noise model and of the bench's split, and the sizer sizes each tail at its own VDS.
     - the tails group of the model against the noise_lp split at typical and slow_hot (tests/noise.test 3.3, 9.14 against 9.37 uV and 10.65 against 10.96 uV); each tail at its own VDS in coogm::sizer::ota, held by tests/sizer.test 5.4
   * - R6-4
     - medium
     - In ngspice 45 the kit draws its mismatch while the deck is read, and ``set rndseed`` alone gave a new draw on every run, so a Monte Carlo run was not repeatable. ``.option seed=N`` in the deck fixes the draw.
     - Every Monte Carlo deck of the project writes its seed as a deck option as well.
     - coogm::buffer::run with seeds writes both (lib/coogm/buffer.tcl); tests/bias.test 6.3 (two runs with one seed agree, two seeds differ) and 6.4 (a seed that is not a positive whole number is refused)
   * - R9-1
     - high
     - Under mismatch at the corners servo 1's 7.77 mV offset broke binding rows that signoff, sampling only at typical, never sees. Over 300 samples Q passed 0.807 in 4 at fast_cold (worst 0.821) and 2 at slow_cold, and the DC gain fell under -0.5 dB in 5 at ff, 125 C, 1.08 V. Each such sample ran buffer 1 at 2.0 to 7.7 uA against its 10 uA copy.
     - Servo 1's inputs are shifted down by matched 40/8 um nMOS followers into a folded stage of servo 2's sizes (servo_shifted, doc/buffer.rst), and ``make mc`` runs 300 samples of ac_lp at every corner.
     - tests/bias.test 6.2 and 6.5 (30 samples at typical: servo 1 at 0.65 mV against 0.75 mV predicted); ``make mc`` at commit 93441b2 (300 samples at each corner, none outside lp_q or lp_gain_dc, Q at most 0.795 at fast_cold and DC gain at least -0.428 dB at fast_hot; servo 1 at 0.70 to 0.92 mV over 300 samples at typical, slow_cold and fast_cold); the buffer currents' spread, 6.7 % and 7.0 %, stays the listed miss bias-6.1 (R10-3)
   * - R9-2
     - medium
     - At the tuned bias buffer 1 runs 9.2 % over its copy at ff, 125 C with worst-case capacitors and 8.1 % at ss, 125 C, 1.32 V, beyond what the seven corners show. No row covers it.
     - Kept with the listed miss sizer-6.2. The crossings study records the tuned buffer currents at each crossing.
     - the crossings study, not run yet (coogm:study:corner_crossings)
   * - R10-1
     - high
     - 60 dB of servo 1 loop gain at fast_hot looks out of reach. With C_G setting the dominant pole the DC gain is about 2 pi f_u C_G over VG1's conductance, and at 30 kHz, 12 pF and M6's 2.4 nS of gate current that is 59.5 dB.
     - Kept as the listed miss buffer-1.7 (55.0 dB at fast_hot, above 72 dB elsewhere). The error that it leaves, 1.44 mV at fast_hot, is measured directly in the op bench and is part of the listed miss buffer-1.4.
     - tests/buffer.test 1.7 and 1.4
   * - R10-2
     - high
     - Buffer 1 runs 3 to 8 % over its copy, past the 5 % rule at the fast corners. The cause is the target diode, which runs at its VSG while buffer 2's M5 runs at VDD - VREF. The new servo neither causes nor mends it.
     - The cause is recorded in doc/buffer.rst and kept as the listed miss buffer-1.2 (+7.12 % at fast_cold, +7.86 % at fast_hot). A target whose diode runs at M5's VSD is not built.
     - tests/buffer.test 1.2
   * - R10-3
     - high
     - With servo 1 under 1 mV the buffer currents still spread about 7 % of their copies, so the bank and the unit copies of M5 and M6, not the servos, set R6-1's spread.
     - Kept as the listed miss bias-6.1. A bank of 3.5/4 um diodes lowered buffer 1's spread to 4.7 % in an earlier run but cost the lower diode its 20 mV margin at fast_hot, so it was not kept.
     - tests/bias.test 6.1
   * - R10-4
     - medium
     - The followers' 0.3 mV leaves out their sinks, whose current mismatch reaches the input through the followers' 1/gm and could add about 0.5 mV.
     - The sizer's offset sigma sums every device of the servo, followers and sinks included. The sinks are 8/40 um at 0.76 uA, which cut the sigma over 30 samples from 0.68 to 0.65 mV against 7/16 um sinks.
     - tests/bias.test 6.2 (prediction within 25 % of the 30 samples) and 3.2
   * - R10-5
     - medium
     - The tail's VSD at fast_hot does not follow VDD, the followers have little VGS at slow_cold, and the followers' gate area loads S1 and T1, so headroom, poles and power-up need showing at every corner.
     - The op bench holds every servo device 20 mV over VDSAT at every corner (servo 1's tail 29 mV at fast_hot), the loop bench gives 79 to 84 degrees of phase margin, and power-up settles in 57 us (slow_cold) and 135 us (fast_hot).
     - tests/buffer.test 1.5 and 1.8, tests/bias.test 5.1 and 5.2
   * - R10-6
     - low
     - The followers and their sinks are noisy and add current. The architecture's table still gives buffer 1's servo an nMOS pair.
     - Every servo device is in the noise model, and the bias group at OUT stays under 10 uV at every corner. The bias takes 9.6 uA at typical besides the buffers, against 8.6 uA before. doc/buffer.rst describes servo_shifted; the architecture's table lies outside this repository.
     - tests/noise.test 3.5; the supply figures in doc/buffer.rst
   * - R10-7
     - medium
     - The noise model put the bias group at OUT 4.8 dB under the bench's split at typical. A saturated device's drain charge follows its gate through cdg, 17 fF against a cgd of 0.13 fF for servo 1's 0.3/40 um drive, and the model carried only the reciprocal cgd, so the noise at x reached VG1 above a few hundred kHz in the bench and not in the model.
     - The op of the bias devices reads cdg, and the model adds the difference from cgd as a transcapacitance from gate to drain. The model's transimpedance from servo 1's x to OUT at 1 MHz went from 543 to 1934 ohm against 1918 ohm in an AC run.
     - tests/noise.test 1.11 (the transcapacitance against a hand figure), 3.6 (seven bias nodes against an AC run that injects current there, at 1 MHz) and 3.3
