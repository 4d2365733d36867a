# the default target: the LP biquad at 2 MHz and Q 0.707, its rows' limits,
# and what the VDIBA step needs besides its gm, which this step sets; C2 is
# the least whose predicted noise at the worst corner is within margin of the
# limit, which leaves 1.4 dB for the model's error

dict set spec biquad {f0 2e6 q 0.707}
dict set spec supply_current 150e-6
dict set spec noise {limit 120e-6 low 1e4 high 2e7 margin 0.85}
dict set spec loads {buffer_2 1e-12 buffer_1 0}
dict set spec rows {f0_nominal {1.8e6 2.2e6} q {0.607 0.807} gain_dc_db {-0.5 0.5}}

# the first noise estimate: each OTA as kT/C times the budget's excess factor,
# the buffers' thermal noise with the kit's pMOS noise factor, and the budget's
# flicker and bias shares, all within the noise margin of the limit
dict set spec estimate {ota_excess 3.7 pmos_gamma 1.47 flicker 45e-6 bias 10e-6}

# C1 and C2 in cap_cmim units of this side, as the buffer bias's C_G are
dict set spec capacitors {side 18.2}

dict set spec buffers {buffer_2 560e-6 buffer_1 280e-6}
dict set spec f0 2e6

# the buffer bias: one M6 finger of the replica per IBUF, the IBUF diodes,
# each servo's devices, its gate capacitor in units and the most units the
# area budget gives it, and the current of the bank, sources and servos
# besides the buffers. Each servo's output current sets its unity-gain
# frequency: servo 2's drive is a 24 um long copy of one load finger against
# a sink of four 120 um devices in series, servo 1's a 40 um long copy
# against four 100 um sink devices. Servo 1's followers are 40/8 um, so that
# their threshold mismatch adds about 0.3 mV at its input.
dict set spec bias {ibuf 1e-6 unit {w 20 l 0.5 fingers 4} gate_units {buffer_2 46 buffer_1 24} current 9.6e-6
    reference {w 1.75 l 2}
    servo_2 {tail {w 10 l 0.5 ng 2} pair {w 56 l 2.8 ng 8} fold {w 8 l 40} cascode {w 0.7 l 2}
        load {w 19 l 6 ng 4} shunt {w 0.15 l 5} drive {w 0.3 l 24} sink {w 0.15 l 120 stack 4}}
    servo_1 {follower {w 40 l 8 ng 4} shift {w 8 l 40} tail {w 10 l 0.5 ng 2} pair {w 56 l 2.8 ng 8}
        fold {w 8 l 40} cascode {w 0.7 l 2} load {w 19 l 6 ng 4} shunt {w 0.15 l 5} drive {w 0.3 l 40}
        sink {w 0.15 l 100 stack 4}}
    gate_budget {buffer_2 46 buffer_1 24}}

# OTA choices: tail to reference ratio, tail length and gm/ID, the pair lengths
# tried, and finger widths. Pairs longer than 4 um put over 1.4 pF of gate on
# OUT and z2 at gm/ID 20 (0.15 pF at L 2 um, 0.66 pF at 4 um, 2.6 pF at 8 um);
# a tail at gm/ID 20 left its reference diode 14 mV under VDSAT at fast_hot.
dict set spec choices {tail_ratio 3 tail_length 2 tail_gm_id 14 pair_lengths {2 3 4} pair_finger 5 mirror_finger 5}
