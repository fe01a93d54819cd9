* Core fixture of the offset and core benches
* The bias block, the start driver and the core, with their loads, supplies and control pins.
* The including deck sets vdd, dcap (C_p - C_n) and fine (0 coarse, 1 fine).

* Supplies through their series resistance
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdda 1
vsupply_d supply_d 0 {vdd}
rsupply_d supply_d vddd 1
vground_a vssa 0 0

* Reference divider off chip
rref_top vdda vref 100k
rref_bottom vref vssa 100k

* Blocks under test
xbias vdda vssa vref ib_comp_p ib_comp_n ib_ring bias
xdriver vdda vssa start rst range top tap_p tap_n inp inn start_driver
xcore vdda vssa top tap_p tap_n inp inn vref ib_comp_p ib_comp_n cmp_p cmp_n vettle_core

* Load ib_ring like the ring oscillator
xring_diode ib_ring ib_ring vssa vssa sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Load each comparator like the window gate and one cell input
xload_p cmp_p_logic cmp_p vddd vssa sg13g2_buf_1
xload_n cmp_n_logic cmp_n vddd vssa sg13g2_buf_1
xw_cmp_p cmp_p vssa cparasitic c=8f
xw_cmp_n cmp_n vssa cparasitic c=8f

* Wire loads between blocks
xw_top top vssa cparasitic c=20f
xw_tap_p tap_p vssa cparasitic c=10f
xw_tap_n tap_n vssa cparasitic c=10f
xw_inp inp vssa cparasitic c=5f
xw_inn inn vssa cparasitic c=5f
xw_vref vref vssa cparasitic c=10f
xw_ib_comp_p ib_comp_p vssa cparasitic c=10f
xw_ib_comp_n ib_comp_n vssa cparasitic c=10f
xw_ib_ring ib_ring vssa cparasitic c=20f

* Sensor, proof mass at vssa
cpos inp vssa {270f + dcap/2}
cneg inn vssa {270f - dcap/2}

* Control pins through kit cells
vrst rst_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vstart start_source 0 pwl(0 0 1.25u 0 1.251u {vdd})
vrange range_source 0 {fine*vdd}
rrst rst_source rst_in 1k
rstart start_source start_in 1k
rrange range_source range_in 1k
xbuf_rst rst rst_in vddd vssa sg13g2_buf_2
xbuf_start start start_in vddd vssa sg13g2_buf_2
xbuf_range range range_in vddd vssa sg13g2_buf_2

