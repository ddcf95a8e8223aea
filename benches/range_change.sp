onerail-sentry range and trim changes under a live rail
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp
.param vdda_start={vdd}
.include $ROOT/benches/monitor_start.sp

* VDDA and the rail settled, VDD_AON rising in 0.5 us from 0.1 us, so the timer starts
* cleared and releases near 7.5 us on range H with the rail at 1.2 V
Vdda vdda_src 0 {vdd}
Vaon aon_src 0 pwl(0 0 0.1u 0 0.6u {vdd_aon})
Vpd pd_src 0 0

* range L at 10 us, the rail down to 0.9 V at 14 us, range H at 20 us with the rail at 0.9 V,
* range L again at 23 us, the rail back to 1.2 V at 32 us and range H at 36 us
Vrail rail_src 0 pwl(0 1.2 14u 1.2 15u 0.9 32u 0.9 33u 1.2)
Vrange range_src 0 pwl(0 0 10u 0 10.05u {vdd} 20u {vdd} 20.05u 0 23u 0 23.05u {vdd} 36u {vdd} 36.05u 0)

* trim codes loaded with the rail at 1.2 V on range H: 10000 at 38 us, 01111 at 41 us, 00000 at 44 us
Vtrim_sign trim_sign_src 0 pwl(0 0 38u 0 38.05u {vdd} 41u {vdd} 41.05u 0)
Vtrim_low trim_low_src 0 pwl(0 0 41u 0 41.05u {vdd} 44u {vdd} 44.05u 0)
Rtrim4 trim_sign_src trim4 1k
Rtrim3 trim_low_src trim3 1k
Rtrim2 trim_low_src trim2 1k
Rtrim1 trim_low_src trim1 1k
Rtrim0 trim_low_src trim0 1k

.control
tran 10n 47u
let vdd_aon = 0
meas tran vdd_aon find v(aon_level) at=1u
let half = vdd_aon / 2

* released after the start, and held released through range L and the rail's descent
let t_first = -1
let low_before = -1
meas tran t_first when v(rst_n)=$&half rise=1
meas tran low_before min v(rst_n) from=9.5u to=20u
let ok_live = (t_first gt 0) * (t_first lt 9.5u) * (low_before gt 0.8 * vdd_aon)

* range H with the rail at 0.9 V asserts reset
let t_fall = -1
meas tran t_fall when v(rst_n)=$&half fall=1 td=20u
let delay_us = (t_fall - 20.025u) * 1e6
let ok_assert = (t_fall gt 20u) * (t_fall lt 22u)

* range L again releases reset after N + 2 clocks from brown falling, and nothing after that
* asserts it: the rail's return to 1.2 V and range H at 1.2 V
let t_good = -1
let t_release = -1
let low_after = -1
meas tran t_good when v(xdut.brown)=$&half fall=1 td=23u
meas tran t_release when v(rst_n)=$&half rise=1 td=23u
let cycles = (t_release - t_good) / 100n
let t_kept = t_release + 0.2u
meas tran low_after min v(rst_n) from=$&t_kept to=37.9u
let ok_release = (t_good gt 23u) * (cycles gt 64.5) * (cycles lt 67.5) * (t_release lt 32u)
let ok_release = ok_release * (low_after gt 0.8 * vdd_aon)

* trim codes under the live rail: vref moves by -4.0 % and +3.75 % of its untrimmed level,
* and the reset stays released
let vref_untrimmed = -1
let vref_low = -1
let vref_high = -1
let low_trim = -1
meas tran vref_untrimmed avg v(xdut.vref) from=37u to=37.9u
meas tran vref_low avg v(xdut.vref) from=40u to=40.9u
meas tran vref_high avg v(xdut.vref) from=43u to=43.9u
meas tran low_trim min v(rst_n) from=37.9u to=47u
let trim_low_pct = 100 * (vref_low / vref_untrimmed - 1)
let trim_high_pct = 100 * (vref_high / vref_untrimmed - 1)
let ok_trim = (abs(trim_low_pct + 4.0) lt 0.5) * (abs(trim_high_pct - 3.75) lt 0.5) * (low_trim gt 0.8 * vdd_aon)

let pass = ok_live * ok_assert * ok_release * ok_trim
print pass delay_us cycles trim_low_pct trim_high_pct ok_live ok_assert ok_release ok_trim
.endc
.end
