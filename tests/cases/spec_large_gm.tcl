# the default spec with an OTA gm target of 3 mA/V
# the VDIBA targets of the default biquad. f0 2 MHz with Q 0.707 and C2 7.5 pF
# asks gm 133.3 uA/V of each OTA (bin/coogm equations -f0 2e6 -q 0.707 -c2 7.5e-12);
# the buffers follow the noise budget, 560 and 280 uA/V at typical

dict set spec ota gm 3e-3
dict set spec buffers {buffer_2 560e-6 buffer_1 280e-6}
dict set spec f0 2e6
dict set spec supply_current 150e-6

# OUT carries the 1 pF load; w1 carries A2's v+ gate only
dict set spec loads {buffer_2 1e-12 buffer_1 0}

# the landed buffer bias: one M6 finger of the replica per IBUF, its gate capacitors,
# and the current of its bank, sources and servos besides the buffers
dict set spec bias {ibuf 1e-6 unit {w 20 l 0.5 fingers 4} gate {buffer_2 23e-12 buffer_1 12e-12} current 9e-6}

# OTA choices: tail to reference ratio, tail length and gm/ID, the pair lengths
# tried, and finger widths. Pairs longer than 4 um put over 1.4 pF of gate on
# OUT and z2 at gm/ID 20 (0.15 pF at L 2 um, 0.66 pF at 4 um, 2.6 pF at 8 um);
# a tail at gm/ID 20 left its reference diode 14 mV under VDSAT at fast_hot.
dict set spec choices {tail_ratio 3 tail_length 2 tail_gm_id 14 pair_lengths {2 3 4} pair_finger 5 mirror_finger 5}
