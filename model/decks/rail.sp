rail string taps
vsupply vdda 0 {vdd}
vrail vrail 0 1.08
vpdb pdb 0 {vdd}
vrange range_l 0 0
vok rail_ok 0 {vdd}
xrail vdda 0 vrail pdb range_l rail_ok vsense sentry_rail_divider

.control
op
let k_fall_h = v(vsense)/v(vrail)
print k_fall_h
alter vrail dc=1.105
alter vok dc=0
op
let k_rise_h = v(vsense)/v(vrail)
print k_rise_h
alter vrail dc=0.81
alter vrange dc=@SUPPLY@
alter vok dc=@SUPPLY@
op
let k_fall_l = v(vsense)/v(vrail)
print k_fall_l
alter vrail dc=0.83
alter vok dc=0
op
let k_rise_l = v(vsense)/v(vrail)
print k_rise_l
.endc
.end
