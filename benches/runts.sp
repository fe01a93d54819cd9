Vettle ring runts, the close swept across the edges of n0

* A buffer that is cut while its trigger is mid-transition can put a runt on
* ring_clk. Both counters take a runt that crosses mid-supply twice, which is a
* whole ring period to the decode, so the code jumps by ten for a band of a few
* ps. The bench finds each edge of n0 in the window and sweeps the close
* across it in steps far finer than the band.

* Conversion timing
* As in ring_codes.sp, but each slot is 20 cycles of clk: the window opens
* 8.375 cycles after arm, where ib_ring has settled well within the 0.1 % that
* the coarse search and the sweep must share, and the code is read about 0.45
* us after the close, with the comparators falling 0.6 us after the open.
.param tclk = 125n
.param tslot = {20*tclk}
.param tlead = 2u
.param tstrobe = {tlead+tclk/4+2*tclk+27n}
.param tarm = {tstrobe-27n+6*tclk}
.param twait = {8.375*tclk}
.param thigh = 600n

* Sweep of the close
* nfine windows wstep apart, 30 ps in all, are centred on the rising edge's
* boundary wrise and as many on the falling edge's boundary wfall, both set by
* the search below and moved by rise_shift and fall_shift. The sweep found the
* rising edge 6 to 10 ps later than the search at typ and ss_bcs_lowv_hot on
* the ring of 677af1b and more than 12.5 ps later at typ on the matched ring,
* and the falling edge up to 10 ps earlier.
.param nfine = 61
.param rise_shift = 10p
.param fall_shift = -6p
.csparam rise_shift = {rise_shift}
.csparam fall_shift = {fall_shift}
.param wstep = 0.5p
.param wrise = 0
.param wfall = 0
.func wset(k) {k < nfine ? wrise+(k-(nfine-1)/2)*wstep : wfall+(k-nfine-(nfine-1)/2)*wstep}

* Largest step, as in ring_codes.sp
.param tmax = 50n

* The fixture's control waveforms for the search, one window of length tw
* that opens twait after arm, as in the sweep
.param topen = {200n+twait}
.param tw = 100n
.param tclose = {topen+tw}
.param tfree = {topen+2u}
.param k3 = 1 k2 = 0 k1 = 0 k0 = 0

.csparam tstrobe = {tstrobe}
.csparam tslot = {tslot}
.csparam topen = {topen}
.csparam topen0 = {tarm+twait}
.csparam nfine = {nfine}
.csparam wstep = {wstep}
.csparam tmax = {tmax}

.include $ROOT/benches/ring_supplies.sp
.include $ROOT/benches/ring_cells.sp

* Drivers
* The search takes the fixture's controls and runs without the logic, because
* Icarus runs once in an ngspice process. The sweep then runs with the logic.
.param logic = 0
.if (logic == 0)
.include $ROOT/benches/ring_controls.sp

* Load cmp_p and cmp_n with the logic's input cells, as in the sweep
xin_cmp_p l_cmp_p cmp_p vlog 0 sg13g2_buf_1
xin_cmp_n l_cmp_n cmp_n vlog 0 sg13g2_buf_1
.else
* Window drivers and strobes of slot k
.func tn(k) {tarm+twait+k*tslot}
.func tp(k) {tarm+twait+k*tslot+wset(k)}
.func ts(k) {tstrobe+k*tslot}
.include $ROOT/benches/runts_windows.sp
.include $ROOT/benches/ring_logic.sp
.endif

.control
set num_threads=1
* trtol 7 as in ring_codes.sp, for the search and the sweep alike
set xtrtol=7
save v(ring_clk) v(vddd_src) v(cmp_n) v(cmp_p)

* Settings kept in the constants plot, so that they outlive each run
setplot const
let slots = 2*nfine
let settle = 40n
let t_stop1 = topen+80n
let t_stop2 = tstrobe+slots*tslot
set t_stop1 = $&t_stop1
set t_stop2 = $&t_stop2
set tmax = $&tmax

* Measure one LSB and time n0's first edges in a long window
tran 0.1n $t_stop1 0 $tmax
rusage time
let th = 0.5*v(vddd_src)[0]
let t_open = -1
let t_a = -1
let t_b = -1
let t_rise = -1
let t_fall = -1
meas tran t_open when v(cmp_n)=$&th rise=1
meas tran t_a when v(ring_clk)=$&th rise=2
meas tran t_b when v(ring_clk)=$&th rise=4
meas tran t_rise when v(ring_clk)=$&th rise=1
meas tran t_fall when v(ring_clk)=$&th fall=1
if (t_open lt 0)|(t_a lt 0)|(t_b le t_a)|(t_rise le t_open)|(t_fall le t_rise)
  echo "error: the ring did not run in the long window"
  quit 1
end
let lsb_ns = 1e9*(t_b-t_a)/20
let rise_after_ns = 1e9*(t_rise-t_open)
let fall_after_ns = 1e9*(t_fall-t_open)
print lsb_ns rise_after_ns fall_after_ns
set lsb_ns = $&lsb_ns
set rise_after_ns = $&rise_after_ns
set fall_after_ns = $&fall_after_ns

* Bracket each edge of n0 between two windows
* A window closed before the open reads no edge of ring_clk, and one that ends
* where ring_clk rose in the long window has already taken that edge. Code 1
* must begin well inside 1.5 LSB, and the falling edge lies as far after the
* rising one as in the long window, to within the 0.1 LSB by which the reads
* of a rising and a falling node differ, so its bracket is 1 LSB wide.
setplot const
let lsb = 1e-9*$lsb_ns
let rise_after = 1e-9*$rise_after_ns
let fall_after = 1e-9*$fall_after_ns
let low = vector(2)
let high = vector(2)
let low[0] = 0.05*lsb
let high[0] = min(1.5*lsb, rise_after)
let found = vector(2)*0
let searches = 0

* Halve each bracket on the count of ring_clk's edges, frozen 40 ns after the close
* Each pass runs one window. The two ends are run first and must lie on either
* side of the edge, then the bracket is halved down to two sweep steps.
let edge = 0
let probe = -2
while edge lt 2
  if probe eq -2
    let w_try = low[edge]
  end
  if probe eq -1
    let w_try = high[edge]
  end
  if probe ge 0
    let w_try = (low[edge]+high[edge])/2
  end
  alterparam tw = $&w_try
  reset
  let t_stop = topen+w_try+settle
  set t_stop = $&t_stop
  tran 0.1n $t_stop 0 $tmax
  let th = 0.5*v(vddd_src)[0]
  let n = length(time)
  let hi = v(ring_clk) gt th
  let after = time gt const.topen-1n
  let edges = floor(mean(abs(hi[1,n-1]-hi[0,n-2])*after[1,n-1])*(n-1)+0.5)
  set edges = $&edges
  setplot const
  destroy all
  let edges = $edges
  let searches = searches+1
  let w_lsb = w_try/lsb
  let target = edge+1
  echo "search: edge $&target window_lsb $&w_lsb ring_clk_edges $&edges"
  if probe eq -2
    if edges ge target
      echo "error: a window of $&w_lsb LSB already took edge $&target of ring_clk"
      quit 1
    end
  end
  if probe eq -1
    if edges lt target
      echo "error: a window of $&w_lsb LSB has not taken edge $&target of ring_clk"
      quit 1
    end
  end
  if probe ge 0
    if edges ge target
      let high[edge] = w_try
    else
      let low[edge] = w_try
    end
  end
  let probe = probe+1
  if high[edge]-low[edge] le 2*const.wstep
    let found[edge] = (low[edge]+high[edge])/2
    if edge eq 0
      let low[1] = found[0]+fall_after-rise_after-0.5*lsb
      let high[1] = low[1]+lsb
    end
    let edge = edge+1
    let probe = -2
  end
end
let rise_search_lsb = found[0]/lsb
let fall_search_lsb = found[1]/lsb
print searches rise_search_lsb fall_search_lsb

* Sweep the close across both edges with the logic
setplot const
let wrise_v = found[0]+rise_shift
let wfall_v = found[1]+fall_shift
alterparam wrise = $&wrise_v
alterparam wfall = $&wfall_v
alterparam logic = 1
reset

* Check that the window drivers hold a row for every conversion
* window_rows comes from the drivers' include, which only the sweep reads, so it
* is checked here and counts as 0 if the include did not set it.
setplot const
let rows = 0
let rows = window_rows
if rows lt slots
  echo "error: the window drivers hold rows for $&rows conversions, not $&slots"
  quit 1
end
save v(ring_clk) v(vddd_src) v(cmp_n) v(cmp_p) v(valid) v(overflow)
+ v(code_7) v(code_6) v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0)
tran 0.1n $t_stop2 0 $tmax uic
rusage time

* Read every conversion
* The window is timed at the ring's own cmp_n and cmp_p, each edge interpolated
* between the two points around mid-supply as in ring_codes.sp, and the code is
* read at the logic's bridge just before the next strobe.
let th = 0.5*v(vddd_src)[0]
let codev = (v(code_0) gt th)+2*(v(code_1) gt th)+4*(v(code_2) gt th)+8*(v(code_3) gt th)
let codev = codev+16*(v(code_4) gt th)+32*(v(code_5) gt th)+64*(v(code_6) gt th)-128*(v(code_7) gt th)
let overv = v(overflow) gt th
let n = length(time)
let hi = v(valid) gt th
let valids = floor(mean(hi[1,n-1] gt hi[0,n-2])*(n-1)+0.5)
let slots = const.slots
let nfine = const.nfine
let w_ps = vector(slots)*0
let code = vector(slots)*0
let overflows = 0
let window_error_ps = 0
let vn = v(cmp_n)
let vp = v(cmp_p)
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
  let g = floor(k/nfine)
  let w_set = (1-g)*const.wrise_v+g*const.wfall_v+(k-g*nfine-(nfine-1)/2)*const.wstep
  let t_set = t_set+w_set
  let i = floor(mean(time lt t_set-2n)*n+0.5)
  let i = i+floor(mean((time ge t_set-2n)*(time lt t_set+3n)*(vp lt th))*n+0.5)-1
  if (vp[i] ge th)|(vp[i+1] lt th)
    echo "error: no cmp_p edge near its time in conversion $&k"
    quit 1
  end
  let t_p = time[i]+(th-vp[i])*(time[i+1]-time[i])/(vp[i+1]-vp[i])
  let w_ps[k] = 1e12*(t_p-t_n)
  let window_error_ps = max(window_error_ps, abs(w_ps[k]-1e12*w_set))
  let t_read = const.tstrobe+(k+1)*const.tslot-50n
  let i_read = floor(mean(time lt t_read)*n)
  let code[k] = codev[i_read]
  let overflows = overflows+overv[i_read]
  let w_set_lsb = w_set/const.lsb
  let w_now = w_ps[k]
  let code_now = code[k]
  echo "sweep: set_lsb $&w_set_lsb window_ps $&w_now code $&code_now"
  let k = k+1
end
if (valids ne slots)|(overflows gt 0)
  echo "error: $&valids conversions read of $&slots, $&overflows with overflow"
  quit 1
end

* Judge each sweep
* Each must begin on the code below its edge and end on the code above it. A
* conversion that reads more than one code from both of those is a double
* count, and a step of more than one code between neighbouring windows a jump.
let double_counts = 0
let jumps = 0
let boundary_lsb = vector(2)*0
let reach_ps = vector(2)*0
let g = 0
while g lt 2
  let k0 = g*nfine
  let k1 = k0+nfine-1
  let below = code[k0]
  let above = code[k1]
  if above ne below+1
    echo "error: sweep $&g reads $&below to $&above, not across one edge"
    quit 1
  end
  let last_below = -1
  let first_above = -1
  let k = k0
  while k le k1
    let double_counts = double_counts+(abs(code[k]-below) gt 1)*(abs(code[k]-above) gt 1)
    if k gt k0
      let jumps = jumps+(abs(code[k]-code[k-1]) gt 1)
    end
    if code[k] eq below
      let last_below = k
    end
    if (code[k] eq above)&(first_above lt 0)
      let first_above = k
    end
    let k = k+1
  end
  let boundary_lsb[g] = 1e-12*(w_ps[last_below]+w_ps[first_above])/2/const.lsb
  let codes_low = vecmin(code[k0,k1])
  let codes_high = vecmax(code[k0,k1])
  let span_ps = w_ps[k1]-w_ps[k0]
  let reach_ps[g] = min(1e12*boundary_lsb[g]*const.lsb-w_ps[k0], w_ps[k1]-1e12*boundary_lsb[g]*const.lsb)
  echo "sweep $&g: codes $&below to $&above, read $&codes_low to $&codes_high, span_ps $&span_ps"
  let g = g+1
end

* Report
let lsb_ns = const.lsb*1e9
let step_ps = 1e12*const.wstep
let windows = slots
let rise_boundary_lsb = boundary_lsb[0]
let fall_boundary_lsb = boundary_lsb[1]
let rise_span_ps = w_ps[nfine-1]-w_ps[0]
let fall_span_ps = w_ps[slots-1]-w_ps[nfine]
let rise_reach_ps = reach_ps[0]
let fall_reach_ps = reach_ps[1]
let rise_codes_high = vecmax(code[0,nfine-1])
let fall_codes_high = vecmax(code[nfine,slots-1])
print lsb_ns step_ps windows rise_boundary_lsb fall_boundary_lsb rise_span_ps fall_span_ps rise_reach_ps fall_reach_ps
print rise_codes_high fall_codes_high jumps window_error_ps double_counts
.endc
.end
