Vettle zero-g offset, bridge and comparators

* Conversion settings
* Each conversion is a transient of its own, so the mismatch sample stays the same. rst holds
* both nodes at 0 V until 1 us and start rises 0.25 us later.
.param vdd=1.08 dcap=0 fine=0

.include $ROOT/benches/core_fixture.sp

.control
set num_threads=1
save v(cmp_p) v(cmp_n) v(vref) v(xcore.vref_p)

* Convert 0 fF, coarse
tran 5n 4.5u
meas tran tn_coarse0 when v(cmp_n)=v(vref) rise=1 td=1.25u
meas tran tp_coarse0 when v(cmp_p)=v(vref) rise=1 td=1.25u
let window = 1e9*(tp_coarse0 - tn_coarse0)
set dt_coarse0 = "$&window"

* Convert +8 fF, coarse
alterparam dcap=8f
reset
tran 5n 4.5u
meas tran tn_coarse8 when v(cmp_n)=v(vref) rise=1 td=1.25u
meas tran tp_coarse8 when v(cmp_p)=v(vref) rise=1 td=1.25u
meas tran vref_p_coarse find v(xcore.vref_p) at=$&tn_coarse8
meas tran vref_p_coarse_max max v(xcore.vref_p) from=$&tn_coarse8 to=$&tp_coarse8
meas tran vref_p_coarse_min min v(xcore.vref_p) from=$&tn_coarse8 to=$&tp_coarse8
let window = 1e9*(tp_coarse8 - tn_coarse8)
let kick = 1e3*max(vref_p_coarse_max - vref_p_coarse, vref_p_coarse - vref_p_coarse_min)
set dt_coarse8 = "$&window"
set kick_coarse = "$&kick"

* Convert 0 fF, fine
alterparam dcap=0
alterparam fine=1
reset
tran 5n 7u
meas tran tn_fine0 when v(cmp_n)=v(vref) rise=1 td=1.25u
meas tran tp_fine0 when v(cmp_p)=v(vref) rise=1 td=1.25u
let window = 1e9*(tp_fine0 - tn_fine0)
set dt_fine0 = "$&window"

* Convert +8 fF, fine
alterparam dcap=8f
reset
tran 5n 7u
meas tran tn_fine8 when v(cmp_n)=v(vref) rise=1 td=1.25u
meas tran tp_fine8 when v(cmp_p)=v(vref) rise=1 td=1.25u
meas tran vref_p_fine find v(xcore.vref_p) at=$&tn_fine8
meas tran vref_p_fine_max max v(xcore.vref_p) from=$&tn_fine8 to=$&tp_fine8
meas tran vref_p_fine_min min v(xcore.vref_p) from=$&tn_fine8 to=$&tp_fine8
let window = 1e9*(tp_fine8 - tn_fine8)
let kick = 1e3*max(vref_p_fine_max - vref_p_fine, vref_p_fine - vref_p_fine_min)
set dt_fine8 = "$&window"
set kick_fine = "$&kick"

* Form the offsets
* The kick is the excursion of comp_p's filtered vref between the two output edges of a
* +8 fF conversion. It includes comp_p's own kickback, which makes it an upper bound.
let dt_coarse0_ns = $dt_coarse0
let dt_coarse8_ns = $dt_coarse8
let dt_fine0_ns = $dt_fine0
let dt_fine8_ns = $dt_fine8
let offset_coarse_ff = 8*dt_coarse0_ns/(dt_coarse8_ns - dt_coarse0_ns)
let offset_fine_ff = 8*dt_fine0_ns/(dt_fine8_ns - dt_fine0_ns)
let within_coarse = abs(offset_coarse_ff) le 6
let within_fine = abs(offset_fine_ff) le 6
let kick_mv = max($kick_coarse, $kick_fine)
print dt_coarse0_ns dt_coarse8_ns dt_fine0_ns dt_fine8_ns
print offset_coarse_ff offset_fine_ff within_coarse within_fine kick_mv
.endc
