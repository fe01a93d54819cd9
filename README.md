# Vettle

Vettle is a capacitance-to-digital readout channel for a differential capacitive MEMS accelerometer on IHP SG13G2. It turns the difference between the sensor's two sense capacitors (270 fF common mode, 200 aF per 0.1 g) into a signed 8-bit code at 125 kS/s, in a coarse range of 0.2 g per code over +-8 g or a fine range of 0.1 g per code over +-4 g. It runs from 1.08 to 1.32 V over -40 to 85 C. Every analog block is designed at transistor level on the kit's sg13_lv devices, rhigh resistors and MIM capacitors.

A start edge charges both sense nodes through matched rhigh bridges. Two continuous-time comparators fire where each node crosses vref (vdda/2 from an outside divider), so the common-mode capacitance and the supply cancel. The window between the two crossings gates a current-starved ring oscillator of about 90 MHz that freezes where it stands when the window closes. The ring starts on the first comparator and is cut when a replica of its own first stage, started from rest by the second comparator, has switched, so the gate delays of the two edges cancel and code 1 begins about half a stage delay into the window at every corner. The logic counts both edges of its first stage as five codes each and adds the stages that followed the last edge, read from four taps, so a ring period gives ten codes. The order of the crossings gives the sign. The technique follows Lai et al., "A 0.0354 mm2 82 uW 125 KS/s 3-Axis Readout Circuit for Capacitive MEMS Accelerometer", IEEE A-SSCC 2013, Section III.

```
             vdda                          vddd
   start ->+------------+  top    +-----------------------------+
   rst   ->| start      |-------->| vettle_core                 |
   range ->| driver,    | tap_p/n | bridge_p  4M + 4M  -> inp   |--- sensor C_p
           | reset sw   |-------->| bridge_n  4M + 4M  -> inn   |--- sensor C_n
           +------------+ inp/inn | comp_p  comp_n, vref filters|<-- vref
                                  +--------------+--------------+
   +-------------+                    cmp_p      |   cmp_n
   | bias        | ib_comp_p/n   +---------------v----------------+
   | beta mult.  |-------------->| ring_osc: window gate, freeze, |-- ring_clk
   | + vref/R_r  |  ib_ring      | 5 starved stages, trim, taps   |-- tap1..tap4
   +-------------+-------------->+--------------------------------+
        logic (clk 8 MHz, strobe, ring_clk, taps): sequencer, counters, phase, sign, code
```

## Results

The channel benches simulate the drawn core from its extraction (capacitance only) and the other blocks as schematics with junction areas and estimated wire loads, inside blocks as well as between them. Mismatch rows use 40 fixed seeds at each temperature or corner. The runs behind the figures are:

| Run | Command | Tree |
|---|---|---|
| A | `bash .ci/run` (`make test`: the tests and `signoff run` on both configurations), HOME empty, in a clean clone | 3b4f75a |
| B | `make crossings` (doc/crossings.rst), with the channel benches' 2 ns largest step and KLU | d005891 |
| C | `make ring-codes-trims TRIM_JOBS=4` (doc/ring_codes_trims.rst) | c662696 |
| D | `signoff sim signoff/vettle.toml runts` at each corner, recorded by `scripts/runts_record.py` (doc/runts.rst) | 667cd6c |
| E | `signoff sim signoff/vettle.toml ring` at each corner (design notes, the ring bench's table) | a380e12 |

Run A gave SIGNOFF PASS for the core. The channel's power bench stopped in its channel half at typ ("timestep too small" at the node inp, 6.51 us in), so the power rows have no figure on this tree (abb1927 caps that half's step at 1 ns, see the power row), and every other row of the channel was met or is listed in `signoff/pending`. The run took about 60 minutes on 8 cores: the channel benches ran about a quarter slower on the matched ring and the new buffers (the transfer bench about 30 CPU minutes a corner against 24), and the rows of the project's own, which signoff runs after the locked rows, end with the runts bench's two runs of about 20 minutes. signoff's table says "met on the schematic" for the channel rows because the bias, start driver, ring and cells are schematics; the core inside them is its extraction. The sign-off runs every unrestricted row at typ, slow, fast and the project's corner ss_bcs_lowv_hot (ss MOS, bcs passives, 1.08 V, 85 C), a crossing kept as a corner.

| Specification row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| Coarse codes at 0, +-8, +-16 fF, largest error (`codes_typical`) | at most 2 codes | 1 | typ | A |
| Wrong signs, non-monotonic steps (`sign`, `monotonic`) | 0 | 0 and 0 | every corner | A |
| Full scale, before trim (`full_scale_low`, `full_scale_high`) | 28 to 52 codes | 33 to 39 codes | every corner | A |
| Strobe to reset complete, fine range, +8 fF (`conversion_time`) | at most 8 us | 5.37 us | slow | A |
| Zero-g offset within +-6 fF, coarse (`offset_coarse`) | at least 38 of 40 | 40 of 40 at -40 C and at 85 C | slow | A |
| Zero-g offset within +-6 fF, fine (`offset_fine`) | at least 38 of 40 | 40 of 40 at -40 C and at 85 C | slow | A |
| Average power, +8 fF coarse (`power`, `power_stretch`) | at most 75 uW, goal 50 uW | no figure in run A: the bench's channel half stopped. With its step capped at 1 ns (abb1927) a copy of that half ran through, 16.14 uW analog and code 19; the whole bench has not been rerun (26.3 uW on the ring before this issue, 677af1b) | typ | A |
| Bias start-up, 1 us and 100 us ramps (`bias_startup`) | at most 8 us | 6.08 us worst (slow, 100 us ramp); 6.1 us at the worst crossing | every corner; crossings | A; B |
| Phase margin of the vref/R_r loop (`loop_stability`) | at least 45 deg | 71.1 deg worst; 69.2 deg at the worst crossing | every corner; crossings | A; B |
| Model against transistors (`model_agreement`) | at most 2 codes | not built yet | | |
| Input-referred noise, fine (`model_noise`, stretch) | at most 0.3 fF rms | not built yet | | |
| Logic bench, reset test, flow rows | | not built yet | | |

The transfer bench's coarse codes from -16 to +16 fF in 4 fF steps (ideal -40 -30 -20 -10 0 10 20 30 40), run A:

| Corner | Codes | Largest error |
|---|---|---|
| typ | -39 -29 -19 -10 0 9 19 29 39 | 1 |
| slow | -39 -29 -19 -10 0 10 19 29 38 | 2 |
| fast | -37 -27 -18 -9 0 9 18 27 36 | 4 |
| ss_bcs_lowv_hot | -33 -25 -16 -8 0 8 16 25 33 | 7 |

Code 0 is 1.00 to 1.31 LSB wide and code 1 begins within 0.53 to 0.66 LSB at every corner (ring codes bench below), so what is left is full-scale error. The ring sized for matching runs 9 % slower at fast and 15 % slower at ss_bcs_lowv_hot than before (123.5 and 111.4 MHz against 136.2 and 130.6 MHz), which puts full scale at 36 to 37 and 33 codes there. The full-scale rows hold, but the one-code target set for every corner is missed at slow, fast and ss_bcs_lowv_hot (`signoff/pending`, transfer_one_code).

Rows of the project's own:

| Row | Limit | Figure | Run |
|---|---|---|---|
| `code1_begin`, window at which code 1 begins | 0.25 to 0.75 LSB | 0.594 typ, 0.656 slow, 0.532 fast, 0.532 ss_bcs_lowv_hot | A |
| `code0_width`, from where code -1 ends to where code 1 begins | at most 1.5 LSB | 1.189, 1.312, 1.065, 1.002 | A |
| `code_narrowest` and `code_widest`, codes 1 to 10 | 0.5 to 1.5 LSB | 0.874 to 1.126 typ, 0.749 to 1.251 slow, 0.937 to 1.188 fast, 0.876 to 1.188 ss_bcs_lowv_hot | A |
| `ring_match`, mismatch samples with every step within 0.5 to 1.5 of their mean | at least 38 of 40 | 40 of 40 at slow (steps 0.572 to 1.460 of the mean), 40 of 40 at typ (0.813 to 1.251) | A |
| `ring_match_sigma`, sigma of f_ring over its mean | at most 3 % | 2.21 % at slow (mean 58.4 MHz), 1.69 % at typ (86.0 MHz); ring alone; with ib_ring from the bias block the row is missed at slow | A |
| `runts`, conversions that read more than one code from both codes around an edge of n0 | 0 | 0 at typ and ss_bcs_lowv_hot (9 and 5 on the buffer before the fix, d6ec3d3) | A |
| `ring_law`, ln(f15/f0)/ln(1.625) over the trim codes | at least 0.9 | 0.992 typ, 0.937 slow, 1.008 fast; 0.548 at ss_bcs_lowv_hot (pending; three recorded attempts reached 0.956 on 753e340, a ring not kept, design notes) | A |
| `odd_even`, codes at +6.0, +6.4 and +6.8 fF | odd and even | 14, 15, 16 at typ and slow; 13, 14, 15 at fast; 12, 13, 14 at ss_bcs_lowv_hot | A |
| `ring_phases`, remainders by five at +6.0 to +7.6 fF | 5 | 5 at every corner | A |
| `cycle_converts` | 1 | 1 | A |
| `bias_live` | 1 | 1 at every corner, crossing and ramp | A, B |
| `core_offset`, systematic offset of the drawn core | at most 0.5 fF | 0.020 fF worst | A |

The ring codes bench (benches/ring_codes.sp) runs the window gate, the ring and the logic's decode (the RTL in Icarus) at the corner's bias. Runs without the logic first find where code -1 and codes 1 to 11 begin, to a sixteenth of an LSB, where an LSB is the ring's stage delay at that corner. One run with the logic then converts two windows around each of those boundaries, 7/64 LSB apart, and the rows are judged on those conversions alone, so each width covers one whole ring period (codes 1 to 10) to within about 0.11 LSB. A boundary that falls outside its two windows stops the bench. The same bench at trims 4'b0000 and 4'b1111 (run C) met every row at every corner.

The ring match bench (benches/ring_match.sp) runs the ring on a bench copy of ib_ring (vdda over a kit rhigh), so the bias block's mismatch is not included, at trim 4'b1000 with the kit's mismatch on, 40 fixed seeds at slow and at typ, and times the ten steps of one period at the buffers' triggers, where the cut freezes the readout. Each sample must have every step within 0.5 to 1.5 of its own mean step, and the sigma of f_ring over its mean is a row of its own.

The runts bench (benches/runts.sp) holds the same blocks as the ring codes bench. It finds where n0's rising and falling edges are read, from the frozen level of ring_clk in windows driven by the fixture's controls, then converts 61 windows 0.5 ps apart across each edge through the logic's decode. A runt on ring_clk that both counters take reads ten codes high. Before the buffer was changed, 9 windows at typ and 5 at ss_bcs_lowv_hot, in bands of about 5 and 3 ps at n0's falling edge, read 15 for 5 or 6 (design notes, "A runt on ring_clk read ten codes high"). `make runts-all` runs the bench at every corner and records the results in doc/runts.rst.

The fine code at +8 fF (ideal 40) lies between 37 and 42 at all ten crossings of the corners (run B, on the ring before its sources were sized for matching), inside the 28 to 52 of the full-scale rows, and the cycle deck converted at every one of them. The crossings have not been rerun on the present ring.

The code sweeps at typical (`make sweep-coarse` and `make sweep-fine`, doc/code_sweep_coarse.rst and doc/code_sweep_fine.rst, tree 7a19169) step the input by exactly one LSB, so they show where each input landed rather than how wide each code is, and a code narrower than a step can be passed over. They have not been rerun on the present ring, whose codes the ring codes bench measures directly. A code counts as missing only where its measured width is zero.

Block figures, from the ring and startup benches of run A:

| Block | Figure |
|---|---|
| Ring oscillator | 87.3 MHz at typ (trim 4'b1000), 59.6 MHz at slow, 123.5 MHz at fast, 111.4 MHz at ss_bcs_lowv_hot; 65.4 and 105.9 MHz at trim 4'b0000 and 4'b1111 (typ); ten codes a period |
| Bias | ib_comp_p and ib_comp_n 1.02 uA, ib_ring 2.00 uA at typ (run of 677af1b; the bias is unchanged) |

## Layout

The sensing core is drawn by the klayout.db script `layout/vettle_core.py`, which places the kit's PCells one at a time and draws every wire by hand-chosen coordinates. `make gds` writes `build/gds/vettle_core.gds`, and `make layout-png` draws the picture below from it. The two bridges are two rows of ten bent rhigh segments of 1 MOhm, ordered ABBA BAAB with a dummy at each end, so that each side's centroid lies on the core's axis and the two sides' links, taps and sense-node exits are mirror images. comp_n and its vref filter are the mirror image of comp_p, whose input pair is a common-centroid quad, and each filter capacitor lies over its comparator. The core measures 114.9 by 93.7 um. `signoff run signoff/vettle_core.toml` checks DRC, LVS and the extraction of the core and simulates its offset, and every channel bench simulates the extracted core.

![The drawn sensing core: bridges above, comparators with their filters below](doc/vettle_core.png)

## Set-up

You need the tools below on your PATH, and the IHP SG13G2 PDK under `$PDK_ROOT` (`/opt/pdk` by default).

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss stands in `signoff/pending`. |
| ngspice 45 with the Icarus bridge (`ivlng`) | Every bench, with the RTL inside through `d_cosim` |
| Icarus Verilog 13 | The logic image that `d_cosim` runs |
| Yosys with `read_slang` | The logic as kit cells for the power bench |
| Python 3 with pytest | Scripts and their tests |

Two commands do the whole set-up on a fresh machine. The first builds the logic and runs a conversion sweep at typical, nine steps from -16 to +16 fF in the coarse range, and prints the codes:

    make sweep

The second builds everything from source and runs the tests and the whole sign-off, as CI does:

    make test

`make test` prints the open items of `signoff/pending` before the sign-off starts, and runs the two configurations at once.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdda, vssa | supply | Bias, start driver, bridges and comparators, 1.08 to 1.32 V |
| vddd, vssd | supply | Ring oscillator, interface cells and logic, same rail as vdda |
| inp, inn | analog | Sense nodes, to the sensor's electrodes (proof mass at vssa). A larger capacitance on inp than on inn gives a positive code. |
| vref | analog in | vdda/2 from an outside divider of 2 x 100 kOhm |
| clk | in | 8 MHz |
| strobe | in | 125 kHz sample strobe, asynchronous to clk. High for longer than one clk period (125 ns at 8 MHz). |
| rst_n | in | Asynchronous logic reset, active low |
| range | in | 0 coarse, 1 fine, captured on the rising strobe edge |
| trim[3:0] | in | Ring current scale 1 + (k - 8)/32, captured on the rising strobe edge; 4'b1000 is untrimmed |
| code[7:0] | out | Two's complement, saturates at +-127 |
| valid | out | High for one clk cycle after every conversion |
| overflow | out | Count saturated, no second crossing before the 7 us timeout, or a strobe during a conversion |

A code counts once the supply has been up for the bias start-up time of the specification (8 us). The benches ramp the supply over 1 us and strobe first at 4.04 us, before the bias has settled at slow, and that first conversion read one code short there. The transfer, phases and cycle benches therefore throw their first conversion away; the power bench meters its first one at typ, where the bias settles within 1.0 us (design notes, "The first conversion after power-up was one code short at slow").

## Project layout

| Folder | Contents |
|---|---|
| circuits/ | One block a file: `bias.sp`, `bridge.sp`, `comparator.sp`, `vettle_core.sp`, `start_driver.sp`, `ring_osc.sp`, and the top level `vettle.sp` |
| rtl/ | Conversion logic in SystemVerilog: sequencer (`vettle_ctrl.sv`), counters and sign arbiter (`vettle_count.sv`), top (`vettle_logic.sv`) |
| benches/ | ngspice testbenches, one for each row group, and the `d_cosim` wrapper of the logic |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| scripts/ | Synthesis script, the netlist converter, and the generators of the crossing runs and code sweeps |
| doc/ | Design review and design notes |
| tests/ | Tests of the scripts, with their inputs in `tests/cases/` |
