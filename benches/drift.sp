range H trip over temperature on the analog path
.include $ROOT/analog/sentry_bias.sp
.include $ROOT/analog/sentry_bgr_core.sp
.include $ROOT/analog/sentry_bgr_amp.sp
.include $ROOT/analog/sentry_bandgap.sp
.include $ROOT/analog/sentry_ref_divider.sp
.include $ROOT/analog/sentry_rail_divider.sp
.include $ROOT/analog/sentry_comparator.sp
.include $ROOT/analog/sentry_level_shifter.sp
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 rshunt=1e12 chgtol=1e-16

* the hysteresis loop must start with the rail good
.ic v(rail_ok)={vdd}

* falling sweep on range H: fast to the window top, then slow through it
* in the second pass the rail waits for hold at the top of its window, because the move at
* fast kicks vref by up to 2.5 mV for about 10 us
.param settle=2u slow=15e3 fast=1e5 top=1.155 bottom=1.0 hold=0
.param t1={settle}
.param t2={t1+(1.2-top)/fast}
.param t3={t2+hold+(top-bottom)/slow}
.param tstop={t3+0.5u}

vsupply vdda 0 {vdd}
vaon vaon 0 {vdd_aon}
vpd pd_drive 0 0
rpd pd_drive pd 1k
cpd pd 0 50f
vrange range_drive 0 0
rrange range_drive range_l 10k
crange range_l 0 50f
vrail rail_drive 0 pwl(0 1.2 {t1} 1.2 {t2} {top} {t2+hold} {top} {t3} {bottom})
rrail rail_drive vrail 10

xbias vdda 0 pd pdb vbp vbn bias_off sentry_bias
xbandgap vdda 0 pd vbp vbn bias_off 0 vbg bgok sentry_bandgap
xreference vdda 0 vbg pd pdb vbn 0 0 0 0 0 vref vrdy sentry_ref_divider
xrail vdda 0 vrail pdb range_l rail_ok vsense sentry_rail_divider
xcomparator vdda 0 pd pdb vbp vbn vsense vref rail_ok sentry_comparator
xshifter vdda vaon 0 rail_ok brown sentry_level_shifter

.tran 100n {tstop}

.control
save v(vrail) v(rail_ok) v(vdda)
let trips = vector(3)
let index = 0
foreach celsius -40 27 125
  * coarse pass at 15 mV/us, then a 14 mV window at 1 mV/us on its late side
  alterparam top = 1.155
  alterparam bottom = 1.0
  alterparam slow = 15e3
  alterparam hold = 0
  reset
  option temp=$celsius
  run
  let trip = -1
  meas tran supply find v(vdda) at=1u
  let half = supply / 2
  meas tran trip find v(vrail) when v(rail_ok)=$&half fall=1
  if trip gt 0
    let edge = trip + 12m
    alterparam top = $&edge
    let edge = trip - 2m
    alterparam bottom = $&edge
    alterparam slow = 1e3
    alterparam hold = 15e-6
    reset
    option temp=$celsius
    run
    let trip = -1
    meas tran supply find v(vdda) at=1u
    let half = supply / 2
    meas tran trip find v(vrail) when v(rail_ok)=$&half fall=1
  end
  let trips[index] = trip
  let index = index + 1
end

* a missed crossing at any temperature reads as a 1 V drift
let trip_h_m40_v = trips[0]
let trip_h_27_v = trips[1]
let trip_h_125_v = trips[2]
let trip_h_drift_mv = 1000 * (vecmax(trips) - vecmin(trips))
if vecmin(trips) le 0
  let trip_h_drift_mv = 1000
end
print trip_h_m40_v trip_h_27_v trip_h_125_v trip_h_drift_mv
.endc
.end
