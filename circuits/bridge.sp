* Bridge resistor

.subckt bridge top tap node vssa

* upper segment, 4 MOhm
XR1 top upper1 vssa rhigh w=0.5u l=308.75u ; 1 MOhm at 3.24 kOhm/um (typ), four pieces spread the body capacitance
XR2 upper1 upper2 vssa rhigh w=0.5u l=308.75u
XR3 upper2 upper3 vssa rhigh w=0.5u l=308.75u
XR4 upper3 tap vssa rhigh w=0.5u l=308.75u

* lower segment, 4 MOhm
XR5 tap lower1 vssa rhigh w=0.5u l=308.75u
XR6 lower1 lower2 vssa rhigh w=0.5u l=308.75u
XR7 lower2 lower3 vssa rhigh w=0.5u l=308.75u
XR8 lower3 node vssa rhigh w=0.5u l=308.75u

.ends bridge
