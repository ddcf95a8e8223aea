trip and hysteresis of both ranges on the analog path
.include $ROOT/analog/sentry_bias.sp
.include $ROOT/analog/sentry_bgr_core.sp
.include $ROOT/analog/sentry_bgr_amp.sp
.include $ROOT/analog/sentry_bandgap.sp
.include $ROOT/analog/sentry_ref_divider.sp
.include $ROOT/analog/sentry_rail_divider.sp
.include $ROOT/analog/sentry_comparator.sp
.include $ROOT/analog/sentry_level_shifter.sp
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 rshunt=1e12 chgtol=1e-16

* rail timeline
* each crossing has its own window, swept at slow (V/s), and the rail moves at fast
* between windows. the control block below narrows the windows for the second pass.
* a move at fast kicks vref by up to 2.5 mV through the comparator's input pair for about
* 10 us, so in the second pass the rail waits for hold at the start of each window.
.param settle=10u slow=15e3 fast=1e5 hold=0
.param fh_hi=1.155 fh_lo=1.0 rh_lo=1.01 rh_hi=1.19
.param fl_hi=0.87 fl_lo=0.75 rl_lo=0.76 rl_hi=0.89
.param t1={settle}
.param t2={t1+(1.2-fh_hi)/fast}
.param t3={t2+hold+(fh_hi-fh_lo)/slow}
.param t4={t3+abs(rh_lo-fh_lo)/fast}
.param t5={t4+hold+(rh_hi-rh_lo)/slow}
.param t6={t5+(1.2-rh_hi)/fast}
.param t7={t6+2u}
.param t8={t7+(1.2-fl_hi)/fast}
.param t9={t8+hold+(fl_hi-fl_lo)/slow}
.param t10={t9+abs(rl_lo-fl_lo)/fast}
.param t11={t10+hold+(rl_hi-rl_lo)/slow}
.param tstop={t11+1u}

* supplies, settled from the start
vsupply vdda 0 {vdd}
vaon vaon 0 {vdd_aon}

* controls at vdda level, with pin and wire load
vpd pd_drive 0 0
rpd pd_drive pd 1k
cpd pd 0 50f
vrange range_drive 0 pwl(0 0 {t6+1u} 0 {t6+1.01u} {vdd})
rrange range_drive range_l 10k
crange range_l 0 50f

* rail, 10 ohm source
vrail rail_drive 0 pwl(0 1.2 {t1} 1.2 {t2} {fh_hi} {t2+hold} {fh_hi} {t3} {fh_lo} {t4} {rh_lo}
+ {t4+hold} {rh_lo} {t5} {rh_hi} {t6} 1.2 {t7} 1.2 {t8} {fl_hi} {t8+hold} {fl_hi} {t9} {fl_lo}
+ {t10} {rl_lo} {t10+hold} {rl_lo} {t11} {rl_hi})
rrail rail_drive vrail 10

* analog path
xbias vdda 0 pd pdb vbp vbn bias_off sentry_bias
xamp vdda 0 pd vbp vbn bias_off 0 vy vx vbg bgok sentry_bgr_amp
xcore vbg vx vy 0 sentry_bgr_core
cwire_vbg vbg 0 0.5p
xreference vdda 0 vbg pd pdb vbn 0 0 0 0 0 vref vrdy sentry_ref_divider
xrail vdda 0 vrail pdb range_l rail_ok vsense sentry_rail_divider
xcomparator vdda 0 pd pdb vbp vbn vsense vref rail_ok sentry_comparator
xshifter vdda vaon 0 rail_ok brown sentry_level_shifter

* start of the running path
* the first pass starts from ngspice's transient operating point, set in the control block:
* 60 us of power-up from 0 V on every node with the supply at its level, with the comparator
* starting from a good rail. from guesses, 1 of 30 mismatch samples at sf_hot found no
* operating point. the second pass's start is set before it.
.ic v(rail_ok)={vdd}

.tran 100n {tstop}

.control
save v(vrail) v(rail_ok) v(range_l) v(vdda) v(vref)

* the first pass locates each crossing at 15 mV/us, where the comparator reads up to 7 mV
* late. the second pass sweeps a 14 mV window on the late side at 1 mV/us, where the
* error at the rail stays under 1 mV.
let fall_h_v = -1
let rise_h_v = -1
let fall_l_v = -1
let rise_l_v = -1
let vref_v = -1
let vref_drift_mv = 9
optran 0 0 0 100n 60u 0
foreach pass 1 2
  if $pass = 2
    if (fall_h_v < 0) | (rise_h_v < 0) | (fall_l_v < 0) | (rise_l_v < 0)
      break
    end
    let window = 12m
    let margin = 2m
    let edge = fall_h_v + window
    alterparam fh_hi = $&edge
    let edge = fall_h_v - margin
    alterparam fh_lo = $&edge
    let edge = rise_h_v - window
    alterparam rh_lo = $&edge
    let edge = rise_h_v + margin
    alterparam rh_hi = $&edge
    let edge = fall_l_v + window
    alterparam fl_hi = $&edge
    let edge = fall_l_v - margin
    alterparam fl_lo = $&edge
    let edge = rise_l_v - window
    alterparam rl_lo = $&edge
    let edge = rise_l_v + margin
    alterparam rl_hi = $&edge
    alterparam slow = 1e3
    alterparam hold = 15e-6
    * reset reloads the circuit and clears optran. the second pass starts from Newton
    * iteration with gmin stepping, which converges at the corners and samples run so far, and
    * where it fails from a power-up set here: every node at 0 V, the supplies ramped in 10 us
    * and 60 us more to settle, noted by ngspice as 'Ramptime enabled'. the first pass's power-up
    * for every second pass made the bench's 35 runs of a CI run take 21 % longer.
    reset
    optran 1 1 0 100n 70u 10u
  end
  run

  * a failed meas keeps the value set here; the crossings are read into their own names so
  * that each figure is printed once
  let cross_fall_h = -1
  let cross_rise_h = -1
  let cross_fall_l = -1
  let cross_rise_l = -1
  let reference = -1
  let reference_before = 9
  let start_h = 0
  let start_l = 0
  let time_fall_h = 0
  let time_fall_l = 0
  meas tran supply find v(vdda) at=20u
  let half = supply/2
  meas tran reference find v(vref) at=9.9u
  meas tran reference_before find v(vref) at=4.9u
  meas tran start_h when v(vrail)=1.19 fall=1
  meas tran start_l when v(range_l)=$&half rise=1
  meas tran cross_fall_h find v(vrail) when v(rail_ok)=$&half fall=1 td=$&start_h
  meas tran time_fall_h when v(rail_ok)=$&half fall=1 td=$&start_h
  meas tran cross_rise_h find v(vrail) when v(rail_ok)=$&half rise=1 td=$&time_fall_h
  meas tran cross_fall_l find v(vrail) when v(rail_ok)=$&half fall=1 td=$&start_l
  meas tran time_fall_l when v(rail_ok)=$&half fall=1 td=$&start_l
  meas tran cross_rise_l find v(vrail) when v(rail_ok)=$&half rise=1 td=$&time_fall_l
  let fall_h_v = cross_fall_h
  let rise_h_v = cross_rise_h
  let fall_l_v = cross_fall_l
  let rise_l_v = cross_rise_l
  let vref_v = reference
  let vref_drift_mv = 1000 * (reference - reference_before)
  * a reference still moving by 0.2 % in the 5 us before the sweep fails every figure, so a
  * start that missed the running state cannot pass
  if abs(vref_drift_mv) > 2 * reference
    let start_h = 0
    let start_l = 0
  end
  if (start_h = 0) | (time_fall_h = 0)
    let fall_h_v = -1
    let rise_h_v = -1
  end
  if (start_l = 0) | (time_fall_l = 0)
    let fall_l_v = -1
    let rise_l_v = -1
  end
end

let hyst_h_mv = -1
let hyst_l_mv = -1
if (fall_h_v > 0) & (rise_h_v > 0)
  let hyst_h_mv = (rise_h_v - fall_h_v)*1000
end
if (fall_l_v > 0) & (rise_l_v > 0)
  let hyst_l_mv = (rise_l_v - fall_l_v)*1000
end
echo "fall_h_v = $&fall_h_v"
echo "fall_l_v = $&fall_l_v"
echo "hyst_h_mv = $&hyst_h_mv"
echo "hyst_l_mv = $&hyst_l_mv"
echo "rise_h_v = $&rise_h_v"
echo "rise_l_v = $&rise_l_v"
echo "vref_v = $&vref_v"
echo "vref_drift_mv = $&vref_drift_mv"
.endc
.end
