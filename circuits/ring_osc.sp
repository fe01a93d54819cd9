* Vettle gated ring oscillator

.subckt ring_osc vddd vssd cmp_p cmp_n arm rst trim3 trim2 trim1 trim0 ib_ring ring_clk tap1 tap2 tap3 tap4
Xgate vddd vssd cmp_p cmp_n arm rst done rst_n rest rest_n run runb rep_run rep_runb bias_on bias_off hold sense ring_gate
Xbias vddd vssd ib_ring trim3 trim2 trim1 trim0 bias_on bias_off vbp vbn ring_bias

* stages, at rest n0 = 0, n1 = 1, n2 = 0, n3 = 1, n4 = 0
* The stages are held at rest until the window opens, and not only while rst is
* high, because their nodes would otherwise drift on leakage while armed.
XS0 n4 n0 vbp vbn run runb vddd rest vddd vssd ring_stage
XS1 n0 n1 vbp vbn run runb rest_n vssd vddd vssd ring_stage
XS2 n1 n2 vbp vbn run runb vddd rest vddd vssd ring_stage
XS3 n2 n3 vbp vbn run runb rest_n vssd vddd vssd ring_stage
XS4 n3 n4 vbp vbn run runb vddd rest vddd vssd ring_stage

* square every stage node with the same buffer
* read0 to read4 are the buffers' own nodes, which nothing outside them loads.
XB0 n0 ring_clk read0 hold sense rst_n vssd vddd vssd ring_buffer
XB1 n1 tap1 read1 hold sense vddd rst vddd vssd ring_buffer
XB2 n2 tap2 read2 hold sense rst_n vssd vddd vssd ring_buffer
XB3 n3 tap3 read3 hold sense vddd rst vddd vssd ring_buffer
XB4 n4 tap4 read4 hold sense rst_n vssd vddd vssd ring_buffer

* replica of the first transition, started when both comparators have fired
* It is S0 leaving rest with its buffer, on a node without the next stage's input
* and n0's wire, so done rises about half a stage delay before ring_clk would
* after the same start. The ring is cut on done, so code 1 begins half a stage
* delay into the window at every corner, where the gate delays of the open and
* close paths cancel. done is the replica buffer's read inverter, ahead of its
* output stage, so the close path holds the same single inverter after the
* trigger that it held before the buffers had a second Schmitt stage.
XSr vssd rep vbp vbn rep_run rep_runb vddd rep_runb vddd vssd ring_stage
XBr rep rep_out done vssd vddd vddd vssd vddd vssd ring_buffer

* floorplan and wire loads
*   gate  replica  S0  S4  S1  S3  S2
*   bias           B0  B4  B1  B3  B2
* Columns of about 6 um, each stage above its buffer, folded so that n0, n1 and n3
* span two columns and n2 and n4 one, and no net returns along the row. run, runb,
* hold and sense run from the gate along all six columns, and vbp and vbn from the
* bias below. Metal2 at about 0.1 fF/um.
XWn0 n0 vssd cparasitic c=1.5f
XWn1 n1 vssd cparasitic c=1.5f
XWn2 n2 vssd cparasitic c=0.9f
XWn3 n3 vssd cparasitic c=1.5f
XWn4 n4 vssd cparasitic c=0.9f
XWrep rep vssd cparasitic c=0.5f
XWdone done vssd cparasitic c=1f
XWrun run vssd cparasitic c=4f
XWrunb runb vssd cparasitic c=4f
XWrrun rep_run vssd cparasitic c=0.8f
XWrrunb rep_runb vssd cparasitic c=0.8f
XWhold hold vssd cparasitic c=4f
XWsense sense vssd cparasitic c=4f
XWvbp vbp vssd cparasitic c=4f
XWvbn vbn vssd cparasitic c=4f
XWon bias_on vssd cparasitic c=1f
XWoff bias_off vssd cparasitic c=1f
XWrstn rst_n vssd cparasitic c=4f
XWrest rest vssd cparasitic c=4f
XWrestn rest_n vssd cparasitic c=4f
.ends ring_osc


* Window gate, bias enable and output hold
.subckt ring_gate vdd vss cmp_p cmp_n arm rst done rst_n rest rest_n run runb rep_run rep_runb bias_on bias_off hold sense

* invert rst and the comparator outputs
XMrp rst_n rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum logic, PMOS at twice the NMOS width
XMrn rst_n rst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpp cmp_pb cmp_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMpn cmp_pb cmp_p vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnp cmp_nb cmp_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnn cmp_nb cmp_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* opened = cmp_p | cmp_n, two gates from either comparator
XMo1 opened cmp_pb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; drives run_n and hold, about 14 um of gate
XMo2 opened cmp_nb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMo3 opened cmp_pb open_a vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMo4 open_a cmp_nb vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* fired_n = !(cmp_p & cmp_n), one gate from the later comparator
XMf1 fired_n cmp_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf2 fired_n cmp_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf3 fired_n cmp_p fired_a vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf4 fired_a cmp_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf5 arm_n arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf6 arm_n arm vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* rest = !(opened & rst_n), the stages' rest devices
XMs1 rest opened vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs2 rest rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs3 rest opened rest_a vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs4 rest_a rst_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs5 rest_n rest vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs6 rest_n rest vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* done_n = !done, from the replica's buffer
XMd1 done_n done vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives run_n, hold and bias_off, about 12 um of gate
XMd2 done_n done vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* run_n = !(opened & done_n & arm & rst_n)
XMg1 run_n arm vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMg2 run_n opened vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMg3 run_n rst_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMg11 run_n done_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMg4 run_n opened nand_a vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; four in series
XMg5 nand_a arm nand_b vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMg6 nand_b rst_n nand_c vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMg12 nand_c done_n vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* drive run and runb
* Each line carries five stage switches of about 10 um, near 70 fF with its wire.
XMg7 run run_n vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; edges near 60 ps into the switch gates
XMg8 run run_n vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMg9 runb run vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMg10 runb run vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* start the replica, rep_run = !(fired_n | arm_n | rst)
* Three gates from the later comparator to the replica's pull-up switch, against
* five from the earlier one to the ring's, so the replica's own read (its buffer,
* done_n and hold) costs about one gate delay more than the ring's. Gate delays
* do not scale with a stage delay across the resistor corners.
XMq1 rep_run fired_n rep_a vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; three in series, a fifth of the run driver for one stage's switches
XMq2 rep_a arm_n rep_b vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMq3 rep_b rst vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMq4 rep_run fired_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq5 rep_run arm_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq6 rep_run rst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq9 rep_runb rep_run vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMq10 rep_runb rep_run vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias_off = !(arm & rst_n & done_n)
* The bias lines settle while armed, long before the window opens, and are
* cut once the ring is, so the frozen stages leak through two off devices in
* series.
XMe1 bias_off arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMe2 bias_off rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMe3 bias_off done_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMe4 bias_off arm bias_a vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMe5 bias_a rst_n bias_b vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMe6 bias_b done_n vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMe7 bias_on bias_off vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMe8 bias_on bias_off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold_x = !(opened & done_n & arm & rst_n), a NAND4 beside run_n
* run_n's own function, in a gate of its own so that the buffers' 13 um of
* hold gates does not load run_n, which sets the stage switches' timing.
* sense, the trigger's pull-down stacks, switches one inverter after hold_x, and
* hold, its pull-up stacks, two inverters after hold_x. With hold one gate
* ahead of sense, a falling stage node had to be read a gate delay earlier
* than a rising one, which made the odd codes wide and the even codes narrow
* where a gate delay is a large share of a stage delay (1.5 and 0.5 LSB at
* ss_bcs_lowv_hot).
XMh1 hold_x opened vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; drives sense's and hold_y's inverters and its wire
XMh2 hold_x arm vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMh3 hold_x rst_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMh9 hold_x done_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMh4 hold_x opened hold_a vss sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u ; four in series
XMh7 hold_a arm hold_b vss sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMh8 hold_b rst_n hold_c vss sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMh10 hold_c done_n vss vss sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMh5 sense hold_x vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMh6 sense hold_x vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMh11 hold_y hold_x vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMh12 hold_y hold_x vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMh13 hold hold_y vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; drives five hold switches, about 10 um of gate, and 4 fF of wire
XMh14 hold hold_y vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends ring_gate


* Bias lines and trim
* The head line vbp is the gate of a replica of the stage's pull-up path
* (run switch, input switch, bleed and source, every switch fully on), and
* vbn of the pull-down path, so a stage carries the leg current whatever
* its switches drop.
.subckt ring_bias vdd vss ib_ring trim3 trim2 trim1 trim0 bias_on bias_off vbp vbn

* reference and trimmed bank, 24 units plus 1, 2, 4 and 8
* Units of 0.15 um by 8 um, each a finger of the same width, because this
* PDK's devices do not scale with W and its halo implants give even a 2 um
* unit about 4 % more current for 50 mV more drain voltage. The bank's drain
* follows vbp, which falls about 50 mV from trim 0000 to 1111 at slow, and
* a narrow 8 um unit moves under 1 % there.
XMref ib_ring ib_ring vss vss sg13_lv_nmos w=1.2u l=8u ng=8 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; eight units, a leg of 4 x ib_ring at trim 1000 for about 90 MHz at typ with the wire loads, tune f_ring here
XCref ib_ring vss cap_cmim w=36u l=36u ; about 2 pF, soaks up the charge that the bank throws back when the legs switch
XMb fb ib_ring vss vss sg13_lv_nmos w=3.6u l=8u ng=24 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMt0 fb trim0 fb0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; scaled with the units, under 5 mV at slow where the switches have little overdrive
XMc0 fb0 ib_ring vss vss sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMt1 fb trim1 fb1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc1 fb1 ib_ring vss vss sg13_lv_nmos w=0.3u l=8u ng=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt2 fb trim2 fb2 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMc2 fb2 ib_ring vss vss sg13_lv_nmos w=0.6u l=8u ng=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt3 fb trim3 fb3 vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMc3 fb3 ib_ring vss vss sg13_lv_nmos w=1.2u l=8u ng=8 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* head leg, live while bias_on
XMbs vbp bias_on fb vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide, its source sits near 0.4 V
XHps hr vss vdd vdd sg13_lv_pmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u ; replica of the stage's pull-up path
XHpi hs vss hr vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; narrow, so that it drops what a stage's input switch drops mid-swing
XHbp hs vbp hr vdd sg13_lv_pmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHpc vbp vbp hs vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; the stage source, which it must match
XMpu vbp bias_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; turns the stage sources off between windows
XCp vbp vdd cap_cmim w=12u l=12u ; about 0.2 pF, holds vbp while the five stage sources switch

* foot leg
* A second bank and a long PMOS mirror feed the pull-down replica. A copy of
* the pull-up replica would put its short source at a drain voltage 0.3 V
* from the replica's, and the foot current would then fall 2.4 % against
* the head over the trim codes at slow.
XMd fd ib_ring vss vss sg13_lv_nmos w=3.6u l=8u ng=24 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMu0 fd trim0 fd0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMv0 fd0 ib_ring vss vss sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMu1 fd trim1 fd1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMv1 fd1 ib_ring vss vss sg13_lv_nmos w=0.3u l=8u ng=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu2 fd trim2 fd2 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMv2 fd2 ib_ring vss vss sg13_lv_nmos w=0.6u l=8u ng=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMu3 fd trim3 fd3 vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMv3 fd3 ib_ring vss vss sg13_lv_nmos w=1.2u l=8u ng=8 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMds vpm bias_on fd vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpm vpm vpm vdd vdd sg13_lv_pmos w=10u l=1u ng=20 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; near weak inversion, so that the copy stays saturated above vbn at slow
XMpn vbn vpm vdd vdd sg13_lv_pmos w=12u l=1u ng=24 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 24 fingers against 20 even the rising and falling steps at typ and slow
XMpv vpm bias_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; turns the copy off between windows, with no switch in its drain
XNnc vbn vbn ns vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; replica of the stage's pull-down path, the stage source, which it must match
XNbn ns vbn nr vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNni ns vdd nr vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; narrow, as the head replica's
XNns nr vdd vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMpd vbn bias_off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCn vbn vss cap_cmim w=12u l=12u

* wire loads
* The banks lie side by side under the gate, each about 25 um of 8 um fingers,
* with ib_ring's gate line along both.
XWib ib_ring vss cparasitic c=5f
XWfb fb vss cparasitic c=2.5f
XWfd fd vss cparasitic c=2.5f
XWfb0 fb0 vss cparasitic c=0.3f
XWfb1 fb1 vss cparasitic c=0.3f
XWfb2 fb2 vss cparasitic c=0.3f
XWfb3 fb3 vss cparasitic c=0.3f
XWfd0 fd0 vss cparasitic c=0.3f
XWfd1 fd1 vss cparasitic c=0.3f
XWfd2 fd2 vss cparasitic c=0.3f
XWfd3 fd3 vss cparasitic c=0.3f
XWvpm vpm vss cparasitic c=2.5f
.ends ring_bias


* Starved inverter
* The sources sit next to the output and the switches next to the rails. A
* bleed on the bias line keeps the source node from collapsing while the
* input switch is off, because the charge that would restore it at the next
* edge does not scale with the current.
.subckt ring_stage in out vbp vbn run runb rest_high_n rest_low vdd vss

* pull-up path
XMps hr runb vdd vdd sg13_lv_pmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u ; wide, because only the gate line and not the ring carries its gate
XMpi hs in hr vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; about four times the source's strength, and the previous node's main load
XMbp hs vbp hr vdd sg13_lv_pmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; bleed, sized with the source for the law at slow, and kept weak because it fights the opposite edge and so magnifies the sources' mismatch
XMpc out vbp hs vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.3 um2 for about 3 % current sigma at slow and -40 C, at the least overdrive that leaves vbp room for the bank

* pull-down path
XMnc out vbn fs vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.3 um2 for about 5 % current sigma at slow and -40 C, no larger, because its channel charge does not scale with the current
XMbn fs vbn fr vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; bleed, as the PMOS one
XMni fs in fr vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMns fr run vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* rest state
* Both kinds on every node, so that every node carries the same load. Two
* short devices in series, because halo implants give a 0.13 um device a
* higher threshold than a long one, and a frozen node at ff and 85 C must
* not leak towards the rest state.
XMrh out rest_high_n rh vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrh2 rh rest_high_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrl out rest_low rl vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrl2 rl rest_low vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends ring_stage


* Output buffer
* A Schmitt trigger squares the stage node. It is cut off as the window
* closes, a gate ahead of the stage it reads, and a weak keeper then holds
* it, so a frozen node that moves or leaks across the threshold gives no late
* edge and no crowbar current. A trigger cut mid-transition is settled by the
* keeper, which therefore decides by the trigger's own output through a
* lightly loaded inverter, and the output follows through a second Schmitt
* stage whose thresholds lie either side of the keeper's balance point, so
* the output moves only once the keeper has decided and makes at most one edge.
.subckt ring_buffer in out read hold sense rest_low_n rest_high vdd vss

* Schmitt trigger, sa = !in
XMs0 se hold vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; hold switches wider than the stack they feed
XMs1 sp in se vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; the NMOS stack at twice the PMOS width puts the thresholds a little below mid-supply, which evens the tap steps at slow and typ
XMs2 sa in sp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3 sp sa vss vdd sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak feedback, about 0.1 V of hysteresis at typ
XMs4 sn in sf vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs5 sa in sn vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs6 sn sa vdd vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs7 sf sense vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* read the trigger, read = !sa
XMi1 read sa vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; the gate load on sa of the output inverter it replaces, so the trigger keeps its timing
XMi2 read sa vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* keeper, live only once both stacks are cut
* A keeper that also ran with the trigger would widen its hysteresis, and on
* the slow ramps of this ring that skews the rising and falling taps. Both
* halves switch on with hold, after sense, so that between the two cuts
* neither half pulls against a trigger that has not yet been cut.
XMn1 hold_n hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; local, it drives one keeper gate
XMn2 hold_n hold vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMk1 ka read vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; twice the NMOS half, which puts the keeper's balance on read at 0.47 to 0.54 V over the corners
XMk2 sa hold_n ka vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMk3 sa hold kb vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMk4 kb read vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, it only holds the node against leakage

* rest state, set while the trigger is held
XMk5 sa rest_low_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk6 sa rest_high vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* second Schmitt stage, sm = !read
* Thresholds on read of 0.34 and 0.75 V at typ (0.22 to 0.41 and 0.69 to 0.77 V
* over the corners), at least 0.12 V either side of the keeper's balance.
XMt1 tp read vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt2 sm read tp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt3 tp sm vss vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; strong, it sets the lower threshold below the keeper's balance at fast
XMt4 sm read tn vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt5 tn read vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt6 tn sm vdd vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output
XMo1 out sm vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one cell input and about 5 fF of wire
XMo2 out sm vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ring_buffer
