* sentry_timer as its mapped gate netlist in icarus, for the long analog benches
.subckt sentry_timer clk long_hold brown unready rst_n vaon vss
.model timer_in adc_bridge in_low={0.5*vdd_aon} in_high={0.5*vdd_aon}
.model timer_out dac_bridge out_low=0 out_high={vdd_aon} t_rise=0.2n t_fall=0.2n
.model timer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/timer/sentry_timer.vvp"]

* input pins of the mapped cells
Cpin_clk clk vss 3f
Cpin_hold long_hold vss 3f
Cpin_brown brown vss 6f
Cpin_unready unready vss 6f

ain [clk long_hold brown unready] [clk_d hold_d brown_d unready_d] timer_in
alogic [clk_d hold_d brown_d unready_d] [rst_n_d] timer_logic
aout [rst_n_d] [rst_n] timer_out
.ends sentry_timer
