onerail-sentry VDDA dips with fast returns
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp
.include $ROOT/benches/monitor_start.sp

* the start's charge tolerance of 1e-16 C also carries the extracted core's npn13G2 through the
* 0.1 us returns, where the default one stopped with 'timestep too small' at tt. reltol of 1e-4
* did too, but then ngspice stepped back over the timer's release edges, which the timer in
* icarus cannot follow ('time reversal').

* VDDA from 0 V to the corner's supply in 2 us with the rail at 1.2 V on range H. VDD_AON
* rises in 0.5 us from 0.1 us, so the timer starts cleared.
* from t0, VDDA falls in 1 us to 1.5 V at t0 + 5 us and to 1.2 V at t0 + 60 us, stays there
* for 20 us and returns to the corner's supply in 0.1 us. the bias runs at 1.5 V and stops
* at 1.2 V at the slow corners. each return is followed by 34 us, for a release up to 30 us
* after it (29.7 us at ss_cold) and the settled value after the second.
.param dip1={t0+5u} dip2={t0+60u} low1=1.5 low2=1.2 t_end={t0+115u}
Vdda vdda_src 0 pwl(0 0 2u {vdd} {dip1} {vdd} {dip1+1u} {low1} {dip1+21u} {low1} {dip1+21.1u} {vdd}
+ {dip2} {vdd} {dip2+1u} {low2} {dip2+21u} {low2} {dip2+21.1u} {vdd})
Vaon aon_src 0 pwl(0 0 0.1u 0 0.6u {vdd_aon})
Vrail rail_src 0 1.2
Vpd pd_src 0 0
.csparam t_stop={t_end}

* the control block reads the timeline through these sources
Vdip1 dip1_at 0 {dip1}
Vdip2 dip2_at 0 {dip2}
Vend end_at 0 {t_end}
.save v(dip1_at) v(dip2_at) v(end_at) v(xdut.vbg)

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
meas tran d1 find v(dip1_at) at=1u
meas tran d2 find v(dip2_at) at=1u
meas tran te find v(end_at) at=1u
let back1 = d1 + 21.1u
let back2 = d2 + 21.1u

* settled vref before the first dip, and again over the last 4 us
let before_from = d1 - 4u
let end_from = te - 4u
let vref_before = -1
let vref_end = -1
meas tran vref_before avg v(xdut.vref) from=$&before_from to=$&d1
meas tran vref_end avg v(xdut.vref) from=$&end_from to=$&te
let start_error_pct = 100 * abs(vref_end / vref_before - 1)

* released before the first dip, held from each fall to its return
let high_before = 0
let held1 = 9
let held2 = 9
let hold1_to = d1 + 21u
let hold2_from = d2 + 5u
let hold2_to = d2 + 21u
meas tran high_before find v(rst_n) at=$&d1
let hold1_from = d1 + 5u
meas tran held1 max v(rst_n) from=$&hold1_from to=$&hold1_to
meas tran held2 max v(rst_n) from=$&hold2_from to=$&hold2_to

* each release after a return, with vref's error against the settled value there
let t_rel1 = -1
let t_rel2 = -1
meas tran t_rel1 when v(rst_n)=$&half rise=1 td=$&back1
meas tran t_rel2 when v(rst_n)=$&half rise=1 td=$&back2
let error_pct = 99
let release1_us = -1
let release2_us = -1
if (t_rel1 gt back1) & (t_rel1 lt d2) & (t_rel2 gt back2) & (vref_before gt 0.3)
  meas tran vref_rel1 find v(xdut.vref) at=$&t_rel1
  meas tran vref_rel2 find v(xdut.vref) at=$&t_rel2
  let e1 = 100 * abs(vref_rel1 / vref_before - 1)
  let e2 = 100 * abs(vref_rel2 / vref_before - 1)
  let error_pct = (e1 gt e2) * e1 + (e1 le e2) * e2
  let release1_us = (t_rel1 - back1) * 1e6
  let release2_us = (t_rel2 - back2) * 1e6
end

* vbg's highest value from each return to the next dip or the end
let peak1 = 9
let peak2 = 9
meas tran peak1 max v(xdut.vbg) from=$&back1 to=$&d2
meas tran peak2 max v(xdut.vbg) from=$&back2 to=$&te
let peak_v = (peak1 gt peak2) * peak1 + (peak1 le peak2) * peak2

* a start that is not settled, a missed hold or a missing release fails the run's figures
if (started lt 1) | (start_error_pct gt 0.2) | (high_before lt half) | (held1 gt 0.2 * vdd_aon) | (held2 gt 0.2 * vdd_aon)
  echo "error: the monitor was not settled and released before the first dip, or released during a dip"
  let error_pct = 99
  let peak_v = 9
end
print start_drift_pct vref_before start_error_pct release1_us release2_us error_pct peak1 peak2 peak_v
.endc
.end
