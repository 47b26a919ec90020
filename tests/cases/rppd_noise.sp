Kit rppd resistor in .noise, against 4kTR of its own DC resistance
.lib cornerRES.lib res_typ
.temp 27
vin src 0 dc 1 ac 1
xr src out 0 rppd w=1u l=3.58u
rload out 0 1m noisy=0
.control
set num_threads=1
op
let resistance = 1/(i(vin)*(-1)) - 1m
echo "resistance = $&resistance"
alter rload resistance=1e9
noise v(out) vin lin 3 1e9 3e9
setplot noise1
write rppd_noise.raw onoise_spectrum
.endc
.end
