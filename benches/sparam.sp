LNA S-parameters in both modes
.param mode=0 mount=1
.include benches/sparam_sweep.sp
.end
