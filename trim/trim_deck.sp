trim search on the analog path
.option reltol=1e-4 chgtol=1e-16

* run settings, changed between runs by the control block
* mode 0 sweeps the rail through the falling windows with the code on b4..b0, and mode 1
* ends 2 us into the settled start, before the rail moves
.param mode=0 b4=0 b3=0 b2=0 b1=0 b0=0 with_l=1

* rail timeline, a falling window on range H, then range L
* a move at fast kicks vref through the comparator's input pair for about 10 us, so the
* rail waits for hold at the top of each window
.param settle=5u slow=15e3 fast=1e5 hold=0
.param h_hi=1.155 h_lo=1.0 l_hi=0.87 l_lo=0.75
.param t1={settle} t2={t1+(1.2-h_hi)/fast} t3={t2+hold+(h_hi-h_lo)/slow} t4={t3+(1.2-h_lo)/fast}
.param t5={t4+4u} t6={t5+(1.2-l_hi)/fast} t7={t6+hold+(l_hi-l_lo)/slow}
.param tstop={mode > 0.5 ? 2u : (with_l > 0.5 ? t7+1u : t3+1u)}

* supplies, settled from the start
vsupply vdda 0 {vdd}
vaon vaon 0 {vdd_aon}

* controls at vdda level, with pin and wire load
vpd pd_drive 0 0
rpd pd_drive pd 1k
cpd pd 0 50f
vrange range_drive 0 pwl(0 0 {t4+2u} 0 {t4+2.01u} {vdd})
rrange range_drive range_l 10k
crange range_l 0 50f

* rail, 10 ohm source
vrail rail_drive 0 pwl(0 1.2 {t1} 1.2 {t2} {h_hi} {t2+hold} {h_hi} {t3} {h_lo} {t4} 1.2 {t5} 1.2 {t6} {l_hi}
+ {t6+hold} {l_hi} {t7} {l_lo})
rrail rail_drive vrail 10

* trim pins, 1 kohm and 50 fF each
vtrim4 trim4_drive 0 {vdd*b4}
vtrim3 trim3_drive 0 {vdd*b3}
vtrim2 trim2_drive 0 {vdd*b2}
vtrim1 trim1_drive 0 {vdd*b1}
vtrim0 trim0_drive 0 {vdd*b0}
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
ctrim4 trim4 0 50f
ctrim3 trim3 0 50f
ctrim2 trim2 0 50f
ctrim1 trim1 0 50f
ctrim0 trim0 0 50f

* analog path
xbias vdda 0 pd pdb vbp vbn bias_off sentry_bias
xamp vdda 0 pd vbp vbn bias_off 0 vy vx vbg bgok sentry_bgr_amp
xcore vbg vx vy 0 sentry_bgr_core
cwire_vbg vbg 0 0.5p
xreference vdda 0 vbg pd pdb vbn trim4 trim3 trim2 trim1 trim0 vref vrdy sentry_ref_divider
xrail vdda 0 vrail pdb range_l rail_ok vsense sentry_rail_divider
xcomparator vdda 0 pd pdb vbp vbn vsense vref rail_ok sentry_comparator
xshifter vdda vaon 0 rail_ok brown sentry_level_shifter

* operating point of the running path
* the bias and the core also solve at zero current, so the guesses follow the run's
* temperature, and the comparator starts with the rail good. where Newton iteration and gmin
* stepping from the guesses fail, the run starts from a power-up that the control block sets
* (optran after each reset): every node at 0 V, the supplies ramped up in 10 us and 60 us more
* to settle, which ngspice notes as 'Ramptime enabled'. source stepping is off. from the guesses
* alone, mismatch sample 5 at ss_hot found no operating point at 125 C, and ngspice's own
* fallback, 10 us from the failed state, stopped with 'timestep too small'.
.include @ROOT@/benches/bgr_guess.sp
.nodeset v(vbg)=1.04 v(xamp.n1)={vdd-vsgo} v(xamp.c1)={vcasc} v(vref)=0.6
.ic v(rail_ok)={vdd}

.tran 100n {tstop}

.control
save v(vrail) v(rail_ok) v(range_l) v(vdda) v(vref) v(vbg)
save i(vtrim4) i(vtrim3) i(vtrim2) i(vtrim1) i(vtrim0)
set wr_singlescale
set wr_vecnames

* the coarse pass finds each falling crossing at 15 mV/us, where the comparator reads up to
* 7 mV late. the fine pass sweeps a 14 mV window on the late side at 1 mV/us.
* values that must outlive each run live in the const plot
* every reset reloads the circuit and clears optran, so each run sets it again after its reset.
* a sweep whose vref still moves by 0.1 % between 1 and 4.9 us, before the rail moves, gives no
* trip, so a start that missed the running state cannot pass
let fall_h = -1
let fall_l = -1
let vref_start = -1
let untrimmed_h_v = -1
let code = -1
let word = -1
let bit4 = -1
let bit3 = -1
let bit2 = -1
let bit1 = -1
let bit0 = -1
let trimmed_h_v = -1
let trimmed_l_v = -1
let vref_end = -1

* untrimmed range H trip, production test conditions
alterparam vdd=3.3
alterparam with_l=0
foreach pass 1 2
  if $pass = 2
    if fall_h < 0
      break
    end
    let edge = fall_h + 12m
    alterparam h_hi = $&edge
    let edge = fall_h - 2m
    alterparam h_lo = $&edge
    alterparam slow = 1e3
    alterparam hold = 15e-6
  end
  alterparam tguess=27
  reset
  optran 1 1 0 100n 70u 10u
  option temp=27
  run
  let found = -1
  let start = 0
  let early = -1
  let late = 9
  meas tran start when v(vrail)=1.19 fall=1
  meas tran found find v(vrail) when v(rail_ok)=1.65 fall=1 td=$&start
  meas tran early find v(vref) at=1u
  meas tran late find v(vref) at=4.9u
  let const.fall_h = found
  if (start = 0) | (abs(late / early - 1) > 1e-3)
    let const.fall_h = -1
  end
end
let const.untrimmed_h_v = fall_h

* start-up of the first conditions, compared with a last run below
alterparam mode=1
alterparam tguess=27
reset
optran 1 1 0 100n 70u 10u
option temp=27
run
let probe = -1
meas tran probe find v(vref) at=1.9u
let const.vref_start = probe
alterparam mode=0
echo "untrimmed_h_v = $&untrimmed_h_v"
echo "vref_start_v = $&vref_start"

* code for the nominal 1.080 V, two's complement, clamped to -16 .. 15
let const.code = floor((1.080 / untrimmed_h_v - 1) / @STEP@ + 0.5)
if code > 15
  let const.code = 15
end
if code < -16
  let const.code = -16
end
if untrimmed_h_v < 0
  let const.code = 0
end
let const.word = code + 32 * (code lt 0)
let const.bit4 = floor(word / 16)
let const.bit3 = floor(word / 8) - 2 * floor(word / 16)
let const.bit2 = floor(word / 4) - 2 * floor(word / 8)
let const.bit1 = floor(word / 2) - 2 * floor(word / 4)
let const.bit0 = word - 2 * floor(word / 2)
echo "code = $&code"
alterparam b4 = $&bit4
alterparam b3 = $&bit3
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0

* trimmed trips at the corner's own temperature and supply
alterparam vdd=@SUPPLY@
alterparam with_l=1
alterparam h_hi=1.155
alterparam h_lo=1.0
alterparam slow=15e3
alterparam hold=0
let const.fall_h = -1
foreach pass 1 2
  if $pass = 2
    if (fall_h < 0) | (fall_l < 0)
      break
    end
    let edge = fall_h + 12m
    alterparam h_hi = $&edge
    let edge = fall_h - 2m
    alterparam h_lo = $&edge
    let edge = fall_l + 12m
    alterparam l_hi = $&edge
    let edge = fall_l - 2m
    alterparam l_lo = $&edge
    alterparam slow = 1e3
    alterparam hold = 15e-6
  end
  alterparam tguess=@CELSIUS@
  reset
  optran 1 1 0 100n 70u 10u
  option temp=@CELSIUS@
  run
  let half = @SUPPLY@ / 2
  let found_h = -1
  let found_l = -1
  let start_h = 0
  let start_l = 0
  let early = -1
  let late = 9
  meas tran early find v(vref) at=1u
  meas tran late find v(vref) at=4.9u
  meas tran start_h when v(vrail)=1.19 fall=1
  meas tran start_l when v(range_l)=$&half rise=1
  meas tran found_h find v(vrail) when v(rail_ok)=$&half fall=1 td=$&start_h
  meas tran found_l find v(vrail) when v(rail_ok)=$&half fall=1 td=$&start_l
  let const.fall_h = found_h
  let const.fall_l = found_l
  if (start_h = 0) | (start_l = 0) | (abs(late / early - 1) > 1e-3)
    let const.fall_h = -1
    let const.fall_l = -1
  end
end
let const.trimmed_h_v = fall_h
let const.trimmed_l_v = fall_l
echo "trimmed_h_v = $&trimmed_h_v"
echo "trimmed_l_v = $&trimmed_l_v"

* pull-downs of the trim pins, every pin driven high at the corner's own temperature and supply
alterparam mode=1
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
alterparam tguess=@CELSIUS@
reset
optran 1 1 0 100n 70u 10u
option temp=@CELSIUS@
run
* a measure that finds nothing leaves -1 A, which reads as 1e9 nA
let pin_current_na = 0
foreach bit 4 3 2 1 0
  let drawn = -1
  meas tran drawn avg i(vtrim$bit) from=1.5u to=1.9u
  let drawn = -1e9 * drawn
  if drawn > pin_current_na
    let pin_current_na = drawn
  end
end
echo "pin_current_na = $&pin_current_na"

* the start-up run again, to show that the mismatch draw survived the temperature changes
alterparam mode=1
alterparam vdd=3.3
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
alterparam tguess=27
reset
optran 1 1 0 100n 70u 10u
option temp=27
run
let probe = -1
meas tran probe find v(vref) at=1.9u
let const.vref_end = probe
echo "vref_end_v = $&vref_end"
.endc
.end
