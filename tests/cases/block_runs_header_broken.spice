* tt, with a model file that does not exist
.param MC_MM_SWITCH=0
.include block_runs_missing_models.spice
.option seed=1 klu
.param vdd=1.8
.param vddd=1.8
