Vettle ring readout, code against set windows

* The RTL sequences every conversion from clk and strobe and its code is read at
* the logic's bridge, while the testbench drives cmp_n and cmp_p through kit cells.

* Conversion timing
* One conversion in each slot of 28 cycles of the channel's 8 MHz clk. The strobe
* comes 27 ns after a clk edge, as in the channel benches, and the logic raises
* arm at the sixth clk edge after it. The window opens twait after arm, 3/8 of a
* clk cycle after an edge, away from the clk's crossings and corners. In a
* conversion the first comparator fires about 1.5 to 4 us after arm (cycle_us of
* 3.1 to 5.4 us in doc/crossings.rst), and ib_ring settles for a few hundred ns
* after the legs switch on (the LSB came out 0.1 % shorter 1 us after arm than 2
* or 3 us after it at typ), so twait is about 2 us. The code is out about 0.45 us
* after the window closes, and the comparators fall 0.6 us after it opens, with
* arm low and rst high, before the next strobe.
* The conversions start from the initial conditions after a lead-in of tlead:
* d_cosim holds the logic's outputs at 0 through the operating point, so rst and
* arm are low there, the ring's nodes float, and the operating point failed at
* slow. rst rises as soon as the logic runs, and ib_ring charges its 2 pF well
* within the lead-in.
* clk and strobe feed only the logic's bridge, so they are slow ramps: the solver
* cuts its step at each corner of a source, and square edges cost it about 30
* steps a clk cycle.
.param tclk = 125n
.param tslot = {28*tclk}
.param tlead = 2u
.param tstrobe = {tlead+tclk/4+2*tclk+27n}
.param tarm = {tstrobe-27n+6*tclk}
.param twait = {16.375*tclk}
.param thigh = 600n

* Trim code on the logic's pins, 8 (4'b1000) untrimmed
* make ring-codes-trims sets it with signoff sim's --at trim=0,15.
.param trim = 8
.param k3 = {floor(trim/8)}
.param k2 = {floor(trim/4)-2*floor(trim/8)}
.param k1 = {floor(trim/2)-2*floor(trim/4)}
.param k0 = {trim-2*floor(trim/2)}

* Window search
* The first run measures the LSB in one long window. Runs without the logic then
* find each code boundary that the rows read: a coarse sweep in half-LSB steps
* from -1.5 to +12.5 LSB, then nround halvings of each boundary's bracket, one
* run each, which leave it a sixteenth of an LSB wide. The conversion run with
* the logic converts a window either side of each bracket, 3/8 of a bracket
* outside it, and the figures come from that run alone, so each boundary lies
* between two conversions 7/64 of an LSB apart. The boundaries are where
* code -1 begins and where codes 1 to 11 begin, so the widths cover codes 1 to
* 10, every stage transition of both edges.
.param nround = 3
.param ncoarse = 29

* Release of the runs without the logic
* arm falls and rst rises as the comparators fall, thigh after the window opens,
* where the logic releases the ring about 0.45 us after the window closes.
.param tread = {thigh}

* Largest step
* Steps are set by the truncation error wherever the ring or a cell moves; the
* ring's edge times agreed to 1 ps with largest steps of 0.5, 10 and 50 ns at
* typ, and a smaller one only slows the idle time between windows.
.param tmax = 50n

.csparam tstrobe = {tstrobe}
.csparam tslot = {tslot}
.csparam topen0 = {tarm+twait}
.csparam tread = {tread}
.csparam tmax = {tmax}
.csparam nround = {nround}
.csparam ncoarse = {ncoarse}

.include $ROOT/benches/ring_supplies.sp
.include $ROOT/benches/ring_cells.sp

* Slot times
* tn(k) and tp(k, w) start the cmp_n and cmp_p windows of slot k, ta(k) raises
* arm, tr(k) releases the ring in the runs without the logic and ts(k) strobes.
.func tn(k) {tarm+twait+k*tslot}
.func tp(k, w) {tn(k)+w}
.func ta(k) {tarm+k*tslot}
.func tr(k) {tn(k)+tread}
.func ts(k) {tstrobe+k*tslot}

* Window drivers and strobes
* The include holds one row per slot k at the times above, written by
* scripts/ring_codes_windows.py (make ring-codes-windows).
.include $ROOT/benches/ring_codes_windows.sp

* Drivers
* The runs without the logic take arm and rst from the include and the trim from
* the deck. rst falls with arm, a clk cycle later than the logic drops it, and
* both return as the comparators fall, because edges that coincide cost the
* solver one burst of short steps in place of two (about 70 time points a slot
* at typ). Only the last run has the logic, because Icarus runs once in an
* ngspice process and cannot start again after a reset.
.param logic = 0
.if (logic == 0)
Vtie_rst rst_free rst_s 0
Vtie_arm arm_free arm_s 0
Vt3 t3_s 0 {k3*vdd}
Vt2 t2_s 0 {k2*vdd}
Vt1 t1_s 0 {k1*vdd}
Vt0 t0_s 0 {k0*vdd}
.else
.include $ROOT/benches/ring_logic.sp
.endif

.control
set num_threads=1
* The first run has no XSPICE device and keeps ngspice's trtol of 7; the
* conversions keep it too, where ngspice would cut it to 1 for the bridges. The
* ring's edge times moved 6 ps (0.005 LSB) from trtol 1 to 7 at typ.
set xtrtol=7
setplot const
set tmax = $&tmax

* Measure one LSB in a long window
* As ring_bins.sp: the ring period from the second to the fourth rise of
* ring_clk, in a window of 100 ns that opens as long after arm as in the
* conversions.
setplot const
alterparam win_0 = 100n
reset
let t_stop = topen0+80n
set t_stop = $&t_stop
save v(ring_clk) v(vddd_src)
tran 0.1n $t_stop 0 $tmax
rusage time
let th = 0.5*v(vddd_src)[0]
let t_a = -1
let t_b = -1
meas tran t_a when v(ring_clk)=$&th rise=2
meas tran t_b when v(ring_clk)=$&th rise=4
if (t_a lt 0)|(t_b le t_a)
  echo "error: the ring did not run in the long window"
  quit 1
end
let lsb_ns = 1e9*(t_b-t_a)/20
print lsb_ns
set lsb_ns = $&lsb_ns

* Boundaries sought
* Entry 0 is where code -1 begins, on the negative side, and entry c where code c
* begins, for c from 1 to 11. lo reads below the code and hi reads it or more,
* both as window magnitudes in LSB.
setplot const
let lsb_ns = $lsb_ns
let lsb = 1e-9*lsb_ns
let nbound = 12
let target = vector(nbound)
let target[0] = 1
let side = vector(nbound)*0+1
let side[0] = -1
let lo = vector(nbound)*0
let hi = vector(nbound)*0
let coarse = (vector(ncoarse)-3)/2
let k_zero = 3

* Windows of the longest run
let most = max(ncoarse, 2*nbound)

* Search without the logic
* Round 0 sweeps the coarse windows, and each later round converts the middle of
* every bracket. A code is the number of edges that ring_clk and the four taps
* made in the slot, which is the logic's decode wherever the ring froze cleanly.
let search_round = 0
while search_round le nround
  setplot const
  if search_round eq 0
    let plan = coarse
  else
    let plan = side*(lo+hi)/2
  end
  let nplan = length(plan)
  let k = 0
  while k lt nplan
    let win_now = plan[k]*lsb
    alterparam win_$&k = $&win_now
    let k = k+1
  end
  reset

  * Check that the window drivers hold a row for every window
  * window_rows comes from the drivers' include, and counts as 0 if it was not set.
  setplot const
  let rows = 0
  let rows = window_rows
  if rows lt most
    echo "error: the window drivers hold rows for $&rows windows, not $&most"
    quit 1
  end
  let t_stop = tstrobe+nplan*tslot
  set t_stop = $&t_stop
  save v(ring_clk) v(tap1) v(tap2) v(tap3) v(tap4) v(vddd_src)
  tran 0.1n $t_stop 0 $tmax
  rusage time
  set search_plot = $curplot

  * Count the edges in each slot
  let th = 0.5*v(vddd_src)[0]
  let n = length(time)
  let edges = (v(ring_clk)[1,n-1] gt th) ne (v(ring_clk)[0,n-2] gt th)
  let edges = edges+((v(tap1)[1,n-1] gt th) ne (v(tap1)[0,n-2] gt th))
  let edges = edges+((v(tap2)[1,n-1] gt th) ne (v(tap2)[0,n-2] gt th))
  let edges = edges+((v(tap3)[1,n-1] gt th) ne (v(tap3)[0,n-2] gt th))
  let edges = edges+((v(tap4)[1,n-1] gt th) ne (v(tap4)[0,n-2] gt th))
  let seen = vector(const.nplan)*0
  let k = 0
  while k lt const.nplan
    let t_from = const.topen0+k*const.tslot-20n
    let i_from = floor(mean(time lt t_from)*n+0.5)
    let i_to = floor(mean(time lt t_from+const.tread)*n+0.5)
    let seen[k] = floor(mean(edges[i_from,i_to-1])*(i_to-i_from)+0.5)
    let k = k+1
  end
  setplot const
  let seen = {$search_plot}.seen

  * Bracket each boundary from the sweep
  if search_round eq 0
    let k = 0
    while k lt ncoarse
      let w_now = coarse[k]
      let code_now = seen[k]
      echo "coarse: set_lsb $&w_now edges $&code_now"
      let k = k+1
    end
    if seen[k_zero] gt 0
      echo "error: the zero window made ring edges"
      quit 1
    end
    let b = 0
    while b lt nbound
      let k = k_zero
      let j = -1
      while (j lt 0)&(k ge 0)&(k lt ncoarse)
        if seen[k] ge target[b]
          let j = k
        end
        let k = k+side[b]
      end
      if j lt 0
        let code_now = target[b]*side[b]
        echo "error: no coarse window reached code $&code_now"
        quit 1
      end
      let hi[b] = abs(coarse[j])
      let lo[b] = abs(coarse[j-side[b]])
      let b = b+1
    end
  else
    let up = seen ge target
    let middle = (lo+hi)/2
    let hi = up*middle+(1-up)*hi
    let lo = up*lo+(1-up)*middle
  end
  let search_round = search_round+1
end
let b = 0
while b lt nbound
  let code_now = target[b]*side[b]
  let lo_now = lo[b]
  let hi_now = hi[b]
  echo "bracket: code $&code_now from $&lo_now to $&hi_now lsb"
  let b = b+1
end

* Plan the conversions
* The logic's boundary may then lie up to 3/8 of a bracket (17 ps at fast) from
* where the runs without the logic found it and still fall between the two
* windows.
setplot const
let step = hi[0]-lo[0]
let slots = 2*nbound
let plan = vector(slots)*0
let k = 0
while k lt slots
  let b = floor(k/2)
  let plan[k] = side[b]*(lo[b]-3*step/8+(k-2*b)*(hi[b]-lo[b]+3*step/4))
  let win_now = plan[k]*lsb
  alterparam win_$&k = $&win_now
  let k = k+1
end
let t_stop = tstrobe+slots*tslot
set t_stop = $&t_stop
alterparam logic = 1
reset

* Convert every window with the logic
save v(ring_clk) v(vddd_src) v(cmp_n) v(cmp_p) v(valid) v(overflow)
+ v(code_7) v(code_6) v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0)
tran 0.1n $t_stop 0 $tmax uic
rusage time

* Read every conversion
* The window is timed at the ring's own cmp_n and cmp_p (positive when cmp_n
* leads), and the code at the logic's bridge just before the next strobe, with
* overflow beside it.
let th = 0.5*v(vddd_src)[0]
let codev = (v(code_0) gt th)+2*(v(code_1) gt th)+4*(v(code_2) gt th)+8*(v(code_3) gt th)
let codev = codev+16*(v(code_4) gt th)+32*(v(code_5) gt th)+64*(v(code_6) gt th)-128*(v(code_7) gt th)
let overv = v(overflow) gt th
let n = length(time)
let hi = v(valid) gt th
let valids = floor(mean(hi[1,n-1] gt hi[0,n-2])*(n-1)+0.5)
let slots = const.slots
let w_lsb = vector(slots)*0
let code = vector(slots)*0
let mag = vector(slots)*0
let overflows = 0
let window_error_lsb = 0
let vn = v(cmp_n)
let vp = v(cmp_p)
* Each edge is found by counting the points below mid-supply from 2 ns before
* its set time, and interpolated between the two points around it (meas gives
* its time to 7 digits, 100 ps late in the run, which is 0.09 LSB).
let k = 0
while k lt slots
  let t_set = const.topen0+k*const.tslot
  let i = floor(mean(time lt t_set-2n)*n+0.5)
  let i = i+floor(mean((time ge t_set-2n)*(time lt t_set+3n)*(vn lt th))*n+0.5)-1
  if (vn[i] ge th)|(vn[i+1] lt th)
    echo "error: no cmp_n edge near its time in conversion $&k"
    quit 1
  end
  let t_n = time[i]+(th-vn[i])*(time[i+1]-time[i])/(vn[i+1]-vn[i])
  let w_set = const.plan[k]
  let t_set = t_set+w_set*const.lsb
  let i = floor(mean(time lt t_set-2n)*n+0.5)
  let i = i+floor(mean((time ge t_set-2n)*(time lt t_set+3n)*(vp lt th))*n+0.5)-1
  if (vp[i] ge th)|(vp[i+1] lt th)
    echo "error: no cmp_p edge near its time in conversion $&k"
    quit 1
  end
  let t_p = time[i]+(th-vp[i])*(time[i+1]-time[i])/(vp[i+1]-vp[i])
  let w_lsb[k] = (t_p-t_n)/const.lsb
  let window_error_lsb = max(window_error_lsb, abs(w_lsb[k]-w_set))
  let t_read = const.tstrobe+(k+1)*const.tslot-50n
  let i_read = floor(mean(time lt t_read)*n)
  let code[k] = codev[i_read]
  let mag[k] = abs(code[k])
  let overflows = overflows+overv[i_read]
  let w_now = w_lsb[k]
  let code_now = code[k]
  echo "window: set_lsb $&w_set lsb $&w_now code $&code_now"
  let k = k+1
end
if (valids ne slots)|(overflows gt 0)
  echo "error: $&valids conversions read of $&slots, $&overflows with overflow"
  quit 1
end

* Find each boundary between the windows on its side
* A code begins midway between the longest window on its side that read less
* and the shortest that read it or more. The two must lie no further apart than
* the two windows planned for it, or the boundary fell outside them.
let positive = const.plan gt 0
let size = abs(w_lsb)
let nbound = const.nbound
let begin = vector(nbound)*0
let gap = vector(nbound)*0
let b = 0
while b lt nbound
  let mine = (const.side[b] gt 0)*positive+(const.side[b] lt 0)*(1-positive)
  let below = mine*(mag lt const.target[b])
  let above = mine*(mag ge const.target[b])
  let w_below = vecmax(size*below-100*(1-below))
  let w_above = vecmin(size*above+100*(1-above))
  let begin[b] = (w_below+w_above)/2
  let gap[b] = w_above-w_below
  let code_now = const.target[b]*const.side[b]
  let begin_now = begin[b]
  let gap_now = gap[b]
  echo "boundary: code $&code_now begins lsb $&begin_now between windows $&gap_now lsb apart"
  if (w_below lt 0)|(w_above gt 99)|(gap[b] gt 1.75*const.step+0.01)
    echo "error: the windows around code $&code_now do not hold its boundary"
    quit 1
  end
  let b = b+1
end
let resolution_lsb = vecmax(gap)
let code1_begin_lsb = begin[1]
let code_m1_begin_lsb = begin[0]
let code0_width_lsb = code1_begin_lsb+code_m1_begin_lsb

* Widths of codes 1 to 10, one ring period
let width = begin[2,nbound-1]-begin[1,nbound-2]
let code_min_lsb = vecmin(width)
let code_max_lsb = vecmax(width)
let c = 1
while c lt nbound-1
  let width_now = width[c-1]
  echo "width: code $&c lsb $&width_now"
  let c = c+1
end

* Codes from 0 to cmax that no positive window read, longer windows on the same
* side that read smaller magnitudes, and codes of the wrong sign
let cmax = vecmax(mag*positive)
let missing_codes = 0
let c = 0
while c le cmax
  let missing_codes = missing_codes+(vecmax(positive*(mag eq c)) eq 0)
  let c = c+1
end
let reversals = 0
let k = 0
while k lt slots
  let same = (positive eq positive[k])
  let reversals = reversals+floor(mean(same*(size gt size[k])*(mag lt mag[k]))*slots+0.5)
  let k = k+1
end
let sign_errors = floor(mean((w_lsb gt 0.1)*(code lt 0)+(w_lsb lt -0.1)*(code gt 0))*slots+0.5)
print lsb_ns code1_begin_lsb code_m1_begin_lsb code0_width_lsb code_min_lsb code_max_lsb
print missing_codes reversals sign_errors cmax window_error_lsb resolution_lsb
.endc
.end
