Behavioural two-pole loop with a loaded output, probed by Tian's method
* Loop gain is 1000 / ((1 + jf/100k) (1 + jf/50M)), halved by rout into rload.

gforward 0 first line 0 1m
rfirst first 0 100k
cfirst first 0 15.9155p

ebuffer second_in 0 first 0 -1
rsecond second_in second 1k
csecond second 0 3.18310p

eoutput source 0 second 0 10
rout source drive 1k
vinj drive line dc 0 ac 0
iinj 0 line dc 0 ac 0
rload line 0 1k

.control
set num_threads=1
save v(drive) v(line) vinj#branch
alter @vinj[acmag]=1
ac dec 50 1k 10g
set voltage_plot=$curplot
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 50 1k 10g
let drive_v = {$voltage_plot}.v(drive)
let line_v = {$voltage_plot}.v(line)
let probe_i = vinj#branch
write loop_twopole.raw drive_v line_v probe_i
.endc
.end
