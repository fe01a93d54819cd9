* Sensor capacitance step
* The step joins (closing=1) or leaves (closing=0) its node at time_switch through a
* resistor that moves between 10 Ohm and 10 TOhm over 10 ns, while rst holds the node at
* 0 V, so no charge moves.
.subckt sensor_step node plate_ground time_switch=1 closing=1 step=2f
rswitch node plate R='closing > 0.5 ? pow(10, 13 - 12*min(max((time - time_switch)/10n, 0), 1)) : pow(10, 1 + 12*min(max((time - time_switch)/10n, 0), 1))'
cstep plate plate_ground {step}
.ends sensor_step
