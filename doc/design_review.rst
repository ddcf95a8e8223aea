Design review
=============

The architecture was reviewed before any circuit was drawn. It was read against the requirements,
and concrete cases were worked through it on the kit's model cards, with no simulation. A second
reading of the architecture added cases S1 to S3. Each case below held for the architecture as
first written. The last column names the bench and row, or the pending entry, that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every npn13G2 instance carries its own 10 % area sigma, and Nx does not average it. With one
       instance against eight, vbg spreads by 2.3 % (one sigma) and the range H trip by about 27 mV,
       against 16.2 mV allowed.
     - high
     - Q1 is eight repeated instances and Q2 sixty-four, never one device with a multiplier. The
       extracted core must keep them separate.
     - trip bench, row trip_h_sigma (30 samples at tt); make mc prints sigma(vbg) from the npn
       mismatch alone.
   * - R2
     - A ready flag pulled up by a bias mirror leg reads ready at about 1 V of VDDA before the bias
       runs, and a comparator reads the rail good while vref is still near zero. The release count
       can then run out with vref unsettled. A flag at half of vbg also left a negative release
       margin.
     - high
     - ready is the AND of the vrdy threshold, bias present, start-up off and VDDA good, and each
       term reads not ready with no current. The vrdy threshold flags above 85 % of vbg.
     - startup bench, rows startup_reference, startup_release and startup_order; function bench,
       power-down pulse case.
   * - R3
     - A start-up that hands off on vbg = 0.6 V leaves the loop parked at -40 C, where the core then
       carries under 1 nA and the loop error is below the amplifier offset.
     - high
     - The start-up releases on sensed core current, about a quarter of nominal, and leaks under
       10 nA when off. vbg is discharged in power-down.
     - startup bench at every corner; function bench, power-down pulse case.
   * - R4
     - A VDDA sag pulls vbg down while the comparator still reads the rail good. At 80 % of vbg the
       range H trip falls to 0.864 V, so a rail at 0.95 V would release the reset.
     - medium
     - A VDDA-good term in the ready detector, rising between 2.2 and 2.6 V with hysteresis, asserts
       the reset.
     - function bench, VDDA dip to 1.8 V for 20 us with the rail at 0.95 V on range H, held
       through the dip at every corner.
   * - R5
     - A resistor ratio of 9.3 is far from the kit's zero-slope value near 7.5. vbg then rises 3.1 %
       at ss_hot and the range H trip leaves its window.
     - medium
     - The ratio is set from a temperature sweep on the kit's models, for vbg near 1.09 V, and the
       reference string is sized for that vbg.
     - drift bench (row trip_h_drift) and trip bench at ss_hot (row trip_h).
   * - R6
     - The random budget was low. The amplifier offset reaches vbg with a gain of about 10.5, and
       0.5 um rhigh strings add 0.49 % of ratio sigma.
     - medium
     - Amplifier offset held to 0.5 mV sigma, and both strings at least 1 um wide.
     - trip bench, row trip_h_sigma.
   * - R7
     - The planned bench times added up to 157 CPU minutes with planted faults, more than CI allows
       on a 2-core machine.
     - medium
     - The trip bench is kept near 15 s a run, circuit faults aim at the trip and loop benches, and
       whole-monitor sequences are kept short.
     - CPU time of each bench at tt, recorded in the README.
   * - S1
     - VDD_AON rises after VDDA and the rail, or drops and returns. rail_ok and ready are already
       high, so brown and unready stay low, the timer is never cleared and its flip-flops may come
       up released.
     - high
     - A VDD_AON-good term, sensed in the VDDA domain, is added to ready. unready then stays high
       until the always-on domain can run the timer, which is cleared during its own power-up.
     - aon_rise, aon_return and aon_dip benches and rows (timer on transistors, tt). The
       VDD_AON-good thresholds of 0.85 to 0.95 V over the corners come from a schematic block run
       of the ready detector.
   * - S2
     - The trip rows can pass on the schematic bandgap core, so a shift from the drawn resistors,
       their contacts or the wiring of 72 npn instances is never seen.
     - medium
     - The drawn core gets its own configuration of kind analog with DRC, LVS and extraction, and the
       trip bench simulates the extracted core once it exists.
     - configuration signoff/sentry_bgr_core.toml (DRC, LVS, extraction, row core_balance); every
       monitor bench that contains the core simulates its extracted netlist.
   * - S3
     - A rail dip about as long as the comparator delay gives brown a pulse of any width. A runt
       that clears the rst_n register but not the synchroniser or counter releases the reset less
       than one clock later.
     - high
     - brown and unready only set the synchroniser asynchronously. Its output alone clears the
       counter and the rst_n register, and it is released on a clock edge after both inputs are
       low, so any pulse that reaches the timer gives a full count.
     - logic bench (logic/logic_tb.sv, row logic_bench), runts of several widths down to under
       one clock on brown and unready; dip_200ns, dip_350ns, dip_500ns and dip_1us benches with
       the timer on transistors.

Review of the first cut
-----------------------

The landed first cut was read, run from a clean clone and simulated in cases that its benches
did not hold (bandgap alone and whole monitor, at tt, ss_cold and ff at 2.7 V and 125 C with bcs
passives). The rows below are the cases from that review that this work answers. The failing case
is the first cut's behaviour.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With VDDA ramped to its corner level in 200 us and the rail at 1.2 V, reset released at
       VDDA = 2.34 to 2.52 V with vref 2.6 to 4.1 % above its settled value. At ff, 2.7 V and
       125 C the range H trip was outside its window at the release.
     - high
     - The Miller capacitor of the bandgap amplifier goes into the source of an NMOS cascode of
       the first stage, which does not move with VDDA, and the bias start-up no longer couples
       VDDA slew into the bias current. The reference error at release is now under 0.2 %.
     - slow_ramp bench, own row slow_ramp at every corner (30 and 200 us ramps)
   * - F2
     - A VDDA droop from 3.6 to 2.7 V in 30 us pulled vref 5.4 % low at tt and 6.6 % at ss_cold.
       With the rail 2 % below the range H trip the comparator could read it good for long
       enough to release the reset.
     - high
     - Same fix as F1. vref moves by under 0.35 % in the same droop at tt, ss_cold and ff_cold.
     - vdda_droop bench, own row vdda_droop at every corner, on both ranges
   * - F3
     - The loop bench gave no phase margin at ff_cold, and the trip and loop benches reached
       their operating points through the transient fallback. One ss_cold mismatch sample began
       its sweep with vref at 0.504 V and gave 36 mV of hysteresis.
     - medium
     - The loop bench sets its starting point for the run's temperature, so the operating point
       converges by Newton at every corner. The trip bench powers up from a VDDA ramp and fails
       every figure when vref moves by more than 0.1 % in the 5 us before its sweep.
     - loop bench (row bandgap_phase_margin), trip bench (rows trip_h, trip_l, hyst_h, hyst_l,
       trip_h_sigma)
   * - F4
     - The transistor-level timer stopped at a clock edge. With a 0.2 ns step limit it ran at
       about 40 s a simulated microsecond, so aon_last and short_dip as written would take 15 to
       25 minutes each.
     - medium
     - Each event has its own short bench that starts with VDDA and the rail settled, at the
       largest step limit that converges.
     - own rows on the short transistor-level benches at tt
   * - F5
     - A core drawn from rppd units with contact heads, against a schematic of single long
       resistors, missed LVS by about 2 % on R1 and R3.
     - medium
     - The core's schematic is generated from the same unit length and counts as the layout
       script, one rppd instance a unit, with the dummies shorted.
     - LVS of the core's own configuration (signoff/sentry_bgr_core.toml)
   * - F6
     - A circuit fault planted in the drawn core's schematic reaches no simulation, because the
       benches use its extraction, and a fault planted in the layout moves the model and the
       transistors alike, so model_trip_h never fails.
     - high
     - The model-moving fault is planted in the reference string, which stays schematic, and the
       model's own falling trips have rows of their own (model_fall_h and model_fall_l) that hold
       them to the trip windows.
     - model bench, rows model_fall_h and model_fall_l; fault
       tests/faults/reference_tap_length.patch, which fails model_fall_h
   * - F7
     - The stock flow synthesises the timer again and buffers its ports, so the routed netlist
       is not the one that the monitor simulates.
     - medium
     - The flow places and routes the committed mapped netlist (SYNTH_NETLIST_FILES) with
       DONT_BUFFER_PORTS = 1 and every logic cell on the flow's do-not-use list. The flow bench
       compares the routed cells with that netlist and names the clock-tree, hold, fanout and
       fill cells that the flow adds.
     - flow bench, rows flow_violations and the four slack rows
   * - F8
     - CI's wall time is set by its longest single run plus the layout build, and two 20-minute
       timer benches would break 30 minutes.
     - medium
     - Short transistor-level benches run in parallel, and the layout, DRC, LVS and extraction of
       the core take under a minute.
     - CI wall time, recorded in the README

Review of the changes
---------------------

The five changes that this work made to the architecture (the amplifier's cascode compensation,
the bias start-up pull-up, a keeper on the bias-present node, a release hysteresis in the
bandgap start-up, and the reset hold on rst_n) were given to a reviewer who had no part in them,
with the requirements and the plan. The cases were worked by reading, hand arithmetic and
simulations on copies of the netlists, with the schematic core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss_cold with the rail at 1.2 V, VDDA falling from 2.7 to 1.2 V for 20 us and returning
       in 1 us: the keeper held the bias-present node high through the dip, so the clamp,
       start-up and bgok delay did not rerun, and the reset released with vref 1.82 % off. A
       0.1 us return drove vbg to 2.26 to 2.99 V.
     - high
     - The keeper was taken out, so a dip that stops the bias reruns the whole start-up. The
       dip of vbg that the keeper removed (3 us after a 0.9 V jump of VDDA in 100 ns) is too
       short for a release and only lowers vref.
     - vdda_held bench, 20 us dip to 1.2 V at every corner
   * - C2
     - At tt, VDD_AON dipping to 0.5 V for 1 us: ready stayed high, the hold pulled rst_n low,
       and the counter, which reads rst_n back, ran on through its wrap and released again
       1015 clocks later.
     - medium
     - Each threshold inverter of the ready detector pulls the AND node down directly, so ready
       falls within a fraction of a microsecond and the timer is cleared whenever the hold acts.
     - aon_dip bench (timer on transistors, tt)
   * - C3
     - The start-up flag still toggled at the hand-off with VDDA held at 1.4 to 1.8 V, up to 24
       edges in 1.3 us at ss_cold. The reset stayed held.
     - low
     - None. Stronger hysteresis either kept the toggling, moved the bias current at the release
       (startup_bias 20.4 us at ss_cold) or parked the core, so the first cut's half-unit sink
       is kept. The VDDA-good term holds the reset below 2.2 V. It is listed in the design notes.
     - vdda_held bench (reset held at 1.0, 1.5 and 2.0 V)
   * - C4
     - At ff, bcs, 125 C and 3.6 V, c1 sat at 0.558 V against the 0.599 V that m6 and m8 need,
       so both ran in triode and the loop's low-frequency gain fell to 60 dB.
     - low
     - The lower diode of the cascode bias is 1u/6u, which puts c1 at 0.72 V there.
     - loop bench, crossing ff at 125 C and 3.6 V in the design notes

Review of the signed-off monitor
--------------------------------

The monitor that first reached SIGNOFF PASS was run from a clean clone and read at a design
review, and cases that its benches did not hold were simulated on copies at tt and at the mixed
corners sf (2.7 V, 125 C, wcs) and fs (3.6 V, -40 C, bcs). The failing case is that monitor's
behaviour.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - make sim, the README's first command, failed on a fresh clone because the function bench
       needs the extracted core, which only make test built. make trip and make mc had the
       same gap.
     - high
     - Every make target that simulates the core depends on core-netlist, and sim also on the
       timer's netlist.
     - make sim and make trip on a fresh clone with an empty HOME, recorded in the README
   * - G2
     - A clean clone's CI took 30.6 minutes of wall and 221 CPU-minutes on 8 cores, at its aim
       before any new bench.
     - high
     - The whole-monitor benches that do not test start-up begin from a settled monitor (step,
       range_change, iq, vdda_droop, vdda_step), the trip and trim benches and the model's sweep
       start from the running operating point, and the co-simulated timer takes a digital clock.
     - wall and CPU time of the final clean-clone CI run, in the README
   * - G3
     - Untrimmed, the range H trip over 30 seeds at ss_hot had a sigma of 13.3 mV, and 2 of the
       30 samples fell outside 3 %.
     - high
     - A trim of the reference tap, 32 codes of 0.25 % of vref, set at 27 C and 3.3 V.
     - trim bench (rows trim_error_h, trim_error_l, trim_dnl at every corner); make trim-mc and
       the trimmed 30-seed run at ss_hot, recorded in the datasheet beside the untrimmed one
   * - G4
     - vdda_droop started with the rail 2 % below the trip, so the comparator sat on its rising
       tap and the bench failed only for a vref error of about 4.3 %.
     - medium
     - vdda_droop reports vref's largest error during the droops and adds a first droop with
       the rail 1 % above the range H trip, through which the reset must stay released.
     - vdda_droop bench, rows vdda_droop and vdda_droop_reference at every corner
   * - G5
     - dip_1us passed with or without an assertion, although 1 us at 130 mV under the trip is a
       brown-out, and the shortest dip that asserts was nowhere stated.
     - medium
     - dip_1us fails unless the reset asserts and is then held for a whole count.
     - dip_1us bench (timer on transistors, tt); make dip-sweep, recorded in the datasheet
   * - G6
     - A VDDA step from 2.7 to 3.6 V in 1 us moved vref by 2.3 % at tt and 4.3 % at fs and
       -40 C, and a step in 100 ns by 2.8 and 6.0 %.
     - medium
     - The bandgap amplifier's input pair has its body on the tail, its mirrors and tail are
       wider, its cascode gate is filtered and its miller capacitor balanced, and the clamp on the
       output device reads the bias-present node through a buffer. The trim tree's code
       inverters run from a filtered supply. The design notes list the steps and the fixes that
       were dropped.
     - vdda_step bench, own row vdda_step at every corner; the 100 ns step is printed by the
       same bench and given in the datasheet
   * - G7
     - The VDD_AON return and dip were shown only at tt, where the window between the flops
       waking and the level shifter driving unready is widest.
     - medium
     - Run at ss_cold and ff_cold as a make target.
     - make aon-corners, recorded in the datasheet

Review of the extension plan
----------------------------

One reviewer read the plan for the trim, range IO, drawn blocks and the CI budget against the
requirements and the first cut's figures. The rows below are those that this work answers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With 10000 as the untrimmed code, every power-up before the fuses are read and every
       unprogrammed part would run 4 % low, outside the 3 % window on every range.
     - high
     - Code 00000 is the untrimmed tap and trim4 is the sign. Each trim pin has a weak pull-down
       that holds an open pin at 0.
     - every whole-monitor bench leaves the trim pins open; own row trim_pin_current (at most
       100 nA into a pin driven high, every corner); the trim bench's transfer gives the
       tap of each code
   * - E2
     - The trim search over 30 samples, a third range in the trip and sigma runs and drawn blocks
       push CI past 260 CPU-minutes.
     - high
     - CI holds the trim rows at the project's corners only (four, and sf_hot since the H2
       repair), and the 30-sample trimmed figures come from make trim-mc, outside CI.
     - trim bench at every corner; make trim-mc, recorded in the datasheet
   * - E4
     - Trimmed goals of 0.5 % at the corners and 1.0 % for every sample are below the plan's own
       3-sigma sums.
     - medium
     - The corner rows hold the trimmed error to 0.7 %, and the sample figures are recorded, not
       held to a row.
     - rows trim_error_h and trim_error_l; make trim-mc

Review of the trim and the VDDA-step repairs
--------------------------------------------

One reviewer read the trim, the amplifier changes for the VDDA steps and the new benches, and
checked each finding with held-out runs of the whole monitor at tt and at corners that the
project did not run. Rows H1, H2 and H8 were answered first, and rows H3 to H7 by the work
that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Rail at 1.2 V, VDDA dips to 1.5 V or 1.2 V for 20 us (1 us fall) and returns in 0.1 us.
       vbg peaked at 2.3 to 3.5 V after the return, because the bias kept bpok charged through
       the dip and the clamp and start-up did not run again.
     - high
     - bpok is emptied whenever the bias current is missing (the bias start-up node, bias_off),
       and the first stage of its buffer is a NAND with the ready detector's VDDA-good flag, so
       the clamp holds the output device off while VDDA is not good. Every return reruns the
       start-up, the bgok delay and the settle delay.
     - vdda_fast_return bench at every corner, own rows fast_return_reference (vref error at
       each release, at most 1 %) and fast_return_peak (vbg after each return, at most 1.5 V)
   * - H2
     - VDDA 0 to 2.7 V in 10 us at sf, 125 C: the reset released 0.1 us after vref was within
       1 %, and 5 of 12 mismatch samples released before it. The amplifier's slower last
       percent was not seen by the ready qualification.
     - high
     - A settle delay in the ready detector: one bias leg charges 1.2 pF once the vrdy flag and
       bgok agree, and ready waits for it. sf_hot joins the project's corners.
     - startup bench at every corner, own row startup_settled_release (at least 3 us); make
       startup-mc at sf_hot and ss_hot, recorded in the datasheet and README
   * - H8
     - Settled starts fell back to ngspice's transient operating point at sf, -40 C and under
       mismatch, and the benches then ran from a guessed state.
     - high
     - No bench starts from the running state's guesses where they fail. The whole-monitor
       benches with the co-simulated timer ramp VDDA from 0 V, which has one operating point,
       and place their events after t0 = 50 us, once they have checked the release and a steady
       vref. The trip bench and the benches with the timer on transistors start from a power-up
       that they set themselves: ngspice's transient operating point, run for 80 us from 0 V on
       every node, and they check its end state. The loop, drift and temperature benches keep
       their temperature-aware guesses, which converge at every corner. A check after every deck
       bench's run fails the run, with a message, when ngspice fell back to its transient
       operating point after its guesses failed; the model and trim benches fail on that note in
       their own runs.
     - benches/start_check.py on every deck bench; make mc CORNER=sf_hot (30 seeds), recorded
       in the README
   * - H3
     - The trim rows ran with nominal devices, where the untrimmed trip was already within
       0.61 % of nominal, so a trim that moved nothing would have passed them.
     - medium
     - Own rows on the trim bench over 5 fixed mismatch seeds at tt and ss_hot, every sample's
       trimmed range H and range L trip within 1.0 %. Where a trim run's guesses and gmin
       stepping fail, as at ss_hot sample 5 at 125 C, the run starts from a power-up that the
       deck sets (every node at 0 V, supplies ramped in 10 us, 60 us to settle). The tap
       transfer is a bench of its own (trim_transfer), so the planted slip aimed at trim_dnl
       does not rerun the search.
     - trim bench, own rows trim_mismatch_h and trim_mismatch_l (seeds 1 to 5 at tt and
       ss_hot)
   * - H4
     - vdda_droop took the settled vref of its second and third droops right after a rail step
       and a range change, while the comparator's kick still moved vref.
     - medium
     - Every rail or range change comes at least 15 us before the 2 us window that gives the
       following droop's settled vref (rail step at t0 + 71 us, second droop at t0 + 88 us;
       rail drop and range change at t0 + 149 and 150.5 us, third droop at t0 + 168 us). The
       worst reference error of the droops fell from 0.34 % (ff_cold) to 0.17 % (sf_hot).
     - vdda_droop bench at every corner, rows vdda_droop and vdda_droop_reference
   * - H5
     - dips_short placed its second dip at 10 us, inside the whole count that a first dip which
       asserts would start.
     - low
     - The second dip comes at 17 us, after that count, and the run ends at 26 us, as in
       dips_long.
     - dips_short bench at tt, rows dip_200ns and dip_350ns
   * - H6
     - Configurations that CI does not run sat in subfolders of signoff/.
     - low
     - They are in studies/ (crossings.toml, dip_sweep.toml, soa.toml), run by make crossings,
       make dip-sweep and make soa; signoff/ holds only what CI runs.
     - the Makefile targets; make test runs the configurations at the top of signoff/ only
   * - H7
     - iq took its currents without showing that the start had settled.
     - low
     - The currents are taken from t0 + 80 us, once vbg has moved by under 0.05 % and the code
       supply and bgok's delay node sit within 10 mV of VDDA and moved by under 2 mV over the
       5 us before; otherwise the run stops with an error. At t0 the code supply was still
       59 mV low at tt, through its 10 us filter.
     - iq bench, rows vdda_current and powerdown_current (tt, where the specification holds
       them); the same bench with its settle checks ran at all five corners with signoff sim

Review of the release-order and trim-mismatch repairs
-----------------------------------------------------

One reviewer read the readiness chain after the settle delay, bias_off and the VDDA-good NAND
were added, and ran each finding on a copy of the project at tt and at the crossings it names.
Rows J1 and J2 were answered, in that order; the review's other rows are not answered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - ff, 3.6 V, -40 C, wcs passives: 4 of 10 mismatch samples never started; a 100 ns VDDA
       fall asserted the reset.
     - high
     - Start-up pull-up of (VDDA - vsg) over rhigh, which the sinks outrun 3.1 times or more.
     - rows bias_start_margin and vdda_step_fast; signoff/sentry_crossing.toml
   * - J2
     - pd held from VDDA's first volt: vdda_low floated, drawing 7.9 uA at tt.
     - medium
     - pd holds on floating gate nodes; the amplifier's diode nodes stay unheld (design notes).
     - iq bench, row powerdown_current_from_start
