bandgap loop gain
.include $ROOT/analog/sentry_bias.sp
.include $ROOT/analog/sentry_bgr_core.sp
.include $ROOT/analog/sentry_bgr_amp.sp
.include $ROOT/analog/sentry_ref_divider.sp
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6

vdda vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd pdb vbp vbn bias_off sentry_bias

* bandgap with its loop opened at both amplifier inputs
xamp vdda 0 pd vbp vbn bias_off 0 vinm vinp vbg bgok sentry_bgr_amp
xcore vbg vx vy 0 sentry_bgr_core
Cwire_vbg vbg 0 0.5p
lbreakm vy vinm 1g
lbreakp vx vinp 1g
cinjm vinm inj 1
vinj inj 0 dc 0 ac 1
cgndp vinp 0 1

* reference string load
xreference vdda 0 vbg pd pdb vbn 0 0 0 0 0 vref vrdy sentry_ref_divider

.include $ROOT/benches/bgr_guess.sp
.nodeset v(vbg)=1.04 v(vinm)={vbe1} v(vinp)={vbe1} v(xamp.n1)={vdd-vsgo} v(xamp.c1)={vcasc}

.control
alterparam tguess=$temp
reset
op

* a loop parked in its zero-current state, or off its working point, reads as a failure
let balance_mv = 1000 * abs(v(vx) - v(vy))
if (v(bgok) < 1) | (v(vbg) < 0.95) | (v(vbg) > 1.15) | (balance_mv > 1)
  set stuck
end

ac dec 20 10 100meg
let loopgain = -(v(vy)-v(vx))/v(inj)
let mag = db(loopgain)
let ph = 180/pi*cph(loopgain)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt mag ph
* a failed meas keeps the old value, so preset a failing one
let ugf = -1
meas ac ugf when mag=0
if $?stuck
  let ugf = -1
end
if ugf > 0
  meas ac phase_ugf find ph at=ugf
  let pm = 180 + phase_ugf
  let ugfk = ugf/1000
else
  let pm = -1
  let ugfk = -1
end
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugfk"
.endc
.end
