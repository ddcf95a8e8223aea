onerail-sentry datasheet
========================

onerail-sentry is a dual-range brown-out monitor for the core rail of an application processor on
IHP SG13G2. It asserts reset when the rail falls below 1.080 V (range H, 1.2 V rail) or below
0.810 V (range L, 0.9 V low-voltage point). The falling thresholds are set by a bandgap reference
and are untrimmed. The analog part runs from VDDA (2.7 to 3.6 V) on sg13_hv devices, and a
reset-release timer on sg13g2_stdcell in the 1.2 V always-on domain releases the reset 64 or 1024
clock cycles after the rail is good and the reference is ready.

Block diagram
-------------

::

   VDDA domain                                                                    VDD_AON domain
   pd --> bias --> bgr_amp --> vbg --> ref_divider --> vref --> comparator --> rail_ok --> shifter --> brown --+
         (beta      (two-stage  |       (rhigh)       +-> vrdy --> ready --------> ready --> shifter --> unready -+--> timer --> rst_n
          mult.)     Miller)    +-- bgr_core (npn13G2 8:64, rppd R0 to R3)     ^ bias, start-up off,              ^        ^
   vrail --> rail_divider (range and hysteresis taps) --> vsense --> comparator   VDDA good, VDD_AON good   clk, long_hold   |
                                                                                  ready detector hold (open drain) ---------+

The bandgap core sums both branch currents in R0, so VBG = VBE1 + VT ln(8) (R1 + 2 R0) / R3, on an
8:64 array of separate npn13G2 instances in common centroid. The reference string divides vbg to
vref (0.600 V). The rail string selects one of four zero-current taps with sg13_hv switches, by
range and by the comparator's own output, which gives the hysteresis. The comparator has a PMOS
input pair. The ready detector flags the reference ready when its tap vrdy, the bias current, the
bandgap start-up, VDDA and VDD_AON are all good. Two inverting level shifters carry rail_ok and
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

Every figure in this table comes from the final sign-off run (`.ci/run` on a fresh clone of commit
898e777, `signoff run` on signoff/sentry.toml and signoff/sentry_bgr_core.toml, both SIGNOFF PASS)
unless its note names another run. The model bench's block runs are part of that run. Min and max are taken over the four corners tt (3.3 V, 27 C), ss_hot (2.7 V,
125 C), ss_cold (2.7 V, -40 C) and ff_cold (3.6 V, -40 C), with resistors, capacitors and bipolars
at wcs for the slow and bcs for the fast corners. Typ is tt. The circuit column says what was
simulated: "schematic" is every block as its hand-written schematic with junction areas and wire
loads and the bandgap core as its extracted layout; "model" is the real-number model with its
parameters from block runs at that corner.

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
   * - Range H falling trip
     - 1.0760
     - 1.0793
     - 1.0854
     - V
     - schematic
     - limit 1.0476 to 1.1124
   * - Range L falling trip
     - 0.8066
     - 0.8094
     - 0.8140
     - V
     - schematic
     - limit 0.7857 to 0.8343
   * - Range H hysteresis
     - 25.3
     - 26.9
     - 26.9
     - mV
     - schematic
     - limit 10 to 40
   * - Range L hysteresis
     - 20.5
     - 21.7
     - 21.7
     - mV
     - schematic
     - limit 10 to 40
   * - Range H falling trip, sigma from mismatch
     -
     - 10.4
     -
     - mV
     - schematic
     - tt, 30 seeds; limit 16.2
   * - Range H falling trip, -40 to 125 C span
     -
     - 4.1
     -
     - mV
     - schematic
     - tt; stretch goal 8
   * - Assertion delay, range H, 1.2 to 0.95 V in 100 ns
     - 0.42
     - 0.46
     - 0.57
     - us
     - schematic
     - trip crossing to rst_n low; limit 2
   * - Assertion delay, range L, 0.9 to 0.70 V in 100 ns
     - 0.37
     - 0.41
     - 0.51
     - us
     - schematic
     - limit 2
   * - Reference within 1 %, VDDA 0 to 2.7 V in 10 us
     - 17.3
     - 19.7
     - 22.9
     - us
     - schematic
     - limit 40
   * - Reset release, same ramp
     - 25.8
     - 27.4
     - 31.3
     - us
     - schematic
     - limit 50, 64 cycles
   * - Release after the reference settles, same ramp
     - 5.7
     - 7.7
     - 9.3
     - us
     - schematic
     - at least 0
   * - Bias within 10 %, same ramp
     - 14.2
     - 15.5
     - 17.0
     - us
     - schematic
     - limit 20
   * - Reference error at release, VDDA ramps of 30 and 200 us
     - 0.11
     - 0.13
     - 0.14
     - %
     - schematic
     - own limit 1
   * - Bandgap loop phase margin
     - 65.7
     - 69.8
     - 72.5
     - deg
     - schematic
     - limit 50; unity gain 62 to 112 kHz
   * - VDDA current
     -
     - 10.3
     -
     - uA
     - schematic
     - tt only; limit 40
   * - Power-down current
     -
     - 4.3
     -
     - nA
     - schematic
     - tt only; stretch goal 50
   * - vbg at the core's branch balance
     - 1.0383
     - 1.0418
     - 1.0476
     - V
     - extracted core
     - core alone
   * - VDDA good, rising
     - 2.33
     - 2.40
     - 2.52
     - V
     - schematic
     - model bench block run
   * - VDDA good, falling
     - 2.03
     - 2.07
     - 2.15
     - V
     - schematic
     - model bench block run
   * - Ready after VDDA becomes good, first power-up
     - 12.0
     - 13.3
     - 14.7
     - us
     - schematic
     - model bench block run
   * - Ready after pd falls
     - 12.8
     - 14.0
     - 17.9
     - us
     - schematic
     - model bench block run
   * - Model against transistors, range H falling trip
     - 0.005
     - 0.27
     - 0.44
     - mV
     - model
     - limit 5
   * - Model against transistors, range L falling trip
     - 0.005
     - 0.08
     - 0.22
     - mV
     - model
     - limit 5

The range H falling trip over 300 mismatch samples at tt is given under Mismatch below. The
transistor-level timer rows (VDD_AON rising last, dropping to 0 V, dipping to 0.5 V, and rail
dips of 0.2 to 1 us) pass at tt, where they run. Every whole-monitor sequence (function,
vdda_droop, vdda_held, slow_ramp, range_change) passes at every corner.

.. figure:: trip_temperature.png

   Falling trips against temperature at each corner's supply. Lines are the model with the
   parameters of that corner's block runs; points are the transistor trips of the trip bench
   (schematic, core extracted), both from the final sign-off run. ss_hot and ss_cold share
   process and supply, so their model lines coincide.

.. figure:: loop_gain.png

   Bandgap loop gain and phase at the four corners (loop bench, schematic with the core
   extracted, final sign-off run).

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
                       |<- 0.37 to 0.57 us after the crossing
                                           |<-- 66 or 1026 edges -->|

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
0.5 V (aon_rise, aon_return and aon_dip, tt). With VDDA ramped in 10 us to 2.7 V, reset releases 26 to 31 us after the start of the
ramp. A VDDA sag below 2.03 to 2.15 V asserts reset. In the model bench's ramp run (VDDA down to
1.8 V and back at 50 mV/us) ready returned 0.56 to 0.70 us after VDDA was good again, and the
reset followed one whole count later.

Power-down. pd high opens both strings, stops the bias and holds reset asserted, and draws 4.3 nA
at tt. After pd falls, the bias and the bandgap start again, ready returns after 12.8 to 17.9 us,
and reset releases one count later with the reference settled. vbg is discharged in power-down,
so the bandgap restarts from zero after a pd pulse (function bench, 3 us pulse, every corner).

Range change. range_l may change under a live rail. The range_change bench (every corner,
timer co-simulated) changes to range L and back to range H with the rail at 1.2 V, and moves the
rail between 1.2 and 0.9 V on range L, with reset released throughout. Range H with the rail at
0.9 V asserts reset 0.34 to 0.46 us after the range edge, and range L again releases it after a
whole count (66 edges).

Loading. vrail sees the rail string, about 1.2 MOhm, and 0.1 pF of tap wiring. The hysteresis
tap switches carry no DC current, so a source resistance of a few ohms adds no trip error. For
about 10 us after a fast rail edge (0.1 V/us) vref is kicked by up to 2.5 mV through the
comparator's input pair, which can move the trip up by up to 4 mV, towards an earlier reset
(schematic, the model bench's transistor sweep at tt before its fine window waited; design
notes, section "Model, logic bench and flow").

Behavioural model
-----------------

model/sentry_model.sv is a real-number SystemVerilog model of the whole monitor with the timer
RTL inside. It reads a parameter file written by the model bench for one corner and computes

::

   vref        = vref0 (1 + a1 dT + a2 dT^2) + psrr (VDDA - VDDA0)
   falling trip = (vref + vos_fall) / k_fall(range)
   rising trip  = (vref + vos_rise) / k_rise(range)
   vos         = vos0 + b1 dT + b2 dT^2 + bv (VDDA - VDDA0)
   delay       = (t_inf + q / overdrive) (1 + c1 dT + c2 dT^2) (1 + cv (VDDA - VDDA0))

with dT the temperature less the corner's. vref comes from the bandgap and reference string run
alone at -40, 27 and 125 C and at the other end of the supply range, the k ratios from the rail
string alone, and the offsets and delays from the comparator alone (with its bias and a level
shifter load) on 0.6 mV/us ramps and 100 ns steps of 10 and 80 mV. The ready behaviour uses the
VDDA-good thresholds and ready delays of the ramp run in the table above. The model waits the
first power-up's delay after every return of VDDA, which is longer than the 0.56 to 0.70 us that
the transistors took after the ramp run's sag to 1.8 V. The model's delay covers the comparator alone (0.31 to 0.40
us for the 100 ns steps; model, final sign-off run), without the level shifter, divider and
timer of the transistor rows.
`make model CORNER=ss_hot` runs the bench at one corner and prints the model's trips beside
the transistors'.

Mismatch
--------

The trip bench was run with the kit's mismatch models on every device, over fixed seeds, on
commit 3b93b42 (schematic with the core extracted; the circuits are those of the final run).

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
     - 1.0792
     - 10.1
     - 1.0513 to 1.1100
     - 0
   * - make mc, tt
     - 300
     - L
     - 0.8089
     - 7.5
     - 0.7884 to 0.8307
     - 0
   * - trip, ss_hot
     - 30
     - H
     - 1.0849
     - 13.3
     - 1.0473 to 1.1126
     - 2
   * - trip, ss_hot
     - 30
     - L
     - 0.8132
     - 9.9
     - 0.7852 to 0.8335
     - 1
   * - trip, ff_cold
     - 30
     - H
     - 1.0760
     - 8.4
     - 1.0545 to 1.0926
     - 0
   * - trip, ff_cold
     - 30
     - L
     - 0.8063
     - 6.2
     - 0.7902 to 0.8185
     - 0

The npn13G2 pair alone (make mc, second step, 300 samples at tt) spreads vbg by 8.9 mV (0.86 %),
most of the total. At ss_hot the spread grows to 1.2 % of the trip, and 2 of 30 samples fall
just outside the range H window (by 0.3 and 0.2 mV). The trip is untrimmed. A trim of the
reference tap, which the specification names as later work, would close that margin.

Not met or not done
-------------------

Every row of the specification is met in the final sign-off run, and the core's configuration
gives zero DRC errors and an LVS match. The following are open or limited:

- The own script that measures rule LU.b and the wide-metal spacing rules is not written. The
  sign-off drc runs the kit's KLayout deck, whose tables hold those rules, and the project does
  not write a second check of what the sign-off command checks. It stays in signoff/pending.
- The transistor-level timer rows run at tt only, because the timer on transistors costs about
  20 s of CPU a simulated microsecond. The same sequences run at every corner with the timer
  co-simulated as its mapped gates.
- Only the bandgap core is drawn. Every other block is simulated as its schematic with estimated
  wire loads, and the timer's layout exists only as the flow's routed database.
- The bandgap start-up flag toggles with VDDA held between 1.4 and 1.8 V. The reset stays held
  there, because the VDDA-good term is low.
- With mismatch at ss_hot, 2 of 30 samples fall just outside the range H window and 1 outside
  the range L window (Mismatch above). The specification's rows hold the nominal trip at every
  corner and the sigma at tt, and both are met.
- The noise of the reference was not simulated.
