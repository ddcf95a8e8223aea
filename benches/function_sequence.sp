* whole-monitor sequence: power-up, range H brown-out through a VDDA dip, range L, power-down
* VDDA ramp, then a dip to 1.8 V from 54 to 74 us while the rail is low on range H. the first
* release may come as late as 50 us, the start-up limit, so the sequence starts at 52 us.
Vdda vdda_src 0 pwl(0 0 10u {vdd} 54u {vdd} 54.1u 1.8 74u 1.8 74.1u {vdd})
Vaon aon_src 0 {vdd_aon}

* core rail: range H brown-out 52 to 76 us, range L descent at 111 us and step at 114 us. the
* return from the VDDA dip reruns the bandgap's start-up, so its release may take up to 36 us
Vrail rail_src 0 pwl(0 1.2 52u 1.2 52.1u 0.95 76u 0.95 76.1u 1.2 111u 1.2 112u 0.9
+ 114u 0.9 114.1u 0.70 116u 0.70 116.1u 0.9)

* controls from the power controller at VDDA level
Vrange range_src 0 pwl(0 0 110u 0 110.05u {vdd})
Vpd pd_src 0 pwl(0 0 125u 0 125.05u {vdd} 128u {vdd} 128.05u 0)


.save v(aon_src) v(rst_n) v(vrail) v(xdut.vref) v(xdut.brown) v(xdut.unready)

.control
* a deck that runs the timer on transistors sets max_step
if $?max_step
  tran 10n 168u 0 $max_step
else
  * steps up to 50 ns, half a clock period; the timer in icarus keeps its own time
  tran 10n 168u 0 50n
end
let vdd_aon = 0
meas tran vdd_aon find v(aon_src) at=1u
let half = vdd_aon / 2
let n = 64

* power-up: reset held until unready falls, then N + 2 clocks, with vref settled
let t_unready = -1
let t_release = -1
let vref_final = -1
let vref_release = -1
let early_high = 9
meas tran t_unready when v(xdut.unready)=$&half fall=1
meas tran t_release when v(rst_n)=$&half rise=1
meas tran vref_final avg v(xdut.vref) from=49u to=52u
meas tran vref_release find v(xdut.vref) at=$&t_release
meas tran early_high max v(rst_n) from=0.5u to=$&t_unready
let cycles = (t_release - t_unready) / 100n
let ok_power = (t_release gt 0) * (t_release lt 50u) * (cycles gt n + 0.5) * (cycles lt n + 3.5)
let ok_power = ok_power * (abs(vref_release - vref_final) lt 0.01 * vref_final) * (early_high lt 0.2 * vdd_aon)

* range H brown-out: reset within 2 us, held through the VDDA dip
let t_cross_h = -1
let t_fall_h = -1
let dip_max = 9
meas tran t_cross_h when v(vrail)=1.080 fall=1
meas tran t_fall_h when v(rst_n)=$&half fall=1 td=52u
let t_held_h = t_fall_h + 50n
meas tran dip_max max v(rst_n) from=$&t_held_h to=76.5u
let delay_h = t_fall_h - t_cross_h
let ok_h = (t_cross_h gt 52u) * (delay_h gt 0) * (delay_h lt 2u) * (dip_max lt 0.2 * vdd_aon)

* recovery after the dip: brown and unready both low for the N + 2 clocks before the release,
* and one of them high within the 3 clocks before that. brown may pulse low while VDDA returns
* and the bandgap restarts, with unready still high.
let t_release_h = -1
let vref_release_h = -1
let brown_count_max = 9
let unready_count_max = 9
let brown_before_max = 0
let unready_before_max = 0
meas tran t_release_h when v(rst_n)=$&half rise=1 td=76u
if t_release_h gt 76u
  let count_from = t_release_h - (n + 0.5) * 100n
  let count_to = t_release_h - 20n
  let before_from = t_release_h - (n + 3.5) * 100n
  meas tran brown_count_max max v(xdut.brown) from=$&count_from to=$&count_to
  meas tran unready_count_max max v(xdut.unready) from=$&count_from to=$&count_to
  meas tran brown_before_max max v(xdut.brown) from=$&before_from to=$&count_from
  meas tran unready_before_max max v(xdut.unready) from=$&before_from to=$&count_from
  meas tran vref_release_h find v(xdut.vref) at=$&t_release_h
end
let ok_dip = (t_release_h gt 76u) * (t_release_h lt 110u)
let ok_dip = ok_dip * (brown_count_max lt half) * (unready_count_max lt half)
let ok_dip = ok_dip * (((brown_before_max gt half) + (unready_before_max gt half)) gt 0)
let ok_dip = ok_dip * (abs(vref_release_h - vref_final) lt 0.01 * vref_final)

* range L: no reset on the 0.9 V descent, then brown-out and recovery
let range_min = -1
let t_cross_l = -1
let t_fall_l = -1
let t_brown_l = -1
let t_release_l = -1
meas tran range_min min v(rst_n) from=110.5u to=114u
meas tran t_cross_l when v(vrail)=0.810 fall=1 td=114u
meas tran t_fall_l when v(rst_n)=$&half fall=1 td=114u
meas tran t_brown_l when v(xdut.brown)=$&half fall=1 td=116u
meas tran t_release_l when v(rst_n)=$&half rise=1 td=116u
let delay_l = t_fall_l - t_cross_l
let cycles_l = (t_release_l - t_brown_l) / 100n
let ok_l = (range_min gt 0.8 * vdd_aon) * (t_cross_l gt 114u) * (delay_l gt 0) * (delay_l lt 2u)
let ok_l = ok_l * (cycles_l gt n + 0.5) * (cycles_l lt n + 3.5) * (t_release_l lt 125u)

* power-down pulse: reset at once, released only with vref back within 1 %
let t_fall_pd = -1
let t_release_pd = -1
let vref_release_pd = -1
meas tran t_fall_pd when v(rst_n)=$&half fall=1 td=125u
meas tran t_release_pd when v(rst_n)=$&half rise=1 td=128u
if t_release_pd gt 128u
  meas tran vref_release_pd find v(xdut.vref) at=$&t_release_pd
end
let ok_pd = (t_fall_pd gt 125u) * (t_fall_pd lt 126u) * (t_release_pd gt 128u) * (t_release_pd lt 168u)
let ok_pd = ok_pd * (abs(vref_release_pd - vref_final) lt 0.01 * vref_final)

let pass = ok_power * ok_h * ok_dip * ok_l * ok_pd
print cycles delay_h delay_l cycles_l ok_power ok_h ok_dip ok_l ok_pd
print pass
.endc
