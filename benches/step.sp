onerail-sentry assertion delay bench
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp
.include $ROOT/benches/monitor_start.sp

* VDDA from 0 V to the corner's supply in 2 us; the rail is settled at 1.2 V. VDD_AON rises
* in 0.5 us from 0.1 us, so the timer starts cleared
Vdda vdda_src 0 pwl(0 0 2u {vdd})
Vaon aon_src 0 pwl(0 0 0.1u 0 0.6u {vdd_aon})
Vpd pd_src 0 0

* 100 ns steps from t0: range H 1.2 to 0.95 V at t0 + 10 us, then range L and 0.9 to 0.70 V
* at t0 + 32 us
Vrail rail_src 0 pwl(0 1.2 {t0+10u} 1.2 {t0+10.1u} 0.95 {t0+16u} 0.95 {t0+16.1u} 1.2 {t0+25u} 1.2
+ {t0+26u} 0.9 {t0+32u} 0.9 {t0+32.1u} 0.70)
Vrange range_src 0 pwl(0 0 {t0+24u} 0 {t0+24.05u} {vdd})
.csparam t_stop={t0+36u}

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

* reset must be released before each step
let high_h = 0
let high_l = 0
let at_h = t_zero + 9.9u
let at_l = t_zero + 31.9u
meas tran high_h find v(rst_n) at=$&at_h
meas tran high_l find v(rst_n) at=$&at_l

let t_cross_h = -1
let t_fall_h = -1
let t_cross_l = -1
let t_fall_l = -1
let from_h = t_zero + 9u
let from_l = t_zero + 31u
meas tran t_cross_h when v(vrail)=1.080 fall=1 td=$&from_h
meas tran t_fall_h when v(rst_n)=$&half fall=1 td=$&from_h
meas tran t_cross_l when v(vrail)=0.810 fall=1 td=$&from_l
meas tran t_fall_l when v(rst_n)=$&half fall=1 td=$&from_l

* a missed release or edge reads as a 99 us delay
let delay_h_us = 99
let delay_l_us = 99
if (started gt 0) & (high_h gt half) & (t_fall_h gt t_cross_h) & (t_cross_h gt 0)
  let delay_h_us = (t_fall_h - t_cross_h) * 1e6
end
if (started gt 0) & (high_l gt half) & (t_fall_l gt t_cross_l) & (t_cross_l gt 0)
  let delay_l_us = (t_fall_l - t_cross_l) * 1e6
end
print start_drift_pct delay_h_us delay_l_us
.endc
.end
