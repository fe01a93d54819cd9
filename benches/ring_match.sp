Vettle ring matching bench

* Window timing
* The window lasts for the third rise of ring_clk at about 45 MHz. The ring
* costs nearly all of the run's time, and only while the window is open.
.param tw = 50n
.param topen = 3u
.param tclose = {topen+tw}
.param tfree = {tclose+100n}
.param k3 = 1 k2 = 0 k1 = 0 k0 = 0
.csparam topen = {topen}
.csparam tw = {tw}

.include $ROOT/benches/ring_fixture.sp

* Solve with KLU, 8 % faster here with the same figures to four digits
.options klu

.control
set num_threads=1
save ring_clk tap1 tap2 tap3 tap4 xring.read0 xring.read1 xring.read2 xring.read3 xring.read4 cmp_n vddd_src

* Start from zero with rst high
* The operating point failed in 2 of 40 mismatch samples at slow, with gmin and
* source stepping, so the run starts from zero and rst holds the ring at rest for
* the first 100 ns. ib_ring and the bias lines then need about 3 us: with the
* window at 1.2 us the nominal ring ran at 47.0 MHz at slow against 59.3 MHz from
* the operating point, and at 3 us at 59.2 MHz.
let t_check = topen+25n
set t_check = $&t_check
stop when time > $t_check
tran 0.1n 3070n 0 20n uic

* Stop once read0 has risen three times in the window
* The running ring costs about 0.4 s of CPU a nanosecond, so the run stops
* every 5 ns to count the rises, and goes on only while it needs more.
let th = 0.5*v(vddd_src)[0]
let rises = 0
while (rises lt 3)&(t_check lt topen+tw)
  let hi = v(xring.read0) gt th
  let n = length(hi)
  let up = (hi[1,n-1]-hi[0,n-2]) gt 0
  let rises = mean(up*(time[1,n-1] gt topen))*(n-1)
  if rises lt 3
    let t_check = t_check+5n
    set t_check = $&t_check
    delete all
    stop when time > $t_check
    resume
  end
end
delete all

* Find the window's start
let t_open = -1
let t_search = topen-50n
meas tran t_open when v(cmp_n)=$&th rise=1 td=$&t_search

* Measure one period from the second rise of read0, n0 through its trigger
let t_a = -1
let t_b = -1
meas tran t_a when v(xring.read0)=$&th rise=2 td=$&t_open
meas tran t_b when v(xring.read0)=$&th rise=3 td=$&t_open
let period = t_b-t_a
if (t_open lt 0)|(t_a lt 0)|(t_b le t_a)
  echo "error: the ring did not run two periods in the window"
  quit 1
end
let f_ring_mhz = 1e-6/period
.include $ROOT/benches/ring_steps.sp

* Judge each step against the sample's own mean step
let step_ratio = steps/mean(steps)
let step_min_ratio = vecmin(step_ratio)
let step_max_ratio = vecmax(step_ratio)
let widths_ok = order_ok*(step_min_ratio ge 0.5)*(step_max_ratio le 1.5)
let k = 0
while k lt 10
  let step_ns = 1e9*steps[k]
  echo "step: $&k ns $&step_ns"
  let k = k+1
end
rusage time
print f_ring_mhz step_min_ratio step_max_ratio step_spread_pct order_ok widths_ok
.endc
.end
