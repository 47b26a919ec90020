Beta-helper mirror loop gain, Tian's method at the drive to line break
.include circuits/bias_mirror.sp
.include circuits/bias_mirror_wired.sp

vcc vcc 0 {vdd}

* Self-heating is off in this bench, because ngspice's AC model of it has the wrong sign below the
* thermal pole and flips the loop's low-frequency sign. At about 0.7 mA and 1 V the AC output
* conductance is -78 uS where DC and transient runs give +100 uS. Transient steps with self-heating
* on show the same first peak.

* STAGE 1 MIRROR WITH THE BENCH'S 1 PF
iref_s1c 0 pin_s1c dc 0.5m
rsrc_s1c pin_s1c 0 100k
csrc_s1c pin_s1c 0 1p
xmirror_s1c vcc 0 pin_s1c drive_s1c line_s1c bias_mirror_wired selft=0
vinj_s1c drive_s1c line_s1c dc 0 ac 0
iinj_s1c 0 line_s1c dc 0 ac 0
xrfeed_s1c line_s1c dec_s1c 0 rppd w=0.5u l=1.69u    ; 1 kohm ahead of the decoupling
xcdec_s1c dec_s1c 0 cap_cmim w=11.55u l=11.55u        ; 0.2 pF
xrbase_s1c dec_s1c base_s1c 0 rppd w=0.5u l=3.66u    ; 2 kohm, 3 kohm path in all
cwbase_s1c base_s1c 0 10f                             ; wire estimate
xqa_s1c col_s1c base_s1c 0 0 npn13G2 Nx=6 selft=0
xqb_s1c col_s1c base_s1c 0 0 npn13G2 Nx=6 selft=0
vcol_s1c col_s1c 0 0.75

* STAGE 1 MIRROR WITHOUT IT
iref_s1o 0 pin_s1o dc 0.5m
rsrc_s1o pin_s1o 0 100k
xmirror_s1o vcc 0 pin_s1o drive_s1o line_s1o bias_mirror_wired selft=0
vinj_s1o drive_s1o line_s1o dc 0 ac 0
iinj_s1o 0 line_s1o dc 0 ac 0
xrfeed_s1o line_s1o dec_s1o 0 rppd w=0.5u l=1.69u
xcdec_s1o dec_s1o 0 cap_cmim w=11.55u l=11.55u
xrbase_s1o dec_s1o base_s1o 0 rppd w=0.5u l=3.66u
cwbase_s1o base_s1o 0 10f                             ; wire estimate
xqa_s1o col_s1o base_s1o 0 0 npn13G2 Nx=6 selft=0
xqb_s1o col_s1o base_s1o 0 0 npn13G2 Nx=6 selft=0
vcol_s1o col_s1o 0 0.75

* STAGE 2 MIRROR WITH THE BENCH'S 1 PF
iref_s2c 0 pin_s2c dc 0.5m
rsrc_s2c pin_s2c 0 100k
csrc_s2c pin_s2c 0 1p
xmirror_s2c vcc 0 pin_s2c drive_s2c line_s2c bias_mirror_wired selft=0
vinj_s2c drive_s2c line_s2c dc 0 ac 0
iinj_s2c 0 line_s2c dc 0 ac 0
xrfeed_s2c line_s2c dec_s2c 0 rppd w=0.5u l=1.69u    ; 1 kohm ahead of the decoupling
xcdec_s2c dec_s2c 0 cap_cmim w=11.55u l=11.55u        ; 0.2 pF
xrbase_s2c dec_s2c base_s2c 0 rppd w=0.5u l=4.84u    ; 2.6 kohm, 3.6 kohm path in all
cwbase_s2c base_s2c 0 10f                             ; wire estimate
xq_s2c col_s2c base_s2c 0 0 npn13G2 Nx=10 selft=0
vcol_s2c col_s2c 0 0.75

* STAGE 2 MIRROR WITHOUT IT
iref_s2o 0 pin_s2o dc 0.5m
rsrc_s2o pin_s2o 0 100k
xmirror_s2o vcc 0 pin_s2o drive_s2o line_s2o bias_mirror_wired selft=0
vinj_s2o drive_s2o line_s2o dc 0 ac 0
iinj_s2o 0 line_s2o dc 0 ac 0
xrfeed_s2o line_s2o dec_s2o 0 rppd w=0.5u l=1.69u
xcdec_s2o dec_s2o 0 cap_cmim w=11.55u l=11.55u
xrbase_s2o dec_s2o base_s2o 0 rppd w=0.5u l=4.84u
cwbase_s2o base_s2o 0 10f                             ; wire estimate
xq_s2o col_s2o base_s2o 0 0 npn13G2 Nx=10 selft=0
vcol_s2o col_s2o 0 0.75

.control
set num_threads=1
save v(drive_s1c) v(line_s1c) vinj_s1c#branch
+ v(drive_s1o) v(line_s1o) vinj_s1o#branch
+ v(drive_s2c) v(line_s2c) vinj_s2c#branch
+ v(drive_s2o) v(line_s2o) vinj_s2o#branch

* VOLTAGE INJECTION
alter @vinj_s1c[acmag]=1
alter @vinj_s1o[acmag]=1
alter @vinj_s2c[acmag]=1
alter @vinj_s2o[acmag]=1
ac dec 40 1k 100g
set voltage_plot=$curplot

* CURRENT INJECTION
alter @vinj_s1c[acmag]=0
alter @vinj_s1o[acmag]=0
alter @vinj_s2c[acmag]=0
alter @vinj_s2o[acmag]=0
alter @iinj_s1c[acmag]=1
alter @iinj_s1o[acmag]=1
alter @iinj_s2c[acmag]=1
alter @iinj_s2o[acmag]=1
ac dec 40 1k 100g

* ONE RAW PER LOOP
let drive_v = {$voltage_plot}.v(drive_s1c)
let line_v = {$voltage_plot}.v(line_s1c)
let probe_i = vinj_s1c#branch
write loop_stage1_1pf.raw drive_v line_v probe_i

let drive_v = {$voltage_plot}.v(drive_s1o)
let line_v = {$voltage_plot}.v(line_s1o)
let probe_i = vinj_s1o#branch
write loop_stage1_0pf.raw drive_v line_v probe_i

let drive_v = {$voltage_plot}.v(drive_s2c)
let line_v = {$voltage_plot}.v(line_s2c)
let probe_i = vinj_s2c#branch
write loop_stage2_1pf.raw drive_v line_v probe_i

let drive_v = {$voltage_plot}.v(drive_s2o)
let line_v = {$voltage_plot}.v(line_s2o)
let probe_i = vinj_s2o#branch
write loop_stage2_0pf.raw drive_v line_v probe_i
.endc
.end
