bandgap and reference string at one temperature and supply
vsupply vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd pdb vbp vbn bias_off sentry_bias
xamp vdda 0 pd vbp vbn bias_off 0 vy vx vbg bgok sentry_bgr_amp
xcore vbg vx vy 0 sentry_bgr_core
cwire_vbg vbg 0 0.5p
xreference vdda 0 vbg pd pdb vbn 0 0 0 0 0 vref vrdy sentry_ref_divider

.include $ROOT/benches/bgr_guess.sp
.nodeset v(vbg)=1.04 v(xamp.n1)={vdd-vsgo} v(xamp.c1)={vcasc} v(xreference.code_supply)={vdd}

.control
alterparam tguess=@CELSIUS@
reset
op
print v(vref) v(vbg) v(bgok) v(vx) v(vy)
.endc
.end
