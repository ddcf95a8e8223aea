onerail-sentry VDDA droop bench, rail just below the trip
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp

* VDDA up to the corner's supply, to 3.6 V, then 3.6 to 2.7 V in 30 us and back, once on
* each range
Vdda vdda_src 0 pwl(0 0 10u {vdd} 30u {vdd} 35u 3.6 37u 3.6 67u 2.7 97u 3.6
+ 100u 3.6 130u 2.7 160u 3.6)
Vaon aon_src 0 {vdd_aon}

* rail 2 % below the falling trip of range H (1.080 V), then of range L (0.810 V), then good
Vrail rail_src 0 pwl(0 1.0584 97u 1.0584 97.5u 0.7938 162u 0.7938 162.1u 0.9)

* range L selected at 98.5 us at VDDA level
Brange range_src 0 v = v(vdda_src) * min(max((time - 98.5e-6) / 50e-9, 0), 1)
Vpd pd_src 0 0

.save v(aon_src) v(rst_n) v(vrail) v(xdut.brown)

.control
tran 10n 178u
let vdd_aon = 0
meas tran vdd_aon find v(aon_src) at=1u
let half = vdd_aon / 2

* held through both droops, then released once the rail is good
let held_max = 9
let brown_min = -1
let t_release = -1
meas tran held_max max v(rst_n) from=0.5u to=162u
meas tran brown_min min v(xdut.brown) from=30u to=162u
meas tran t_release when v(rst_n)=$&half rise=1 td=162u
let release_us = (t_release - 162u) * 1e6
let pass = (held_max lt 0.2 * vdd_aon) * (t_release gt 162u) * (t_release lt 176u)
print held_max brown_min release_us pass
.endc
.end
