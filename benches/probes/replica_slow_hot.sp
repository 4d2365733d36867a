buffer replicas at slow_hot, mos_ss, 1.08 V, 125 C

.lib cornerMOSlv.lib mos_ss
.temp 125
.param supply=1.08
VDD vdd 0 {supply}

.include buffers.cir
.include replica.control
.end
