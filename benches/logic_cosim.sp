* Conversion logic in Icarus
* The RTL runs through d_cosim. Bridges sit only at the logic's own pins,
* where kit cells at transistor level take over on both sides.
.subckt vettle_logic clk strobe rst_n range trim_3 trim_2 trim_1 trim_0 cmp_p cmp_n ring_clk
+ tap1 tap2 tap3 tap4 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 valid overflow start rst arm range_q
+ trim_q_3 trim_q_2 trim_q_1 trim_q_0 vddd vssd

* Read the inputs at mid-supply
* Explicit 50 ps delays: the bridges default to 1 ns, a large share of a ring step.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
ain [clk strobe rst_n range trim_3 trim_2 trim_1 trim_0 cmp_p cmp_n ring_clk tap1 tap2 tap3 tap4]
+ [d_clk d_strobe d_rst_n d_range d_trim_3 d_trim_2 d_trim_1 d_trim_0 d_cmp_p d_cmp_n d_ring_clk
+ d_tap1 d_tap2 d_tap3 d_tap4] to_logic

* Run the RTL
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vettle_logic"]
artl [d_clk d_strobe d_rst_n d_range d_trim_3 d_trim_2 d_trim_1 d_trim_0 d_cmp_p d_cmp_n d_ring_clk
+ d_tap1 d_tap2 d_tap3 d_tap4]
+ [d_code_7 d_code_6 d_code_5 d_code_4 d_code_3 d_code_2 d_code_1 d_code_0 d_valid d_overflow
+ d_start d_rst d_arm d_range_q d_trim_q_3 d_trim_q_2 d_trim_q_1 d_trim_q_0] rtl

* Drive the outputs rail to rail
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
aout [d_code_7 d_code_6 d_code_5 d_code_4 d_code_3 d_code_2 d_code_1 d_code_0 d_valid d_overflow
+ d_start d_rst d_arm d_range_q d_trim_q_3 d_trim_q_2 d_trim_q_1 d_trim_q_0]
+ [code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 valid overflow start rst arm range_q
+ trim_q_3 trim_q_2 trim_q_1 trim_q_0] from_logic
.ends vettle_logic
