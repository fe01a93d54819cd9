Vettle drawn core, systematic zero-g offset
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/start_driver.sp

* Conversion settings
* Each conversion is a transient of its own. rst holds both nodes at 0 V until 1 us and start
* rises 0.25 us later.
.param vdd=1.08 dcap=0 fine=0

.include $ROOT/benches/core_fixture.sp

.control
set num_threads=1
save v(cmp_p) v(cmp_n) v(vref)

* Convert 0 fF, coarse
tran 5n 4.5u
meas tran tn_coarse0 when v(cmp_n)=v(vref) rise=1 td=1.25u
meas tran tp_coarse0 when v(cmp_p)=v(vref) rise=1 td=1.25u
let crossing = 1e9*(tp_coarse0 - 1.25e-6)
set tp_coarse0_ns = "$&crossing"
let crossing = 1e9*(tn_coarse0 - 1.25e-6)
set tn_coarse0_ns = "$&crossing"

* Convert +8 fF, coarse
alterparam dcap=8f
reset
tran 5n 4.5u
meas tran tn_coarse8 when v(cmp_n)=v(vref) rise=1 td=1.25u
meas tran tp_coarse8 when v(cmp_p)=v(vref) rise=1 td=1.25u
let crossing = 1e9*(tp_coarse8 - 1.25e-6)
set tp_coarse8_ns = "$&crossing"
let crossing = 1e9*(tn_coarse8 - 1.25e-6)
set tn_coarse8_ns = "$&crossing"

* Convert 0 fF, fine
alterparam dcap=0
alterparam fine=1
reset
tran 5n 7u
meas tran tn_fine0 when v(cmp_n)=v(vref) rise=1 td=1.25u
meas tran tp_fine0 when v(cmp_p)=v(vref) rise=1 td=1.25u
let crossing = 1e9*(tp_fine0 - 1.25e-6)
set tp_fine0_ns = "$&crossing"
let crossing = 1e9*(tn_fine0 - 1.25e-6)
set tn_fine0_ns = "$&crossing"

* Convert +8 fF, fine
alterparam dcap=8f
reset
tran 5n 7u
meas tran tn_fine8 when v(cmp_n)=v(vref) rise=1 td=1.25u
meas tran tp_fine8 when v(cmp_p)=v(vref) rise=1 td=1.25u
let crossing = 1e9*(tp_fine8 - 1.25e-6)
set tp_fine8_ns = "$&crossing"
let crossing = 1e9*(tn_fine8 - 1.25e-6)
set tn_fine8_ns = "$&crossing"

* Keep the crossings across plots
* Each conversion stores its crossings as it ends. A crossing that failed leaves its name
* unset, so the let that reads it stops the run.
let tp_coarse0_ns = $tp_coarse0_ns
let tn_coarse0_ns = $tn_coarse0_ns
let tp_coarse8_ns = $tp_coarse8_ns
let tn_coarse8_ns = $tn_coarse8_ns
let tp_fine0_ns = $tp_fine0_ns
let tn_fine0_ns = $tn_fine0_ns
let tp_fine8_ns = $tp_fine8_ns
let tn_fine8_ns = $tn_fine8_ns

* Form the offsets from the windows at 0 and +8 fF
let window_coarse0_ns = tp_coarse0_ns - tn_coarse0_ns
let window_coarse8_ns = tp_coarse8_ns - tn_coarse8_ns
let window_fine0_ns = tp_fine0_ns - tn_fine0_ns
let window_fine8_ns = tp_fine8_ns - tn_fine8_ns
let gain_coarse_ns_per_ff = (window_coarse8_ns - window_coarse0_ns)/8
let gain_fine_ns_per_ff = (window_fine8_ns - window_fine0_ns)/8
let offset_coarse_ff = window_coarse0_ns/gain_coarse_ns_per_ff
let offset_fine_ff = window_fine0_ns/gain_fine_ns_per_ff
let offset_abs_max_ff = max(abs(offset_coarse_ff), abs(offset_fine_ff))
print tp_coarse0_ns tn_coarse0_ns tp_coarse8_ns tn_coarse8_ns
print tp_fine0_ns tn_fine0_ns tp_fine8_ns tn_fine8_ns
print gain_coarse_ns_per_ff gain_fine_ns_per_ff
print offset_coarse_ff offset_fine_ff offset_abs_max_ff
.endc
