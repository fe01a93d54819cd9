* Ring steps of one period
* Control-section lines shared by ring.sp and ring_match.sp. The including deck
* has run the transient, saved xring.read0 to xring.read4, and set th, t_open,
* t_a (a rise of xring.read0 inside the window) and period, and gets steps,
* step_spread_pct and order_ok.

* Time the ten transitions of one period where the buffers decide
* read0 to read4 follow the stage nodes through each buffer's trigger, which is
* what the cut freezes. The buffer's second stage delays rising and falling
* outputs by different amounts, which moves no code.
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let t5 = -1
let t6 = -1
let t7 = -1
let t8 = -1
let t9 = -1
meas tran t1 when v(xring.read1)=$&th fall=1 td=$&t_a
meas tran t2 when v(xring.read2)=$&th rise=1 td=$&t_a
meas tran t3 when v(xring.read3)=$&th fall=1 td=$&t_a
meas tran t4 when v(xring.read4)=$&th rise=1 td=$&t_a
meas tran t5 when v(xring.read0)=$&th fall=1 td=$&t_a
meas tran t6 when v(xring.read1)=$&th rise=1 td=$&t5
meas tran t7 when v(xring.read2)=$&th fall=1 td=$&t5
meas tran t8 when v(xring.read3)=$&th rise=1 td=$&t5
meas tran t9 when v(xring.read4)=$&th fall=1 td=$&t5
let t_next = t_a+period
let steps = vector(10)
let steps[0] = t1-t_a
let steps[1] = t2-t1
let steps[2] = t3-t2
let steps[3] = t4-t3
let steps[4] = t5-t4
let steps[5] = t6-t5
let steps[6] = t7-t6
let steps[7] = t8-t7
let steps[8] = t9-t8
let steps[9] = t_next-t9
let step_spread_pct = 100*(vecmax(steps)-vecmin(steps))/mean(steps)

* Check that n0 moves first on release and the others follow in turn
* Each is timed from the window's start, since a run started from zero can
* cross mid-supply on its first steps.
let r0 = -1
let r1 = -1
let r2 = -1
let r3 = -1
let r4 = -1
meas tran r0 when v(xring.read0)=$&th rise=1 td=$&t_open
meas tran r1 when v(xring.read1)=$&th fall=1 td=$&t_open
meas tran r2 when v(xring.read2)=$&th rise=1 td=$&t_open
meas tran r3 when v(xring.read3)=$&th fall=1 td=$&t_open
meas tran r4 when v(xring.read4)=$&th rise=1 td=$&t_open
let first_ok = (r0 gt t_open)*(r1 gt r0)*(r2 gt r1)*(r3 gt r2)*(r4 gt r3)
let order_ok = (vecmin(steps) gt 0)*(t1 gt 0)*(t6 gt 0)*(t_a gt 0)*(period gt 0)*first_ok
