onerail-sentry fast and slow VDDA ramp bench
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp

* with the default charge tolerance the 200 us ramp stopped with 'timestep too small' in an
* npn13G2 of the extracted core at ff_cold
.option chgtol=1e-16

* VDDA up in 30 us, off at 65 us, then up again in 200 us, with the rail good throughout
* one run holds both ramps because the co-simulated timer does not survive a reset. both
* ramps end at the same supply, so the settled reference at the end serves for both.
Vdda vdda_src 0 pwl(0 0 30u {vdd} 65u {vdd} 70u 0 80u 0 280u {vdd})
Vaon aon_src 0 {vdd_aon}
Vrail rail_src 0 1.2
Vrange range_src 0 0
Vpd pd_src 0 0

.save v(aon_src) v(vdda) v(rst_n) v(xdut.vref)

.control
* steps up to 50 ns, half a clock period; the timer in icarus keeps its own time
tran 10n 300u 0 50n
let vdd_aon = 0
meas tran vdd_aon find v(aon_src) at=1u
let half = vdd_aon / 2

* settled reference, 20 us after the second ramp
let vref_final = -1
meas tran vref_final avg v(xdut.vref) from=295u to=300u

* 30 us ramp: held until the release, and the reference settled at release
let t_release_1 = -1
let early_1 = 9
let vref_release_1 = -1
let vdda_30us_v = -1
let error_30us_pct = 99
meas tran t_release_1 when v(rst_n)=$&half rise=1
if (t_release_1 gt 0) & (t_release_1 lt 65u)
  let held_to = t_release_1 - 50n
  meas tran early_1 max v(rst_n) from=0.5u to=$&held_to
  meas tran vref_release_1 find v(xdut.vref) at=$&t_release_1
  meas tran vdda_30us_v find v(vdda) at=$&t_release_1
  let error_30us_pct = 100 * abs(vref_release_1 / vref_final - 1)
  if early_1 gt 0.2 * vdd_aon
    let error_30us_pct = 99
  end
end

* power-off asserts the reset
let t_off = -1
meas tran t_off when v(rst_n)=$&half fall=1 td=65u

* 200 us ramp
let t_release_2 = -1
let early_2 = 9
let vref_release_2 = -1
let vdda_200us_v = -1
let error_200us_pct = 99
meas tran t_release_2 when v(rst_n)=$&half rise=1 td=80u
if (t_off gt 65u) & (t_off lt 71u) & (t_release_2 gt 80u)
  let held_to = t_release_2 - 50n
  meas tran early_2 max v(rst_n) from=72u to=$&held_to
  meas tran vref_release_2 find v(xdut.vref) at=$&t_release_2
  meas tran vdda_200us_v find v(vdda) at=$&t_release_2
  let error_200us_pct = 100 * abs(vref_release_2 / vref_final - 1)
  if early_2 gt 0.2 * vdd_aon
    let error_200us_pct = 99
  end
end

let release_error_pct = error_30us_pct
if error_200us_pct gt release_error_pct
  let release_error_pct = error_200us_pct
end
print error_30us_pct error_200us_pct vdda_30us_v vdda_200us_v release_error_pct
.endc
.end
