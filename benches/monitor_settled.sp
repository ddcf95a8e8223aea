* running analog part with VDDA and the rail up, for the benches with the timer on transistors
* their control block sets ngspice's transient operating point (optran) as the start: 80 us of
* power-up from 0 V on every node, with the supplies at their levels (rail dips) or ramped to
* them in 10 us (aon benches). VDD_AON is at 0 V then, so the timer's cells are unpowered, and
* the bench checks the state at t = 0 against its settled values.
.include $ROOT/benches/clock_aon.sp
Vaon_level aon_level 0 {vdd_aon}

.save v(aon_level) v(vdda) v(vrail) v(rst_n) v(xdut.brown) v(xdut.unready) v(xdut.vref)
.save v(xdut.bgok) v(xdut.ready) v(xdut.rail_ok)

* VDDA steady, range H, no power-down
Vdda vdda_src 0 {vdd}
Vrange range_src 0 0
Vpd pd_src 0 0
