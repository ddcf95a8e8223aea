* onerail-sentry brown-out monitor, top level
.subckt sentry_monitor vdda vaon vss vrail range_l pd trim4 trim3 trim2 trim1 trim0 clk long_hold rst_n

* bias and reference
xbias vdda vss pd pdb vbp vbn bias_off sentry_bias
xbandgap vdda vss pd vbp vbn bias_off vdda_low vbg bgok sentry_bandgap
xrefdiv vdda vss vbg pd pdb vbn trim4 trim3 trim2 trim1 trim0 vref vrdy sentry_ref_divider

* rail sense
xraildiv vdda vss vrail pdb range_l rail_ok vsense sentry_rail_divider
xcomparator vdda vss pd pdb vbp vbn vsense vref rail_ok sentry_comparator

* ready qualifier
xready vdda vss vaon pd vbp vbn vrdy bgok ready rst_n vdda_low sentry_ready

* into the always-on domain
xshift_brown vdda vaon vss rail_ok brown sentry_level_shifter
xshift_unready vdda vaon vss ready unready sentry_level_shifter
xtimer clk long_hold brown unready rst_n vaon vss sentry_timer

* wire loads between the analog core and the timer
Cwire_brown brown vss 20f
Cwire_unready unready vss 20f
.ends sentry_monitor
