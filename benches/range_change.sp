onerail-sentry range and trim changes under a live rail
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp
.include $ROOT/benches/monitor_start.sp

* VDDA from 0 V to the corner's supply in 2 us, range H with the rail at 1.2 V. VDD_AON rises
* in 0.5 us from 0.1 us, so the timer starts cleared
Vdda vdda_src 0 pwl(0 0 2u {vdd})
Vaon aon_src 0 pwl(0 0 0.1u 0 0.6u {vdd_aon})
Vpd pd_src 0 0

* from t0: range L at t0 + 10 us, the rail down to 0.9 V at t0 + 14 us, range H at t0 + 20 us
* with the rail at 0.9 V, range L again at t0 + 23 us, the rail back to 1.2 V at t0 + 32 us and
* range H at t0 + 36 us
Vrail rail_src 0 pwl(0 1.2 {t0+14u} 1.2 {t0+15u} 0.9 {t0+32u} 0.9 {t0+33u} 1.2)
Vrange range_src 0 pwl(0 0 {t0+10u} 0 {t0+10.05u} {vdd} {t0+20u} {vdd} {t0+20.05u} 0 {t0+23u} 0
+ {t0+23.05u} {vdd} {t0+36u} {vdd} {t0+36.05u} 0)

* trim codes loaded with the rail at 1.2 V on range H: 10000 at t0 + 38 us, 01111 at t0 + 41 us,
* 00000 at t0 + 44 us
Vtrim_sign trim_sign_src 0 pwl(0 0 {t0+38u} 0 {t0+38.05u} {vdd} {t0+41u} {vdd} {t0+41.05u} 0)
Vtrim_low trim_low_src 0 pwl(0 0 {t0+41u} 0 {t0+41.05u} {vdd} {t0+44u} {vdd} {t0+44.05u} 0)
Rtrim4 trim_sign_src trim4 1k
Rtrim3 trim_low_src trim3 1k
Rtrim2 trim_low_src trim2 1k
Rtrim1 trim_low_src trim1 1k
Rtrim0 trim_low_src trim0 1k
.csparam t_stop={t0+47u}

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
let w20 = t_zero + 20u
let w23 = t_zero + 23u
let w37 = t_zero + 37u
let w37p9 = t_zero + 37.9u
let w40 = t_zero + 40u
let w40p9 = t_zero + 40.9u
let w43 = t_zero + 43u
let w43p9 = t_zero + 43.9u
let w47 = t_zero + 47u

* released after the start, and held released through range L and the rail's descent
let low_before = -1
meas tran low_before min v(rst_n) from=$&t_zero to=$&w20
let ok_live = started * (low_before gt 0.8 * vdd_aon)

* range H with the rail at 0.9 V asserts reset
let t_fall = -1
meas tran t_fall when v(rst_n)=$&half fall=1 td=$&w20
let w20p025 = t_zero + 20.025u
let w22 = t_zero + 22u
let delay_us = (t_fall - w20p025) * 1e6
let ok_assert = (t_fall gt w20) * (t_fall lt w22)

* range L again releases reset after N + 2 clocks from brown falling, and nothing after that
* asserts it: the rail's return to 1.2 V and range H at 1.2 V
let t_good = -1
let t_release = -1
let low_after = -1
meas tran t_good when v(xdut.brown)=$&half fall=1 td=$&w23
meas tran t_release when v(rst_n)=$&half rise=1 td=$&w23
let cycles = (t_release - t_good) / 100n
let t_kept = t_release + 0.2u
meas tran low_after min v(rst_n) from=$&t_kept to=$&w37p9
let w32 = t_zero + 32u
let ok_release = (t_good gt w23) * (cycles gt 64.5) * (cycles lt 67.5) * (t_release lt w32)
let ok_release = ok_release * (low_after gt 0.8 * vdd_aon)

* trim codes under the live rail: vref moves by -4.0 % and +3.75 % of its untrimmed level,
* and the reset stays released
let vref_untrimmed = -1
let vref_low = -1
let vref_high = -1
let low_trim = -1
meas tran vref_untrimmed avg v(xdut.vref) from=$&w37 to=$&w37p9
meas tran vref_low avg v(xdut.vref) from=$&w40 to=$&w40p9
meas tran vref_high avg v(xdut.vref) from=$&w43 to=$&w43p9
meas tran low_trim min v(rst_n) from=$&w37p9 to=$&w47
let trim_low_pct = 100 * (vref_low / vref_untrimmed - 1)
let trim_high_pct = 100 * (vref_high / vref_untrimmed - 1)
let ok_trim = (abs(trim_low_pct + 4.0) lt 0.5) * (abs(trim_high_pct - 3.75) lt 0.5) * (low_trim gt 0.8 * vdd_aon)

let pass = ok_live * ok_assert * ok_release * ok_trim
print start_drift_pct pass delay_us cycles trim_low_pct trim_high_pct ok_live ok_assert ok_release ok_trim
.endc
.end
