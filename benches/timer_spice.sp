sentry_timer release count on the mapped standard cells
.include $ROOT/rtl/sentry_timer.spice
.include sg13g2_stdcell.spice
* backward euler integration
* with trap or second-order gear the flops stop at a clock edge with timestep too small
* (trouble with node clk), whatever the source impedance or clock shape.
.option method=gear maxord=1 reltol=1e-3

vaon vaon 0 {vdd_aon}
vclock clock_source 0 pulse(0 {vdd_aon} 50n 1n 1n 49n 100n)
rclock clock_source clk 1k
cwire_clk clk 0 20f
vunready unready_source 0 pwl(0 {vdd_aon} 0.33u {vdd_aon} 0.331u 0)
runready unready_source unready 1k
rbrown brown 0 1k
rhold long_hold 0 1k

xtimer clk long_hold brown unready rst_n vaon 0 sentry_timer

.control
save v(unready) v(rst_n) v(vaon)
tran 1n 7.2u
let half = v(vaon)[0] / 2

* failed measures keep their preset values and give a failing count
let t_fall = 0
let t_rise = 1
meas tran t_fall when v(unready)=$&half fall=1
meas tran t_rise when v(rst_n)=$&half rise=1
let release_cycles = (t_rise - t_fall) / 100n
echo release_cycles = $&release_cycles
.endc
.end
