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
TOP = ROOT / "circuits/vettle.sp"
PINS = ROOT / "benches/channel_pins.sp"
INPUT_RAIL = "vinputs"

RESET_RELEASE = 3e-6
FIRST_STROBE = 4.037e-6
PERIOD = 8e-6
END = FIRST_STROBE + PERIOD + 0.05e-6
# The logic half starts 0.5 us before reset is released, on a settled supply, because the
# kit-cell logic costs about a minute of CPU per simulated microsecond
LOGIC_START = RESET_RELEASE - 0.5e-6
# The recorded inputs are replayed within 20 mV: every corner of a source is a breakpoint. At typ
# 20 mV kept 467 corners where 2 mV kept 1786, and the logic half took 1085 s against 1326 s
# for a figure 0.05 % lower (copies of the CI run's logic deck on ffdf412, run side by side)
REPLAY_TOLERANCE = 0.02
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


def statement(text, *start):
    """Words of the first SPICE statement, continuations joined, that begins with the given words."""
    statements = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1] += stripped[1:].split()
        else:
            statements.append(stripped.split())
    wanted = [word.lower() for word in start]
    for words in statements:
        if [word.lower() for word in words[:len(wanted)]] == wanted:
            return words
    raise ValueError("no statement begins with " + " ".join(start))


def top_nodes(top_text, pins_text):
    """The testbench node on each port of the vettle subcircuit."""
    ports = statement(top_text, ".subckt", "vettle")[2:]
    instance = statement(pins_text, "xchannel")
    connections = instance[1:-1]
    if instance[-1].lower() != "vettle" or len(connections) != len(ports):
        raise ValueError(f"xchannel connects {len(connections)} nodes to {len(ports)} ports of vettle")
    return dict(zip(ports, connections))


def interface_cells(top_text):
    """Cells of the top level that drive the logic's inputs, and those that its outputs drive.

    A driver is (instance, input node, cell) by logic input, a load is the cell by logic output."""
    drivers, loads = {}, {}
    for line in top_text.splitlines():
        words = line.split()
        if len(words) != 6 or not words[0].startswith("x"):
            continue
        if words[1].startswith("l_"):
            port = words[1][2:]
            if port in drivers:
                raise ValueError(f"two cells drive the logic input {port}")
            drivers[port] = (words[0], words[2], words[5])
        elif words[2].startswith("l_"):
            loads[words[2][2:]] = words[5]
    return drivers, loads


def split_rail(top_text, instances, rail):
    """The top level with the named cells moved from vddd to a rail of their own."""
    lines, moved = [], set()
    for line in top_text.splitlines():
        words = line.split()
        if words and words[0] in instances:
            if len(words) != 6 or words[3] != "vddd" or words[0] in moved:
                raise ValueError(f"not a kit cell on vddd: {line.strip()}")
            moved.add(words[0])
            words[3] = rail
            line = " ".join(words)
        lines.append(line)
    missing = sorted(set(instances) - moved)
    if missing:
        raise ValueError("not in the top level: " + ", ".join(missing))
    return "\n".join(lines) + "\n"


def recorded_vector(node, nodes):
    """The channel half's vector of a node inside the vettle subcircuit."""
    return f"v({nodes[node]})" if node in nodes else f"v(xchannel.{node})"


def account(channel, logic):
    """Figures in uW from both halves' measures in W."""
    result = {
        "analog_uw": channel["analog_w"] * 1e6,
        "logic_uw": logic["logic_w"] * 1e6,
        "input_cells_uw": logic["inputs_w"] * 1e6,
        "input_cells_unloaded_uw": channel["inputs_w"] * 1e6,
    }
    result["average_uw"] = result["analog_uw"] + result["logic_uw"]
    result["input_pins_uw"] = result["input_cells_uw"] - result["input_cells_unloaded_uw"]
    return result


def account_faults(result):
    """What is wrong with an account: the input cells' share must lie inside logic_uw and grow with the pins."""
    faults = []
    if not 0 < result["input_cells_uw"] < result["logic_uw"]:
        faults.append("the input cells' share does not lie inside the logic supply's power")
    if result["input_pins_uw"] <= 0:
        faults.append("the cells that drive the logic's inputs drew no more with its pins than without")
    return faults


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


def channel_deck(top_text, drivers, recorded):
    """First half: every analog block as transistors, the logic in Icarus.

    The cells that drive the logic's inputs sit on a rail of their own, because the logic half counts them."""
    instances = [instance for instance, _, _ in drivers.values()]
    return f"""Vettle power, channel half
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {STDCELLS}
{split_rail(top_text, instances, INPUT_RAIL).replace("$ROOT", str(ROOT))}
{inlined(ROOT / 'benches/logic_cosim.sp')}
.param first_strobe={FIRST_STROBE} period={PERIOD} reset_release={RESET_RELEASE} fine=0

* Sensor at +8 fF, proof mass at vssa
cpos inp vssa 274f
cneg inn vssa 266f

{inlined(PINS)}
* Rail of the logic's input cells
* It ramps with vddd. Its meter is printed for reference and left out of the sum.
.global {INPUT_RAIL}
vsupply_i supply_i 0 pwl(0 0 1u {{vdd}})
vmeter_i supply_i {INPUT_RAIL} 0

.control
set num_threads=1
{inlined(ROOT / 'benches/channel_transient.sp')}

* Cap the step at 1 ns in this half
* On the ring sized for matching, 2 ns and 1.9 ns steps stopped at the first
* comparator edge (timestep too small at inp, 6.51 us, typ), and 1 ns ran through.
set channel_step=1n
save i(vmeter_a) i(vmeter_d) i(vmeter_i) v(supply_a) v(supply_d) v(supply_i) v(vddd) {' '.join(recorded)}
+ v(code_7) v(code_6) v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0)
tran 5n {END} 0 $channel_step
let supply_power = v(supply_a)*i(vmeter_a) + v(supply_d)*i(vmeter_d)
let inputs_power = v(supply_i)*i(vmeter_i)
meas tran analog_w avg supply_power from={FIRST_STROBE} to={FIRST_STROBE + PERIOD}
meas tran inputs_w avg inputs_power from={FIRST_STROBE} to={FIRST_STROBE + PERIOD}
{CODE_DECODE.format(supply='v(vddd)', p='', read=FIRST_STROBE + PERIOD - 0.05e-6)}
set wr_singlescale
set wr_vecnames
wrdata logic_inputs.txt {' '.join(recorded)}
print analog_w inputs_w code
.endc
.end
"""


def logic_deck(ports, inputs, outputs, drivers, loads, waveforms):
    """Second half: the synthesised logic alone, its inputs driven by their own cells on its supply.

    The input cells follow the first half's recorded waveforms. Time starts at LOGIC_START of the first half."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = []
    for port in inputs:
        instance, _, cell = drivers[port]
        times, values = waveforms[port]
        points = [f"{time:.9g} {value:.5g}" for time, value in zip(times, values)]
        lines = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
        cells.append(f"vdrive_{port} drive_{port} 0 pwl(" + "\n+ ".join(lines) + ")")
        cells.append(f"{instance} in_{port} drive_{port} {INPUT_RAIL} 0 {cell}")
    for port in outputs:
        if port not in loads:
            raise ValueError(f"no interface cell loads the logic output {port} in the top level")
        cells.append(f"xload_{port} load_{port} {port} vload 0 {loads[port]}")
    connections = " ".join(f"in_{port}" if port in inputs else port for port in ports)
    return f"""Vettle power, logic half
.include {os.environ['SIGNOFF_HEADER']}
.include {STDCELLS}
.include {LOGIC_NETLIST}

* Solve with KLU
* The kit-cell logic is a few thousand devices with sparse links, and KLU halves the run.
.options klu

* Logic supply behind its meter
* The input cells take their share through a second meter after the series resistor.
vsupply_l supply_l 0 {vdd}
vmeter_l supply_l meter_l 0
rsupply_l meter_l vlogic 1
vmeter_i vlogic {INPUT_RAIL} 0
vsupply_load vload 0 {vdd}

* Input cells on the logic supply, output loads on an unmetered rail
{chr(10).join(cells)}
xlogic {connections} vlogic 0 vettle_logic

.control
set num_threads=1
save i(vmeter_l) i(vmeter_i) v(supply_l) v(vlogic)
+ v(code_7) v(code_6) v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0)
tran 5n {END - LOGIC_START}
let logic_power = v(supply_l)*i(vmeter_l)
let inputs_power = v(supply_l)*i(vmeter_i)
meas tran logic_w avg logic_power from={FIRST_STROBE - LOGIC_START} to={FIRST_STROBE + PERIOD - LOGIC_START}
meas tran inputs_w avg inputs_power from={FIRST_STROBE - LOGIC_START} to={FIRST_STROBE + PERIOD - LOGIC_START}
{CODE_DECODE.format(supply='v(vlogic)', p='', read=FIRST_STROBE + PERIOD - 0.05e-6 - LOGIC_START)}
print logic_w inputs_w code
.endc
.end
"""


ACCOUNT = """\
power: The channel half meters vdda and vddd. They feed the bias, core, start driver, ring and
power: decoupling, and the cells that the logic's outputs drive, output pins included. The logic
power: runs in Icarus there and draws nothing. The cells that drive the logic's inputs run there
power: on a rail of their own, which is printed as input_cells_unloaded_uw and left out of the sum.
power: The logic half meters one supply that feeds the synthesised kit cells and the cells that
power: drive their inputs, so it counts the charge of every logic input pin (input_cells_uw is
power: that share of logic_uw). Ideal sources replay the recorded inputs of those cells, which
power: the core and ring drive in the channel half or an off-chip source drives at the pins. The
power: cells that the logic's outputs drive load it from an unmetered rail, so their gate charge
power: is counted here and their own current in the channel half."""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for needed in (LOGIC_NETLIST, LOGIC_NETLIST.with_suffix(".v"), LOGIC_IMAGE, STDCELLS):
        if not needed.exists():
            raise FileNotFoundError(f"{needed} is missing; run make all first")
    spice_init(folder)
    ports, inputs, outputs = logic_ports()
    top_text = TOP.read_text()
    drivers, loads = interface_cells(top_text)
    if sorted(drivers) != sorted(inputs):
        raise ValueError(f"the logic's inputs {sorted(inputs)} and their cells {sorted(drivers)} differ")
    nodes = top_nodes(top_text, PINS.read_text())
    recorded = {port: recorded_vector(drivers[port][1], nodes) for port in inputs}

    channel = figures(run(channel_deck(top_text, drivers, recorded.values()), "channel"),
                      ["analog_w", "inputs_w", "code"])
    columns = read_columns(folder / "logic_inputs.txt")
    waveforms = {}
    for port, vector in recorded.items():
        name = next((key for key in columns if key.lower() == vector.lower()), None)
        if name is None:
            raise ValueError(f"the channel half recorded no waveform {vector} for {port}")
        waveforms[port] = compress(*from_start(columns["time"], columns[name], LOGIC_START), REPLAY_TOLERANCE)
    print(f"power: recorded the inputs of {len(inputs)} input cells, "
          f"{sum(len(times) for times, _ in waveforms.values())} PWL points in all", flush=True)

    logic = figures(run(logic_deck(ports, inputs, outputs, drivers, loads, waveforms), "logic"),
                    ["logic_w", "inputs_w", "code"])

    print(ACCOUNT)
    result = account(channel, logic)
    for name in ("analog_uw", "logic_uw", "average_uw", "input_cells_uw", "input_cells_unloaded_uw",
                 "input_pins_uw"):
        print(f"{name} = {result[name]:.3f}")
    print(f"code_channel = {channel['code']:.0f}")
    print(f"code_logic = {logic['code']:.0f}")
    faults = account_faults(result)
    for fault in faults:
        print(f"power: {fault}", file=sys.stderr)
    if faults:
        return 1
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
