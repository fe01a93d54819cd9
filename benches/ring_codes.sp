Vettle ring readout, code against set windows

* The RTL sequences every conversion from clk and strobe and its code is read at
* the logic's bridge, while the testbench drives cmp_n and cmp_p through kit cells.

* Conversion timing
* One conversion in each slot of 28 cycles of the channel's 8 MHz clk. The strobe
* comes 27 ns after a clk edge, as in the channel benches, and the logic raises
* arm at the sixth clk edge after it. The window opens twait after arm, 3/8 of a
* clk cycle after an edge, away from the clk's crossings and corners. In a
* conversion the first comparator fires about 1.5 to 4 us after arm (cycle_us of
* 3.1 to 5.4 us in doc/crossings.rst), and ib_ring settles for a few hundred ns
* after the legs switch on (the LSB came out 0.1 % shorter 1 us after arm than 2
* or 3 us after it at typ), so twait is about 2 us. The code is out about 0.45 us
* after the window closes, and the comparators fall 0.6 us after it opens, with
* arm low and rst high, before the next strobe.
* The conversions start from the initial conditions after a lead-in of tlead:
* d_cosim holds the logic's outputs at 0 through the operating point, so rst and
* arm are low there, the ring's nodes float, and the operating point failed at
* slow. rst rises as soon as the logic runs, and ib_ring charges its 2 pF well
* within the lead-in.
* clk and strobe feed only the logic's bridge, so they are slow ramps: the solver
* cuts its step at each corner of a source, and square edges cost it about 30
* steps a clk cycle.
.param tclk = 125n
.param tslot = {28*tclk}
.param tlead = 2u
.param tstrobe = {tlead+tclk/4+2*tclk+27n}
.param tarm = {tstrobe-27n+6*tclk}
.param twait = {16.375*tclk}
.param thigh = 600n

* Window schedule
* cmp_n opens the window twait after arm in every slot, and cmp_p closes it
* w0 + k*dw after that in slot k, so the window steps by dw from one conversion
* to the next, with cmp_p first while it is negative. The first run measures
* the LSB, and the control section then sets w0 to -nneg/4 LSB and dw to a
* quarter LSB. nneg reaches 4 LSB on the negative side, because code 1 began
* near 3 LSB at slow and ss_bcs_lowv_hot before the ring's close was timed on
* its replica.
.param w0 = 0
.param dw = 0
.param nneg = 16
.param npos = 80

* Largest step
* Steps are set by the truncation error wherever the ring or a cell moves; the
* ring's edge times agreed to 1 ps with largest steps of 0.5, 10 and 50 ns at
* typ, and a smaller one only slows the idle time between windows.
.param tmax = 50n

* The fixture's control waveforms for the first run, which measures the LSB
.param topen = {200n+twait}
.param tclose = {topen+100n}
.param tfree = {tclose+1u}
.param k3 = 1 k2 = 0 k1 = 0 k0 = 0

.csparam tstrobe = {tstrobe}
.csparam tslot = {tslot}
.csparam nneg = {nneg}
.csparam npos = {npos}
.csparam topen = {topen}
.csparam topen0 = {tarm+twait}
.csparam tmax = {tmax}

.include $ROOT/benches/ring_supplies.sp
.include $ROOT/benches/ring_cells.sp

* Drivers
* The first run takes the fixture's fixed controls and one long window. The
* conversions then run with the logic, which the first run leaves out, because
* Icarus runs once in an ngspice process and cannot start again after a reset.
.param logic = 0
.if (logic == 0)
.include $ROOT/benches/ring_controls.sp
.else
.include $ROOT/benches/logic_cosim.sp

* Window drivers, into the fixture's 1 kOhm and kit cells
* Edges of 0.2 ns, as the fixture's. Each conversion k has a row of its own:
* with periodic pulses, and with falls of 20 ns, runs stopped with "timestep too
* small" at a comparator edge.
.func tn(k) {tarm+twait+k*tslot}
.func tp(k) {tarm+twait+w0+k*(tslot+dw)}
.func ts(k) {tstrobe+k*tslot}
Vcmpn cmpn_s 0 pwl(0 0
+ {tn(0)} 0 {tn(0)+0.2n} {vdd} {tn(0)+thigh} {vdd} {tn(0)+thigh+0.2n} 0
+ {tn(1)} 0 {tn(1)+0.2n} {vdd} {tn(1)+thigh} {vdd} {tn(1)+thigh+0.2n} 0
+ {tn(2)} 0 {tn(2)+0.2n} {vdd} {tn(2)+thigh} {vdd} {tn(2)+thigh+0.2n} 0
+ {tn(3)} 0 {tn(3)+0.2n} {vdd} {tn(3)+thigh} {vdd} {tn(3)+thigh+0.2n} 0
+ {tn(4)} 0 {tn(4)+0.2n} {vdd} {tn(4)+thigh} {vdd} {tn(4)+thigh+0.2n} 0
+ {tn(5)} 0 {tn(5)+0.2n} {vdd} {tn(5)+thigh} {vdd} {tn(5)+thigh+0.2n} 0
+ {tn(6)} 0 {tn(6)+0.2n} {vdd} {tn(6)+thigh} {vdd} {tn(6)+thigh+0.2n} 0
+ {tn(7)} 0 {tn(7)+0.2n} {vdd} {tn(7)+thigh} {vdd} {tn(7)+thigh+0.2n} 0
+ {tn(8)} 0 {tn(8)+0.2n} {vdd} {tn(8)+thigh} {vdd} {tn(8)+thigh+0.2n} 0
+ {tn(9)} 0 {tn(9)+0.2n} {vdd} {tn(9)+thigh} {vdd} {tn(9)+thigh+0.2n} 0
+ {tn(10)} 0 {tn(10)+0.2n} {vdd} {tn(10)+thigh} {vdd} {tn(10)+thigh+0.2n} 0
+ {tn(11)} 0 {tn(11)+0.2n} {vdd} {tn(11)+thigh} {vdd} {tn(11)+thigh+0.2n} 0
+ {tn(12)} 0 {tn(12)+0.2n} {vdd} {tn(12)+thigh} {vdd} {tn(12)+thigh+0.2n} 0
+ {tn(13)} 0 {tn(13)+0.2n} {vdd} {tn(13)+thigh} {vdd} {tn(13)+thigh+0.2n} 0
+ {tn(14)} 0 {tn(14)+0.2n} {vdd} {tn(14)+thigh} {vdd} {tn(14)+thigh+0.2n} 0
+ {tn(15)} 0 {tn(15)+0.2n} {vdd} {tn(15)+thigh} {vdd} {tn(15)+thigh+0.2n} 0
+ {tn(16)} 0 {tn(16)+0.2n} {vdd} {tn(16)+thigh} {vdd} {tn(16)+thigh+0.2n} 0
+ {tn(17)} 0 {tn(17)+0.2n} {vdd} {tn(17)+thigh} {vdd} {tn(17)+thigh+0.2n} 0
+ {tn(18)} 0 {tn(18)+0.2n} {vdd} {tn(18)+thigh} {vdd} {tn(18)+thigh+0.2n} 0
+ {tn(19)} 0 {tn(19)+0.2n} {vdd} {tn(19)+thigh} {vdd} {tn(19)+thigh+0.2n} 0
+ {tn(20)} 0 {tn(20)+0.2n} {vdd} {tn(20)+thigh} {vdd} {tn(20)+thigh+0.2n} 0
+ {tn(21)} 0 {tn(21)+0.2n} {vdd} {tn(21)+thigh} {vdd} {tn(21)+thigh+0.2n} 0
+ {tn(22)} 0 {tn(22)+0.2n} {vdd} {tn(22)+thigh} {vdd} {tn(22)+thigh+0.2n} 0
+ {tn(23)} 0 {tn(23)+0.2n} {vdd} {tn(23)+thigh} {vdd} {tn(23)+thigh+0.2n} 0
+ {tn(24)} 0 {tn(24)+0.2n} {vdd} {tn(24)+thigh} {vdd} {tn(24)+thigh+0.2n} 0
+ {tn(25)} 0 {tn(25)+0.2n} {vdd} {tn(25)+thigh} {vdd} {tn(25)+thigh+0.2n} 0
+ {tn(26)} 0 {tn(26)+0.2n} {vdd} {tn(26)+thigh} {vdd} {tn(26)+thigh+0.2n} 0
+ {tn(27)} 0 {tn(27)+0.2n} {vdd} {tn(27)+thigh} {vdd} {tn(27)+thigh+0.2n} 0
+ {tn(28)} 0 {tn(28)+0.2n} {vdd} {tn(28)+thigh} {vdd} {tn(28)+thigh+0.2n} 0
+ {tn(29)} 0 {tn(29)+0.2n} {vdd} {tn(29)+thigh} {vdd} {tn(29)+thigh+0.2n} 0
+ {tn(30)} 0 {tn(30)+0.2n} {vdd} {tn(30)+thigh} {vdd} {tn(30)+thigh+0.2n} 0
+ {tn(31)} 0 {tn(31)+0.2n} {vdd} {tn(31)+thigh} {vdd} {tn(31)+thigh+0.2n} 0
+ {tn(32)} 0 {tn(32)+0.2n} {vdd} {tn(32)+thigh} {vdd} {tn(32)+thigh+0.2n} 0
+ {tn(33)} 0 {tn(33)+0.2n} {vdd} {tn(33)+thigh} {vdd} {tn(33)+thigh+0.2n} 0
+ {tn(34)} 0 {tn(34)+0.2n} {vdd} {tn(34)+thigh} {vdd} {tn(34)+thigh+0.2n} 0
+ {tn(35)} 0 {tn(35)+0.2n} {vdd} {tn(35)+thigh} {vdd} {tn(35)+thigh+0.2n} 0
+ {tn(36)} 0 {tn(36)+0.2n} {vdd} {tn(36)+thigh} {vdd} {tn(36)+thigh+0.2n} 0
+ {tn(37)} 0 {tn(37)+0.2n} {vdd} {tn(37)+thigh} {vdd} {tn(37)+thigh+0.2n} 0
+ {tn(38)} 0 {tn(38)+0.2n} {vdd} {tn(38)+thigh} {vdd} {tn(38)+thigh+0.2n} 0
+ {tn(39)} 0 {tn(39)+0.2n} {vdd} {tn(39)+thigh} {vdd} {tn(39)+thigh+0.2n} 0
+ {tn(40)} 0 {tn(40)+0.2n} {vdd} {tn(40)+thigh} {vdd} {tn(40)+thigh+0.2n} 0
+ {tn(41)} 0 {tn(41)+0.2n} {vdd} {tn(41)+thigh} {vdd} {tn(41)+thigh+0.2n} 0
+ {tn(42)} 0 {tn(42)+0.2n} {vdd} {tn(42)+thigh} {vdd} {tn(42)+thigh+0.2n} 0
+ {tn(43)} 0 {tn(43)+0.2n} {vdd} {tn(43)+thigh} {vdd} {tn(43)+thigh+0.2n} 0
+ {tn(44)} 0 {tn(44)+0.2n} {vdd} {tn(44)+thigh} {vdd} {tn(44)+thigh+0.2n} 0
+ {tn(45)} 0 {tn(45)+0.2n} {vdd} {tn(45)+thigh} {vdd} {tn(45)+thigh+0.2n} 0
+ {tn(46)} 0 {tn(46)+0.2n} {vdd} {tn(46)+thigh} {vdd} {tn(46)+thigh+0.2n} 0
+ {tn(47)} 0 {tn(47)+0.2n} {vdd} {tn(47)+thigh} {vdd} {tn(47)+thigh+0.2n} 0
+ {tn(48)} 0 {tn(48)+0.2n} {vdd} {tn(48)+thigh} {vdd} {tn(48)+thigh+0.2n} 0
+ {tn(49)} 0 {tn(49)+0.2n} {vdd} {tn(49)+thigh} {vdd} {tn(49)+thigh+0.2n} 0
+ {tn(50)} 0 {tn(50)+0.2n} {vdd} {tn(50)+thigh} {vdd} {tn(50)+thigh+0.2n} 0
+ {tn(51)} 0 {tn(51)+0.2n} {vdd} {tn(51)+thigh} {vdd} {tn(51)+thigh+0.2n} 0
+ {tn(52)} 0 {tn(52)+0.2n} {vdd} {tn(52)+thigh} {vdd} {tn(52)+thigh+0.2n} 0
+ {tn(53)} 0 {tn(53)+0.2n} {vdd} {tn(53)+thigh} {vdd} {tn(53)+thigh+0.2n} 0
+ {tn(54)} 0 {tn(54)+0.2n} {vdd} {tn(54)+thigh} {vdd} {tn(54)+thigh+0.2n} 0
+ {tn(55)} 0 {tn(55)+0.2n} {vdd} {tn(55)+thigh} {vdd} {tn(55)+thigh+0.2n} 0
+ {tn(56)} 0 {tn(56)+0.2n} {vdd} {tn(56)+thigh} {vdd} {tn(56)+thigh+0.2n} 0
+ {tn(57)} 0 {tn(57)+0.2n} {vdd} {tn(57)+thigh} {vdd} {tn(57)+thigh+0.2n} 0
+ {tn(58)} 0 {tn(58)+0.2n} {vdd} {tn(58)+thigh} {vdd} {tn(58)+thigh+0.2n} 0
+ {tn(59)} 0 {tn(59)+0.2n} {vdd} {tn(59)+thigh} {vdd} {tn(59)+thigh+0.2n} 0
+ {tn(60)} 0 {tn(60)+0.2n} {vdd} {tn(60)+thigh} {vdd} {tn(60)+thigh+0.2n} 0
+ {tn(61)} 0 {tn(61)+0.2n} {vdd} {tn(61)+thigh} {vdd} {tn(61)+thigh+0.2n} 0
+ {tn(62)} 0 {tn(62)+0.2n} {vdd} {tn(62)+thigh} {vdd} {tn(62)+thigh+0.2n} 0
+ {tn(63)} 0 {tn(63)+0.2n} {vdd} {tn(63)+thigh} {vdd} {tn(63)+thigh+0.2n} 0
+ {tn(64)} 0 {tn(64)+0.2n} {vdd} {tn(64)+thigh} {vdd} {tn(64)+thigh+0.2n} 0
+ {tn(65)} 0 {tn(65)+0.2n} {vdd} {tn(65)+thigh} {vdd} {tn(65)+thigh+0.2n} 0
+ {tn(66)} 0 {tn(66)+0.2n} {vdd} {tn(66)+thigh} {vdd} {tn(66)+thigh+0.2n} 0
+ {tn(67)} 0 {tn(67)+0.2n} {vdd} {tn(67)+thigh} {vdd} {tn(67)+thigh+0.2n} 0
+ {tn(68)} 0 {tn(68)+0.2n} {vdd} {tn(68)+thigh} {vdd} {tn(68)+thigh+0.2n} 0
+ {tn(69)} 0 {tn(69)+0.2n} {vdd} {tn(69)+thigh} {vdd} {tn(69)+thigh+0.2n} 0
+ {tn(70)} 0 {tn(70)+0.2n} {vdd} {tn(70)+thigh} {vdd} {tn(70)+thigh+0.2n} 0
+ {tn(71)} 0 {tn(71)+0.2n} {vdd} {tn(71)+thigh} {vdd} {tn(71)+thigh+0.2n} 0
+ {tn(72)} 0 {tn(72)+0.2n} {vdd} {tn(72)+thigh} {vdd} {tn(72)+thigh+0.2n} 0
+ {tn(73)} 0 {tn(73)+0.2n} {vdd} {tn(73)+thigh} {vdd} {tn(73)+thigh+0.2n} 0
+ {tn(74)} 0 {tn(74)+0.2n} {vdd} {tn(74)+thigh} {vdd} {tn(74)+thigh+0.2n} 0
+ {tn(75)} 0 {tn(75)+0.2n} {vdd} {tn(75)+thigh} {vdd} {tn(75)+thigh+0.2n} 0
+ {tn(76)} 0 {tn(76)+0.2n} {vdd} {tn(76)+thigh} {vdd} {tn(76)+thigh+0.2n} 0
+ {tn(77)} 0 {tn(77)+0.2n} {vdd} {tn(77)+thigh} {vdd} {tn(77)+thigh+0.2n} 0
+ {tn(78)} 0 {tn(78)+0.2n} {vdd} {tn(78)+thigh} {vdd} {tn(78)+thigh+0.2n} 0
+ {tn(79)} 0 {tn(79)+0.2n} {vdd} {tn(79)+thigh} {vdd} {tn(79)+thigh+0.2n} 0
+ {tn(80)} 0 {tn(80)+0.2n} {vdd} {tn(80)+thigh} {vdd} {tn(80)+thigh+0.2n} 0
+ {tn(81)} 0 {tn(81)+0.2n} {vdd} {tn(81)+thigh} {vdd} {tn(81)+thigh+0.2n} 0
+ {tn(82)} 0 {tn(82)+0.2n} {vdd} {tn(82)+thigh} {vdd} {tn(82)+thigh+0.2n} 0
+ {tn(83)} 0 {tn(83)+0.2n} {vdd} {tn(83)+thigh} {vdd} {tn(83)+thigh+0.2n} 0
+ {tn(84)} 0 {tn(84)+0.2n} {vdd} {tn(84)+thigh} {vdd} {tn(84)+thigh+0.2n} 0
+ {tn(85)} 0 {tn(85)+0.2n} {vdd} {tn(85)+thigh} {vdd} {tn(85)+thigh+0.2n} 0
+ {tn(86)} 0 {tn(86)+0.2n} {vdd} {tn(86)+thigh} {vdd} {tn(86)+thigh+0.2n} 0
+ {tn(87)} 0 {tn(87)+0.2n} {vdd} {tn(87)+thigh} {vdd} {tn(87)+thigh+0.2n} 0
+ {tn(88)} 0 {tn(88)+0.2n} {vdd} {tn(88)+thigh} {vdd} {tn(88)+thigh+0.2n} 0
+ {tn(89)} 0 {tn(89)+0.2n} {vdd} {tn(89)+thigh} {vdd} {tn(89)+thigh+0.2n} 0
+ {tn(90)} 0 {tn(90)+0.2n} {vdd} {tn(90)+thigh} {vdd} {tn(90)+thigh+0.2n} 0
+ {tn(91)} 0 {tn(91)+0.2n} {vdd} {tn(91)+thigh} {vdd} {tn(91)+thigh+0.2n} 0
+ {tn(92)} 0 {tn(92)+0.2n} {vdd} {tn(92)+thigh} {vdd} {tn(92)+thigh+0.2n} 0
+ {tn(93)} 0 {tn(93)+0.2n} {vdd} {tn(93)+thigh} {vdd} {tn(93)+thigh+0.2n} 0
+ {tn(94)} 0 {tn(94)+0.2n} {vdd} {tn(94)+thigh} {vdd} {tn(94)+thigh+0.2n} 0
+ {tn(95)} 0 {tn(95)+0.2n} {vdd} {tn(95)+thigh} {vdd} {tn(95)+thigh+0.2n} 0
+ {tn(96)} 0 {tn(96)+0.2n} {vdd} {tn(96)+thigh} {vdd} {tn(96)+thigh+0.2n} 0)
Vcmpp cmpp_s 0 pwl(0 0
+ {tp(0)} 0 {tp(0)+0.2n} {vdd} {tp(0)+thigh} {vdd} {tp(0)+thigh+0.2n} 0
+ {tp(1)} 0 {tp(1)+0.2n} {vdd} {tp(1)+thigh} {vdd} {tp(1)+thigh+0.2n} 0
+ {tp(2)} 0 {tp(2)+0.2n} {vdd} {tp(2)+thigh} {vdd} {tp(2)+thigh+0.2n} 0
+ {tp(3)} 0 {tp(3)+0.2n} {vdd} {tp(3)+thigh} {vdd} {tp(3)+thigh+0.2n} 0
+ {tp(4)} 0 {tp(4)+0.2n} {vdd} {tp(4)+thigh} {vdd} {tp(4)+thigh+0.2n} 0
+ {tp(5)} 0 {tp(5)+0.2n} {vdd} {tp(5)+thigh} {vdd} {tp(5)+thigh+0.2n} 0
+ {tp(6)} 0 {tp(6)+0.2n} {vdd} {tp(6)+thigh} {vdd} {tp(6)+thigh+0.2n} 0
+ {tp(7)} 0 {tp(7)+0.2n} {vdd} {tp(7)+thigh} {vdd} {tp(7)+thigh+0.2n} 0
+ {tp(8)} 0 {tp(8)+0.2n} {vdd} {tp(8)+thigh} {vdd} {tp(8)+thigh+0.2n} 0
+ {tp(9)} 0 {tp(9)+0.2n} {vdd} {tp(9)+thigh} {vdd} {tp(9)+thigh+0.2n} 0
+ {tp(10)} 0 {tp(10)+0.2n} {vdd} {tp(10)+thigh} {vdd} {tp(10)+thigh+0.2n} 0
+ {tp(11)} 0 {tp(11)+0.2n} {vdd} {tp(11)+thigh} {vdd} {tp(11)+thigh+0.2n} 0
+ {tp(12)} 0 {tp(12)+0.2n} {vdd} {tp(12)+thigh} {vdd} {tp(12)+thigh+0.2n} 0
+ {tp(13)} 0 {tp(13)+0.2n} {vdd} {tp(13)+thigh} {vdd} {tp(13)+thigh+0.2n} 0
+ {tp(14)} 0 {tp(14)+0.2n} {vdd} {tp(14)+thigh} {vdd} {tp(14)+thigh+0.2n} 0
+ {tp(15)} 0 {tp(15)+0.2n} {vdd} {tp(15)+thigh} {vdd} {tp(15)+thigh+0.2n} 0
+ {tp(16)} 0 {tp(16)+0.2n} {vdd} {tp(16)+thigh} {vdd} {tp(16)+thigh+0.2n} 0
+ {tp(17)} 0 {tp(17)+0.2n} {vdd} {tp(17)+thigh} {vdd} {tp(17)+thigh+0.2n} 0
+ {tp(18)} 0 {tp(18)+0.2n} {vdd} {tp(18)+thigh} {vdd} {tp(18)+thigh+0.2n} 0
+ {tp(19)} 0 {tp(19)+0.2n} {vdd} {tp(19)+thigh} {vdd} {tp(19)+thigh+0.2n} 0
+ {tp(20)} 0 {tp(20)+0.2n} {vdd} {tp(20)+thigh} {vdd} {tp(20)+thigh+0.2n} 0
+ {tp(21)} 0 {tp(21)+0.2n} {vdd} {tp(21)+thigh} {vdd} {tp(21)+thigh+0.2n} 0
+ {tp(22)} 0 {tp(22)+0.2n} {vdd} {tp(22)+thigh} {vdd} {tp(22)+thigh+0.2n} 0
+ {tp(23)} 0 {tp(23)+0.2n} {vdd} {tp(23)+thigh} {vdd} {tp(23)+thigh+0.2n} 0
+ {tp(24)} 0 {tp(24)+0.2n} {vdd} {tp(24)+thigh} {vdd} {tp(24)+thigh+0.2n} 0
+ {tp(25)} 0 {tp(25)+0.2n} {vdd} {tp(25)+thigh} {vdd} {tp(25)+thigh+0.2n} 0
+ {tp(26)} 0 {tp(26)+0.2n} {vdd} {tp(26)+thigh} {vdd} {tp(26)+thigh+0.2n} 0
+ {tp(27)} 0 {tp(27)+0.2n} {vdd} {tp(27)+thigh} {vdd} {tp(27)+thigh+0.2n} 0
+ {tp(28)} 0 {tp(28)+0.2n} {vdd} {tp(28)+thigh} {vdd} {tp(28)+thigh+0.2n} 0
+ {tp(29)} 0 {tp(29)+0.2n} {vdd} {tp(29)+thigh} {vdd} {tp(29)+thigh+0.2n} 0
+ {tp(30)} 0 {tp(30)+0.2n} {vdd} {tp(30)+thigh} {vdd} {tp(30)+thigh+0.2n} 0
+ {tp(31)} 0 {tp(31)+0.2n} {vdd} {tp(31)+thigh} {vdd} {tp(31)+thigh+0.2n} 0
+ {tp(32)} 0 {tp(32)+0.2n} {vdd} {tp(32)+thigh} {vdd} {tp(32)+thigh+0.2n} 0
+ {tp(33)} 0 {tp(33)+0.2n} {vdd} {tp(33)+thigh} {vdd} {tp(33)+thigh+0.2n} 0
+ {tp(34)} 0 {tp(34)+0.2n} {vdd} {tp(34)+thigh} {vdd} {tp(34)+thigh+0.2n} 0
+ {tp(35)} 0 {tp(35)+0.2n} {vdd} {tp(35)+thigh} {vdd} {tp(35)+thigh+0.2n} 0
+ {tp(36)} 0 {tp(36)+0.2n} {vdd} {tp(36)+thigh} {vdd} {tp(36)+thigh+0.2n} 0
+ {tp(37)} 0 {tp(37)+0.2n} {vdd} {tp(37)+thigh} {vdd} {tp(37)+thigh+0.2n} 0
+ {tp(38)} 0 {tp(38)+0.2n} {vdd} {tp(38)+thigh} {vdd} {tp(38)+thigh+0.2n} 0
+ {tp(39)} 0 {tp(39)+0.2n} {vdd} {tp(39)+thigh} {vdd} {tp(39)+thigh+0.2n} 0
+ {tp(40)} 0 {tp(40)+0.2n} {vdd} {tp(40)+thigh} {vdd} {tp(40)+thigh+0.2n} 0
+ {tp(41)} 0 {tp(41)+0.2n} {vdd} {tp(41)+thigh} {vdd} {tp(41)+thigh+0.2n} 0
+ {tp(42)} 0 {tp(42)+0.2n} {vdd} {tp(42)+thigh} {vdd} {tp(42)+thigh+0.2n} 0
+ {tp(43)} 0 {tp(43)+0.2n} {vdd} {tp(43)+thigh} {vdd} {tp(43)+thigh+0.2n} 0
+ {tp(44)} 0 {tp(44)+0.2n} {vdd} {tp(44)+thigh} {vdd} {tp(44)+thigh+0.2n} 0
+ {tp(45)} 0 {tp(45)+0.2n} {vdd} {tp(45)+thigh} {vdd} {tp(45)+thigh+0.2n} 0
+ {tp(46)} 0 {tp(46)+0.2n} {vdd} {tp(46)+thigh} {vdd} {tp(46)+thigh+0.2n} 0
+ {tp(47)} 0 {tp(47)+0.2n} {vdd} {tp(47)+thigh} {vdd} {tp(47)+thigh+0.2n} 0
+ {tp(48)} 0 {tp(48)+0.2n} {vdd} {tp(48)+thigh} {vdd} {tp(48)+thigh+0.2n} 0
+ {tp(49)} 0 {tp(49)+0.2n} {vdd} {tp(49)+thigh} {vdd} {tp(49)+thigh+0.2n} 0
+ {tp(50)} 0 {tp(50)+0.2n} {vdd} {tp(50)+thigh} {vdd} {tp(50)+thigh+0.2n} 0
+ {tp(51)} 0 {tp(51)+0.2n} {vdd} {tp(51)+thigh} {vdd} {tp(51)+thigh+0.2n} 0
+ {tp(52)} 0 {tp(52)+0.2n} {vdd} {tp(52)+thigh} {vdd} {tp(52)+thigh+0.2n} 0
+ {tp(53)} 0 {tp(53)+0.2n} {vdd} {tp(53)+thigh} {vdd} {tp(53)+thigh+0.2n} 0
+ {tp(54)} 0 {tp(54)+0.2n} {vdd} {tp(54)+thigh} {vdd} {tp(54)+thigh+0.2n} 0
+ {tp(55)} 0 {tp(55)+0.2n} {vdd} {tp(55)+thigh} {vdd} {tp(55)+thigh+0.2n} 0
+ {tp(56)} 0 {tp(56)+0.2n} {vdd} {tp(56)+thigh} {vdd} {tp(56)+thigh+0.2n} 0
+ {tp(57)} 0 {tp(57)+0.2n} {vdd} {tp(57)+thigh} {vdd} {tp(57)+thigh+0.2n} 0
+ {tp(58)} 0 {tp(58)+0.2n} {vdd} {tp(58)+thigh} {vdd} {tp(58)+thigh+0.2n} 0
+ {tp(59)} 0 {tp(59)+0.2n} {vdd} {tp(59)+thigh} {vdd} {tp(59)+thigh+0.2n} 0
+ {tp(60)} 0 {tp(60)+0.2n} {vdd} {tp(60)+thigh} {vdd} {tp(60)+thigh+0.2n} 0
+ {tp(61)} 0 {tp(61)+0.2n} {vdd} {tp(61)+thigh} {vdd} {tp(61)+thigh+0.2n} 0
+ {tp(62)} 0 {tp(62)+0.2n} {vdd} {tp(62)+thigh} {vdd} {tp(62)+thigh+0.2n} 0
+ {tp(63)} 0 {tp(63)+0.2n} {vdd} {tp(63)+thigh} {vdd} {tp(63)+thigh+0.2n} 0
+ {tp(64)} 0 {tp(64)+0.2n} {vdd} {tp(64)+thigh} {vdd} {tp(64)+thigh+0.2n} 0
+ {tp(65)} 0 {tp(65)+0.2n} {vdd} {tp(65)+thigh} {vdd} {tp(65)+thigh+0.2n} 0
+ {tp(66)} 0 {tp(66)+0.2n} {vdd} {tp(66)+thigh} {vdd} {tp(66)+thigh+0.2n} 0
+ {tp(67)} 0 {tp(67)+0.2n} {vdd} {tp(67)+thigh} {vdd} {tp(67)+thigh+0.2n} 0
+ {tp(68)} 0 {tp(68)+0.2n} {vdd} {tp(68)+thigh} {vdd} {tp(68)+thigh+0.2n} 0
+ {tp(69)} 0 {tp(69)+0.2n} {vdd} {tp(69)+thigh} {vdd} {tp(69)+thigh+0.2n} 0
+ {tp(70)} 0 {tp(70)+0.2n} {vdd} {tp(70)+thigh} {vdd} {tp(70)+thigh+0.2n} 0
+ {tp(71)} 0 {tp(71)+0.2n} {vdd} {tp(71)+thigh} {vdd} {tp(71)+thigh+0.2n} 0
+ {tp(72)} 0 {tp(72)+0.2n} {vdd} {tp(72)+thigh} {vdd} {tp(72)+thigh+0.2n} 0
+ {tp(73)} 0 {tp(73)+0.2n} {vdd} {tp(73)+thigh} {vdd} {tp(73)+thigh+0.2n} 0
+ {tp(74)} 0 {tp(74)+0.2n} {vdd} {tp(74)+thigh} {vdd} {tp(74)+thigh+0.2n} 0
+ {tp(75)} 0 {tp(75)+0.2n} {vdd} {tp(75)+thigh} {vdd} {tp(75)+thigh+0.2n} 0
+ {tp(76)} 0 {tp(76)+0.2n} {vdd} {tp(76)+thigh} {vdd} {tp(76)+thigh+0.2n} 0
+ {tp(77)} 0 {tp(77)+0.2n} {vdd} {tp(77)+thigh} {vdd} {tp(77)+thigh+0.2n} 0
+ {tp(78)} 0 {tp(78)+0.2n} {vdd} {tp(78)+thigh} {vdd} {tp(78)+thigh+0.2n} 0
+ {tp(79)} 0 {tp(79)+0.2n} {vdd} {tp(79)+thigh} {vdd} {tp(79)+thigh+0.2n} 0
+ {tp(80)} 0 {tp(80)+0.2n} {vdd} {tp(80)+thigh} {vdd} {tp(80)+thigh+0.2n} 0
+ {tp(81)} 0 {tp(81)+0.2n} {vdd} {tp(81)+thigh} {vdd} {tp(81)+thigh+0.2n} 0
+ {tp(82)} 0 {tp(82)+0.2n} {vdd} {tp(82)+thigh} {vdd} {tp(82)+thigh+0.2n} 0
+ {tp(83)} 0 {tp(83)+0.2n} {vdd} {tp(83)+thigh} {vdd} {tp(83)+thigh+0.2n} 0
+ {tp(84)} 0 {tp(84)+0.2n} {vdd} {tp(84)+thigh} {vdd} {tp(84)+thigh+0.2n} 0
+ {tp(85)} 0 {tp(85)+0.2n} {vdd} {tp(85)+thigh} {vdd} {tp(85)+thigh+0.2n} 0
+ {tp(86)} 0 {tp(86)+0.2n} {vdd} {tp(86)+thigh} {vdd} {tp(86)+thigh+0.2n} 0
+ {tp(87)} 0 {tp(87)+0.2n} {vdd} {tp(87)+thigh} {vdd} {tp(87)+thigh+0.2n} 0
+ {tp(88)} 0 {tp(88)+0.2n} {vdd} {tp(88)+thigh} {vdd} {tp(88)+thigh+0.2n} 0
+ {tp(89)} 0 {tp(89)+0.2n} {vdd} {tp(89)+thigh} {vdd} {tp(89)+thigh+0.2n} 0
+ {tp(90)} 0 {tp(90)+0.2n} {vdd} {tp(90)+thigh} {vdd} {tp(90)+thigh+0.2n} 0
+ {tp(91)} 0 {tp(91)+0.2n} {vdd} {tp(91)+thigh} {vdd} {tp(91)+thigh+0.2n} 0
+ {tp(92)} 0 {tp(92)+0.2n} {vdd} {tp(92)+thigh} {vdd} {tp(92)+thigh+0.2n} 0
+ {tp(93)} 0 {tp(93)+0.2n} {vdd} {tp(93)+thigh} {vdd} {tp(93)+thigh+0.2n} 0
+ {tp(94)} 0 {tp(94)+0.2n} {vdd} {tp(94)+thigh} {vdd} {tp(94)+thigh+0.2n} 0
+ {tp(95)} 0 {tp(95)+0.2n} {vdd} {tp(95)+thigh} {vdd} {tp(95)+thigh+0.2n} 0
+ {tp(96)} 0 {tp(96)+0.2n} {vdd} {tp(96)+thigh} {vdd} {tp(96)+thigh+0.2n} 0)

* Clock, strobe, reset, range and trim 4'b1000 on the logic's pins
* clk is a triangle that rises through mid-supply a quarter into each cycle.
Vclk clk 0 pwl(0 0 {tclk/2} {vdd} {tclk} 0) r=0
Vstrobe strobe 0 pwl(0 0
+ {ts(0)-tclk/8} 0 {ts(0)+tclk/8} {vdd} {ts(0)+500n} {vdd} {ts(0)+500n+tclk/4} 0
+ {ts(1)-tclk/8} 0 {ts(1)+tclk/8} {vdd} {ts(1)+500n} {vdd} {ts(1)+500n+tclk/4} 0
+ {ts(2)-tclk/8} 0 {ts(2)+tclk/8} {vdd} {ts(2)+500n} {vdd} {ts(2)+500n+tclk/4} 0
+ {ts(3)-tclk/8} 0 {ts(3)+tclk/8} {vdd} {ts(3)+500n} {vdd} {ts(3)+500n+tclk/4} 0
+ {ts(4)-tclk/8} 0 {ts(4)+tclk/8} {vdd} {ts(4)+500n} {vdd} {ts(4)+500n+tclk/4} 0
+ {ts(5)-tclk/8} 0 {ts(5)+tclk/8} {vdd} {ts(5)+500n} {vdd} {ts(5)+500n+tclk/4} 0
+ {ts(6)-tclk/8} 0 {ts(6)+tclk/8} {vdd} {ts(6)+500n} {vdd} {ts(6)+500n+tclk/4} 0
+ {ts(7)-tclk/8} 0 {ts(7)+tclk/8} {vdd} {ts(7)+500n} {vdd} {ts(7)+500n+tclk/4} 0
+ {ts(8)-tclk/8} 0 {ts(8)+tclk/8} {vdd} {ts(8)+500n} {vdd} {ts(8)+500n+tclk/4} 0
+ {ts(9)-tclk/8} 0 {ts(9)+tclk/8} {vdd} {ts(9)+500n} {vdd} {ts(9)+500n+tclk/4} 0
+ {ts(10)-tclk/8} 0 {ts(10)+tclk/8} {vdd} {ts(10)+500n} {vdd} {ts(10)+500n+tclk/4} 0
+ {ts(11)-tclk/8} 0 {ts(11)+tclk/8} {vdd} {ts(11)+500n} {vdd} {ts(11)+500n+tclk/4} 0
+ {ts(12)-tclk/8} 0 {ts(12)+tclk/8} {vdd} {ts(12)+500n} {vdd} {ts(12)+500n+tclk/4} 0
+ {ts(13)-tclk/8} 0 {ts(13)+tclk/8} {vdd} {ts(13)+500n} {vdd} {ts(13)+500n+tclk/4} 0
+ {ts(14)-tclk/8} 0 {ts(14)+tclk/8} {vdd} {ts(14)+500n} {vdd} {ts(14)+500n+tclk/4} 0
+ {ts(15)-tclk/8} 0 {ts(15)+tclk/8} {vdd} {ts(15)+500n} {vdd} {ts(15)+500n+tclk/4} 0
+ {ts(16)-tclk/8} 0 {ts(16)+tclk/8} {vdd} {ts(16)+500n} {vdd} {ts(16)+500n+tclk/4} 0
+ {ts(17)-tclk/8} 0 {ts(17)+tclk/8} {vdd} {ts(17)+500n} {vdd} {ts(17)+500n+tclk/4} 0
+ {ts(18)-tclk/8} 0 {ts(18)+tclk/8} {vdd} {ts(18)+500n} {vdd} {ts(18)+500n+tclk/4} 0
+ {ts(19)-tclk/8} 0 {ts(19)+tclk/8} {vdd} {ts(19)+500n} {vdd} {ts(19)+500n+tclk/4} 0
+ {ts(20)-tclk/8} 0 {ts(20)+tclk/8} {vdd} {ts(20)+500n} {vdd} {ts(20)+500n+tclk/4} 0
+ {ts(21)-tclk/8} 0 {ts(21)+tclk/8} {vdd} {ts(21)+500n} {vdd} {ts(21)+500n+tclk/4} 0
+ {ts(22)-tclk/8} 0 {ts(22)+tclk/8} {vdd} {ts(22)+500n} {vdd} {ts(22)+500n+tclk/4} 0
+ {ts(23)-tclk/8} 0 {ts(23)+tclk/8} {vdd} {ts(23)+500n} {vdd} {ts(23)+500n+tclk/4} 0
+ {ts(24)-tclk/8} 0 {ts(24)+tclk/8} {vdd} {ts(24)+500n} {vdd} {ts(24)+500n+tclk/4} 0
+ {ts(25)-tclk/8} 0 {ts(25)+tclk/8} {vdd} {ts(25)+500n} {vdd} {ts(25)+500n+tclk/4} 0
+ {ts(26)-tclk/8} 0 {ts(26)+tclk/8} {vdd} {ts(26)+500n} {vdd} {ts(26)+500n+tclk/4} 0
+ {ts(27)-tclk/8} 0 {ts(27)+tclk/8} {vdd} {ts(27)+500n} {vdd} {ts(27)+500n+tclk/4} 0
+ {ts(28)-tclk/8} 0 {ts(28)+tclk/8} {vdd} {ts(28)+500n} {vdd} {ts(28)+500n+tclk/4} 0
+ {ts(29)-tclk/8} 0 {ts(29)+tclk/8} {vdd} {ts(29)+500n} {vdd} {ts(29)+500n+tclk/4} 0
+ {ts(30)-tclk/8} 0 {ts(30)+tclk/8} {vdd} {ts(30)+500n} {vdd} {ts(30)+500n+tclk/4} 0
+ {ts(31)-tclk/8} 0 {ts(31)+tclk/8} {vdd} {ts(31)+500n} {vdd} {ts(31)+500n+tclk/4} 0
+ {ts(32)-tclk/8} 0 {ts(32)+tclk/8} {vdd} {ts(32)+500n} {vdd} {ts(32)+500n+tclk/4} 0
+ {ts(33)-tclk/8} 0 {ts(33)+tclk/8} {vdd} {ts(33)+500n} {vdd} {ts(33)+500n+tclk/4} 0
+ {ts(34)-tclk/8} 0 {ts(34)+tclk/8} {vdd} {ts(34)+500n} {vdd} {ts(34)+500n+tclk/4} 0
+ {ts(35)-tclk/8} 0 {ts(35)+tclk/8} {vdd} {ts(35)+500n} {vdd} {ts(35)+500n+tclk/4} 0
+ {ts(36)-tclk/8} 0 {ts(36)+tclk/8} {vdd} {ts(36)+500n} {vdd} {ts(36)+500n+tclk/4} 0
+ {ts(37)-tclk/8} 0 {ts(37)+tclk/8} {vdd} {ts(37)+500n} {vdd} {ts(37)+500n+tclk/4} 0
+ {ts(38)-tclk/8} 0 {ts(38)+tclk/8} {vdd} {ts(38)+500n} {vdd} {ts(38)+500n+tclk/4} 0
+ {ts(39)-tclk/8} 0 {ts(39)+tclk/8} {vdd} {ts(39)+500n} {vdd} {ts(39)+500n+tclk/4} 0
+ {ts(40)-tclk/8} 0 {ts(40)+tclk/8} {vdd} {ts(40)+500n} {vdd} {ts(40)+500n+tclk/4} 0
+ {ts(41)-tclk/8} 0 {ts(41)+tclk/8} {vdd} {ts(41)+500n} {vdd} {ts(41)+500n+tclk/4} 0
+ {ts(42)-tclk/8} 0 {ts(42)+tclk/8} {vdd} {ts(42)+500n} {vdd} {ts(42)+500n+tclk/4} 0
+ {ts(43)-tclk/8} 0 {ts(43)+tclk/8} {vdd} {ts(43)+500n} {vdd} {ts(43)+500n+tclk/4} 0
+ {ts(44)-tclk/8} 0 {ts(44)+tclk/8} {vdd} {ts(44)+500n} {vdd} {ts(44)+500n+tclk/4} 0
+ {ts(45)-tclk/8} 0 {ts(45)+tclk/8} {vdd} {ts(45)+500n} {vdd} {ts(45)+500n+tclk/4} 0
+ {ts(46)-tclk/8} 0 {ts(46)+tclk/8} {vdd} {ts(46)+500n} {vdd} {ts(46)+500n+tclk/4} 0
+ {ts(47)-tclk/8} 0 {ts(47)+tclk/8} {vdd} {ts(47)+500n} {vdd} {ts(47)+500n+tclk/4} 0
+ {ts(48)-tclk/8} 0 {ts(48)+tclk/8} {vdd} {ts(48)+500n} {vdd} {ts(48)+500n+tclk/4} 0
+ {ts(49)-tclk/8} 0 {ts(49)+tclk/8} {vdd} {ts(49)+500n} {vdd} {ts(49)+500n+tclk/4} 0
+ {ts(50)-tclk/8} 0 {ts(50)+tclk/8} {vdd} {ts(50)+500n} {vdd} {ts(50)+500n+tclk/4} 0
+ {ts(51)-tclk/8} 0 {ts(51)+tclk/8} {vdd} {ts(51)+500n} {vdd} {ts(51)+500n+tclk/4} 0
+ {ts(52)-tclk/8} 0 {ts(52)+tclk/8} {vdd} {ts(52)+500n} {vdd} {ts(52)+500n+tclk/4} 0
+ {ts(53)-tclk/8} 0 {ts(53)+tclk/8} {vdd} {ts(53)+500n} {vdd} {ts(53)+500n+tclk/4} 0
+ {ts(54)-tclk/8} 0 {ts(54)+tclk/8} {vdd} {ts(54)+500n} {vdd} {ts(54)+500n+tclk/4} 0
+ {ts(55)-tclk/8} 0 {ts(55)+tclk/8} {vdd} {ts(55)+500n} {vdd} {ts(55)+500n+tclk/4} 0
+ {ts(56)-tclk/8} 0 {ts(56)+tclk/8} {vdd} {ts(56)+500n} {vdd} {ts(56)+500n+tclk/4} 0
+ {ts(57)-tclk/8} 0 {ts(57)+tclk/8} {vdd} {ts(57)+500n} {vdd} {ts(57)+500n+tclk/4} 0
+ {ts(58)-tclk/8} 0 {ts(58)+tclk/8} {vdd} {ts(58)+500n} {vdd} {ts(58)+500n+tclk/4} 0
+ {ts(59)-tclk/8} 0 {ts(59)+tclk/8} {vdd} {ts(59)+500n} {vdd} {ts(59)+500n+tclk/4} 0
+ {ts(60)-tclk/8} 0 {ts(60)+tclk/8} {vdd} {ts(60)+500n} {vdd} {ts(60)+500n+tclk/4} 0
+ {ts(61)-tclk/8} 0 {ts(61)+tclk/8} {vdd} {ts(61)+500n} {vdd} {ts(61)+500n+tclk/4} 0
+ {ts(62)-tclk/8} 0 {ts(62)+tclk/8} {vdd} {ts(62)+500n} {vdd} {ts(62)+500n+tclk/4} 0
+ {ts(63)-tclk/8} 0 {ts(63)+tclk/8} {vdd} {ts(63)+500n} {vdd} {ts(63)+500n+tclk/4} 0
+ {ts(64)-tclk/8} 0 {ts(64)+tclk/8} {vdd} {ts(64)+500n} {vdd} {ts(64)+500n+tclk/4} 0
+ {ts(65)-tclk/8} 0 {ts(65)+tclk/8} {vdd} {ts(65)+500n} {vdd} {ts(65)+500n+tclk/4} 0
+ {ts(66)-tclk/8} 0 {ts(66)+tclk/8} {vdd} {ts(66)+500n} {vdd} {ts(66)+500n+tclk/4} 0
+ {ts(67)-tclk/8} 0 {ts(67)+tclk/8} {vdd} {ts(67)+500n} {vdd} {ts(67)+500n+tclk/4} 0
+ {ts(68)-tclk/8} 0 {ts(68)+tclk/8} {vdd} {ts(68)+500n} {vdd} {ts(68)+500n+tclk/4} 0
+ {ts(69)-tclk/8} 0 {ts(69)+tclk/8} {vdd} {ts(69)+500n} {vdd} {ts(69)+500n+tclk/4} 0
+ {ts(70)-tclk/8} 0 {ts(70)+tclk/8} {vdd} {ts(70)+500n} {vdd} {ts(70)+500n+tclk/4} 0
+ {ts(71)-tclk/8} 0 {ts(71)+tclk/8} {vdd} {ts(71)+500n} {vdd} {ts(71)+500n+tclk/4} 0
+ {ts(72)-tclk/8} 0 {ts(72)+tclk/8} {vdd} {ts(72)+500n} {vdd} {ts(72)+500n+tclk/4} 0
+ {ts(73)-tclk/8} 0 {ts(73)+tclk/8} {vdd} {ts(73)+500n} {vdd} {ts(73)+500n+tclk/4} 0
+ {ts(74)-tclk/8} 0 {ts(74)+tclk/8} {vdd} {ts(74)+500n} {vdd} {ts(74)+500n+tclk/4} 0
+ {ts(75)-tclk/8} 0 {ts(75)+tclk/8} {vdd} {ts(75)+500n} {vdd} {ts(75)+500n+tclk/4} 0
+ {ts(76)-tclk/8} 0 {ts(76)+tclk/8} {vdd} {ts(76)+500n} {vdd} {ts(76)+500n+tclk/4} 0
+ {ts(77)-tclk/8} 0 {ts(77)+tclk/8} {vdd} {ts(77)+500n} {vdd} {ts(77)+500n+tclk/4} 0
+ {ts(78)-tclk/8} 0 {ts(78)+tclk/8} {vdd} {ts(78)+500n} {vdd} {ts(78)+500n+tclk/4} 0
+ {ts(79)-tclk/8} 0 {ts(79)+tclk/8} {vdd} {ts(79)+500n} {vdd} {ts(79)+500n+tclk/4} 0
+ {ts(80)-tclk/8} 0 {ts(80)+tclk/8} {vdd} {ts(80)+500n} {vdd} {ts(80)+500n+tclk/4} 0
+ {ts(81)-tclk/8} 0 {ts(81)+tclk/8} {vdd} {ts(81)+500n} {vdd} {ts(81)+500n+tclk/4} 0
+ {ts(82)-tclk/8} 0 {ts(82)+tclk/8} {vdd} {ts(82)+500n} {vdd} {ts(82)+500n+tclk/4} 0
+ {ts(83)-tclk/8} 0 {ts(83)+tclk/8} {vdd} {ts(83)+500n} {vdd} {ts(83)+500n+tclk/4} 0
+ {ts(84)-tclk/8} 0 {ts(84)+tclk/8} {vdd} {ts(84)+500n} {vdd} {ts(84)+500n+tclk/4} 0
+ {ts(85)-tclk/8} 0 {ts(85)+tclk/8} {vdd} {ts(85)+500n} {vdd} {ts(85)+500n+tclk/4} 0
+ {ts(86)-tclk/8} 0 {ts(86)+tclk/8} {vdd} {ts(86)+500n} {vdd} {ts(86)+500n+tclk/4} 0
+ {ts(87)-tclk/8} 0 {ts(87)+tclk/8} {vdd} {ts(87)+500n} {vdd} {ts(87)+500n+tclk/4} 0
+ {ts(88)-tclk/8} 0 {ts(88)+tclk/8} {vdd} {ts(88)+500n} {vdd} {ts(88)+500n+tclk/4} 0
+ {ts(89)-tclk/8} 0 {ts(89)+tclk/8} {vdd} {ts(89)+500n} {vdd} {ts(89)+500n+tclk/4} 0
+ {ts(90)-tclk/8} 0 {ts(90)+tclk/8} {vdd} {ts(90)+500n} {vdd} {ts(90)+500n+tclk/4} 0
+ {ts(91)-tclk/8} 0 {ts(91)+tclk/8} {vdd} {ts(91)+500n} {vdd} {ts(91)+500n+tclk/4} 0
+ {ts(92)-tclk/8} 0 {ts(92)+tclk/8} {vdd} {ts(92)+500n} {vdd} {ts(92)+500n+tclk/4} 0
+ {ts(93)-tclk/8} 0 {ts(93)+tclk/8} {vdd} {ts(93)+500n} {vdd} {ts(93)+500n+tclk/4} 0
+ {ts(94)-tclk/8} 0 {ts(94)+tclk/8} {vdd} {ts(94)+500n} {vdd} {ts(94)+500n+tclk/4} 0
+ {ts(95)-tclk/8} 0 {ts(95)+tclk/8} {vdd} {ts(95)+500n} {vdd} {ts(95)+500n+tclk/4} 0
+ {ts(96)-tclk/8} 0 {ts(96)+tclk/8} {vdd} {ts(96)+500n} {vdd} {ts(96)+500n+tclk/4} 0)
Vrst_n rst_n 0 pwl(0 0 100n 0 110n {vdd})
Vrange range 0 0
Vtrim_3 trim_3 0 {vdd}
Vtrim_2 trim_2 0 0
Vtrim_1 trim_1 0 0
Vtrim_0 trim_0 0 0

* Logic, its outputs on the nodes that the fixture's cells take to the ring
* The comparators reach the logic through kit cells as in the channel, and
* ring_clk and the taps through the fixture's load cells.
xlogic clk strobe rst_n range trim_3 trim_2 trim_1 trim_0 l_cmp_p l_cmp_n clk_out
+ tap1_out tap2_out tap3_out tap4_out code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 valid overflow
+ start rst_s arm_s range_q t3_s t2_s t1_s t0_s vddd 0 vettle_logic
xin_cmp_p l_cmp_p cmp_p vlog 0 sg13g2_buf_1
xin_cmp_n l_cmp_n cmp_n vlog 0 sg13g2_buf_1
.endif

.control
set num_threads=1
* The first run has no XSPICE device and keeps ngspice's trtol of 7; the
* conversions keep it too, where ngspice would cut it to 1 for the bridges. The
* ring's edge times moved 6 ps (0.005 LSB) from trtol 1 to 7 at typ.
set xtrtol=7
save v(ring_clk) v(vddd_src)

* Schedule settings, kept in the constants plot so that they outlive each run
setplot const
let slots = nneg+1+npos
if slots gt 97
  echo "error: the window drivers hold rows for 97 conversions, not $&slots"
  quit 1
end
let t_stop1 = topen+80n
let t_stop2 = tstrobe+slots*tslot
set t_stop1 = $&t_stop1
set t_stop2 = $&t_stop2
set tmax = $&tmax

* Measure one LSB in a long window
* As ring_bins.sp: the ring period from the second to the fourth rise of
* ring_clk, with the window as long after arm as in the conversions.
tran 0.1n $t_stop1 0 $tmax
rusage time
let th = 0.5*v(vddd_src)[0]
let t_a = -1
let t_b = -1
meas tran t_a when v(ring_clk)=$&th rise=2
meas tran t_b when v(ring_clk)=$&th rise=4
if (t_a lt 0)|(t_b le t_a)
  echo "error: the ring did not run in the long window"
  quit 1
end
let lsb_ns = 1e9*(t_b-t_a)/20
print lsb_ns
set lsb_ns = $&lsb_ns

* Set the schedule from it
* nneg windows with cmp_p first from nneg/4 LSB down, zero, then npos windows
* with cmp_n first, in quarter-LSB steps.
setplot const
let lsb_ns = $lsb_ns
let lsb = 1e-9*lsb_ns
let dwv = lsb/4
let w0v = -nneg*dwv
alterparam dw = $&dwv
alterparam w0 = $&w0v
alterparam logic = 1
reset
save v(ring_clk) v(vddd_src) v(cmp_n) v(cmp_p) v(valid) v(overflow)
+ v(code_7) v(code_6) v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0)
tran 0.1n $t_stop2 0 $tmax uic
rusage time

* Read every conversion
* The window is timed at the ring's own cmp_n and cmp_p (positive when cmp_n
* leads), and the code at the logic's bridge just before the next strobe, with
* overflow beside it.
let th = 0.5*v(vddd_src)[0]
let codev = (v(code_0) gt th)+2*(v(code_1) gt th)+4*(v(code_2) gt th)+8*(v(code_3) gt th)
let codev = codev+16*(v(code_4) gt th)+32*(v(code_5) gt th)+64*(v(code_6) gt th)-128*(v(code_7) gt th)
let overv = v(overflow) gt th
let n = length(time)
let hi = v(valid) gt th
let valids = floor(mean(hi[1,n-1] gt hi[0,n-2])*(n-1)+0.5)
let slots = const.slots
let kz = const.nneg
let k_last = slots-1
let w_lsb = vector(slots)*0
let code = vector(slots)*0
let mag = vector(slots)*0
let overflows = 0
let window_error_lsb = 0
let vn = v(cmp_n)
let vp = v(cmp_p)
* Each edge is found by counting the points below mid-supply from 2 ns before
* its set time, and interpolated between the two points around it (meas gives
* its time to 7 digits, 100 ps late in the run, which is 0.09 LSB).
let k = 0
while k lt slots
  let t_set = const.topen0+k*const.tslot
  let i = floor(mean(time lt t_set-2n)*n+0.5)
  let i = i+floor(mean((time ge t_set-2n)*(time lt t_set+3n)*(vn lt th))*n+0.5)-1
  if (vn[i] ge th)|(vn[i+1] lt th)
    echo "error: no cmp_n edge near its time in conversion $&k"
    quit 1
  end
  let t_n = time[i]+(th-vn[i])*(time[i+1]-time[i])/(vn[i+1]-vn[i])
  let t_set = t_set+const.w0v+k*const.dwv
  let i = floor(mean(time lt t_set-2n)*n+0.5)
  let i = i+floor(mean((time ge t_set-2n)*(time lt t_set+3n)*(vp lt th))*n+0.5)-1
  if (vp[i] ge th)|(vp[i+1] lt th)
    echo "error: no cmp_p edge near its time in conversion $&k"
    quit 1
  end
  let t_p = time[i]+(th-vp[i])*(time[i+1]-time[i])/(vp[i+1]-vp[i])
  let w_set = (k-kz)/4
  let w_lsb[k] = (t_p-t_n)/const.lsb
  let window_error_lsb = max(window_error_lsb, abs(w_lsb[k]-w_set))
  let t_read = const.tstrobe+(k+1)*const.tslot-50n
  let i_read = floor(mean(time lt t_read)*n)
  let code[k] = codev[i_read]
  let mag[k] = abs(code[k])
  let overflows = overflows+overv[i_read]
  let w_now = w_lsb[k]
  let code_now = code[k]
  echo "window: set_lsb $&w_set lsb $&w_now code $&code_now"
  let k = k+1
end
if (valids ne slots)|(overflows gt 0)
  echo "error: $&valids conversions read of $&slots, $&overflows with overflow"
  quit 1
end

* Find each code's first window on the positive side
* Code c begins midway between the last window that read below c and the
* first that read c or more, so a code that is never read has no width.
let cmax = vecmax(mag[kz,k_last])
if (mag[kz] gt 0)|(cmax lt 2)
  echo "error: the positive sweep does not hold code 1 whole"
  quit 1
end
let begin = vector(cmax+1)*0
let c = 1
while c le cmax
  let k = kz
  let j = -1
  while j lt 0
    if mag[k] ge c
      let j = k
    end
    let k = k+1
  end
  let begin[c] = (w_lsb[j-1]+w_lsb[j])/2
  let c = c+1
end
let code1_begin_lsb = begin[1]

* Find where code -1 begins on the negative side
let k = kz-1
let j = -1
while (j lt 0)&(k ge 0)
  if mag[k] ge 1
    let j = k
  end
  let k = k-1
end
if j lt 0
  echo "error: no window on the negative side read code -1"
  quit 1
end
let code_m1_begin_lsb = -(w_lsb[j]+w_lsb[j+1])/2
let code0_width_lsb = code1_begin_lsb+code_m1_begin_lsb

* Widths of the codes wholly inside the positive sweep, 1 to cmax-1
let width = begin[2,cmax]-begin[1,cmax-1]
let code_min_lsb = vecmin(width)
let code_max_lsb = vecmax(width)
let c = 1
while c lt cmax
  let width_now = width[c-1]
  echo "width: code $&c lsb $&width_now"
  let c = c+1
end

* Codes from 0 to cmax that no positive window read, longer windows that read
* smaller magnitudes on either side, and codes of the wrong sign
let missing_codes = 0
let c = 0
while c le cmax
  let missing_codes = missing_codes+(vecmax(mag[kz,k_last] eq c) eq 0)
  let c = c+1
end
let reversals = mean(mag[kz+1,k_last] lt mag[kz,k_last-1])*(k_last-kz)
let reversals = floor(reversals+mean(mag[0,kz-1] lt mag[1,kz])*kz+0.5)
let sign_errors = floor(mean((w_lsb gt 0.1)*(code lt 0)+(w_lsb lt -0.1)*(code gt 0))*slots+0.5)
print lsb_ns code1_begin_lsb code_m1_begin_lsb code0_width_lsb code_min_lsb code_max_lsb
print missing_codes reversals sign_errors cmax window_error_lsb
.endc
.end
