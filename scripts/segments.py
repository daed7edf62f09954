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
# pdrel: release with a 60 mV rms tone above the trip, and with none; each run in a folder of its own.
SEGMENTS = {
    "pdrel": ("benches/pdrel.sp", [{"amp_mv": "60"}, {"amp_mv": "0"}]),
    "burst": ("benches/burst.sp", [{"burst_after": f"{start}n"} for start in (400, 445, 490, 535)]),
    "crest": ("benches/crest.sp", [{"shape": "0"}, {"shape": "1"}, {"shape": "2"}, {"shape": "0", "tone_delay": "5n"}]),
    "tones": ("benches/tones.sp", [{"freq": "20meg"}, {"freq": "30meg"}]),
}


# ngspice lower-cases the strings of a .model card, so the sequencer's compiled RTL is reached
# through a link in the run folder, as signoff does for its own decks, and a checkout whose path
# holds capitals still runs.
SEQUENCER = "build/rtl/alkid_seq.vvp"
SEQUENCER_LINK = "alkid_seq.vvp"


def inline(path):
    """A cell or fixture file with the sequencer reached through the run folder's link."""
    text = path.read_text().replace(f"$ROOT/{SEQUENCER}", f"./{SEQUENCER_LINK}")
    if "$ROOT" in text:
        raise measure.MeasureError(f"{path.name} names $ROOT other than for the sequencer")
    return text


def link_sequencer(folder):
    link = Path(folder) / SEQUENCER_LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT / SEQUENCER)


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
    link_sequencer(folder)
    for index, settings in enumerate(segments):
        name = f"{bench_name}{index}"
        measure.run_ngspice(folder, name, segment_deck(bench, header, netlist, vdd, settings))
        results.append(printed((folder / f"{name}.log").read_text(), names))
    return results


def run_folders(bench_name, folder, header, netlist, vdd):
    """Each segment in a folder of its own, for decks that write their waveforms to fixed names."""
    bench, segments = SEGMENTS[bench_name]
    folders = []
    for index, settings in enumerate(segments):
        name = f"{bench_name}{index}"
        (folder / name).mkdir(exist_ok=True)
        link_sequencer(folder / name)
        measure.run_ngspice(folder / name, name, segment_deck(bench, header, netlist, vdd, settings))
        folders.append(folder / name)
    return folders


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
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        common = (args.bench, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_VDD"])
        if args.bench == "pdrel":
            measure.pdrel(*run_folders(*common))
        else:
            figures, names = FIGURES[args.bench]
            figures(run_segments(*common, names))
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
