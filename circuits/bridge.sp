* Bridge resistor

.subckt bridge top tap node vssa

* upper segment, 4 MOhm
XR1 top upper1 vssa rhigh w=0.5u l=21.425u b=13 ; 1 MOhm at typ, 14 legs of 21.425 um as drawn; four pieces spread the body capacitance
XR2 upper1 upper2 vssa rhigh w=0.5u l=21.425u b=13
XR3 upper2 upper3 vssa rhigh w=0.5u l=21.425u b=13
XR4 upper3 tap vssa rhigh w=0.5u l=21.425u b=13

* lower segment, 4 MOhm
XR5 tap lower1 vssa rhigh w=0.5u l=21.425u b=13
XR6 lower1 lower2 vssa rhigh w=0.5u l=21.425u b=13
XR7 lower2 lower3 vssa rhigh w=0.5u l=21.425u b=13
XR8 lower3 node vssa rhigh w=0.5u l=21.425u b=13

.ends bridge
