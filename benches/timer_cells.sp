* sentry_timer on its sg13g2_stdcell transistors
* the benches that include it limit the step to 4 or 5 ns. without a limit, or without the 10 fF on
* every node that the spice options add, a clock edge can leave a NaN in the Newton solution,
* which ngspice carries into every retry until it stops with 'timestep too small'.
.include $ROOT/rtl/sentry_timer.spice

* the bench's clock source drives the clock pin through 50 ohm
Rclk clk_src clk 50
