* sentry_timer as its mapped gate netlist in icarus, for the long analog benches
.subckt sentry_timer clk long_hold brown unready rst_n vaon vss
.model timer_in adc_bridge in_low={0.5*vdd_aon} in_high={0.5*vdd_aon}
.model timer_out dac_bridge out_low=0 out_high={vdd_aon} t_rise=0.2n t_fall=0.2n
.model timer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/timer/sentry_timer.vvp"]

* input pins of the mapped cells
Cpin_hold long_hold vss 3f
Cpin_brown brown vss 6f
Cpin_unready unready vss 6f

ain [long_hold brown unready] [hold_d brown_d unready_d] timer_in
alogic [clk hold_d brown_d unready_d] [rst_n_d] timer_logic
aout [rst_n_d] [rst_n] timer_out
.ends sentry_timer

* 10 MHz always-on clock, made in the digital domain
* with the timer in icarus the clock reaches no analog node. a clock source in ngspice set
* breakpoints that more than tripled the time points of every run.
.model clock_10mhz d_osc cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n
Vclock_control clock_control 0 0
aclock clock_control clk clock_10mhz
