onerail-sentry whole-monitor function bench, timer on transistors
.include $ROOT/benches/monitor_includes.sp
.include $ROOT/benches/timer_cells.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/monitor_harness.sp

* 10 MHz always-on clock
Vclk clk_src 0 pulse(0 {vdd_aon} 50n 1n 1n 49n 100n)

.control
set max_step = 5n
.endc

.include $ROOT/benches/function_sequence.sp
.end
