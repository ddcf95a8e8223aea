bandgap temperature sweep
.include $ROOT/analog/sentry_bias.sp
.include $ROOT/analog/sentry_bgr_core.sp
.include $ROOT/analog/sentry_bgr_amp.sp
.include $ROOT/analog/sentry_bandgap.sp
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd pdb vbp vbn bias_off sentry_bias
xbandgap vdda 0 pd vbp vbn bias_off 0 vbg bgok sentry_bandgap
xstring vbg 0 0 rhigh w=1e-6 l=737e-6

* the core also has a zero-current solution, so each operating point is steered away from it.
.nodeset v(vbg)=1.04 v(xbandgap.vx)=0.63 v(xbandgap.vy)=0.63

.control
let result = vector(3)
let index = 0
foreach celsius -40 27 125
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
