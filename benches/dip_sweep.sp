onerail-sentry rail dip of one width after a first release, timer co-simulated
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp
.include $ROOT/benches/monitor_start.sp

* width and range, set per run by benches/dip_sweep.py
.param dip_width=0.5u
.param range_select=0

* VDDA from 0 V to the corner's supply in 2 us with the rail at 1.2 V on range H. from t0,
* VDD_AON rises in 0.5 us from t0 + 0.1 us, so the timer starts cleared and releases near
* t0 + 7.5 us
Vdda vdda_src 0 pwl(0 0 2u {vdd})
Vaon aon_src 0 pwl(0 0 {t0+0.1u} 0 {t0+0.6u} {vdd_aon})
Vpd pd_src 0 0

* range L is selected at t0 + 0.2 us and the rail brought to 0.9 V from t0 + 0.3 to t0 + 1.3 us,
* well before the first release
.param rail_high={range_select ? 0.9 : 1.2}
.param rail_low={range_select ? 0.70 : 0.95}
Vrange range_src 0 pwl(0 0 {t0+0.2u} 0 {t0+0.25u} {range_select * vdd})

* dip with 20 ns edges from t0 + 8 us
.param dip_at={t0+8u}
Vrail rail_src 0 pwl(0 1.2 {t0+0.3u} 1.2 {t0+1.3u} {rail_high} {dip_at} {rail_high} {dip_at+20n} {rail_low}
+ {dip_at+dip_width} {rail_low} {dip_at+20n+dip_width} {rail_high})
.csparam t_stop={t0+17u}

* settings read back by the control section
Vwidth width_level 0 {dip_width}
Vselect select_level 0 {range_select}
.save v(width_level) v(select_level) v(range_l)

.control
tran 1n $&t_stop 0 10n
let vdd_aon = 0
let vdda_level = 0
let dip_width = 0
let range_select = 9
let range_level = 0
meas tran vdd_aon find v(aon_level) at=1n
meas tran vdda_level find v(vdda) at=$&t_zero
meas tran dip_width find v(width_level) at=1n
meas tran range_select find v(select_level) at=1n
let t_range = t_zero + 1.3u
meas tran range_level find v(range_l) at=$&t_range
let rail_start_v = 0
let rail_min_v = 0
let t_7p9 = t_zero + 7.9u
let t_8 = t_zero + 8u
let t_10 = t_zero + 10u
meas tran rail_start_v find v(vrail) at=$&t_7p9
meas tran rail_min_v min v(vrail) from=$&t_8 to=$&t_10
let dip_width_ns = dip_width * 1e9
let half = vdd_aon / 2
let n = 64
let t_rise = t_zero + 0.1u
let t_dip = t_zero + 8u
let t_end = t_stop

* state at t0
* vref must be within 1 % of its settled value, with bgok and rail_ok high, ready low
* and range_l at the selected level from t0 + 1.3 us.
let vref_start = 0
let vref_settled = 1
let bgok_min = 0
let rail_ok_min = 0
let ready_start = 9
let ready_min = 0
let t_before = t_dip - 1u
meas tran vref_start find v(xdut.vref) at=$&t_zero
meas tran vref_settled avg v(xdut.vref) from=$&t_before to=$&t_dip
meas tran bgok_min min v(xdut.bgok) from=$&t_zero to=$&t_end
meas tran rail_ok_min min v(xdut.rail_ok) from=$&t_zero to=$&t_dip
meas tran ready_start find v(xdut.ready) at=$&t_zero
meas tran ready_min min v(xdut.ready) from=$&t_before to=$&t_end
let vref_error_pct = 100 * abs(vref_start - vref_settled) / vref_settled
let start_ok = (vref_error_pct lt 1) * (bgok_min gt 0.9 * vdda_level) * (rail_ok_min gt 0.9 * vdda_level)
let start_ok = start_ok * (ready_start lt 0.1 * vdda_level) * (ready_min gt 0.9 * vdda_level)
let start_ok = start_ok * (abs(range_level - range_select * vdda_level) lt 0.01)

* first release
let t_first = -1
let unready_first = -1
let first_held_max_v = 9
let first_released_min_v = 0
let rst_max = 0
meas tran rst_max max v(rst_n) from=$&t_rise to=$&t_end
if rst_max gt half
  meas tran t_first when v(rst_n)=$&half rise=1 td=$&t_rise
end
if (t_first gt t_rise) & (t_first lt t_dip - 0.1u)
  let unready_max = 0
  let t_held = t_first - 100n
  let t_released = t_first + 50n
  let unready_end = 9
  meas tran unready_max max v(xdut.unready) from=$&t_rise to=$&t_first
  meas tran unready_end find v(xdut.unready) at=$&t_first
  if (unready_max gt half) & (unready_end lt half)
    meas tran unready_first when v(xdut.unready)=$&half fall=last from=$&t_rise to=$&t_first
  end
  meas tran first_held_max_v max v(rst_n) from=$&t_zero to=$&t_held
  meas tran first_released_min_v min v(rst_n) from=$&t_released to=$&t_dip
end
let first_cycles = (t_first - unready_first) / 100n
let ok_first = (first_cycles ge n + 1) * (first_cycles le n + 3)
let ok_first = ok_first * (first_held_max_v lt 0.2 * vdd_aon) * (first_released_min_v gt 0.8 * vdd_aon)

* dip, then no reset or one whole count after brown falls
let dip_min_v = 0
let asserted = 0
let delay_ns = 0
let cycles = 0
let held_max_v = 0
let released_min_v = 0
let brown_max_v = 0
let unready_max_v = 9
meas tran dip_min_v min v(rst_n) from=$&t_dip to=$&t_end
meas tran brown_max_v max v(xdut.brown) from=$&t_dip to=$&t_end
meas tran unready_max_v max v(xdut.unready) from=$&t_dip to=$&t_end
let ok_dip = (dip_min_v gt 0.8 * vdd_aon) * (unready_max_v lt 0.2 * vdd_aon)
if dip_min_v lt half
  let asserted = 1
  let t_fall = -1
  let t_release = -1
  let t_brown = -1
  meas tran t_fall when v(rst_n)=$&half fall=1 td=$&t_dip
  let delay_ns = (t_fall - t_dip) * 1e9
  let t_after = t_fall + 50n
  let rst_after_max = 0
  meas tran rst_after_max max v(rst_n) from=$&t_after to=$&t_end
  if rst_after_max gt half
    meas tran t_release when v(rst_n)=$&half rise=1 td=$&t_fall
  end
  if t_release gt t_fall
    let brown_count_max = 0
    let brown_end = 9
    meas tran brown_count_max max v(xdut.brown) from=$&t_dip to=$&t_release
    meas tran brown_end find v(xdut.brown) at=$&t_release
    if (brown_count_max gt half) & (brown_end lt half)
      meas tran t_brown when v(xdut.brown)=$&half fall=last from=$&t_dip to=$&t_release
    end
  end
  let cycles = (t_release - t_brown) / 100n
  let held_max_v = 9
  if (t_release gt t_after + 100n) & (t_release lt t_end - 0.3u)
    let t_held = t_release - 100n
    let t_released = t_release + 50n
    meas tran held_max_v max v(rst_n) from=$&t_after to=$&t_held
    meas tran released_min_v min v(rst_n) from=$&t_released to=$&t_end
  end
  let ok_dip = (cycles ge n + 1) * (cycles le n + 3) * (unready_max_v lt 0.2 * vdd_aon)
  let ok_dip = ok_dip * (held_max_v lt 0.2 * vdd_aon) * (released_min_v gt 0.8 * vdd_aon)
end

let pass = start_ok * ok_first * ok_dip
print dip_width_ns range_select rail_start_v rail_min_v vref_error_pct start_ok first_cycles
print dip_min_v brown_max_v asserted delay_ns cycles held_max_v released_min_v
print pass
.endc
.end
