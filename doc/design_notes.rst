Design notes
============

Each entry is a failure met while the monitor was built, with its cause and the fix. Figures
named here come from schematic simulations, with the bandgap core extracted once it was drawn.
Where no bench of the project is named they come from block decks run during design and not kept
in the project, at tt unless a corner is named.

Bandgap and bias
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - vbg settled at 1.044 V, not near 1.09 V.
     - Q1 is eight instances at 250 nA each, so VBE1 is about 55 mV lower than for one device at
       2 uA. The flattest temperature slope on the kit models sits at 1.044 V.
     - vbg is kept at 1.044 V with (R1 + 2 R0) / R3 = 7.53 from the temperature sweep, and the
       reference string is sized for it.
   * - Temperature sweeps settled at vbg = 0.
     - The core has a zero-current operating point.
     - Benches check bgok and print a failing figure when the loop is parked. The npn mismatch run
       steers its operating point with a nodeset.
   * - Loop gain fell to 54 dB at ss_hot.
     - With the input pair's body at its source the pair sat 40 mV from triode.
     - The pair's body is tied to vdda, which gives 0.5 V of margin.
   * - vbg reached 2.1 V during the VDDA ramp and bgok rose early.
     - The output device's gate floated low before the bias ran.
     - A clamp holds the output device off until a bias leg has charged a bias-present node, and
       in power-down.
   * - Phase margin was 55 degrees at ff_cold.
     - The long-channel mirror poles sat near the unity-gain frequency.
     - The amplifier current was doubled and the Miller capacitor set to 1.9 pF (66 to 73 degrees
       over the corners).
   * - Amplifier offset read 0.75 mV sigma.
     - The mirrors' gm was a quarter of the pair's.
     - Mirrors of 2u/60u and a pair of 8 x 12u/5u a side (0.56 mV over 10 samples).
   * - vbg overshot to 1.65 V on a 3.3 V ramp and bgok rose while vbg was 30 % high.
     - The start-up pulled the output gate down without a limit and charged the Miller capacitor
       the wrong way, the PMOS mirror of the amplifier was still cut off when the loop took over,
       and a fast VDDA ramp demanded more current than the amplifier had.
     - The output gate is held off for 2 to 5 us after the bias starts, the start-up current
       flows through a half-size replica of the output device, and bgok follows the release
       through a delay. The peak is now 0.6 % above final at the worst corner.
   * - Transient runs of the whole monitor stopped with 'timestep too small' on an npn13G2.
     - The thermal node of the kit's npn13G2 stalls near zero current, and the default tolerances
       were too tight for the mixed circuit.
     - Self-heating is off on the core's npn instances (under 0.2 uW each heats a device by about
       2 mK), and every bench runs with gear integration, abstol=1e-13, vntol=1e-7 and
       rshunt=1e12.
   * - vref followed the VDDA slew rate: 0.77 % high while VDDA rose at 4.5 V/ms, 5.5 % low
       on a 30 V/ms droop from 3.6 to 2.7 V (6.5 % at ss_cold), and 5 % high on the way back.
     - The Miller capacitor ran from vbg to n1, the gate of the output device, which must follow
       VDDA to hold the output current. The first stage had to carry 1.9 pF times the slew (57 nA
       at 30 V/ms), an input error near 4 mV. A capacitor of a tenth the area cut the error to
       1.7 %, which confirmed the path.
     - The Miller capacitor goes into the source of an NMOS cascode of the first stage (c1),
       which does not move with VDDA. The error fell to 1.1 % at tt.
   * - After the cascode fix vref still moved 1.1 % for 2 us at each change of the VDDA slope.
     - The bias current dropped 7.7 % during the droop, against 2.6 % for the same VDDA static.
       The start-up pull-up of the beta multiplier had its gate on vbn and coupled VDDA slew into
       it through 90 um2 of gate. With an ideal bias the error was 0.3 %.
     - The pull-up's gate is on vss. The droop error is now 0.3 % at tt, ss_cold and ff_cold, and
       the reference holds within 0.1 % of its settled value down to a VDDA of 2.0 V (2.2 V at
       ss_hot) on a 400 us ramp.
   * - The first cascode bias left c1 at 1.2 V and the reference 1.8 % high at VDDA = 2.2 V.
     - Replicas at the cascode's density put c1 at the mirror's gate voltage and took the
       headroom of the cascode below 2.4 V.
     - The lower replica is wide and short, which sets c1 at 0.55 to 0.75 V over the corners.
   * - vbg fell 12 % for 3 us when VDDA stepped from 2.7 to 3.6 V in 100 ns.
     - bpok, charged by one bias leg, lags the step, and the clamp on the output device's gate
       turns it off.
     - Not fixed. A keeper that tied bpok to VDDA once charged removed the dip, but it also kept
       bpok high through a VDDA dip that stopped the bias. At ss_cold, VDDA falling from 2.7 to
       1.2 V for 20 us then released the reset with vref 1.82 % off, and a 0.1 us return drove
       vbg to 2.36 to 2.99 V. The keeper was taken out. The 3 us dip after a 0.9 V jump is too
       short for a release, and it lowers vref, so it cannot assert a reset either.
   * - With VDDA held at 1.5 V at tt, the start-up flag oscillated at about 20 MHz for 1 us during
       the hand-off, and the whole-monitor run stopped with 'timestep too small'.
     - The release flag has no hysteresis, and below about 2 V the amplifier cannot yet hold the
       output current once the start-up lets go.
     - Not fixed. Three kinds of hysteresis were tried. A switched part of the sink (2:1, then
       4:1) still let the flag toggle up to 20 times at 2.0 V at ss_cold, and at 4:1 the bias
       current left its 10 % band again at the release, which put startup_bias at 20.4 us at
       ss_cold. A latching pull-up of 3/8 of a unit parked the core at vbg = 0.63 V with VDDA
       at 2.0 V at ss_cold and broke a power-up at ff, bcs, 125 C and 3.6 V. The sink is back to
       half a unit. The flag toggles 4 to 6 times below 2.2 V, where the VDDA-good term holds
       the reset, and the run no longer stops since the gmin and cshunt entry below. A
       continuous hand-off, where the injected current falls as the sensed current rises,
       would remove it.
   * - At ff, bcs, 125 C and 3.6 V, m6 and m8 sat in triode with c1 at 0.56 V, and the loop's
       low-frequency gain fell from 73 to 60 dB.
     - The cascode bias set c1 too low for hot, fast devices.
     - The lower replica is a 1u/6u diode, which lifts c1 to 0.72 V there.
   * - The loop bench's operating point failed at cold corners whatever the nodesets or solver
       options, and at ff_cold it parked at zero current.
     - Newton reaches the working point only from within tens of mV of each junction, and the
       junction voltages move by 100 mV from 27 to -40 C. The start-up and flag circuits narrow
       the basin further.
     - The bench sets its nodesets from the run's temperature (alterparam from the control
       block's $temp, then reset). It converges by Newton at the four corners and at nine more
       combinations of process, supply and temperature.
   * - The beta-multiplier current reached 90 % of its final value 19.9 us after the start of a
       10 us VDDA ramp at ss_hot, against a limit of 20 us.
     - The start-up pull-up (0.45u/200u) was so weak that the four sink legs turned the
       injection off at a tenth of the final current. The loop's own positive feedback then
       took 8 us to bring the current up.
     - The pull-up is 0.45u/100u, so the sinks take over later. The 90 % point now comes at
       16.9 us at ss_hot and 17.0 us at ss_cold in the startup bench. A pull-up of 0.45u/50u
       was faster still (15.2 us), but at ff, -40 C and 3.6 V it carried 1.3 uA against the
       1.0 uA that the four sinks can take, so st stayed at 1.4 V and the injection raised the
       bias current by a quarter (found by the loop bench's operating point at ff_cold). At
       0.45u/100u the sinks outrun the pull-up 1.5 times there and st sits at 57 mV. The
       ratio of pull-up to bias current spreads by several times over the corners, so a faster
       hand-over needs a pull-up that tracks the bias, not another length.

Rail path
---------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Comparator delay of 450 to 560 ns at 10 mV of overdrive.
     - The mirror-loaded first stage railed and had to slew back.
     - Part of the first-stage load is a diode clamp.
   * - Systematic comparator offset of 1.3 to 2.7 mV.
     - Load devices of mixed width and length had different thresholds.
     - Every device of a stage is a repeat of one unit shape at equal current density.
   * - The trip read 2 to 4 mV late on a 3 mV/us sweep.
     - With one gain stage the comparator ran out of gain-bandwidth at small overdrive.
     - Clamped gain stages, and a trip bench that makes a second pass at 1 mV/us in a narrow
       window.
   * - The comparator drew about 10 uA when driven hard.
     - The clamped stages multiply the overdrive current.
     - The inputs are arranged so that the rail-good state starves the chain (1.0 uA), and the
       rail-low state is capped at 3.9 uA.
   * - The trip bench parked rail_ok at mid-rail at ss_cold.
     - The operating point found a state with the rising tap switch half on.
     - The bench starts the hysteresis loop with rail_ok high, as a 1.2 V rail requires.

Ready detector, level shifter and timer
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Ready drew 1.6 uA at ff_cold and 4.6 uA at ff_hot.
     - One bias leg into the 8 MOhm pull-down left the AND node near mid-rail.
     - Two legs are steered into the pull-down, and the threshold legs are halved.
   * - The vrdy tap ratio would exceed 1 at the measured vbg.
     - The tap had been set for vbg = 1.09 V.
     - The tap is at 0.985 of vbg and the vrdy input device is 0.5/17, which flags at 88 to 94 %
       of the final vbg over the four corners.
   * - Ready pulsed high for about 0.5 us as the bias started, with vrdy still low.
     - With no current the threshold nodes rest in the pass state, and the steering legs start
       faster than the starved legs.
     - Not fixed in the block. bgok rises later and masks the pulse at every corner run.
   * - The mapped timer read rst_n undriven in Yosys.
     - The kit cells were unknown modules.
     - The Liberty file is read with -lib before the RTL.
   * - Whole-monitor runs with the timer on its transistors stopped with 'timestep too small' at
       a clock edge for every maximum step from 0.2 to 5 ns.
     - A NaN enters the Newton solution during the edge, and ngspice carries it into every
       smaller retry. The device that ngspice names (an npn13G2 of the core, or node vaon for the
       timer alone) is only where it is noticed.
     - The transistor-level benches add cshunt=1e-14 (10 fF on every node) and limit the step to
       5 ns. 20 ns is the largest step that converged and 50 ns failed. The added capacitance
       delays the reset on a dip by 60 to 90 ns at tt and changes no dip's outcome.
   * - The transistor-level timer costs 20 to 30 s of CPU for each simulated microsecond.
     - Every time point evaluates about 700 PSP transistors, and each 10 MHz clock edge needs
       tens of points.
     - Each event has its own bench of 11 to 18 us that starts with VDDA and the rail settled,
       and the long sequences run the timer as its mapped gate netlist in d_cosim. The whole
       function sequence on transistors is make function-cells, outside CI.
   * - After the changes to the ready detector, aon_rise stopped at 2.59 us with 'timestep too
       small' on a core npn13G2, with the schematic core as well as the extracted one, and
       earlier whole-monitor runs had stopped the same way at the pd pulse and at the range
       change.
     - A NaN at an edge of ready, as in the clock-edge entry above. A 4 ns step instead of 5 ns,
       or gmin of 1e-11 S, ran through. Trapezoidal integration and KLU did not.
     - gmin=1e-11 and cshunt=1e-14 in the spice options of every configuration. gmin alone
       still let the startup bench stop at 22.8 us at tt. gmin moves vref by 50 uV at tt.
   * - A settled start parked rail_ok at 1.39 V with a nodeset on it.
     - ngspice releases a nodeset before the final solution, and the hysteresis loop settled at
       its balance point with both range H tap switches half on.
     - The settled benches set rail_ok with .ic, as a 1.2 V rail requires.
   * - When VDD_AON dropped to 0 V for 2 us and returned, rst_n rose with VDD_AON to 0.68 V
       before the timer was cleared (aon_return at tt).
     - ready followed the VDD_AON loss only after 2.5 to 2.9 us, through the 8 MOhm pull-down
       of the AND node, so the timer was not cleared during the drop and its flops kept the
       released state. On the return the hv PMOS of the unready level shifter pulls up only
       above about 0.6 V, while the lv flops already drive from about 0.35 V.
     - The ready detector holds rst_n low through two VDDA-driven hv NMOS pull-downs, one while
       ready is low and one straight from the VDD_AON threshold inverter.
   * - With only the hold, a VDD_AON dip to 0.5 V for 1 us left ready high and rst_n held low,
       and the timer released again 1015 clocks later instead of 66.
     - The counter reads rst_n back, so holding that net low restarted the count from 65
       through the wrap of the 10-bit counter.
     - Each threshold inverter also pulls the AND node down directly, so ready falls within
       a fraction of a microsecond of any failed term and the timer is cleared whenever the hold
       acts and VDD_AON can drive unready.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The drift bench gave the same trip at every temperature.
     - ngspice's reset reloads the deck's temperature.
     - The temperature is set after each reset.
   * - The npn mismatch run gave a sigma of 450 mV.
     - The first operating points failed or parked at zero current, and their samples kept the
       vector's initial values.
     - Seeds start at 1, every sample starts up from a VDDA ramp instead of an operating point,
       and the run fails when any sample is below 0.5 V.
   * - The trip bench stopped at ss_cold during the range L sweep, and with cshunt=1e-16 the
       operating point failed for some mismatch samples.
     - Convergence of the npn13G2 core at -40 C, and cshunt disturbing the DC solution.
     - The trip and drift benches run with chgtol=1e-16 and without cshunt.
   * - The loop bench printed -1 at one corner or another, depending on the solver options.
     - Its AC analysis needs a DC operating point, which the bias and start-up circuits make hard
       to find.
     - A nodeset on vbg, vx and vy let tt, ss_hot and ss_cold converge. The temperature-aware
       nodesets of the bandgap entries above replaced it.
   * - function_typical read 0 at tt although every event of the sequence had happened.
     - The check that reset is held through the VDDA dip took the maximum of rst_n from the very
       crossing at which it fell, where rst_n is still half the supply.
     - The window starts 50 ns after that crossing.
   * - Every start-up row gave no value.
     - The measure of the last exit from the upper 1 % band finds nothing when the reference
       never overshoots, and the sign-off run voids a run on a failed measure that other lines
       use.
     - Those two measures are listed in the bench's may_fail, and their preset of 0 stands for a
       band that was never crossed.
   * - A slow_ramp bench that ran both ramps with alterparam and reset stopped after the first.
     - The co-simulated timer loses its connection to Icarus at a reset ('mismatched
       XSPICE/co-simulator input counts 4/0').
     - One run holds both ramps, with VDDA switched off between them.
   * - The co-simulated whole-monitor benches cost about four times what the same run costs
       without a clock.
     - The clock source in ngspice set two breakpoints a cycle, and each edge took about 20 time
       points. An earlier trial with a digital clock had kept the analog clock source in the
       deck, which is why it seemed to change nothing.
     - The co-simulated timer takes its clock from a digital oscillator, so no clock reaches an
       analog node. A 20 us cut of the step bench fell from 8770 to 2490 time points and from
       60 to 27 s of analysis at tt, and the whole step bench from 143 to 39 s. The transistor-level timer benches keep the analog clock through 50 ohm.
   * - A check that vref stays within 0.1 % over the trip sweep failed at every corner.
     - The comparator's input pair couples the rail slew into vref, which has about 0.35 MOhm of
       source resistance: 2 to 3 mV during the fast parts of the sweep and 16 mV at the range
       change. At the 1 mV/us of the measuring windows it is under 0.1 mV.
     - The trip bench checks instead that vref moves by less than 0.1 % in the 5 us before its
       sweep.
   * - Two of the 30 mismatch samples of the trip bench failed its settling check (0.6 mV in
       the 5 us before the sweep, against 0.1 %).
     - When the bgok delay node reaches VDDA, about 35 us into the run, its charging leg enters
       triode and draws gate charge from vbp. The bias current moves by 0.06 % and vbg by
       0.08 % for about 2 us.
     - Not fixed in the block, because it is under a tenth of the trip budget. The check allows
       0.2 %, which still fails a reference that is settling (the sample that started the
       sweep at 0.504 V was 16 % off).
   * - A measure named vdda found nothing.
     - The name clashes with the node vector vdda.
     - It is called vdda_level.
   * - The function bench failed at ss_cold after the power-down pulse, with no release by
       125 us.
     - The restart after pd repeats the bias-present delay (8 us at ss_cold), the start-up, the
       bgok delay and the count, and takes 26 us. The bench had allowed 25 us, a window of its
       own with no basis in the specification.
     - The bench runs to 140 us and allows 40 us after the pd release, the same as the
       startup_release limit leaves after a 10 us VDDA ramp.
   * - The recovery check of the function bench failed once brown could pulse low while VDDA
       returned from its dip.
     - The check took the first fall of brown after 64 us, which was then a later event.
     - It checks instead that brown and unready are both low for the N + 2 clocks before the
       release and that one of them was high in the 3 clocks before that.
   * - The transistor-level benches found their first release less than 0.1 us before the event.
     - With the fast pull-downs of the ready detector, ready rises about 0.2 us later after
       VDD_AON comes up, and the first count ended at 7.45 us against an event at 7.5 us.
     - The events start at 8 us.
   * - The trip bench printed each trip three times, which the sigma row refuses.
     - Both sweep passes printed their measures under the figure names.
     - The measures are read into their own names and each figure is printed once.
   * - Once the start-up sink of the bandgap went back to half a unit, the six transistor-level
       benches that share the settled start all stopped at 0.87 us with 'timestep too small'
       (named on a Q2 instance of the extracted core).
     - The ready detector's latch flips there as VDD_AON becomes good. At exactly the 5 ns step
       limit the solver lost that edge. The same run with limits of 3, 4, 6, 8 or 10 ns, trap
       integration, gmin=1e-12 or reltol=5e-4 went through, which points to the solver rather
       than the circuit.
     - None in the options. With the faster start-up of the beta multiplier, every one of the
       seven benches runs through at 5 ns. A failure of this kind can come back with any change
       of the circuit, and it shows as a row with no value, never as a pass.
   * - The function sequence with the timer on transistors (make function-cells) stopped with
       'timestep too small' at 70.2 us with the schematic core, and at 62.6 us with the extracted
       core and a 4 ns step limit. The run with the extracted core at 5 ns passed.
     - Both stops come after the return of VDDA from 1.8 V in 100 ns at 62.1 us, while the
       monitor recovers and the transistor timer counts. The edge that the solver lost was not
       traced further. The co-simulated function bench runs the same sequence at every corner.
     - Not fixed. The target now simulates the extracted core like the sign-off benches, and
       the README records the pass with the two failed runs.
   * - The sign-off run noted that the bgr_core bench reached its operating point at ff_cold only
       through ngspice's transient fallback.
     - The bench guessed only vx and vy. Its sweep starts at vbg = 0.9 V, below the balance
       point, where the open-loop amplifier holds its output at VDDA.
     - The temperature-aware guesses of the loop bench for the bias, core and amplifier are one
       include that both benches use, and the core bench adds its output stage at the rail.
       Newton now converges at the four corners, and the balance point at ff_cold moved from
       1.0386 to 1.0383 V. At the crossing of ff, 3.6 V, 125 C and wcs passives (outside CI)
       the operating point still comes from the fallback, with the same 1.0476 V either way.
   * - The CI run that landed commit fbfef5a took 37.1 minutes of wall time, over the 30-minute
       aim.
     - Not traced. That run's CPU time is not on record. The same commit's .ci/run on a fresh
       clone with an empty HOME, on 8 otherwise idle cores, took 22.3 minutes of wall and 142
       CPU-minutes, of which the monitor's spec check took 17.6 minutes and its faults 4.5, so
       the landing's machine was slower or shared.
     - None in the project. The README gives the wall and CPU time of the final clean-clone run,
       and the longest single run (aon_drop, about 12 minutes at tt) is well under the wall
       budget. Two clean-clone runs of the same circuits and benches (commits 2739393 and
       1e04973, which differ in documents only) took 21.8 and 24.2 minutes of wall and 137 and
       151 CPU-minutes with equal figures, so the time of one run varies by about a tenth here.

Model, logic bench and flow
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - The model bench's transistor sweep put the range H falling trip 3.8 mV above the model's
       at tt, and the trip bench's figures carried the same offset.
     - Moving the rail at 0.1 V/us to the top of the fine window kicks vref through the
       comparator's input pair. vref fell 1.2 mV, rose 2.4 mV above its settled value and took
       about 10 us to return, and the fine sweep crossed the trip 2 us after the move. The trip
       therefore read about 3.5 mV high at the rail, and the rising trip about 3 mV low.
     - The fine windows of the trip, drift and model benches start after 15 us at their top, and
       the figures are now the static trips (tt: 1.0793 V against 1.0831 V, hysteresis 26.9 mV
       against 23.5 mV on range H). The kick is the monitor's own behaviour and is kept: for
       about 10 us after a fast rail edge the trip sits up to 4 mV higher, which asserts reset
       earlier.
   * - The model bench's ramp deck and its transistor sweep stopped with 'timestep too small' at
       an npn13G2 of the extracted core.
     - The decks ran with the configuration's options alone, without the tighter reltol that
       the trip bench sets, and the ramp deck also had a 100 ns step limit.
     - Every deck of the model bench adds reltol=1e-4 and chgtol=1e-16, as the trip bench does,
       and the ramp deck has no step limit.
   * - The model's first trips were exactly its built-in values while a parameter file was
       given.
     - Icarus evaluated the case statement on a string name wrongly and printed 'VVP ERROR'
       without stopping.
     - Names are compared in an if chain, the model stops unless it reads exactly 27 parameters,
       and the bench fails on any error line of the Icarus run.
   * - The logic bench found rst_n unknown at power-up, until the first clock edge.
     - The model set brown and unready from initial values, which make no event, so the
       timer's asynchronous clear missed them. The circuit holds rst_n low through the ready
       detector's open-drain pull-down, which the first model left out.
     - The model holds rst_n low while ready is low, as that pull-down does.
   * - A bench that holds vdda at 3.3 V from time zero never saw the model become ready.
     - The VDDA-good block of the model ran only on a change of vdda, and a value set at time
       zero makes no event.
     - The block also runs once at time zero. A bench with constant supplies now releases the
       reset after the ready delay and the count.
   * - A freeze of the mapped cells in the flow (set_dont_touch) stopped repair_design with
       RSZ-3006.
     - The repair cannot put a buffer in front of a pin that may not be touched.
     - Every logic cell is on the flow's DONT_USE_CELLS list instead, so the tools can add
       buffers, delay cells, ties and fillers but never resize or clone a gate.

Drawn bandgap core
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Whole (R1 + 2 R0)/R3 ratios of rppd units move vbg's temperature span.
     - With a 13 um unit, ratios of 7.25, 7.375, 7.50 and 7.625 gave spans of 8.29, 4.28, 1.36
       and 3.73 mV from -40 to 125 C at tt (bgr_temp, schematic of units).
     - R0 : R1 : R2 : R3 = 15 : 30 : 30 : 8 units of 1 um by 13 um, 2.02 uA a branch. vbg settles
       at 1.0423 V, and the reference string is sized for it. Other splits of 7.50 moved the span
       by under 0.02 mV.
   * - The operating points of bgr_temp at 27 C and of the loop bench at tt failed with the
       unit-segment core.
     - The 83 unit resistors need more than 100 Newton iterations.
     - itl1=400 in the spice options of both configurations.
   * - The startup bench stopped at 27.8 us at ss_cold with the core extracted.
     - The extraction writes each npn13G2 without the schematic's selft=0, and the thermal node
       stalls near zero current at -40 C.
     - make core-netlist runs signoff extract and puts selft=0 back on every npn13G2. signoff
       matches that netlist against the schematic before the benches use it.
   * - DRC found M2.d, M2.c1 and V2.c1 at the via stacks of Q2, and EXTB.b and pSD.b in
       earlier placements.
     - The metal2 landings were too small, the rppd units 1.6 um apart and the npn cells 7.0 um
       apart.
     - Landings of 0.3 by 0.5 um, a unit pitch of 1.8 um and an npn pitch of 8.0 by 8.5 um.


Trim and VDDA steps
-------------------

The figures of this section come from schematic runs with the bandgap core extracted. Where a
run is named "analog path" it is a block deck of bias, bandgap, reference string, rail string,
comparator and ready detector with VDDA stepped from 2.7 to 3.6 V in 1 us and back, kept outside
the project. The vdda_step bench holds the same case on the whole monitor.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A VDDA step from 2.7 to 3.6 V in 1 us moved vref by +2.8 and -3.5 % at tt and by +3.3
       and -4.2 % at fs, -40 C (analog path).
     - Three paths, found by splitting the supply of the amplifier into groups in an ac run and
       by trial. The input pair, in weak inversion with its body on vdda, has about 0.3 pF from
       gate to body a side, which put every vdda edge onto vx and vy, whose source impedances
       differ by three times. The bias current follows a fast vdda edge by several per cent, which
       moved the cascode gate, c1 and with it the miller capacitor's plate. And the first
       stage's mirrors limited how fast the loop recovered.
     - The pair's body is on the tail (2.4 to 2.6 % alone). The mirrors are 12u/60u, which keeps
       d1 and d2 0.1 V below the tail at 125 C. The cascode gate is filtered (5 Mohm, 1 pF), and
       c7 carries a balance capacitor equal to the miller capacitor, so that the mirror cancels
       what the bias puts on c1 and c7 alike. The miller capacitor is 3.4 pF and the tail has six
       unit legs, which keeps the unity-gain frequency near the old one (45 to 84 kHz). The analog
       path moved vref by 0.63 to 0.77 %.
   * - Four other fixes were tried for the same step and dropped.
     - 1 pF on vbp and on vbn held the bias steadier but slowed its start-up to 22 to 26 us at the
       slow corners, against the 20 us row. A 4 pF miller capacitor gave 0.6 % but the reference
       then settled at 41 to 43 us at ss_hot, after the release. Tail legs fed from a filtered
       vbp made the error worse (3.4 to 6.5 %), and so did a capacitor from n1 to vdda.
     - None of them is in the design. The bias keeps its own supply sensitivity of about 5 % a
       volt, which is the larger part of what is left.
   * - With the trim tree in the reference string, the same step moved vref by 3.3 % at tt on the
       whole monitor (vdda_step bench).
     - The code inverters ran from vdda, so the gates of the 31 switches that are on rose with
       vdda and coupled about 15 mV into vref through the string's 0.25 Mohm.
     - The code inverters run from a supply filtered to 10 us (5 Mohm, 2 pF). They draw no static
       current, so the filter costs nothing in accuracy (0.80 % at tt).
   * - With the filtered code supply, the step back to 2.7 V still moved vref by 1.8 % at ss_hot.
     - The inverters' pmos bodies were on vdda. When vdda fell below the filtered supply, their
       junctions discharged it in 0.5 us.
     - The bodies sit on the filtered supply (0.67 to 0.87 % over the four corners).
   * - A VDDA step of 0.9 V in 100 ns dipped vbg by 12 % for 3 us (6.2 % on vref at tt and 8.6 %
       at ss_hot, analog path).
     - bpok, charged by one bias leg, lags the step, and the clamp on the output device read it
       straight and turned the output off.
     - The clamp reads bpok through two inverters on vdda with their threshold below half supply,
       so a bpok left behind by a fast rise still reads as bias present (1.0 to 1.3 % in the
       vdda_step bench). A dip that stops the bias still leaves bpok below the threshold on the
       return, so the clamp and the start-up run again.
   * - The first trim bench measured the 32-code transfer in a transient with the code stepping
       every 0.6 to 1 us and read steps of 0.5 to 1.3 LSB, from an ideal string.
     - Each code change of up to five bits injects charge into vbg's loop and the tap nodes, and
       vbg moved by up to 1.4 mV between codes.
     - The transfer comes from operating points of the reference string alone, with vbg from a
       source, one a code (0.0006 LSB at tt).
   * - With the four rail dips in one transistor-level run, the run stopped at 10.44 us with
       'timestep too small' at node clk, as the 350 ns dip asserted the reset.
     - The NaN at a clock edge of the entries above, met again at the 5 ns step limit once the
       circuit changed. aon_dip had stopped the same way at ss_cold on an earlier commit.
     - The transistor-level timer benches limit the step to 4 ns. The dips ran through at 4 and
       2 ns, and 4 ns costs about a seventh less. The dips share two runs of two dips each, so
       that no single run is longer than the drop and dip of VDD_AON.
   * - The model bench took about 5 minutes of CPU a corner, and it runs eight times in CI
       because a planted fault reruns its row at every corner.
     - The transistor sweep ran a wide pass at 15 mV/us to find each trip before its narrow pass,
       and the ramp run held each level longer than its measurements need.
     - The narrow pass alone runs, with each window from 12 mV above to 8 mV below the model's
       own trip. A transistor trip outside its window fails the bench, which a model that far off
       would fail anyway. The ramp run is 40 us shorter. The bench now takes about 3.3 minutes
       of CPU a corner.
   * - The core bench's dc sweep stopped with 'timestep too small' at vbg = 1.049 V at ss_hot once
       the amplifier changed, and with finer steps at tt instead.
     - With its output open, the amplifier flips at the balance point, and Newton lost the flip.
     - vbg is ramped through the row's window at 1 mV/us in a transient, which follows the flip
       (the same balance points to 0.1 mV).
   * - With the amplifier changed, the operating points of the loop, core and model decks failed
       at one corner or another with the old guesses, and with any fixed guess of the amplifier's
       inner nodes at one of ff, -40 C or ss, -40 C, bcs.
     - The inner nodes move by 50 to 100 mV between fast and slow process at -40 C, which is
       more than Newton's basin.
     - The shared guesses leave the amplifier's inner nodes out. Newton converges at the four
       corners in every deck that uses them. At the crossing of ss, 2.7 V, -40 C and bcs
       passives the loop bench still parks (make crossings, outside CI), so its phase margin is
       not known there. The corner crossings section lists it.
   * - The trim bench's control block lost the untrimmed trip and the code after the next run.
     - ngspice puts a vector made after a run into that run's plot, and the next run starts a
       new plot.
     - Values that must outlive a run live in the const plot.
   * - The trim bench took 3.7 minutes a corner.
     - Every run started with a 10 us VDDA ramp and 40 us of settling, the costliest part of a
       run.
     - Each run starts from the running operating point, with the temperature-aware guesses of
       the loop bench (1.5 minutes a corner). The trip bench and the model's falling sweep do the
       same. A run that misses the running state fails its settling check.
   * - The settled start of the vdda_step bench fell back to ngspice's transient operating point
       at ss_cold.
     - The filtered code supply has no guess, and Newton did not reach it.
     - The settled start guesses the code supply at VDDA.

Corner crossings
----------------

Each block's shortest bench ran once at the crossings that the specification's ranges allow,
with `make crossings` on commit bc28404 (every block schematic, with the bandgap core extracted).
Every figure held its row's limit, except that the loop bench's operating point parked at the
crossing of slow MOS and fast passives, so no phase margin was measured there (design notes,
section "Trim and VDDA steps"). The bandgap core bench does not depend on VDDA, so its last two
columns agree.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Figure
     - ss, 2.7 V, -40 C, wcs
     - ff, 2.7 V, 125 C, bcs
     - ss, 2.7 V, -40 C, bcs
     - ff, 3.6 V, 125 C, wcs
     - ff, 3.6 V, 125 C, bcs
   * - core balance point (V)
     - 1.0452
     - 1.0356
     - 1.0384
     - 1.0477
     - 1.0356
   * - loop phase margin (deg)
     - 66.7
     - 67.3
     - no value, parked
     - 68.8
     - 68.0
   * - range H falling trip (V)
     - 1.0834
     - 1.0739
     - 1.0754
     - 1.0866
     - 1.0748
   * - range L falling trip (V)
     - 0.8126
     - 0.8053
     - 0.8064
     - 0.8149
     - 0.8060
   * - hysteresis H / L (mV)
     - 26.2 / 21.0
     - 26.5 / 21.4
     - 26.5 / 21.4
     - 27.4 / 22.1
     - 26.6 / 21.5
   * - reference settled, released (us)
     - 26.6, 32.8
     - 21.4, 25.6
     - 20.9, 29.5
     - 25.0, 27.5
     - 21.4, 25.4
   * - bias within 10 % (us)
     - 14.8
     - 15.8
     - 14.5
     - 13.7
     - 13.8
   * - VDDA held, vref error at release (%)
     - 0.04
     - 0.02
     - 0.06
     - 0.02
     - 0.07
   * - VDDA dip to 1.2 V, vref error at release (%)
     - 0.01
     - 0.30
     - 0.16
     - 0.78
     - 0.28

The dip of VDDA to 1.2 V comes closest to its limit. With fast MOS and slow passives at 3.6 V,
the return from the dip leaves vref 0.78 % off when the count runs out.

Mismatch at the corners
-----------------------

The trip bench ran with mismatch on every device over seeds 1 to 30 at ss_hot and ff_cold on
commit 3b93b42, outside CI. The range H sigma was 13.3 mV at ss_hot and 8.4 mV at ff_cold,
against 10.1 mV over 300 seeds at tt, because the npn13G2 area mismatch moves vbg by a fixed
share of VT and the reference's spread grows with temperature. At ss_hot samples 18 and 28 fell
outside the range H window by 0.3 and 0.2 mV, and sample 18 outside the range L window by
0.5 mV.

The trim answers it. On commit 152087a the trip and trim benches ran over the same 30 seeds at
ss_hot and ff_cold (`signoff sim signoff/sentry.toml trip trim --corner ss_hot,ff_cold
--samples 30`, outside CI), with the amplifier changes of the VDDA-step work in. Untrimmed, the
range H sigma was 13.7 mV at ss_hot and sample 17 fell outside both 3 % windows (1.1155 V and
0.8357 V). Trimmed at 27 C and 3.3 V and measured at 125 C and 2.7 V, the range H trip spread by
3.2 mV (one sigma) and no sample was further than 0.55 % from 1.080 V or 0.59 % from 0.810 V.
The datasheet gives both runs, with make trim-mc at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - In the trim bench over 30 seeds at ff_cold, samples 18 and 20 stopped with no figure.
     - One operating point of sample 18 and two of sample 20 failed gmin and source stepping
       and came from ngspice's transient fallback, which the bench refuses. The settled starts use guesses made for
       nominal devices, and under mismatch their basin does not reach every sample.
     - Open. The trip bench gave a figure for all 30 samples at both corners. A start that
       falls back fails its run with a message, and the other 28 samples are recorded.
   * - make mc SAMPLES=300 failed in its second step, the npn13G2 mismatch run of the bandgap
       alone, with one of 300 samples below zero and a sigma of 118 mV.
     - Seed 51 stopped with 'timestep too small' at node pdb 9.4 us into its VDDA ramp, and the
       script counts a sample that did not finish as failed. Its deck ran with gear integration
       and reltol alone, without the gmin and node capacitance of the sign-off runs.
     - The deck takes the sign-off runs' options. `sh benches/mc_npn.sh 300` on commit 2739393
       then ran all 300 samples (vbg sigma 8.9 mV, bandgap schematic at tt).

Safe operating area
-------------------

`make soa` ran the startup and range_change benches at ff_cold (3.6 V, -40 C, bcs passives) with
the kit's safe-operating check on (SWSOA = 1), on commit fbfef5a, with every block schematic and
the bandgap core extracted. Both benches passed their own checks: the reset released at 26.5 us
with vref settled 5.9 us earlier, and the range changes and trim codes behaved as in CI. The
kit's check printed messages for 193 devices in the start-up and 207 in the range change. By the
solved terminal voltages, 185 and 181 devices went past a limit of their model card (in the
start-up, one of them is the bench's own bias probe).

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Terminal pair
     - Card limit (V)
     - Devices past it, start-up / range change
     - Largest (V), start-up / range change
   * - VGS
     - 3.0
     - 76 / 104
     - 3.61 / 3.63
   * - VGD
     - 3.0
     - 124 / 137
     - 3.61 / 3.67
   * - VGB
     - 3.0
     - 98 / 113
     - 3.61 / 3.64
   * - VDS
     - 3.0
     - 74 / 81
     - 3.61 / 3.64
   * - VDB
     - 1.6
     - 118 / 120
     - 3.61 / 3.64
   * - VSB
     - 1.6
     - 11 / 9
     - 3.35 / 3.60

Every block has such devices: the power-down switches and clamps, the inverters of the start-up,
ready detector and trim code, the tree switches whose gates sit at VDDA over a tap at 0.6 V, and
the VDDA side of both level shifters. A supply of 3.6 V is itself past the 3.0 V limits, and a
drain more than 1.6 V above its body is past the VDB limit at every supply in the range. The
specification's supply range is kept, and the limits are recorded here and in the datasheet as
found. No device was resized for them.


Release after the settled reference, VDDA dips with fast returns, settled starts
--------------------------------------------------------------------------------

The figures of this section come from schematic runs with the bandgap core extracted, made with
`signoff sim` on single benches while the work was done; the final figures are those of the
sign-off run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With VDDA ramped to 2.7 V in 10 us at sf_hot, the reset released 0.09 us after vref was
       within 1 % (startup bench).
     - The loop closes its last 10 % with a time constant of about 4 us at 125 C, set by the
       3.4 pF Miller capacitor, the cascode's filtered gate and the pair's headroom, while ready
       rose on the vrdy flag (88 to 94 % of vbg) and the bgok delay. Three changes to the loop
       were tried first: the cascode gate filter cut to 50 kOhm gained 0.5 us; an ideal cascode
       gate gained 3 us; twelve tail legs instead of six made vbg settle later than 50 us, since
       the mirrors' larger gate voltage took the pair out of saturation at sf_hot.
     - A settle delay in the ready detector: one bias leg charges 1.2 pF while the vrdy flag is
       high and bgok is high, and ready waits for its inverter. The release margin is 5.7 us at
       sf_hot and 8.9 to 15.6 us at the other corners.
   * - In the same run the bias probe read above 110 % of its final value at 28 us at ss_cold,
       so startup_bias read 28 us.
     - The probe's current was taken at its drain, on VDDA, where cshunt puts 10 fF. When bgok
       switched, VDDA moved by 50 uV in 0.2 ns through the 1 Ohm source, and that capacitor's
       current read as a 10 % step of the bias.
     - The probe's current is taken at its source, which sits at 0 V. startup_bias reads 13.7
       to 17.1 us.
   * - Rail at 1.2 V, VDDA dipped to 1.5 V or 1.2 V for 20 us and returned in 0.1 us (design
       review, H1). With bpok emptied by bias_off alone, vbg still peaked at 1.7 and 3.2 V at tt,
       2.2 and 2.6 V at ss_cold, 1.5 and 3.5 V at ff_cold (vdda_fast_return bench).
     - The bias runs at 1.5 V and at tt also at 1.2 V, so bpok stayed charged, the clamp stayed
       off, and n1 sat 0.75 V below VDDA through the dip. The 0.1 us return put up to 2.5 V on
       the output device's gate before the first stage could move n1.
     - bpok is emptied by the bias start-up node (bias_off, high while the bias current is
       missing), and the first stage of its buffer is a NAND with the ready detector's vdda_low
       flag, so the clamp holds the output device off while VDDA is below its good threshold.
       vbg now peaks at 1.048 to 1.056 V after the returns, and vref is within 0.06 % of its
       settled value at each release.
   * - Four other ways to bring vdda_low into the bandgap amplifier each held vbg below 1.06 V
       in a transient where their operating point was found, but the running monitor's
       operating point was then not found from the benches' guesses: an nmos from bpok to vss
       on vdda_low, direct or through two inverters, a pmos clamp on n1, and a pmos pull-up on
       bpok's buffer. A pmos from bpok to vss on vdda_low kept the operating point but left bpok
       at 0.9 V, and the clamp engaged too late (vbg 1.4 to 3.5 V).
     - ngspice's Newton iteration from the guesses failed, and so did its gmin and source
       stepping. In one case it failed from a nodeset of every node, taken from the solved
       operating point of the same circuit without the new gate. Which corners failed changed
       with each small change of the circuit, so the guesses could not be made to hold by
       tuning them.
     - The benches do not depend on that iteration: every whole-monitor bench now starts from
       0 V of VDDA (next entry), and the block benches, which tie vdda_low to 0 V, keep their
       guesses.
   * - The running-state guesses of the whole-monitor benches (settled starts) fell back to the
       transient operating point at sf, -40 C and under mismatch (design review, H8), and with
       the NAND in the amplifier at tt, sf_hot and ss_hot. The trip bench's guesses found no
       operating point for 1 of 30 mismatch samples at sf_hot, and those of the rail-dip benches
       with the timer on transistors none at tt.
     - The running monitor has many high-gain nodes and the bandgap core also solves at zero
       current; see the entry above.
     - The whole-monitor benches with the co-simulated timer ramp VDDA from 0 V in 2 us, where
       the operating point has one solution, and place their events from t0 = 50 us, after they
       have checked that the reset is released and vref moved by less than 0.05 % over the 5 us
       before t0. The slowest corner releases at about 40 us. The benches with the timer on
       transistors need a 4 or 5 ns step limit for the clocked cells, under which a 50 us ramp
       cost about 300 s a run; they and the trip bench start instead from ngspice's transient
       operating point, set in the bench (optran with its first three steps off): 80 us of
       power-up from 0 V on every node with the supplies at their levels, which takes seconds
       with its own steps, and the bench checks the end state (vref against its settled value,
       bgok and rail_ok high). A check after every deck bench's run (benches/start_check.py)
       fails the run, with a message, when ngspice fell back to its transient operating point
       after its guesses, gmin and source stepping failed.
   * - The loop bench's operating point fell back at ss_cold, and after a nodeset on the new
       inverter's output at tt instead.
     - As above: the new gates move which guesses converge.
     - The loop bench is an operating point and an ac analysis, which a ramp cannot start. It
       keeps its guesses, and with the amplifier as built it converges at all five corners;
       the start check fails any run where it does not.
   * - The VDDA fast-return bench stopped at tt with 'timestep too small' in an npn13G2 of the
       extracted core, at the first 0.1 us return.
     - The default tolerances let the core's first step after the return fail.
     - chgtol of 1e-16 C, now set by the ramp start that the bench includes. reltol of 1e-4 with
       it carried the returns too, but with
       the 50 ns step limit ngspice then stepped back over the timer's release edges, which the
       timer in Icarus reports as a time reversal, an error, at ff_cold, sf_hot and ss_cold.
   * - The work's new rows and the corner sf_hot brought the estimate of a CI run to about
       195 CPU-minutes, against 200.
     - The co-simulated benches ran with a step limit of 10 ns: with no limit given, ngspice
       takes the print step (10 ns) as the limit. The timer in Icarus does not need it.
     - Those benches give a step limit of 50 ns, half a clock period. vdda_droop took 41 s in
       place of 154 s at tt, its vref errors moved by at most 0.003 % of vref, and step moved its delay
       by under 1 ns.
   * - With the 50 ns limit, slow_ramp stopped with 'timestep too small' in an npn13G2 at 216 us
       at ff_cold, and vdda_droop at the range edge at tt and ff_cold.
     - slow_ramp: the default charge tolerance. vdda_droop: its range edge was a clamped
       function of time in a behavioural source, which has no breakpoints, so a step could
       jump over its 50 ns.
     - slow_ramp sets chgtol to 1e-16 C; vdda_droop's edge is a pwl, whose corners are
       breakpoints.
   * - A first clean-clone CI run with chgtol at 1e-16 C in the sign-off options, for every
       bench, was stopped after 29 minutes.
     - The tighter charge tolerance multiplied the steps of the benches with the timer on
       transistors: dips_short took 917 s in place of 479 s, and aon_drop and dips_long ran
       past 22 minutes.
     - The option is set where runs needed it, in slow_ramp and in the 2 us VDDA ramp that
       starts the whole-monitor benches (vdda_fast_return among them), and not in the sign-off
       options.
       That run also showed the time reversals of the entry above. A second clean-clone run
       without it in the ramp start stopped in step and iq at tt, 0.95 us after VDDA reached its
       level, with 'timestep too small' in an npn13G2.
   * - The third clean-clone run (commit e57f1ff) passed on both configurations in 25.5 minutes
       of wall time and 148 CPU-minutes. Its log notes, for the trip bench and the four benches
       with the timer on transistors, that an operating point converged only by ngspice's
       transient fallback.
     - The sign-off reads ngspice's line "Transient op started" as a fallback. In those benches
       the transient operating point is the start that the bench sets (optran with Newton, gmin
       and source stepping off), not a fallback after failed guesses.
     - Recorded here and in the README. The benches check the end state of that start, and the
       start check still fails any run where the line follows failed stepping. make
       startup-mc ran beside that CI run at the lowest priority, so the run's wall time may
       read a little long; its CPU time is its own.



Trim over mismatch, bench repairs and supply rejection
------------------------------------------------------

The figures of this section come from schematic runs with the bandgap core extracted, made with
`signoff sim` on single benches while the work was done (rows H3 to H7 of the design review of
the trim and the VDDA-step repairs); the final figures are those of the sign-off run that the
README names.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The trim search over seeds 1 to 5 at ss_hot stopped on sample 5: a run at 125 C found no
       operating point from its guesses, gmin stepping and source stepping, and ngspice's own
       transient fallback stopped with 'timestep too small' in an npn13G2 of the core.
     - The temperature-aware guesses sit tens of mV from the working point for that draw, and
       ngspice's fallback runs only 10 us from the failed state.
     - After each reset the deck sets optran with Newton and gmin stepping on, source stepping
       off, and a power-up of its own: every node at 0 V, the supplies ramped in 10 us and
       60 us more to settle. ngspice notes it as 'Ramptime enabled', and the trim bench fails
       any transient operating point without that note. Sample 5 took the power-up in 3 of its
       7 runs and its trimmed errors are 0.007 % (H) and 0.076 % (L); a vref still moving by
       0.1 % between 1 and 4.9 us of a sweep now gives no trip.
   * - The power-up alone, for every run (optran 0 0 0 100n 60u 0, as in the trip bench), took
       225 s a trim run at tt against 117 s from the guesses (three runs side by side), and
       243 s with a 1 us power-up step.
     - Each of the seven runs of a search paid for 60 us of power-up at 100 ns steps.
     - Not kept: the guesses stay the first try, and the power-up is the start where they fail.
   * - With Newton alone before the power-up (optran 1 0 0), every run took the power-up.
     - The guesses converge only through ngspice's dynamic gmin stepping, in every run.
     - Not kept: gmin stepping stays on (above).
   * - optran given once before the trim runs was not in force in any of them, and in the trip
       bench the second pass started from gmin stepping, not from its set power-up as its
       comment said.
     - reset reloads the circuit and clears the optran setting.
     - optran is set again after every reset. In the trip bench's second pass the first pass's
       power-up was tried and dropped (next entry); that pass keeps Newton iteration with gmin
       stepping, which converged in every run so far, and takes the ramped power-up where it
       fails. benches/start_check.py accepts a transient operating point after failed stepping
       only when ngspice notes the ramp on the next line.
   * - A clean-clone CI run with the trip bench's power-up in both passes, the trim rows over
       mismatch and the other changes of this work took 45.7 minutes of wall time and 298
       CPU-minutes on this machine (commit ad71398). The landed commit f623c82 took 43.8
       minutes and 275 CPU-minutes on the same machine, and 27.2 minutes in the project's CI.
     - This machine runs the benches about 1.6 times as slowly as the project's CI. The sign-off
       starts runs in the order of the rows, the specification's first, so the benches with the
       timer on transistors start only after the trip bench's 35 runs, and the longest of them,
       aon_drop, ran 1222 s (1276 s on f623c82). The trip bench's second power-up added 21 % to
       its 35 runs (4240 s against 3493 s in all), and the trim samples 10 runs of about 115 s.
     - The trip bench's second pass as in the entry above. aon_drop is split into aon_return and
       aon_dip, two runs of 19.8 and 18 us that go side by side in place of one of 30 us, and
       the rows of the benches with the timer on transistors are ordered longest first. On this
       machine 52a3bee (without the new order) took 40.9 minutes and 267 CPU-minutes, and
       f7da31b 40.4 minutes and 240 CPU-minutes, with the spec check at 31.9 and 28.0 minutes.
   * - The supply-current bench took its currents 50 us into the start with the code supply
       59 mV below VDDA at tt; 30 us later it was still 45 mV low at ss_cold.
     - The code inverters' supply is filtered by 5 MOhm and 2 pF, about 14 us at tt and 20 us
       at ss_cold, so it is the slowest node of the start. Charging, it drew about 9 nA.
     - The currents are taken from t0 + 80 us, after the bench has shown vbg steady and the
       code supply and bgok's delay node within 10 mV of VDDA and moving by under 2 mV over
       5 us; otherwise the run stops with an error. The running current at tt moved from
       11.344 to 11.335 uA.
   * - With the psrr bench's working-point check forced to fail, in a scratch configuration
       that held only that bench and its stretch row, the sign-off printed the row as not
       measured and judged nothing.
     - A stretch row gates nothing, so a supply-rejection run that could not run passed by.
     - Own row psrr_operating_point (vref at that bench's operating point within 3 % of
       0.600 V), which fails when the bench gives no value. With signoff sim at the five
       corners it reads 0.5977 to 0.6036 V (commit 79dac86, schematic with the core
       extracted); the clean-clone CI run was not repeated for it.
   * - ngspice's tf command, for the supply rejection at DC, stopped with a crash.
     - Not found; it happened on the first tf of the bias, bandgap and reference string.
     - The DC figure is the ac transfer at 0.1 Hz, over 100000 times below the slowest node of
       the path (the code supply's filter).


Bias-present decision at the corner crossings
---------------------------------------------

The figures of this section come from schematic runs with the bandgap core extracted, made with
`signoff sim` and `signoff run signoff/sentry_crossing.toml` while the work was done, and from
DC decks of the bias block alone (nominal and with the kit's mismatch models, 40 seeds) that are
not kept in the project. The final figures are those of the sign-off run that the README names.
The crossing is ff, 3.6 V, -40 C with wcs resistors, capacitors and bipolars. The behavioural
model has no bias start-up, so its code is unchanged; its block runs give the ready times that
moved (datasheet).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - At the crossing, samples 2, 4, 6 and 7 of ten fixed mismatch seeds never released the
       reset: bias_off stayed high with the bias running, bpok stayed empty and the bandgap
       stayed off. With nominal devices there, a VDDA fall from 3.6 to 2.7 V in 100 ns lifted
       bias_off to 1.44 V, emptied bpok, took vref 41.3 % low and asserted the reset.
     - bias_off weighed a PMOS pull-up with its gate on vss against four bias-mirror sinks. The
       pull-up is strongest with fast PMOS at -40 C and 3.6 V (0.66 uA) and the bias current
       lowest with wcs passives, so with the sinks at 0.3 V they outran it 1.10 times at the
       crossing, 1.49 at ff_cold and 2.36 at tt, within the mismatch of the sinks and the bias.
       On the 100 ns fall the pull-up's 45 um2 channel gave up its charge into bias_off.
     - The pull-up is 7.4 MOhm of rhigh from the pd switch into a PMOS with its gate on vss,
       so it carries (VDDA - vsg) / R and falls from hot to cold and with slow passives as the
       bias current does. The ratio is 3.1 to 6.1 over the five corners and 15 crossings, and
       over 40 mismatch samples 3.22 +- 0.39 (lowest 2.61) at ff_cold and 3.94 +- 0.53 (lowest
       3.12) at the crossing. The PMOS source sits one vsg above vss, so a VDDA step moves no
       channel charge: the 100 ns steps lift bias_off from 15 to 43 mV. New bench bias_margin
       and rows bias_start_margin and crossing_bias_start_margin hold the ratio to 3.
   * - Tried: 10 MOhm of rhigh straight onto bias_off against eight sinks.
     - The resistor's drop grows with the bias current, so bias_off, and with it the drive of
       the start-up device, fell as soon as current flowed. At ss_cold the bias was within 10 %
       at 24.1 us and the reset released at 50.6 us.
     - Not kept.
   * - Tried: a bias-mirror leg into rhigh as the decision, read by a NOR with pd that drove
       the start-up device at full VDDA.
     - The bias started 4 to 5 us into the ramp and overshot to 3 to 4.3 times its final
       current, and the amplifier then ran while VDDA still rose: vbg peaked at 1.5 to 2.3 V
       at tt and the crossing, against 1.37 V with the old start-up.
     - Not kept.
   * - Tried: the old pull-up with twelve more sinks switched in by an inverter on bias_off.
     - The inverter, near half of VDDA, flipped during the ramp at sf_hot with 20 nA of bias and
       cut the start-up (bias within 10 % 1.5 us later). At 3.6 V and -40 C its threshold, 1.30
       to 1.38 V, lies where a start held by a weak ratio parks bias_off (1.2 to 1.5 V).
     - Not kept.
   * - Tried: the pull-up as a mirror of a resistor reference, first a PMOS diode over rhigh,
       then rhigh from VDDA into an NMOS diode mirrored twice.
     - The first let the resistor's capacitance on the diode node drive the mirror on a 100 ns
       VDDA rise: bias_off reached 1.71 V at the crossing and the reset asserted. The second
       held both steps, but the loop, psrr and model benches and the temperature sweep no
       longer found their operating points from their guesses at some corners, with or without
       guesses for the new nodes.
     - Not kept.
   * - Tried: three fixed sinks and three switched in by an inverter once bias_off falls, on the
       kept pull-up, for an earlier hand-over.
     - The latest release at the crossing came 1.8 us earlier (47.2 us), but the loop bench at
       tt and ss_hot and the temperature sweep found no operating point from their guesses. A
       second rhigh path that added to the pull-up until the inverter flipped made the 100 ns
       steps assert the reset at the crossing (not traced further).
     - Not kept.
   * - The startup bench stopped with 'timestep too small' in an npn13G2 of the core at an edge
       of bgok, in 2 of 10 samples at the crossing with the kept pull-up and at ss_cold with an
       earlier attempt.
     - The default charge tolerance, as in the other whole-monitor ramp starts.
     - The startup bench sets chgtol to 1e-16 C. A run takes about 50 s in place of 25 s.
   * - With the kept pull-up, vdda_droop at ff_cold was not released by t0.
     - The bench powered up with the rail at 1.0908 V, inside the hysteresis band. vref
       overshot to 0.606 V at 16 us during the bandgap's start-up, up to the falling tap's
       0.606 V, so the comparator took its rising tap and held the reset, which is allowed
       there.
     - The rail powers up at 1.2 V and comes down at 25 us, 33 us before the first settled-vref
       window.
   * - bgr_temp, a datasheet bench with no row, found its -40 C operating point only through
       ngspice's transient fallback at ss_cold and ss_hot.
     - It had guesses for vbg and the core alone.
     - It places the amplifier and core at top level and takes the shared temperature-aware
       guesses, as psrr does. Its figures did not move.
   * - The clean-clone CI run of d94c7bc stopped aon_rise, aon_return and aon_dip at their first
       point.
     - Their transient operating point, 80 us from 0 V on every node with the supplies at their
       levels, failed with 'timestep too small' in an npn13G2 of the core (reproduced at tt and
       ff_cold with a 0.2 us run). The rail-dip benches, which start the same way, passed.
     - The aon benches ramp the supplies in the first 10 us of that power-up (optran 0 0 0 100n
       80u 10u). It finished at all five corners, and the three benches passed at tt.
   * - The hand-over now comes at a lower share of the bias current where the ratio is highest.
     - At 2.7 V the reset releases at 45.2 us at ss_cold against 42.5 us before, and the bias is
       within 10 % at 18.1 us against 15.1 us; at sf_hot and ss_hot both come earlier (37.3
       and 36.1 us against 38.6 and 37.3 us).
     - Kept, inside the 50 us and 20 us limits.
   * - At the crossing the ten samples release at 40.6 to 49.0 us, 14.5 to 21.0 us after vref
       is within 1 %, and seeds 1 to 30 at 38.2 to 49.5 us (signoff sim on 6f689ba).
     - The bgok and settle delays each charge 1.2 pF from one bias leg to thresholds near half
       of 3.6 V, so they are longest where the bias current is low at the high supply. The
       latest sample has a bias current of 163 nA, against 205 nA nominal.
     - Not changed: this work leaves the ready detector as it was.
   * - Over seeds 1 to 30 at 2.7 V (signoff sim on 6f689ba) the reset released at 41.3 to
       49.2 us at ss_cold, 11 samples later than 45 us, and at ff, 3.6 V, -40 C with wcs
       passives 11 of 30 did too (up to 49.5 us). sf_hot and ss_hot stayed within 38.2 us, with
       every sample at least 5.0 us after vref was within 1 %.
     - The start-up hands over at a lower share of the bias current at ss_cold than before, and
       the bgok and settle delays, charged by one bias leg each, are longest cold and at low
       bias current.
     - Listed in signoff/pending (release_by_45us): the 50 us of the specification holds, the
       45 us of the design plan does not. Delays that follow the loop's settling are not built.
   * - CI time. The clean-clone run of 6f689ba took 36.8 minutes of wall time and 231 CPU-minutes
       on this work's machine (spec check 25.0 minutes, planted faults 9.7, crossing
       configuration 1.9), over the aim of 30 minutes and 200 CPU-minutes. The run of d94c7bc,
       whose aon benches stopped at once and which ended after the monitor's configuration,
       took 36.4 minutes and 222 CPU-minutes. The landing
       before this work (f7da31b) is recorded at 40.4 minutes and 240 CPU-minutes on the
       machine of that work; it was not rerun here. A fresh clone of b3e2e1c, which differs from
       6f689ba in documents and signoff/pending only, gave the same figures in 37.4 minutes and
       238 CPU-minutes.
     - This work adds the crossing configuration (ten startup runs of 42 to 53 s, a vdda_step
       run of 66 s) and the charge tolerance of the startup bench (34 s a run at tt).
     - Not reduced by this work.

Power-down held from power-up
-----------------------------

The figures of this section come from schematic runs with the bandgap core extracted, made with
`signoff sim` while the work was done, and from a probe of the iq bench with every node saved
that is not kept in the project. The final figures are those of the sign-off run that the README
names.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With pd high from VDDA's first volt (pd on the 10 us ramp through its 1 kOhm), the
       monitor drew 7.9 uA at tt and 19.3 uA at ff_cold over 90 to 100 us, against the 50 nA
       stretch goal; 1.2 to 3.4 uA at the other corners. The reset stayed asserted. The iq
       bench entered power-down only from a running monitor, where it drew 5.0 nA.
     - The ready detector's vdda_low is driven only by a bias leg and the VDDA-good string,
       both off in power-down. From a running monitor it starts at 0 V and stays there; from
       power-up it floated to 0.93 V (1.01 V at ff_cold), and the inverter that reads it in
       the bandgap amplifier (xvlowp, xvlown) had both devices on. The probe found other gate
       nodes off their rails in that case: thr_rdy (0.49 V), the comparator's nobias (2.41 V,
       leaked up by xleak), first (no path at all), mirror, second and third (diodes whose
       current had died away), and vref (0.19 V, every tap switch off with the code supply
       never up).
     - The iq bench now holds pd from VDDA's first volt for 100 us, then starts the monitor from
       power-down, and row powerdown_current_from_start reads it. Holds to a rail, gated by pd
       (or the bias block's pdb), on vdda_low, thr_rdy and thr_aon in the ready detector, on
       nobias and second (to VDDA) and first, mirror and third (to vss) in the comparator, and
       on vref. 1.2 to 3.8 nA held from VDDA's first volt, 1.5 nA at tt; from a running
       monitor 4.3 to 8.8 nA, as before.
   * - Tried: holds on the bandgap amplifier's mirror diodes d1, d2 and d7.
     - Their long-channel gates keep their charge through a short pd, and the restart leaned on
       it: after the model bench's 5 us pd at ss_cold ready no longer came within its 30 us
       window, against 29.2 us without the holds.
     - Not kept.
   * - Tried: holds on the amplifier's cascode bias, vcas and cbm, or its filtered gate alone.
     - They cut the power-down current from a running monitor from 5.1 to 1.6 nA at tt: the
       cascodes had passed the mirrors' dying current from n1, which xpdo holds at VDDA. But
       the loop bench's operating point then came only from ngspice's transient fallback at
       ss_hot with the holds on vcas and cbm, and at ss_hot and sf_hot with the hold on the
       filtered gate alone, where psrr also missed its working point at ss_hot; a guess for
       vcas did not help. With all the amplifier's holds in, loop held and psrr missed at
       ss_hot. The restart after the 5 us pd at ss_cold took 0.15 us longer.
     - Not kept. The amplifier is unchanged.
   * - Not held: the amplifier's diode nodes d1, d2, d7, vcas, cbm and the filtered cascode gate.
     - Held only by their own diodes, they sit within 0.07 V of their rails with pd from VDDA's
       first volt, but 20 us after pd from a running monitor 0.44 to 0.76 V off (d1, d2, d7,
       cbm) and 1.04 to 1.50 V above vss (vcas and its filtered gate), at tt, ff_cold, ss_hot
       and ss_cold. The path they leave open is part of the 4.3 to 8.8 nA from a running
       monitor.
     - Open: the design review's request that every gate node sit at a rail in power-down is
       met everywhere but here.
   * - The restart from power-down held since VDDA's first volt is slower than from a short pd.
     - d1, d2 and d7 start from their rails, as at power-up. In the probe, ready came 21.2 to
       32.8 us after pd fell (ss_cold slowest; sf_hot not run) and the reset 6.5 us later, against
       19.2 to 29.2 us for ready after the model bench's 5 us pd. The iq bench checks the reset
       released with vref settled 50 us after pd falls.
     - Recorded; unchanged by this work.
   * - The clean-clone CI run of d94c776 stopped aon_rise, aon_return and aon_dip at their first
       point.
     - Their transient operating point, the 80 us power-up with the supplies ramped in 10 us,
       failed with 'timestep too small' in an npn13G2 of the core at tt, as it had with the
       supplies stepped before. A 50 ns power-up step got all three through it, but aon_dip
       then stopped the same way at 9.4 us of its transient.
     - chgtol of 1e-16 C, as the other whole-monitor ramp starts set it. All three passed at
       tt on a copy; aon_return took 791 s, against 438 s with the 50 ns step.
   * - Once the comparator's holds took the bias block's pdb in place of a local pd inverter
       (f4a3a76, two devices fewer), the clean-clone CI run stopped dips_short and dips_long at
       the same start, and the aon benches passed.
     - The same numerics: which of the five benches that power up inside ngspice's transient
       operating point got through moved with each small change of the circuit.
     - The charge tolerance is set once in monitor_settled.sp, which all five include. At tt
       dips_short took 859 s and dips_long 1015 s, against 522 and 597 s without it, the cost
       that kept it out of the sign-off options before (entry above).
   * - The same mismatch seeds gave other start-up figures once the holds were added.
     - The draws are taken device by device, and the new devices shifted those after them, as
       with the device added to the bias before.
     - Start-up over seeds 1 to 30 (signoff sim on d94c776): ss_cold 41.2 to 49.0 us, 12 of 30
       after 45 us (49.2 us and 11 before); ff, 3.6 V, -40 C, wcs 37.8 to 49.0 us, 11 of 30
       (49.5 us and 11). On dd69571, with the comparator's two devices fewer: ss_cold 41.7 to
       49.1 us, 11 of 30; the crossing 38.0 to 49.2 us, 11 of 30, every sample at least 12.8 us
       after vref was within 1 %. signoff/pending takes these figures.
   * - CI time. The clean-clone run of dd69571 took 29.1 minutes of wall time and 171
       CPU-minutes (user 10180 s plus system 53 s; spec check 22.0 minutes, planted faults 5.9,
       crossing configuration 1.1), inside the aim of 30 minutes and 200 CPU-minutes by 0.9
       minutes of wall time. Earlier runs of this work: 5af8844 (before the charge tolerance
       reached the rail-dip benches) 28.3 minutes and 174 CPU-minutes; d94c776, whose aon
       benches stopped at once, 23.6 minutes and 143 CPU-minutes for the monitor's configuration
       alone; f4a3a76, stopped by hand in its faults stage after its rail-dip benches failed.
     - Against the run of 6f689ba on the same machine (36.8 minutes, 231 CPU-minutes) the
       benches that this work left unchanged ran a quarter to a third faster (function 50 s
       against 72 s, planted faults 5.9 against 9.7 minutes), while this work added the iq
       bench's 100 us held in power-down (73 s against 92 s at tt) and the charge tolerance of
       the five transistor-timer benches (aon_return 682 s against 644 s, dips_long 1009 s
       against 939 s; without it dips_long took 597 s in the run of 5af8844). The cause of the
       faster runs is not traced, so the budget is not counted as regained.
     - Not reduced by this work; the design review's row J3 stays open.
