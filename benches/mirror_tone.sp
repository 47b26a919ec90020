Strong 28 GHz tone held in low gain, the LNA in place, gain and lines watched for a slow swing
.include circuits/lna_core.sp
.include circuits/coil.sp
.include circuits/coupled_coils.sp
.include circuits/lna.sp

.param mount=1

* SUPPLY RAMP, REFERENCES FROM 20 NS, LOW GAIN THROUGHOUT
vcc supply 0 pwl(0 0 20n {vdd})
iref1 0 iref1 pwl(0 0 20n 0 40n 0.5m)
rref1 0 iref1 100k
cref1 0 iref1 1p
iref2 0 iref2 pwl(0 0 20n 0 40n 0.5m)
rref2 0 iref2 100k
cref2 0 iref2 1p
vmode mode_src 0 1.2
rmode mode_src low_gain 1k

* -11 DBM AVAILABLE AT 28 GHZ, RISING OVER 5 NS FROM 60 NS AND HELD TO THE END
vlevel level 0 pwl(0 0 60n 0 65n 0.17825)
bemf rfemf 0 v=v(level)*sin(2*pi*28e9*time)
rsource rfemf rfin 50
rload rfout 0 50

* MOUNTING
.include benches/mounting.sp

xdut rfin rfout vcc vss vss2 vss_le1 vss_le2 iref1 iref2 low_gain lna

.control
set num_threads=1
save v(rfout) v(xdut.xcore.line1) v(xdut.xcore.line2)
tran 1p 215n 60n 1p

* OUTPUT AMPLITUDE AND MEAN LINE VOLTAGES IN EACH 10-PERIOD WINDOW FROM 65 NS
* The lines carry a 28 GHz ripple, so their slow swing is read from the window means.
* The swings are over the last 40 ns (the last 112 windows), and the settling time runs
* from 65 ns to the end of the last window whose gain is 0.5 dB or more off that span's mean.
let windows = 420
let window = 10/28e9
let amplitude = vector(420)
let mean1 = vector(420)
let mean2 = vector(420)
let index = 0
while index < windows
  let start = 65n + index*window
  let stop = start + window
  meas tran window_pp pp v(rfout) from=$&start to=$&stop
  meas tran window_line1 avg v(xdut.xcore.line1) from=$&start to=$&stop
  meas tran window_line2 avg v(xdut.xcore.line2) from=$&start to=$&stop
  let amplitude[index] = window_pp/2
  let mean1[index] = window_line1
  let mean2[index] = window_line2
  let index = index + 1
end
let late_amplitude = amplitude[308,419]
let late1 = mean1[308,419]
let late2 = mean2[308,419]
let final = mean(late_amplitude)
let gain_db = 20*log10(final/0.17825)+6.0206
let gain_swing = 20*log10(vecmax(late_amplitude)/vecmin(late_amplitude))
let line1_mv = 1000*(vecmax(late1)-vecmin(late1))
let line2_mv = 1000*(vecmax(late2)-vecmin(late2))
let off = abs(20*log10(amplitude/final))
let settle = 0
let index = 0
while index < windows
  if off[index] >= 0.5
    let settle = (index+1)*window
  end
  let index = index + 1
end
let settle_ns = settle*1e9
echo "lg_gain_11dbm_db = $&gain_db"
echo "lg_gain_swing_11dbm_db = $&gain_swing"
echo "line1_swing_11dbm_mv = $&line1_mv"
echo "line2_swing_11dbm_mv = $&line2_mv"
echo "lg_gain_settle_11dbm_ns = $&settle_ns"
.endc
.end
