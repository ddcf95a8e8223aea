onerail-sentry always-on supply rising last, timer on transistors
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cells.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp
.include $ROOT/benches/monitor_settled.sp

* VDD_AON rises in 2 us from 0.5 us, after VDDA and the rail
Vaon aon_src 0 pwl(0 0 0.5u 0 2.5u {vdd_aon})
Vrail rail_src 0 1.2

.control
* the start is a power-up: ngspice's transient operating point, set here, runs 80 us from
* 0 V on every node with the supplies ramped to their levels in the first 10 us, and the
* transient starts from its end. the running state's guesses did not converge at tt for every
* one of these benches, a ramp inside the transient costs about 300 s under the step limit of
* the clocked cells, and with the supplies at their levels from 0 V the power-up stopped with
* 'timestep too small' in an npn13G2 of the core at tt and ff_cold.
optran 0 0 0 100n 80u 10u
tran 1n 10u 0 5n
let vdd_aon = 0
let vdda_level = 0
meas tran vdd_aon find v(aon_level) at=1n
meas tran vdda_level find v(vdda) at=1n
let half = vdd_aon / 2
let n = 64
let t_rise = 0.5u
let t_end = 10u

* starting state
* vref must start within 1 % of its settled value, with bgok and rail_ok high and ready low.
let vref_start = 0
let vref_settled = 1
let bgok_min = 0
let rail_ok_min = 0
let ready_start = 9
meas tran vref_start find v(xdut.vref) at=1n
meas tran vref_settled avg v(xdut.vref) from=8.5u to=9.5u
meas tran bgok_min min v(xdut.bgok) from=0 to=$&t_end
meas tran rail_ok_min min v(xdut.rail_ok) from=0 to=$&t_end
meas tran ready_start find v(xdut.ready) at=1n
let vref_error_pct = 100 * abs(vref_start - vref_settled) / vref_settled
let start_ok = (vref_error_pct lt 1) * (bgok_min gt 0.9 * vdda_level) * (rail_ok_min gt 0.9 * vdda_level)
let start_ok = start_ok * (ready_start lt 0.1 * vdda_level)

* release 64 + 2 clocks after unready falls, reset held until a clock before it
let t_release = -1
let t_unready = -1
let brown_max = 9
let held_max_v = 9
let rst_max = 0
meas tran rst_max max v(rst_n) from=$&t_rise to=$&t_end
if rst_max gt half
  meas tran t_release when v(rst_n)=$&half rise=1 td=$&t_rise
end
meas tran brown_max max v(xdut.brown) from=0 to=$&t_end
if t_release gt t_rise
  let unready_max = 0
  let t_held = t_release - 100n
  let unready_end = 9
  meas tran unready_max max v(xdut.unready) from=$&t_rise to=$&t_release
  meas tran unready_end find v(xdut.unready) at=$&t_release
  if (unready_max gt half) & (unready_end lt half)
    meas tran t_unready when v(xdut.unready)=$&half fall=last from=$&t_rise to=$&t_release
  end
  meas tran held_max_v max v(rst_n) from=0 to=$&t_held
end
let cycles = (t_release - t_unready) / 100n
let ok_release = (t_unready gt t_rise) * (cycles ge n + 1) * (cycles le n + 3) * (brown_max lt 0.2 * vdd_aon)

* released and ready after
let released_min_v = 0
let ready_min = 0
if (t_release gt t_rise) & (t_release lt t_end - 0.3u)
  let t_released = t_release + 50n
  meas tran released_min_v min v(rst_n) from=$&t_released to=$&t_end
  meas tran ready_min min v(xdut.ready) from=$&t_release to=$&t_end
end
let ok_levels = (held_max_v lt 0.2 * vdd_aon) * (released_min_v gt 0.8 * vdd_aon) * (ready_min gt 0.9 * vdda_level)

let pass = start_ok * ok_release * ok_levels
print vref_error_pct start_ok cycles held_max_v released_min_v
print pass
.endc
.end
