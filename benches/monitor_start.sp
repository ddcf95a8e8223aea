* start of a whole-monitor bench from 0 V of VDDA
* with the vdda-good flag into the bandgap amplifier, the running monitor's operating point
* was no longer found from guesses at every corner (see the design notes), while the
* operating point with VDDA at 0 V has one solution. each bench ramps VDDA from 0 V to its
* first level from t = 0 (in 2 us, or in 10 us where the bench says so), the monitor powers up
* through its own start-up, and the bench places its events from t0 on (the iq bench from a
* power-down first) and checks that the reset was released and vref had settled by then. the
* slowest corner releases about 45 us in.
.param t0=50u

* with the default charge tolerance, the ramp stopped with 'timestep too small' in an npn13G2
* of the extracted core at tt, about 1 us after VDDA reached its level
.option chgtol=1e-16
.csparam t_zero={t0}
Vaon_level aon_level 0 {vdd_aon}

.save v(aon_level) v(vdda) v(vrail) v(rst_n) v(xdut.brown) v(xdut.unready) v(xdut.vref)
.save v(xdut.bgok) v(xdut.ready) v(xdut.rail_ok)
