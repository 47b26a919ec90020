Tanh compressor behind 50 ohm, both modes stepped through one list of levels
* vout = gain vs tanh(vin/vs) / 2 into the load, so the small-signal gain is gain/2
.param amp=0.01 vs=0.1 gain=4
vemf rfemf 0 sin(0 {amp} 28e9)
rsource rfemf rfin 50
rin rfin 0 50
bcomp drive 0 v={gain*vs}*tanh(v(rfin)/{vs})
rout drive rfout 50
rload rfout 0 50

.control
set num_threads=1
foreach mode 1.2 0
  if $mode = 0
    set name = hg
    set vs = 0.02
    set gain = 16
  else
    set name = lg
    set vs = 0.1
    set gain = 4
  end
  let index = 0
  foreach level -40 -30 -24 -20 -17 -14 -11 -9
    let emf = sqrt(0.4 * 10^($level / 10))
    alterparam amp = $&emf
    alterparam vs = $vs
    alterparam gain = $gain
    reset
    tran 0.2p 1n 0 0.2p
    let vce_q1 = 1 + v(rfout)
    write p1db_{$name}_{$&index}.raw v(rfemf) v(rfout) vce_q1
    let index = index + 1
  end
end
.endc
.end
