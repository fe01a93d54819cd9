Design review
=============

The plan was reviewed before any circuit work, and a second reading of the plan and the specification later added two cases on the benches. After the first channel converted, its netlists, waveforms and benches were read again with six conversions at crossings of the corners, which gave findings 16 to 24; finding 25 came from reading the sign-off's description of LVS against the planted layout fault. Each finding below is kept with its failing case, its severity, the fix taken and the test or run that covers it. The landed channel, with its drawn core and a gated ring of about 90 MHz, was then rebuilt and read once more, with conversions at crossings that the project's own runs do not hold, which gave findings 26 to 33. The project's own finding on the bias kicker, numbered 26 before that reading, is now 34. A third reading, with copies of CI's run folders run under mismatch and with the window swept in sub-picosecond steps, gave findings 35 to 40. Where the covering part is not built yet, the finding stays open in the pending list of the sign-off (``signoff/pending``).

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
     - Phases bench (``odd_even`` at every corner); the code sweeps (doc/code_sweep_coarse.rst and doc/code_sweep_fine.rst).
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
     - Transfer bench at every corner, loop bench (``loop_stability``), crossing runs (doc/crossings.rst).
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
     - Transfer bench at the fast corner, crossing runs (doc/crossings.rst).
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
   * - 16
     - The first ring followed its current only as about I^0.35 to I^0.55, so full scale followed about R^0.5 and a fine conversion at +8 fF read 27 at ss MOS, bcs rhigh, 1.08 V, -40 C, below the 28 of ``full_scale_low``.
     - Serious
     - Three attempts at 451 MHz (saturated stage sources, bias lines held while armed, a matched mirror) left the exponent at 0.12 to 0.46, so the plan's fallback was taken: a gated ring at about 90 MHz whose stage sources are biased from replicas of their own pull-up and pull-down paths, with the bias lines live from arm until both comparators have fired. Its exponent is 0.95 to 1.02.
     - Ring bench (``ring_law`` at every corner); crossing runs (doc/crossings.rst).
   * - 17
     - A bridge floorplan ordered ABBA ABBA gives p both row ends and the long links at its high-resistance end, about 1.1 fF of offset coarse and 2.3 fF fine.
     - Serious
     - Both rows are ordered ABBA BAAB with a dummy at each end, so the mirror about the core's axis swaps p and n and their links, taps and exits are mirror images.
     - Core bench (``core_offset``, no mismatch), and ``codes_typical`` and the offset rows on the extracted core.
   * - 18
     - The fallback ring at 45 MHz gives half the codes, and a period count and a phase taken from different copies of one tap can disagree by a tap edge (5 codes).
     - Serious
     - All five stage outputs are held when the window closes, ten codes a period. The logic counts both edges of ring_clk as five codes each and adds the stages that followed the last edge, taking the level of n0 from the parity of its own count, so a frozen tap can never make the count and the phase disagree.
     - Phases bench (``ring_phases`` and ``odd_even`` at every corner); the code sweeps.
   * - 19
     - The transfer bench's nine steps are 10 LSB apart and all their ideal codes are even, so a ring that returns to rest would still pass every row.
     - Serious
     - The phases bench converts at +6.0, +6.4 and +6.8 fF (ideal 15, 16 and 17), which must give both an odd and an even code, and then at +7.2 and +7.6 fF.
     - Phases bench, ``odd_even`` at every corner; the code sweeps in 0.4 fF and 0.2 fF steps (doc/code_sweep_coarse.rst and doc/code_sweep_fine.rst).
   * - 20
     - Two periods of the kit-cell logic beside the analog blocks would take most of CI's time, and ngspice stopped that deck at an event of the first conversion.
     - Serious
     - The power bench runs two halves over one period from strobe to strobe: the channel with the logic in Icarus, then the kit-cell logic alone on the first half's recorded inputs. Both print their code, which must agree and lie within 2 codes of 20.
     - Power bench (``power``, ``power_stretch``).
   * - 21
     - With vref on the diode side, stage 1 falls as the node rises, so one output inverter would make every code 0.
     - Minor (wrong for the circuit as built)
     - The comparator keeps two output inverters, also with the push-pull second stage, so ``cmp`` rises as its node rises through vref.
     - Transfer bench.
   * - 22
     - The offset budget counted 1.0 fF/mV and left out part of the delay mismatch; an RC-ladder model gives 1.2 fF/mV coarse and a sigma of about 2.4 fF.
     - Minor
     - Budget corrected. The systematic offset must stay well under 1 fF.
     - Offset rows on the extracted core, and the core bench's offset without mismatch.
   * - 23
     - Reset takes 0.41 us rather than 0.25 us, because the rhigh body drains through the reset switch.
     - Minor
     - Conversion budget of 6.3 us against the 8 us period.
     - Cycle bench (``conversion_time``) on the extracted core.
   * - 24
     - Ideal tail currents in the offset or core bench would leave the tail bank's mismatch unsampled.
     - Minor (wrong for the offset bench as built)
     - Both benches hold the bias block as transistors.
     - Offset rows and ``core_offset``.
   * - 25
     - LVS merges series resistors and compares no resistor body, so a bridge tapped after three lower segments might match its schematic.
     - Serious
     - The planted fault names the core row, which simulates the extracted core. The sign-off's LVS fails it too, because the segment left on the tap counts as a seventh merged resistor.
     - Planted layout fault (``bridge_tap_three``), caught by ``core_offset`` at every corner.
   * - 26
     - Every nonzero code was one or two codes short and code 0 was four to six LSB wide (-38 -28 -18 -8 0 8 18 28 38 at slow), because the window opened through five gates, the first stage's start from rest and its buffer, closed through two gates, and the logic subtracted a fixed 4. Gate delays do not follow a stage delay across the resistor corners.
     - Serious
     - The ring is cut by a replica of its first transition (a copy of S0 and its buffer started from rest when both comparators have fired), the stages are held at rest until the window opens, and the buffers' pull-up stacks are held after their pull-down stacks. Code 1 begins within a fraction of a stage delay of half an LSB at every corner, with the logic's subtraction of 4 unchanged.
     - Ring codes bench (rows ``code1_begin`` and ``code0_width`` at every corner); transfer codes at every corner in the README.
   * - 27
     - The phase rows and the 1-LSB code sweeps judged where an input landed, not the readout: odd and even codes of 1.31 and 0.90 ns at typ passed the phases bench on one tree and failed it on another, and the coarse sweep passed over codes about 0.8 LSB wide.
     - Serious
     - A bench steps the window through the ring, its gate and the logic's decode and prints where code 1 begins, the width of code 0 and the narrowest and widest code (quarter-LSB steps over two ring periods at first, now each boundary of one ring period between two conversions 7/64 LSB apart, finding 40). A code is called missing only where its measured width is zero. The ``odd_even`` and ``ring_phases`` rows stay.
     - Ring codes bench (rows ``code_narrowest`` and ``code_widest`` at every corner); the 1-LSB sweeps stay as records of where their inputs landed.
   * - 28
     - No internal net of the ring carried wire. 1 fF on n0 to n3 and 3 fF on n4 took f_ring at typ from 90.6 to 79.5 MHz and the tap step spread from 13.5 to 32.3 %, about 5 codes of full scale per fF a node.
     - Serious
     - A folded floorplan of the ring (S0 S4 S1 S3 S2, no net returning along the row) is written beside its estimated loads on every internal net: stage nodes, ``run``, ``runb``, ``hold``, ``sense``, ``rest``, ``vbp``, ``vbn`` and the bank nodes. The reference went from nine units to eight for about 90 MHz at typ.
     - Every channel row, ``ring_law`` and the ring codes rows. The ring is drawn after the specification is built.
   * - 29
     - The power bench counted no charge of the logic's input pins (in the channel half the interface cells drove bridges without load, and in the logic half ideal sources drove the pins), and its account said it did.
     - Minor
     - The logic half drives the kit-cell logic's inputs through the same interface cells on its metered supply, with those cells moved off vddd in the channel half, and the printed account says what each half counts.
     - Power bench (``power``; it prints ``input_pins_uw``).
   * - 30
     - A runt on ``ring_clk`` counted by one counter only flips the parity from which the decode takes n0's level, so the taps are read against the wrong level (1 to 9 codes off).
     - Serious
     - The logic bench injects single and double runts as the window closes, and the decode takes n0's level where it cannot disagree with the taps.
     - Logic bench (``logic_bench``), not built yet (``signoff/pending``).
   * - 31
     - The flow's clock plan was that of the 451 MHz ring: a 1.0 ns constraint on the first counter stage, no generated clocks on the ripple stages and no asynchronous groups.
     - Minor
     - ``ring_clk`` is constrained at the fastest ring period over the crossings with a margin, with generated clocks on the ripple stages and clk, strobe, cmp_p and ring_clk as asynchronous groups.
     - Flow rows (``flow_setup``, ``flow_hold``), not built yet (``signoff/pending``).
   * - 32
     - The cycle deck stopped with "timestep too small" at the comparator edge at ss MOS, bcs rhigh, 1.08 V, -40 C and at ff MOS, wcs rhigh, 1.08 V, -40 C, so the crossings had no figure there.
     - Minor
     - The channel benches take trtol 1 (``xtrtol=1``, ngspice's own value once XSPICE devices are present) and a 1 ns largest step from one include, with which the cycle deck converted at every crossing.
     - Crossing runs (doc/crossings.rst), with a figure at every crossing.
   * - 33
     - The code-sweep entry stood under the parts not built yet, though the sweeps were built and what stayed open was their reading.
     - Minor
     - The entry is restated on the measured code widths under the measured rows of ``signoff/pending``.
     - The pending list that CI prints.
   * - 34
     - A weak-inversion beta multiplier creeps out of its zero-current state on leakage during a supply ramp, so a bias with its kicker left out still passed both start-up rows.
     - Serious
     - The startup bench also starts the bias with the multiplier held in its zero-current state (vgn low, vgp high) on a settled supply, and reports the slower of the two starts.
     - Startup bench (``dead_settle_us``); the planted fault with the kicker left out fails ``bias_live`` and ``bias_startup`` at the slow corner.
   * - 35
     - The ring's stage sources (0.16/0.13 um NMOS, 0.4/0.2 um PMOS) and their replicas ran near weak inversion. In four mismatch samples the ten tap steps spread 75 to 232 % at typ (codes of 0.13 to 2.45 LSB), and one sample at slow ran at 38.5 MHz against 58.2, which would put full scale near 25 codes.
     - Serious
     - Sources and replicas of 0.3/1 um (NMOS) and 0.6/0.5 um (PMOS), weaker bleeds, narrow replica input switches and a 24-finger foot mirror. The law stays at 0.93 to 1.01 at typ, slow and fast, but falls to 0.554 at the hot crossing, where it was already pending.
     - Ring match bench, rows ``ring_match`` (38 of 40 samples with every step within 0.5 to 1.5 of the sample's mean, at slow and typ) and ``ring_match_sigma`` (sigma of f_ring at most 3 %).
   * - 36
     - A window that closes within a few picoseconds of n0's falling edge read 15 for 5 or 6 (typ, and the hot crossing), because the keeper settled a trigger that was cut mid-transition and ``ring_clk`` made a runt that both counters took.
     - Serious
     - The keeper decides by the trigger's own output through a lightly loaded inverter, and the buffer's output follows through a second Schmitt stage whose thresholds lie either side of the keeper's balance, so a buffer cut mid-transition makes at most one edge.
     - Runts bench, row ``runts`` at typ and the hot crossing (the close swept in 0.5 ps steps over 25 ps across each edge of n0); ``make runts-all`` at every corner (doc/runts.rst).
   * - 37
     - The planned model subtracted the rest state's four phases a second time (37 for 41 at +16 fF typ), and every ring bench fed ``ib_ring`` from its own rhigh, so a model built on them could not see R_r.
     - Serious
     - The model counts code boundaries from where code 1 begins, and its ring run takes ``ib_ring`` from the bias block.
     - Model rows, not built yet (``signoff/pending``).
   * - 38
     - The planned benches could not finish near 30 minutes of CI: a model bench that reran the ring codes bench and two conversions at every corner would add about 100 CPU minutes, and a fault on its row as many again.
     - Serious
     - The ring codes bench converts only the windows its rows read, the ring match bench stops once it has its period, the R_r fault aims at a short model bench, and the ceiling is 45 minutes with each bench's CPU minutes in the README.
     - CI's own time, recorded in the README.
   * - 39
     - Trim was never exercised in the readout: every ring codes row ran at trim 4'b1000, and at ff MOS, wcs rhigh, 1.08 V and -40 C with trim 4'b0000 code 0 came to about 1.45 LSB wide.
     - Minor
     - The ring codes bench takes the trim as a parameter, and ``make ring-codes-trims`` runs it at trims 4'b0000 and 4'b1111 at every corner.
     - Record doc/ring_codes_trims.rst.
   * - 40
     - code_widest read 1.50 LSB at fast against its limit of 1.5, in quarter-LSB steps, and the README said that code 0 is one LSB wide where the bench read 0.75 to 1.25.
     - Minor
     - Every boundary the rows read is found between two conversions 7/64 LSB apart, and the README gives the measured widths of the run it names.
     - Ring codes rows at every corner.
