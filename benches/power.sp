Vettle average power, coarse range, 8 fF, logic as kit cells
.include $ROOT/circuits/vettle.sp
.include $ROOT/build/power/vettle_logic.sp

* Conversion timing
* Two measured periods, from the first strobe after reset.
.param first_strobe=4.037u period=8u
.param vdd=1.2

* Supplies through their series resistance
* Both rails ramp up from 0 V over 1 us, so the operating point is the discharged one and
* the bias must start by itself, as on silicon.
* Ammeters sit after the divider tap, so the off-chip divider is not counted.
vsupply_a supply_a 0 pwl(0 0 1u {vdd})
vmeter_a supply_a meter_a 0
rsupply_a meter_a vdda 1
vsupply_d supply_d 0 pwl(0 0 1u {vdd})
vmeter_d supply_d meter_d 0
rsupply_d meter_d vddd 1
vground_a vssa 0 0
vground_d vssd 0 0

* Reference divider off chip
rref_top supply_a vref 100k
rref_bottom vref 0 100k

* Sensor at +8 fF, proof mass at vssa
cpos inp vssa 274f
cneg inn vssa 266f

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
save i(vmeter_a) i(vmeter_d) v(supply_a) v(supply_d) v(vddd)
+ v(code_7) v(code_6) v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0)
tran 20n 20.1u

* Average the two measured periods
let supply_power = v(supply_a)*i(vmeter_a) + v(supply_d)*i(vmeter_d)
meas tran power_w avg supply_power from=4.037u to=20.037u
let average_uw = power_w * 1e6
print average_uw

* Read the code counted by kit cells
let half = v(vddd)/2
let codev = (v(code_0) gt half) + 2*(v(code_1) gt half) + 4*(v(code_2) gt half) + 8*(v(code_3) gt half)
let codev = codev + 16*(v(code_4) gt half) + 32*(v(code_5) gt half) + 64*(v(code_6) gt half) - 128*(v(code_7) gt half)
meas tran code_cells find codev at=19.900u
.endc
.end
