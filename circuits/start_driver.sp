* Start driver and reset switches

.subckt start_driver vdda vssa start rst range top tap_p tap_n inp inn

* buffer start onto top
XM1 start_b start vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 start_b start vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 top start_b vssa vssa sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds the far ends low during reset
XM4 top start_b vdda vdda sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; about 1 kOhm, under 1 ns into a few hundred fF

* enable the taps on start and not range
XM5 range_b range vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6 range_b range vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7 tap_on_b start stack vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 stack range_b vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 tap_on_b start vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 tap_on_b range_b vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drive the taps, pull-up only
XM11 tap_p tap_on_b vdda vdda sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.2 nA off at ff 85 C, on resistance under 1% of the segment
XM12 tap_n tap_on_b vdda vdda sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset switches
* Stack three short devices rather than use one long one. Halo implants keep the threshold of
* a 0.13 um NMOS high, while a 1 um device leaks about 7 nA at ff and 85 C.
XM13 inp rst p1 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 10 kOhm on, 0.08 nA off at ff 85 C
XM14 p1 rst p2 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM15 p2 rst vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM16 inn rst n1 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM17 n1 rst n2 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM18 n2 rst vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends start_driver
