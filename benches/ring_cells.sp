* Ring, its input cells and its loads
* Shared by the ring benches. The including deck drives rst_s, arm_s, cmpn_s,
* cmpp_s and t3_s to t0_s (ring_controls.sp, or the logic in ring_codes.sp),
* and each reaches the ring through 1 kOhm and a kit cell on vlog.

* Drive the control inputs through kit cells
Rrst rst_s rst_i 1k
Rarm arm_s arm_i 1k
Rcmpn cmpn_s cmpn_i 1k
Rcmpp cmpp_s cmpp_i 1k
Rt3 t3_s t3_i 1k
Rt2 t2_s t2_i 1k
Rt1 t1_s t1_i 1k
Rt0 t0_s t0_i 1k
XBrst rst rst_i vlog 0 sg13g2_buf_2
XBarm arm arm_i vlog 0 sg13g2_buf_2
XBcmpn cmp_n cmpn_i vlog 0 sg13g2_buf_2
XBcmpp cmp_p cmpp_i vlog 0 sg13g2_buf_2
XBt3 trim3 t3_i vlog 0 sg13g2_buf_2
XBt2 trim2 t2_i vlog 0 sg13g2_buf_2
XBt1 trim1 t1_i vlog 0 sg13g2_buf_2
XBt0 trim0 t0_i vlog 0 sg13g2_buf_2

* Load ring_clk and each tap with one cell input and a wire
* The cells' outputs clk_out and tap1_out to tap4_out can feed the logic.
Xring vddd 0 cmp_p cmp_n arm rst trim3 trim2 trim1 trim0 ib_ring ring_clk tap1 tap2 tap3 tap4 ring_osc
XBload clk_out ring_clk vlog 0 sg13g2_buf_1
XCw ring_clk 0 cparasitic c=5f
XBload1 tap1_out tap1 vlog 0 sg13g2_buf_1
XCw1 tap1 0 cparasitic c=5f
XBload2 tap2_out tap2 vlog 0 sg13g2_buf_1
XCw2 tap2 0 cparasitic c=5f
XBload3 tap3_out tap3 vlog 0 sg13g2_buf_1
XCw3 tap3 0 cparasitic c=5f
XBload4 tap4_out tap4 vlog 0 sg13g2_buf_1
XCw4 tap4 0 cparasitic c=5f
