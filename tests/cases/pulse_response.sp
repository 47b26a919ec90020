A response that has died away by 15 ns, for the model's settling check
vout rfout 0 pwl(0 0 1p 1m 2p 0 10n 1u 20n 1n)
.control
set num_threads=1
tran 10p 20n
write model_hg_step.raw v(rfout)
.endc
.end
