Resistive 10 dB pad, noise with the source at 290 K
* dt holds every resistor at 290 K when the circuit runs at another temperature.
* An instance temp= gives the wrong noise temperature in ngspice 45, so dtemp is used.
.param dt=0
.temp 16.85
vin src 0 dc 0 ac 1
rs src rfin 50 dtemp={dt}
rshunt1 rfin 0 96.2475 dtemp={dt}
rseries rfin rfout 71.1512 dtemp={dt}
rshunt2 rfout 0 96.2475 dtemp={dt}
rload rfout 0 50 noisy=0
.options num_threads=1
.noise v(rfout) vin lin 21 27e9 29e9
.end
