onerail-sentry supply current bench
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp
.include $ROOT/benches/monitor_start.sp

* two power-down cases in one run. first, pd held high from VDDA's first volt, a power
* controller's usual state at power-on: VDDA and pd rise together from 0 V to the corner's
* supply in 10 us, pd through its 1 kOhm, and the current is taken over 90 to 100 us. pd falls
* at t_pd, the monitor starts from power-down, and is released by t_pd + t0. second, power-down
* from the running monitor. the rail is at 1.2 V. VDD_AON rises in 0.5 us from 0.1 us, so the
* timer starts cleared
.param t_pd=100u
Vdda vdda_src 0 pwl(0 0 10u {vdd})
Vaon aon_src 0 pwl(0 0 0.1u 0 0.6u {vdd_aon})
Vrail rail_src 0 1.2
Vrange range_src 0 0

* the running currents are taken from t_pd + t0 + 80 us, when the code supply's filter (14 us
* at tt, 20 us at ss_cold) has also settled, and power-down comes 4 us later
Vpd pd_src 0 pwl(0 0 10u {vdd} {t_pd} {vdd} {t_pd+0.05u} 0 {t_pd+t0+84u} 0 {t_pd+t0+84.05u} {vdd})
.csparam t_on={t_pd+t0}
.csparam t_held={t_pd}
.csparam t_stop={t_pd+t0+104u}

.save i(vdda) v(xdut.vbg) v(xdut.xrefdiv.code_supply) v(xdut.xbandgap.xamp.dly)

.control
* steps up to 50 ns, half a clock period; the timer in icarus keeps its own time
tran 10n $&t_stop 0 50n
let vdd_aon = 0
meas tran vdd_aon find v(aon_level) at=1u
let half = vdd_aon / 2

* power-down held from VDDA's first volt: reset stays asserted, and the current over the last
* 10 us before pd falls
let held_from = t_held - 10u
let rst_held_peak = 9
let ipd_held = 1
meas tran rst_held_peak max v(rst_n) from=1u to=$&t_held
meas tran ipd_held avg i(vdda) from=$&held_from to=$&t_held
let ipd_start_na = -1e9 * ipd_held
if rst_held_peak gt 0.1 * vdd_aon
  echo "error: reset was released while power-down was held from VDDA's first volt"
  let ipd_start_na = 999
end

* released by t_pd + t0 with vref steady over the 5 us before it
let t_from = t_on - 5u
let t_mid = t_on - 2.5u
let start_high = 0
let vref_early = -1
let vref_late = 1
meas tran start_high find v(rst_n) at=$&t_on
meas tran vref_early avg v(xdut.vref) from=$&t_from to=$&t_mid
meas tran vref_late avg v(xdut.vref) from=$&t_mid to=$&t_on
let start_drift_pct = 100 * abs(vref_late / vref_early - 1)
let started = (start_high gt half) * (start_drift_pct lt 0.05)
if started lt 1
  echo "error: the monitor was not released with vref settled by t_pd + t0"
end

* the running currents count only once the start has settled: vbg steady, and the code supply
* and bgok's delay node at their final levels, within 10 mV of VDDA and moving by less than
* 2 mV over the 5 us before the running window, where a 2 pF node then draws under 2 nA. from
* an operating point found by gmin stepping the code supply began at 2.86 V of 3.30 V and the
* running current read 0.2 uA high (the design review's row H7). at the release check itself
* the code supply was still 59 mV low at tt, and 30 us later 45 mV low at ss_cold.
let t_run = t_on + 80u
let t_before = t_run - 5u
let t_half = t_run - 2.5u
let vdda_run = 0
meas tran vdda_run find v(vdda) at=$&t_run
let vbg_early = -1
let vbg_late = 1
meas tran vbg_early avg v(xdut.vbg) from=$&t_before to=$&t_half
meas tran vbg_late avg v(xdut.vbg) from=$&t_half to=$&t_run
let vbg_drift_pct = 100 * abs(vbg_late / vbg_early - 1)
let code_before = -1
let code_run = 9
let dly_before = -1
let dly_run = 9
meas tran code_before find v(xdut.xrefdiv.code_supply) at=$&t_before
meas tran code_run find v(xdut.xrefdiv.code_supply) at=$&t_run
meas tran dly_before find v(xdut.xbandgap.xamp.dly) at=$&t_before
meas tran dly_run find v(xdut.xbandgap.xamp.dly) at=$&t_run
let code_move_mv = 1000 * abs(code_run - code_before)
let code_below_mv = 1000 * (vdda_run - code_run)
let dly_move_mv = 1000 * abs(dly_run - dly_before)
let dly_below_mv = 1000 * (vdda_run - dly_run)
let settled = (vbg_drift_pct lt 0.05) * (code_move_mv lt 2) * (code_below_mv lt 10)
let settled = settled * (dly_move_mv lt 2) * (dly_below_mv lt 10)
if settled lt 1
  echo "error: vbg, the code supply or bgok's delay node had not settled when the running current is taken"
end

* running current over the 4 us from t_pd + t0 + 80 us, power-down current 15 to 20 us after
* pd rises
* the trim pins are open, as with blank fuses, and float in power-down
let run_to = t_run + 4u
let pd_from = t_run + 19u
let pd_to = t_run + 24u
let idda = 1
let ipd = 1
meas tran idda avg i(vdda) from=$&t_run to=$&run_to
meas tran ipd avg i(vdda) from=$&pd_from to=$&pd_to
let idda_ua = -1e6 * idda
let ipd_na = -1e9 * ipd
if started * settled lt 1
  let idda_ua = 999
  let ipd_na = 999
end
print start_drift_pct vbg_drift_pct code_move_mv code_below_mv dly_move_mv dly_below_mv
print idda_ua ipd_na rst_held_peak ipd_start_na
.endc
.end
