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

* Window schedule
* cmp_n opens the window twait after arm in every slot, and cmp_p closes it
* w0 + k*dw after that in slot k, so the window steps by dw from one conversion
* to the next, with cmp_p first while it is negative. The first run measures
* the LSB, and the control section then sets w0 to -nneg/4 LSB and dw to a
* quarter LSB. nneg reaches 4 LSB on the negative side, because code 1 began
* near 3 LSB at slow and ss_bcs_lowv_hot before the ring's close was timed on
* its replica.
.param w0 = 0
.param dw = 0
.param nneg = 16
.param npos = 80

* Largest step
* Steps are set by the truncation error wherever the ring or a cell moves; the
* ring's edge times agreed to 1 ps with largest steps of 0.5, 10 and 50 ns at
* typ, and a smaller one only slows the idle time between windows.
.param tmax = 50n

* The fixture's control waveforms for the first run, which measures the LSB
.param topen = {200n+twait}
.param tclose = {topen+100n}
.param tfree = {tclose+1u}
.param k3 = 1 k2 = 0 k1 = 0 k0 = 0

.csparam tstrobe = {tstrobe}
.csparam tslot = {tslot}
.csparam nneg = {nneg}
.csparam npos = {npos}
.csparam topen = {topen}
.csparam topen0 = {tarm+twait}
.csparam tmax = {tmax}

.include $ROOT/benches/ring_supplies.sp
.include $ROOT/benches/ring_cells.sp

* Drivers
* The first run takes the fixture's fixed controls and one long window. The
* conversions then run with the logic, which the first run leaves out, because
* Icarus runs once in an ngspice process and cannot start again after a reset.
.param logic = 0
.if (logic == 0)
.include $ROOT/benches/ring_controls.sp
.else
* Window times of slot k, for the window drivers in the logic's include
.func tn(k) {tarm+twait+k*tslot}
.func tp(k) {tarm+twait+w0+k*(tslot+dw)}
.func ts(k) {tstrobe+k*tslot}
.include $ROOT/benches/ring_logic.sp
.endif

.control
set num_threads=1
* The first run has no XSPICE device and keeps ngspice's trtol of 7; the
* conversions keep it too, where ngspice would cut it to 1 for the bridges. The
* ring's edge times moved 6 ps (0.005 LSB) from trtol 1 to 7 at typ.
set xtrtol=7
save v(ring_clk) v(vddd_src)

* Schedule settings, kept in the constants plot so that they outlive each run
setplot const
let slots = nneg+1+npos
let t_stop1 = topen+80n
let t_stop2 = tstrobe+slots*tslot
set t_stop1 = $&t_stop1
set t_stop2 = $&t_stop2
set tmax = $&tmax

* Measure one LSB in a long window
* As ring_bins.sp: the ring period from the second to the fourth rise of
* ring_clk, with the window as long after arm as in the conversions.
tran 0.1n $t_stop1 0 $tmax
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

* Set the schedule from it
* nneg windows with cmp_p first from nneg/4 LSB down, zero, then npos windows
* with cmp_n first, in quarter-LSB steps.
setplot const
let lsb_ns = $lsb_ns
let lsb = 1e-9*lsb_ns
let dwv = lsb/4
let w0v = -nneg*dwv
alterparam dw = $&dwv
alterparam w0 = $&w0v
alterparam logic = 1
reset

* Check that the window drivers hold a row for every conversion
* window_rows comes from the drivers' include, which only the conversions read,
* so it is checked here and counts as 0 if the include did not set it.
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
let kz = const.nneg
let k_last = slots-1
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
  let t_set = t_set+const.w0v+k*const.dwv
  let i = floor(mean(time lt t_set-2n)*n+0.5)
  let i = i+floor(mean((time ge t_set-2n)*(time lt t_set+3n)*(vp lt th))*n+0.5)-1
  if (vp[i] ge th)|(vp[i+1] lt th)
    echo "error: no cmp_p edge near its time in conversion $&k"
    quit 1
  end
  let t_p = time[i]+(th-vp[i])*(time[i+1]-time[i])/(vp[i+1]-vp[i])
  let w_set = (k-kz)/4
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

* Find each code's first window on the positive side
* Code c begins midway between the last window that read below c and the
* first that read c or more, so a code that is never read has no width.
let cmax = vecmax(mag[kz,k_last])
if (mag[kz] gt 0)|(cmax lt 2)
  echo "error: the positive sweep does not hold code 1 whole"
  quit 1
end
let begin = vector(cmax+1)*0
let c = 1
while c le cmax
  let k = kz
  let j = -1
  while j lt 0
    if mag[k] ge c
      let j = k
    end
    let k = k+1
  end
  let begin[c] = (w_lsb[j-1]+w_lsb[j])/2
  let c = c+1
end
let code1_begin_lsb = begin[1]

* Find where code -1 begins on the negative side
let k = kz-1
let j = -1
while (j lt 0)&(k ge 0)
  if mag[k] ge 1
    let j = k
  end
  let k = k-1
end
if j lt 0
  echo "error: no window on the negative side read code -1"
  quit 1
end
let code_m1_begin_lsb = -(w_lsb[j]+w_lsb[j+1])/2
let code0_width_lsb = code1_begin_lsb+code_m1_begin_lsb

* Widths of the codes wholly inside the positive sweep, 1 to cmax-1
let width = begin[2,cmax]-begin[1,cmax-1]
let code_min_lsb = vecmin(width)
let code_max_lsb = vecmax(width)
let c = 1
while c lt cmax
  let width_now = width[c-1]
  echo "width: code $&c lsb $&width_now"
  let c = c+1
end

* Codes from 0 to cmax that no positive window read, longer windows that read
* smaller magnitudes on either side, and codes of the wrong sign
let missing_codes = 0
let c = 0
while c le cmax
  let missing_codes = missing_codes+(vecmax(mag[kz,k_last] eq c) eq 0)
  let c = c+1
end
let reversals = mean(mag[kz+1,k_last] lt mag[kz,k_last-1])*(k_last-kz)
let reversals = floor(reversals+mean(mag[0,kz-1] lt mag[1,kz])*kz+0.5)
let sign_errors = floor(mean((w_lsb gt 0.1)*(code lt 0)+(w_lsb lt -0.1)*(code gt 0))*slots+0.5)
print lsb_ns code1_begin_lsb code_m1_begin_lsb code0_width_lsb code_min_lsb code_max_lsb
print missing_codes reversals sign_errors cmax window_error_lsb
.endc
.end
