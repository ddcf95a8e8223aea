onerail-sentry always-on supply dipping to 0.5 V for 1 us, timer on transistors
* from 8 us VDD_AON dips to 0.5 V in 0.3 us for 1 us and returns in 0.3 us, after the first
* release near 7.5 us; the release comes near 17 us
.param t_event=8u t_off=8.3u v_off=0.5 t_back=9.3u t_up=9.6u t_end=18u
.include $ROOT/benches/aon_event.sp
.end
