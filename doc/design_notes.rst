Design notes
============

Each failure met while the channel was designed is kept here with its cause and its fix, so that the same trap is not met twice.

Bias
----

Start-up pull-up fought its detector
   A 0.15/20 um pull-up drew 0.29 uA at typical and, at slow above 1.3 V, overpowered its 4 um detector, so the start-up node rose and injected current into the multiplier. One 0.15/40 um pull-up (about 0.1 uA) and an 8 um detector fixed it.

Start-up kicker leaked at fast and 85 C
   The kicker ran from ``vgp`` to ``vssa`` and raised the comparator tails by 1.2 %. Its source now sits on ``vgn``, so it is reverse-biased once the multiplier runs.

Stacked pull-ups were too slow
   Three stacked 0.15/40 um pull-ups charged the start-up node so slowly that the 1 us ramp settled in 2.14 us at slow. One device gives 1.3 to 1.6 us.

Miller capacitor slowed the 100 us ramp
   On the slow ramp the 1 pF Miller capacitor drew current away from R_r and the vref filter lagged by 0.8 us, so the bias settled in 7.18 us at slow against the 8 us limit. A 0.5 pF Miller capacitor and a 0.25 us vref filter bring it to 6.06 us.

Small ring output units spread ib_ring
   Output units of 4 um2 gave a sigma of 2.2 to 2.8 % on ``ib_ring``. Units of 2/4 um (8 um2) give about 1.6 %, and the nulling resistor went to 260 kOhm to restore the phase margin.

rhigh would spread the comparator tails
   With its -2300 ppm/K coefficient and its corner spread, rhigh in the beta multiplier would have put the tails at about 0.53 to 1.82 of nominal (estimated, not simulated). The multiplier uses rppd, which gives 0.78 to 1.29 uA in simulation. R_r stays rhigh, because full scale must track the bridges.

Sensing core and start driver
-----------------------------

Long reset switch leaked
   A long NMOS reset switch leaked 2.3 to 7 nA at ff and 85 C, because in this PDK a 0.13 um NMOS has a higher threshold than a 1 um one (halo implants). Three stacked 0.3/0.13 um devices leak 0.08 nA.

Tap driver leaked into the fine range
   A 2/0.5 um tap PMOS leaked 0.55 nA into the tap at ff and 85 C. A 1/1 um device leaks 0.18 nA, and its on-resistance stays under 1 % of a segment.

Comparator output had the wrong sense
   Stage 1 falls as the input rises, so the PMOS second stage rises and one output inverter gave the wrong polarity. The comparator has two output inverters.

Push-pull second stage widened the offset
   The first push-pull cut put an NMOS switch, driven by stage 1 like the PMOS, above the mirrored 1 uA sink. Its trip point followed the two thresholds, and the fine offset of the first four samples at slow and -40 C went from at most 4.7 fF to -6.0 fF (offset bench, four samples). The pull-down now mirrors the diode-side current through a PMOS copy into an NMOS diode, so the trip point follows mirror ratios that are the same in both comparators.

   Offset sigma at slow, with the samples of 40 that lie within +-6 fF (offset bench, schematic):

   ============================  =============  ===========  ============  ===========
   Comparator                    Coarse, -40 C  Fine, -40 C  Coarse, 85 C  Fine, 85 C
   ============================  =============  ===========  ============  ===========
   Class A, pair as two devices  1.96 fF, 40    1.96 fF, 40  1.95 fF, 40   2.01 fF, 40
   Class A, pair in halves       2.33 fF, 39    2.01 fF, 40  2.30 fF, 39   2.04 fF, 40
   Push-pull, pair in halves     2.27 fF, 40    1.98 fF, 40  2.24 fF, 39   2.01 fF, 40
   ============================  =============  ===========  ============  ===========

   Splitting each input device into two halves draws a new set of samples, so only the last two rows share theirs. On those shared samples the push-pull offsets follow the class-A ones within 0.20 to 0.34 fF rms and their mean moves by at most 0.02 fF. The higher coarse sigma belongs to the new draw, not to the stage.

Pull-down mirror ratio came out twice too high
   A 1/8 um NMOS diode into an 8/8 um output sank 2.3 uA instead of about 1 uA at ss, 1.08 V, -40 C (stand-alone comparator deck with a 1 uA tail, schematic), because a narrow lv device carries much less current per micron in weak inversion. The output device is drawn as six fingers of the diode's width.

Balanced push-pull stage was slow when hot
   With the pull-up sized to carry the pull-down's 0.86 uA at balance (0.7/2 um, NMOS diode 0.5/16 um), the delay on a 0.1 V/us ramp at ss, 1.08 V grew from 92 to 116 ns at -40 C and from 85 to 189 ns at 85 C (stand-alone comparator deck). The pull-down starts in deep triode, its channel couples the rising ``out2`` into its gate and its current climbs to about 1.5 uA, which stage1 can only answer near the bottom of its swing. A 0.5/4 um NMOS mirror cut the delay to 108 ns at 85 C but left 0.31 mV of second-stage mismatch at the input. A pull-up of twice the strength (0.7/1 um) trips while stage1 still slews, at 83 and 76 ns, with 0.08 and 0.12 mV of second-stage mismatch at the input (class A 0.06 and 0.13 mV). Its trip point lies 1.7 mV (-40 C) to 3.7 mV (85 C) below ref, the same in both comparators.

Sense node stalls at the crossing
   About 5 fC through Cgd of the input device holds the node for about 50 ns as stage 1 swings. Both sides see the same stall, so it cancels in the window and is left as it is.

Filtered vref follows its own input
   Each filtered vref rises about 1.9 mV as its own comparator's input approaches it (slow, -40 C). It is common to both sides and cancels in the window.

Ring oscillator
---------------

Stage gates loaded the reference diode
   With the stage foot sources on the 2 uA diode, their gate charge moved ``ib_ring`` by 13 mV at every window edge, and the frequency drifted 4 % over a window. The stages are now biased from gated head and foot legs, and only a short bank and a 2 pF MIM sit on ``ib_ring``.

Bias lines settled slowly
   The head and foot lines needed about 2 ns to leave the rails, so the first edge came 2.4 ns late, a dead zone of about 2 codes. Small MIM capacitors from ``run`` and ``runb`` kick each line to its working point as the window opens and back as it closes.

Precharged source node broke the current law
   With the run switch between the current source and the inverter, the precharged node between them dumped its charge into the output, and the slow corner came out 23 % below the law. The current sources sit next to the output and the switching devices next to the rails.

Frozen nodes leaked on at fast
   Cutting the stages only at the bias lines let frozen nodes leak at ff and 85 C. Run switches at both rails of every stage, and reset devices of 0.15/1 um, hold them better.

Tap froze across the Schmitt threshold
   At fast the tapped stage froze mid-swing and leaked across the Schmitt threshold, which gave one late edge and 11.5 uA of crowbar current. The Schmitt trigger is switched off a few hundred ps after the window closes, a keeper holds ``ring_clk``, ``rst`` sets the keeper node, and a 3 um keeper with a wider hold switch keeps the duty cycle within 52/48 at slow.

Frequency is not proportional to the stage current
   The frequency follows the current only as about I^0.35 to I^0.55, because a larger leg also raises the overdrive of the stage sources and the mirror gain falls below its ratio. Trim therefore moves f by -9.6 % and +7.0 %, against -25 % and +21.9 % of current. The three corners agree within 6 % of the law by compensation. This is open (see the pending list).

Testbenches and logic
---------------------

Time-dependent sensor capacitor stopped the simulation
   A capacitor written as ``C='270f + ... time ...'`` stopped the channel benches at the first time point ("timestep too small", node ``ecneg#branch``), although it ran with ideal blocks. The transfer bench now switches 2 fF steps through resistors that move from 10 Ohm to 10 TOhm over 10 ns while ``rst`` holds the node at 0 V, and the offset bench runs each conversion as a transient of its own with ``alterparam`` and ``reset``, which keep the mismatch sample.

Operating point failed at slow
   The channel benches started from a solved operating point, which ngspice could not find at slow, -40 C (gmin and source stepping both failed). The supplies now ramp up from 0 V over 1 us, so the operating point is the discharged one and the bias must start by itself.

Comparisons in the control language read as redirects
   ``let x = a > b`` in a ``.control`` section stopped with "ambiguous output redirect", because the control language takes ``>`` and ``<`` as file redirection. The benches use ``gt``, ``lt``, ``ge`` and ``le``.

The kit defines ``max`` and ``min`` as two-argument functions
   ``max(vector)`` in a ``.control`` section failed with "the user-defined function max has 2 args", because the model files define their own ``max`` and ``min``. The benches use ``vecmax`` and ``vecmin``.

Synthesis merged ``start`` and ``arm``
   Yosys found the two registers equal and wrote ``assign start = arm``, which a SPICE subcircuit cannot express between two ports. The synthesis script inserts a kit buffer on every such alias (``insbuf``), and the converter refuses any ``assign`` left over.

Channel benches stalled at a comparator edge
   At slow the cycle bench stopped with "timestep too small, cause unrecorded" right at the first crossing, and the transfer bench (with an earlier ring) once at the seventh conversion. The cycle bench ran through once every MIM was replaced by an ideal capacitor, and also with only the ring's or only the other blocks' MIMs replaced, so no single capacitor is the cause. ngspice cuts trtol from 7 to 1 as soon as XSPICE devices are present, and "cause unrecorded" points to the truncation error control rather than a node that failed to converge. With ``xtrtol=2`` the cycle bench runs through, and with ``xtrtol=7`` it stopped earlier, so the channel benches set ``xtrtol=2``.

Power bench stops at a clock edge
   With the logic as synthesised kit cells at transistor level, the power bench stops with "timestep too small" (trouble node ``vdda``) at the start of a rising clock edge, 0.5 to 1.3 us into the first conversion. Trap integration, backward Euler, 2 ns clock edges, a looser abstol and vntol, ideal MIM capacitors and the top level without its decoupling capacitors all stopped at a clock edge as well. The row stays open.

Layout
------

The core is drawn by ``layout/vettle_core.py`` (``make gds``) and signed off by ``signoff run signoff/vettle_core.toml``. The channel benches below simulate its extracted netlist, capacitance only, with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Comparator
     - Figure
   * - ``signoff run signoff/vettle_core.toml -j 2``
     - typ, slow, fast
     - push-pull
     - DRC clean, LVS match, 10 765 um2 (114.9 x 93.7 um), 673.3 fF of wiring; core_offset 0.0177, 0.0196 and 0.0192 fF
   * - offset bench, 40 samples at each temperature
     - slow, -40 and 85 C
     - class A
     - 40 of 40 in every group; sigma 1.96 and 1.99 fF coarse, 1.92 and 1.96 fF fine
   * - offset bench, 40 samples at each temperature
     - slow, -40 and 85 C
     - push-pull
     - 40 of 40 in every group; sigma 2.23 and 2.14 fF coarse, 2.10 and 2.10 fF fine
   * - cycle bench
     - slow
     - class A
     - 5.245 us, fine code 39 at +8 fF
   * - cycle bench
     - slow
     - push-pull
     - 5.245 us, fine code 39 at +8 fF
   * - transfer bench
     - typ
     - push-pull
     - stopped at 5.995 us, no figure (see below)
   * - transfer bench, signoff's deck rerun with ``xtrtol=1``
     - typ
     - push-pull
     - -41 -31 -21 -10 0 10 21 31 41 from -16 to +16 fF, codes_typical 1 code, full scale 41

The wiring figure counts 476 fF on 22 floating nets, which are the bodies of the rhigh segments as Magic sees them. inp and inn carry 8.655 fF each, and every link of one bridge carries within 0.03 fF of its mirror image in the other.

Crossing links took separate tracks
   The two 2-pitch links are mirror images that cross the axis, so they were first drawn on two tracks, and in the upper row p's link ran beside the top rail. The extraction gave 3.16 fF on that node against 2.37 fF on n's, about 0.2 fF of offset in the fine range by estimate (not simulated). Both links now share one track, and one of them hops over the other's end in Metal3, p in the upper row and n in the lower row. The two nodes now differ by at most 0.03 fF.

Tap ring corners broke the contact spacing
   ntap1 bars 1 um wide put contacts at their very ends, so bars that abutted at a corner gave 24 Cnt.b errors, and the bars' Metal1 left notches (M1.b). The bars now stop 0.3 um short of each other and a Metal1 frame, with a pSD frame on the ptap rings, joins them.

Lone via stacks were below the minimum area
   Gate contacts taken straight to Metal3 and the stack to the MIM bottom plate left landing pads of 0.06 um2 (M1.d to M4.d). Such stacks now carry 0.4 um pads on their inner metals, and gate contacts a 0.6 um Metal1 pad.

Second-stage nets touched
   In the class-A second stage the Metal2 pads of out2 and outb overlapped (reported as M2.a), and the pSD of XM6 and XM8 left a 0.3 um notch (pSD.b). The two drain lines moved 0.5 um apart and one pSD covers the PMOS rows.

Extraction hung on a Metal2 spacing error
   After the push-pull redraw Magic's ext2spice ran for more than 10 minutes without writing the netlist. The drain lines of XM7 and XM9 passed within 0.03 um on Metal2 (M2.b). With the drains moved to separate heights the extraction takes about 1 s. Run DRC alone first after a change, because the LVS check waits for Magic.

Transfer bench stopped on the extracted core
   ``signoff sim signoff/vettle.toml transfer --corner typ`` stopped with "timestep too small, cause unrecorded" at 5.995 us, the first comparator decision, so no transfer row was measured. The same bench with the core as a schematic ran through with the same codes as in the table. The extraction leaves the body of each of the 22 rhigh segments as a floating node of about 21.6 fF to vssa, held by a 1e15 Ohm resistor. A copy of signoff's deck ran through with ``xtrtol=1``, and also with ``xtrtol=2`` once those nodes and their capacitors were removed, and both gave the codes in the table. Neither the bench's options nor the extraction is part of the layout, so the transfer rows stay unmeasured on the extracted core until one of them changes.

The planted layout fault (``tests/faults/bridge_tap_three.patch``) lands the lower tap of bridge_p on the second contact of its first segment, so the tap sits three segments above inp and the fourth segment hangs from the tap. The core bench reads 133.66 to 133.77 fF of offset in the coarse range at the three corners. signoff's LVS catches this slip as well, because the hanging segment leaves a resistor end on a net of its own (7 merged resistors in the layout against 6). A slip that shorts the first lower segment instead also fails LVS, which compares the merged series length of each half (945.87 um drawn against 1261.2 um).
