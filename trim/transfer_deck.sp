reference string and tap tree alone, the 32 codes
* vbg, the bias for the pin pull-downs and the pins come from sources at the corner's supply
vsupply vdda 0 {vdd}
vbandgap vbg 0 1.0423
vpd pd 0 0
vpdb pdb 0 {vdd}
vbias vbn 0 0.72
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xreference vdda 0 vbg pd pdb vbn trim4 trim3 trim2 trim1 trim0 vref vrdy sentry_ref_divider
* the comparator's input as load
cload vref 0 0.1p

.control
* taps in index order, code = index - 16, so trim4 is the inverted top bit of the index
let ratios = vector(32) * 0 - 1
let index = 0
while index lt 32
  let level4 = @SUPPLY@ * (1 - floor(index / 16))
  let level3 = @SUPPLY@ * (floor(index / 8) - 2 * floor(index / 16))
  let level2 = @SUPPLY@ * (floor(index / 4) - 2 * floor(index / 8))
  let level1 = @SUPPLY@ * (floor(index / 2) - 2 * floor(index / 4))
  let level0 = @SUPPLY@ * (index - 2 * floor(index / 2))
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  let const.ratios[index] = v(vref) / v(vbg)
  let const.index = index + 1
end
let tap = 0
while tap lt 32
  let value = ratios[tap]
  echo "ratio_$&tap = $&value"
  let tap = tap + 1
end
.endc
.end
