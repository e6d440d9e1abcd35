* ss_cold
.param MC_MM_SWITCH=0
.param vdd=1.7
.param vddd=1.7
.option seed=1 klu
