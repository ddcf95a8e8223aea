* starting point of the bias, core and bandgap amplifier operating point
* the core also has a zero-current solution, and newton only reaches the working one from
* within tens of mV of each junction, so the guesses follow the run's temperature, which
* the control block sets through tguess. the amplifier's output stage (n1, c1) is left to
* each bench, because it sits at a rail when the loop is open.
.param tguess=27
.param vbe1={0.629-0.00143*(tguess-27)} vbe2={0.574-0.00166*(tguess-27)} vtop={0.836-0.0007*(tguess-27)}
.param vgsn={0.72-0.0005*(tguess-27)} vsgp={0.83-0.0006*(tguess-27)} vres={0.081*(tguess+273)/300}
.param vsgo={0.74-0.0007*(tguess-27)} vcasc={0.76-0.0006*(tguess-27)} vcasg={1.56-0.0012*(tguess-27)}
.nodeset v(vx)={vbe1} v(vy)={vbe1} v(xcore.t)={vtop} v(xcore.q2)={vbe2}
.nodeset v(vbp)={vdd-vsgp} v(vbn)={vgsn} v(xbias.rs)={vres} v(xbias.st)=0.01 v(xbias.su1)={vdd} v(pdb)={vdd}
.nodeset v(xamp.sb)={vdd-0.02} v(xamp.sns)={vdd-0.04} v(xamp.sk)=0.05 v(xamp.st)=0 v(xamp.run)={vdd}
.nodeset v(xamp.rp)={vdd} v(xamp.si)=0 v(xamp.dly)={vdd} v(xamp.dlyb)=0 v(xamp.bpok)={vdd} v(bgok)={vdd}
.nodeset v(xamp.bpok_b)=0 v(xamp.bpok_buffered)={vdd}
