buffer replicas at typical, mos_tt, 1.2 V, 27 C

.lib cornerMOSlv.lib mos_tt
.temp 27
.param supply=1.2
VDD vdd 0 {supply}

.include buffers.cir
.include replica.control
.end
