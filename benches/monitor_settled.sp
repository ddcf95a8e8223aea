* running analog part with VDDA and the rail up, for the benches with the timer on transistors
* their control block sets ngspice's transient operating point (optran) as the start: 80 us of
* power-up from 0 V on every node, with the supplies at their levels (rail dips) or ramped to
* them in 10 us (aon benches). VDD_AON is at 0 V then, so the timer's cells are unpowered, and
* the bench checks the state at t = 0 against its settled values.

* charge tolerance as in the ramp starts of the other whole-monitor benches. with the default,
* that power-up stopped with 'timestep too small' in an npn13G2 of the core at tt, in the aon
* benches once the power-down holds were added and in the rail-dip benches once the
* comparator's holds took pdb; a shorter power-up step got aon_dip through it only to stop the
* same way at 9.4 us. the runs take longer with it (aon_return 790 s at tt, against 440 s with
* the shorter step).
.option chgtol=1e-16
.include $ROOT/benches/clock_aon.sp
Vaon_level aon_level 0 {vdd_aon}

.save v(aon_level) v(vdda) v(vrail) v(rst_n) v(xdut.brown) v(xdut.unready) v(xdut.vref)
.save v(xdut.bgok) v(xdut.ready) v(xdut.rail_ok)

* VDDA steady, range H, no power-down
Vdda vdda_src 0 {vdd}
Vrange range_src 0 0
Vpd pd_src 0 0
