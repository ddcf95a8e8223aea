bandgap core balance point
.include $ROOT/analog/sentry_bias.sp
.include $ROOT/analog/sentry_bgr_core.sp
.include $ROOT/analog/sentry_bgr_amp.sp
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd pdb vbp vbn bias_off sentry_bias

* vbg is forced, and the amplifier only senses the branches with its output on a node of its own
vforce vbg 0 pwl(0 1.02 50u 1.07)
xcore vbg vx vy 0 sentry_bgr_core
xamp vdda 0 pd vbp vbn bias_off 0 vy vx amp_out bgok sentry_bgr_amp
camp_out amp_out 0 0.5p

.include $ROOT/benches/bgr_guess.sp

* the sweep starts below the balance point, where the open-loop amplifier holds its output high
.nodeset v(xamp.n1)=0.3 v(xamp.c1)=0.3 v(amp_out)={vdd}

.control
alterparam tguess=$temp
reset
* a ramp of vbg at 1 mV/us through the row's window instead of a dc sweep, because the
* open-loop output flips at the balance point and a dc sweep lost Newton there at ss_hot
tran 0.1u 50u
let unbalance = v(vx) - v(vy)
let core_current = -i(vforce)
* a failed meas keeps the old value, so preset a failing one
let vbg_balance_v = -1
let branch_ua = -1
let crossing = -1
meas tran crossing when unbalance=0
if crossing > 0
  meas tran total find core_current at=crossing
  meas tran level find v(vbg) at=crossing
  let vbg_balance_v = level
  let branch_ua = 0.5e6*total
end
echo "vbg_balance_v = $&vbg_balance_v"
echo "branch_ua = $&branch_ua"
.endc
.end
