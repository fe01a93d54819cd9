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

The channel benches simulate the drawn core from its extraction (capacitance only) and the other blocks as schematics with junction areas and estimated wire loads. Mismatch rows use 40 fixed seeds at each temperature. The runs behind the figures are:

| Run | Command | Tree |
|---|---|---|
| A | `signoff sim signoff/vettle.toml transfer --corner C` | the working tree that became 7a19169 at typ and fast, 7a19169 at slow and ss_bcs_lowv_hot |
| B | `signoff sim signoff/vettle.toml phases --corner typ,slow,fast,ss_bcs_lowv_hot` | 7a19169 |
| C | `signoff sim signoff/vettle.toml cycle --corner slow` | the working tree that became 7a19169 |
| D | `signoff sim signoff/vettle.toml power --corner typ` | the working tree that became 7a19169 |
| E | `make crossings` (doc/crossings.rst) | 78c735c, whose circuits are those of 7a19169 |
| F | offset bench at slow, -40 and 85 C, 40 samples each (design notes, Layout) | 28ee9fd |
| G | `signoff run signoff/vettle_core.toml` (design notes, Layout) | 28ee9fd |

In the table, "all" means typ, slow and fast. The sign-off also runs every unrestricted row at the project's corner ss_bcs_lowv_hot (ss MOS, bcs passives, 1.08 V, 85 C), a crossing kept as a corner. There the transfer bench read -38 -28 -18 -8 0 8 18 28 38 (run A, `codes_typical` 2 codes) and the phases bench 13 to 17 (run B). Its startup and loop figures (5.38 us, 71.7 deg) come from `signoff sim signoff/vettle.toml startup loop --corner ss_bcs_lowv_hot` on dac50af, whose bias is the present one.

| Specification row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| Coarse codes at 0, +-8, +-16 fF, largest error (`codes_typical`) | at most 2 codes | 1 (typ), 2 (slow), 1 (fast) | all | A |
| Coarse codes from -16 to +16 fF in 4 fF steps | | -40 -29 -19 -9 0 9 19 29 39 | typ | A |
| | | -38 -28 -18 -8 0 8 18 28 38 | slow | A |
| | | -39 -29 -19 -9 0 9 19 29 39 | fast | A |
| Wrong signs, non-monotonic steps (`sign`, `monotonic`) | 0 | 0 and 0 | all | A |
| Full scale, before trim (`full_scale_low`, `full_scale_high`) | 28 to 52 codes | 38 to 40 codes | all | A |
| Strobe to reset complete, fine range, +8 fF (`conversion_time`) | at most 8 us | 5.37 us (fine code 38) | slow | C |
| Zero-g offset within +-6 fF, coarse (`offset_coarse`) | at least 38 of 40 | 40 of 40 at -40 C and at 85 C (sigma 2.23 and 2.14 fF) | slow | F |
| Zero-g offset within +-6 fF, fine (`offset_fine`) | at least 38 of 40 | 40 of 40 at -40 C and at 85 C (sigma 2.10 and 2.10 fF) | slow | F |
| Average power, +8 fF coarse (`power`) | at most 75 uW | 24.1 uW (analog 15.5, logic 8.6), code 19 in both halves | typ | D |
| Bias start-up, 1 us and 100 us ramps (`bias_startup`) | at most 8 us | 6.1 us worst (ff, wcs, 1.32 V, -40 C, 100 us ramp) | crossings | E |
| Phase margin of the vref/R_r loop (`loop_stability`) | at least 45 deg | 69.2 deg worst (ff, bcs, 1.08 V, 85 C) | crossings | E |
| Model against transistors (`model_agreement`) | at most 2 codes | not built yet | | |
| Input-referred noise, fine (`model_noise`, stretch) | at most 0.3 fF rms | not built yet | | |
| Logic bench, reset test, flow rows | | not built yet | | |

Rows of the project's own:

| Row | Limit | Figure | Run |
|---|---|---|---|
| `ring_law`, ln(f15/f0)/ln(1.625) over the trim codes | at least 0.9 | 1.017 typ, 0.952 slow, 0.997 fast; 0.821 at ss_bcs_lowv_hot (pending; three recorded attempts reached 0.956 on 753e340, a ring not kept, design notes) | the ring bench |
| `odd_even`, codes at +6.0, +6.4 and +6.8 fF | odd and even | 14, 15, 16 at typ and fast; 13, 14, 15 at slow and ss_bcs_lowv_hot | B |
| `ring_phases`, remainders by five at +6.0 to +7.6 fF | 5 | 5 at every corner (codes 14 to 18 at typ and fast, 13 to 17 at slow and ss_bcs_lowv_hot) | B |
| `cycle_converts` | 1 | 1 | C |
| `bias_live` | 1 | 1 at every crossing and ramp | E |
| `core_offset`, systematic offset of the drawn core | at most 0.5 fF | 0.0177 to 0.0196 fF | G |

The fine code at +8 fF (ideal 40) lies between 37 and 41 at eight crossings of the corners (run E), inside the 28 to 52 of the full-scale rows. At ss_bcs_lowv_cold and ff_wcs_lowv_cold the cycle deck stopped at the comparator edge with "timestep too small", so run E has no figure there. Copies of those two decks run with `xtrtol=1` in place of 2 converted, both to fine code 36 (3.75 and 5.36 us), see the design notes.

The code sweeps at typical (`make sweep-coarse` and `make sweep-fine`, doc/code_sweep_coarse.rst and doc/code_sweep_fine.rst, tree 7a19169) step the input by one LSB. The fine sweep reads every code from -39 to 39, and the coarse sweep every code from -40 to 39 except -38, -36, -34, -32, -30, 32, 34 and 38, with a largest step error of 1 code in both. Code 0 appears at three inputs in both ranges, because a window shorter than one code counts zero whichever comparator fires first. The ring bins bench (`make ring-bins`, benches/ring_bins.sp), which sweeps the window over two ring periods and finds each code edge to 1/16 of a stage delay, shows why codes are missed: the readout of the ring's slow ramps makes odd and even codes unequal, 1.31 and 0.90 ns at typ (bin spread 37 %), 1.11 and 0.37 ns at ss_bcs_lowv_hot (103 %), and equal at slow (0 %), so a one-LSB step can pass over a narrow code. Five attempts at it are recorded in doc/design_notes.rst, and the coarse sweep stands in `signoff/pending`.

Block figures, from the ring bench (`signoff sim signoff/vettle.toml ring --corner C` on the working tree that became 7a19169) and the startup bench:

| Block | Figure |
|---|---|
| Ring oscillator | 90.6 MHz at typ (trim 4'b1000), 60.4 MHz at slow, 133.7 MHz at fast; 67.4 and 110.5 MHz at trim 4'b0000 and 4'b1111 (typ); ten codes a period |
| Bias | ib_comp_p and ib_comp_n 1.02 uA, ib_ring 2.00 uA at typ |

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
| inp, inn | analog | Sense nodes, to the sensor's electrodes (proof mass at vssa) |
| vref | analog in | vdda/2 from an outside divider of 2 x 100 kOhm |
| clk | in | 8 MHz |
| strobe | in | 125 kHz sample strobe, asynchronous to clk |
| rst_n | in | Asynchronous logic reset, active low |
| range | in | 0 coarse, 1 fine, captured on the rising strobe edge |
| trim[3:0] | in | Ring current scale 1 + (k - 8)/32, captured on the rising strobe edge; 4'b1000 is untrimmed |
| code[7:0] | out | Two's complement, saturates at +-127 |
| valid | out | High for one clk cycle after every conversion |
| overflow | out | Count saturated, no second crossing before the 7 us timeout, or a strobe during a conversion |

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
