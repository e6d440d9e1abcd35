* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1 klu
.temp 27
.param vdd=1.8
.param vddd=1.8
