* Vettle channel top level
* The logic comes from the testbench: the RTL in Icarus or the synthesised kit cells,
* both as a subcircuit vettle_logic with the same ports.
.subckt vettle vdda vssa vddd vssd inp inn vref clk strobe rst_n range trim_3 trim_2 trim_1 trim_0
+ code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 valid overflow

* Analog blocks
xbias vdda vssa vref ib_comp_p ib_comp_n ib_ring bias
xcore vdda vssa top tap_p tap_n inp inn vref ib_comp_p ib_comp_n cmp_p cmp_n vettle_core
xdriver vdda vssa start rst range_q top tap_p tap_n inp inn start_driver
xring vddd vssd cmp_p cmp_n arm rst trim_q_3 trim_q_2 trim_q_1 trim_q_0 ib_ring ring_clk tap1 tap2 tap3 tap4 ring_osc

* Logic
xlogic l_clk l_strobe l_rst_n l_range l_trim_3 l_trim_2 l_trim_1 l_trim_0 l_cmp_p l_cmp_n l_ring_clk
+ l_tap1 l_tap2 l_tap3 l_tap4 l_code_7 l_code_6 l_code_5 l_code_4 l_code_3 l_code_2 l_code_1 l_code_0 l_valid l_overflow
+ l_start l_rst l_arm l_range_q l_trim_q_3 l_trim_q_2 l_trim_q_1 l_trim_q_0 vddd vssd vettle_logic

* Analog to logic
xin_cmp_p l_cmp_p cmp_p vddd vssd sg13g2_buf_1
xin_cmp_n l_cmp_n cmp_n vddd vssd sg13g2_buf_1
xin_ring l_ring_clk ring_clk vddd vssd sg13g2_buf_1
xin_tap1 l_tap1 tap1 vddd vssd sg13g2_buf_1
xin_tap2 l_tap2 tap2 vddd vssd sg13g2_buf_1
xin_tap3 l_tap3 tap3 vddd vssd sg13g2_buf_1
xin_tap4 l_tap4 tap4 vddd vssd sg13g2_buf_1

* Logic to analog
xout_start start l_start vddd vssd sg13g2_buf_2
xout_rst rst l_rst vddd vssd sg13g2_buf_2
xout_arm arm l_arm vddd vssd sg13g2_buf_1
xout_range range_q l_range_q vddd vssd sg13g2_buf_1
xout_trim_3 trim_q_3 l_trim_q_3 vddd vssd sg13g2_buf_1
xout_trim_2 trim_q_2 l_trim_q_2 vddd vssd sg13g2_buf_1
xout_trim_1 trim_q_1 l_trim_q_1 vddd vssd sg13g2_buf_1
xout_trim_0 trim_q_0 l_trim_q_0 vddd vssd sg13g2_buf_1

* Input pins
xpin_clk l_clk clk vddd vssd sg13g2_buf_2
xpin_strobe l_strobe strobe vddd vssd sg13g2_buf_1
xpin_rst_n l_rst_n rst_n vddd vssd sg13g2_buf_1
xpin_range l_range range vddd vssd sg13g2_buf_1
xpin_trim_3 l_trim_3 trim_3 vddd vssd sg13g2_buf_1
xpin_trim_2 l_trim_2 trim_2 vddd vssd sg13g2_buf_1
xpin_trim_1 l_trim_1 trim_1 vddd vssd sg13g2_buf_1
xpin_trim_0 l_trim_0 trim_0 vddd vssd sg13g2_buf_1

* Output pins
xpin_code_7 code_7 l_code_7 vddd vssd sg13g2_buf_2
xpin_code_6 code_6 l_code_6 vddd vssd sg13g2_buf_2
xpin_code_5 code_5 l_code_5 vddd vssd sg13g2_buf_2
xpin_code_4 code_4 l_code_4 vddd vssd sg13g2_buf_2
xpin_code_3 code_3 l_code_3 vddd vssd sg13g2_buf_2
xpin_code_2 code_2 l_code_2 vddd vssd sg13g2_buf_2
xpin_code_1 code_1 l_code_1 vddd vssd sg13g2_buf_2
xpin_code_0 code_0 l_code_0 vddd vssd sg13g2_buf_2
xpin_valid valid l_valid vddd vssd sg13g2_buf_2
xpin_overflow overflow l_overflow vddd vssd sg13g2_buf_2

* Supply decoupling
* 4 pF on each rail, so the start edge, the ring and the logic draw their charge
* locally rather than through the supply wiring.
xdecap_a1 vdda vssa cap_cmim w=36u l=36u
xdecap_a2 vdda vssa cap_cmim w=36u l=36u
xdecap_d1 vddd vssd cap_cmim w=36u l=36u
xdecap_d2 vddd vssd cap_cmim w=36u l=36u

* Wire loads between blocks
* Estimates for a compact floorplan: 20 fF on the long bridge feeds, 5 to 10 fF elsewhere.
xw_top top vssa cparasitic c=20f
xw_tap_p tap_p vssa cparasitic c=10f
xw_tap_n tap_n vssa cparasitic c=10f
xw_inp inp vssa cparasitic c=5f
xw_inn inn vssa cparasitic c=5f
xw_vref vref vssa cparasitic c=10f
xw_ib_comp_p ib_comp_p vssa cparasitic c=10f
xw_ib_comp_n ib_comp_n vssa cparasitic c=10f
xw_ib_ring ib_ring vssd cparasitic c=20f
xw_cmp_p cmp_p vssd cparasitic c=10f
xw_cmp_n cmp_n vssd cparasitic c=10f
xw_ring_clk ring_clk vssd cparasitic c=5f
xw_tap1 tap1 vssd cparasitic c=5f
xw_tap2 tap2 vssd cparasitic c=5f
xw_tap3 tap3 vssd cparasitic c=5f
xw_tap4 tap4 vssd cparasitic c=5f
xw_start start vssd cparasitic c=10f
xw_rst rst vssd cparasitic c=20f
xw_arm arm vssd cparasitic c=5f
xw_range range_q vssd cparasitic c=10f
xw_trim_3 trim_q_3 vssd cparasitic c=5f
xw_trim_2 trim_q_2 vssd cparasitic c=5f
xw_trim_1 trim_q_1 vssd cparasitic c=5f
xw_trim_0 trim_q_0 vssd cparasitic c=5f
.ends vettle
