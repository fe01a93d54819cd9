#!/usr/bin/env python3
# Vettle average power in two halves

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOGIC_NETLIST = ROOT / "build/power/vettle_logic.sp"
LOGIC_IMAGE = ROOT / "build/rtl/vettle_logic"

RESET_RELEASE = 3e-6
FIRST_STROBE = 4.037e-6
PERIOD = 8e-6
END = FIRST_STROBE + PERIOD + 0.05e-6
# The logic half starts 0.5 us before reset is released, on a settled supply, because the
# kit-cell logic costs about a minute of CPU per simulated microsecond
LOGIC_START = RESET_RELEASE - 0.5e-6
IDEAL_CODE = 20
CODE_TOLERANCE = 2
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise ValueError(f"{path}: no header of vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} values for {len(names)} vectors")
        for name, word in zip(names, words):
            columns[name].append(float(word))
    if len(columns["time"]) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    return columns


def compress(times, values, tolerance):
    """Corner points of a piecewise-linear waveform within tolerance of every sample."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("times and values differ in length or hold fewer than two points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("time does not rise from point to point")
    kept_times, kept_values = [times[0]], [values[0]]
    low, high = -math.inf, math.inf
    for index in range(1, len(times)):
        span = times[index] - kept_times[-1]
        point_low = (values[index] - tolerance - kept_values[-1]) / span
        point_high = (values[index] + tolerance - kept_values[-1]) / span
        if max(low, point_low) > min(high, point_high):
            # Close the segment at the previous sample, on a slope that fits every sample since the last corner
            slope = (low + high) / 2
            previous = times[index - 1]
            kept_values.append(kept_values[-1] + slope * (previous - kept_times[-1]))
            kept_times.append(previous)
            span = times[index] - previous
            point_low = (values[index] - tolerance - kept_values[-1]) / span
            point_high = (values[index] + tolerance - kept_values[-1]) / span
            low, high = point_low, point_high
        else:
            low, high = max(low, point_low), min(high, point_high)
    slope = (low + high) / 2
    kept_values.append(kept_values[-1] + slope * (times[-1] - kept_times[-1]))
    kept_times.append(times[-1])
    return kept_times, kept_values


def from_start(times, values, start):
    """Samples from start on, with time counted from start and repeated time points dropped."""
    samples = {}
    for index, time in enumerate(times):
        if time >= start:
            if not samples and index > 0 and time > start:
                share = (start - times[index - 1]) / (time - times[index - 1])
                samples[0.0] = values[index - 1] + share * (values[index] - values[index - 1])
            samples[time - start] = values[index]
    if len(samples) < 2:
        raise ValueError(f"fewer than two samples after {start} s")
    return list(samples), list(samples.values())


def figures(text, names):
    """The named 'name = number' figures of an ngspice log; a missing one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ValueError("not measured: " + ", ".join(missing))
    return {name: found[name] for name in names}


def logic_ports():
    """Inputs and outputs of the synthesised logic, in the subcircuit's order."""
    header = next(line for line in LOGIC_NETLIST.read_text().splitlines()
                  if line.lower().startswith(".subckt"))
    ports = header.split()[2:-2]
    verilog = LOGIC_NETLIST.with_suffix(".v").read_text()
    inputs = set(re.findall(r"^\s*input\s+(\w+)\s*;", verilog, re.M))
    return ports, [port for port in ports if port in inputs], [port for port in ports if port not in inputs]


def output_loads():
    """The interface cell that loads each logic output in the top level."""
    loads = {}
    for line in (ROOT / "circuits/vettle.sp").read_text().splitlines():
        words = line.split()
        if len(words) == 6 and words[0].startswith("x") and words[2].startswith("l_"):
            loads[words[2][2:]] = words[5]
    return loads


def inlined(path):
    """A project deck section with $ROOT spelled out."""
    return path.read_text().replace("$ROOT", str(ROOT))


def run(deck, name):
    """Run one deck in the run folder; a failed run stops the bench."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text(deck)
    print(f"power: running the {name} half", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "simulation(s) aborted" in result.stdout + result.stderr:
        raise RuntimeError(f"ngspice stopped in the {name} half, see {folder / name}.log")
    return result.stdout


def spice_init(folder):
    """Start-up file that loads the kit's compact models."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {KIT}/libs.tech/ngspice/osdi/{model}.osdi"
              for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


CODE_DECODE = """let half = {supply}/2
let codev = (v({p}code_0) gt half) + 2*(v({p}code_1) gt half) + 4*(v({p}code_2) gt half) + 8*(v({p}code_3) gt half)
let codev = codev + 16*(v({p}code_4) gt half) + 32*(v({p}code_5) gt half) + 64*(v({p}code_6) gt half) - 128*(v({p}code_7) gt half)
meas tran code find codev at={read}
"""


def channel_deck(inputs):
    """First half: every analog block as transistors, the logic in Icarus."""
    recorded = " ".join(f"v(xchannel.l_{port})" for port in inputs)
    return f"""Vettle power, channel half
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {STDCELLS}
{inlined(ROOT / 'circuits/vettle.sp')}
{inlined(ROOT / 'benches/logic_cosim.sp')}
.param first_strobe={FIRST_STROBE} period={PERIOD} reset_release={RESET_RELEASE} fine=0

* Sensor at +8 fF, proof mass at vssa
cpos inp vssa 274f
cneg inn vssa 266f

{inlined(ROOT / 'benches/channel_pins.sp')}
.control
set num_threads=1
{inlined(ROOT / 'benches/channel_transient.sp')}
save i(vmeter_a) i(vmeter_d) v(supply_a) v(supply_d) v(vddd) {recorded}
+ v(code_7) v(code_6) v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0)
tran 5n {END} 0 $channel_step
let supply_power = v(supply_a)*i(vmeter_a) + v(supply_d)*i(vmeter_d)
meas tran analog_w avg supply_power from={FIRST_STROBE} to={FIRST_STROBE + PERIOD}
{CODE_DECODE.format(supply='v(vddd)', p='', read=FIRST_STROBE + PERIOD - 0.05e-6)}
set wr_singlescale
set wr_vecnames
wrdata logic_inputs.txt {recorded}
print analog_w code
.endc
.end
"""


def logic_deck(ports, inputs, outputs, waveforms):
    """Second half: the synthesised logic alone, on the first half's recorded inputs.

    Its time starts at LOGIC_START of the first half."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    loads = output_loads()
    sources, meters = [], []
    for port in inputs:
        times, values = waveforms[port]
        points = [f"{time:.9g} {value:.5g}" for time, value in zip(times, values)]
        lines = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
        sources.append(f"vin_{port} in_{port} 0 pwl(" + "\n+ ".join(lines) + ")")
        meters.append(f"v(in_{port})*i(vin_{port})")
    for port in outputs:
        if port not in loads:
            raise ValueError(f"no interface cell loads the logic output {port} in the top level")
        sources.append(f"xload_{port} load_{port} {port} vload 0 {loads[port]}")
    connections = " ".join(f"in_{port}" if port in inputs else port for port in ports)
    return f"""Vettle power, logic half
.include {os.environ['SIGNOFF_HEADER']}
.include {STDCELLS}
.include {LOGIC_NETLIST}

* Solve with KLU
* The kit-cell logic is a few thousand devices with sparse links, and KLU halves the run.
.options klu

* Logic supply behind its meter
vsupply_l supply_l 0 {vdd}
vmeter_l supply_l meter_l 0
rsupply_l meter_l vlogic 1
vsupply_load vload 0 {vdd}

* Recorded inputs, and the interface cells that load the outputs on a rail of their own
{chr(10).join(sources)}
xlogic {connections} vlogic 0 vettle_logic

.control
set num_threads=1
save i(vmeter_l) v(supply_l) v(vlogic) {' '.join(f'v(in_{port}) i(vin_{port})' for port in inputs)}
+ v(code_7) v(code_6) v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0)
tran 5n {END - LOGIC_START}
let logic_power = v(supply_l)*i(vmeter_l) - {' - '.join(meters)}
meas tran logic_w avg logic_power from={FIRST_STROBE - LOGIC_START} to={FIRST_STROBE + PERIOD - LOGIC_START}
{CODE_DECODE.format(supply='v(vlogic)', p='', read=FIRST_STROBE + PERIOD - 0.05e-6 - LOGIC_START)}
print logic_w code
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for needed in (LOGIC_NETLIST, LOGIC_NETLIST.with_suffix(".v"), LOGIC_IMAGE, STDCELLS):
        if not needed.exists():
            raise FileNotFoundError(f"{needed} is missing; run make all first")
    spice_init(folder)
    ports, inputs, outputs = logic_ports()

    channel = figures(run(channel_deck(inputs), "channel"), ["analog_w", "code"])
    columns = read_columns(folder / "logic_inputs.txt")
    waveforms = {}
    for port in inputs:
        name = next((key for key in columns if key.lower() == f"v(xchannel.l_{port})"), None)
        if name is None:
            raise ValueError(f"the channel half recorded no waveform for {port}")
        waveforms[port] = compress(*from_start(columns["time"], columns[name], LOGIC_START), 0.002)
    print(f"power: recorded {len(inputs)} logic inputs, "
          f"{sum(len(times) for times, _ in waveforms.values())} PWL points in all", flush=True)

    logic = figures(run(logic_deck(ports, inputs, outputs, waveforms), "logic"), ["logic_w", "code"])

    print("power: the channel half counts vdda and vddd, that is the bias, core, start driver, ring,")
    print("power: interface cells and decoupling, with the logic in Icarus drawing nothing; the logic")
    print("power: half counts the synthesised kit cells on their own supply and the gate charge of")
    print("power: their inputs, while the cells that load their outputs sit on an unmetered rail")
    analog_uw = channel["analog_w"] * 1e6
    logic_uw = logic["logic_w"] * 1e6
    print(f"analog_uw = {analog_uw:.3f}")
    print(f"logic_uw = {logic_uw:.3f}")
    print(f"average_uw = {analog_uw + logic_uw:.3f}")
    print(f"code_channel = {channel['code']:.0f}")
    print(f"code_logic = {logic['code']:.0f}")
    if channel["code"] != logic["code"]:
        print("power: the two halves disagree on the code", file=sys.stderr)
        return 1
    if abs(channel["code"] - IDEAL_CODE) > CODE_TOLERANCE:
        print(f"power: code {channel['code']:.0f} is more than {CODE_TOLERANCE} from the ideal {IDEAL_CODE}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
