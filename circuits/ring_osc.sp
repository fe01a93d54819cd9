* Vettle gated ring oscillator

.subckt ring_osc vddd vssd cmp_p cmp_n arm rst trim3 trim2 trim1 trim0 ib_ring ring_clk

* Set the leg current over ib_ring at trim 1000
* Tune f_ring here. Near 451 MHz, f_ring rises only about as ratio^0.35,
* because a larger leg also raises Vov of the stage devices and the bank
* gain falls below ratio. 12 gives 452 MHz (ring bench, typ).
.param ratio = 12
.param wref = {32*0.15u/ratio}

* Reference diode
* wref: 32 bank units of 0.15 um over ratio, same length as the bank
XMref ib_ring ib_ring vssd vssd sg13_lv_nmos w={wref} l=0.5u as={wref*0.34u} ad={wref*0.34u} ps={2*(wref+0.34u)} pd={2*(wref+0.34u)}
* about 2 pF. It soaks up the charge that the bank drain throws back at each
* window edge (below 1 mV), because the diode alone gives ib_ring only ~30 uS.
XCref ib_ring vssd cap_cmim w=36u l=36u

* Invert rst and the comparator outputs
* Minimum logic here and below, PMOS at twice the NMOS width
XMrip rst_n rst vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMrin rst_n rst vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpip cmp_pb cmp_p vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMpin cmp_pb cmp_p vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnip cmp_nb cmp_n vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnin cmp_nb cmp_n vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Form window = cmp_p xor cmp_n as AOI22
* Series pairs at twice the inverter width
XMx1 xor_p cmp_p vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMx2 xor_p cmp_n vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMx3 window cmp_pb xor_p vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMx4 window cmp_nb xor_p vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMx5 window cmp_p xor_a vssd sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMx6 xor_a cmp_n vssd vssd sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMx7 window cmp_pb xor_b vssd sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMx8 xor_b cmp_nb vssd vssd sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Gate with arm and rst_n
XMg1 run_n arm vddd vddd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMg2 run_n window vddd vddd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMg3 run_n rst_n vddd vddd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMg4 run_n window nand_a vssd sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMg5 nand_a arm nand_b vssd sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMg6 nand_b rst_n vssd vssd sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* Drive run and runb
* 2 um and 1 um, because each line carries five stage switches and a kick capacitor
XMg7 run run_n vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg8 run run_n vssd vssd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg9 runb run vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg10 runb run vssd vssd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Trimmed bank, 24 units plus 1, 2, 4 and 8 (unit 0.15 um by 0.5 um)
* Short bank, because its gate charge changes as the drain rises at each
* window edge and that charge lands on ib_ring. Trim switches scale with their leg.
XMb fb ib_ring vssd vssd sg13_lv_nmos w=3.6u l=0.5u as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMt0 fb trim0 fb0 vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc0 fb0 ib_ring vssd vssd sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMt1 fb trim1 fb1 vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc1 fb1 ib_ring vssd vssd sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt2 fb trim2 fb2 vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc2 fb2 ib_ring vssd vssd sg13_lv_nmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt3 fb trim3 fb3 vssd sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc3 fb3 ib_ring vssd vssd sg13_lv_nmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* Head bias, live only while run is high
XMbs vbp run fb vssd sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same size as every stage source, so a stage carries the leg current
XMpd vbp vbp vddd vddd sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* Minimum pull-up, it only holds the line between windows
XMpu vbp run vddd vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Kick vbp down from vddd to near its working point as the window opens, and
* back up as it closes. The leg alone needs ~2 ns to pull the line down.
XCkp runb vbp cap_cmim w=2.8u l=2.8u

* Foot bias
* 10% over the head copy, which evens the rise and fall delays at typ
XMfp hn vbp vddd vddd sg13_lv_pmos w=0.88u l=0.2u as=0.299p ad=0.299p ps=2.44u pd=2.44u
XMfs vbn runb hn vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMnd vbn vbn vssd vssd sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMpd2 vbn runb vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Same kick for vbn, sized to land near its working point at typ
XCkn vbn run cap_cmim w=2u l=2u

* Stages
XS0 n4 n0 vbp vbn run runb vddd vssd ring_stage
XS1 n0 n1 vbp vbn run runb vddd vssd ring_stage
XS2 n1 n2 vbp vbn run runb vddd vssd ring_stage
XS3 n2 n3 vbp vbn run runb vddd vssd ring_stage
XS4 n3 n4 vbp vbn run runb vddd vssd ring_stage

* Hold the rest state (n1 and n3 high), so n0 rises first on release
* Long and narrow, because minimum devices leak frozen nodes towards the rest
* state at ff and 85 C. rst has microseconds to act.
XMr0 n0 rst vssd vssd sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMr1 n1 rst_n vddd vddd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMr2 n2 rst vssd vssd sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMr3 n3 rst_n vddd vddd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMr4 n4 rst vssd vssd sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Stretch run by four inverters for the output hold
* Minimum inverters, a few hundred ps in all
XMd1 run_d1 run vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd2 run_d1 run vssd vssd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMd3 run_d2 run_d1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd4 run_d2 run_d1 vssd vssd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMd5 run_d3 run_d2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd6 run_d3 run_d2 vssd vssd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMd7 run_d4 run_d3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd8 run_d4 run_d3 vssd vssd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* hold = !(run + run_d4), so the hold starts after the Schmitt has settled
XMh1 hold_a run vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMh2 hold run_d4 hold_a vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMh3 hold run vssd vssd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMh4 hold run_d4 vssd vssd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMh5 sense hold vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMh6 sense hold vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Square n0 with a Schmitt trigger
* Small input devices, because n0 carries them as extra stage load. The
* trigger is cut off during the hold and a weak keeper holds ring_clk, so a
* frozen n0 that leaks across the threshold gives no late edge and no
* crowbar current.
* Hold switches wider than the stack that they feed
XMs0 se hold vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1 sp n0 se vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2 sa n0 sp vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs3 sp sa vssd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs4 sn n0 sf vssd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs5 sa n0 sn vssd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs6 sn sa vddd vssd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs7 sf sense vssd vssd sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Keeper at L = 3 um. A stronger one skews the ring_clk duty cycle at slow.
XMk1 sa ring_clk vddd vddd sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMk2 sa ring_clk vssd vssd sg13_lv_nmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* rest state ring_clk = 0, set while the trigger is held
XMk3 sa rst_n vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* one standard-cell input and about 5 fF of wire
XMo1 ring_clk sa vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo2 ring_clk sa vssd vssd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ring_osc

* Starved inverter
* The sources sit next to the output and the switching devices next to the
* rails. The other way round, the precharged source node dumps its charge
* into the output and the stage no longer follows its bias current.
.subckt ring_stage in out vbp vbn run runb vdd vss
* Cut both rails outside the window, so that a frozen node leaks through two
* off devices in series. Input devices stay small, because they load the previous node.
XMps hr runb vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMpi hs in hr vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* same size as the head diode
XMpc out vbp hs vdd sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* same size as the foot diode
XMnc out vbn fs vss sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMni fs in fr vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMns fr run vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends ring_stage
