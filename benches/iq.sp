onerail-sentry supply current bench
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp
.param vdda_start={vdd}
.include $ROOT/benches/monitor_start.sp

* VDDA and the rail settled, VDD_AON rising in 0.5 us from 0.1 us, so the timer starts
* cleared and releases near 7.5 us
Vdda vdda_src 0 {vdd}
Vaon aon_src 0 pwl(0 0 0.1u 0 0.6u {vdd_aon})
Vrail rail_src 0 1.2
Vrange range_src 0 0

* power-down from 14 us
Vpd pd_src 0 pwl(0 0 14u 0 14.05u {vdd})

.save i(vdda)

.control
tran 10n 34u
let vdd_aon = 0
meas tran vdd_aon find v(aon_level) at=1u
let half = vdd_aon / 2

* running current after release, power-down current after 15 us
* the trim pins are open, as with blank fuses, and float in power-down
let released = 0
meas tran released find v(rst_n) at=9.5u
let idda = 1
let ipd = 1
meas tran idda avg i(vdda) from=9.5u to=13.5u
meas tran ipd avg i(vdda) from=29u to=34u
let idda_ua = -1e6 * idda
let ipd_na = -1e9 * ipd
if released lt half
  let idda_ua = 999
end
print idda_ua ipd_na
.endc
.end
