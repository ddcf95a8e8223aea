onerail-sentry datasheet
========================

onerail-sentry is a dual-range brown-out monitor for the core rail of an application processor on
IHP SG13G2. It asserts reset when the rail falls below 1.080 V (range H, 1.2 V rail) or below
0.810 V (range L, 0.9 V low-voltage point). The falling thresholds are set by a bandgap reference
and hold within 3 % untrimmed. A five-bit trim of the reference tap, set once at production test,
brings them within 0.7 % at every corner of process, supply and temperature, and within 1 % for
every mismatch sample of a 30-seed run. The analog part runs from VDDA
(2.7 to 3.6 V) on sg13_hv devices, and a reset-release timer on sg13g2_stdcell in the 1.2 V
always-on domain releases the reset 64 or 1024 clock cycles after the rail is good and the
reference is ready.

Block diagram
-------------

::

   VDDA domain                                                                    VDD_AON domain
   pd --> bias --> bgr_amp --> vbg --> ref_divider --> vref --> comparator --> rail_ok --> shifter --> brown --+
         (beta      (two-stage  |       (rhigh,       +-> vrdy --> ready --------> ready --> shifter --> unready -+--> timer --> rst_n
          mult.)     Miller)    |        32 trim taps)                          ^ bias, start-up off,     ^        ^
                                +-- bgr_core (npn13G2 8:64, rppd R0 to R3)     VDDA good, VDD_AON good   clk, long_hold   |
   trim4..trim0 --> ref_divider tap tree                                        ready detector hold (open drain) ---------+
   vrail --> rail_divider (range and hysteresis taps) --> vsense --> comparator

The bandgap core sums both branch currents in R0, so VBG = VBE1 + VT ln(8) (R1 + 2 R0) / R3, on an
8:64 array of separate npn13G2 instances in common centroid. The reference string divides vbg to
vref (0.600 V at code 00000), and a five-level tree of sg13_hv switches picks one of its 32 trim
taps. The rail string selects one of four zero-current taps with sg13_hv switches, by
range and by the comparator's own output, which gives the hysteresis. The comparator has a PMOS
input pair. The beta-multiplier bias has its own start-up, which injects current while its
bias-absent node is high: four bias-mirror sinks pull that node down against a pull-up of
(VDDA - vsg) over rhigh, whose current falls from hot to cold and with slow passives as the bias
current does. The ready detector flags the reference ready when its tap vrdy, the bias current,
the bandgap start-up, VDDA and VDD_AON are all good. Two inverting level shifters carry rail_ok and
ready into the VDD_AON domain as brown and unready.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 16 58

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdda
     - supply
     - 2.7 to 3.6 V
     - analog supply, always on
   * - vaon
     - supply
     - 1.08 to 1.32 V
     - always-on logic supply
   * - vss
     - ground
     -
     - common ground and substrate
   * - vrail
     - analog input
     - 0 to 1.32 V
     - monitored core rail, about 1.2 MOhm to vss while powered
   * - range_l
     - input
     - VDDA
     - 1 selects range L (0.810 V), 0 selects range H (1.080 V)
   * - pd
     - input
     - VDDA
     - 1 powers the monitor down and holds reset asserted
   * - trim4 to trim0
     - input
     - VDDA
     - trim of the reference tap in two's complement, static, 0.25 % of vref a step; each pin
       has a weak pull-down, so an open pin reads 0
   * - clk
     - input
     - VDD_AON
     - 10 MHz timer clock
   * - long_hold
     - input
     - VDD_AON
     - 1 selects 1024 release cycles, 0 selects 64
   * - rst_n
     - output
     - VDD_AON
     - 0 while reset is asserted

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA
     - 2.7
     - 3.3
     - 3.6
     - V
   * - VDD_AON
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - clk frequency
     -
     - 10
     -
     - MHz

Electrical characteristics
--------------------------

Every figure in this table comes from the final sign-off run (`.ci/run` on a fresh clone of
commit dd69571 with an empty HOME, `signoff run` on signoff/sentry.toml,
signoff/sentry_bgr_core.toml and signoff/sentry_crossing.toml, all SIGNOFF PASS) unless its note
names another run. The model
bench's block runs are part of that run. Min and max are taken over the five corners tt (3.3 V,
27 C), sf_hot (slow NMOS and fast PMOS, 2.7 V, 125 C), ss_hot (2.7 V, 125 C), ss_cold (2.7 V,
-40 C) and ff_cold (3.6 V, -40 C), with resistors, capacitors and bipolars at wcs for sf_hot and
the slow corners and bcs for the fast one.
Typ is tt. The trim code is 00000 (pins open) except in the trimmed rows, where the trim bench
loads the code that it picked at 27 C and 3.3 V. The circuit column says what was simulated:
"schematic" is every block as its hand-written schematic with junction areas and wire loads and
the bandgap core as its extracted layout; "model" is the real-number model with its parameters
from block runs at that corner.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 7 16 16

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Circuit
     - Notes
   * - Range H falling trip, untrimmed
     - 1.0760
     - 1.0795
     - 1.0859
     - V
     - schematic
     - limit 1.0476 to 1.1124
   * - Range L falling trip, untrimmed
     - 0.8068
     - 0.8096
     - 0.8144
     - V
     - schematic
     - limit 0.7857 to 0.8343
   * - Range H falling trip, trimmed, distance from 1.080 V
     - 0.03
     - 0.04
     - 0.18
     - %
     - schematic
     - trim bench; own limit 0.7
   * - Range L falling trip, trimmed, distance from 0.810 V
     - 0.03
     - 0.05
     - 0.16
     - %
     - schematic
     - trim bench; own limit 0.7
   * - Range H falling trip, trimmed, 5 mismatch samples at tt and 5 at ss_hot
     - 0.002
     -
     - 0.571
     - %
     - schematic
     - trim bench, seeds 1 to 5; own limit 1.0, every sample
   * - Range L falling trip, trimmed, the same samples
     - 0.013
     -
     - 0.607
     - %
     - schematic
     - trim bench, seeds 1 to 5; own limit 1.0, every sample
   * - Trim step
     - 0.246
     - 0.250
     - 0.257
     - % of vref
     - schematic
     - reference string alone
   * - Trim pin current, pin driven to VDDA
     - 18.6
     - 28.7
     - 34.4
     - nA
     - schematic
     - own limit 100
   * - Trim step error, worst of 31 steps
     - 0.0006
     - 0.0006
     - 0.029
     - LSB
     - schematic
     - own limit 0.5
   * - Range H hysteresis
     - 26.2
     - 26.9
     - 27.2
     - mV
     - schematic
     - limit 10 to 40
   * - Range L hysteresis
     - 21.0
     - 21.7
     - 21.9
     - mV
     - schematic
     - limit 10 to 40
   * - Range H falling trip, sigma from mismatch
     -
     - 8.4
     -
     - mV
     - schematic
     - tt, 30 seeds; limit 16.2
   * - Range H falling trip, -40 to 125 C span
     -
     - 1.3
     -
     - mV
     - schematic
     - tt; stretch goal 8
   * - Assertion delay, range H, 1.2 to 0.95 V in 100 ns
     - 0.41
     - 0.45
     - 0.56
     - us
     - schematic
     - trip crossing to rst_n low; limit 2
   * - Assertion delay, range L, 0.9 to 0.70 V in 100 ns
     - 0.37
     - 0.40
     - 0.50
     - us
     - schematic
     - limit 2
   * - Reference within 1 %, VDDA 0 to 2.7 V in 10 us
     - 23.0
     - 23.5
     - 31.6
     - us
     - schematic
     - limit 40
   * - Reset release, same ramp
     - 32.9
     - 34.3
     - 45.2
     - us
     - schematic
     - limit 50, 64 cycles
   * - Release after the reference settles, same ramp
     - 5.6
     - 10.7
     - 15.7
     - us
     - schematic
     - limit 0; own limit 3
   * - Bias within 10 %, same ramp
     - 14.6
     - 15.5
     - 18.1
     - us
     - schematic
     - limit 20
   * - Bias start-up, sinks' current over the pull-up's, bias_off at 0.3 V
     - 3.21
     - 4.15
     - 6.09
     -
     - schematic
     - own limit 3
   * - Reset release, VDDA 0 to 3.6 V in 10 us, ff, -40 C, wcs passives, 10 mismatch samples
     - 40.5
     -
     - 49.2
     - us
     - schematic
     - own limit 50, every sample; crossing configuration
   * - Bias start-up ratio, the same crossing
     -
     - 3.93
     -
     -
     - schematic
     - own limit 3; crossing configuration
   * - Reference error at release, VDDA ramps of 30 and 200 us
     - 0.05
     - 0.05
     - 0.21
     - %
     - schematic
     - own limit 1
   * - Reference error, VDDA 2.7 to 3.6 V in 1 us and back
     - 0.66
     - 0.81
     - 0.91
     - %
     - schematic
     - own limit 1; reset stays released
   * - Reference error, VDDA 2.7 to 3.6 V in 100 ns and back
     - 1.24
     - 1.32
     - 1.36
     - %
     - schematic
     - vdda_step bench; reset stays released (own row, also at ff, 3.6 V, -40 C with wcs
       passives)
   * - Reference error, VDDA 3.6 to 2.7 V in 30 us and back
     - 0.13
     - 0.14
     - 0.17
     - %
     - schematic
     - own limit 1; settled value 15 us or more after each rail or range change
   * - Reference error at each release, VDDA dips to 1.5 and 1.2 V for 20 us, 0.1 us returns
     - 0.01
     - 0.03
     - 0.05
     - %
     - schematic
     - own limit 1
   * - vbg peak after those returns
     - 1.049
     - 1.050
     - 1.056
     - V
     - schematic
     - own limit 1.5; 1.04 to 1.06 V settled
   * - Reference error at release after a 20 us VDDA dip to 1.2 V
     - 0.002
     - 0.03
     - 0.04
     - %
     - schematic
     - vdda_held bench
   * - Bandgap loop phase margin
     - 59.4
     - 65.2
     - 73.5
     - deg
     - schematic
     - limit 50; unity gain 39 to 84 kHz
   * - vref rejection of VDDA, DC
     - 73.1
     - 85.8
     - 137.9
     - dB
     - schematic
     - psrr bench, ac at 0.1 Hz; own stretch goal 60
   * - vref rejection of VDDA, 1 kHz
     - 71.3
     - 75.4
     - 76.6
     - dB
     - schematic
     - psrr bench
   * - vref rejection of VDDA, 100 kHz
     - 41.4
     - 41.4
     - 42.5
     - dB
     - schematic
     - psrr bench
   * - vref rejection of VDDA, 1 MHz
     - 48.2
     - 49.3
     - 51.1
     - dB
     - schematic
     - psrr bench
   * - VDDA current
     -
     - 11.2
     -
     - uA
     - schematic
     - tt only; limit 40
   * - Power-down current, entered from the running monitor
     -
     - 5.1
     -
     - nA
     - schematic
     - tt only; stretch goal 50
   * - Power-down current, pd held from VDDA's first volt
     -
     - 1.5
     -
     - nA
     - schematic
     - tt only; stretch goal 50 (own row)
   * - vbg at the core's branch balance
     - 1.0383
     - 1.0419
     - 1.0477
     - V
     - extracted core
     - core alone
   * - VDDA good, rising
     - 2.35
     - 2.41
     - 2.54
     - V
     - schematic
     - model bench block run
   * - VDDA good, falling
     - 2.01
     - 2.06
     - 2.13
     - V
     - schematic
     - model bench block run
   * - Ready after VDDA becomes good, first power-up or return from 1.8 V
     - 19.1
     - 19.1
     - 28.2
     - us
     - schematic
     - model bench block run
   * - Ready after pd falls
     - 19.2
     - 21.0
     - 29.2
     - us
     - schematic
     - model bench block run
   * - Model against transistors, range H falling trip
     - 0.001
     - 0.048
     - 0.049
     - mV
     - model
     - limit 5
   * - Model against transistors, range L falling trip
     - 0.064
     - 0.120
     - 0.145
     - mV
     - model
     - limit 5
   * - Model against transistors, range H at codes 01111 and 10000
     - 0.025
     - 0.058
     - 0.078
     - mV
     - model
     - own limit 5

The range H falling trip over 300 mismatch samples at tt is given under Mismatch below. The
transistor-level timer rows (VDD_AON rising last, dropping to 0 V, dipping to 0.5 V, and rail
dips of 0.2 to 1 us) pass at tt, where they run. Every whole-monitor sequence (function,
vdda_droop, vdda_held, vdda_fast_return, slow_ramp, range_change) passes at every corner.

.. figure:: trip_temperature.png

   Falling trips against temperature at each corner's supply. Lines are the model with the
   parameters of that corner's block runs; points are the transistor trips of the trip bench
   (schematic, core extracted), both from the final sign-off run. ss_hot and ss_cold share
   process and supply, so their model lines coincide.

.. figure:: loop_gain.png

   Bandgap loop gain and phase at the five corners (loop bench, schematic with the core
   extracted, final sign-off run).

Trim
----

The trim moves the comparator's tap along the bottom of the reference string. The string has 32
taps there, each one whole rhigh unit of 0.25 % of vref, and a five-level tree of sg13_hv pass
switches connects one of them to the comparator. The tap carries no DC current, so the switches
add no error, and both falling trips and both rising trips move by the ratio of the tap. The code
is two's complement with trim4 as the sign. Code 00000 is the untrimmed tap, so blank fuses and
open pins give the untrimmed monitor.

.. list-table::
   :header-rows: 1
   :widths: 14 10 19 19 19 19

   * - Code
     - Steps
     - Tap, tt (%)
     - Tap, ss_hot (%)
     - Tap, ff_cold (%)
     - Range H trip, tt (V)
   * - 10000
     - -16
     - -4.00
     - -3.93
     - -4.11
     - 1.0363
   * - 11000
     - -8
     - -2.00
     - -1.97
     - -2.06
     -
   * - 11111
     - -1
     - -0.25
     - -0.25
     - -0.26
     -
   * - 00000
     - 0
     - 0
     - 0
     - 0
     - 1.0795
   * - 00001
     - 1
     - 0.25
     - 0.25
     - 0.26
     -
   * - 01000
     - 8
     - 2.00
     - 1.97
     - 2.06
     -
   * - 01111
     - 15
     - 3.75
     - 3.69
     - 3.86
     - 1.1200

The tap columns are vref at each code against vref at code 00000, from operating points of the
reference string alone (trim_transfer bench, final sign-off run). The trips at the end codes are
the model bench's transistor sweep, and the one at 00000 is the trim bench's. The step is 0.250 %
at tt and 0.246 to 0.257 % at the other corners. Every step lies within 0.03 LSB of 0.25 % of the
untrimmed vref (row trim_dnl), so the transfer is monotonic.

The code is set once in production test at 27 C and a VDDA of 3.3 V. Measure the range H falling
trip with code 00000, then load

::

   code = round((1.080 V / trip - 1) / 0.0025), held to -16 .. 15

The trim removes every error that does not change with temperature and supply: the spread of
vbg, the divider ratios and the comparator offset. What is left is the drift from 27 C to the
temperature of use, the change with supply, the half-step quantisation (0.125 %) and the part of
the npn mismatch that grows with absolute temperature.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 16 20 20

   * - Corner
     - Code
     - Range H at 27 C, 3.3 V, untrimmed (V)
     - Range H, trimmed (V)
     - Range H error, trimmed (%)
     - Range L error, trimmed (%)
   * - tt
     - 00000
     - 1.0795
     - 1.0795
     - 0.04
     - 0.05
   * - ss_hot
     - 11110
     - 1.0850
     - 1.0803
     - 0.03
     - 0.03
   * - ss_cold
     - 11110
     - 1.0850
     - 1.0780
     - 0.18
     - 0.16
   * - ff_cold
     - 00001
     - 1.0762
     - 1.0788
     - 0.12
     - 0.14

The trimmed trips are measured at each corner's own temperature and supply, with that corner's
process and passives (trim bench, schematic with the core extracted, final sign-off run).

Over mismatch. `make trim-mc` ran the trim bench over seeds 1 to 30 at tt with the kit's
mismatch models on every device (commit fbfef5a, schematic with the core extracted). Each sample
was trimmed at 27 C and 3.3 V and its trimmed trips were measured at -40 and at 125 C, at 3.3 V.
A sample runs in one ngspice process, and its vref at 27 C read the same to the microvolt in the
first and the last run, so the draw held through the changes of temperature. The untrimmed
range H trips spread from 1.0611 to 1.1017 V and the codes ran from 11000 to 00111. No trimmed
sample was more than 1.0 % from nominal, and Mismatch below gives the figures beside the runs
at ss_hot and ff_cold. The trim is set from range H alone, so the range L error also carries the
mismatch of the rail string's range L ratio. Over the samples the worst step of the transfer was
0.11 to 0.19 LSB.

.. figure:: trim_transfer.png

   Tap of each code against the untrimmed tap at the five corners, and the error of each step
   (trim_transfer bench, reference string alone, final sign-off run).

Timing
------

Release. While brown or unready is high the timer is cleared and rst_n is low. When both are low,
a two-flop synchroniser and the counter release rst_n after 64 (long_hold = 0) or 1024
(long_hold = 1) counted cycles, 66 or 1026 rising edges of clk in all.

::

   vdda     __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   vref     ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   unready  ‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________________
   brown    ‾‾‾‾‾‾‾‾‾\_________________________________________
   clk      _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_|‾|_
   rst_n    ____________________________ ... _______/‾‾‾‾‾‾‾‾‾‾
                         |<--- 66 or 1026 edges --->|

Assertion. A rail falling through the trip clears the timer asynchronously, so rst_n follows the
comparator and the level shifter with no clock. A rail dip that the comparator passes as a pulse
of any width either leaves rst_n released or holds it low for a whole new count, never less
(logic bench with runts down to 1 ps on the timer's inputs; dip benches of 0.2 to 1 us at tt).

::

   vrail    ‾‾‾‾‾‾‾‾‾\_________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   trip     - - - - - - x - - - - - - - - x (rising trip = falling + hysteresis)
   brown    ___________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________
   rst_n    ‾‾‾‾‾‾‾‾‾‾‾\________________________________ ... _/‾
                       |<- 0.37 to 0.56 us after the crossing
                                           |<-- 66 or 1026 edges -->|

Dip rejection. A rail dip shorter than the comparator and level shifter take to respond leaves
the reset released, and a longer one asserts it for a whole count. `make dip-sweep` (commit
fbfef5a, schematic with the core extracted, timer co-simulated) stepped dips with 20 ns edges
from the good rail to 130 mV under the range H trip (1.2 to 0.95 V) and 110 mV under the range L
trip (0.9 to 0.70 V), 100 to 1000 ns wide, then bisected to 10 ns. Every dip that asserted held
the reset for 65.0 to 66.0 clocks.

.. list-table::
   :header-rows: 1
   :widths: 14 16 35 35

   * - Range
     - Corner
     - Longest dip that leaves reset released
     - Shortest dip that asserts reset
   * - H
     - tt
     - 280 ns
     - 290 ns
   * - H
     - ss_hot
     - 280 ns
     - 290 ns
   * - H
     - ss_cold
     - 350 ns
     - 360 ns
   * - L
     - tt
     - 240 ns
     - 250 ns

.. figure:: power_up.png

   VDDA ramped from 0 to 2.7 V in 10 us with the rail at 1.2 V: VDDA, vref, unready and rst_n
   (startup bench at tt, schematic with the core extracted, timer co-simulated as its mapped
   gates, final sign-off run).

Application notes
-----------------

The figures in these notes come from the final sign-off run (schematic with the core extracted)
unless another run is named.

Supply order. unready stays high until VDDA is above its good level, the bias runs, the bandgap
start-up has handed over and VDD_AON is good, and the ready detector's open-drain pull-down holds
rst_n low while VDD_AON is too low for the timer. The benches cover VDDA rising with the rail and
VDD_AON present (startup, every corner), and VDD_AON rising last, dropping to 0 V and dipping to
0.5 V (aon_rise, aon_return and aon_dip, tt). With VDDA ramped in 10 us to 2.7 V, reset releases
32.9 to 45.2 us after the start of the ramp, at least 5.6 us after vref is within
1 % of its final value: the ready detector waits a settle delay, one bias leg charging 1.2 pF,
after the reference flag and bgok. A VDDA sag below 2.01 to 2.13 V asserts reset and holds the bandgap's output device off, so
the bandgap powers up again when VDDA is good. In the model bench's ramp run (VDDA down to 1.8 V
and back at 50 mV/us) ready returned 13.9 to 21.2 us after VDDA was good again, and the
reset followed one whole count later.

At the cold corners. `make aon-corners` ran the VDD_AON drop and dip (then one bench, aon_drop,
now aon_return and aon_dip: VDD_AON falls to 0 V for 2 us and returns, then dips to 0.5 V for
1 us, each after a whole release) with the timer
on its sg13g2_stdcell transistors at ss_cold and ff_cold, on commit fbfef5a (schematic with the
core extracted). Both events passed at both corners. rst_n stayed below 7 mV from 0.2 us after
each event began until the release, which came 65.4 and 65.1 clocks after unready fell at
ss_cold and 65.4 and 65.6 clocks at ff_cold. Both returns thus ended in a whole count, so the
timer needs no clear of its own at these corners.

Power-down. pd high opens both strings, stops the bias and holds reset asserted. Held high from
VDDA's first volt, as a power controller holds it at power-on (pd on the 10 us VDDA ramp), the
monitor draws 1.5 nA at tt over 90 to 100 us (1.2 to 3.7 nA over the five corners); entered
from the running monitor, 5.1 nA at tt 15 to 20 us after pd rises (4.3 to 8.7 nA). Both come from
the iq bench, which holds the first case, starts the monitor from it and then powers it down
again; the final sign-off run takes them at tt, and `signoff sim` of the bench on commit f4a3a76
at the five corners. In power-down every node that drives a gate is held at a rail by a switch on pd or by
logic whose inputs are held, except the bandgap amplifier's mirror and cascode-bias nodes, which
only their own diodes take toward the rails (Not met or not done). After pd falls, the bias and
the bandgap start again: ready returns after 19.2 to 29.2 us after a 5 us pd from the running
monitor (model bench block run), and after 21.2 to 32.8 us after pd held from VDDA's first volt
(a probe of the iq bench at tt, ff_cold, ss_hot and ss_cold on commit d94c776, not kept), where
the amplifier's mirror nodes start from their rails, and reset releases one count later with
the reference settled. vbg is discharged in power-down, so the bandgap restarts from zero after
a pd pulse (function bench, 3 us pulse, every corner).

Range change. range_l may change under a live rail. The range_change bench (every corner,
timer co-simulated) changes to range L and back to range H with the rail at 1.2 V, and moves the
rail between 1.2 and 0.9 V on range L, with reset released throughout. Range H with the rail at
0.9 V asserts reset 0.33 to 0.45 us after the range edge, and range L again releases it after a
whole count (66 edges).

Trim pins. The code is meant to be static, loaded from fuses before or while VDDA comes up. A
code that changes while the monitor runs moves vref at once, by up to 4 %, and the reset then
follows the rail against the new trip. The range_change bench loads 10000 and then 01111 with
the rail at 1.2 V on range H and the reset stays released (every corner). Each pin has a weak
pull-down, a long-channel copy of the bias sink, which draws 19 to 34 nA from a pin driven
to VDDA (trim bench, row trim_pin_current, at most 100 nA) and nothing in power-down. The pins are read by inverters on a filtered supply, so a
driven pin draws no other current.

VDDA steps. The reference holds within 1 % of its settled value through a VDDA step from 2.7 to
3.6 V in 1 us and back (0.66 to 0.91 %), and within 0.17 % through a droop from 3.6 to 2.7 V in
30 us and back, with the rail good and the reset released throughout (vdda_step and vdda_droop
benches, every corner). The same step in 100 ns moves vref by 1.24 to 1.36 % for a few
microseconds, and the reset stays released there too (vdda_step bench, own row vdda_step_fast,
every corner and at ff, 3.6 V, -40 C with wcs passives). The start-up pull-up's PMOS source sits
one vsg above ground, so the steps move no charge onto the bias-absent node: in a probe deck
that is not kept in the project, a 100 ns fall and rise took it from 15 to 43 mV at that
crossing. A dip that stops the
bias, or takes VDDA below its good level, asserts the reset and reruns the bandgap's power-up on
the return. After a 20 us dip to 1.2 V that returns in 1 us the reset releases with vref within
0.04 % of its settled value (vdda_held bench, every corner). Dips to 1.5 V and to 1.2 V for
20 us with 0.1 us returns leave vbg at most 1.056 V after the return, and the reset releases
22.1 to 29.7 us after the return with vref within 0.054 % (vdda_fast_return bench, every
corner).

Supply rejection. The psrr bench takes the bias, the bandgap and the reference string at code
00000 to the corner's operating point and gives vref's small-signal rejection of VDDA (every
corner, final sign-off run, schematic with the core extracted). It is 73.1 to 137.9 dB at DC,
71.3 to 76.6 dB at 1 kHz, 41.4 to 42.5 dB at 100 kHz and 48.2 to 51.1 dB at 1 MHz. The DC figure
is the ac transfer at 0.1 Hz. At ss_hot and ss_cold it reads 128 and 138 dB because vref's
dependence on VDDA nearly cancels at those operating points, so it is a point figure and not a
margin. The lowest, 73.1 dB at ff_cold (3.6 V), is the one to design with, and every corner
meets the own stretch goal of 60 dB. Above DC the rejection falls at 20 dB a decade from where a
transfer that grows with frequency overtakes the DC one, at a few hundred hertz at tt and
ff_cold and at a few hertz at the slow corners. It is lowest near 100 kHz and rises again
towards 1 MHz, and from 1 kHz up the five corners lie within 6 dB of each other. The bandgap
that the design follows states 103.7 dB (Design of a Bandgap Reference Voltage Source for D/A
Converter Circuit), which this design reaches at DC only at the slow corners.

.. figure:: psrr.png

   vref's rejection of VDDA against frequency at the five corners (psrr bench, bias, bandgap
   and reference string, schematic with the core extracted, final sign-off run).

Loading. vrail sees the rail string, about 1.2 MOhm, and 0.1 pF of tap wiring. The hysteresis
tap switches carry no DC current, so a source resistance of a few ohms adds no trip error. For
about 10 us after a fast rail edge (0.1 V/us) vref is kicked by up to 2.5 mV through the
comparator's input pair, which can move the trip up by up to 4 mV, towards an earlier reset
(schematic, the model bench's transistor sweep at tt before its fine window waited; design
notes, section "Model, logic bench and flow").

Safe operating area. The sg13_hv model cards carry limits of 3.0 V on VGS, VGD and VDS and 1.6 V
on VDB and VSB, which the kit's model file switches off. VDDA reaches 3.6 V, so every device
whose terminals span the supply is past those limits at the top of the supply range. With the
kit's check on at ff_cold (make soa on commit fbfef5a, schematic with the core extracted), 185
devices in the start-up and 181 in a run of range and trim changes went past a limit, by up to
3.67 V against 3.0 V (VGD) and 3.64 V against 1.6 V (VDB), and both runs passed their own checks.
The design notes, section "Safe operating area", give the counts by terminal pair. The supply
range stays as specified.

Behavioural model
-----------------

model/sentry_model.sv is a real-number SystemVerilog model of the whole monitor with the timer
RTL inside. It reads a parameter file written by the model bench for one corner and computes

::

   vref        = (vref0 (1 + a1 dT + a2 dT^2) + psrr (VDDA - VDDA0)) (1 + step code)
   falling trip = (vref + vos_fall) / k_fall(range)
   rising trip  = (vref + vos_rise) / k_rise(range)
   vos         = vos0 + b1 dT + b2 dT^2 + bv (VDDA - VDDA0)
   delay       = (t_inf + q / overdrive) (1 + c1 dT + c2 dT^2) (1 + cv (VDDA - VDDA0))

with dT the temperature less the corner's and code the trim code from -16 to 15. vref comes from
the bandgap and reference string run alone at -40, 27 and 125 C and at the other end of the
supply range, the trim step from operating points of the reference string at codes 10000,
00000 and 01111, the k ratios from the rail
string alone, and the offsets and delays from the comparator alone (with its bias and a level
shifter load) on 0.6 mV/us ramps and 100 ns steps of 10 and 80 mV. The ready behaviour uses the
VDDA-good thresholds and ready delays of the ramp run in the table above. The model waits the
longer of the first power-up's delay and the delay after the ramp run's sag to 1.8 V after every
return of VDDA; on transistors both include a power-up of the bandgap. The model's delay covers the comparator
alone (0.31 to 0.40 us for the 100 ns steps; model, final sign-off run), without the level
shifter, divider and timer of the transistor rows. At codes 01111 and 10000 the model's range H
trip lies within 0.08 mV of the transistors' at every corner.
`make model CORNER=ss_hot` runs the bench at one corner and prints the model's trips beside
the transistors'.

Mismatch
--------

The trip and trim benches were run with the kit's mismatch models on every device, over fixed
seeds from 1, outside CI (schematic with the core extracted). `make mc SAMPLES=300` ran on
commit 152087a, and the trip and trim benches at ss_hot and ff_cold (`signoff sim
signoff/sentry.toml trip trim --corner ss_hot,ff_cold --samples 30`) on the same commit. The
untrimmed falling trips:

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 12 12 18 14

   * - Run
     - Samples
     - Range
     - Mean (V)
     - Sigma (mV)
     - Spread (V)
     - Outside 3 %
   * - make mc, tt
     - 300
     - H
     - 1.0803
     - 10.2
     - 1.0545 to 1.1068
     - 0
   * - make mc, tt
     - 300
     - L
     - 0.8098
     - 7.6
     - 0.7905 to 0.8287
     - 0
   * - trip, ss_hot
     - 30
     - H
     - 1.0868
     - 13.7
     - 1.0636 to 1.1155
     - 1
   * - trip, ss_hot
     - 30
     - L
     - 0.8146
     - 10.0
     - 0.7966 to 0.8357
     - 1
   * - trip, ff_cold
     - 30
     - H
     - 1.0760
     - 8.6
     - 1.0602 to 1.0931
     - 0
   * - trip, ff_cold
     - 30
     - L
     - 0.8065
     - 6.2
     - 0.7940 to 0.8188
     - 0

The npn13G2 pair alone (make mc's second step, `sh benches/mc_npn.sh 300`, bandgap schematic
with mismatch on the npn13G2 instances only, at tt) spreads vbg by 8.9 mV (0.86 % of a mean of
1.0420 V), most of the total. That step ran on commit 2739393, because on 152087a one seed
stopped with 'timestep too small' (design notes, section "Mismatch at the corners"). The npn mismatch moves vbg by a fixed share of VT, so the spread grows with
temperature, and at ss_hot sample 17 falls outside both 3 % windows (1.1155 V and 0.8357 V).

Trimmed, each sample is trimmed at 27 C and 3.3 V from its own untrimmed range H trip and
measured at the corner's temperature and supply (the tt rows come from make trim-mc on commit
fbfef5a, under Trim). The table gives the worst distance from the nominal trip and, in brackets,
the sigma of the trimmed trip. No trimmed sample is more than 1.0 % from nominal.

.. list-table::
   :header-rows: 1
   :widths: 20 12 22 22 24

   * - Corner
     - Samples
     - Range H, worst error (sigma)
     - Range L, worst error (sigma)
     - Samples over 0.7 %, H / L
   * - tt, 27 to -40 C
     - 30
     - 0.56 % (2.6 mV)
     - 0.81 % (2.1 mV)
     - 0 / 1
   * - tt, 27 to 125 C
     - 30
     - 0.705 % (3.1 mV)
     - 0.72 % (2.4 mV)
     - 1 / 1
   * - ss_hot
     - 30
     - 0.55 % (3.2 mV)
     - 0.59 % (2.5 mV)
     - 0 / 0
   * - ff_cold
     - 28 of 30
     - 0.68 % (3.3 mV)
     - 0.81 % (2.7 mV)
     - 0 / 2

At ff_cold two samples (18 and 20) gave no trim figure. The operating point of one of their runs
failed gmin and source stepping, ngspice fell back to its transient operating point, and the
bench stopped the run, as it does for any such start. The trim deck now starts such a run from a
power-up of its own (design notes, section "Trim over mismatch, bench repairs and supply
rejection"). On commit ad71398 the trim bench ran over seeds 1 to 20 at ff_cold (`signoff sim
signoff/sentry.toml trim --corner ff_cold --samples 20`, schematic with the core extracted): every
sample gave its figures, 18 and 20 among them, and none needed the power-up, since with the
circuit as it now is their guesses converged. The worst trimmed samples were 0.30 % (range H)
and 0.43 % (range L), both sample 19, over untrimmed range H trips from 1.0605 to 1.0948 V.

In CI the trim bench runs over seeds 1 to 5 at tt and at ss_hot, with own rows that hold every
sample's trimmed error to 1.0 % (trim_mismatch_h and trim_mismatch_l, final sign-off run). The
worst samples were 0.135 % (range H) and 0.150 % (range L) at tt, and 0.571 % and 0.607 % at
ss_hot; the untrimmed range H trips of those samples spread from 1.0757 to 1.1106 V at tt and
from 1.0811 to 1.1161 V at ss_hot, and the codes from -13 to 2. Sample 2 at ss_hot, the one above
the 3 % window untrimmed, needed code -13 and kept the largest trimmed error. The samples are not
those of earlier runs, since the power-down holds added devices and the draws of the devices
after them moved.

Start-up over mismatch with fast transistors and slow passives at -40 C and 3.6 V (ff, wcs
resistors, capacitors and bipolars). In CI the crossing configuration runs the startup bench
(VDDA 0 to 3.6 V in 10 us, rail at 1.2 V) over seeds 1 to 10, and every sample released the reset
by 49.2 us (row crossing_startup_release, final sign-off run). Over seeds 1 to 30 (`signoff sim
signoff/sentry_crossing.toml startup --samples 30` on commit dd69571, schematic with the core
extracted) every sample released, at 38.0 to 49.2 us, 13.0 to 21.2 us after vref was within
1 %; the bias was within 10 % after 13.6 to 20.3 us. The latest release is 0.8 us inside the
50 us limit (Not met or not done).

On the same commit the startup bench ran over seeds 1 to 30 at ss_cold (`signoff sim
signoff/sentry.toml startup --corner ss_cold --samples 30`, VDDA 0 to 2.7 V in 10 us, schematic
with the core extracted): every sample released, at 41.7 to 49.1 us, 12.8 to 17.1 us after vref
was within 1 %, and 11 of 30 later than 45 us; at the crossing above 11 of 30 did too. On commit
6f689ba, before the power-down holds moved the draws, the same seeds at sf_hot released at 35.7
to 38.2 us (5.0 to 6.3 us after vref), at ss_hot at 34.9 to 37.0 us (8.2 to 9.4 us after) and at
ss_cold at 41.3 to 49.2 us.

Start-up and trip over mismatch at sf_hot and ss_hot. `make startup-mc` ran the startup bench
(VDDA 0 to 2.7 V in 10 us, rail at 1.2 V) with the kit's mismatch models on every device over
seeds 1 to 30 at sf_hot and at ss_hot, on commit e57f1ff (schematic, core extracted).
Every sample ran. At sf_hot vref was within 1 % after 31.7 to 33.8 us and the reset released
after 36.8 to 39.7 us, 5.0 to 6.2 us later (sigma 0.29 us); at ss_hot after 27.3 to 29.5 us and
35.8 to 38.4 us, 8.4 to 9.6 us later. The bias was within 10 % after at most 17.9 us. No sample
released less than 3 us after vref was within 1 %. `make mc CORNER=sf_hot` ran the trip bench over seeds 1 to 30 at sf_hot on commit
aa59087: every sample gave a trip, with a range H sigma of 11.1 mV (1.0658 to 1.1092 V) and a
range L sigma of 8.2 mV (0.8003 to 0.8307 V), and no sample outside either 3 % window. Before the
trip bench started from its own transient operating point, 1 of those 30 samples found no
operating point.

Not met or not done
-------------------

Every row of the specification and every own row is met in the final sign-off run, and the
core's configuration gives zero DRC errors and an LVS match. The following are open or limited:

- The own script that measures rule LU.b and the wide-metal spacing rules is not written. The
  sign-off drc runs the kit's KLayout deck, whose tables hold those rules, and the project does
  not write a second check of what the sign-off command checks. It stays in signoff/pending.
- The third range, for the 3.3 V I/O rail, is not built. It stays in signoff/pending.
- The transistor-level timer rows run at tt in CI, because the timer on transistors costs about
  20 s of CPU a simulated microsecond. The VDD_AON drop and dip also ran at ss_cold and ff_cold
  outside CI (Application notes). The same sequences run at every corner with the timer
  co-simulated as its mapped gates.
- Only the bandgap core is drawn. Every other block is simulated as its schematic with estimated
  wire loads, and the timer's layout exists only as the flow's routed database.
- The sg13_hv devices go past their model cards' voltage limits at the top of the supply range
  (Application notes).
- The bandgap start-up flag toggles with VDDA held between 1.4 and 1.8 V. The reset stays held
  there, because the VDDA-good term is low.
- Untrimmed, 1 of 30 mismatch samples at ss_hot falls outside each 3 % window (Mismatch). The
  specification's rows hold the nominal trip at every corner and the sigma at tt, and both are
  met. Trimmed, every sample of that run is within 0.6 %. In the final sign-off run, sample 2 of
  the trim bench at ss_hot is above the range H window untrimmed (1.1161 V) and within 0.61 %
  trimmed.
- With fast transistors and slow passives at -40 C and 3.6 V, the latest of 30 mismatch samples
  releases the reset 49.2 us after the start of a 10 us ramp, 0.8 us inside the 50 us limit
  (49.2 us over the ten samples of CI). There the bgok and settle delays, each one bias leg into
  1.2 pF towards thresholds near half of VDDA, are longest, and they grow as a sample's bias
  current falls.
- The release within 45 us of the ramp's start that the design plan aims at is not met for every
  mismatch sample: 11 of 30 at ss_cold (up to 49.1 us) and 11 of 30 at the crossing above (up to
  49.2 us) release later (commit dd69571). It stays in signoff/pending. The specification's 50 us
  holds.
- In power-down the bandgap amplifier's diode nodes (d1, d2, d7, vcas, cbm and the filtered
  cascode gate) are held only by their own diodes. With pd held from VDDA's first volt they sit
  within 0.07 V of their rails, but 20 us after pd from a running monitor they are 0.44 to 0.76 V
  off (mirrors, cbm) and 1.04 to 1.50 V above ground (cascode bias), at tt, ff_cold, ss_hot and
  ss_cold (probe on commit d94c776, not kept). Holds there slowed the restart after a short pd,
  or moved the loop and psrr benches' operating points onto ngspice's transient fallback (design
  notes, section "Power-down held from power-up"). The other gate nodes inside the monitor are
  held at a rail; the trim pins are inputs, and their pull-downs are off in power-down.
- Under mismatch at ff_cold, 2 of 30 trim runs stopped because one of their operating points
  came only from ngspice's transient fallback (Mismatch). Their trimmed figures are missing.
- The noise of the reference was not simulated.
