Vettle transfer, coarse range, -16 to +16 fF
.include $ROOT/circuits/vettle.sp
.include $ROOT/benches/logic_cosim.sp

* Conversion timing
* One settling conversion at -16 fF, then nine steps of 4 fF from -16 to +16 fF
.param first_strobe=4.037u period=8u reset_release=3u fine=0
.param vdd=1.2

* Sensor, proof mass at vssa
* C_p = 262 fF + 2 fF for each closed step and C_n = 278 fF - 2 fF for each, so dC runs from
* -16 to +16 fF.
.include $ROOT/benches/sensor_step.sp
cpos inp vssa 262f
cneg inn vssa 262f
xpos_1 inp vssa sensor_step time_switch={first_strobe + 2*period} closing=1 step=2f
xpos_2 inp vssa sensor_step time_switch={first_strobe + 3*period} closing=1 step=2f
xpos_3 inp vssa sensor_step time_switch={first_strobe + 4*period} closing=1 step=2f
xpos_4 inp vssa sensor_step time_switch={first_strobe + 5*period} closing=1 step=2f
xpos_5 inp vssa sensor_step time_switch={first_strobe + 6*period} closing=1 step=2f
xpos_6 inp vssa sensor_step time_switch={first_strobe + 7*period} closing=1 step=2f
xpos_7 inp vssa sensor_step time_switch={first_strobe + 8*period} closing=1 step=2f
xpos_8 inp vssa sensor_step time_switch={first_strobe + 9*period} closing=1 step=2f
xneg_1 inn vssa sensor_step time_switch={first_strobe + 2*period} closing=0 step=2f
xneg_2 inn vssa sensor_step time_switch={first_strobe + 3*period} closing=0 step=2f
xneg_3 inn vssa sensor_step time_switch={first_strobe + 4*period} closing=0 step=2f
xneg_4 inn vssa sensor_step time_switch={first_strobe + 5*period} closing=0 step=2f
xneg_5 inn vssa sensor_step time_switch={first_strobe + 6*period} closing=0 step=2f
xneg_6 inn vssa sensor_step time_switch={first_strobe + 7*period} closing=0 step=2f
xneg_7 inn vssa sensor_step time_switch={first_strobe + 8*period} closing=0 step=2f
xneg_8 inn vssa sensor_step time_switch={first_strobe + 9*period} closing=0 step=2f

.include $ROOT/benches/channel_pins.sp

.control
set num_threads=1
.include $ROOT/benches/channel_transient.sp
save v(code_7) v(code_6) v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0) v(overflow) v(vddd) v(valid)
tran 5n 84u 0 $channel_step

* Decode the pins
let half = v(vddd)/2
let codev = (v(code_0) gt half) + 2*(v(code_1) gt half) + 4*(v(code_2) gt half) + 8*(v(code_3) gt half)
let codev = codev + 16*(v(code_4) gt half) + 32*(v(code_5) gt half) + 64*(v(code_6) gt half) - 128*(v(code_7) gt half)
let overv = v(overflow) gt half

* Read each code just before the next strobe
meas tran code_m16 find codev at=19.837u
meas tran code_m12 find codev at=27.837u
meas tran code_m8 find codev at=35.837u
meas tran code_m4 find codev at=43.837u
meas tran code_0 find codev at=51.837u
meas tran code_p4 find codev at=59.837u
meas tran code_p8 find codev at=67.837u
meas tran code_p12 find codev at=75.837u
meas tran code_p16 find codev at=83.837u

* Count conversions that flagged overflow
let overflows = 0
meas tran overflow_m16 find overv at=19.837u
let overflows = overflows + overflow_m16
meas tran overflow_m12 find overv at=27.837u
let overflows = overflows + overflow_m12
meas tran overflow_m8 find overv at=35.837u
let overflows = overflows + overflow_m8
meas tran overflow_m4 find overv at=43.837u
let overflows = overflows + overflow_m4
meas tran overflow_0 find overv at=51.837u
let overflows = overflows + overflow_0
meas tran overflow_p4 find overv at=59.837u
let overflows = overflows + overflow_p4
meas tran overflow_p8 find overv at=67.837u
let overflows = overflows + overflow_p8
meas tran overflow_p12 find overv at=75.837u
let overflows = overflows + overflow_p12
meas tran overflow_p16 find overv at=83.837u
let overflows = overflows + overflow_p16

* Score the sweep
let codes = vector(9)
let codes[0] = code_m16
let codes[1] = code_m12
let codes[2] = code_m8
let codes[3] = code_m4
let codes[4] = code_0
let codes[5] = code_p4
let codes[6] = code_p8
let codes[7] = code_p12
let codes[8] = code_p16
let ideal = (vector(9) - 4) * 10
let errors = abs(codes - ideal)
let judged = vector(5)
let judged[0] = errors[0]
let judged[1] = errors[2]
let judged[2] = errors[4]
let judged[3] = errors[6]
let judged[4] = errors[8]
let code_error_max = vecmax(judged)
let sign_errors = 0
let monotonic_violations = 0
let step = 0
while step lt 9
 if step lt 4
 let sign_errors = sign_errors + (codes[step] ge 0)
 end
 if step gt 4
 let sign_errors = sign_errors + (codes[step] le 0)
 end
 if step gt 0
 let monotonic_violations = monotonic_violations + (codes[step] le codes[step - 1])
 end
 let step = step + 1
end
let ends = vector(2)
let ends[0] = abs(code_m16)
let ends[1] = abs(code_p16)
let full_scale_min = vecmin(ends)
let full_scale_max = vecmax(ends)

print overflows code_error_max sign_errors monotonic_violations full_scale_min full_scale_max
.endc
.end
