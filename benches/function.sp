onerail-sentry whole-monitor function bench
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/rtl/sentry_timer.spice
.include sg13g2_stdcell.spice

* supplies, with a 3.3 V (or corner) to 1.8 V dip of VDDA from 155 us
Vdda vdda_src 0 pwl(0 0 10u {vdd} 155u {vdd} 155.1u 1.8 175u 1.8 175.1u {vdd})
Rdda vdda_src vdda 1
Vaon aon_src 0 pwl(0 0 2u {vdd_aon})
Raon aon_src vaon 1

* core rail: range H step, range L descent and step, then 0.95 V
Vrail rail_src 0 pwl(0 1.2 60u 1.2 60.1u 0.95 68u 0.95 68.1u 1.2 79u 1.2 80u 0.9
+ 86u 0.9 86.1u 0.70 94u 0.70 94.1u 0.9 150u 0.9 150.1u 0.95)
Rrail rail_src vrail 1

* controls from the power controller at VDDA level
Vrange range_src 0 pwl(0 0 78u 0 78.05u {vdd} 152u {vdd} 152.05u 0)
Rrange range_src range_l 1k
Vpd pd_src 0 pwl(0 0 105u 0 105.05u {vdd} 108u {vdd} 108.05u 0)
Rpd pd_src pd 1k

* 10 MHz always-on clock and hold select
Vclk clk_src 0 pulse(0 {vdd_aon} 50n 1n 1n 49n 100n)
Rclk clk_src clk 50
Vhold hold_src 0 0
Rhold hold_src long_hold 1k

xdut vdda vaon 0 vrail range_l pd clk long_hold rst_n sentry_monitor

* reset load: one buffer and its wire
xrst_load rst_buf rst_n vaon 0 sg13g2_buf_1
Cwire_rst rst_n 0 20f

.save v(aon_src) v(rst_n) v(vrail) v(xdut.vref) v(xdut.brown) v(xdut.unready) v(pd)

.control
tran 10n 190u
let vdd_aon = 0
meas tran vdd_aon find v(aon_src) at=3u
let half = vdd_aon / 2
let n = 64
let t_unready = -1
let t_release = -1
let vref_final = -1
let vref_release = -1
let early_high = 9
let t_cross_h = -1
let t_fall_h = -1
let t_brown_h = -1
let t_release_h = -1
let range_min = -1
let t_cross_l = -1
let t_fall_l = -1
let t_brown_l = -1
let t_release_l = -1
let t_fall_pd = -1
let t_release_pd = -1
let vref_final_pd = -1
let vref_release_pd = -1
let dip_max = 9

* power-up release
meas tran t_unready when v(xdut.unready)=$&half fall=1
meas tran t_release when v(rst_n)=$&half rise=1
meas tran vref_final find v(xdut.vref) at=59u
meas tran vref_release find v(xdut.vref) at=$&t_release
meas tran early_high max v(rst_n) from=1u to=$&t_unready
let cycles = (t_release - t_unready) / 100n
let ok_power = (t_release gt 0) * (t_release lt 58u) * (cycles gt n + 0.5) * (cycles lt n + 3.5)
let ok_power = ok_power * (abs(vref_release - vref_final) lt 0.01 * vref_final) * (early_high lt 0.2 * vdd_aon)

* range H brown-out and recovery
meas tran t_cross_h when v(vrail)=1.080 fall=1
meas tran t_fall_h when v(rst_n)=$&half fall=1 td=60u
meas tran t_brown_h when v(xdut.brown)=$&half fall=1 td=68u
meas tran t_release_h when v(rst_n)=$&half rise=1 td=68u
let delay_h = t_fall_h - t_cross_h
let cycles_h = (t_release_h - t_brown_h) / 100n
let ok_h = (t_cross_h gt 60u) * (delay_h gt 0) * (delay_h lt 2u) * (cycles_h gt n + 0.5) * (cycles_h lt n + 3.5)

* range L: no reset on the 0.9 V descent, then brown-out and recovery
meas tran range_min min v(rst_n) from=77u to=86u
meas tran t_cross_l when v(vrail)=0.810 fall=1 td=86u
meas tran t_fall_l when v(rst_n)=$&half fall=1 td=86u
meas tran t_brown_l when v(xdut.brown)=$&half fall=1 td=94u
meas tran t_release_l when v(rst_n)=$&half rise=1 td=94u
let delay_l = t_fall_l - t_cross_l
let cycles_l = (t_release_l - t_brown_l) / 100n
let ok_l = (range_min gt 0.8 * vdd_aon) * (t_cross_l gt 86u) * (delay_l gt 0) * (delay_l lt 2u)
let ok_l = ok_l * (cycles_l gt n + 0.5) * (cycles_l lt n + 3.5)

* power-down pulse: release only once vref is back within 1 %
meas tran t_fall_pd when v(rst_n)=$&half fall=1 td=105u
meas tran t_release_pd when v(rst_n)=$&half rise=1 td=108u
meas tran vref_final_pd find v(xdut.vref) at=149u
meas tran vref_release_pd find v(xdut.vref) at=$&t_release_pd
let ok_pd = (t_fall_pd gt 105u) * (t_fall_pd lt 107u) * (t_release_pd gt 108u) * (t_release_pd lt 149u)
let ok_pd = ok_pd * (abs(vref_release_pd - vref_final_pd) lt 0.01 * vref_final_pd)

* VDDA dip to 1.8 V with the rail at 0.95 V on range H: reset held throughout
meas tran dip_max max v(rst_n) from=154u to=190u
let ok_dip = dip_max lt 0.2 * vdd_aon

let pass = ok_power * ok_h * ok_l * ok_pd * ok_dip
print cycles delay_h cycles_h delay_l cycles_l ok_power ok_h ok_l ok_pd ok_dip
print pass
.endc
.end
