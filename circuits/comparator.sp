* Sense comparator

.subckt comparator vdda vssa in ref ib out

* bias mirror, 1 uA a leg
XMB ib ib vssa vssa sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long for leg matching, saturated from about 0.15 V
XMT tail ib vssa vssa sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS out2 ib vssa vssa sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair
* ref drives the diode side of the load, so the swing of stage1 never reaches it.
XM1 mirror ref tail vssa sg13_lv_nmos w=12u l=3u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 36 um2 for sigma(Vos) near 0.9 mV at slow, weak inversion at 0.5 uA
XM2 stage1 in tail vssa sg13_lv_nmos w=12u l=3u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* mirror load
XM3 mirror mirror vdda vdda sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strong inversion keeps its gm, and its share of the offset, low
XM4 stage1 mirror vdda vdda sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage
XM6 out2 stage1 vdda vdda sg13_lv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; twice the load's W/L for 1 uA at balance, small to keep stage1 light

* output buffer
* Two inverters, because stage1 falls and out2 rises as in rises above ref.
XM7 outb out2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 outb out2 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 out outb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the window gate and one cell input, about 10 fF
XM10 out outb vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends comparator
