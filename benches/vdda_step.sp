onerail-sentry VDDA step bench, 2.7 to 3.6 V and back with the rail good
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp
.param vdda_start=2.7
.include $ROOT/benches/monitor_start.sp

* VDDA settled at 2.7 V, up to 3.6 V in 1 us at 10 us and back at 30 us, then the same in
* 100 ns at 50 and 70 us
Vdda vdda_src 0 pwl(0 2.7 10u 2.7 11u 3.6 30u 3.6 31u 2.7 50u 2.7 50.1u 3.6 70u 3.6 70.1u 2.7)

* VDD_AON rising in 0.5 us from 0.1 us, so the timer starts cleared and releases near 7.5 us
Vaon aon_src 0 pwl(0 0 0.1u 0 0.6u {vdd_aon})
Vrail rail_src 0 1.2
Vrange range_src 0 0
Vpd pd_src 0 0

.control
tran 10n 90u
let vdd_aon = 0
meas tran vdd_aon find v(aon_level) at=1u
let half = vdd_aon / 2

* settled reference at 2.7 V before the steps, and at 3.6 V after the 1 us rise
let settled = -1
let settled_high = -1
meas tran settled avg v(xdut.vref) from=8u to=10u
meas tran settled_high avg v(xdut.vref) from=28u to=30u
let supply_shift_pct = 100 * (settled_high / settled - 1)

* 1 us steps: reference error and the reset released throughout
let t_first = -1
let high = 9
let low = -1
let released_min = -1
meas tran t_first when v(rst_n)=$&half rise=1
meas tran high max v(xdut.vref) from=10u to=50u
meas tran low min v(xdut.vref) from=10u to=50u
meas tran released_min min v(rst_n) from=9.5u to=50u
let error_pct = 100 * max(abs(high / settled - 1), abs(low / settled - 1))
let released = (t_first gt 0) * (t_first lt 9.5u) * (released_min gt 0.8 * vdd_aon)
if released lt 1
  let error_pct = 99
end

* 100 ns steps, for the record
let high_fast = 9
let low_fast = -1
let released_fast_min = -1
meas tran high_fast max v(xdut.vref) from=50u to=90u
meas tran low_fast min v(xdut.vref) from=50u to=90u
meas tran released_fast_min min v(rst_n) from=50u to=90u
let fast_error_pct = 100 * max(abs(high_fast / settled - 1), abs(low_fast / settled - 1))
let fast_released = released_fast_min gt 0.8 * vdd_aon

print error_pct released supply_shift_pct fast_error_pct fast_released
.endc
.end
