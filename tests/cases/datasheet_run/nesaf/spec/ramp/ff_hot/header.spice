* ff_hot
.param MC_MM_SWITCH=0
.param vdd=1.9
.param vddd=1.9
.option seed=1 klu
