onerail-sentry VDDA droop bench, rail just above and just below the trip
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp
.include $ROOT/benches/monitor_start.sp

* VDDA from 0 V to 3.6 V in 2 us, then from t0 3.6 to 2.7 V in 30 us and back three times:
* from t0 + 10, t0 + 88 and t0 + 168 us. each droop's settled vref is taken in the 2 us before
* it, and every change of the rail or the range comes at least 15 us before that window: the
* comparator's kick at a change moves vref by up to 0.4 % for about 10 us.
Vdda vdda_src 0 pwl(0 0 2u 3.6 {t0+10u} 3.6 {t0+40u} 2.7 {t0+70u} 3.6 {t0+88u} 3.6 {t0+118u} 2.7
+ {t0+148u} 3.6 {t0+168u} 3.6 {t0+198u} 2.7 {t0+228u} 3.6)

* VDD_AON rising in 0.5 us from 0.1 us, so the timer starts cleared
Vaon aon_src 0 pwl(0 0 0.1u 0 0.6u {vdd_aon})

* rail 1 % above the range H falling trip (1.080 V) through the first droop, then 2 % below it
* from t0 + 71 us, then 2 % below the range L trip (0.810 V) from t0 + 149 us, then good from
* t0 + 230 us
* the rail powers up at 1.2 V and comes down at 25 us, once the comparator sits on its falling
* tap. powered up at 1.0908 V, inside the hysteresis band, the comparator may keep its rising tap
* and hold the reset, as it did at ff_cold.
Vrail rail_src 0 pwl(0 1.2 25u 1.2 25.1u 1.0908 {t0+71u} 1.0908 {t0+71.1u} 1.0584 {t0+149u} 1.0584
+ {t0+149.5u} 0.7938 {t0+230u} 0.7938 {t0+230.1u} 0.9)

* range L selected at t0 + 150.5 us at VDDA level, in 50 ns
* the edge is a pwl, whose corners are breakpoints of the run. as a clamped function of time it
* fell between two 50 ns steps, and the run stopped with 'timestep too small' at tt and ff_cold.
Vrange_edge range_edge 0 pwl(0 0 {t0+150.5u} 0 {t0+150.55u} 1)
Brange range_src 0 v = v(vdda_src) * v(range_edge)
Vpd pd_src 0 0
.csparam t_stop={t0+243u}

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

* window edges from t0
let w8 = t_zero + 8u
let w10 = t_zero + 10u
let w71 = t_zero + 71u
let w73 = t_zero + 73u
let w73p5 = t_zero + 73.5u
let w86 = t_zero + 86u
let w88 = t_zero + 88u
let w149 = t_zero + 149u
let w166 = t_zero + 166u
let w168 = t_zero + 168u
let w230 = t_zero + 230u

* released before the first droop and kept released through it
let released_min = -1
meas tran released_min min v(rst_n) from=$&t_zero to=$&w71
let ok_released = started * (released_min gt 0.8 * vdd_aon)

* asserted by the rail's drop at t0 + 71 us and held through both other droops
let t_assert = -1
let held_max = 9
meas tran t_assert when v(rst_n)=$&half fall=1 td=$&w71
meas tran held_max max v(rst_n) from=$&w73p5 to=$&w230
let ok_held = (t_assert gt w71) * (t_assert lt w73) * (held_max lt 0.2 * vdd_aon)

* released once the rail is good again
let t_release = -1
meas tran t_release when v(rst_n)=$&half rise=1 td=$&w230
let release_us = (t_release - w230) * 1e6
let w242 = t_zero + 242u
let ok_return = (t_release gt w230) * (t_release lt w242)

* reference error during each droop up to the next change of the rail, against its settled
* value in the 2 us before the droop
let settled_1 = -1
let settled_2 = -1
let settled_3 = -1
let high_1 = 9
let high_2 = 9
let high_3 = 9
let low_1 = -1
let low_2 = -1
let low_3 = -1
meas tran settled_1 avg v(xdut.vref) from=$&w8 to=$&w10
meas tran settled_2 avg v(xdut.vref) from=$&w86 to=$&w88
meas tran settled_3 avg v(xdut.vref) from=$&w166 to=$&w168
meas tran high_1 max v(xdut.vref) from=$&w10 to=$&w71
meas tran low_1 min v(xdut.vref) from=$&w10 to=$&w71
meas tran high_2 max v(xdut.vref) from=$&w88 to=$&w149
meas tran low_2 min v(xdut.vref) from=$&w88 to=$&w149
meas tran high_3 max v(xdut.vref) from=$&w168 to=$&w230
meas tran low_3 min v(xdut.vref) from=$&w168 to=$&w230
let error_1 = 100 * max(abs(high_1 / settled_1 - 1), abs(low_1 / settled_1 - 1))
let error_2 = 100 * max(abs(high_2 / settled_2 - 1), abs(low_2 / settled_2 - 1))
let error_3 = 100 * max(abs(high_3 / settled_3 - 1), abs(low_3 / settled_3 - 1))
let vref_error_pct = max(error_1, max(error_2, error_3))

let pass = ok_released * ok_held * ok_return
print start_drift_pct released_min held_max release_us error_1 error_2 error_3 ok_released ok_held ok_return
print pass vref_error_pct
.endc
.end
