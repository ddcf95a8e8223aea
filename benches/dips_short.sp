onerail-sentry range H rail dips of 0.2 and 0.35 us, timer on transistors
.param d1=8u w1=200n must1=0 d2=10u w2=350n must2=0 t_end=18.5u
.include $ROOT/benches/rail_dips.sp
.end
