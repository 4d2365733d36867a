dict set spec ota gm fast
dict set spec buffers {buffer_2 560e-6 buffer_1 280e-6}
