* Ring readout logic and its pins
* Shared by ring_codes.sp and runts.sp, each of which brings its own window
* drivers and strobes and sets the trim bits k3 to k0.
.include $ROOT/benches/logic_cosim.sp

* Clock, reset, range and trim on the logic's pins
* clk is a triangle that rises through mid-supply a quarter into each cycle.
Vclk clk 0 pwl(0 0 {tclk/2} {vdd} {tclk} 0) r=0
Vrst_n rst_n 0 pwl(0 0 100n 0 110n {vdd})
Vrange range 0 0
Vtrim_3 trim_3 0 {k3*vdd}
Vtrim_2 trim_2 0 {k2*vdd}
Vtrim_1 trim_1 0 {k1*vdd}
Vtrim_0 trim_0 0 {k0*vdd}

* Logic, its outputs on the nodes that the fixture's cells take to the ring
* The comparators reach the logic through kit cells as in the channel, and
* ring_clk and the taps through the fixture's load cells.
xlogic clk strobe rst_n range trim_3 trim_2 trim_1 trim_0 l_cmp_p l_cmp_n clk_out
+ tap1_out tap2_out tap3_out tap4_out code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 valid overflow
+ start rst_s arm_s range_q t3_s t2_s t1_s t0_s vddd 0 vettle_logic
xin_cmp_p l_cmp_p cmp_p vlog 0 sg13g2_buf_1
xin_cmp_n l_cmp_n cmp_n vlog 0 sg13g2_buf_1
