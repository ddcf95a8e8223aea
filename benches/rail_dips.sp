* range H rail dips after a first release, timer on transistors
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cells.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp
.include $ROOT/benches/monitor_settled.sp

* the comparator starts the power-up with the rail good. without it the 80 us power-up of
* the dips_long run stopped with 'timestep too small'.
.ic v(xdut.rail_ok)={vdd}

* VDD_AON rises in 0.5 us from 0.1 us, so the timer starts cleared and releases near 7.5 us
Vaon aon_src 0 pwl(0 0 0.1u 0 0.6u {vdd_aon})

* two dips from 1.2 to 0.95 V with 20 ns edges, the second after the release that the first
* allows. the deck that includes this sets their starts, widths and the end of the run, and
* which of them must assert.
.csparam t_end={t_end}
Vrail rail_src 0 pwl(0 1.2 {d1} 1.2 {d1+20n} 0.95 {d1+w1} 0.95 {d1+w1+20n} 1.2
+ {d2} 1.2 {d2+20n} 0.95 {d2+w2} 0.95 {d2+w2+20n} 1.2)

* the control block reads the dips' settings through these sources
Vdip1 dip1_at 0 {d1}
Vdip2 dip2_at 0 {d2}
Vmust1 must1_level 0 {must1}
Vmust2 must2_level 0 {must2}
.save v(dip1_at) v(dip2_at) v(must1_level) v(must2_level)

.control
* the start is a power-up: ngspice's transient operating point, set here, runs 80 us from
* 0 V on every node with the supplies at their levels, and the transient starts from its end.
* the running state's guesses did not converge at tt for every one of these benches, and a
* ramp inside the transient costs about 300 s under the step limit of the clocked cells.
optran 0 0 0 100n 80u 0
tran 1n $&t_end 0 4n
let vdd_aon = 0
let vdda_level = 0
meas tran vdd_aon find v(aon_level) at=1n
meas tran vdda_level find v(vdda) at=1n
let half = vdd_aon / 2
let n = 64
let t_rise = 0.1u

* starting state
* vref must start within 1 % of its settled value, with bgok and rail_ok high and ready low.
let vref_start = 0
let vref_settled = 1
let bgok_min = 0
let rail_ok_min = 0
let ready_start = 9
let ready_min = 0
meas tran vref_start find v(xdut.vref) at=1n
meas tran vref_settled avg v(xdut.vref) from=7u to=8u
meas tran bgok_min min v(xdut.bgok) from=0 to=$&t_end
meas tran rail_ok_min min v(xdut.rail_ok) from=0 to=7.9u
meas tran ready_start find v(xdut.ready) at=1n
meas tran ready_min min v(xdut.ready) from=7u to=$&t_end
let vref_error_pct = 100 * abs(vref_start - vref_settled) / vref_settled
let start_ok = (vref_error_pct lt 1) * (bgok_min gt 0.9 * vdda_level) * (rail_ok_min gt 0.9 * vdda_level)
let start_ok = start_ok * (ready_start lt 0.1 * vdda_level) * (ready_min gt 0.9 * vdda_level)

* first release
let t_first = -1
let unready_first = -1
let first_held_max_v = 9
let first_released_min_v = 0
let unready_max = 0
let unready_end = 9
meas tran t_first when v(rst_n)=$&half rise=1 td=$&t_rise
if (t_first gt t_rise) & (t_first lt 7.9u)
  let t_held = t_first - 100n
  let t_released = t_first + 50n
  meas tran unready_max max v(xdut.unready) from=$&t_rise to=$&t_first
  meas tran unready_end find v(xdut.unready) at=$&t_first
  if (unready_max gt half) & (unready_end lt half)
    meas tran unready_first when v(xdut.unready)=$&half fall=last from=$&t_rise to=$&t_first
  end
  meas tran first_held_max_v max v(rst_n) from=0 to=$&t_held
  meas tran first_released_min_v min v(rst_n) from=$&t_released to=7.9u
end
let first_cycles = (t_first - unready_first) / 100n
let ok_first = (first_cycles ge n + 1) * (first_cycles le n + 3)
let ok_first = ok_first * (first_held_max_v lt 0.2 * vdd_aon) * (first_released_min_v gt 0.8 * vdd_aon)

* each dip, in its own window up to 0.3 us before the next
* a dip leaves the reset released, or asserts it and holds it for one whole count after brown
* falls. a dip that must assert fails if the reset stays released.
let dip1 = 0
let dip2 = 0
let must1 = 0
let must2 = 0
meas tran dip1 find v(dip1_at) at=1n
meas tran dip2 find v(dip2_at) at=1n
meas tran must1 find v(must1_level) at=1n
meas tran must2 find v(must2_level) at=1n
let first_end = dip2 - 0.3u
compose dip_at values $&dip1 $&dip2
compose window_end values $&first_end $&t_end
compose must_assert values $&must1 $&must2
compose dip_pass values 0 0
compose dip_asserted values 0 0
compose dip_cycles values 0 0
foreach index 0 1
  let t_dip = dip_at[$index]
  let t_stop = window_end[$index]
  let dip_min_v = 0
  let unready_max_v = 9
  meas tran dip_min_v min v(rst_n) from=$&t_dip to=$&t_stop
  meas tran unready_max_v max v(xdut.unready) from=$&t_dip to=$&t_stop
  let ok_dip = (dip_min_v gt 0.8 * vdd_aon) * (unready_max_v lt 0.2 * vdd_aon)
  let asserted = 0
  let cycles = 0
  if dip_min_v lt half
    let asserted = 1
    let t_fall = -1
    let t_release = -1
    let t_brown = -1
    let rst_after_max = 0
    meas tran t_fall when v(rst_n)=$&half fall=1 td=$&t_dip
    let t_after = t_fall + 50n
    meas tran rst_after_max max v(rst_n) from=$&t_after to=$&t_stop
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
    let released_min_v = 0
    if (t_release gt t_after + 100n) & (t_release lt t_stop - 0.3u)
      let t_held = t_release - 100n
      let t_released = t_release + 50n
      meas tran held_max_v max v(rst_n) from=$&t_after to=$&t_held
      meas tran released_min_v min v(rst_n) from=$&t_released to=$&t_stop
    end
    let ok_dip = (cycles ge n + 1) * (cycles le n + 3) * (unready_max_v lt 0.2 * vdd_aon)
    let ok_dip = ok_dip * (held_max_v lt 0.2 * vdd_aon) * (released_min_v gt 0.8 * vdd_aon)
  end
  let ok_dip = ok_dip * (asserted ge must_assert[$index])
  let dip_pass[$index] = start_ok * ok_first * ok_dip
  let dip_asserted[$index] = asserted
  let dip_cycles[$index] = cycles
end

let first_pass = dip_pass[0]
let second_pass = dip_pass[1]
let first_asserted = dip_asserted[0]
let second_asserted = dip_asserted[1]
let first_cycles_dip = dip_cycles[0]
let second_cycles_dip = dip_cycles[1]
print vref_error_pct start_ok first_cycles first_held_max_v first_released_min_v
print first_asserted second_asserted first_cycles_dip second_cycles_dip
print first_pass second_pass
.endc
