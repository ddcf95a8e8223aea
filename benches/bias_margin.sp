onerail-sentry bias start-up margin, the sinks' current against the pull-up's
.include $ROOT/analog/sentry_bias.sp
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd pdb vbp vbn bias_off sentry_bias

* bias_off held at 0.3 V, where the sinks are saturated and xsn is off, so the source takes the
* pull-up's current less the four sinks'
vhold bias_off 0 0.3

* four unit sinks copied onto vbn at the same drain voltage, read alone
vcopy copy 0 0.3
xcopy1 copy vbn 0 0 sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xcopy2 copy vbn 0 0 sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xcopy3 copy vbn 0 0 sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xcopy4 copy vbn 0 0 sg13_hv_nmos w=1u l=4u as=0.4p ad=0.4p ps=2.8u pd=2.8u

.control
op
let sinks_na = -1e9 * i(vcopy)
let pullup_na = 1e9 * i(vhold) + sinks_na
print sinks_na pullup_na

* a bias that did not run, or a pull-up that gives nothing, reads as no margin
let ratio = 0
if (sinks_na gt 50) & (pullup_na gt 1)
  let ratio = sinks_na / pullup_na
end
echo "ratio = $&ratio"
.endc
.end
