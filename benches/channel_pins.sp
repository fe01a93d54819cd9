* Channel supplies, reference, clock and pins
* Shared by the channel benches. The including deck sets first_strobe, period,
* reset_release and fine (0 coarse, 1 fine), and places the sensor on inp and inn.

* Supplies behind 0 V meters and their series resistance
* Both rails ramp up from 0 V over 1 us, so the operating point is the discharged one and
* the bias must start by itself, as on silicon. The meters sit after the divider tap, so
* the off-chip divider is never counted.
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

* Clock, strobe and reset through their source impedance
vclk clk_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 62n 125n)
rclk clk_source clk 1k
vstrobe strobe_source 0 pulse(0 {vdd} {first_strobe} 0.5n 0.5n 1u {period})
rstrobe strobe_source strobe 1k
vrst_n rst_n_source 0 pwl(0 0 {reset_release} 0 {reset_release + 1n} {vdd})
rrst_n rst_n_source rst_n 1k

* Range and trim 4'b1000
vlow low 0 0
vhigh high 0 pwl(0 0 1u {vdd})
vrange range_source 0 pwl(0 0 1u {fine*vdd})
rrange range_source range 1k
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

* Solve with KLU
.options klu
