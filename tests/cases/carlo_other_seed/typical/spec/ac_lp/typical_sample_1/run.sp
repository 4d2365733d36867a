* run at tt, 1.2 V, 27 C
.option seed=1 
.temp 27
