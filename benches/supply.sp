* Supply, both references and the mode pin, included by the small-signal
* benches and the model's blocks. The including deck sets .param mode.
vcc supply 0 {vdd}
iref1 0 iref1 0.5m
rref1 0 iref1 100k
cref1 0 iref1 1p
iref2 0 iref2 0.5m
rref2 0 iref2 100k
cref2 0 iref2 1p
vmode mode_src 0 {mode}
rmode mode_src low_gain 1k
