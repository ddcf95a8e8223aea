onerail-sentry always-on supply dropping to 0 V for 2 us, timer on transistors
* from 8 us VDD_AON falls to 0 V in 1 us, stays off for 2 us and returns in 1 us, after the first
* release near 7.5 us; the release comes near 19 us
.param t_event=8u t_off=9u v_off=0 t_back=11u t_up=12u t_end=19.8u
.include $ROOT/benches/aon_event.sp
.end
