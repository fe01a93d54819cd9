* Channel bench transient settings

* Hold trtol at 1 for the bridges
* ngspice picks 1 by itself once XSPICE devices are present, and the line keeps that visible.
* With 2 the cycle bench stopped at the comparator edge (timestep too small) at ss and ff MOS,
* 1.08 V, -40 C. With 1 it converted at all ten crossings and at typ and fast, and the
* transfer, phases and power benches read the same codes as with 2.
set xtrtol=1

* Cap the step at 2 ns
* With steps up to 5 ns, runs on the extracted core stopped with "timestep too small" at
* comparator decisions, and at fast the held ring phase came out wrong, because the
* ring's stage steps there are 0.6 to 0.9 ns. With trtol at 1, 2 ns gave the codes of
* 1 ns to within one code at every corner, with a quarter fewer time points.
set channel_step=2n
