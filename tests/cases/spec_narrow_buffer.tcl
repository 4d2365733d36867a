# a VDIBA spec with a buffer finger of 1 um for 1 uA
dict set spec ota gm 133.3e-6
dict set spec buffers {buffer_2 560e-6 buffer_1 280e-6}
dict set spec f0 2e6
dict set spec supply_current 150e-6
dict set spec loads {buffer_2 1e-12 buffer_1 0}
dict set spec capacitors {side 18.2}
dict set spec bias {ibuf 1e-6 unit {w 1 l 0.5 fingers 4} gate_units {buffer_2 46 buffer_1 24} current 9e-6
    reference {w 1.75 l 2} gate_budget {buffer_2 46 buffer_1 24}}
dict set spec choices {tail_ratio 3 tail_length 2 tail_gm_id 14 pair_lengths {2 3 4} pair_finger 5 mirror_finger 5}
