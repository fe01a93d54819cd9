* Vettle bias

.subckt bias vdda vssa vref ib_comp_p ib_comp_n ib_ring
Xbeta vdda vssa vgn ib_comp_p ib_comp_n bias_beta
Xloop vdda vssa vref vgn vfb vfb ib_ring bias_loop
.ends bias


* Beta multiplier, start-up and the comparator tail bank.
* Place the six PMOS units in one row as cp1 cn1 pb pa cn2 cp2, with a dummy at each end,
* so that both comparator tails share one centroid.
.subckt bias_beta vdda vssa vgn ib_comp_p ib_comp_n

* mirror both branches
XMpa  vgn vgp vdda vdda sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; bank unit, 0.5 uA, long for match and output resistance
XMpb  vgp vgp vdda vdda sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; bank unit, diode

* set the current with a weak-inversion pair, ratio 8
XMna  vgn vgn vssa vssa sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; W/L 2 keeps 0.5 uA in weak inversion
XMnb  vgp vgn ns vssa sg13_lv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u       ; 8 x XMna, about 115 mV across XRs
* Use rppd here rather than rhigh, because the -2300 ppm/K of rhigh would spread the tails from 0.5 to 1.8 of nominal over the corners.
XRs   ns vssa vssa rppd w=0.5u l=450u                                                        ; 230 kOhm for 0.5 uA a branch

* kick the multiplier out of its zero-current state
XMs1  st vssa vdda vdda sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u     ; weak pull-up, about 0.1 uA, charges st within the 1 us ramp
XMs2  st vgn vssa vssa sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u         ; 2 x XMna, holds st low once running
XMs3  vgp st vgn vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; kicks XMna, off with st below vgn once running

* source the comparator tails, two units each
XMcp1 ib_comp_p vgp vdda vdda sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; bank unit
XMcn1 ib_comp_n vgp vdda vdda sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; bank unit
XMcn2 ib_comp_n vgp vdda vdda sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; bank unit
XMcp2 ib_comp_p vgp vdda vdda sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; bank unit

.ends bias_beta


* Ring current from vref across R_r.
* The parent ties the amplifier input (fb) to the R_r node (vfb), and the loop testbench breaks them apart.
.subckt bias_loop vdda vssa vref vgn fb vfb ib_ring

* filter vref
XRf   vref vref_f vssa rhigh w=0.5u l=150u                                                   ; about 0.5 MOhm, 0.25 us with XCf
XCf   vref_f vssa cap_cmim w=18u l=18u                                                       ; 0.5 pF

* compare vfb with vref
XMt   tail vgn vssa vssa sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; half of XMna, 0.25 uA
XM1   o1 fb tail vssa sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u             ; weak inversion, input common mode down to 0.54 V at slow
XM2   gr vref_f tail vssa sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMl1  o1 o1 vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; mirror load
XMl2  gr o1 vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* compensate with a Miller capacitor
XCc   gr cz cap_cmim w=18u l=18u                                                             ; 0.5 pF, unity gain near 1 MHz
XRz   cz vfb vssa rhigh w=0.5u l=80u                                                         ; about 260 kOhm, above 1/gm of XMr, zero into the left half plane

* drive R_r and the ring output
XMr   vfb gr vdda vdda sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; ring unit, 0.5 uA, 8 um2 for match, gr near 0.57 V at slow
XRr   vfb vssa vssa rhigh w=0.5u l=370u                                                      ; R_r, 1.2 MOhm at typ
XMo1  ib_ring gr vdda vdda sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; ring unit, m = 4
XMo2  ib_ring gr vdda vdda sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; ring unit
XMo3  ib_ring gr vdda vdda sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; ring unit
XMo4  ib_ring gr vdda vdda sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; ring unit

.ends bias_loop
