* operating point of a running monitor at VDDA = vdda_start, with the rail good
* the bias and the core also solve at zero current, so their operating point is steered to
* the running state. these are ports of the blocks, none inside the bandgap amplifier.
.nodeset v(xdut.vbp)={vdda_start-0.83} v(xdut.vbn)=0.72
.nodeset v(xdut.vbg)=1.044 v(xdut.xbandgap.vx)=0.63 v(xdut.xbandgap.vy)=0.63
.nodeset v(xdut.vref)=0.600 v(xdut.vrdy)=1.028 v(xdut.bgok)={vdda_start}
.nodeset v(xdut.xrefdiv.code_supply)={vdda_start}

* the comparator holds rail_ok high, as a good rail requires
* a nodeset is released before the solution and lets the hysteresis loop settle at its
* balance point, with both tap switches of the range half on and rail_ok at mid-rail.
.ic v(xdut.rail_ok)={vdda_start}

Vaon_level aon_level 0 {vdd_aon}

.save v(aon_level) v(vdda) v(vrail) v(rst_n) v(xdut.brown) v(xdut.unready) v(xdut.vref)
.save v(xdut.bgok) v(xdut.ready) v(xdut.rail_ok)
