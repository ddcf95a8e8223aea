Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures
named here come from schematic simulations. Where no bench of the project is named they come
from block decks run during design and not kept in the project, at tt unless a corner is named.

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
   * - Whole-monitor runs with the timer on its transistors stop with 'timestep too small' at
       the first counting clock edge (21.7 us at tt), and while the timer powers up with VDD_AON.
     - The kit's sg13g2 flip-flops do not converge at that edge. The timer alone reports the
       clock node, and the whole monitor reports an npn13G2 of the core. Gear and backward Euler,
       tighter and looser tolerances, more iterations, gmin, cshunt, a 1 kOhm clock source with
       20 fF of wire and supply decoupling were tried, and none converged in the monitor.
     - Not fixed. The function sequence runs with the mapped gate netlist in d_cosim, and the
       transistor-level rows function_cells, aon_last and short_dip stay pending.
   * - The transistor-level timer costs 7 to 15 s of CPU for each simulated microsecond.
     - Every time point evaluates about 700 PSP transistors, and each 10 MHz clock edge needs
       tens of points.
     - The function, aon_last and short_dip benches run the timer on transistors. The step,
       startup and iq benches, whose figures come from the analog path, run its mapped gate
       netlist in Icarus through d_cosim.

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
     - A nodeset on vbg, vx and vy lets tt, ss_hot and ss_cold converge. ff_cold still fails and
       stays pending.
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
   * - The trip bench printed each trip three times, which the sigma row refuses.
     - Both sweep passes printed their measures under the figure names.
     - The measures are read into their own names and each figure is printed once.
