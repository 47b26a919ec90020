Tanh transconductor driven by a sine, the model's stage in its simplest form
.param amp=1m gm=0.2 imax=8m
vdrive drive 0 dc 0 sin(0 {amp} 28e9)
bstage out 0 i={imax}*tanh({gm}*v(drive)/{imax})
rload out 0 50
.options num_threads=1

.control
let index = 0
foreach amplitude 1m 20m 40m 60m 90m
  alterparam amp=$amplitude
  reset
  tran 0.2p 1n 0 0.2p
  write tanh_stage_{$&index}.raw v(drive) v(out)
  let index = index + 1
end
.endc
.end
