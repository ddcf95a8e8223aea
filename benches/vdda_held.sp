onerail-sentry partial VDDA bench
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp

* VDDA held at 1.0, 1.5 and 2.0 V for 20 us each, then up to the corner's supply. at 100 us
* it falls to 1.2 V in 0.1 us, where the bias stops, and returns in 1 us after 20 us. VDDA
* below its good level holds the bandgap off, so the release after 68 us takes up to 30 us.
Vdda vdda_src 0 pwl(0 0 2u 1.0 22u 1.0 24u 1.5 44u 1.5 46u 2.0 66u 2.0 68u {vdd}
+ 100u {vdd} 100.1u 1.2 120.1u 1.2 121.1u {vdd})
Vaon aon_src 0 {vdd_aon}
Vrail rail_src 0 1.2
Vrange range_src 0 0
Vpd pd_src 0 0

.save v(aon_src) v(rst_n) v(xdut.vref)

.control
* steps up to 50 ns, half a clock period; the timer in icarus keeps its own time
tran 10n 175u 0 50n
let vdd_aon = 0
meas tran vdd_aon find v(aon_src) at=1u
let half = vdd_aon / 2
let vref_final = -1
meas tran vref_final avg v(xdut.vref) from=170u to=175u

* held at every partial level, released within 50 us of the full supply with vref settled
let held_max = 9
let t_release = -1
let vref_release = -1
meas tran held_max max v(rst_n) from=0.5u to=68u
meas tran t_release when v(rst_n)=$&half rise=1 td=68u
let release_us = (t_release - 68u) * 1e6
let error_pct = 99
if (t_release gt 68u) & (t_release lt 100u)
  meas tran vref_release find v(xdut.vref) at=$&t_release
  let error_pct = 100 * abs(vref_release / vref_final - 1)
end

* the dip to 1.2 V asserts the reset within 5 us, and the return releases it only with vref
* settled again. at ss_cold the bias stops at 1.2 V, so ready falls through the 8 Mohm
* pull-down of the ready detector's and node, in about 3 us.
let t_dip_fall = -1
let t_dip_release = -1
let vref_dip_release = -1
meas tran t_dip_fall when v(rst_n)=$&half fall=1 td=100u
meas tran t_dip_release when v(rst_n)=$&half rise=1 td=100u
let dip_assert_us = (t_dip_fall - 100u) * 1e6
let dip_release_us = (t_dip_release - 121.1u) * 1e6
let dip_error_pct = 99
if (t_dip_fall gt 100u) & (t_dip_release gt t_dip_fall)
  meas tran vref_dip_release find v(xdut.vref) at=$&t_dip_release
  let dip_error_pct = 100 * abs(vref_dip_release / vref_final - 1)
end

let pass = (held_max lt 0.2 * vdd_aon) * (release_us gt 0) * (release_us lt 50) * (error_pct lt 1)
let pass = pass * (dip_assert_us gt 0) * (dip_assert_us lt 5) * (dip_release_us gt 0) * (dip_error_pct lt 1)
print held_max release_us error_pct dip_assert_us dip_release_us dip_error_pct pass
.endc
.end
