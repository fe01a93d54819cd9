* Ring supplies, bias and drivers
* Shared by the ring benches. The including deck sets topen, tclose, tfree and
* the trim bits k3 to k0.

* Feed each supply through its own meter
Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 2
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 2
Vlog vlog_src 0 {vdd}
Rlog vlog_src vlog 2

* Feed ib_ring as vdda over a kit rhigh, as the bias output does
* 185 um gives 2.0 uA at typ, 1.24 uA at slow and 3.36 uA at fast.
XRr vdda rr 0 rhigh w=0.5u l=185u
Vrr rr 0 0
Fib vdda ib_ring Vrr 1

* Drive the control inputs through kit cells
Vrst rst_s 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 {tfree} 0 {tfree+0.2n} {vdd})
Varm arm_s 0 pwl(0 0 200n 0 200.2n {vdd} {tfree-10n} {vdd} {tfree-9.8n} 0)
Vcmpn cmpn_s 0 pwl(0 0 {topen} 0 {topen+0.2n} {vdd} {tfree+10n} {vdd} {tfree+10.2n} 0)
Vcmpp cmpp_s 0 pwl(0 0 {tclose} 0 {tclose+0.2n} {vdd} {tfree+10n} {vdd} {tfree+10.2n} 0)
Vt3 t3_s 0 {k3*vdd}
Vt2 t2_s 0 {k2*vdd}
Vt1 t1_s 0 {k1*vdd}
Vt0 t0_s 0 {k0*vdd}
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
