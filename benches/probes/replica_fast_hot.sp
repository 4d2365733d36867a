buffer replicas at fast_hot, mos_ff, 1.32 V, 125 C

.lib cornerMOSlv.lib mos_ff
.temp 125
.param supply=1.32
VDD vdd 0 {supply}

.include buffers.cir
.include replica.control
.end
