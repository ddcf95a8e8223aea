* whole-monitor harness: source impedances, the monitor, the hold pin and the reset load
* each bench defines the drives vdda_src, aon_src, rail_src, range_src and pd_src, and the
* timer's include brings the clock drive
Rdda vdda_src vdda 1
Raon aon_src vaon 1
Rrail rail_src vrail 1

* controls from the power controller at VDDA level
Rrange range_src range_l 1k
Rpd pd_src pd 1k

* hold select
Vhold hold_src 0 0
Rhold hold_src long_hold 1k

* trim pins left open as with blank fuses, so the pull-downs give code 00000. a bench that
* loads a code drives trim0 to trim4 through resistors of its own.
Ctrim4 trim4 0 20f
Ctrim3 trim3 0 20f
Ctrim2 trim2 0 20f
Ctrim1 trim1 0 20f
Ctrim0 trim0 0 20f

xdut vdda vaon 0 vrail range_l pd trim4 trim3 trim2 trim1 trim0 clk long_hold rst_n sentry_monitor

* reset load: one buffer and its wire
xrst_load rst_buf rst_n vaon 0 sg13g2_buf_1
Cwire_rst rst_n 0 20f
