Vettle conversion cycle, fine range, +8 fF
.include $ROOT/circuits/vettle.sp
.include $ROOT/benches/logic_cosim.sp

* Conversion timing
* One settling conversion, then the measured one.
.param first_strobe=4.037u period=8u reset_release=3u fine=1
.param vdd=1.2

* Sensor at +8 fF, proof mass at vssa
cpos inp vssa 274f
cneg inn vssa 266f

.include $ROOT/benches/channel_pins.sp

.control
set num_threads=1
.include $ROOT/benches/channel_transient.sp
save v(xchannel.cmp_p) v(xchannel.cmp_n) v(inp) v(inn) v(strobe) v(valid) v(overflow) v(vddd)
+ v(code_7) v(code_6) v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0)
tran 5n 20u 0 $channel_step

* Find the measured conversion
let half = v(vddd)/2
let strobe_level = v(strobe)/(v(vddd) + 1u)
let cmp_n_level = v(xchannel.cmp_n)/(v(vddd) + 1u)
let cmp_p_level = v(xchannel.cmp_p)/(v(vddd) + 1u)
let valid_level = v(valid)/(v(vddd) + 1u)
meas tran strobe_at when strobe_level=0.5 rise=2
meas tran fired_n when cmp_n_level=0.5 rise=1 from=12.200u
meas tran fired_p when cmp_p_level=0.5 rise=1 from=12.200u
meas tran valid_at when valid_level=0.5 rise=1 from=12.200u
meas tran overflow_after find v(overflow) at=19.900u

* Read its code
let codev = (v(code_0) gt half) + 2*(v(code_1) gt half) + 4*(v(code_2) gt half) + 8*(v(code_3) gt half)
let codev = codev + 16*(v(code_4) gt half) + 32*(v(code_5) gt half) + 64*(v(code_6) gt half) - 128*(v(code_7) gt half)
meas tran code_fine find codev at=19.900u

* Judge the conversion before timing it
* The 7 us timeout bounds strobe to reset for any crossing time, so a cycle counts
* only when both comparators fired in time, valid came with overflow low and the
* code lies near the ideal 40.
let timeout_at = strobe_at + 7u
let converted = (fired_n lt timeout_at) * (fired_p lt timeout_at) * (valid_at lt timeout_at + 0.5u)
let converted = converted * (overflow_after lt 0.1) * (code_fine ge 28) * (code_fine le 52)
print converted
if converted gt 0
 meas tran reset_p when v(inp)=0.01 fall=1 from=$&valid_at
 meas tran reset_n when v(inn)=0.01 fall=1 from=$&valid_at
 let reset_done = reset_p
 if reset_n gt reset_p
 let reset_done = reset_n
 end
 let cycle_us = (reset_done - strobe_at) * 1e6
 print cycle_us
end
.endc
.end
