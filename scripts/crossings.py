#!/usr/bin/env python3
# Crossing runs of the corners

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# Crossings that the specification's ranges allow: name, MOS, passives, vdd, temperature
CROSSINGS = [
    ("slow", "ss", "wcs", 1.08, -40),
    ("ff_bcs_lowv_hot", "ff", "bcs", 1.08, 85),
    ("ss_bcs_lowv_cold", "ss", "bcs", 1.08, -40),
    ("ss_bcs_lowv_hot", "ss", "bcs", 1.08, 85),
    ("ss_bcs_highv_cold", "ss", "bcs", 1.32, -40),
    ("ss_bcs_highv_hot", "ss", "bcs", 1.32, 85),
    ("ff_wcs_lowv_cold", "ff", "wcs", 1.08, -40),
    ("ff_wcs_lowv_hot", "ff", "wcs", 1.08, 85),
    ("ff_wcs_highv_cold", "ff", "wcs", 1.32, -40),
    ("ff_wcs_highv_hot", "ff", "wcs", 1.32, 85),
]

# Shortest bench of each block, by configuration
BENCHES = {
    "signoff/vettle.toml": ["startup", "loop", "ring", "cycle"],
    "signoff/vettle_core.toml": ["core"],
}

# Figures of each bench that the report tabulates
KEY_FIGURES = {
    "startup": ["settle_us", "live"],
    "loop": ["phase_margin_deg"],
    "ring": ["f_ring_mhz", "f_trim0_mhz", "f_trim15_mhz", "law_exponent", "step_spread_pct", "frozen",
             "rest_ok", "order_ok"],
    "cycle": ["code_fine", "cycle_us", "converted"],
    "core": ["offset_coarse_ff", "offset_fine_ff"],
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")


def corner_blocks(config_text):
    """TOML corner entries for every crossing that the configuration and its included file lack."""
    blocks = []
    for name, process, passives, vdd, temp in CROSSINGS:
        if f'name = "{name}"' in config_text:
            continue
        blocks.append(f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                      f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\n')
    return "".join(blocks)


def run_config(config, benches, out, folder, cores, reuse):
    """Run the benches of one configuration at every crossing into folder; return its command, status and table."""
    table = folder / "spec" / "table.md"
    command_file = folder / "command.txt"
    if reuse and table.exists() and command_file.exists():
        print(f"crossings: reusing the runs in {table.parent.parent}", flush=True)
        command, status, tree = command_file.read_text().split("\n")[:3]
        return command, int(status), tree, table.read_text()
    built = out / Path(config).name
    built.parent.mkdir(parents=True, exist_ok=True)
    text = Path(config).read_text()
    included = re.search(r'^include\s*=\s*"([^"]+)"', text, re.MULTILINE)
    known = text + (Path(included.group(1)).read_text() if included else "")
    built.write_text(text + "\n# Crossings, added for this run only\n" + corner_blocks(known))
    corners = ",".join(name for name, *_ in CROSSINGS)
    command = ["signoff", "sim", str(built), *benches, "--corner", corners, "-j", str(cores),
               "--out", str(folder)]
    print("crossings: " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    if not table.exists():
        raise RuntimeError(f"signoff sim wrote no table for {config}")
    tree = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    command_file.write_text(" ".join(command) + "\n" + str(result.returncode) + "\n" + tree)
    return " ".join(command), result.returncode, tree, table.read_text()


def key_figures(folder, bench):
    """Rows of the bench's key figures, one for each run folder; a missing figure reads 'none'."""
    rows = []
    runs = sorted(path for path in (folder / "spec" / bench).iterdir() if path.is_dir())
    if not runs:
        raise RuntimeError(f"no runs of {bench} under {folder}")
    for run in runs:
        found = {}
        log = run / "run.log"
        for line in (log.read_text(errors="replace").splitlines() if log.exists() else []):
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
        rows.append([run.name] + [f"{found[name]:.4g}" if name in found else "none" for name in KEY_FIGURES[bench]])
    return rows


def figure_table(bench, rows):
    header = ["Run"] + KEY_FIGURES[bench]
    text = ".. list-table::\n   :header-rows: 1\n\n"
    for row in [header] + rows:
        text += f"   * - {row[0]}\n" + "".join(f"     - {cell}\n" for cell in row[1:])
    return text + "\n"


def literal(text):
    return "::\n\n" + "".join(f"   {line}\n" for line in text.strip().splitlines()) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--report", default="doc/crossings.rst")
    parser.add_argument("-j", "--cores", type=int, default=os.cpu_count())
    parser.add_argument("--reuse", action="store_true", help="report the runs already under --out")
    args = parser.parse_args()
    out = Path(args.out)

    sections = []
    for config, benches in BENCHES.items():
        folder = out / Path(config).stem
        command, status, tree, table = run_config(config, benches, out, folder, args.cores, args.reuse)
        figures = [(bench, key_figures(folder, bench)) for bench in benches]
        sections.append((config, command, status, tree, figures, table))

    rows = "".join(f"   * - ``{name}``\n     - {process}\n     - {passives}\n"
                   f"     - {vdd}\n     - {temp}\n"
                   for name, process, passives, vdd, temp in CROSSINGS)
    report = f"""Crossing runs
=============

..  Generated by scripts/crossings.py (make crossings); do not edit.

Each block's shortest bench was run once at every crossing of the corners that the
specification's ranges allow, outside the sign-off, by ``make crossings``. The slow corner (ss MOS, wcs passives, 1.08 V, -40 C) is the first crossing.
Each configuration was copied with the crossings added as corners of its own. The figures
below are the benches' own output, failures included, and the tables are the sign-off's
judgement of each row at these crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - rhigh, MIM and HBT
     - vdd (V)
     - Temperature (C)
{rows}
"""
    for config, command, status, tree, figures, table in sections:
        verdict = "every row met" if status == 0 else f"exit status {status}, at least one row missed or unmeasured"
        report += f"\n{config}\n{'-' * len(config)}\n\nRun on the tree ``{tree}``: ``{command}`` ({verdict}).\n\n"
        for bench, rows in figures:
            report += f"Figures of the {bench} bench\n\n{figure_table(bench, rows)}"
        report += f"Rows at the crossings\n{literal(table)}"
    Path(args.report).write_text(report)
    print(f"crossings: wrote {args.report}")
    return 0 if all(status == 0 for _, _, status, _, _, _ in sections) else 1


if __name__ == "__main__":
    sys.exit(main())
