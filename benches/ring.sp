Vettle ring oscillator bench

* Window timing
.param tw = 40n
.param topen = 350n
.param tclose = {topen+tw}
.param tfree = {tclose+1.02u}
.param k3 = 1 k2 = 0 k1 = 0 k0 = 0

* Feed each supply through its own meter
Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 2
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 2
Vlog vlog_src 0 {vdd}
Rlog vlog_src vlog 2

* Feed ib_ring as vdda over a kit rhigh, as the bias output does
* 185 um gives 2.0 uA at typ, 1.24 uA at slow and 3.36 uA at fast.
XRr vdda rr 0 rhigh w=0.5u l=185u
Vrr rr 0 0
Fib vdda ib_ring Vrr 1

* Drive the control inputs through kit cells
Vrst rst_s 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 {tfree} 0 {tfree+0.2n} {vdd})
Varm arm_s 0 pwl(0 0 200n 0 200.2n {vdd} {tfree-10n} {vdd} {tfree-9.8n} 0)
Vcmpn cmpn_s 0 pwl(0 0 {topen} 0 {topen+0.2n} {vdd} {tfree+10n} {vdd} {tfree+10.2n} 0)
Vcmpp cmpp_s 0 pwl(0 0 {tclose} 0 {tclose+0.2n} {vdd} {tfree+10n} {vdd} {tfree+10.2n} 0)
Vt3 t3_s 0 {k3*vdd}
Vt2 t2_s 0 {k2*vdd}
Vt1 t1_s 0 {k1*vdd}
Vt0 t0_s 0 {k0*vdd}
Rrst rst_s rst_i 1k
Rarm arm_s arm_i 1k
Rcmpn cmpn_s cmpn_i 1k
Rcmpp cmpp_s cmpp_i 1k
Rt3 t3_s t3_i 1k
Rt2 t2_s t2_i 1k
Rt1 t1_s t1_i 1k
Rt0 t0_s t0_i 1k
XBrst rst rst_i vlog 0 sg13g2_buf_2
XBarm arm arm_i vlog 0 sg13g2_buf_2
XBcmpn cmp_n cmpn_i vlog 0 sg13g2_buf_2
XBcmpp cmp_p cmpp_i vlog 0 sg13g2_buf_2
XBt3 trim3 t3_i vlog 0 sg13g2_buf_2
XBt2 trim2 t2_i vlog 0 sg13g2_buf_2
XBt1 trim1 t1_i vlog 0 sg13g2_buf_2
XBt0 trim0 t0_i vlog 0 sg13g2_buf_2

* Load ring_clk with one cell input and a wire
Xring vddd 0 cmp_p cmp_n arm rst trim3 trim2 trim1 trim0 ib_ring ring_clk ring_osc
XBload clk_out ring_clk vlog 0 sg13g2_buf_1
XCw ring_clk 0 cparasitic c=5f

.control
set num_threads=1
save ring_clk cmp_n cmp_p vddd_src vddd xring.n0 xring.n1 xring.n2 xring.n3 xring.n4 i(Vddd) i(Vrr)
tran 50p 1500n

* Find thresholds and window edges
let th = 0.5*v(vddd_src)[0]
meas tran ib_ring avg i(Vrr) from=300n to=340n
let ib_ring_ua = ib_ring*1e6
meas tran t_open when v(cmp_n)=$&th rise=1
meas tran t_close when v(cmp_p)=$&th rise=1
let window_ns = (t_close-t_open)*1e9

* Measure the ring frequency inside the window
meas tran t_a when v(ring_clk)=$&th rise=2
meas tran t_b when v(ring_clk)=$&th rise=7
let f_ring_mhz = 5/(t_b-t_a)/1e6

* Count edges in the window and after it
let hi = v(ring_clk) gt th
let n = length(hi)
let step = abs(hi[1,n-1]-hi[0,n-2])
let tt = time[1,n-1]
let t_hold = t_close+1n
let t_end = t_close+1u
let edges = mean(step*(tt gt t_open)*(tt lt t_hold))*(n-1)
let late_edges = mean(step*(tt ge t_hold)*(tt lt t_end))*(n-1)

* Check that every node holds still after the window
* The stage nodes may move 150 mV, because turning the sources off throws up
* to 0.14 V of channel charge onto them (typ), which then leaks back.
let t_from = t_close+10n
meas tran pp_clk pp v(ring_clk) from=$&t_from to=$&t_end
meas tran pp_n0 pp v(xring.n0) from=$&t_from to=$&t_end
meas tran pp_n1 pp v(xring.n1) from=$&t_from to=$&t_end
meas tran pp_n2 pp v(xring.n2) from=$&t_from to=$&t_end
meas tran pp_n3 pp v(xring.n3) from=$&t_from to=$&t_end
meas tran pp_n4 pp v(xring.n4) from=$&t_from to=$&t_end
let clk_drift_mv = 1000*pp_clk
let drift_mv = 1000*max(max(pp_n0, max(pp_n1, pp_n2)), max(pp_n3, pp_n4))
let frozen = (clk_drift_mv lt 20)*(drift_mv lt 150)*(late_edges eq 0)

* Check the rest state before the window and after rst
meas tran clk_before find v(ring_clk) at=340n
let t_rest = t_end+80n
meas tran clk_after find v(ring_clk) at=$&t_rest
let rest_ok = (clk_before lt 0.1*th)*(clk_after lt 0.1*th)

* Measure supply current armed, running and frozen
meas tran i_armed avg i(Vddd) from=250n to=340n
meas tran i_run avg i(Vddd) from=$&t_open to=$&t_close
let t_idle = t_close+100n
meas tran i_frozen avg i(Vddd) from=$&t_idle to=$&t_end
let i_armed_na = -1e9*i_armed
let i_run_ua = -1e6*i_run
let i_frozen_na = -1e9*i_frozen

print ib_ring_ua window_ns f_ring_mhz edges late_edges clk_drift_mv drift_mv frozen rest_ok i_armed_na i_run_ua i_frozen_na

* Repeat at the trim extremes
* Shorter runs, because only the frequency is taken from them. A failed
* measure would keep the value of the run before, so each starts from -1.
alterparam k3 = 0
alterparam tfree = 600n
reset
tran 50p 420n
let th = 0.5*v(vddd_src)[0]
let t_a = -1
let t_b = -1
meas tran t_a when v(ring_clk)=$&th rise=2
meas tran t_b when v(ring_clk)=$&th rise=7
let f0_ok = (t_a gt 0)*(t_b gt t_a)
set f0_ok = $&f0_ok
let f_trim0_mhz = 5/(t_b-t_a)/1e6
set f_trim0_mhz = $&f_trim0_mhz
alterparam k3 = 1
alterparam k2 = 1
alterparam k1 = 1
alterparam k0 = 1
reset
tran 50p 420n
let th = 0.5*v(vddd_src)[0]
let t_a = -1
let t_b = -1
meas tran t_a when v(ring_clk)=$&th rise=2
meas tran t_b when v(ring_clk)=$&th rise=7
let f15_ok = (t_a gt 0)*(t_b gt t_a)
let f_trim15_mhz = 5/(t_b-t_a)/1e6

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
