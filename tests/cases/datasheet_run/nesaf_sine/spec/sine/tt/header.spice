* tt
.param MC_MM_SWITCH=0
.param vdd=1.8
.param vddd=1.8
.option seed=1 klu
