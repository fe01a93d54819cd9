Vettle ring matching bench

* Window timing
* The window opens 1 us after arm, as in ring.sp, once the bias lines have
* settled, and lasts long enough for three periods of the slowest sample.
.param tw = 100n
.param topen = 1.2u
.param tclose = {topen+tw}
.param tfree = {tclose+100n}
.param k3 = 1 k2 = 0 k1 = 0 k0 = 0

.include $ROOT/benches/ring_fixture.sp

.control
set num_threads=1
save ring_clk tap1 tap2 tap3 tap4 cmp_n vddd_src
tran 0.5n 1310n

* Find the window's start
let th = 0.5*v(vddd_src)[0]
let t_open = -1
meas tran t_open when v(cmp_n)=$&th rise=1

* Measure one period from the second rise of ring_clk
let t_a = -1
let t_b = -1
meas tran t_a when v(ring_clk)=$&th rise=2
meas tran t_b when v(ring_clk)=$&th rise=3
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
