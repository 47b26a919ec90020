Both reference currents stepping by 10 %, the LNA in place, in each mode
.include circuits/lna_core.sp
.include circuits/coil.sp
.include circuits/coupled_coils.sp
.include circuits/lna.sp

.param mount=1 mode=0

* SUPPLY RAMP, REFERENCES FROM 20 NS, BOTH STEP FROM 0.5 TO 0.55 MA AT 200 NS
vcc supply 0 pwl(0 0 20n {vdd})
iref1 0 iref1 pwl(0 0 20n 0 40n 0.5m 200n 0.5m 201n 0.55m)
rref1 0 iref1 100k
cref1 0 iref1 1p
iref2 0 iref2 pwl(0 0 20n 0 40n 0.5m 200n 0.5m 201n 0.55m)
rref2 0 iref2 100k
cref2 0 iref2 1p
vmode mode_src 0 {mode}
rmode mode_src low_gain 1k
rsource rfin 0 50
rload rfout 0 50

* MOUNTING
.include benches/mounting.sp

xdut rfin rfout vcc vss vss2 vss_le1 vss_le2 iref1 iref2 low_gain lna

.control
set num_threads=1
save v(xdut.xcore.line1) v(xdut.xcore.line2)
* Overshoot is the line's peak over its final value, as a share of its step; the
* residual is what is left of the step 30 ns after it.
foreach volts 0 1.2
  alterparam mode=$volts
  reset
  set name = hg
  if $volts > 0
    set name = lg
  end
  tran 20p 330n 0 20p
  foreach line 1 2
    meas tran before avg v(xdut.xcore.line$line) from=190n to=200n
    meas tran after avg v(xdut.xcore.line$line) from=310n to=330n
    meas tran peak max v(xdut.xcore.line$line) from=200n to=330n
    meas tran late find v(xdut.xcore.line$line) at=230n
    let overshoot = 100*(peak-after)/(after-before)
    let residual = 100*abs(late-after)/(after-before)
    echo "{$name}_line{$line}_overshoot_pct = $&overshoot"
    echo "{$name}_line{$line}_residual_30ns_pct = $&residual"
  end
end
.endc
.end
