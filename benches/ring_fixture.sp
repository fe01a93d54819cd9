* Ring supplies, bias and drivers
* Shared by ring.sp and ring_bins.sp. The including deck sets topen, tclose,
* tfree and the trim bits k3 to k0. The three parts are apart so that
* ring_codes.sp, whose controls come from the logic, takes the supplies, the
* ring and its cells without copying them.
.include $ROOT/benches/ring_supplies.sp
.include $ROOT/benches/ring_controls.sp
.include $ROOT/benches/ring_cells.sp
