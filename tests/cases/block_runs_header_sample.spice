* ss_hot sample 3
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=3 klu
.temp 85
.param vdd=1.7
.param vddd=1.7
