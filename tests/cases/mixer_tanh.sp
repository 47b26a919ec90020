Tanh compressor times the LO, single-tone sweep at 28 GHz and a strong tone with the LO 3 dB up
* if_v = gain vs tanh(v(rf)/vs) v(loemf_p)/lo_amp, with rf at half the EMF, so the
* small-signal IF is gain emf/4 and the conversion gain gain^2/8
.param amp=0.01 vs=0.1 gain=4 lo_dbm=-6
.param lo_amp={sqrt(0.4*pow(10, lo_dbm/10))}
vin rfemf 0 sin(0 {amp} 28e9)
rsource rfemf rf 50
rin rf 0 50
vlop loemf_p 0 sin(0 {lo_amp} 24.5e9)
rlop loemf_p 0 50
bif ifp 0 v={gain*vs}*tanh(v(rf)/{vs})*v(loemf_p)/{lo_amp}
rif ifp 0 100
.options num_threads=1

.control
let index = 0
foreach level -40 -20 -18 -16 -14 -13 -12 -11 -10 -9 -8 -7 -6
  let emf = sqrt(0.4 * 10^($level / 10))
  alterparam amp = $&emf
  reset
  tran 0.5p 4n 0 0.5p
  let if_v = v(ifp)
  write mixer_p1db_{$&index}.raw v(rfemf) v(loemf_p) if_v
  let index = index + 1
end

* the first device peaks at 1 + the EMF, the second at 0.8 + the EMF, each pair of m1 at 0.5 + half the EMF
alterparam lo_dbm = -3
reset
tran 0.5p 4n 0 0.5p
let if_v = v(ifp)
let vce_qa = 1 + v(rfemf)
let vce_qb = 0.8 - v(rfemf)
let vmos_m1_gs = 0.5 + v(rfemf)/2
let vmos_m1_ds = -0.4 - v(rfemf)/2
write mixer_p1db_strong.raw v(rfemf) v(loemf_p) if_v vce_qa vce_qb vmos_m1_gs vmos_m1_ds
.endc
.end
