* Sense comparator

.subckt comparator vdda vssa in ref ib out

* tail mirror, 1 uA
XMB ib ib vssa vssa sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long for leg matching, saturated from about 0.15 V
XMT tail ib vssa vssa sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair
* ref drives the diode side of the load, so the swing of stage1 never reaches it.
* Each device is drawn as two halves, so the pair can be placed as a common-centroid quad.
XM1a mirror ref tail vssa sg13_lv_nmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 36 um2 a device for sigma(Vos) near 0.9 mV at slow, weak inversion at 0.5 uA
XM1b mirror ref tail vssa sg13_lv_nmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM2a stage1 in tail vssa sg13_lv_nmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM2b stage1 in tail vssa sg13_lv_nmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* mirror load
XM3 mirror mirror vdda vdda sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strong inversion keeps its gm, and its share of the offset, low
XM4 stage1 mirror vdda vdda sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* push-pull second stage
* The pull-down copies the diode-side current, which falls as in rises through ref while the
* pull-up on stage1 turns on, so the trip point is set by mirror ratios common to both comparators.
XM5 copy mirror vdda vdda sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; quarter of XM3 at its length, about 0.13 uA at balance
XM11 copy copy vssa vssa sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 8 um2, refers to under 0.1 mV at the input
XM12 out2 copy vssa vssa sg13_lv_nmos w=6u l=8u ng=6 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; six fingers of XM11, about 0.87 uA at balance
* Size the pull-up at about twice the pull-down's current with stage1 at the diode voltage.
* The stage then trips while stage1 still slews, which cuts its share of the offset and
* shortens the delay. The short length keeps the gate load on stage1 small.
XM6 out2 stage1 vdda vdda sg13_lv_pmos w=0.7u l=1u as=0.238p ad=0.238p ps=2.08u pd=2.08u

* output buffer
* Two inverters, because stage1 falls and out2 rises as in rises above ref.
XM7 outb out2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, so out2 carries little load
XM8 outb out2 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice XM7 for a threshold near mid-supply
XM9 out outb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the window gate and one cell input, about 10 fF
XM10 out outb vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends comparator
