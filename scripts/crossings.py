"""Each block's shortest bench at the crossings of the ranges, outside CI.

Writes build/crossings/crossings.toml from signoff/alkid.toml with the crossing corners in place of
the locked ones, runs `signoff sim` for every bench at every crossing, and prints what each printed.
"""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "crossings"

# Slow transistors with fast passives, fast transistors at the lowest supply, and typical
# transistors with each extreme of the passives.
CROSSINGS = [
    {"name": "ss_cold_bcs", "process": "ss", "vdd": 1.14, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.14, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "tt_wcs", "process": "tt", "vdd": 1.2, "temp": 27, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "tt_bcs", "process": "tt", "vdd": 1.2, "temp": 27, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
]
BENCHES = ["startup", "loops", "vtbias_dc", "conveyor_op", "conveyor_gain", "squarer_step", "dac", "wake", "quiet"]


def value(item):
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, list):
        return "[" + ", ".join(value(element) for element in item) + "]"
    return str(item)


def table(name, entries, array=False):
    lines = [f"[[{name}]]" if array else f"[{name}]"]
    lines += [f"{key} = {value(item)}" for key, item in entries.items()]
    return lines + [""]


def configuration():
    with open(ROOT / "signoff" / "alkid.toml", "rb") as handle:
        project = tomllib.load(handle)
    lines = ['kind = "models"', 'kit = "ihp-sg13g2"', ""]
    lines += table("models", {"no_liberty": "crossing runs of the block benches only"})
    lines += table("spice", project["spice"])
    lines += table("library", project["library"])
    for cell in project.get("cell", []):
        lines += table("cell", cell, array=True)
    for corner in CROSSINGS:
        lines += table("corner", corner, array=True)
    for bench in project["bench"]:
        if bench["name"] in BENCHES:
            lines += table("bench", bench, array=True)
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "crossings.toml"
    path.write_text("\n".join(lines))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--corner", action="append", help="only these crossings")
    parser.add_argument("-j", "--jobs", default="1")
    args = parser.parse_args(argv)
    path = configuration()
    failed = 0
    for bench in args.bench or BENCHES:
        for corner in args.corner or [crossing["name"] for crossing in CROSSINGS]:
            log = OUT / f"{bench}.{corner}.log"
            runs = OUT / "runs" / f"{bench}_{corner}"
            command = ["signoff", "sim", str(path.relative_to(ROOT)), bench, "--corner", corner, "-j", args.jobs,
                       "--out", str(runs.relative_to(ROOT))]
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            log.write_text(result.stdout + result.stderr)
            figures = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} {corner}:")]
            print(f"{bench} {corner} exit {result.returncode}: " + (" ".join(figures) or "no figures"))
            failed += result.returncode != 0 or not figures
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
