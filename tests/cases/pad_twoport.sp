* 10 dB resistive pad behind a series inductor of 50 ohm at 28 GHz, between in and out.
* At 290 K its Fmin is the pad's loss, 10 dB, and its Zopt is 50 - j50 ohm.
.temp 16.85
lseries in pad 284.2052555p
rshunt1 pad 0 96.2475
rseries pad out 71.1512
rshunt2 out 0 96.2475
