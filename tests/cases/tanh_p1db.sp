Tanh compressor behind 50 ohm, single-tone sweeps of both modes
* vout = gain vs tanh(vin/vs) / 2 into the load, so the small-signal gain is gain/2
.param amp=0.01 vs=0.1 gain=4
vemf rfemf 0 sin(0 {amp} 28e9)
rsource rfemf rfin 50
rin rfin 0 50
bcomp drive 0 v={gain*vs}*tanh(v(rfin)/{vs})
rout drive rfout 50
rload rfout 0 50
.options num_threads=1

.control
set lgvs = 0.1
set hgvs = 0.02

* LOW GAIN, -45 TO -8 DBM
let index = 0
foreach level -45 -35 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8
  let emf = sqrt(0.4 * 10^($level / 10))
  alterparam amp = $&emf
  alterparam vs = $lgvs
  alterparam gain = 4
  reset
  tran 0.2p 1n 0 0.2p
  let vce_q1 = 1 + v(rfout)
  let vce_q2 = 0.9 - v(rfout)
  write p1db_lg_{$&index}.raw v(rfemf) v(rfout) vce_q1 vce_q2
  let index = index + 1
end

* HIGH GAIN, -60 TO -22 DBM
let index = 0
foreach level -60 -50 -40 -39 -38 -37 -36 -35 -34 -33 -32 -31 -30 -29 -28 -27 -26 -25 -24 -23 -22
  let emf = sqrt(0.4 * 10^($level / 10))
  alterparam amp = $&emf
  alterparam vs = $hgvs
  alterparam gain = 16
  reset
  tran 0.2p 1n 0 0.2p
  let vce_q1 = 1 + v(rfout)
  let vce_q5 = 1.2 + v(rfout)
  write p1db_hg_{$&index}.raw v(rfemf) v(rfout) vce_q1 vce_q5
  let index = index + 1
end
.endc
.end
