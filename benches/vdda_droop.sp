onerail-sentry VDDA droop bench, rail just above and just below the trip
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp
.param vdda_start=3.6
.include $ROOT/benches/monitor_start.sp

* VDDA settled at 3.6 V, then 3.6 to 2.7 V in 30 us and back three times: from 10, 75 and 140 us
Vdda vdda_src 0 pwl(0 3.6 10u 3.6 40u 2.7 70u 3.6 75u 3.6 105u 2.7 135u 3.6 140u 3.6 170u 2.7 200u 3.6)

* VDD_AON rising in 0.5 us from 0.1 us, so the timer starts cleared and releases near 7.5 us
Vaon aon_src 0 pwl(0 0 0.1u 0 0.6u {vdd_aon})

* rail 1 % above the range H falling trip (1.080 V) through the first droop, then 2 % below it,
* then 2 % below the range L trip (0.810 V), then good
Vrail rail_src 0 pwl(0 1.0908 72u 1.0908 72.1u 1.0584 137u 1.0584 137.5u 0.7938 202u 0.7938 202.1u 0.9)

* range L selected at 138.5 us at VDDA level
Brange range_src 0 v = v(vdda_src) * min(max((time - 138.5e-6) / 50e-9, 0), 1)
Vpd pd_src 0 0

.control
tran 10n 215u
let vdd_aon = 0
meas tran vdd_aon find v(aon_level) at=1u
let half = vdd_aon / 2

* released before the first droop and kept released through it
let t_first = -1
let released_min = -1
meas tran t_first when v(rst_n)=$&half rise=1
meas tran released_min min v(rst_n) from=9.5u to=72u
let ok_released = (t_first gt 0) * (t_first lt 9.5u) * (released_min gt 0.8 * vdd_aon)

* asserted by the rail's drop at 72 us and held through both other droops
let t_assert = -1
let held_max = 9
meas tran t_assert when v(rst_n)=$&half fall=1 td=72u
meas tran held_max max v(rst_n) from=74.5u to=202u
let ok_held = (t_assert gt 72u) * (t_assert lt 74u) * (held_max lt 0.2 * vdd_aon)

* released once the rail is good again
let t_release = -1
meas tran t_release when v(rst_n)=$&half rise=1 td=202u
let release_us = (t_release - 202u) * 1e6
let ok_return = (t_release gt 202u) * (t_release lt 214u)

* reference error during each droop, against its settled value in the 2 us before it
let settled_1 = -1
let settled_2 = -1
let settled_3 = -1
let high_1 = 9
let high_2 = 9
let high_3 = 9
let low_1 = -1
let low_2 = -1
let low_3 = -1
meas tran settled_1 avg v(xdut.vref) from=8u to=10u
meas tran settled_2 avg v(xdut.vref) from=73u to=75u
meas tran settled_3 avg v(xdut.vref) from=138u to=140u
meas tran high_1 max v(xdut.vref) from=10u to=72u
meas tran low_1 min v(xdut.vref) from=10u to=72u
meas tran high_2 max v(xdut.vref) from=75u to=137u
meas tran low_2 min v(xdut.vref) from=75u to=137u
meas tran high_3 max v(xdut.vref) from=140u to=202u
meas tran low_3 min v(xdut.vref) from=140u to=202u
let error_1 = 100 * max(abs(high_1 / settled_1 - 1), abs(low_1 / settled_1 - 1))
let error_2 = 100 * max(abs(high_2 / settled_2 - 1), abs(low_2 / settled_2 - 1))
let error_3 = 100 * max(abs(high_3 / settled_3 - 1), abs(low_3 / settled_3 - 1))
let vref_error_pct = max(error_1, max(error_2, error_3))

let pass = ok_released * ok_held * ok_return
print released_min held_max release_us error_1 error_2 error_3 ok_released ok_held ok_return
print pass vref_error_pct
.endc
.end
