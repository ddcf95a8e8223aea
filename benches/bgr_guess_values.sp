* guessed node voltages of the running bias, core and bandgap amplifier at the temperature
* tguess, which each bench's control block sets from the run's temperature. each guess is
* linear in temperature about its value at 27 C. included by the name of this file alone,
* which ngspice finds beside the file that includes it.
.param tguess=27
.param vbe1={0.629-0.00143*(tguess-27)} vbe2={0.574-0.00166*(tguess-27)} vtop={0.836-0.0007*(tguess-27)}
.param vgsn={0.72-0.0005*(tguess-27)} vsgp={0.83-0.0006*(tguess-27)} vres={0.081*(tguess+273)/300}
.param vsgo={0.74-0.0007*(tguess-27)} vcasc={0.76-0.0006*(tguess-27)} vcasg={1.56-0.0012*(tguess-27)}
