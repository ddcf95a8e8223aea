comparator through slow ramps and steps about the reference
* vinm sits at the corner's reference behind the reference string's source resistance, and
* vinp moves behind the rail string's. the ramps run at 0.6 mV/us, the speed of vsense in the
* trip sweep. the steps take 100 ns and end 10 mV and 80 mV past the reference.
.param vref_level=@VREF@ rate=0.6e3
.param r1={30u} r2={r1+40m/rate} r3={r2+5u} r4={r3+40m/rate}
.param s1={r4+5u} s2={s1+10u} s3={s2+10u} s4={s3+10u} s5={s4+10u} stop={s5+10u}
vsupply vdda_src 0 pwl(0 0 10u {vdd})
rsupply vdda_src vdda 1
vaon vaon 0 {vdd_aon}
vpd pd 0 0
vminus minus_src 0 {vref_level}
rminus minus_src vinm 250k
vplus plus_src 0 pwl(0 {vref_level+60m} {r1-5u} {vref_level+60m} {r1-1u} {vref_level+20m} {r1} {vref_level+20m}
+ {r2} {vref_level-20m} {r3} {vref_level-20m} {r4} {vref_level+20m}
+ {s1-4u} {vref_level+60m} {s1} {vref_level+60m} {s1+100n} {vref_level-10m}
+ {s2} {vref_level-10m} {s2+100n} {vref_level+10m}
+ {s3-4u} {vref_level+10m} {s3-3u} {vref_level+60m} {s3} {vref_level+60m} {s3+100n} {vref_level-80m}
+ {s4} {vref_level-80m} {s4+100n} {vref_level+80m} {s5} {vref_level+80m})
rplus plus_src vinp 300k
cplus vinp 0 0.1p
cminus vinm 0 0.3p

xbias vdda 0 pd pdb vbp vbn bias_off sentry_bias
xcomparator vdda 0 pd pdb vbp vbn vinp vinm rail_ok sentry_comparator
xshifter vdda vaon 0 rail_ok brown sentry_level_shifter

.tran 10n {stop} 0 50n

.control
save v(vdda) v(vinp) v(vinm) v(rail_ok)
run
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(vdda) v(vinp) v(vinm) v(rail_ok)
.endc
.end
