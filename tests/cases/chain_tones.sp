Linear amplifier and tanh mixer, the chain bench's three tones, image and low-gain sweep
* A high-pass at rf (25 GHz) and a low-pass at the IF (5 GHz) give every tone its own gain.
* if_v = gain vs tanh(v(hp)/vs) v(loemf_p)/lo_amp through the low-pass, with rf at half the
* EMF, so a tone's conversion gain is (gain |Hhp| |Hlp|)^2 / 8 while the tanh stays linear.
.param gain=40 vs=0.5 lo_dbm=-6
.param lo_amp={sqrt(0.4*pow(10, lo_dbm/10))}
.param amp_low=0 amp_mid=0 amp_high=0 amp_image=0
vlow rfemf tone1 dc 0 sin(0 {amp_low} 26.5e9)
vmid tone1 tone2 dc 0 sin(0 {amp_mid} 28e9)
vhigh tone2 tone3 dc 0 sin(0 {amp_high} 29.5e9)
vimage tone3 0 dc 0 sin(0 {amp_image} 21e9)
rsource rfemf rfin 50
rin rfin 0 50
bbuffer buffer 0 v=v(rfin)
chp buffer hp {1/(2*3.14159265*25e9*50)}
rhp hp 0 50
vlop loemf_p 0 sin(0 {lo_amp} 24.5e9)
rlop loemf_p 0 50
bmix mix 0 v={gain*vs}*tanh(v(hp)/{vs})*v(loemf_p)/{lo_amp}
rlp mix ifp 50
clp ifp 0 {1/(2*3.14159265*5e9*50)}
.options num_threads=1

.control
let tone = sqrt(0.4*10^(-40/10))
let index = 0

* HIGH GAIN, GAIN 40, LINEAR
alterparam amp_low=$&tone
alterparam amp_mid=$&tone
alterparam amp_high=$&tone
reset
tran 0.5p 4n 0 0.5p
let if_v = v(ifp)
write chain_hg.raw v(rfemf) v(loemf_p) if_v

* LOW GAIN, GAIN 8, LINEAR
alterparam gain=8
reset
tran 0.5p 4n 0 0.5p
let if_v = v(ifp)
write chain_lg.raw v(rfemf) v(loemf_p) if_v

* IMAGE, HIGH GAIN
alterparam gain=40
alterparam amp_low=0
alterparam amp_mid=0
alterparam amp_high=0
alterparam amp_image=$&tone
reset
tran 0.5p 4n 0 0.5p
let if_v = v(ifp)
write chain_image.raw v(rfemf) v(loemf_p) if_v

* LOW-GAIN SWEEP, COMPRESSING
alterparam gain=8
alterparam vs=0.05
alterparam amp_image=0
foreach level -40 -30 -24 -21 -19 -18 -17 -16 -15 -14 -12
  let amplitude = sqrt(0.4*10^($level/10))
  alterparam amp_mid=$&amplitude
  reset
  tran 0.5p 4n 0 0.5p
  let if_v = v(ifp)
  write chain_lg_{$&index}.raw v(rfemf) v(loemf_p) if_v
  let index = index + 1
end
.endc
.end
