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
     - aon_last bench, own row aon_last, which is pending while the transistor-level timer does
       not converge in ngspice. The VDD_AON-good thresholds of 0.85 to 0.95 V over the corners
       come from a schematic block run of the ready detector.
   * - S2
     - The trip rows can pass on the schematic bandgap core, so a shift from the drawn resistors,
       their contacts or the wiring of 72 npn instances is never seen.
     - medium
     - The drawn core gets its own configuration of kind analog with DRC, LVS and extraction, and the
       trip bench simulates the extracted core once it exists.
     - not built yet; listed in signoff/pending (bgr_core_layout).
   * - S3
     - A rail dip about as long as the comparator delay gives brown a pulse of any width. A runt
       that clears the rst_n register but not the synchroniser or counter releases the reset less
       than one clock later.
     - high
     - brown and unready only set the synchroniser asynchronously. Its output alone clears the
       counter and the rst_n register, and it is released on a clock edge after both inputs are
       low, so any pulse that reaches the timer gives a full count.
     - timer testbench (tests/timer_tb.sv), short pulses of several widths down to under one
       clock; short_dip bench, own row short_dip, which is pending for the same reason as
       aon_last.
