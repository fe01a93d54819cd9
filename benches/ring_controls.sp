* Ring control waveforms
* Shared by ring.sp and ring_bins.sp through ring_fixture.sp. The including deck
* sets topen, tclose, tfree and the trim bits k3 to k0. Each source drives the
* node *_s that ring_cells.sp takes through its source resistance and kit cell.
Vrst rst_s 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 {tfree} 0 {tfree+0.2n} {vdd})
Varm arm_s 0 pwl(0 0 200n 0 200.2n {vdd} {tfree-10n} {vdd} {tfree-9.8n} 0)
Vcmpn cmpn_s 0 pwl(0 0 {topen} 0 {topen+0.2n} {vdd} {tfree+10n} {vdd} {tfree+10.2n} 0)
Vcmpp cmpp_s 0 pwl(0 0 {tclose} 0 {tclose+0.2n} {vdd} {tfree+10n} {vdd} {tfree+10.2n} 0)
Vt3 t3_s 0 {k3*vdd}
Vt2 t2_s 0 {k2*vdd}
Vt1 t1_s 0 {k1*vdd}
Vt0 t0_s 0 {k0*vdd}
