* corner header without the kit, for a model bench that must fail
.temp 27
.param vdd=1.8
