"""Figures that the ALKID benches compute from what their decks write."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class MeasureError(Exception):
    """The input is missing, garbled or empty, so no figure can be given."""


def spice_number(word):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumk]?)", word.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {word!r}")
    return float(match[1]) * SCALES[match[2]]


def records(text, first_key):
    """Each line 'first_key = A other = B ...' as a dict; any other non-empty line is an error."""
    found = []
    for line in text.splitlines():
        if not line.strip():
            continue
        pairs = re.findall(r"(\w+)\s*=\s*(\S+)", line)
        leftover = re.sub(r"(\w+)\s*=\s*(\S+)", "", line).strip()
        if not pairs or pairs[0][0] != first_key or leftover:
            raise MeasureError(f"unexpected line: {line!r}")
        found.append(dict(pairs))
    if not found:
        raise MeasureError(f"no record starting with {first_key}")
    return found


def worst_latency(latencies):
    """The largest latency; None in the list means that FLAG never rose for that start."""
    if not latencies:
        raise MeasureError("no latency to judge")
    if any(value is None for value in latencies):
        return None
    for value in latencies:
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"latency {value} is not a time after the burst")
    return max(latencies)


def settled_ready(ready_at, settle_times):
    """Ready time is the later of the READY pin and every bias settling."""
    if ready_at is None or not settle_times or any(value is None for value in settle_times):
        raise MeasureError("a settling time is missing")
    return max(ready_at, *settle_times)


def square_law_trip(amplitudes, window_volts, offset_volts=0.0):
    """Fit V = c a^2 + b over the amplitudes near the trip and solve for V = offset.

    The latch decides INT against HOLD, so a window trips where its voltage passes the latch offset.
    """
    if len(amplitudes) != len(window_volts) or len(amplitudes) < 2:
        raise MeasureError("the trip needs two or more amplitudes, each with its window voltage")
    squares = [value * value for value in amplitudes]
    if len(set(squares)) < 2:
        raise MeasureError("the amplitudes must differ")
    count = len(squares)
    mean_x = sum(squares) / count
    mean_y = sum(window_volts) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(squares, window_volts)) / sum((x - mean_x) ** 2 for x in squares)
    intercept = mean_y - slope * mean_x
    if slope <= 0:
        raise MeasureError("the window voltage does not grow with the amplitude")
    zero = (offset_volts - intercept) / slope
    if zero <= 0:
        raise MeasureError("the fitted square law has no positive trip")
    return math.sqrt(zero)


def bisected_offset(low, high, span):
    """Midpoint of a bisection's last bracket, which must have left both ends of its span.

    A bracket still on an end means that every step decided the same way, so the offset lies at or
    beyond that end and the midpoint would only repeat the span.
    """
    if not -span <= low < high <= span:
        raise MeasureError(f"the bracket {low} to {high} is not inside the span of {span}")
    if math.isclose(low, -span, rel_tol=0, abs_tol=1e-3 * span) or math.isclose(high, span, rel_tol=0, abs_tol=1e-3 * span):
        raise MeasureError(f"the offset lies outside the search span of {span}")
    return (low + high) / 2


def decibels(value, reference):
    if value <= 0 or reference <= 0:
        raise MeasureError("a level in dB needs two positive values")
    return 20 * math.log10(value / reference)


def run_ngspice(folder, name, text):
    """Write and run one deck in folder, keeping its log; any ngspice error but a failed measure fails."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|ERROR)\b", line) and "measure" not in line]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed in {name}: {errors[:1] or done.returncode}")


# COMMANDS

def burst(folder):
    path = Path(folder) / "latency.txt"
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    latencies = []
    for record in records(path.read_text(), "burst_start_ns"):
        word = record.get("latency_ns")
        if word is None:
            raise MeasureError(f"a record has no latency: {record}")
        latencies.append(None if word == "none" else spice_number(word))
    if len(latencies) < 4:
        raise MeasureError(f"only {len(latencies)} start phases were run")
    worst = worst_latency(latencies)
    print(f"phases = {len(latencies)}")
    if worst is None:
        print("flag_missing = 1")
    else:
        print(f"flag_ns = {worst:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=["burst"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        {"burst": burst}[args.command](args.dir)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
