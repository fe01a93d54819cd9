#!/usr/bin/env python3
# Code sweep of the whole channel at typical

import argparse
import os
import subprocess
import sys
from pathlib import Path

FIRST_STROBE_US = 4.037
PERIOD_US = 8.0
RANGES = {
    # full scale in fF, step in fF, codes per fF
    "coarse": (16.0, 0.4, 2.5),
    "fine": (8.0, 0.2, 5.0),
}


def chunk_deck(range_name, inputs):
    """A channel deck that converts each input once, after one settling conversion."""
    fine = 1 if range_name == "fine" else 0
    first, count = inputs[0], len(inputs)
    step = inputs[1] - inputs[0] if count > 1 else 0.0
    lines = [
        f"Vettle code sweep, {range_name} range, {first:+.2f} fF up in {step:.2f} fF steps",
        ".include $ROOT/circuits/vettle.sp",
        ".include $ROOT/benches/logic_cosim.sp",
        "",
        f".param first_strobe={FIRST_STROBE_US}u period={PERIOD_US}u reset_release=3u fine={fine}",
        ".param vdd=1.2",
        "",
        "* Sensor, proof mass at vssa",
        "* Half of each step joins inp and half leaves inn at a strobe edge.",
        ".include $ROOT/benches/sensor_step.sp",
        f"cpos inp vssa {270 + first / 2:.4f}f",
        f"cneg inn vssa {270 - first / 2 - (count - 1) * step / 2:.4f}f",
    ]
    for index in range(1, count):
        switch = f"{{first_strobe + {index + 1}*period}}"
        lines.append(f"xpos_{index} inp vssa sensor_step time_switch={switch} closing=1 step={step / 2:.4f}f")
        lines.append(f"xneg_{index} inn vssa sensor_step time_switch={switch} closing=0 step={step / 2:.4f}f")
    end = FIRST_STROBE_US + (count + 1) * PERIOD_US - 0.15
    lines += [
        "",
        ".include $ROOT/benches/channel_pins.sp",
        "",
        ".control",
        "set num_threads=1",
        ".include $ROOT/benches/channel_transient.sp",
        "save v(code_7) v(code_6) v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0) v(overflow) v(vddd)",
        f"tran 5n {end:.3f}u 0 $channel_step",
        "let half = v(vddd)/2",
        "let codev = (v(code_0) gt half) + 2*(v(code_1) gt half) + 4*(v(code_2) gt half) + 8*(v(code_3) gt half)",
        "let codev = codev + 16*(v(code_4) gt half) + 32*(v(code_5) gt half) + 64*(v(code_6) gt half)"
        " - 128*(v(code_7) gt half)",
        "let overv = v(overflow) gt half",
        "echo \"input_ff code overflow\" > codes.txt",
    ]
    for index, value in enumerate(inputs):
        read = FIRST_STROBE_US + (index + 2) * PERIOD_US - 0.2
        lines += [
            f"meas tran code_{index} find codev at={read:.3f}u",
            f"meas tran overflow_{index} find overv at={read:.3f}u",
            f"echo \"{value:.2f} $&code_{index} $&overflow_{index}\" >> codes.txt",
        ]
    lines += [f"echo \"points = {count}\"", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_inputs(range_name):
    full_scale, step, _ = RANGES[range_name]
    points = int(round(2 * full_scale / step)) + 1
    return [round(-full_scale + index * step, 6) for index in range(points)]


def read_codes(path):
    """Input and code of every conversion in a chunk's codes.txt; a garbled line fails."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["input_ff", "code", "overflow"]:
        raise ValueError(f"{path}: no header line")
    points = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 3:
            raise ValueError(f"{path}:{number}: expected input, code and overflow, got {line!r}")
        value, code, overflow = (float(word) for word in words)
        if code != int(code):
            raise ValueError(f"{path}:{number}: code {code} is not an integer")
        points.append((value, int(code), int(overflow)))
    return points


def summary(points, codes_per_ff):
    """Codes that appear, codes missing between the ends, and the largest errors."""
    points = sorted(points)
    codes = [code for _, code, _ in points]
    present = sorted(set(codes))
    missing = [code for code in range(min(codes), max(codes) + 1) if code not in present]
    ideal_step = (points[1][0] - points[0][0]) * codes_per_ff if len(points) > 1 else 0.0
    step_errors = [abs((later[1] - earlier[1]) - ideal_step) for earlier, later in zip(points, points[1:])]
    code_errors = [abs(code - value * codes_per_ff) for value, code, _ in points]
    return {
        "present": present,
        "missing": missing,
        "step_error_max": max(step_errors, default=0.0),
        "code_error_max": max(code_errors),
        "non_monotonic": sum(1 for earlier, later in zip(codes, codes[1:]) if later < earlier),
        "overflows": sum(overflow for _, _, overflow in points),
    }


def run(range_name, chunks, cores, out):
    """Write the chunk decks and a configuration that holds them, and run them at typical."""
    inputs = sweep_inputs(range_name)
    size = -(-len(inputs) // chunks)
    groups = [inputs[start:start + size] for start in range(0, len(inputs), size)]
    out.mkdir(parents=True, exist_ok=True)
    config = Path("signoff/vettle.toml").read_text() + "\n# Sweep chunks, added for this run only\n"
    names = []
    for index, group in enumerate(groups):
        name = f"sweep_{range_name}_{index}"
        deck = out / f"{name}.sp"
        deck.write_text(chunk_deck(range_name, group))
        config += f'\n[[bench]]\nname = "{name}"\ndeck = "{deck}"\nminutes = 60\n'
        names.append(name)
    built = out / "vettle.toml"
    built.write_text(config)
    command = ["signoff", "sim", str(built), *names, "--corner", "typ", "-j", str(cores), "--out", str(out / "runs")]
    print("code_sweep: " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout[-2000:], flush=True)
    points = []
    for name in names:
        codes = out / "runs" / "spec" / name / "typ" / "codes.txt"
        if not codes.exists():
            raise RuntimeError(f"{name} wrote no codes; see {codes.parent}")
        points += read_codes(codes)
    return " ".join(command), points


def report(range_name, command, points, commit):
    full_scale, step, codes_per_ff = RANGES[range_name]
    result = summary(points, codes_per_ff)
    table = "".join(f"   * - {value:+.2f}\n     - {code}\n     - {overflow}\n" for value, code, overflow in sorted(points))
    missing = ", ".join(str(code) for code in result["missing"]) or "none"
    return f"""Code sweep, {range_name} range
{'=' * (17 + len(range_name))}

..  Generated by scripts/code_sweep.py (make sweep-{range_name}); do not edit.

The whole channel at typical (schematic blocks, with the core as the configuration names it)
converted {len(points)} inputs from {-full_scale:+.1f} to {full_scale:+.1f} fF in {step} fF steps, one LSB
apart ({codes_per_ff} codes a fF), on the tree ``{commit}``. Run: ``{command}``.
Steps of one LSB show where each input lands, not how wide each code is, so a code narrower
than a step can be passed over. The ring codes bench measures the widths, and a code is
missing only where its width is zero.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Codes that appear
     - {result['present'][0]} to {result['present'][-1]}, {len(result['present'])} distinct
   * - Codes between the ends that no input read
     - {missing}
   * - Largest step error
     - {result['step_error_max']:.2f} codes
   * - Largest error against the ideal code
     - {result['code_error_max']:.2f} codes
   * - Steps where the code falls
     - {result['non_monotonic']}
   * - Conversions that flagged overflow
     - {result['overflows']}

.. list-table:: Every conversion
   :header-rows: 1

   * - Input (fF)
     - Code
     - Overflow
{table}"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("range", choices=sorted(RANGES))
    parser.add_argument("--chunks", type=int, default=8)
    parser.add_argument("-j", "--cores", type=int, default=os.cpu_count())
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    out = Path(args.out or f"build/sweep_{args.range}")
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    command, points = run(args.range, args.chunks, args.cores, out)
    path = Path(f"doc/code_sweep_{args.range}.rst")
    path.write_text(report(args.range, command, points, commit))
    print(f"code_sweep: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
