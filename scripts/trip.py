"""Wake-trip RMS of one sample from window voltages and the latch offset, against the nominal models.

With --trim, the sample's trip is also found at the codes next to 8, and the code whose trip lies
nearest the nominal trip at code 8 is kept.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import alkid_measure as measure

ROOT = Path(__file__).resolve().parents[1]
AMPLITUDES_MV = (40.0, 60.0)
# A span of over 5 sigma of the latch offset (2.83 mV over 20 samples), bisected to 0.5 mV.
OFFSET_SPAN_MV = 16.0
OFFSET_STEPS = 6
# Largest time step. 0.5 ns (80 points a cycle of the 25 MHz tone) moved a window voltage by 0.1%
# against 0.2 ns at typical, the same in the sample and the nominal run, and halves the bench's time.
STEP = "0.5n"


def deck(header, netlist, body):
    return "\n".join([
        "* ALKID trip measurement",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/chain_fixture.sp",
        f".param vdd={os.environ['SIGNOFF_VDD']} thr_code=8",
        ".options method=gear reltol=1e-4",
        ".control",
        "save v(int) v(xcore.hold) v(dec)",
        body,
        ".endc",
        ".end",
        ""])


def window_body(codes):
    lines = []
    for code in codes:
        for amplitude in AMPLITUDES_MV:
            lines += [
                f"alterparam thr_code={code}",
                f"alterparam amp_mv={amplitude}",
                "reset",
                f"tran {STEP} 680n",
                "let read_at = 300n + 2*180n - 0.2n",
                "meas tran int_at find v(int) at=$&read_at",
                "meas tran hold_at find v(xcore.hold) at=$&read_at",
                "let window = int_at - hold_at",
                f'echo "code = {code} amplitude_mv = {amplitude} window_v = $&window" >> windows.txt',
            ]
    return "\n".join(lines + ["alterparam thr_code=8"])


def offset_body(low_mv, high_mv):
    # Vectors made after a tran live in its plot only, so the search keeps its state in the const plot.
    return "\n".join([
        "alterparam amp_mv=0",
        "alterparam rforce=10",
        "setplot const",
        f"let low = {low_mv * 1e-3}",
        f"let high = {high_mv * 1e-3}",
        "let iteration = 0",
        f"while iteration lt {OFFSET_STEPS}",
        "  let middle = (low + high)/2",
        "  alterparam force_step=$&middle",
        "  reset",
        f"  tran {STEP} 670n",
        "  meas tran decision find v(dec) at=665n",
        '  set decided = "$&decision"',
        "  setplot const",
        "  if $decided gt half_supply",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  let iteration = iteration + 1",
        "end",
        "let offset = (low + high)/2",
        'echo "offset_v = $&offset low_v = $&low high_v = $&high" >> offset.txt',
    ])


def run(name, header, netlist, folder, codes=(8,)):
    """Trip at each code, from window voltages and one latch offset, in one ngspice run so that one mismatch draw serves all."""
    for stale in ("windows.txt", "offset.txt"):
        (folder / stale).unlink(missing_ok=True)
    measure.run_ngspice(folder, name, deck(header, netlist, window_body(codes) + "\n" + offset_body(-OFFSET_SPAN_MV, OFFSET_SPAN_MV)))
    windows = measure.records((folder / "windows.txt").read_text(), "code")
    offset = measure.records((folder / "offset.txt").read_text(), "offset_v")[0]
    offset_volts = measure.bisected_offset(measure.spice_number(offset["low_v"]), measure.spice_number(offset["high_v"]), OFFSET_SPAN_MV * 1e-3)
    trips = {}
    for code in codes:
        chosen = [record for record in windows if int(record["code"]) == code]
        amplitudes = [float(record["amplitude_mv"]) * 1e-3 for record in chosen]
        volts = [measure.spice_number(record["window_v"]) for record in chosen]
        trips[code] = measure.square_law_trip(amplitudes, volts, offset_volts)
    for stale in ("windows.txt", "offset.txt"):
        (folder / stale).rename(folder / f"{name}.{stale}")
    return trips, offset_volts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", action="store_true")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    nominal_header = folder / "nominal_header.spice"
    nominal_header.write_text(re.sub(r"(\.lib\s+\S+\s+\w+?)_mismatch\b", r"\1", header.read_text()))
    try:
        sample_trips, sample_offset = run("sample", header, netlist, folder, (8, 7, 9) if args.trim else (8,))
        nominal_trip = run("nominal", nominal_header, netlist, folder)[0][8]
        sample_trip = sample_trips[8]
        error_db = measure.decibels(sample_trip, nominal_trip)
        if args.trim:
            trim_code = min(sample_trips, key=lambda code: abs(measure.decibels(sample_trips[code], nominal_trip)))
            trim_db = measure.decibels(sample_trips[trim_code], nominal_trip)
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"trip_mv = {sample_trip * 1e3:.4f}")
    print(f"nominal_trip_mv = {nominal_trip * 1e3:.4f}")
    print(f"offset_mv = {sample_offset * 1e3:.4f}")
    if args.trim:
        print(f"untrimmed_db = {error_db:.4f}")
        print(f"trim_code = {trim_code}")
        print(f"err_db = {trim_db:.4f}")
    else:
        print(f"err_db = {error_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
