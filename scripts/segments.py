"""Whole-macro decks of several segments, each segment run on its own from the same defined start.

The co-simulated sequencer cannot be reset inside one transient, and MIM couplings, Cint, HOLD and
VR keep their charge through a short power-down, so a segment that follows another one in the same
transient starts from a different state. Here each segment is a separate ngspice run of one deck.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import alkid_measure as measure

ROOT = Path(__file__).resolve().parents[1]

# SEGMENTS
# burst: four start phases spread over one 180 ns frame.
# crest: the sine read first and again last with its tone 5 ns later, then the triangle and square.
# tones: the latency row at 20 and 30 MHz.
SEGMENTS = {
    "burst": ("benches/burst.sp", [{"burst_after": f"{start}n"} for start in (400, 445, 490, 535)]),
    "crest": ("benches/crest.sp", [{"shape": "0"}, {"shape": "1"}, {"shape": "2"}, {"shape": "0", "tone_delay": "5n"}]),
    "tones": ("benches/tones.sp", [{"freq": "20meg"}, {"freq": "30meg"}]),
}


def inline(path):
    """A cell or fixture file with the deck's own paths made absolute."""
    return path.read_text().replace("$ROOT", str(ROOT))


def segment_deck(bench, header, netlist, vdd, settings):
    source = (ROOT / bench).read_text().splitlines()
    body = []
    for line in source[1:]:
        if re.match(r"\s*\.include\s", line, re.IGNORECASE):
            target = (ROOT / bench).parent / line.split()[1]
            body.append(inline(target.resolve()))
        else:
            body.append(line)
    text = "\n".join(body)
    for name, value in {"vdd": vdd, **settings}.items():
        pattern = rf"(^\.param\b[^\n]*?\s){name}=\S+"
        if not re.search(pattern, text, re.MULTILINE):
            raise measure.MeasureError(f"{bench} has no parameter {name}")
        text = re.sub(pattern, rf"\g<1>{name}={value}", text, count=1, flags=re.MULTILINE)
    return "\n".join([f"* {source[0]}", f".include {header}", f".include {netlist}", text, ""])


def printed(log, names):
    """The values that a segment printed as 'name = value', each exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise measure.MeasureError(f"the segment printed {name} {len(values)} times")
        found[name] = values[0]
    return found


def run_segments(bench_name, folder, header, netlist, vdd, names):
    bench, segments = SEGMENTS[bench_name]
    results = []
    for index, settings in enumerate(segments):
        name = f"{bench_name}{index}"
        measure.run_ngspice(folder, name, segment_deck(bench, header, netlist, vdd, settings))
        results.append(printed((folder / f"{name}.log").read_text(), names))
    return results


# FIGURES

def burst(results):
    latencies = [None if record["latency_ns"] == "none" else measure.spice_number(record["latency_ns"]) for record in results]
    for start, latency in zip((400, 445, 490, 535), latencies):
        print(f"latency_{start}_ns = {'none' if latency is None else f'{latency:.2f}'}")
    worst = measure.worst_latency(latencies)
    if worst is None:
        print("flag_missing = 1")
    else:
        print(f"flag_ns = {worst:.4f}")


def crest(results):
    sine, triangle, square, sine_again = (measure.spice_number(record["window_mv"]) for record in results)
    print(f"sine_window_mv = {sine:.3f}")
    print(f"triangle_pct = {measure.percent_against(triangle, sine):.3f}")
    print(f"square_pct = {measure.percent_against(square, sine):.3f}")
    print(f"sine_repeat_pct = {measure.percent_against(sine_again, sine):.3f}")


def tones(results):
    for frequency, record in zip((20, 30), results):
        if record["latency_ns"] == "none":
            print(f"flag_{frequency}mhz_missing = 1")
        else:
            print(f"flag_{frequency}mhz_ns = {measure.spice_number(record['latency_ns']):.4f}")


FIGURES = {"burst": (burst, ["latency_ns"]), "crest": (crest, ["window_mv"]), "tones": (tones, ["latency_ns"])}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(SEGMENTS))
    args = parser.parse_args(argv)
    figures, names = FIGURES[args.bench]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        results = run_segments(args.bench, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_VDD"], names)
        figures(results)
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
