#!/bin/sh
# sigma of vbg at tt from the npn13G2 area mismatch alone, over fixed seeds 1..N
set -eu
count=${1:-30}
root=$(cd "$(dirname "$0")/.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
work=$(mktemp -d "${TMPDIR:-/tmp}/mc_npn.XXXXXX")
trap 'rm -rf "$work"' EXIT

cat > "$work/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
$(for osdi in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $osdi"; done)
INIT

# only the bipolar section carries mismatch
cat > "$work/deck.sp" <<DECK
bandgap npn mismatch
.lib $models/cornerMOShv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.lib $models/cornerHBT.lib hbt_typ_mismatch
.temp 27
* the sign-off runs' options. without gmin and the node capacitance, seed 51 stopped with
* 'timestep too small' at node pdb as the bias started
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 rshunt=1e12 itl1=400 gmin=1e-11 cshunt=1e-14
.include $root/analog/sentry_bias.sp
.include $root/analog/sentry_bgr_core.sp
.include $root/analog/sentry_bgr_amp.sp
.include $root/analog/sentry_bandgap.sp
.include $root/analog/sentry_ref_divider.sp
vdda vdda 0 pwl(0 0 10u 3.3)
vpd pd 0 0
xbias vdda 0 pd pdb vbp vbn bias_off sentry_bias
xbandgap vdda 0 pd vbp vbn bias_off 0 vbg bgok sentry_bandgap
xreference vdda 0 vbg pd pdb vbn 0 0 0 0 0 vref vrdy sentry_ref_divider

* each sample starts up from a VDDA ramp, because the core also has a zero-current operating point
.save v(vbg) v(bgok)
.control
let samples = 0 * vector($count) - 1
let k = 0
while k lt $count
  let seed = k + 1
  setseed \$&seed
  reset
  tran 100n 40u
  let settled = -1
  let flag = 0
  meas tran settled avg v(vbg) from=36u to=40u
  meas tran flag find v(bgok) at=40u
  * a failed run or a parked core leaves its sample below zero
  let const.samples[k] = settled * (flag gt 1) - (flag le 1)
  let k = k + 1
end
let vbg_mean_v = mean(samples)
let sigma_vbg_npn_mv = 1000 * sqrt(mean((samples - vbg_mean_v)^2))
let sigma_vbg_npn_pct = 100 * sigma_vbg_npn_mv / 1000 / vbg_mean_v
let lowest = vecmin(samples)
echo "vbg_mean_v = \$&vbg_mean_v"
echo "sigma_vbg_npn_mv = \$&sigma_vbg_npn_mv"
echo "sigma_vbg_npn_pct = \$&sigma_vbg_npn_pct"
echo "lowest_sample_v = \$&lowest"
.endc
.end
DECK

cd "$work"
SPICE_USERINIT_DIR="$work" ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log >&2; exit 1; }
grep -E '^(vbg_mean_v|sigma_vbg_npn_mv|sigma_vbg_npn_pct|lowest_sample_v) = ' run.log
lowest=$(sed -n 's/^lowest_sample_v = //p' run.log)
[ -n "$lowest" ] && awk -v v="$lowest" 'BEGIN { exit !(v > 0.5) }' ||
  { echo "error: a sample failed its operating point or parked at zero current" >&2; exit 1; }
