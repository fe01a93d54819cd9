* Sensing core

.include bridge.sp
.include comparator.sp

.subckt vettle_core vdda vssa top tap_p tap_n inp inn vref ib_comp_p ib_comp_n cmp_p cmp_n

* bridges
Xbridge_p top tap_p inp vssa bridge
Xbridge_n top tap_n inn vssa bridge

* filter vref for each comparator
XRf_p vref vref_p vssa rhigh w=0.5u l=21.425u b=13 ; 1 MOhm and 1 pF, so a kick from one comparator barely reaches the other; drawn like a bridge segment
XCf_p vref_p vssa cap_cmim w=26u l=26u
XRf_n vref vref_n vssa rhigh w=0.5u l=21.425u b=13
XCf_n vref_n vssa cap_cmim w=26u l=26u

* comparators
Xcomp_p vdda vssa inp vref_p ib_comp_p cmp_p comparator
Xcomp_n vdda vssa inn vref_n ib_comp_n cmp_n comparator

.ends vettle_core
