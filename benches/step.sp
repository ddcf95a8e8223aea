onerail-sentry assertion delay bench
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
Vpd pd_src 0 0

* 100 ns steps: range H 1.2 to 0.95 V at 10 us, then range L and 0.9 to 0.70 V at 32 us
Vrail rail_src 0 pwl(0 1.2 10u 1.2 10.1u 0.95 16u 0.95 16.1u 1.2 25u 1.2 26u 0.9 32u 0.9 32.1u 0.70)
Vrange range_src 0 pwl(0 0 24u 0 24.05u {vdd})

.control
tran 10n 36u
let vdd_aon = 0
meas tran vdd_aon find v(aon_level) at=1u
let half = vdd_aon / 2

* reset must be released before each step
let high_h = 0
let high_l = 0
meas tran high_h find v(rst_n) at=9.9u
meas tran high_l find v(rst_n) at=31.9u

let t_cross_h = -1
let t_fall_h = -1
let t_cross_l = -1
let t_fall_l = -1
meas tran t_cross_h when v(vrail)=1.080 fall=1 td=9u
meas tran t_fall_h when v(rst_n)=$&half fall=1 td=9u
meas tran t_cross_l when v(vrail)=0.810 fall=1 td=31u
meas tran t_fall_l when v(rst_n)=$&half fall=1 td=31u

* a missed release or edge reads as a 99 us delay
let delay_h_us = 99
let delay_l_us = 99
if (high_h gt half) & (t_fall_h gt t_cross_h) & (t_cross_h gt 0)
  let delay_h_us = (t_fall_h - t_cross_h) * 1e6
end
if (high_l gt half) & (t_fall_l gt t_cross_l) & (t_cross_l gt 0)
  let delay_l_us = (t_fall_l - t_cross_l) * 1e6
end
print delay_h_us delay_l_us
.endc
.end
