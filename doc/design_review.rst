Design review
=============

The plan was reviewed before any circuit work, and a second reading of the plan and the specification later added two cases on the benches. Each finding below is kept with its failing case, its severity, the fix taken and the test or run that covers it. Where the covering part is not built yet, the finding stays open in the pending list of the sign-off (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A ring that returns to rest when the window closes makes every node switch an even number of times, so the rising and falling counts always agree and only even codes appear (+8 fF coarse read 22, not 20).
     - Serious
     - Closing the window cuts every stage current, so the ring freezes where it stands. Only ``rst`` restores the rest state.
     - Transfer bench (odd codes appear); the sweep in 0.4 fF steps is pending.
   * - 2
     - The first comparator to fire kicked vref through the drain of the device on the swinging side and moved the second crossing by about 3.8 codes at -16 fF.
     - Serious
     - vref drives the device on the diode side of the mirror, and each comparator takes vref through its own rhigh and MIM filter.
     - Transfer bench (``codes_typical``); offset bench prints ``kick_mv``.
   * - 3
     - The offset budget left out the rhigh body at the crossing and the comparator delay mismatch, so only 34 to 37 of 40 samples would pass in the fine range.
     - Serious
     - Input pairs of at least 30 um2, both tails from one common-centroid bank, inp and inn wiring matched within 0.3 fF, and 4 MOhm segments with a faster ring to pay for the gate load.
     - Offset bench, rows ``offset_coarse`` and ``offset_fine``, 40 samples at both temperature ends.
   * - 4
     - A weak-inversion beta multiplier makes full scale follow T/vdd, which reaches 53 codes at ff, 1.08 V and 85 C.
     - Serious
     - The ring current comes from a vref/R_r loop on a matched rhigh, so full scale follows R/R_r and the stage capacitance.
     - Transfer bench at every corner, loop bench (``loop_stability``); the crossing runs are pending.
   * - 5
     - A runt pulse on ``ring_clk`` as the window closes could upset a synchronous counter and read 31 as 63 or 0.
     - Serious
     - Ripple counters on each edge of ``ring_clk``, read only after the crossing synchronisers.
     - Transfer bench; the logic bench with windows ending at every phase is pending.
   * - 6
     - ``ring_clk`` reaches 950 MHz at ff, 1.08 V, 85 C with the top trim code, beyond a synchronous 7-bit counter at the slow Liberty corner.
     - Serious
     - The first counter stage is constrained at 1.0 ns and timed at both Liberty corners with a 5 % derate.
     - ``flow_setup`` and ``flow_hold``, pending until the flow script exists.
   * - 7
     - Range and trim sampled by ``clk`` 250 to 375 ns after the strobe could be read mid-change, a 30 % gain error or a doubled code.
     - Serious
     - Range and trim are captured on the strobe edge and copied into the ``clk`` domain after the synchronised strobe.
     - Logic bench case that changes range and trim around the strobe, pending.
   * - 8
     - Trim code 4'b1000 gave a scale of 1.043.
     - Minor
     - Ring current scale is 1 + (k - 8)/32.
     - Transfer bench at 4'b1000.
   * - 9
     - ``valid`` was defined two ways.
     - Minor
     - ``valid`` pulses for one ``clk`` cycle after every conversion.
     - Cycle bench checks the pulse; the logic bench is pending.
   * - 10
     - Only Icarus counted codes in the channel benches.
     - Minor
     - The power bench runs the synthesised kit cells at transistor level and prints their code.
     - Power bench (``code_cells``).
   * - 11
     - An NMOS tap pull-down could leak 13 nA at ff, 85 C against 83 nA of bridge current.
     - Minor
     - PMOS-only tap drivers, and long or stacked reset switches with at most 0.5 nA off.
     - Transfer bench at the fast corner; the crossing runs are pending.
   * - 12
     - 150 uV of comparator noise left the noise goal with no margin.
     - Minor
     - Comparator noise budgeted at 100 uV rms.
     - ``model_noise``, pending with the model.
   * - 13
     - Logic power was budgeted at half its likely value.
     - Minor
     - 12 uW budgeted for the logic and its interface cells.
     - Power bench.
   * - 14
     - The 7 us timeout bounds strobe-to-reset for any crossing time, so a conversion that never finishes still passes ``conversion_time`` at about 7.4 us.
     - Serious
     - The cycle bench prints ``cycle_us`` only when both comparators fired before the timeout, ``valid`` came with ``overflow`` low and the fine code lies within 28 to 52 of an ideal 40.
     - Cycle bench (``converted``, ``code_fine``).
   * - 15
     - A beta multiplier left in its zero-current state sits at its final value from the start, so a settling time passes, and one live output can hide two dead ones.
     - Serious
     - The startup bench ramps from a fully discharged state and compares each of ``ib_comp_p``, ``ib_comp_n`` and ``ib_ring`` with its live window. A dead output makes ``settle_us`` the whole simulated time, and the slowest output is reported.
     - Startup bench, ``bias_startup`` at every corner and both ramps.
