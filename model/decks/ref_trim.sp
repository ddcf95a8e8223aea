reference string alone at trim codes 10000, 00000 and 01111
vsupply vdda 0 {vdd}
vbandgap vbg 0 1.0423
vpd pd 0 0
vpdb pdb 0 {vdd}
vbias vbn 0 0.72
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xreference vdda 0 vbg pd pdb vbn trim4 trim3 trim2 trim1 trim0 vref vrdy sentry_ref_divider

.control
op
let ratio_m16 = v(vref) / v(vbg)
print ratio_m16
alter vtrim4 dc=0
op
let ratio_0 = v(vref) / v(vbg)
print ratio_0
alter vtrim3 dc=@SUPPLY@
alter vtrim2 dc=@SUPPLY@
alter vtrim1 dc=@SUPPLY@
alter vtrim0 dc=@SUPPLY@
op
let ratio_p15 = v(vref) / v(vbg)
print ratio_p15
.endc
.end
