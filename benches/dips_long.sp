onerail-sentry range H rail dips of 0.5 and 1 us, timer on transistors
* the 1 us dip, 130 mV under the trip, is a brown-out and must assert
.param d1=8u w1=500n must1=0 d2=17u w2=1u must2=1 t_end=26u
.include $ROOT/benches/rail_dips.sp
.end
