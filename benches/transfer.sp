Vettle transfer, coarse range, nine steps from -16 to +16 fF
.include $ROOT/circuits/vettle.sp
.include $ROOT/benches/logic_cosim.sp

* Conversion timing
* One settling conversion at -16 fF, then nine steps of 4 fF.
.param first_strobe=4.037u period=8u
.param vdd=1.2

* Supplies through their series resistance
* Both rails ramp up from 0 V over 1 us, so the operating point is the discharged one and
* the bias must start by itself, as on silicon.
vsupply_a supply_a 0 pwl(0 0 1u {vdd})
rsupply_a supply_a vdda 1
vsupply_d supply_d 0 pwl(0 0 1u {vdd})
rsupply_d supply_d vddd 1
vground_a vssa 0 0
vground_d vssd 0 0

* Reference divider off chip
rref_top supply_a vref 100k
rref_bottom vref 0 100k

* Sensor, proof mass at vssa
* C_p = 262 fF + 2 fF for each closed step and C_n = 278 fF - 2 fF for each, so dC runs from
* -16 to +16 fF. Each step switches at a strobe edge through a resistor that moves from 10 Ohm
* to 10 TOhm over 10 ns, while rst holds the node at 0 V, so no charge moves.
.subckt sensor_step node plate_ground time_switch=1 closing=1
rswitch node plate R='closing > 0.5 ? pow(10, 13 - 12*min(max((time - time_switch)/10n, 0), 1)) : pow(10, 1 + 12*min(max((time - time_switch)/10n, 0), 1))'
cstep plate plate_ground 2f
.ends sensor_step
cpos inp vssa 262f
cneg inn vssa 262f
xpos_1 inp vssa sensor_step time_switch={first_strobe + 2*period} closing=1
xpos_2 inp vssa sensor_step time_switch={first_strobe + 3*period} closing=1
xpos_3 inp vssa sensor_step time_switch={first_strobe + 4*period} closing=1
xpos_4 inp vssa sensor_step time_switch={first_strobe + 5*period} closing=1
xpos_5 inp vssa sensor_step time_switch={first_strobe + 6*period} closing=1
xpos_6 inp vssa sensor_step time_switch={first_strobe + 7*period} closing=1
xpos_7 inp vssa sensor_step time_switch={first_strobe + 8*period} closing=1
xpos_8 inp vssa sensor_step time_switch={first_strobe + 9*period} closing=1
xneg_1 inn vssa sensor_step time_switch={first_strobe + 2*period} closing=0
xneg_2 inn vssa sensor_step time_switch={first_strobe + 3*period} closing=0
xneg_3 inn vssa sensor_step time_switch={first_strobe + 4*period} closing=0
xneg_4 inn vssa sensor_step time_switch={first_strobe + 5*period} closing=0
xneg_5 inn vssa sensor_step time_switch={first_strobe + 6*period} closing=0
xneg_6 inn vssa sensor_step time_switch={first_strobe + 7*period} closing=0
xneg_7 inn vssa sensor_step time_switch={first_strobe + 8*period} closing=0
xneg_8 inn vssa sensor_step time_switch={first_strobe + 9*period} closing=0

* Clock, strobe and static pins through their source impedance
vclk clk_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 62n 125n)
rclk clk_source clk 1k
vstrobe strobe_source 0 pulse(0 {vdd} {first_strobe} 0.5n 0.5n 1u {period})
rstrobe strobe_source strobe 1k
vrst_n rst_n_source 0 pwl(0 0 3u 0 3.001u {vdd})
rrst_n rst_n_source rst_n 1k
vlow low 0 0
vhigh high 0 pwl(0 0 1u {vdd})
rrange low range 1k
rtrim_3 high trim_3 1k
rtrim_2 low trim_2 1k
rtrim_1 low trim_1 1k
rtrim_0 low trim_0 1k

* Channel
xchannel vdda vssa vddd vssd inp inn vref clk strobe rst_n range trim_3 trim_2 trim_1 trim_0
+ code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 valid overflow vettle

* Output pin loads
ccode_7 code_7 0 50f
ccode_6 code_6 0 50f
ccode_5 code_5 0 50f
ccode_4 code_4 0 50f
ccode_3 code_3 0 50f
ccode_2 code_2 0 50f
ccode_1 code_1 0 50f
ccode_0 code_0 0 50f
cvalid valid 0 50f
coverflow overflow 0 50f

.control
set num_threads=1

* Keep trtol at 2 for the bridges
* ngspice cuts trtol to 1 once XSPICE devices are present, and the tighter error
* control stalled some runs at a comparator edge (timestep too small).
set xtrtol=2
save v(code_7) v(code_6) v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0) v(overflow) v(vddd) v(valid)
tran 5n 84u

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
