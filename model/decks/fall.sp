falling trips of both ranges and of range H at trim codes 01111 and 10000 on the analog path
* the rail sweeps each falling window at slow (V/s) after a settled start, and moves at
* fast in between. the range and the code change with the rail good, at 1.2 V.
* a move at fast kicks vref by about 2.5 mV through the comparator's input pair, and it
* takes about 10 us to settle, so the rail waits for hold at the top of each window.
.param settle=10u slow=@SLOW@ fast=1e5 hold=@HOLD@
.param h_hi=@H_HI@ h_lo=@H_LO@ l_hi=@L_HI@ l_lo=@L_LO@
.param p_hi=@P_HI@ p_lo=@P_LO@ m_hi=@M_HI@ m_lo=@M_LO@
.param t1={settle} t2={t1+(1.2-h_hi)/fast} t3={t2+hold+(h_hi-h_lo)/slow} t4={t3+(1.2-h_lo)/fast}
.param t5={t4+4u} t6={t5+(1.2-l_hi)/fast} t7={t6+hold+(l_hi-l_lo)/slow} t8={t7+(1.2-l_lo)/fast}
.param t9={t8+6u} t10={t9+(1.2-p_hi)/fast} t11={t10+hold+(p_hi-p_lo)/slow} t12={t11+(1.2-p_lo)/fast}
.param t13={t12+4u} t14={t13+(1.2-m_hi)/fast} t15={t14+hold+(m_hi-m_lo)/slow} stop={t15+1u}
vsupply vdda 0 {vdd}
vaon vaon 0 {vdd_aon}
vpd pd_src 0 0
rpd pd_src pd 1k
cpd pd 0 50f
vrange range_src 0 pwl(0 0 {t4+2u} 0 {t4+2.01u} {vdd} {t8+2u} {vdd} {t8+2.01u} 0)
rrange range_src range_l 10k
crange range_l 0 50f
vrail rail_src 0 pwl(0 1.2 {t1} 1.2 {t2} {h_hi} {t2+hold} {h_hi} {t3} {h_lo} {t4} 1.2 {t5} 1.2 {t6} {l_hi}
+ {t6+hold} {l_hi} {t7} {l_lo} {t8} 1.2 {t9} 1.2 {t10} {p_hi} {t10+hold} {p_hi} {t11} {p_lo} {t12} 1.2
+ {t13} 1.2 {t14} {m_hi} {t14+hold} {m_hi} {t15} {m_lo})
rrail rail_src vrail 10

* trim pins, code 00000, then 01111 and 10000
vsign sign_src 0 pwl(0 0 {t12+2u} 0 {t12+2.01u} {vdd})
vlow low_src 0 pwl(0 0 {t8+4u} 0 {t8+4.01u} {vdd} {t12+2u} {vdd} {t12+2.01u} 0)
rtrim4 sign_src trim4 1k
rtrim3 low_src trim3 1k
rtrim2 low_src trim2 1k
rtrim1 low_src trim1 1k
rtrim0 low_src trim0 1k
ctrim4 trim4 0 50f
ctrim3 trim3 0 50f
ctrim2 trim2 0 50f
ctrim1 trim1 0 50f
ctrim0 trim0 0 50f

xbias vdda 0 pd pdb vbp vbn bias_off sentry_bias
xamp vdda 0 pd vbp vbn bias_off 0 vy vx vbg bgok sentry_bgr_amp
xcore vbg vx vy 0 sentry_bgr_core
cwire_vbg vbg 0 0.5p
xreference vdda 0 vbg pd pdb vbn trim4 trim3 trim2 trim1 trim0 vref vrdy sentry_ref_divider
xrail vdda 0 vrail pdb range_l rail_ok vsense sentry_rail_divider
xcomparator vdda 0 pd pdb vbp vbn vsense vref rail_ok sentry_comparator
xshifter vdda vaon 0 rail_ok brown sentry_level_shifter

* operating point of the running path, with guesses that follow the run's temperature
.include $ROOT/benches/bgr_guess.sp
.nodeset v(vbg)=1.04 v(xamp.n1)={vdd-vsgo} v(xamp.c1)={vcasc} v(vref)=0.6
.nodeset v(xreference.code_supply)={vdd}
.ic v(rail_ok)={vdd}

.tran 100n {stop}

.control
save v(vdda) v(vrail) v(rail_ok) v(range_l) v(vref) v(trim4) v(trim0)
alterparam tguess=@CELSIUS@
reset
run
set wr_singlescale
set wr_vecnames
wrdata fall.txt v(vdda) v(vrail) v(rail_ok) v(range_l) v(vref) v(trim4) v(trim0)
.endc
.end
