vref supply rejection: bias, bandgap and reference string
.include $ROOT/analog/sentry_bias.sp
.include $ROOT/analog/sentry_bgr_core.sp
.include $ROOT/analog/sentry_bgr_amp.sp
.include $ROOT/analog/sentry_ref_divider.sp
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6

* VDDA at the corner's supply with a unit ac part; every block of the reference path hangs on it
vdda vdda 0 dc {vdd} ac 1
vpd pd 0 0
xbias vdda 0 pd pdb vbp vbn bias_off sentry_bias

* the bandgap's amplifier and core as the bandgap block joins them, at top level so that the
* shared guesses name their nodes; vdda_low low as with VDDA good
xamp vdda 0 pd vbp vbn bias_off 0 vy vx vbg bgok sentry_bgr_amp
xcore vbg vx vy 0 sentry_bgr_core
Cwire_vbg vbg 0 0.5p

* the reference string at code 00000
xreference vdda 0 vbg pd pdb vbn 0 0 0 0 0 vref vrdy sentry_ref_divider

* the comparator's input gate on vref
Cvref_load vref 0 20f

.include $ROOT/benches/bgr_guess.sp
.nodeset v(vbg)=1.04 v(xamp.n1)={vdd-vsgo} v(xamp.c1)={vcasc}

.control
alterparam tguess=$temp
reset
op

* a loop parked in its zero-current state, or off its working point, gives no figures
let balance_mv = 1000 * abs(v(vx) - v(vy))
let vbg_op = v(vbg)
let bgok_op = v(bgok)
let vref_op = v(vref)
if (bgok_op < 1) | (vbg_op < 0.95) | (vbg_op > 1.15) | (balance_mv > 1)
  echo "error: the bandgap loop is not at its working point, vbg $&vbg_op V, bgok $&bgok_op V"
  quit 1
end
echo "vref_op_v = $&vref_op"

* small-signal transfer of VDDA to vref from 0.1 Hz. the DC figure is the one at 0.1 Hz: the
* slowest node of the path, the code supply behind its filter of 14 us at tt and 20 us at
* ss_cold, is over 100000 times faster, so it equals the DC transfer. ngspice's tf command
* stopped with a crash on this circuit.
ac dec 20 0.1 10meg
let rejection = -db(v(vref))
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection
* a failed meas keeps the old value, so preset a failing one
let psrr_dc_db = -1
let psrr_1k_db = -1
let psrr_100k_db = -1
let psrr_1m_db = -1
meas ac psrr_dc_db find rejection at=0.1
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_100k_db find rejection at=100k
meas ac psrr_1m_db find rejection at=1meg
echo "psrr_dc_db = $&psrr_dc_db"
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_1m_db = $&psrr_1m_db"
.endc
.end
