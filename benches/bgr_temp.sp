bandgap temperature sweep
.include $ROOT/analog/sentry_bias.sp
.include $ROOT/analog/sentry_bgr_core.sp
.include $ROOT/analog/sentry_bgr_amp.sp
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd pdb vbp vbn bias_off sentry_bias

* the bandgap's amplifier and core as the bandgap block joins them, at top level so that the
* shared guesses name their nodes; vdda_low low as with VDDA good
xamp vdda 0 pd vbp vbn bias_off 0 vy vx vbg bgok sentry_bgr_amp
xcore vbg vx vy 0 sentry_bgr_core
Cwire_vbg vbg 0 0.5p
xstring vbg 0 0 rhigh w=1e-6 l=737e-6

* the core also has a zero-current solution, so each operating point starts from the running
* state's guesses at its own temperature
.include $ROOT/benches/bgr_guess.sp
.nodeset v(vbg)=1.04 v(xamp.n1)={vdd-vsgo} v(xamp.c1)={vcasc}

.control
let result = vector(3)
let index = 0
foreach celsius -40 27 125
  alterparam tguess=$celsius
  reset
  option temp=$celsius
  op
  let value = v(vbg)
  * a run stuck in the zero-current state reads as a failure
  if v(bgok) < 1
    let value = -1
  end
  let result[index] = value
  let index = index + 1
end
let vbg_m40 = result[0]
let vbg_27 = result[1]
let vbg_125 = result[2]
let span = 1000*(vecmax(result) - vecmin(result))
if vecmin(result) < 0
  let span = 1e9
end
echo "vbg_m40 = $&vbg_m40"
echo "vbg_27 = $&vbg_27"
echo "vbg_125 = $&vbg_125"
echo "vbg_span_mv = $&span"
.endc
.end
