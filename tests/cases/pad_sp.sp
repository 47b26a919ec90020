Resistive pads, 10 dB then 20 dB, S-parameters
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50
rshunt1 rfin 0 96.2475
rseries rfin rfout 71.1512
rshunt2 rfout 0 96.2475
.options num_threads=1

.control
sp lin 691 1e9 70e9
write sparam_hg.raw
set filetype=ascii
write sparam_hg_ascii.raw
set filetype=binary

* 20 dB pad
alter rshunt1 61.1111
alter rseries 247.5
alter rshunt2 61.1111
sp lin 691 1e9 70e9
write sparam_lg.raw
.endc
.end
