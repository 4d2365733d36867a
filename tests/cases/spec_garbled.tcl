dict set spec ota {gm 133.3e-6
dict set spec f0 2e6
