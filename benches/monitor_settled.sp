* running analog part with VDDA and the rail already up
.param vdda_start={vdd}
.include $ROOT/benches/monitor_start.sp
.include $ROOT/benches/clock_aon.sp

* VDDA steady, range H, no power-down
Vdda vdda_src 0 {vdd}
Vrange range_src 0 0
Vpd pd_src 0 0
