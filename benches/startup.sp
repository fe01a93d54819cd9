Vettle bias start-up

* Live windows for the final currents: each comparator tail 0.5 to 1.6 uA, and ib_ring 0.8 to 1.25
* of the expected 4 x (vdd/2)/R_r. A bias that ends outside them reports the whole time after the
* 90 percent point as its settling time, so a bias that never starts fails the row.
* Each ramp runs twice: from a discharged state, and with the multiplier held off in its
* zero-current state (vgn low, vgp high) while the supply is already up. A beta multiplier in
* weak inversion creeps out of that state on leakage alone, but only after far longer than
* the simulated time, so the second start shows that the start-up circuit acts.

.param ramp_us=1 dead=0

* supply ramp from a discharged state, or at its final value for the dead start
Vsupply vsrc vssa PWL(0 {dead*vdd} {ramp_us*1u} {vdd})
.ic v(xbias.vgn)=0 v(xbias.xbeta.vgp)={dead*vdd}
Rsupply vsrc vdda 10
Vidd vdda vdda_bias 0
Vground vssa 0 0

* outside divider
Rtop vdda vref 100k
Rbottom vref vssa 100k

Xbias vdda_bias vssa vref ib_comp_p ib_comp_n ib_ring bias

* wire loads
XCw1 vref vssa cparasitic c=5f
XCw2 ib_comp_p vssa cparasitic c=10f
XCw3 ib_comp_n vssa cparasitic c=10f
XCw4 ib_ring vssa cparasitic c=20f

* comparator and ring input diodes behind ammeters, sized as in the comparator and the ring,
* with the ring's 2 pF reference capacitor
Vcomp_p ib_comp_p load_p 0
Vcomp_n ib_comp_n load_n 0
Vring ib_ring load_r 0
XMload_p load_p load_p vssa vssa sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_n load_n load_n vssa vssa sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_r load_r load_r vssa vssa sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XCload_r load_r vssa cap_cmim w=36u l=36u

* Keep this resistor the size of R_r in the bias, because it gives the expected ib_ring at the corner.
Vhalf half vssa {vdd/2}
XRexpected half vssa vssa rhigh w=0.5u l=370u

.tran 5n {ramp_us*1u + 30u} 0 20n

.control
set num_threads=1
let start = 0
while start lt 2
  if start gt 0
    alterparam dead=1
    reset
  end
  run

  * take final values
  let last = length(time) - 1
  let vdd_final = v(vsrc)[last]
  let t_end = time[last]
  let i_p = i(vcomp_p)
  let i_n = i(vcomp_n)
  let i_r = i(vring)
  let p_end = i_p[last]
  let n_end = i_n[last]
  let r_end = i_r[last]
  let r_expected = -4 * i(vhalf)[last]

  * find the supply at 90 percent
  let below = v(vsrc) lt 0.9 * vdd_final
  let t90 = vecmax(below * time)

  * check the live windows
  let live_p = (p_end gt 0.5u) * (p_end lt 1.6u)
  let live_n = (n_end gt 0.5u) * (n_end lt 1.6u)
  let live_r = (r_end gt 0.8 * r_expected) * (r_end lt 1.25 * r_expected)
  let live = live_p * live_n * live_r

  * find the last time any current is outside 5 percent of its final value
  let t_out = vecmax((abs(i_p - p_end) gt 0.05 * abs(p_end)) * time)
  let t_out_n = vecmax((abs(i_n - n_end) gt 0.05 * abs(n_end)) * time)
  let t_out_r = vecmax((abs(i_r - r_end) gt 0.05 * abs(r_end)) * time)
  if t_out_n gt t_out
    let t_out = t_out_n
  end
  if t_out_r gt t_out
    let t_out = t_out_r
  end
  let settle = t_out - t90
  if settle lt 0
    let settle = 0
  end
  if live lt 0.5
    let settle = t_end - t90
  end

  * keep this start's figures
  let settle_us = settle * 1e6
  if start eq 0
    set ramp_settle = "$&settle_us"
    set ramp_live = "$&live"
    let ib_comp_p_ua = p_end * 1e6
    let ib_comp_n_ua = n_end * 1e6
    let ib_ring_ua = r_end * 1e6
    let ib_ring_expected_ua = r_expected * 1e6
    let idd_ua = i(vidd)[last] * 1e6
    let power_uw = idd_ua * vdd_final
    echo "ib_comp_p_ua = $&ib_comp_p_ua"
    echo "ib_comp_n_ua = $&ib_comp_n_ua"
    echo "ib_ring_ua = $&ib_ring_ua"
    echo "ib_ring_expected_ua = $&ib_ring_expected_ua"
    echo "idd_ua = $&idd_ua"
    echo "power_uw = $&power_uw"
  else
    set dead_settle = "$&settle_us"
    set dead_live = "$&live"
  end
  let start = start + 1
end

* report the slower start
let ramp_settle_us = $ramp_settle
let dead_settle_us = $dead_settle
let settle_us = ramp_settle_us
if dead_settle_us gt settle_us
  let settle_us = dead_settle_us
end
let live = $ramp_live * $dead_live
echo "ramp_settle_us = $&ramp_settle_us"
echo "dead_settle_us = $&dead_settle_us"
echo "settle_us = $&settle_us"
echo "live = $&live"
.endc

.end
