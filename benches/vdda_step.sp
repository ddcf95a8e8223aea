onerail-sentry VDDA step bench, 2.7 to 3.6 V and back with the rail good
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp
.include $ROOT/benches/monitor_start.sp

* VDDA from 0 V to 2.7 V in 2 us. from t0 it rises to 3.6 V in 1 us at t0 + 10 us and falls
* back at t0 + 30 us, then the same in 100 ns at t0 + 50 and t0 + 70 us
Vdda vdda_src 0 pwl(0 0 2u 2.7 {t0+10u} 2.7 {t0+11u} 3.6 {t0+30u} 3.6 {t0+31u} 2.7 {t0+50u} 2.7
+ {t0+50.1u} 3.6 {t0+70u} 3.6 {t0+70.1u} 2.7)

* VDD_AON rising in 0.5 us from 0.1 us, so the timer starts cleared
Vaon aon_src 0 pwl(0 0 0.1u 0 0.6u {vdd_aon})
Vrail rail_src 0 1.2
Vrange range_src 0 0
Vpd pd_src 0 0
.csparam t_stop={t0+90u}

.control
* steps up to 50 ns, half a clock period; the timer in icarus keeps its own time
tran 10n $&t_stop 0 50n
let vdd_aon = 0
meas tran vdd_aon find v(aon_level) at=1u
let half = vdd_aon / 2

* released by t0 with vref steady over the 5 us before it
let t_from = t_zero - 5u
let t_mid = t_zero - 2.5u
let start_high = 0
let vref_early = -1
let vref_late = 1
meas tran start_high find v(rst_n) at=$&t_zero
meas tran vref_early avg v(xdut.vref) from=$&t_from to=$&t_mid
meas tran vref_late avg v(xdut.vref) from=$&t_mid to=$&t_zero
let start_drift_pct = 100 * abs(vref_late / vref_early - 1)
let started = (start_high gt half) * (start_drift_pct lt 0.05)
if started lt 1
  echo "error: the monitor was not released with vref settled by t0"
end

* settled reference at 2.7 V before the steps, and at 3.6 V after the 1 us rise
let settled = -1
let settled_high = -1
let a1 = t_zero + 8u
let a2 = t_zero + 10u
let a3 = t_zero + 28u
let a4 = t_zero + 30u
let a5 = t_zero + 50u
let a6 = t_zero + 90u
meas tran settled avg v(xdut.vref) from=$&a1 to=$&a2
meas tran settled_high avg v(xdut.vref) from=$&a3 to=$&a4
let supply_shift_pct = 100 * (settled_high / settled - 1)

* 1 us steps: reference error and the reset released throughout
let high = 9
let low = -1
let released_min = -1
meas tran high max v(xdut.vref) from=$&a2 to=$&a5
meas tran low min v(xdut.vref) from=$&a2 to=$&a5
meas tran released_min min v(rst_n) from=$&t_zero to=$&a5
let error_pct = 100 * max(abs(high / settled - 1), abs(low / settled - 1))
let released = started * (released_min gt 0.8 * vdd_aon)
if released lt 1
  let error_pct = 99
end

* 100 ns steps: reference error for the record, and the reset released throughout
let high_fast = 9
let low_fast = -1
let released_fast_min = -1
meas tran high_fast max v(xdut.vref) from=$&a5 to=$&a6
meas tran low_fast min v(xdut.vref) from=$&a5 to=$&a6
meas tran released_fast_min min v(rst_n) from=$&a5 to=$&a6
let fast_error_pct = 100 * max(abs(high_fast / settled - 1), abs(low_fast / settled - 1))
let fast_released = released_fast_min gt 0.8 * vdd_aon

print start_drift_pct error_pct released supply_shift_pct fast_error_pct fast_released
.endc
.end
