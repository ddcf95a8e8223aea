* VDD_AON dropping out or dipping after a first release, timer on transistors
* the deck that includes this sets the event's parameters: VDD_AON leaves its level at t_event,
* is at v_off from t_off to t_back and back at its level at t_up, and the run ends at t_end.
* the event must release 64 + 2 clocks after unready falls.
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cells.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp
.include $ROOT/benches/monitor_settled.sp

* VDD_AON rises in 0.5 us from 0.1 us, so the timer starts cleared and releases near 7.5 us.
* the source stays after the includes, where it was in the single bench that these replace:
* placed before them, ngspice's transient operating point stopped with 'timestep too small'
* at tt, though the circuit at time 0 is the same.
Vaon aon_src 0 pwl(0 0 0.1u 0 0.6u {vdd_aon} {t_event} {vdd_aon} {t_off} {v_off} {t_back} {v_off}
+ {t_up} {vdd_aon})
Vrail rail_src 0 1.2
.csparam t_event={t_event} t_off={t_off} t_back={t_back} t_end={t_end}

.control
* the start is a power-up: ngspice's transient operating point, set here, runs 80 us from
* 0 V on every node with the supplies ramped to their levels in the first 10 us, and the
* transient starts from its end. the running state's guesses did not converge at tt for every
* one of these benches, a ramp inside the transient costs about 300 s under the step limit of
* the clocked cells, and with the supplies at their levels from 0 V the power-up stopped with
* 'timestep too small' in an npn13G2 of the core at tt and ff_cold.
optran 0 0 0 100n 80u 10u
tran 1n $&t_end 0 5n
let vdd_aon = 0
let vdda_level = 0
meas tran vdd_aon find v(aon_level) at=1n
meas tran vdda_level find v(vdda) at=1n
let half = vdd_aon / 2
let n = 64
let t_rise = 0.1u
let t_drop = t_event

* starting state
* vref must start within 1 % of its settled value, with bgok and rail_ok high and ready low.
let vref_start = 0
let vref_settled = 1
let bgok_min = 0
let rail_ok_min = 0
let ready_start = 9
meas tran vref_start find v(xdut.vref) at=1n
meas tran vref_settled avg v(xdut.vref) from=6.5u to=7.5u
meas tran bgok_min min v(xdut.bgok) from=0 to=$&t_end
meas tran rail_ok_min min v(xdut.rail_ok) from=0 to=$&t_end
meas tran ready_start find v(xdut.ready) at=1n
let vref_error_pct = 100 * abs(vref_start - vref_settled) / vref_settled
let start_ok = (vref_error_pct lt 1) * (bgok_min gt 0.9 * vdda_level) * (rail_ok_min gt 0.9 * vdda_level)
let start_ok = start_ok * (ready_start lt 0.1 * vdda_level)

* first release
let t_first = -1
let unready_first = -1
let first_held_max_v = 9
let first_released_min_v = 0
let rst_first_max = 0
meas tran rst_first_max max v(rst_n) from=$&t_rise to=$&t_end
if rst_first_max gt half
  meas tran t_first when v(rst_n)=$&half rise=1 td=$&t_rise
end
if (t_first gt t_rise) & (t_first lt t_drop - 0.1u)
  let unready_first_max = 0
  let t_held = t_first - 100n
  let t_released = t_first + 50n
  let unready_first_end = 9
  meas tran unready_first_max max v(xdut.unready) from=$&t_rise to=$&t_first
  meas tran unready_first_end find v(xdut.unready) at=$&t_first
  if (unready_first_max gt half) & (unready_first_end lt half)
    meas tran unready_first when v(xdut.unready)=$&half fall=last from=$&t_rise to=$&t_first
  end
  meas tran first_held_max_v max v(rst_n) from=0 to=$&t_held
  meas tran first_released_min_v min v(rst_n) from=$&t_released to=$&t_drop
end
let first_cycles = (t_first - unready_first) / 100n
let ok_first = (first_cycles ge n + 1) * (first_cycles le n + 3)
let ok_first = ok_first * (first_held_max_v lt 0.2 * vdd_aon) * (first_released_min_v gt 0.8 * vdd_aon)

* the event: reset held from 0.2 us after VDD_AON has left its level until a clock before the
* release, 64 + 2 clocks after unready falls, then released. the last rising edge up to the end
* counts as the release, so an earlier one shows up in held_max_v.
let brown_max = 9
meas tran brown_max max v(xdut.brown) from=0 to=$&t_end
let t_return = t_back
let t_stop = t_end
let t_release = -1
let unready_return = -1
let held_max_v = 9
let released_min_v = 0
let ready_min = 0
let rst_return_max = 0
meas tran rst_return_max max v(rst_n) from=$&t_off to=$&t_stop
if rst_return_max gt half
  meas tran t_release when v(rst_n)=$&half rise=last from=$&t_off to=$&t_stop
end
if t_release gt t_return
  let unready_return_max = 0
  let t_held = t_release - 100n
  let unready_return_end = 9
  meas tran unready_return_max max v(xdut.unready) from=$&t_return to=$&t_release
  meas tran unready_return_end find v(xdut.unready) at=$&t_release
  if (unready_return_max gt half) & (unready_return_end lt half)
    meas tran unready_return when v(xdut.unready)=$&half fall=last from=$&t_return to=$&t_release
  end
  let t_hold_from = t_off + 0.2u
  meas tran held_max_v max v(rst_n) from=$&t_hold_from to=$&t_held
end
if (t_release gt t_return) & (t_release lt t_stop - 0.3u)
  let t_released = t_release + 50n
  meas tran released_min_v min v(rst_n) from=$&t_released to=$&t_stop
  meas tran ready_min min v(xdut.ready) from=$&t_release to=$&t_stop
end
let cycles = (t_release - unready_return) / 100n
let ok_event = (cycles ge n + 1) * (cycles le n + 3) * (brown_max lt 0.2 * vdd_aon)
let ok_event = ok_event * (held_max_v lt 0.2 * vdd_aon) * (released_min_v gt 0.8 * vdd_aon)
let ok_event = ok_event * (ready_min gt 0.9 * vdda_level)
let pass = start_ok * ok_first * ok_event

print vref_error_pct start_ok first_cycles first_held_max_v first_released_min_v
print cycles brown_max
print pass
.endc
