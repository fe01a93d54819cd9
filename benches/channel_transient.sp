* Channel bench transient settings

* Hold trtol at 1 for the bridges
* ngspice already picks 1 once XSPICE devices are present, and it is set here so that every
* channel deck states it. With 2, the cycle bench stopped at the comparator edge with
* "timestep too small, cause unrecorded" at ss and ff MOS, 1.08 V, -40 C, and with 1 it
* converted there.
set xtrtol=1

* Cap the step at 1 ns
* With steps up to 5 ns, runs on the extracted core stopped with "timestep too small" at
* comparator decisions, and at fast the held ring phase came out wrong, because the
* ring's stage steps there are 0.6 to 0.9 ns.
set channel_step=1n
