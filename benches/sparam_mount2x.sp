LNA S-parameters in both modes with twice the mounting estimates
.param mode=0 mount=2
.include benches/sparam_sweep.sp
.end
