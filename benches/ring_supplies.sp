* Ring supplies and ib_ring
* Shared by the ring benches through ring_fixture.sp, and by ring_codes.sp.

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
