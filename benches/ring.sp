Vettle ring oscillator bench

* Window timing
* The window opens 1 us after arm, as in a conversion, because the legs kick
* ib_ring when they switch on and it settles over a few hundred ns.
.param tw = 120n
.param topen = 1.2u
.param tclose = {topen+tw}
.param tfree = {tclose+1.02u}
.param k3 = 1 k2 = 0 k1 = 0 k0 = 0

.include $ROOT/benches/ring_fixture.sp

.control
set num_threads=1
save ring_clk tap1 tap2 tap3 tap4 xring.read0 xring.read1 xring.read2 xring.read3 xring.read4 cmp_n cmp_p vddd_src xring.hold xring.n0 xring.n1 xring.n2 xring.n3 xring.n4 i(Vddd) i(Vrr)
tran 0.5n 2450n

* Find thresholds and window edges
let th = 0.5*v(vddd_src)[0]
meas tran ib_ring avg i(Vrr) from=1100n to=1190n
let ib_ring_ua = ib_ring*1e6
meas tran t_open when v(cmp_n)=$&th rise=1
meas tran t_close when v(cmp_p)=$&th rise=1
let window_ns = (t_close-t_open)*1e9

* Measure the ring frequency inside the window
* A failed measure would keep the value of an earlier one, so each starts from -1.
let t_a = -1
let t_b = -1
meas tran t_a when v(xring.read0)=$&th rise=2
meas tran t_b when v(xring.read0)=$&th rise=5
let period = (t_b-t_a)/3
let f_ring_mhz = 1e-6/period
let stage_delay_ns = 1e9*period/10
let f8_ok = (t_a gt 0)*(t_b gt t_a)

.include $ROOT/benches/ring_steps.sp
let order_ok = order_ok*f8_ok

* Count edges in the window and after it
let hi = v(ring_clk) gt th
let n = length(hi)
let step = abs(hi[1,n-1]-hi[0,n-2])
let tt = time[1,n-1]
* The ring runs on for its replica's start after the window closes, so edges count as
* late only once the buffers are held.
let t_held = -1
meas tran t_held when v(xring.hold)=$&th rise=1 td=$&t_open
let t_hold = t_held+2n
let t_end = t_close+1u
let edges = mean(step*(tt gt t_open)*(tt lt t_hold))*(n-1)
let late_edges = mean(step*(tt ge t_hold)*(tt lt t_end))*(n-1)
foreach tap tap1 tap2 tap3 tap4
  let hi = v($tap) gt th
  let step = abs(hi[1,n-1]-hi[0,n-2])
  let late_edges = late_edges+mean(step*(tt ge t_hold)*(tt lt t_end))*(n-1)
end

* Check that every node holds still after the window
* The stage nodes may move 150 mV, because turning the stages off throws channel
* charge onto them, which then leaks back.
let t_from = t_close+10n
meas tran pp_clk pp v(ring_clk) from=$&t_from to=$&t_end
meas tran pp_t1 pp v(tap1) from=$&t_from to=$&t_end
meas tran pp_t2 pp v(tap2) from=$&t_from to=$&t_end
meas tran pp_t3 pp v(tap3) from=$&t_from to=$&t_end
meas tran pp_t4 pp v(tap4) from=$&t_from to=$&t_end
meas tran pp_n0 pp v(xring.n0) from=$&t_from to=$&t_end
meas tran pp_n1 pp v(xring.n1) from=$&t_from to=$&t_end
meas tran pp_n2 pp v(xring.n2) from=$&t_from to=$&t_end
meas tran pp_n3 pp v(xring.n3) from=$&t_from to=$&t_end
meas tran pp_n4 pp v(xring.n4) from=$&t_from to=$&t_end
let clk_drift_mv = 1000*pp_clk
let tap_drift_mv = 1000*max(max(pp_t1, pp_t2), max(pp_t3, pp_t4))
let drift_mv = 1000*max(max(pp_n0, max(pp_n1, pp_n2)), max(pp_n3, pp_n4))
let frozen = (clk_drift_mv lt 20)*(tap_drift_mv lt 20)*(drift_mv lt 150)*(late_edges eq 0)

* Read the frozen levels
meas tran clk_end find v(ring_clk) at=$&t_end
meas tran tap1_end find v(tap1) at=$&t_end
meas tran tap2_end find v(tap2) at=$&t_end
meas tran tap3_end find v(tap3) at=$&t_end
meas tran tap4_end find v(tap4) at=$&t_end
let clk_frozen = clk_end gt th
let tap1_frozen = tap1_end gt th
let tap2_frozen = tap2_end gt th
let tap3_frozen = tap3_end gt th
let tap4_frozen = tap4_end gt th

* Check the rest state before the window and after rst
let t_rest = t_end+80n
meas tran clk_before find v(ring_clk) at=1190n
meas tran clk_after find v(ring_clk) at=$&t_rest
meas tran tap1_before find v(tap1) at=1190n
meas tran tap1_after find v(tap1) at=$&t_rest
meas tran tap2_before find v(tap2) at=1190n
meas tran tap2_after find v(tap2) at=$&t_rest
meas tran tap3_before find v(tap3) at=1190n
meas tran tap3_after find v(tap3) at=$&t_rest
meas tran tap4_before find v(tap4) at=1190n
meas tran tap4_after find v(tap4) at=$&t_rest
let low = 0.2*th
let high = 2*th-low
let rest_ok = (clk_before lt low)*(clk_after lt low)*(tap1_before gt high)*(tap1_after gt high)
let rest_ok = rest_ok*(tap2_before lt low)*(tap2_after lt low)*(tap3_before gt high)*(tap3_after gt high)
let rest_ok = rest_ok*(tap4_before lt low)*(tap4_after lt low)

* Measure supply current armed, running and frozen
meas tran i_armed avg i(Vddd) from=1100n to=1190n
meas tran i_run avg i(Vddd) from=$&t_open to=$&t_close
let t_idle = t_close+100n
meas tran i_frozen avg i(Vddd) from=$&t_idle to=$&t_end
let i_armed_ua = -1e6*i_armed
let i_run_ua = -1e6*i_run
let i_frozen_ua = -1e6*i_frozen

if f8_ok
  print ib_ring_ua window_ns f_ring_mhz stage_delay_ns order_ok edges late_edges
else
  echo "error: no ring frequency at trim 1000"
end
if order_ok
  print step_spread_pct
end
print clk_drift_mv tap_drift_mv drift_mv frozen clk_frozen tap1_frozen tap2_frozen tap3_frozen tap4_frozen
print rest_ok i_armed_ua i_run_ua i_frozen_ua

* Repeat at the trim extremes
* Each run stops a little after the fifth edge of ring_clk, because the ring
* takes most of the simulation time. A failed measure would keep the value
* of the run before, so each starts from -1.
let t_stop0 = t_open+7*1.45*period
let t_stop15 = t_open+7*period
set t_stop0 = $&t_stop0
set t_stop15 = $&t_stop15
alterparam k3 = 0
alterparam tfree = 1.7u
reset
tran 0.5n $t_stop0
let th = 0.5*v(vddd_src)[0]
let t_a = -1
let t_b = -1
meas tran t_a when v(ring_clk)=$&th rise=2
meas tran t_b when v(ring_clk)=$&th rise=5
let f0_ok = (t_a gt 0)*(t_b gt t_a)
set f0_ok = $&f0_ok
let f_trim0_mhz = 3e-6/(t_b-t_a)
set f_trim0_mhz = $&f_trim0_mhz
alterparam k3 = 1
alterparam k2 = 1
alterparam k1 = 1
alterparam k0 = 1
reset
tran 0.5n $t_stop15
let th = 0.5*v(vddd_src)[0]
let t_a = -1
let t_b = -1
meas tran t_a when v(ring_clk)=$&th rise=2
meas tran t_b when v(ring_clk)=$&th rise=5
let f15_ok = (t_a gt 0)*(t_b gt t_a)
let f_trim15_mhz = 3e-6/(t_b-t_a)

* Fit the law over the trim codes, 0.75 to 1.21875 of the leg current
* Values of the run before are carried in variables, because its vectors
* belong to another plot.
let f0_ok = $f0_ok
let f_trim0_mhz = $f_trim0_mhz
if f0_ok*f15_ok
  let law_exponent = ln(f_trim15_mhz/f_trim0_mhz)/ln(1.625)
  print f_trim0_mhz f_trim15_mhz law_exponent
else
  echo "error: no ring frequency at trim 0000 or 1111"
end
.endc
.end
