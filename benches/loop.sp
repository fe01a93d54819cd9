Vettle bias ring-current loop gain

* The loop is broken between the R_r node (vfb) and the amplifier input (fb) of a second copy of
* the bias's own beta multiplier and loop. The inductor closes it at DC and the capacitor injects
* the test signal, so the copy keeps the operating point of the closed bias beside it.

* supply and outside divider
Vsupply vsrc 0 {vdd}
Rsupply vsrc vdda 10
Rtop vdda vref 100k
Rbottom vref 0 100k
XCw1 vref 0 cparasitic c=5f

* closed bias with its loads
Xbias vdda 0 vref comp_p comp_n ring bias
Vring_closed ring load_ring 0
XMload_p comp_p comp_p 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_n comp_n comp_n 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_r load_ring load_ring 0 0 sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XCw2 comp_p 0 cparasitic c=10f
XCw3 comp_n 0 cparasitic c=10f
XCw4 ring 0 cparasitic c=20f

* broken copy with the same loads
Xbeta vdda 0 vgn open_p open_n bias_beta
Xloop vdda 0 vref vgn fb vfb open_ring bias_loop
Vring_open open_ring load_open 0
XMopen_p open_p open_p 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMopen_n open_n open_n 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMopen_r load_open load_open 0 0 sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XCw5 open_p 0 cparasitic c=10f
XCw6 open_n 0 cparasitic c=10f
XCw7 open_ring 0 cparasitic c=20f

* loop break
Lbreak vfb fb 1e9
Cinject fb inject 1
Vinject inject 0 dc 0 ac 1

.control
set num_threads=1

* compare operating points
op
let ring_closed_ua = i(vring_closed) * 1e6
let ring_open_ua = i(vring_open) * 1e6
echo "ib_ring_closed_ua = $&ring_closed_ua"
echo "ib_ring_open_ua = $&ring_open_ua"

* measure the loop gain
ac dec 40 10 1g
let gain = -v(vfb) / v(fb)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf
meas ac dc_gain_db find gain_db at=10
let phase_margin_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6

* take the largest gain beyond -180 degrees, 1000 dB where there is none
let beyond = phase_deg lt -180
let gain_margin_db = 1000 - vecmax(beyond * (gain_db + 1000))
echo "phase_margin_deg = $&phase_margin_deg"
echo "gain_margin_db = $&gain_margin_db"
echo "ugf_mhz = $&ugf_mhz"
.endc

.end
