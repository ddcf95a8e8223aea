onerail-sentry range changes under a live rail
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp

* power-up on range H with the rail at 1.2 V. range L at 40 us, the rail down to 0.9 V at 44 us,
* range H at 50 us with the rail at 0.9 V, range L again at 53 us, the rail back to 1.2 V at
* 62 us and range H at 66 us.
Vdda vdda_src 0 pwl(0 0 10u {vdd})
Vaon aon_src 0 {vdd_aon}
Vrail rail_src 0 pwl(0 1.2 44u 1.2 45u 0.9 62u 0.9 63u 1.2)
Vrange range_src 0 pwl(0 0 40u 0 40.05u {vdd} 50u {vdd} 50.05u 0 53u 0 53.05u {vdd} 66u {vdd} 66.05u 0)
Vpd pd_src 0 0

.save v(aon_src) v(rst_n) v(xdut.brown)

.control
tran 10n 72u
let vdd_aon = 0
meas tran vdd_aon find v(aon_src) at=1u
let half = vdd_aon / 2

* released after power-up, and held released through range L and the rail's descent
let t_first = -1
let low_before = -1
meas tran t_first when v(rst_n)=$&half rise=1
meas tran low_before min v(rst_n) from=38u to=50u
let ok_live = (t_first gt 0) * (t_first lt 38u) * (low_before gt 0.8 * vdd_aon)

* range H with the rail at 0.9 V asserts reset
let t_fall = -1
meas tran t_fall when v(rst_n)=$&half fall=1 td=50u
let delay_us = (t_fall - 50.025u) * 1e6
let ok_assert = (t_fall gt 50u) * (t_fall lt 52u)

* range L again releases reset after N + 2 clocks from brown falling, and nothing after that
* asserts it: the rail's return to 1.2 V and range H at 1.2 V
let t_good = -1
let t_release = -1
let low_after = -1
meas tran t_good when v(xdut.brown)=$&half fall=1 td=53u
meas tran t_release when v(rst_n)=$&half rise=1 td=53u
let cycles = (t_release - t_good) / 100n
let t_kept = t_release + 0.2u
meas tran low_after min v(rst_n) from=$&t_kept to=72u
let ok_release = (t_good gt 53u) * (cycles gt 64.5) * (cycles lt 67.5) * (t_release lt 62u)
let ok_release = ok_release * (low_after gt 0.8 * vdd_aon)

let pass = ok_live * ok_assert * ok_release
print pass delay_us cycles
.endc
.end
