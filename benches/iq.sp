onerail-sentry supply current bench
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp

Vdda vdda_src 0 pwl(0 0 10u {vdd})
Vaon aon_src 0 {vdd_aon}
Vrail rail_src 0 1.2
Vrange range_src 0 0

* power-down from 60 us
Vpd pd_src 0 pwl(0 0 60u 0 60.05u {vdd})


.save v(aon_src) v(rst_n) i(vdda)

.control
tran 10n 80u
let vdd_aon = 0
meas tran vdd_aon find v(aon_src) at=1u
let half = vdd_aon / 2

* running current after release, power-down current after 15 us
let released = 0
meas tran released find v(rst_n) at=55u
let idda = 1
let ipd = 1
meas tran idda avg i(vdda) from=55u to=59u
meas tran ipd avg i(vdda) from=75u to=80u
let idda_ua = -1e6 * idda
let ipd_na = -1e9 * ipd
if released lt half
  let idda_ua = 999
end
print idda_ua ipd_na
.endc
.end
