Vettle phases, coarse range, +6.0 to +7.6 fF one LSB apart
.include $ROOT/circuits/vettle.sp
.include $ROOT/benches/logic_cosim.sp

* Conversion timing
* One settling conversion at +6.0 fF, then five conversions from +6.0 to +7.6 fF in steps
* of 0.4 fF (ideal 15 to 19), one for each latched ring phase.
.param first_strobe=4.037u period=8u reset_release=3u fine=0
.param vdd=1.2

* Sensor, proof mass at vssa
* C_p = 273 fF and C_n = 267 fF give +6.0 fF, and each 0.4 fF step joins C_p.
.include $ROOT/benches/sensor_step.sp
cpos inp vssa 273f
cneg inn vssa 267f
xpos_1 inp vssa sensor_step time_switch={first_strobe + 2*period} closing=1 step=0.4f
xpos_2 inp vssa sensor_step time_switch={first_strobe + 3*period} closing=1 step=0.4f
xpos_3 inp vssa sensor_step time_switch={first_strobe + 4*period} closing=1 step=0.4f
xpos_4 inp vssa sensor_step time_switch={first_strobe + 5*period} closing=1 step=0.4f

.include $ROOT/benches/channel_pins.sp

.control
set num_threads=1
.include $ROOT/benches/channel_transient.sp
save v(code_7) v(code_6) v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0) v(overflow) v(vddd)
tran 5n 52u 0 $channel_step

* Decode the pins
let half = v(vddd)/2
let codev = (v(code_0) gt half) + 2*(v(code_1) gt half) + 4*(v(code_2) gt half) + 8*(v(code_3) gt half)
let codev = codev + 16*(v(code_4) gt half) + 32*(v(code_5) gt half) + 64*(v(code_6) gt half) - 128*(v(code_7) gt half)
let overv = v(overflow) gt half

* Read each code just before the next strobe
meas tran code_p6_0 find codev at=19.837u
meas tran code_p6_4 find codev at=27.837u
meas tran code_p6_8 find codev at=35.837u
meas tran code_p7_2 find codev at=43.837u
meas tran code_p7_6 find codev at=51.837u
let overflows = 0
meas tran overflow_p6_0 find overv at=19.837u
let overflows = overflows + overflow_p6_0
meas tran overflow_p6_4 find overv at=27.837u
let overflows = overflows + overflow_p6_4
meas tran overflow_p6_8 find overv at=35.837u
let overflows = overflows + overflow_p6_8
meas tran overflow_p7_2 find overv at=43.837u
let overflows = overflows + overflow_p7_2
meas tran overflow_p7_6 find overv at=51.837u
let overflows = overflows + overflow_p7_6

* Look for an odd and an even code among the first three
* A ring that returns to rest when the window closes gives only even codes here.
let odd_codes = (abs(code_p6_0) % 2) + (abs(code_p6_4) % 2) + (abs(code_p6_8) % 2)
let odd_even = (odd_codes gt 0) * (odd_codes lt 3)

* Look for every ring phase
* Each ring edge is five codes, and the phase between edges comes from the held stages,
* so the five codes one LSB apart must give every remainder of the code by five.
let magnitudes = vector(5)
let magnitudes[0] = abs(code_p6_0)
let magnitudes[1] = abs(code_p6_4)
let magnitudes[2] = abs(code_p6_8)
let magnitudes[3] = abs(code_p7_2)
let magnitudes[4] = abs(code_p7_6)
let phases_seen = 0
let phase = 0
while phase lt 5
 let phases_seen = phases_seen + (vecmax((magnitudes % 5) eq phase) gt 0)
 let phase = phase + 1
end
print overflows code_p6_0 code_p6_4 code_p6_8 code_p7_2 code_p7_6 odd_even phases_seen
.endc
.end
