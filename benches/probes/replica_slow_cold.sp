buffer replicas at slow_cold, mos_ss, 1.08 V, -40 C

.lib cornerMOSlv.lib mos_ss
.temp -40
.param supply=1.08
VDD vdd 0 {supply}

.include buffers.cir
.include replica.control
.end
