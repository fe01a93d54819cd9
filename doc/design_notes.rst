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

The ring is a gated ring oscillator of five current-starved stages that runs near 90 MHz at typical and trim 4'b1000. Each of the ten stage transitions of a period is one code of 1.11 ns, as in the gated-ring TDC of Straayer and Perrott ("A Multi-Path Gated Ring Oscillator TDC With First-Order Noise Shaping", IEEE Journal of Solid-State Circuits, 2009). The first comparator to fire switches every stage on at both rails while ``arm`` is high. The second starts a replica of the first stage, a copy of S0 and its buffer leaving rest, and when that replica's buffer has switched the buffers are held and every stage is cut, so the ring freezes where it is. The open and close paths hold the same kinds of gate, and the replica sits on a lighter node than ``n0``, so code 1 begins about half a stage delay into the window at every corner. A buffer squares each stage node, and the logic reads the frozen taps after its crossing synchronisers and forms code = 5 x (edges of ``ring_clk``) + (stages ``n1`` to ``n4`` switched since the last ``n0`` edge) - 4. While ``rst`` is high, and until the window opens, the nodes rest at ``n0`` = 0, ``n1`` = 1, ``n2`` = 0, ``n3`` = 1, ``n4`` = 0, and ``n0`` rises first.

The stage sources sit on two bias lines, ``vbp`` and ``vbn``, which are the gates of replicas of the stage's pull-up and pull-down paths with every switch fully on. The lines are live from ``arm`` on, so they sit at their working point when the window opens. Once both comparators have fired the lines go to the rails, and a frozen stage then leaks only through two off devices in series. The frequency follows ``ib_ring`` and so the bridges' resistor corner, which puts it near 60 MHz at slow and 134 MHz at fast. The legs come from trimmed banks on ``ib_ring``, with a leg current of 1 + (k - 8)/32 of nominal, where k is the trim code.

The subcircuits are ``ring_gate`` (window gate, bias enable and output hold), ``ring_bias`` (reference, trim banks and the two replica legs), ``ring_stage`` (starved inverter with its rest devices) and ``ring_buffer`` (Schmitt trigger, hold, keeper and a second Schmitt stage on the output).

.. list-table:: ``ring_osc`` ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vddd``, ``vssd``
     - supply
     - ring supply
   * - ``cmp_p``, ``cmp_n``
     - in
     - comparator outputs, the window is their exclusive or
   * - ``arm``
     - in
     - enables the window and the bias legs
   * - ``rst``
     - in
     - sets the rest state and turns the legs off
   * - ``trim3`` to ``trim0``
     - in
     - leg current 1 + (k - 8)/32 of nominal
   * - ``ib_ring``
     - in
     - reference current from the bias block, about 4 x (vdda/2)/R_r
   * - ``ring_clk``
     - out
     - squared ``n0``, the logic counts both edges
   * - ``tap1`` to ``tap4``
     - out
     - squared ``n1`` to ``n4``, high when the node is high

You can check the ring with the ring bench, which holds it at its bias point behind kit cells and prints the frequency at trims 0000, 1000 and 1111, the law exponent ln(f15/f0)/ln(1.625), the ten tap steps of one period, the frozen levels and their drift over 1 us, and the supply current. The table gives the figures of the ring bench on the schematic, with the wire loads of the ring's floorplan and the sources sized for matching (``signoff sim signoff/vettle.toml ring --corner C`` on a380e12).

.. list-table:: Ring bench, schematic
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - ss_bcs_lowv_hot
   * - f at trim 0000, 1000, 1111 (MHz)
     - 65.4, 87.1, 105.8
     - 45.5, 59.4, 71.4
     - 92.1, 123.5, 150.2
     - 93.8, 111.7, 122.7
   * - law exponent (at least 0.9)
     - 0.992
     - 0.928
     - 1.009
     - 0.554
   * - mean stage delay (ns)
     - 1.148
     - 1.683
     - 0.810
     - 0.896
   * - spread of the ten tap steps, (max - min)/mean
     - 9.2 %
     - 30.8 %
     - 35.5 %
     - 12.7 %
   * - current armed, running, frozen (uA)
     - 25.9, 62.8, 0.006
     - 15.8, 37.4, 0.002
     - 43.9, 114.0, 2.55
     - 32.0, 71.2, 0.010
   * - worst frozen node drift in 1 us (mV)
     - 81
     - 13
     - 287
     - 121

The ring match bench runs the same ring with the kit's mismatch on, 40 fixed-seed samples at slow and at typ, and times one period of tap steps at trim 4'b1000 (figures in the README).

The ring codes bench measures the readout itself, through the ring, its gate and the logic's decode. Runs of the ring without the logic find where code -1 and codes 1 to 11 begin, first in half-LSB steps and then by halving each bracket three times, and the logic then converts one window either side of each boundary, 7/64 of an LSB apart. The figures come from that conversion run alone and are in the README. ``make ring-codes-trims`` runs the bench at trims 4'b0000 and 4'b1111, one corner after another, and writes the record "Ring codes at the trim extremes".

The design review expected the trim extremes to come closest to the ring codes rows at two crossings. There the bench read code 0 1.437 LSB wide at ff MOS, wcs rhigh, 1.08 V and -40 C with trim 4'b0000 (code 1 at 0.719 LSB, widths 0.81 to 1.19 LSB, an LSB of 2.381 ns), and code 1 at 0.407 LSB and code -1 at 0.345 LSB at ss MOS, bcs rhigh, 1.32 V and 85 C with trim 4'b1111 (widths 0.69 to 1.37 LSB, an LSB of 0.575 ns). Every row holds at both, code 0 by 0.06 LSB (``signoff sim`` on 313bb57 with each crossing added to a copy of the configuration as a corner).

Note that the legs draw their current from ``arm`` until the ring is cut, about 25 uA at typical, so the ring costs a few uW on average at 125 kS/s rather than the fraction of a uW of a ring that runs only inside the window.

Stage gates loaded the reference diode
   With the stage foot sources on the 2 uA diode, their gate charge moved ``ib_ring`` by 13 mV at every window edge, and the frequency drifted 4 % over a window. The stages were then biased from gated head and foot legs, with only a short bank and a 2 pF MIM on ``ib_ring``.

Bias lines settled slowly
   The head and foot lines of the 451 MHz ring needed about 2 ns to leave the rails, so the first edge came 2.4 ns late. Small MIM capacitors from ``run`` and ``runb`` kicked each line to its working point. The gated ring keeps its lines live while armed and needs no kick.

Precharged source node broke the current law
   With the run switch between the current source and the inverter, the precharged node between them dumped its charge into the output, and the slow corner came out 23 % below the law. The current sources sit next to the output and the switching devices next to the rails.

Tap froze across the Schmitt threshold
   At fast the tapped stage froze mid-swing and leaked across the Schmitt threshold, which gave one late edge and 11.5 uA of crowbar current. The Schmitt trigger is switched off a few hundred ps after the window closes, a keeper holds the output, and ``rst`` sets the keeper node.

451 MHz ring did not follow its current
   The first ring (stage legs of 12 x ``ib_ring``) followed its current only as about I^0.35, because a larger leg also raises the overdrive of the stage devices and the switches limit the current. Ring bench, schematic, f at trims 0000, 1000 and 1111: 408.4, 452.0 and 483.8 MHz at typ (exponent 0.35), 276.5, 301.9 and 316.7 MHz at slow (0.28), 580.6, 647.0 and 699.5 MHz at fast (0.38). Its frozen ``n4`` also drifted 1.42 V at fast. Three attempts at about this frequency followed, in the order of their cost.

First attempt, saturated sources and strong switches
   The stage sources went to 2.4/0.4 um and 1.2/0.4 um (lower overdrive at a longer L), the head and foot diodes alike, and the stage switches to four times their width. Ring bench, schematic, at a leg of 20 x ``ib_ring``: 258.1, 289.5 and 312.3 MHz at typ (0.39). At 40 x ``ib_ring``: 311.7, 340.3 and 356.8 MHz at typ (0.28), 245.1, 254.8 and 260.0 MHz at slow (0.12), 396.4, 437.7 and 464.0 MHz at fast (0.32), and 816 mV of frozen drift at fast. The larger devices load the nodes, so the ring never reached 451 MHz, and more leg current only raised the overdrive again.

Second attempt, bias lines held at their working point
   The legs ran from ``arm`` instead of the window, the kick capacitors gave way to 0.2 pF on each line, and the stage switches went to twice their width. Ring bench, schematic, leg of 12 x ``ib_ring``: 397.9, 448.0 and 486.0 MHz at typ (0.41), 276.5, 306.8 and 324.8 MHz at slow (0.33), 559.7, 637.3 and 701.2 MHz at fast (0.46), 655 mV of frozen drift at fast, and 52 uA while armed at typ. Steady lines removed the start-up transient but not the weak law.

Third attempt, a mirror that sees the stage's drain voltage
   On top of the second attempt, both diode legs got replicas of the stage switches and the bank and its reference went to L = 2 um. Ring bench, schematic, leg of 5 x ``ib_ring``: 374.0, 423.5 and 453.2 MHz at typ (0.40), 256.3, 285.0 and 299.7 MHz at slow (0.32), 532.0, 611.6 and 666.3 MHz at fast (0.46). At 7 x ``ib_ring``, 462.8, 518.3 and 551.4 MHz at typ (0.36). With the replica the stages carry their full leg current, which shows that at 220 ps a stage the switches and the charge of the internal nodes set the delay, not the sources. The ring was therefore slowed to about 90 MHz and given four more taps.

Source node collapsed while its switch was off
   In a stage with the source next to the output, the node between the input switch and the source falls to where the source cuts off, and the falling input pulls it further down through the switch's overlap. The charge that restores it at the next edge does not scale with the current, and a scratch ring with ideal replica bias followed its current only as I^0.87 at slow even at 36 MHz. A small bleed device (gate on the bias line) from the rail side of the input switch to that node, and a source of only 0.4/0.2 um, raised it to about 0.93.

Wide devices did not scale with their width
   The first gated-ring bank (0.5/2 um units, drawn as single wide devices) gave a leg of 8.7 uA where its ratio gave 6 uA, because a 16 um NMOS at L = 2 um carries 4.9 times the current of a 5.3 um one at the same bias, not 3 times. Every bank device and its reference are now fingers of one width (``ng``).

Bank followed vbp
   With that bank the exponent came out at 0.55 at typ (ring bench, schematic). Halo implants give even a 2 um unit in weak inversion about 4 % more current for 50 mV more drain voltage, the reference diode sat at 0.25 V and the bank's drain sits at ``vbp``, which falls about 50 mV from trim 0000 to 1111. A cascoded bank reached 0.94 at typ but only 0.895 at slow, where its cascode had 30 to 50 mV across it. Units of 0.15/8 um without a cascode move under 1 % over the trim codes.

Legs kicked ib_ring when they switched on
   Turning the legs on raised ``ib_ring`` by 11 mV, and it took several hundred ns to settle. With the window 150 ns after ``arm`` the head current read 2.9 % over its ratio at trim 0000 and 4.4 % at 1111 (slow), which flattered the law. The ring bench now opens the window 1 us after ``arm``, as a conversion does, and the head current then lies within 1.1 % of its ratio at every trim.

Foot copy drifted from the head
   A copy of the pull-up replica fed the pull-down replica, but its short source sat 0.3 V lower in drain voltage than the replica's, so the foot current fell from 1.025 to 1.001 of the head over the trim codes at slow and the exponent was 0.905. A second bank and a long PMOS mirror now feed the foot (1.106 to 1.101 of the head), which gave 0.921 at slow.

Trim switches were starved at slow
   The trim switches and leg switches sit with their sources near 0.4 V, so at slow the 8-unit switch dropped 22 mV. The switches are four times wider and scale with their units, and the foot copy is turned off at its gate, with no switch in its drain.

Frozen nodes leaked through the reset devices
   At ff and 85 C a frozen high node fell 817 mV in 1 us, mostly through the 0.15/1 um NMOS reset device. Two 0.13 um devices in series for each rest device, and a 0.13 um NMOS source, bring the worst frozen node to 97 mV at fast and 83 mV at ff, 1.08 V and 85 C.

Tap steps alternated
   With the first buffer (strong Schmitt feedback and a keeper live while running) the tap steps alternated 1.68 and 0.38 ns at typ and 2.96 and 0.32 ns at slow, because its thresholds sat 0.25 to 0.3 V either side of mid-supply and the rising ramps of the ring are slower than the falling ones. Weak feedback, a keeper live only in the hold and an NMOS stack at twice the PMOS width bring the spread to the figures of the table. The heavier buffer input also raised the exponent at slow from 0.93 to 0.95, and the leg went from 3.2 to 3.56 x ``ib_ring`` to keep about 90 MHz.

Law fell short at ss, 1.08 V and 85 C
   With bcs rhigh the ring bench gave 105.1, 134.8 and 156.6 MHz (exponent 0.821, ``ss_bcs_lowv_hot``), and 0.919 at -40 C. A probe of that run showed a head leg of 7.11 to 10.71 uA over the trims (ratio 1.51 against 1.625), because ``vbp`` and the bank's drain fell to 0.25 V, where a 0.15/8 um unit leaves saturation. The foot leg kept 1.60, but the stage's pull-down current fell from 0.90 to 0.85 of it, because the input is still near 0.7 V while the output swings and its switch then drops 20 to 30 mV against the replica's 5 to 8 mV (probe of the first attempt's ring).

First attempt, shorter bank units
   Bank and reference units of 0.15/4 um raised the exponent at that corner to 0.880, and units of two 0.15/4 um fingers (same area) to 0.895, with the head ratio at 1.59. A 0.32 um stage source and replica gave 0.818 (no gain), and doubled input switches 0.915 at two thirds of the frequency. The leg currents were right, so the stages still lost the rest.

Second attempt, narrow replica input switches
   On the paired units, replica input switches of 0.3 um (NMOS) and 0.5 um (PMOS) let each replica drop what a stage switch drops mid-swing, and the reference went to 10.5 units to hold typical near 90 MHz. The exponent came to 0.964, 0.976 at -40 C, 1.066 at typ and 1.048 at fast, but the tap steps at slow spread 43.6 %, because the pull-down was now the faster edge there.

Third attempt, a 0.4 um NMOS replica switch
   The NMOS replica switch went to 0.4 um (0.5 um gave 67 % at the hot crossing and 19.9 % at typ). Ring bench, schematic: exponent 0.956 at ``ss_bcs_lowv_hot``, 0.967 at ss, 1.08 V, -40 C, 1.061 at typ, 0.992 at slow and 1.041 at fast, with the spread at typ, slow and fast at 13.5, 30.8 and 38.6 %. The spread at the hot crossing went from 41.1 to 56.2 %, because there the pull-down is the slower edge.

The third attempt was not kept
   In the channel (transfer bench, extracted core, 753e340) it read -37 to 37 at slow, one code outside ``codes_typical`` (error 3), and -41 to 41 at ``ss_bcs_lowv_hot``, because it slowed the ring 3 % at slow and sped it up 4 % at the hot crossing. With R_r shortened from 370 to 355 um and the buffers held ahead of the cut ("Odd codes wide, even codes narrow", third attempt; c16f60c), the transfer bench met ``codes_typical`` at slow (-38 to 38) and at the hot crossing (-41 to 41), but the phases bench read 14, 15, 17, 17 and 19 at typ and at the hot crossing and 15, 15, 17, 17 and 19 at fast (13 to 17 at slow), so ``ring_phases`` missed at three corners and ``odd_even`` at fast. The ring and R_r of f1a9dfc stay, and ``ring_law`` stays pending at the hot crossing with its best figure, 0.956 on the third attempt.

Code 1 began two LSB into the window
   The first ``ring_clk`` edge, which starts code 1, came 2.15 ns after the window opened at typ, where a stage takes 1.10 ns, and 4.70 against 1.66 ns at slow, so every nonzero code was one or two codes short and code 0 spanned four to six LSB. The window opened through five gates, the first stage's start from rest and its buffer, and closed through two gates, and the logic subtracted a fixed 4. Gate delays do not follow a stage delay across the resistor corners, so no fixed subtraction could serve every corner. The ring is now cut by a replica of its first transition: a copy of S0 and its buffer, started from rest when both comparators have fired, whose buffer output cuts the ring. The open and close paths then hold the same kinds of gate, and the latency is a fraction of a stage delay at every corner. Each attempt below was measured with a scratch deck of the ring fixture that steps the window in eighth-LSB steps and decodes as the logic does (not kept), at typ, slow, fast and the hot crossing.

First attempt, a replica on a lighter node
   One replica stage without the next stage's input and the long wire: code 1 began at 0.28 LSB at typ, 0.41 at slow and 0.18 at fast.

Second attempt, the replica at twice the current
   Two replica stages on one node: code 1 began at 0.56 LSB at typ, but at slow every other conversion read 0, because the replica's node crept up on leakage while armed (0.23 to 0.57 V within 1 us) and fired before the window opened.

Third attempt, nodes held at rest until the window opens
   The rest devices of the stages now follow ``rest`` (``rst`` or a window not yet open), and the replica's follow its own start, so neither creeps while armed. The ring's ``n0`` had crept as well, which had made its first edge 0.3 ns early at typ. With two replica stages code 1 began at 0.81 LSB at typ and 0.94 at slow, and with one at 0.56, 0.56, 0.44 and 0.19 (typ, slow, fast, hot crossing).

Fourth attempt, the replica started through three gates
   ``rep_run`` comes from a NOR3 of ``fired_n``, ``arm_n`` and ``rst`` rather than through a NAND3 and two inverters, so the replica's own read (its buffer, ``done_n`` and ``hold``) costs about one gate more than the ring's read. Code 1 began at 0.56, 0.69, 0.44 and 0.31 LSB. With the sixth attempt at the code widths (``hold`` two inverters later) it begins at 0.56, 0.69, 0.44 and 0.44 LSB. The ring codes bench gives the figures of record (README).

Wire loads slowed the ring
   Estimated wire on every internal net of the ring (``ring_osc``'s floorplan comment: 0.9 to 1.5 fF on the stage nodes, 4 fF on ``run``, ``runb``, ``hold``, ``sense``, ``vbp`` and ``vbn``, 2.5 fF on the bank nodes) took f_ring at typ from 90.6 to 80.5 MHz and the tap step spread from 13.8 to 17.3 %. The reference went from nine units to eight, a leg of 4 x ``ib_ring``, for 90.5 MHz. The larger leg current lowered the law at the hot crossing from 0.821 to 0.770 (ring bench on 8e78cdd), because the head bank's headroom is what limits it there ("Law fell short at ss, 1.08 V and 85 C").

Flags of an earlier run were lost
   The ring bench checks that each frequency was measured in this run, but the flag of the trim 0000 run lives in the plot of that run, and the last run could not read it ("vector f0_ok is not available"), so the law was not printed. The flag and the frequency are carried over in control-language variables.

Stage sources did not match
   The stage sources (0.16/0.13 um NMOS, 0.4/0.2 um PMOS) and their replicas ran near weak inversion, and the kit's mismatch gave a source against its replica a current sigma of 39 % (NMOS) and 6 % (PMOS) at typ, 42 to 50 % and 8 to 10 % at slow (a DC deck of 40 to 100 mirror pairs at the stage's current, scratch, not kept). In four samples of the ring bench the tap steps spread 75 to 232 % at typ, and one sample at slow ran at 38.5 MHz against 58.2. The sources and replicas are now 0.3/1 um NMOS and 0.6/0.5 um PMOS (pair sigma 7.3 % and 4.4 % at slow), with weaker bleeds, replica input switches of 0.4 and 0.5 um and a foot mirror of 24 fingers. The ring match bench (``signoff sim signoff/vettle.toml ring_match --corner C``, 40 samples, on a380e12) gives every step within 0.5 to 1.5 of its sample's mean in 39 of 40 samples at slow (narrowest 0.47) and 40 of 40 at typ (0.76 to 1.26), with a sigma of f_ring of 2.2 % and 1.7 %. Four attempts came first, all on the ring bench, schematic, on scratch copies of the ring of 677af1b (law exponent at typ, slow and fast 1.008, 0.946 and 0.995 before).

First attempt, sources of 1 um2
   NMOS sources of 0.6/2 um and PMOS of 1/1 um, with their replicas and bleeds at the same share of their strength, gave 61.9 MHz and a law of 0.779 at typ and 0.774 at slow. The NMOS alone gave 0.841 at typ and the PMOS alone 0.926. A source's channel charge does not scale with the current ("Source node collapsed while its switch was off"), and at 1 um2 it sets a large share of a stage delay.

Second attempt, sources of 0.3 to 0.5 um2
   0.5/1 um NMOS and 0.6/0.5 um PMOS gave a law of 0.908 at typ and 0.835 at slow. Stronger bleeds raised it (0.3/1 um: 0.949 and 0.871, 0.5/1 um: 0.974 and 0.894), because they hold the source node nearer its running level, but slowed the ring to 47 MHz at slow and spread the steps 62 %.

Third attempt, NMOS sources in strong inversion
   For a given current sigma, a source at higher overdrive needs less area and holds less channel charge. 0.15/1.5 um NMOS sources with bleeds of 0.15/2 um reached 0.912 at slow, but at fast they need 1.15 V of gate, the foot mirror leaves saturation, and the law fell to 0.61 with steps spread 152 %. 0.15/0.7 um with a 0.4/0.4 um PMOS gave 0.890 at slow.

Fourth attempt, 0.3/1 um NMOS with strong bleeds
   With bleeds of 0.3/1.4 um (NMOS) and 0.3/0.6 um (PMOS) and a reference of seven units the law was 0.984, 0.906 and 1.002, but at slow 2 of the 38 samples that ran (ring match bench, window 1.2 us after arm, two more stopped at the operating point) had a step below 0.5 of their mean, and the rising steps against the falling ones spread with a sigma of 28 %. A bleed fights the opposite edge with a current set by the same bias line, so it magnifies a replica's mismatch: 10 mV in series with the foot replica moved the ratio of rising to falling steps by 36 %. Narrow replica input switches (0.4 and 0.5 um), which let the replicas drop what a stage switch drops mid-swing ("Second attempt, narrow replica input switches" under the law), gave back enough law for bleeds of 0.3/2 um and 0.3/0.8 um, and the 24-finger foot mirror evens the rising and falling steps at typ and slow.

What the matched sources cost
   Against the ring of 677af1b, the law at the hot crossing fell from 0.770 to 0.554, and f_ring there from 130.6 to 111.7 MHz, because the 0.6/0.5 um PMOS source needs about 40 mV more gate and ``vbp`` leaves the head bank less headroom. At fast a frozen node steps by up to 287 mV as the sources are cut (their channel charge), against 96 mV before, and relaxes within about 300 ns; the buffers are held before the cut, so the taps move under 20 mV and no late edge is counted, but the ring bench's own frozen flag reads 0 there. The frozen ring also draws 2.55 uA at fast against 0.18 uA, averaged over the microsecond after the cut. A 0.8/0.4 um PMOS source (same W/L as before) gave 0.693 and 124.6 MHz at the hot crossing, with the falling steps 1.35 and the rising ones 0.64 of the mean (ring bench, scratch copy of a380e12), and was not kept.

Operating point failed in two mismatch samples
   The ring match bench's operating point failed at slow in 2 of 40 samples, even with gmin and source stepping. The bench now starts from zero (``uic``) with ``rst`` high. With the window 1.2 us after the start the nominal ring ran at 47.0 MHz at slow, because ``ib_ring`` and the bias lines had not settled, against 59.3 MHz from the operating point. With the window at 3 us it runs at 59.2 MHz.

A runt on ring_clk read ten codes high
   The runts bench on d6ec3d3 (``signoff sim signoff/vettle.toml runts``) read 15 in 9 of the 43 windows that it stepped by 0.5 ps across ``n0``'s falling edge at typ, between 5.7826 and 5.7871 LSB, where the windows either side read 5 and 6, and in 5 windows between 5.6868 and 5.6900 LSB at ``ss_bcs_lowv_hot``. Both bands had clean windows inside them, and the rising edge read only 0 and 1 at both corners. A copy of its search pass with one window in the band at typ showed the cause: hold cut the trigger's pull-up stack with sa at 0.77 V, but ``ring_clk`` had fallen only to 0.97 V, so the keeper, which read ``ring_clk``, pulled sa back, and ``ring_clk`` dipped to 0.59 V and rose again. Both counters take such a runt, a whole ring period to the decode. The keeper now reads a lightly loaded inverter on sa (``read``) and switches on whole with hold, and the output follows through a second Schmitt stage whose thresholds on ``read`` lie at least 0.12 V either side of the keeper's balance, so the output moves only once the keeper has decided. The two stacks are still cut one gate apart, as the sixth attempt at the code widths left them ("Odd codes wide, even codes narrow"), so each read keeps its timing. With it the runts bench read only 0 and 1 across the rising edge and 5 and 6 across the falling edge at typ and ``ss_bcs_lowv_hot``, no double count in 43 windows each (6b12cd0) nor in 51 (d091425), and the ring codes bench gave code1_begin 0.625 and 0.376 LSB, code0_width 1.250 and 0.753 LSB and codes from 0.749 to 1.251 and 1.252 LSB at typ (6b12cd0) and ``ss_bcs_lowv_hot`` (3caf68c), the figures it gave before the fix. At fast it gave 0.376 LSB, 0.752 LSB and codes from 0.750 to 1.251 LSB (e4344bb), where it read a widest code of 1.50 LSB before. The ring bench (bab7930) gave 90.52 MHz and a law of 1.006 at typ and 130.66 MHz and 0.770 at ``ss_bcs_lowv_hot``, as before, but its ten tap steps now spread 34.9 and 75.3 % (21.3 and 39.6 % in the table), because the second stage delays the outputs' rising and falling edges by different amounts (steps alternate near 0.9 and 1.3 ns at typ), and the running ring draws 71.7 and 83.9 uA (60.2 and 70.1 uA). Neither moves a code, because the codes come from the frozen taps and the ring runs only inside the window.

First attempt, the count from a trigger that is never cut
   ``n0``'s buffer with hold tied low and sense high, so that a frozen ``n0``, which keeps moving its own way, gives at most one edge. In the runts bench's search pass at typ (a copy of its run folder) a window of 0.05 LSB already gave ``ring_clk`` its first rise, because ``n0`` went on rising after the cut to 0.72 V, past the level at which the cut trigger reads it. Code 1 would then begin before 0.05 LSB instead of at 0.57 LSB, far outside the 0.25 to 0.75 LSB of ``code1_begin``, so this was not kept.

Second attempt, done from the replica buffer's output
   The buffer of the fix, with done still taken from the replica buffer's output, which now comes two stages after the trigger. The search pass put the start of code 1 at 0.49 LSB at typ (0.57 before) and at 0.22 to 0.24 LSB at ``ss_bcs_lowv_hot`` (0.41 before), below the row's 0.25, because the ring was cut later. done now comes from the replica's read inverter, a copy of the single inverter it had before, and the search pass put code 1 at 0.41 LSB at ``ss_bcs_lowv_hot`` (copies of the run folders of a draft of the bench on 677af1b with the new buffer).

Testbenches and logic
---------------------

Power bench stopped at a comparator edge on the matched ring
   In CI on 3b4f75a the power bench's channel half stopped with "timestep too small" at the node inp, 6.51 us into its period at typ, so the power rows had no figure. It ran through on the ring of 677af1b with the same settings. Copies of that half with trtol 2 stopped at 6.01 us and with a 1.9 ns largest step at 6.51 us; with a 1 ns step it ran through (16.14 uW analog, code 19). The power bench's channel half now caps its step at 1 ns. The whole bench has not been rerun with it, and the cause of the stall is not known.

Time-dependent sensor capacitor stopped the simulation
   A capacitor written as ``C='270f + ... time ...'`` stopped the channel benches at the first time point ("timestep too small", node ``ecneg#branch``), although it ran with ideal blocks. The transfer bench now switches 2 fF steps through resistors that move from 10 Ohm to 10 TOhm over 10 ns while ``rst`` holds the node at 0 V, and the offset bench runs each conversion as a transient of its own with ``alterparam`` and ``reset``, which keep the mismatch sample.

Operating point failed at slow
   The channel benches started from a solved operating point, which ngspice could not find at slow, -40 C (gmin and source stepping both failed). The supplies now ramp up from 0 V over 1 us, so the operating point is the discharged one and the bias must start by itself.

Comparisons in the control language read as redirects
   ``let x = a > b`` in a ``.control`` section stopped with "ambiguous output redirect", because the control language takes ``>`` and ``<`` as file redirection. The benches use ``gt``, ``lt``, ``ge`` and ``le``.

The kit defines ``max`` and ``min`` as two-argument functions
   ``max(vector)`` in a ``.control`` section failed with "the user-defined function max has 2 args", because the model files define their own ``max`` and ``min``. The benches use ``vecmax`` and ``vecmin``.

A plot name held in a variable was read as part of it
   ``let x = $name.vector`` failed with "no such variable", because the control language reads ``name.vector`` as the variable's name. The ring codes bench writes ``{$name}.vector``.

Synthesis merged ``start`` and ``arm``
   Yosys found the two registers equal and wrote ``assign start = arm``, which a SPICE subcircuit cannot express between two ports. The synthesis script inserts a kit buffer on every such alias (``insbuf``), and the converter refuses any ``assign`` left over.

Channel benches stalled at a comparator edge
   At slow the cycle bench stopped with "timestep too small, cause unrecorded" right at the first crossing, and the transfer bench (with an earlier ring) once at the seventh conversion. The cycle bench ran through once every MIM was replaced by an ideal capacitor, and also with only the ring's or only the other blocks' MIMs replaced, so no single capacitor is the cause. ngspice cuts trtol from 7 to 1 as soon as XSPICE devices are present, and "cause unrecorded" points to the truncation error control rather than a node that failed to converge. With ``xtrtol=2`` the cycle bench runs through, and with ``xtrtol=7`` it stopped earlier, so the channel benches set ``xtrtol=2``.

Power bench stops at a clock edge
   With the logic as synthesised kit cells at transistor level beside the analog blocks, ngspice stopped the power deck with "timestep too small" at an event of the first conversion, and every change moved the stop rather than removing it. The power bench now runs two halves over one period from strobe to strobe: the channel with the logic in Icarus (about 1 minute), then the kit-cell logic alone on the first half's recorded inputs. The logic half took 29 minutes with ngspice's default solver and 17.5 minutes with KLU, and gave 8.582 and 8.579 uW at typ. A looser reltol of 1e-3 saved under 5 % and moved the figure by 3 %, so only KLU is used. Starting the logic half 0.5 us before reset is released, on a settled supply, saved about 2 minutes and changed its figure by 0.04 uW.

A dead bias passed both start-up rows
   With the start-up kicker left out, the beta multiplier still started on every ramp (3.94 us at slow for the 1 us ramp), because a weak-inversion multiplier creeps out of its zero-current state on leakage and on the ramp's displacement currents. The startup bench now also starts the bias with the multiplier held in that state on a settled supply. Without the kicker the bias then stays dead at slow (live = 0), and with it the dead start settles in 3.7 us.

Only odd codes one LSB apart at 451 MHz
   With the first ring at 451 MHz the transfer bench read 15, 17 and 17 at +6.0, +6.4 and +6.8 fF at typical, so the odd-and-even row caught a missing 16 on the schematic. The gated ring at 90 MHz gave 14, 15 and 16 at typical.

Element order moved the comparator-edge stall
   Moving the supplies and pins of the channel benches into one include changed the order of the deck, and the cycle bench at slow then stopped at 8.7265 us with ``xtrtol=2``. On the extracted core with the gated ring, the transfer bench stopped at the first comparator decision at typ and slow. Each of these let one failing run through and not another: ``xtrtol`` at 1, 4 or 7, 50 ps input bridge delays, 500 ps output bridge delays. Neither ``rshunt=1e12``, trapezoidal integration, ``gmin=1e-10`` nor a 10 ns output delay of the Icarus bridge helped. The runs went through with the floating rhigh body nets of the extraction removed, or with the largest time step cut from 5 ns to 1 ns. The channel benches now cap the step at 1 ns, which costs about 40 % more CPU, and every run since has gone through (transfer at typ, slow and fast, cycle at slow, power at typ).

The stall came back at two cold crossings
   With the ring's buffers held ahead of the cut, the crossing run on 78c735c stopped the cycle deck at the comparator edge at ss_bcs_lowv_cold (15.27 us) and ff_wcs_lowv_cold (16.90 us), with "timestep too small, cause unrecorded". Copies of the two run folders with ``xtrtol=1`` ran through and converted (fine code 36 at both, 3.75 and 5.36 us), and so did the ff_wcs_lowv_cold deck with ``xtrtol=2`` and a 0.5 ns largest step (36, 5.36 us). The channel benches kept ``xtrtol=2`` at first, and the two crossings had no figure.

Trtol held at 1 for the cold crossings
   Copies of the two run folders with ``xtrtol=2`` stopped again at the same times, and with ``xtrtol=1`` they converted. "Cause unrecorded" points to the truncation error control on the fast comparator edge rather than a node that failed to converge. The channel benches (cycle, transfer, phases, the channel half of the power bench and the code sweeps) now take ``xtrtol=1``, ngspice's own value for decks with XSPICE devices, and the 1 ns largest step from one include (benches/channel_transient.sp). With it the cycle bench converted at typ, fast and all ten crossings on fc87968 and ff0f56f, and the transfer and phases benches at typ, slow, fast and ``ss_bcs_lowv_hot`` and power at typ read the same codes as with 2 (runs of ``signoff sim`` on copies of the configuration with the crossings added). ``make crossings`` on c3bf2d4 has a figure at every crossing. With 5 ns steps trtol 1 had let some runs through and not others ("Element order moved the comparator-edge stall"), so the stall may come back as the circuit changes.

Odd codes only at fast, from the time step
   With the gated ring and steps up to 5 ns, the transfer bench at fast read 15, 15, 17, 17 and 19 at +6.0 to +7.6 fF, so two of the five ring phases never appeared. The ring's stage steps at fast are 0.6 to 0.9 ns, far shorter than the largest step, and the codes were wrong in the simulation rather than in the circuit: with the step capped at 1 ns the same conversions read 14, 15, 16, 17 and 18.

Full scale 5 % low at slow
   At slow the transfer bench reads 38 at +-16 fF and 28 at +-12 fF, two codes from ideal, where typ reads 41 and 30. Code 0 and code 1 are where they should be (ring codes bench), so this is a gain error. From the ring bench, ib_ring falls from 2.002 to 1.239 uA and f_ring from 90.50 to 58.19 MHz, so f_ring per unit of current rises 3.9 % at slow. The loop sets ib_ring to vref/R_r, and vref is half the supply, so R_r rises by 0.9/0.619 = 1.454. The coarse codes divided by f_ring give a bridge gain ratio of 1.44 to 1.48 between the two corners (12 to 16 fF), so the bridge follows R_r and the error comes from the supply: ib_ring falls with vdd (-10 % at 1.08 V), and the ring's frequency per unit of current would have to rise 11 % to cancel it. At fast (1.32 V) it falls 10.4 % (136.2 MHz at 3.36 uA), which cancels the supply there. The wcs wire loads take 1.2 % of the 5 % (58.90 MHz at slow with typical capacitors, ring bench on a copy of the configuration with that corner). The ring bench with the supply moved alone (``signoff sim`` with ``--at vdd``, on 6ea96c3) splits it further. f_ring per unit of current is 45.2 MHz/uA at typ, 49.3 at typ and 1.08 V (88.88 MHz at 1.802 uA, +9.1 % against the +11.1 % that cancels the supply), 41.2 at typ and 1.32 V (-8.9 % against -9.1 %), 44.7 at slow's devices and 1.2 V (61.55 MHz at 1.377 uA) and 44.5 at fast's devices and 1.2 V. So at typical devices the ring follows the supply to within 2 %, and the devices and temperature of slow cost only 1.1 % at 1.2 V, but on slow's devices the step to 1.08 V raises it only 5.1 %: the supply's share of the error appears where the stage has the least headroom. A stage swing that follows vref rather than the supply would remove the error. It was not tried.

The sign-off took 44 to 49 minutes
   CI took 44.4 minutes and ``make signoff`` 48.6 minutes on 8 cores (315 and 344 CPU minutes), against a target of 30. A profile of the transfer deck (``perf`` over its first 8 us at typ) put about 70 % of the time in the kit's PSP model and its maths, so the cost follows time points times devices. With the 1 ns cap a period of 8 us took about 17,000 points: 8,000 from the cap, about 45 at each clk edge (5,800 a period), where the clk pin cell switches in a few ps, and about 3,000 in the conversion itself. The channel benches now cap the step at 2 ns and solve with KLU. With both (``signoff sim`` on 6b1cb96 with the two settings), the transfer bench took 127,367 points at typ in place of 167,653, and read the same codes at typ, slow and ``ss_bcs_lowv_hot`` and 41 for 40 at +16 fF at fast. The phases bench read 15 to 19 at typ and fast, and the cycle deck gave the fine codes and times of doc/crossings.rst at slow, ``ss_bcs_lowv_cold`` and ``ff_wcs_lowv_cold`` (37, 3.748 us and 37, 5.364 us at the two cold crossings). KLU alone took the transfer bench at typ from 1924 s in CI to 1528 s, with the same points on a less loaded machine. Three other cuts were tried and not kept. A 165 fF load on the logic's clk input (its 46 flop clock pins and their wire) raised the points of an idle 0.5 us from 865 to 1050. A sine in place of the triangle on the ring codes bench's clk gave the same figures in the same time (782 s against 804 s at typ). Leaving out the settling conversion of the transfer and phases benches changed a code (next note). The power bench's logic half takes about 22 minutes alone and starts only after the 80 offset samples, because the locked rows come first, so the sign-off cannot end much before half an hour as it stands. The figures of the run after this change are in the README.

Three attempts at the full scale at slow
   The ring bench at typ and slow (``signoff sim`` on copies of 6ea96c3, ring only) tells the full-scale ratio between the two corners as 1.454 x f_ring(slow)/f_ring(typ), the first factor being the bridge's R_r ratio (0.935 as the ring stands: 58.19 against 90.50 MHz, which the transfer bench reads as 38 against 41). Each attempt changed the stage and its replica in ring_bias together.

   * Input switches (XMpi and XMni) at twice their width: 41.69 against 61.75 MHz, ratio 0.982, but the larger gates cut f_ring by a third. At 1.5 times: 48.67 against 73.64 MHz, 0.961. At half: 70.18 against 113.58 MHz, 0.898, so the slow corner's supply loss follows the switches' strength against the source's. At typ and 1.08 V the twice-wide switches raised f_ring per unit of current 11.0 % (9.1 % as it stands), the whole of what the supply takes.
   * The twice-wide switches with f_ring brought back by a larger leg (reference of 6 units in place of 8, a leg of 5.33 x ib_ring: 82.18 and 54.59 MHz, ratio 0.966; 5 units, 6.4 x ib_ring: 98.21 and 64.77 MHz, 0.959). The larger current takes most of the gain back, and the ten tap steps spread 25 to 30 % at typ against 21 %. No whole number of units gives 89 MHz, where typ would read 40.
   * Sources (XMpc and XMnc) at twice their width: 90.35 and 58.59 MHz, ratio 0.943; with the twice-wide switches as well: 62.70 and 42.56 MHz, 0.987, again at two thirds of the frequency.

   None reached a ratio of 0.975 at about 89 MHz, which would put slow within one code, and none was carried to the channel, so the ring stays as it was. What the figures point to is a stage whose trip point does not ride on the switches' thresholds, such as a swing that follows vref.

The sign-off still needs more than 30 minutes
   The run folders of the CI run on ffdf412 give each bench's time on the loaded machine: transfer 91.6 CPU minutes (four runs), ring codes 58.1, phases 52.9, power 28.9 (channel half 7.5 minutes, logic half 21.5), the 80 offset samples 15.2, ring 7.5 and cycle 6.3, 261 CPU minutes in all. On 8 cores that is 32.6 minutes before any job waits, and the power bench alone, which starts about 5 minutes in behind the offset samples, ends near 34. Settings were tried on copies of signoff's transfer deck at typ, cut to its first 20 us (lead-in and two conversions), run side by side (31,190 accepted points and 345 to 389 s as it stands):

   * clk edges of 5 ns: 32,305 points, 396 s; a triangle clk: 26,421 points, 362 s;
   * no step cap: 25,797 points, 325 s, with the stalls of "Element order moved the comparator-edge stall";
   * ``xtrtol=3``: 24,786 points, 332 s; ``xtrtol=7``: 20,950 points, 261 s, but ``signoff sim`` on a tree with it stopped the phases bench at fast (5.62 us) and the power bench's channel half at typ (5.14 us) with "timestep too small, cause unrecorded", at the first comparator decision. A copy of the stopped phases deck at fast, saving every node, showed the accepted steps 2 ns apart right across comp_n's second stage (0.36 to 0.59 V in the last step, its inverter just starting to fall) and 1,414 iterations spent on the last point, so the stop is a Newton failure at the comparator's output edge once trtol lets the step run that long across it;
   * trapezoidal integration: stopped at 5.99 us the same way;
   * reltol 1e-3: 19,698 points, 223 s, but -40 for -41 at -16 fF, so the figure follows the tolerance;
   * ``itl4=40``: the same 31,190 points and 9,361 rejected ones, so the rejections come from the truncation error, not from Newton iterations.

   The ring codes bench with 20 clk cycles a slot in place of 28 (the window 1 us after arm) took 9 % fewer points and read the same codes over 29 windows at typ, but no less time on the loaded machine (210 s against 200 s), and was not kept. The power bench's logic half replays its inputs within 20 mV in place of 2 mV: 1085 s against 1326 s at typ, for a figure 0.05 % lower, and that is kept. reltol 1e-3 in the logic half took 976 s but moved its figure by 2.2 %. With the settings under which every channel bench runs through at every corner, the sign-off is a little over 30 minutes of 8 cores even when perfectly packed, so a 30-minute CI needs fewer simulated conversions or a cheaper channel, and neither was done. The CI run on 5ee08c6, the first with the 20 mV replay, took 38.9 minutes: its logic half took 18.8 minutes and the power bench ended 31.6 minutes in, but every other bench ran about 5 % slower than for ffdf412 (272 CPU minutes in all), and the last ring codes run ended at 38.7 minutes.

The first conversion after power-up was one code short at slow
   With the settling conversion left out, the transfer bench at slow read -37 at -16 fF in the first conversion after reset, where every later conversion read as before (-28 to 38, KLU and 2 ns steps). The same change left the first code of the phases bench at slow and ``ss_bcs_lowv_hot`` unchanged (14). The cause is the bias, not the reset: the benches ramp the supply over 1 us and strobe first at 4.04 us, and the startup bench gives the bias 3.69 us at slow from 90 % of the supply to within 5 % of its final current (about 4.6 us after the ramp starts), so the first conversion runs while the bias is still settling. Two copies of signoff's transfer deck at slow (run folder of the CI run on ffdf412, ``xtrtol=1``, 2 ns steps) showed it: with the first strobe at 4.04 us and reset released at 3 us the first conversion read -37 and the second -38; with both moved 4 us later the first conversion read -38. The benches keep their settling conversion, and a conversion counts only once the supply has been up for the start-up time that the specification allows the bias (8 us).

Ring law short at one crossing
   The crossing runs (doc/crossings.rst) gave a law exponent of 0.821 at ss MOS, bcs rhigh, 1.08 V and 85 C, where ib_ring is 2.75 uA on the weakest devices, against 0.92 to 1.05 at every other crossing. The same devices gave 0.964 at 1.32 V, so headroom in the stage or its bias at the largest current is the likely cause. The crossing is kept as a corner of the project's own, and the row stays pending: the three attempts under the ring reached 0.956, but the ring they left was not kept ("The third attempt was not kept"). The fine code at +8 fF there is 38, so full scale still holds.

Odd codes wide, even codes narrow
   The coarse sweep at typical (doc/code_sweep_coarse.rst, on ab5db3c) read every code from -40 to 40 except the even codes -20 to -10 and 20 to 28. The ring bins bench (``make ring-bins``: the window is swept over two ring periods and each code edge found to 1/16 of a stage delay) found the cause in the ring's readout: on eef01ab, whose gate, stages and buffers are those of f1a9dfc and whose bias is the third law attempt's, every odd code was 1.40 ns wide and every even code 0.84 ns at typ (bin spread 49 %), and 1.16 against 0.27 ns at ``ss_bcs_lowv_hot`` (133 %). An odd code begins where a rising stage node is read, an even code where a falling one is. The stage nodes ramp slowly and overlap, so the read depends strongly on the level at which a node counts as moved: on the running ring the node crossings are evenly spaced at about 0.55 V at typ and 0.50 V at the hot crossing, while the frozen read behaved like a level of 0.50 V and 0.36 V. A probe at typ showed that a cut stage's output goes on moving by 0.14 V (rising) to 0.2 V (falling) over the next nanosecond, as the stage's inner nodes share their charge with it, and the buffers were held four inverters after the cut.

First attempt, hold with the cut
   hold taken from run alone, without the four-inverter delay: at typ the 41 swept windows gave the same codes as before, one for one (the run was stopped before its edge search), because hold still followed the cut by about 0.2 ns.

Second attempt, pull-ups and pull-downs cut together
   The PMOS rail switches were cut 141 ps after the NMOS ones at typ and 250 ps at the hot crossing (run and runb at their switch thresholds). A pass gate in run's path brought this to -44 and -35 ps, but the bins at typ widened (1.55 and 0.70 ns, spread 74 %) and stayed at the hot crossing (1.12 and 0.31 ns), so the skew was not the cause, and the pass gate was not kept.

Third attempt, buffers held a gate ahead of the cut
   hold came from a NAND3 beside run_n, and sense (its inverse) switched with run, so each trigger stack is cut one gate before the stage switches of its kind. Bins at typ: 1.33 and 0.91 ns (spread 37 %, worst 19.5 %, no missing bin, no reversal, no bubble), and 129 % at the hot crossing, where the running taps themselves alternate (tap step spread 56 % in the ring bench). A stronger trigger pull-up stack (0.4 and 0.45 um against 0.3 um) evened the running taps at the hot crossing (21 and 8.6 %) and at fast (14 and 4.5 %), but widened them at slow (51 and 59 % against 31 %) and slowed the ring 3.5 to 5 %, so it was not taken. It was not kept with the ring of the third law attempt ("The third attempt was not kept"). The fourth attempt puts it on the bias of f1a9dfc.

Fourth attempt, the third's hold on the ring of f1a9dfc
   The hold of the third attempt alone (hold from a NAND3 beside run_n, the four-inverter delay dropped), on the stages, bias and R_r (370 um) of f1a9dfc (7a19169). Bins at typ 1.31 and 0.90 ns (spread 37 %), 1.66 ns for every code at slow (0 %), and 1.11 and 0.37 ns at the hot crossing (103 %). The channel kept its figures (transfer, phases, cycle, power and ring benches on 7a19169 or the working tree that became it): transfer -40 to 39 at typ, -38 to 38 at slow and at the hot crossing (``codes_typical`` 2, at its limit), -39 to 39 at fast; codes 14 to 18 at typ and fast and 13 to 17 at slow and the hot crossing in the phases bench; ``ring_law`` 1.017, 0.952, 0.997 and 0.821; 5.37 us at slow; 24.09 uW at typ. The fine sweep read every code from -39 to 39, but the coarse sweep still missed eight even codes (-38 to -30, 32, 34 and 38), because a bin narrower than the 1 LSB step can be stepped over.

Fifth attempt, trigger thresholds moved up
   The trigger's NMOS stack was twice the PMOS width, which put its thresholds below mid-supply. Each ratio below keeps the same gate area on the stage node (bin spread at typ, slow, fast and the hot crossing, with -- where no run was made):

   ============  =====  =====  =====  =====
   PMOS / NMOS   typ    slow   fast   hot
   ============  =====  =====  =====  =====
   0.3 / 0.6     37 %   0 %    --     103 %
   0.45 / 0.45   13 %   51 %   25 %   38 %
   0.5 / 0.4     13 %   51 %   0 %    25 %
   0.6 / 0.3     51 %   77 %   25 %   12 %
   0.75 / 0.15   77 %   --     --     49 %
   ============  =====  =====  =====  =====

   Every corner wants its own ratio, from 0.3 / 0.6 at slow to 0.6 / 0.3 at the hot crossing, so a fixed threshold cannot read the slow ramps evenly at all of them. A likely reason, not tested on its own, is that the ring is fast against the trigger at the hot crossing (136 MHz on ss devices), so the weak PMOS stack's delay counts most there, while at slow (60 MHz) the threshold level does. 0.5 / 0.4 has the smallest worst spread, but at slow its odd codes are 0.75 LSB wide and its even codes 1.25 LSB, and the phases bench there read 14, 14, 16, 16 and 17 (``odd_even`` and ``ring_phases`` missed). The trigger of the fourth attempt stays. Runs: ``make ring-bins`` on 7a19169 and on copies of it with each ratio, and the phases bench at all four corners on the copy with 0.5 / 0.4.

Sixth attempt, pull-up stacks held after the pull-down stacks
   The trigger's pull-up stacks (``hold``) were cut one gate before its pull-down stacks (``sense``), so a falling stage node had to be read one gate delay earlier than a rising one, and that gate delay is a large share of a stage delay at the hot crossing. ``hold`` now follows ``sense`` by one gate (two inverters after the NAND4 that ``sense`` inverts). With the ring of the latency work below and its wire loads, a scratch deck of the ring fixture with windows in eighth-LSB steps, decoded as the logic does (not kept), gave odd and even codes of 1.12 and 1.00 LSB at typ, 0.87 and 1.12 at slow, 1.38 and 0.75 at fast and 1.25 and 0.75 at the hot crossing, against 1.25 and 0.79 at typ and 1.5 and 0.5 at the hot crossing before. The ring codes bench gives the figures of record (README).

The runts sweep found its edges up to 10 ps from the search
   The runts bench centres each sweep on the edge that its search found without the logic. On 6b12cd0 the sweep, with the logic, found the rising edge 10.3 ps later than the search at typ and 6.5 ps later at ``ss_bcs_lowv_hot``, and the falling edge 7.2 ps earlier and 0.3 ps earlier, so at typ the rising edge lay 0.2 ps inside the end of its 21 ps sweep. Loading ``cmp_p`` and ``cmp_n`` with the logic's input cells in the search moved its edges by 2.1 ps at most, and a copy of the search with a whole conversion ahead of the probed one, with the logic's timing of ``rst`` and ``arm``, found the rising edge at typ between the same two windows (0.5637 and 0.5680 LSB) as without it, so the cause is not found. Each sweep now spans 25 ps, and the bench prints how far each reaches past its edge.

The runts sweep missed the rising edge on the matched ring
   With the sources sized for matching, the runts bench at typ stopped with "sweep 0 reads 0 to 0", because its 25 ps sweep, centred on the searched boundary, ended 12.5 ps after it, and the logic's conversions put code 1's start 13 ps after the search (0.610 against 0.598 LSB), with the falling edge 7 ps before it. The cause of the offset is still open. Each sweep now holds 61 windows (30 ps), moved 10 ps later at the rising edge and 6 ps earlier at the falling one, and met the row at typ and ss_bcs_lowv_hot (doc/runts.rst, on 667cd6c).

The runts sweep stopped at slow
   On d091425 the runts bench at slow (``make runts-all``) stopped its sweep with "timestep too small, cause unrecorded" at 89.08 us, 5.8 ns after the window of conversion 34 opened (0.674 LSB, 4.5 ps past the rising edge that the search found), and the bench then failed on the conversions it had not read. A copy of the deck that converted the same window second, after one conversion, ran through it, so the stop depends on the steps before it, as the stalls of the channel benches at a comparator edge did. A copy of the whole deck with ngspice's trtol at 1 in place of 7, cut after 37 conversions, ran through conversion 34 and read 0 up to conversion 35 and 1 at conversion 36. The bench still keeps the ring codes bench's trtol of 7, because trtol 1 was not run at every corner, and slow has no runts figure yet.

Icarus ran once in an ngspice process
   After ``alterparam`` and ``reset`` d_cosim printed "This VVP simulation has already run and can not be reused", and the logic came back with no inputs or outputs. The ring codes bench makes its runs without the logic first (``.if (logic == 0)``, with arm and rst driven as the logic drives them) and brings the logic in for its one conversion run.

d_cosim held the logic's outputs at 0 through the operating point
   With ``rst`` and ``arm`` low the ring's nodes floated and the operating point failed at slow. The ring codes bench's conversion run starts with ``uic`` and a 2 us lead-in, and ``rst`` rises as soon as the logic runs.

Periodic comparator pulses stopped the ring codes bench
   PULSE sources of about 100 periods, and 20 ns falls, stopped runs with "timestep too small, cause unrecorded" at a comparator edge at typ and slow. Each conversion has a PWL row of its own with 0.2 ns edges, whose times are functions of the measured LSB, and every corner runs through. The root cause was not found.

Window times from meas were 0.09 LSB coarse
   ``meas`` prints 7 digits, 100 ps at 340 us, so the set windows first came out with a sawtooth error of up to 0.07 LSB. The bench finds each comparator edge in the saved vectors and interpolates, and its windows match the set ones within 0.003 LSB.

Quarter-LSB steps left the widest code at its limit
   The ring codes bench converted 97 windows in quarter-LSB steps from -4 to +20 LSB, so each width was known only to a quarter of an LSB either way, and at fast code 1 read 1.50 LSB against the limit of 1.5 (``signoff sim`` on 677af1b). The bench now finds the boundaries that its rows read without the logic and converts two windows around each with it. On 313bb57 the widest code at fast is code 3 at 1.313 LSB (code 1 at 1.311) and the narrowest 0.750, and at typ they are 1.125 and 0.875 where the quarter steps read 1.25 and 0.75 (1.187 and 0.813 at slow, 1.251 and 0.810 at ``ss_bcs_lowv_hot``). Each boundary lies between two conversions 0.11 LSB apart.

The ring codes bench paid for conversions, not for window length
   A slot without the logic took about 660 time points at typ with a 5 LSB window, of which about 290 fell in the 60 ns around the window and about 370 on the edges of rst, arm and the comparators, while each LSB of window added only about 25. A slot with the logic took about 1,000. The cost therefore follows the number of windows. Releasing the ring together with the comparators' fall, and dropping rst together with arm, saved about 70 points a slot. The bench now converts 24 windows with the logic after 65 without it, in place of 97 with it, and took 64,183 time points and 12.0 CPU minutes at typ and 63,265 points and 9.8 minutes at fast on 313bb57, against 100,668 points and 20.0 minutes and 99,687 points and 19.2 minutes on 677af1b (``signoff sim`` on one machine, whose load varied between the runs, so the points are the steadier measure).

KLU failed the ring codes bench's operating point
   With ``.options klu`` the first run stopped at typ with "Transient op failed, timestep too small" (a copy of signoff's deck on the tree that became db59946), so the bench keeps ngspice's default solver.

Transfer deck lost 5 fF in the split
   Moving the one-LSB conversions into the phases bench also took out the 5 fF step that sat on inp until them, so the transfer bench at ss MOS, bcs rhigh, 1.08 V, 85 C read -51 to 27 (an offset of 11 codes) and missed ``codes_typical``, ``sign`` and ``full_scale_low``. C_p now starts at 262 fF as the deck's comment says.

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
   ``signoff sim signoff/vettle.toml transfer --corner typ`` stopped with "timestep too small, cause unrecorded" at 5.995 us, the first comparator decision, so no transfer row was measured. The same bench with the core as a schematic ran through with the same codes as in the table. The extraction leaves the body of each of the 22 rhigh segments as a floating node of about 21.6 fF to vssa, held by a 1e15 Ohm resistor. A copy of signoff's deck ran through with ``xtrtol=1``, and also with ``xtrtol=2`` once those nodes and their capacitors were removed, and both gave the codes in the table. Neither the bench's options nor the extraction is part of the layout. The channel benches later capped the time step at 1 ns (see "Element order moved the comparator-edge stall"), and the transfer rows are now measured on the extracted core.

The planted layout fault (``tests/faults/bridge_tap_three.patch``) lands the lower tap of bridge_p on the second contact of its first segment, so the tap sits three segments above inp and the fourth segment hangs from the tap. The core bench reads 133.66 to 133.77 fF of offset in the coarse range at the three corners. signoff's LVS catches this slip as well, because the hanging segment leaves a resistor end on a net of its own (7 merged resistors in the layout against 6). A slip that shorts the first lower segment instead also fails LVS, which compares the merged series length of each half (945.87 um drawn against 1261.2 um).
