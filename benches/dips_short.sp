onerail-sentry range H rail dips of 0.2 and 0.35 us, timer on transistors
* the second dip comes after the whole count that the first may start, as in dips_long: a
* first dip that asserts near 8.1 us is released near 15 us, before the first window ends at
* 16.7 us, and a second one that asserts is released near 24 us, before the run ends
.param d1=8u w1=200n must1=0 d2=17u w2=350n must2=0 t_end=26u
.include $ROOT/benches/rail_dips.sp
.end
