# onerail-sentry

onerail-sentry is a dual-range brown-out monitor for the core rail of an application processor on
IHP SG13G2. It holds reset while the 1.2 V rail is below 1.080 V (range H), or below 0.810 V at the
0.9 V low-voltage point (range L), with falling thresholds set by a bandgap reference. The
thresholds hold within 3 % untrimmed, and a five-bit trim of the reference tap, set once at test,
brings them within 0.7 % at every corner of process, supply and temperature, and within 1 % for
every mismatch sample of a 30-seed run. The analog part runs from the
always-on supply VDDA (2.7 to 3.6 V) on sg13_hv devices. A reset-release timer on sg13g2_stdcell
in the 1.2 V always-on domain releases reset 64 or 1024 clock cycles after the rail is good and
the reference is ready.

```
 VDDA domain                                                                VDD_AON domain
 pd --> bias --> bgr_amp --> vbg --> ref_divider --> vref --> comparator --> rail_ok --> shifter --> brown ---> timer --> rst_n
       (beta     (two-stage   |       (rhigh,       +-> vrdy --> ready ----> ready ----> shifter --> unready -+    ^     ^
        mult.)    Miller)     |        32 trim taps)                  ^ bias, start-up off,           clk, long_hold |
                              +-- bgr_core (npn13G2 8:64, R0 to R3)   VDDA good, VDD_AON good   hold (open drain)
 trim4..trim0 --> ref_divider tap tree
 vrail --> rail_divider (range taps, hysteresis taps) --> vsense --> comparator
```

The design rests on two techniques. The bandgap is the R0 summed-current variant of the op-amp
bandgap (Design of a Bandgap Reference Voltage Source for D/A Converter Circuit, section on the
reference voltage generation circuit): R0 carries the sum of both branch currents, so
VBG = VBE1 + A VT with A = ln(8) (R1 + 2 R0) / R3, on an 8:64 array of separate npn13G2 instances
laid out in common centroid. Hysteresis comes from switching between zero-current taps of the rail
string, so the tap switches carry no DC current and add no error to the trip.

The trim works the same way on the reference string. Its bottom holds 32 taps, each a whole rhigh
unit of 0.25 % of vref, and a five-level tree of sg13_hv switches picks one of them for the
comparator. The tap carries no DC current, so the switches add no error. The code is two's
complement with 00000 as the untrimmed tap, and weak pull-downs hold open pins at 00000, so blank
fuses give the untrimmed monitor.

The bandgap amplifier is built to hold vref while VDDA moves. Its Miller capacitor goes into the
source of an NMOS cascode, its input pair has its body on the tail, its cascode gate is filtered,
and the clamp on its output device reads the bias-present node through a buffer. That node is
emptied whenever the bias current stops, and the buffer's first stage is a NAND with the ready
detector's VDDA-good flag, so a VDDA dip below the good level holds the output device off and
every return reruns the bandgap's power-up: a return from 1.5 or 1.2 V in 0.1 us leaves vbg
below 1.06 V. The ready detector waits a settle delay after the reference flag and bgok, so the
reset releases at least 3 us after vref is within 1 % at every corner, sf at 125 C included. A step of VDDA
from 2.7 to 3.6 V in 1 us and back moves vref by under 1 % at every corner, and the trim tree's
code inverters run from a filtered supply so that the switch gates do not couple the step into
vref. The ready detector holds rst_n low through two VDDA-driven open-drain pull-downs while the
monitor is not ready or VDD_AON is below its threshold, so the timer's flops cannot release the
reset while VDD_AON is too low to clear them.

The beta-multiplier bias has its own start-up. Its bias-absent node (bias_off) weighs a pull-up
of (VDDA - vsg) over 7.4 MOhm of rhigh against four bias-mirror sinks. The pull-up's current
falls from hot to cold and with slow passives as the bias current does, so the sinks outrun it
at least 3.2 times at every corner and 3.9 times with fast transistors and slow passives at
-40 C and 3.6 V, and its PMOS source sits one vsg above ground, so a VDDA step moves no channel
charge onto the node.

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
| trim4 to trim0 | input | VDDA | trim of the reference tap, two's complement, 0.25 % of vref a step, static; weak pull-downs, 00000 when open |
| clk | input | VDD_AON | 10 MHz timer clock |
| long_hold | input | VDD_AON | 1 selects 1024 release cycles, 0 selects 64 |
| rst_n | output | VDD_AON | 0 while reset is asserted |

## Results

The figures below come from `make test` run by `.ci/run` on a fresh clone of commit dd69571
with an empty HOME (`signoff run` on signoff/sentry.toml, signoff/sentry_bgr_core.toml and
signoff/sentry_crossing.toml, in that order). All three configurations end with SIGNOFF PASS,
and the five planted faults are caught. The whole run took 29.1 minutes of wall time and
171 CPU-minutes (user 10180 s plus system 53 s) on the 8 cores of this work's machine, where the
monitor's spec check took 22.0 minutes, its planted faults 5.9 and the crossing configuration
1.1. That is inside CI's aim of 30 minutes and 200 CPU-minutes on this run, but with 0.9 minutes
of wall time to spare, and the benches that this work left unchanged ran a quarter to a third
faster than in the runs of the same machine before, which took 37.4 minutes and 238
CPU-minutes for a lighter set. The difference is not traced; the design notes compare the
runs. The rows run
at five corners: tt, sf_hot (slow NMOS and fast PMOS, 2.7 V, 125 C), ss_hot, ss_cold and ff_cold.
The crossing configuration runs its rows at ff, 3.6 V, -40 C with wcs resistors, capacitors and
bipolars, where fast transistors meet slow passives at the cold end and the high supply.
Every block is
simulated as its schematic, with junction areas and estimated wire loads, except the bandgap
core, which is its extracted layout in every bench that contains it. The sign-off command prints the monitor's rows as "met on the schematic" because
that configuration is of kind models. The timer is its mapped gate netlist co-simulated in
Icarus, except in the aon and dip rows, which run it as sg13g2_stdcell transistors at tt. The
trip and trim rows are untrimmed (code 00000) except the trimmed errors. The table gives the
worst corner of each row. The datasheet (doc/datasheet.rst) gives min, typical and max, the trim
table and the runs made outside CI.

| row | limit | worst | at |
|---|---|---|---|
| trip_h, range H falling trip | 1.0476 to 1.1124 V | 1.0859 V | sf_hot |
| trip_l, range L falling trip | 0.7857 to 0.8343 V | 0.8144 V | sf_hot |
| hyst_h, hyst_l | 10 to 40 mV | 26.2 to 27.2, 21.0 to 21.9 mV | every corner |
| trip_h_sigma, 30 samples | at most 16.2 mV | 8.4 mV | tt |
| delay_h, delay_l | at most 2 us | 0.56, 0.50 us | ss_cold |
| startup_reference, vref within 1 % | at most 40 us | 31.6 us | sf_hot, 2.7 V |
| startup_release | at most 50 us | 45.2 us | ss_cold, 2.7 V |
| startup_order, release after vref settles | at least 0 us | 5.6 us | sf_hot, 2.7 V |
| startup_settled_release, the same | at least 3 us | 5.6 us | sf_hot, 2.7 V |
| startup_bias, bias within 10 % | at most 20 us | 18.1 us | ss_cold, 2.7 V |
| bias_start_margin, start-up sinks over pull-up | at least 3 | 3.21 | ff_cold |
| crossing_startup_release, VDDA to 3.6 V in 10 us, 10 mismatch samples | at most 50 us, every sample | 49.2 us | crossing, sample 4 |
| crossing_bias_start_margin | at least 3 | 3.93 | crossing |
| bandgap_phase_margin | at least 50 deg | 59.4 deg | ff_cold |
| psrr_dc, vref rejection of VDDA at DC (stretch) | at least 60 dB | 73.1 dB | ff_cold |
| psrr_operating_point, vref at that bench's operating point | 0.582 to 0.618 V | 0.5977, 0.6036 V | ff_cold, sf_hot |
| vdda_current | at most 40 uA | 11.2 uA | tt |
| powerdown_current (stretch), entered from the running monitor | at most 50 nA | 5.1 nA | tt |
| powerdown_current_from_start (stretch), pd held from VDDA's first volt | at most 50 nA | 1.5 nA | tt |
| trip_h_drift (stretch) | at most 8 mV | 1.3 mV | tt |
| trim_error_h, trim_error_l, trimmed | at most 0.7 % | 0.18, 0.16 % | ss_cold |
| trim_mismatch_h, trim_mismatch_l, trimmed, seeds 1 to 5 | at most 1.0 %, every sample | 0.57, 0.61 % | ss_hot sample 2 |
| trim_dnl | at most 0.5 LSB | 0.029 LSB | ff_cold |
| trim_pin_current, pin driven high | at most 100 nA | 34.4 nA | ss_hot |
| vdda_step, vref error, 1 us steps | at most 1 % | 0.91 % | ff_cold |
| vdda_step_fast, crossing_vdda_step, 100 ns steps | reset released | released | every corner, crossing |
| vdda_droop_reference, vref error | at most 1 % | 0.17 % | sf_hot |
| slow_ramp, vref error at release | at most 1 % | 0.21 % | sf_hot |
| fast_return_reference, vref error at each release after 0.1 us VDDA returns | at most 1 % | 0.054 % | ss_hot |
| fast_return_peak, vbg after those returns | at most 1.5 V | 1.056 V | ff_cold |
| model_trip_h, model_trip_l, model_trim | at most 5 mV | 0.05, 0.14, 0.08 mV | model |
| model_fall_h, model's own range H trip | 1.0476 to 1.1124 V | 1.0858 V | sf_hot |
| logic_bench, logic_reset, failed checks | 0 | 0 | Icarus |
| flow_violations | 0 | 0 | routed timer |
| flow setup and hold slack, slow and fast | at least 0 ns | 4.63, 0.290, 4.85, 0.092 ns | routed timer, 5 % derate |
| function, range_change, vdda_droop, vdda_held | pass | pass | every corner |
| aon_rise, aon_return, aon_dip, dip_200ns to dip_1us | pass | pass | tt |
| core_balance, vbg at branch balance | 1.0298 to 1.0548 V | 1.0477 V | ss_hot, extracted core alone |

The core's configuration gives zero DRC errors, an LVS match and a capacitance-only extraction,
and its layout measures 14774 um2. The planted faults are a wrong tap length in the rail string
(fails trip_h), a reference tap sized for 0.620 V (fails the model's own trip, model_fall_h), a
release compare one count short (fails the logic bench), two swapped bits in the trim tree's
generator (fails trim_dnl) and one Q1 base left open in the layout script (fails LVS).

Runs outside CI are recorded in the datasheet, failures too. The main ones: the startup bench
over seeds 1 to 30 at the crossing configuration's corner (`signoff sim
signoff/sentry_crossing.toml startup --samples 30`, commit dd69571) released every sample, at
38.0 to 49.2 us, and at ss_cold over the same seeds at 41.7 to 49.1 us; 11 of 30 samples each
released later than the design plan's 45 us, which stays in `signoff/pending`. On commit 6f689ba,
before the power-down holds moved the draws, sf_hot and ss_hot over those seeds released at 35.7
to 38.2 us, every sample at least 5.0 us after vref was within 1 %. `make mc
CORNER=sf_hot` (30 seeds, commit aa59087) gave a trip for every sample, with a range H sigma of
11.1 mV and no sample outside either 3 % window. `make startup-mc` (seeds 1 to 30 at sf_hot and at ss_hot, commit e57f1ff) ran every sample:
the reset released 5.0 to 6.2 us after vref was within 1 % at sf_hot and 8.4 to 9.6 us at
ss_hot, against the own row's 3 us, within 39.7 us of the ramp's start. `make trim-mc` (30 seeds at tt,
trimmed at 27 C and measured at -40 and 125 C, commit fbfef5a) kept every sample within 1.0 % of
nominal, with the worst at 0.705 % on range H and 0.81 % on range L. `make mc SAMPLES=300`
(commit 152087a) gave a range H sigma of 10.2 mV with no sample outside 3 %, and its npn step
failed on one seed until its deck took the sign-off options (commit 2739393). Over 30 seeds at
ss_hot one untrimmed sample fell outside each 3 % window and every trimmed one stayed within
0.6 %, and at ff_cold 2 of 30 trim runs stopped on an operating point that came from ngspice's
transient fallback (commit 152087a, before the starts of this work). On commit ad71398 the trim
bench ran over seeds 1 to 20 at ff_cold and every sample gave its figures (worst trimmed 0.30 %
on range H and 0.43 % on range L). `make dip-sweep`, `make
aon-corners` and `make soa` ran on commit fbfef5a, before the circuit changes of the VDDA-dip and
release work, and were not run again.

The specification asks for an own script that measures rule LU.b and the wide-metal spacing
rules. It is not written. The sign-off drc runs the kit's KLayout deck, whose tables hold those
rules, and the project writes no second check of what the sign-off command checks. That part of
the specification stays open in `signoff/pending`, beside the third range, which is not built
yet, and the release within 45 us for every mismatch sample. In power-down every gate node is
held at a rail except the bandgap amplifier's diode nodes, which only their own diodes take there
(datasheet, Not met or not done).

## Set-up

The project needs the sign-off command `signoff`, which is installed on the machine with the IHP
SG13G2 PDK under `$PDK_ROOT` and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and
ngspice with d_cosim, Icarus Verilog, Yosys, Magic, Netgen and KLayout with its Python module.
Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that
every failure is on the pending list in `signoff/pending`.

```
make sim     # whole monitor at tt, prints its figures
make test    # the test command: timer netlists, reference string, unit tests, core layout and
             # extraction, then signoff run on each configuration at the top of signoff/
```

signoff/ holds only the configurations that CI runs. The configurations of the runs made outside
CI (corner crossings, dip-width sweep, safe-operating record) are in studies/, each run by its
make target below.

A first run needs nothing built before. On a fresh clone of commit 8266733 with an empty HOME,
`make sim` synthesised the timer and built its Icarus image, drew and extracted the bandgap core
and ran the function bench at tt in 51 s of wall time on this work's machine, and printed the
figures of the sequence with the rows function and function_typical met. On commit 152087a, `make trip` then drew and
extracted the core again and ran the trip bench at tt in 60 s; it was not timed again.

| target | content |
|---|---|
| sim | function bench at one corner (CORNER=tt by default) |
| trip | trip bench at one corner, nominal devices |
| model | the model bench at one corner (CORNER=tt by default), then the model's trip table beside the transistors' |
| mc | trip bench at one corner (CORNER=tt by default) over SAMPLES fixed seeds (30 by default), then at tt sigma(vbg) from the npn13G2 mismatch alone |
| startup-mc | startup bench at sf_hot and ss_hot over SAMPLES fixed seeds, outside CI |
| trim-mc | trim bench at tt over SAMPLES fixed seeds, trimmed at 27 C and measured at -40 and 125 C, outside CI |
| timer | maps the timer onto sg13g2_stdcell, then runs the logic bench, the reset test and the OpenROAD flow through signoff sim |
| reference-divider | types out the reference string with its trim taps from `analog/gen_ref_divider.py` |
| layout | draws the bandgap core in Magic into build/layout, and layout-image renders doc/bgr_core_layout.png |
| drc, lvs, pex | the core's configuration through signoff, one check each |
| core-netlist | the extracted core that the benches simulate, with selft=0 put back on each npn13G2 |
| crossings | each block's shortest bench at the corner crossings (studies/crossings.toml), outside CI |
| aon-corners | the VDD_AON drop and dip with the timer on transistors at ss_cold and ff_cold, outside CI |
| dip-sweep | the shortest rail dip that asserts the reset, range H at tt, ss_hot and ss_cold and range L at tt, timer co-simulated (studies/dip_sweep.toml), outside CI |
| soa | startup and range_change at ff_cold with the kit's safe-operating check on (studies/soa.toml), outside CI |
| function-cells | the function sequence with the timer on its transistors and the core extracted at tt, outside CI |

The timer netlists `rtl/sentry_timer.spice` and `rtl/sentry_timer_mapped.v` are generated by
`rtl/synth_timer.sh`, and the reference string `analog/sentry_ref_divider.sp` by
`analog/gen_ref_divider.py`. All three are committed, and `make test` fails when they differ
from a fresh run. The core's schematic `analog/sentry_bgr_core.sp` is generated by
`analog/gen_bgr_core.py` from `layout/bgr_core_units.json`, the same unit file that the layout
script reads. The datasheet's plots are written by `doc/plots.py` from a sign-off run folder; it
needs matplotlib from PyPI (`python3 -m pip install matplotlib`), which only that script imports.
`make test` also runs the unit tests of the model and trim benches' measurements (tests/).

## Benches

The whole-monitor benches run the timer as its mapped gate netlist, compiled with the kit's
Verilog cells and run by Icarus through ngspice's d_cosim, with its clock from a digital
oscillator, and a step limit of 50 ns, half a clock period. The aon and dip benches run the same
timer as sg13g2_stdcell transistors with an analog clock through 50 ohm and a step limit of 4 or
5 ns, over 10 to 30 us. Every bench that includes the bandgap core simulates its extracted
netlist. The spice options add gmin of 1e-11 S and 10 fF on every node, without which
whole-monitor runs could stop with 'timestep too small' after a NaN at a clock or ready edge.
The ramp starts, the startup bench, the slow ramps and the fast VDDA returns set a charge
tolerance of 1e-16 C, without which those runs stopped in an npn13G2 of the core at fast VDDA
edges or at an edge of bgok.

No bench starts from guesses of the running state where they fail to converge (the design notes
give the cases). The whole-monitor benches that do not test start-up ramp VDDA from 0 V in 2 us
and place their events from 50 us on, after checking that the reset is released and vref is
steady. The aon and dip benches, and the trip bench's first pass, start from a power-up that
they set themselves: ngspice's transient operating point, 80 or 60 us from 0 V on every node
(in the aon benches with the supplies ramped in its first 10 us), whose end state they check. The trip bench's second pass and the trim search start from Newton
iteration with gmin stepping, from temperature-aware guesses in the trim search, and where that
fails from a power-up that they set: every node at 0 V, the supplies ramped in 10 us and 60 us
more to settle. The loop, drift, temperature, supply-rejection and bias-margin benches
start from temperature-aware guesses or, for the bias alone, from Newton iteration. After every deck bench's run, benches/start_check.py fails the run,
with a message, when ngspice fell back to its own transient operating point because the
guesses, gmin and source stepping failed; the trim bench makes the same check in its runs.
The sign-off log notes, for the trip, aon and dip benches, that an operating point converged
only by ngspice's transient fallback: it reads the line that ngspice prints for the start that
these benches set on purpose.

| bench | simulated circuit | timer | wall time at tt |
|---|---|---|---|
| function | monitor from a VDDA ramp: release, brown-outs on both ranges, VDDA dip, pd | co-simulated | 50 s |
| trip | analog path from bias to level shifter, rail swept on both ranges, first pass from a 60 us transient operating point | none | 46 s |
| step | monitor from a 2 us VDDA ramp, 100 ns rail steps on both ranges | co-simulated | 39 s |
| startup | monitor, 10 us VDDA ramp at 2.7 V | co-simulated | 25 s |
| loop | bias, amplifier, core and reference string, loop broken at the inputs | none | 4 s |
| bias_margin | bias alone, bias-absent node held at 0.3 V, start-up sinks against pull-up | none | under 1 s |
| iq | monitor with pd held from VDDA's first volt (10 us ramp) for 100 us, then started from power-down, running and powered down again, currents from 80 us after its release check once the start has settled | co-simulated | 73 s |
| drift | analog path from bias to level shifter, over temperature | none | 52 s |
| psrr | bias, bandgap and reference string, ac from 0.1 Hz to 10 MHz | none | 4 s |
| slow_ramp | monitor, VDDA ramps of 30 and 200 us | co-simulated | 72 s |
| vdda_droop | monitor from a 2 us VDDA ramp, VDDA 3.6 to 2.7 V in 30 us and back, three cases, each 15 us or more after a rail or range change | co-simulated | 52 s |
| vdda_step | monitor from a 2 us VDDA ramp, VDDA 2.7 to 3.6 V and back in 1 us and in 100 ns | co-simulated | 34 s |
| vdda_held | monitor, VDDA held at 1.0, 1.5 and 2.0 V, then a dip to 1.2 V | co-simulated | 31 s |
| vdda_fast_return | monitor from a 2 us VDDA ramp, VDDA dips to 1.5 and 1.2 V for 20 us with 0.1 us returns | co-simulated | 70 s |
| range_change | monitor from a 2 us VDDA ramp, range_l changed at 1.2 and 0.9 V, trim codes loaded at 1.2 V | co-simulated | 44 s |
| aon_rise | monitor from an 80 us transient operating point, VDD_AON rising last | transistors | 362 s |
| aon_return | monitor from an 80 us transient operating point, VDD_AON dropping to 0 V and returning | transistors | 682 s |
| aon_dip | monitor from an 80 us transient operating point, VDD_AON dipping to 0.5 V | transistors | 700 s |
| dips_short | monitor from an 80 us transient operating point, range H rail dips of 0.2 and 0.35 us, the second after a whole count | transistors | 839 s |
| dips_long | monitor from an 80 us transient operating point, range H rail dips of 0.5 and 1 us | transistors | 1009 s |
| model | bandgap, reference string, ready detector, rail string and comparator alone, the analog path's falling trips, and the model in Icarus | none | 142 s |
| trim | analog path at 27 C and at the corner, with the trim pins driven high once | none | 53 s |
| trim_transfer | reference string alone at 32 codes | none | 6 s |
| logic | model and timer RTL, and the mapped gates with the kit's cell models, in Icarus | RTL and gates | under 1 s |
| flow | the timer through OpenROAD-flow-scripts, ihp-sg13g2, from the committed netlist | routed | 48 s |
| bgr_core | extracted core with the amplifier inputs as load, branch balance | none | under 10 s |

The wall times are those of single-thread runs in the clean-clone run of commit dd69571 named
under Results, with eight runs sharing eight cores, taken from each run folder's first and last
file times. The model bench runs its ramp run beside its block runs, two ngspice processes at a
time. In the crossing configuration a startup run took 24 to 27 s at ff, 3.6 V, -40 C and the
vdda_step run 37 s.
