# Vettle

Vettle is a capacitance-to-digital readout channel for a differential capacitive MEMS accelerometer on IHP SG13G2. It turns the difference between the sensor's two sense capacitors (270 fF common mode, 200 aF per 0.1 g) into a signed 8-bit code at 125 kS/s, in a coarse range of 0.2 g per code over +-8 g or a fine range of 0.1 g per code over +-4 g. It runs from 1.08 to 1.32 V over -40 to 85 C. Every analog block is designed at transistor level on the kit's sg13_lv devices, rhigh resistors and MIM capacitors.

A start edge charges both sense nodes through matched rhigh bridges. Two continuous-time comparators fire where each node crosses vref (vdda/2 from an outside divider), so the common-mode capacitance and the supply cancel. The window between the two crossings gates a current-starved ring oscillator, the logic counts both edges of its output, and the order of the crossings gives the sign. The technique follows Lai et al., "A 0.0354 mm2 82 uW 125 KS/s 3-Axis Readout Circuit for Capacitive MEMS Accelerometer", IEEE A-SSCC 2013, Section III.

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
   | + vref/R_r  |  ib_ring      | 5 starved stages, trim         |
   +-------------+-------------->+--------------------------------+
        logic (clk 8 MHz, strobe, ring_clk): sequencer, counters, sign, code
```

## Results

Every figure below comes from the sign-off run of `make test` (the command that CI runs), `signoff run signoff/vettle.toml`, on the schematics with junction areas and estimated wire loads. The core is not drawn yet, so no figure comes from an extracted layout. Mismatch rows use 40 fixed seeds.

| Specification row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Coarse codes at 0, +-8, +-16 fF, largest error (`codes_typical`) | at most 2 codes | 1 code | typ | schematic |
| Coarse codes from -16 to +16 fF in 4 fF steps | | -41 -31 -21 -10 0 10 21 31 41 | typ | schematic |
| | | -40 -30 -20 -10 0 10 20 30 40 | slow | schematic |
| | | -39 -29 -20 -10 0 10 20 29 39 | fast | schematic |
| Wrong signs, non-monotonic steps (`sign`, `monotonic`) | 0 | 0 and 0 | all | schematic |
| Full scale, before trim (`full_scale_low`, `full_scale_high`) | 28 to 52 codes | 39 to 41 codes | all | schematic |
| Strobe to reset complete, fine range, +8 fF (`conversion_time`) | at most 8 us | 5.12 us (code 39) | slow | schematic; the row asks for the extracted core, which is not drawn yet |
| Zero-g offset within +-6 fF, coarse (`offset_coarse`) | at least 38 of 40 | 40 of 40 at -40 C and at 85 C (sigma 1.96 and 1.95 fF) | slow | schematic |
| Zero-g offset within +-6 fF, fine (`offset_fine`) | at least 38 of 40 | 40 of 40 at -40 C and at 85 C (sigma 1.96 and 2.01 fF) | slow | schematic |
| Average power, 8 fF coarse (`power`) | at most 75 uW | not measured, see below | typ | schematic |
| Bias start-up, 1 us and 100 us ramps (`bias_startup`) | at most 8 us | 6.08 us (slow, 100 us ramp); 0.61 to 1.64 us for the 1 us ramp | all | schematic |
| Phase margin of the vref/R_r loop (`loop_stability`) | at least 45 deg | 71.1 deg (fast); 80.2 typ, 91.3 slow | all | schematic |
| Model against transistors (`model_agreement`) | at most 2 codes | not built yet | | |
| Input-referred noise, fine (`model_noise`, stretch) | at most 0.3 fF rms | not built yet | | |
| Logic bench, reset test, flow rows | | not built yet | | |

The power bench runs the synthesised logic as kit cells at transistor level, and ngspice stops it with "timestep too small" at a rising clock edge early in the first conversion, so `power` stands in `signoff/pending`. In the sign-off run the bench stopped 0.72 us after the strobe, just as the start edge was due, and the average up to there was 18.3 uW (bias, both comparators and the clocked logic). That is not the two-period figure that the row asks for, and the signoff run prints no figure for the row.

Block figures, from the project's own block benches (`signoff sim signoff/vettle.toml BENCH --corner C`):

| Block | Bench | Figure |
|---|---|---|
| Ring oscillator | ring | 452 MHz at typ (ib_ring 2.00 uA, trim 4'b1000), 302 MHz at slow, 647 MHz at fast; 408 and 484 MHz at trim 4'b0000 and 4'b1111 (typ) |
| Bias | startup | ib_comp_p and ib_comp_n 1.02 uA, ib_ring 2.00 uA, 5.9 uA in all at typ |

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

`make test` prints the open items of `signoff/pending` before the sign-off starts. A whole run took 10 minutes on 8 cores here.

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
| scripts/ | Synthesis script and the netlist converter |
| doc/ | Design review and design notes |
| tests/ | Tests of the scripts, with their inputs in `tests/cases/` |
