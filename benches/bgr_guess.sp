* starting point of the bias, core and bandgap amplifier operating point
* the core also has a zero-current solution, and newton only reaches the working one from
* within tens of mV of each junction, so the guesses follow the run's temperature, which
* the control block sets through tguess. the amplifier's output stage (n1, c1) is left to
* each bench, because it sits at a rail when the loop is open.
.include bgr_guess_values.sp
.nodeset v(vx)={vbe1} v(vy)={vbe1} v(xcore.t)={vtop} v(xcore.q2)={vbe2}
.nodeset v(vbp)={vdd-vsgp} v(vbn)={vgsn} v(xbias.rs)={vres} v(bias_off)=0.01 v(xbias.su1)={vdd} v(pdb)={vdd}
.nodeset v(xamp.sb)={vdd-0.02} v(xamp.sns)={vdd-0.04} v(xamp.sk)=0.05 v(xamp.st)=0 v(xamp.run)={vdd}
.nodeset v(xamp.rp)={vdd} v(xamp.si)=0 v(xamp.dly)={vdd} v(xamp.dlyb)=0 v(xamp.bpok)={vdd} v(bgok)={vdd}
.nodeset v(xamp.bpok_b)=0 v(xamp.bpok_buffered)={vdd} v(xamp.vdda_low_b)={vdd}
