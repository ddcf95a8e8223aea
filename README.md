# onerail-sentry

onerail-sentry is a dual-range brown-out monitor for the core rail of an application processor on
IHP SG13G2. It holds reset while the 1.2 V rail is below 1.080 V (range H), or below 0.810 V at the
0.9 V low-voltage point (range L), with untrimmed falling thresholds set by a bandgap reference.
The analog part runs from the always-on supply VDDA (2.7 to 3.6 V) on sg13_hv devices. A
reset-release timer on sg13g2_stdcell in the 1.2 V always-on domain releases reset 64 or 1024
clock cycles after the rail is good and the reference is ready.

```
 VDDA domain                                                                VDD_AON domain
 pd --> bias --> bgr_amp --> vbg --> ref_divider --> vref --> comparator --> rail_ok --> shifter --> brown ---> timer --> rst_n
       (beta     (two-stage   |       (rhigh)       +-> vrdy --> ready ----> ready ----> shifter --> unready -+    ^     ^
        mult.)    Miller)     +-- bgr_core (npn13G2 8:64, R0 to R3)   ^ bias, start-up off,                  clk, long_hold |
 vrail --> rail_divider (range taps, hysteresis taps) --> vsense --> comparator   VDDA good, VDD_AON good      hold (open drain)
```

The design rests on two techniques. The bandgap is the R0 summed-current variant of the op-amp
bandgap (Design of a Bandgap Reference Voltage Source for D/A Converter Circuit, section on the
reference voltage generation circuit): R0 carries the sum of both branch currents, so
VBG = VBE1 + A VT with A = ln(8) (R1 + 2 R0) / R3, on an 8:64 array of separate npn13G2 instances
laid out in common centroid. Hysteresis comes from switching between zero-current taps of the rail
string, so the tap switches carry no DC current and add no error to the trip.

The bandgap's Miller capacitor goes into the source of an NMOS cascode of the amplifier's first
stage. That node does not move with VDDA. In block runs of the bandgap and reference string made
during design (schematic, tt, ss_cold and ff_cold) the reference stayed within 0.3 % of its
settled value while VDDA drooped at 30 V/ms, and the vdda_droop bench holds the reset through that
droop at every corner. The ready detector holds rst_n low through two VDDA-driven open-drain
pull-downs while the monitor is not ready or VDD_AON is below its threshold, so the timer's flops
cannot release the reset while VDD_AON is too low to clear them.

The bandgap core is drawn in Magic by `layout/draw_bgr_core.py` from the kit's npn13G2 cell and
rppd units (R0 : R1 : R2 : R3 = 15 : 30 : 30 : 8 units of 1 by 13 um, one shorted dummy at each end,
Q1 at the centre of a 9 by 8 array). Its schematic is generated from the same unit file, and every
bench that includes the core simulates its extracted netlist.

![bandgap core layout](doc/bgr_core_layout.png)

## Ports

| port | direction | domain | function |
|---|---|---|---|
| vdda | supply | 2.7 to 3.6 V | analog supply, always on |
| vaon | supply | 1.08 to 1.32 V | always-on logic supply |
| vss | ground | | common ground and substrate |
| vrail | analog input | 0 to 1.32 V | monitored core rail |
| range_l | input | VDDA | 1 selects range L (0.810 V), 0 range H (1.080 V) |
| pd | input | VDDA | 1 powers the monitor down and holds reset asserted |
| clk | input | VDD_AON | 10 MHz timer clock |
| long_hold | input | VDD_AON | 1 selects 1024 release cycles, 0 selects 64 |
| rst_n | output | VDD_AON | 0 while reset is asserted |

## Results

The figures below come from `make test` run by `.ci/run` on a fresh clone of commit 898e777 with an
empty HOME (`signoff run` on signoff/sentry.toml, then on signoff/sentry_bgr_core.toml). Both
configurations end with SIGNOFF PASS. Every block is simulated as its schematic, with junction
areas and estimated wire loads, except the bandgap core, which is its extracted layout in every
bench that contains it. The sign-off command prints the monitor's rows as "met on the schematic"
because that configuration is of kind models; the core inside those benches is the extracted
netlist. The timer is its mapped gate netlist, co-simulated in Icarus, except in the aon and dip
rows, which run it as sg13g2_stdcell transistors. The model rows compare the real-number model
with a transistor-level sweep at the same corner. The datasheet (doc/datasheet.rst) gives min,
typical and max over the corners.

| row | limit | worst | at | circuit |
|---|---|---|---|---|
| trip_h, range H falling trip | 1.0476 to 1.1124 V | 1.0854 V | ss_hot | schematic, core extracted |
| trip_l, range L falling trip | 0.7857 to 0.8343 V | 0.8140 V | ss_hot | schematic, core extracted |
| hyst_h | 10 to 40 mV | 25.3 mV | ss_cold | schematic, core extracted |
| hyst_l | 10 to 40 mV | 20.5 mV | ss_cold | schematic, core extracted |
| trip_h_sigma, 30 samples | at most 16.2 mV | 10.4 mV | tt | schematic, core extracted |
| delay_h, range H, crossing to reset | at most 2 us | 0.57 us | ss_cold | schematic, core extracted |
| delay_l, range L, crossing to reset | at most 2 us | 0.51 us | ss_cold | schematic, core extracted |
| startup_reference, vref within 1 % | at most 40 us | 22.9 us | ss_hot, 2.7 V | schematic, core extracted |
| startup_release | at most 50 us | 31.3 us | ss_cold, 2.7 V | schematic, core extracted |
| startup_order, release after vref settles | at least 0 us | 5.7 us | ss_hot, 2.7 V | schematic, core extracted |
| startup_bias, bias within 10 % | at most 20 us | 17.0 us | ss_cold, 2.7 V | schematic, core extracted |
| bandgap_phase_margin | at least 50 deg | 65.7 deg | ff_cold | schematic, core extracted |
| vdda_current | at most 40 uA | 10.3 uA | tt | schematic, core extracted |
| powerdown_current (stretch) | at most 50 nA | 4.3 nA | tt | schematic, core extracted |
| trip_h_drift (stretch) | at most 8 mV | 4.1 mV | tt | schematic, core extracted |
| model_trip_h, model against transistors | at most 5 mV | 0.44 mV | ff_cold | model; schematic, core extracted |
| model_trip_l, model against transistors | at most 5 mV | 0.22 mV | ff_cold | model; schematic, core extracted |
| model_fall_h, model's own range H trip | 1.0476 to 1.1124 V | 1.0852 V | ss_hot | model |
| model_fall_l, model's own range L trip | 0.7857 to 0.8343 V | 0.8140 V | ss_hot | model |
| logic_bench, failed checks | 0 | 0 | no corner | model and timer RTL in Icarus |
| logic_reset, failed checks | 0 | 0 | no corner | mapped gates in Icarus |
| flow_violations | 0 | 0 | flow | routed timer |
| flow setup slack, slow and fast | at least 0 ns | 4.63 and 4.85 ns | flow | routed timer, 5 % derate |
| flow hold slack, slow and fast | at least 0 ns | 0.290 and 0.092 ns | flow | routed timer, 5 % derate |
| function sequence | pass | pass | every corner | schematic, core extracted, timer co-simulated |
| slow_ramp, vref error at release | at most 1 % | 0.14 % | ff_cold | schematic, core extracted, timer co-simulated |
| vdda_droop | pass | pass | every corner | schematic, core extracted, timer co-simulated |
| vdda_held | pass | pass | every corner | schematic, core extracted, timer co-simulated |
| range_change | pass | pass | every corner | schematic, core extracted, timer co-simulated |
| aon_rise, aon_return, aon_dip | pass | pass | tt | schematic, core extracted, timer on transistors |
| dip_200ns, dip_350ns, dip_500ns, dip_1us | pass | pass | tt | schematic, core extracted, timer on transistors |
| core_balance, vbg at branch balance | 1.0298 to 1.0548 V | 1.0476 V | ss_hot | extracted core alone |

The core's configuration gave zero DRC errors, an LVS match and a capacitance-only extraction,
and its layout measures 14774 um2. All four planted faults were caught: a wrong tap length in the
rail string fails trip_h, a reference tap sized for 0.620 V fails the model's own range H trip
(model_fall_h), a release compare one count short fails the logic bench, and one Q1 base left
open in the layout script fails LVS.

`make mc SAMPLES=300` ran the trip bench at tt with the kit's mismatch models on every device,
seeds 1 to 300, on commit 3b93b42 (the trip bench with its settled fine
windows, the core extracted). The range H falling trip had a mean of 1.0792 V and a sigma of
10.1 mV (0.93 %, against 16.2 mV allowed), over 1.0513 to 1.1100 V, and the range L falling trip
a mean of 0.8089 V and a sigma of 7.5 mV (0.92 %), over 0.7884 to 0.8307 V. No sample of either
range fell outside its +-3 % window. The same target's second step (the bandgap schematic with mismatch on the npn13G2 instances
alone, 300 samples) gave a vbg mean of 1.0423 V and a sigma of 8.9 mV (0.86 %), so the npn pair
sets most of the spread. The whole run took 30 minutes of wall time.

The same trip bench with 30 seeds at ss_hot and ff_cold (`signoff sim signoff/sentry.toml trip
--corner ss_hot,ff_cold --samples 30`, same commit) gave a range H sigma of 13.3 mV at ss_hot and
8.4 mV at ff_cold. At ss_hot two of the 30 samples fell just outside the range H window (sample
18 at 1.0473 V and sample 28 at 1.1126 V, against 1.0476 to 1.1124 V) and one outside the range L
window (sample 18 at 0.7852 V). The specification holds the falling trip to 3 % at each corner
and the sigma at typical, and both hold, but the untrimmed monitor does not keep every mismatch
sample inside 3 % at the hot slow corner.

`make crossings` ran each block's shortest bench at five crossings of process, supply,
temperature and passives on commit 748d657, and every figure held its row's limit. The table
is in the design notes, section "Corner crossings". The circuits have not changed since, but the
trip bench then still measured its fine window 2 us after a fast rail move, which read the trips
about 3.5 mV high (design notes, section "Model, logic bench and flow").

`make function-cells` (the function sequence with the timer on transistors and the core
extracted at tt, outside CI) passed on commit 748d657 with the change that points it at the
extracted core, in 1929 s of CPU time: release after 65.6 clocks, range H and range L brown-outs
asserted in 0.45 and 0.40 us and released after 65.6 and 65.5 clocks, reset held through the
VDDA dip and the power-down pulse. Two other runs of the same sequence did not finish. With the
schematic core the transient stopped at 70.2 us with 'timestep too small', and with the extracted
core and a 4 ns step limit at 62.6 us, where VDDA returns from 1.8 V in 100 ns. The pass is
therefore one of three runs, and the design notes keep the failures. The circuits and the timer
netlist have not changed since that run.

The specification asks for an own script that measures rule LU.b and the wide-metal spacing
rules. It is not written. The sign-off drc runs the kit's KLayout deck, whose tables hold those
rules, and the project writes no second check of what the sign-off command checks. That part of
the specification stays open in `signoff/pending`.

## Set-up

The project needs the sign-off command `signoff`, which is installed on the machine with the IHP
SG13G2 PDK under `$PDK_ROOT` and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and
ngspice with d_cosim, Icarus Verilog, Yosys, Magic, Netgen and KLayout with its Python module. Only a last line of SIGNOFF PASS from `signoff run` means signed
off. SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`.

```
make sim     # whole monitor at tt, prints its figures
make test    # the test command: timer netlists, unit tests, core layout and extraction,
             # then signoff run on every configuration in signoff/
```

| target | content |
|---|---|
| sim | function bench at one corner (CORNER=tt by default) |
| trip | trip bench at one corner |
| model | the model bench at one corner (CORNER=tt by default), then the model's trip table beside the transistors' |
| mc | trip bench at tt over SAMPLES fixed seeds (30 by default), then sigma(vbg) from the npn13G2 mismatch alone |
| timer | maps the timer onto sg13g2_stdcell, then runs the logic bench, the reset test and the OpenROAD flow through signoff sim |
| layout | draws the bandgap core in Magic into build/layout, and layout-image renders doc/bgr_core_layout.png |
| drc, lvs, pex | the core's configuration through signoff, one check each |
| core-netlist | the extracted core that the benches simulate, with selft=0 put back on each npn13G2 |
| crossings | each block's shortest bench at the corner crossings, outside CI |
| function-cells | the function sequence with the timer on its transistors and the core extracted at tt, outside CI |

The timer netlists `rtl/sentry_timer.spice` and `rtl/sentry_timer_mapped.v` are generated by
`rtl/synth_timer.sh` and committed, and `make test` fails when they differ from a fresh run. The
datasheet's plots are written by `doc/plots.py` from a sign-off run folder; it needs matplotlib
from PyPI (`python3 -m pip install matplotlib`), which only that script imports. `make test` also
runs the unit tests of the model bench's measurements (tests/test_model_measure.py). The core's schematic
`analog/sentry_bgr_core.sp` is generated by `analog/gen_bgr_core.py` from `layout/bgr_core_units.json`,
the same unit file that the layout script reads.

## Benches

The whole-monitor benches run the timer as its mapped gate netlist, compiled with the kit's
Verilog cells and run by Icarus through ngspice's d_cosim. The aon and dip benches run the same
timer as sg13g2_stdcell transistors, with a 5 ns step limit, each over one event of 10 to 20 us
that starts with VDDA and the rail settled. The trip, drift, loop and bgr_core benches simulate the
analog path or the bandgap without the timer. Every bench that includes the bandgap core
simulates its extracted netlist. The spice options add gmin of 1e-11 S and 10 fF on every node,
without which whole-monitor runs could stop with 'timestep too small' after a NaN at a clock or
ready edge.

| bench | simulated circuit | timer | wall time at tt |
|---|---|---|---|
| function | monitor, release, brown-outs on both ranges, VDDA dip, pd | co-simulated | 209 s |
| trip | analog path from bias to level shifter, rail swept on both ranges | none | 33 s |
| step | monitor, 100 ns rail steps on both ranges | co-simulated | 112 s |
| startup | monitor, 10 us VDDA ramp at 2.7 V | co-simulated | 84 s |
| loop | bias, amplifier, core and reference string, loop broken at the inputs | none | under 5 s |
| iq | monitor, running and powered down | co-simulated | 137 s |
| drift | analog path from bias to level shifter, over temperature | none | 47 s |
| slow_ramp | monitor, VDDA ramps of 30 and 200 us | co-simulated | 413 s |
| vdda_droop | monitor, VDDA 3.6 to 2.7 V in 30 us and back on each range | co-simulated | 245 s |
| vdda_held | monitor, VDDA held at 1.0, 1.5 and 2.0 V, then a dip to 1.2 V | co-simulated | 224 s |
| range_change | monitor, range_l changed at 1.2 and 0.9 V | co-simulated | 99 s |
| aon_rise | monitor, VDD_AON rising last | transistors | 179 s |
| aon_return | monitor, VDD_AON dropping to 0 V and returning | transistors | 334 s |
| aon_dip | monitor, VDD_AON dipping to 0.5 V for 1 us | transistors | 338 s |
| dip_200ns to dip_1us | monitor, range H rail dips to 0.95 V | transistors | 257 to 328 s |
| model | bandgap, reference string, ready detector, rail string and comparator alone, then the analog path's falling trips, and the model in Icarus | none | 79 s (three processes) |
| logic | model and timer RTL, and the mapped gates with the kit's cell models, in Icarus | RTL and gates | under 1 s |
| flow | the timer through OpenROAD-flow-scripts, ihp-sg13g2, from the committed netlist | routed | 48 s (two threads) |
| bgr_core | extracted core with the amplifier inputs as load, branch balance | none | under 10 s |

The wall times are those of single-thread runs in the CI run named under Results, with eight
runs sharing eight cores. That run took 22.8 minutes of wall time, of which the monitor's spec
check took 20.9 minutes and its planted faults 1.7 minutes.
