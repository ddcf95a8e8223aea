onerail-sentry supply current bench
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp
.include $ROOT/benches/monitor_start.sp

* VDDA from 0 V to the corner's supply in 2 us, the rail at 1.2 V. VDD_AON rises in 0.5 us
* from 0.1 us, so the timer starts cleared
Vdda vdda_src 0 pwl(0 0 2u {vdd})
Vaon aon_src 0 pwl(0 0 0.1u 0 0.6u {vdd_aon})
Vrail rail_src 0 1.2
Vrange range_src 0 0

* power-down from t0 + 4 us
Vpd pd_src 0 pwl(0 0 {t0+4u} 0 {t0+4.05u} {vdd})
.csparam t_stop={t0+24u}

.save i(vdda)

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

* running current over the 4 us after t0, power-down current 15 to 20 us after pd rises
* the trim pins are open, as with blank fuses, and float in power-down
let run_to = t_zero + 4u
let pd_from = t_zero + 19u
let pd_to = t_zero + 24u
let idda = 1
let ipd = 1
meas tran idda avg i(vdda) from=$&t_zero to=$&run_to
meas tran ipd avg i(vdda) from=$&pd_from to=$&pd_to
let idda_ua = -1e6 * idda
let ipd_na = -1e9 * ipd
if started lt 1
  let idda_ua = 999
end
print start_drift_pct idda_ua ipd_na
.endc
.end
