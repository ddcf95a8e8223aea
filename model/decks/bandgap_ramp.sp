bandgap, reference string and ready detector through vdda ramps and a power-down pulse
* vdda 0 to the corner supply in 10 us, down to 1.8 V and back at 50 mV/us, then pd for 5 us
.param down_at=45u low={1.8} slope=50e3
.param down_end={down_at+(vdd-low)/slope} up_at={down_end+10u} up_end={up_at+(vdd-low)/slope}
.param pd_at={up_end+25u} pd_end={pd_at+5u} stop={pd_end+30u}
vsupply vdda_src 0 pwl(0 0 10u {vdd} {down_at} {vdd} {down_end} {low} {up_at} {low} {up_end} {vdd})
rsupply vdda_src vdda 1
vaon vaon 0 {vdd_aon}
vpd pd_src 0 pwl(0 0 {pd_at} 0 {pd_at+10n} {vdd} {pd_end} {vdd} {pd_end+10n} 0)
rpd pd_src pd 1k
cpd pd 0 50f

xbias vdda 0 pd pdb vbp vbn bias_off sentry_bias
xbandgap vdda 0 pd vbp vbn bias_off vdda_low vbg bgok sentry_bandgap
xreference vdda 0 vbg pd pdb vbn 0 0 0 0 0 vref vrdy sentry_ref_divider
xready vdda 0 vaon pd vbp vbn vrdy bgok ready hold vdda_low sentry_ready
rhold vaon hold 100k

.tran 10n {stop}

.control
save v(vdda) v(pd) v(vref) v(ready) v(vdda_low)
run
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vdda) v(pd) v(vref) v(ready) v(vdda_low)
.endc
.end
