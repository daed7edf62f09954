"""Wake-trip RMS of one sample from settled window voltages and the latch offset, against the nominal models.

With --nominal, only the nominal trip at the corner is found, with its margins in dB to the
wake and quiet levels of 80 and 30 mV rms.

With --trim, the sample's trip is also found at the codes next to 8, from one window each at the
higher amplitude and the square law's slope at code 8, and the code whose trip lies nearest the
nominal trip at code 8 is kept.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import alkid_measure as measure

ROOT = Path(__file__).resolve().parents[1]
AMPLITUDES_MV = (40.0, 60.0)
# Windows read, counted from SETTLE's fall. A frame is 4.5 periods of the 25 MHz tone, so
# consecutive windows start at opposite phases and alternate by about 1% at every corner, and
# each pair is read as its mean: the later pair gives the trip, and the window agreement compares
# it with the pair before. The trip and trim benches run at typical alone, where the pair of
# windows 4 and 5 is within 0.2% of the settled pair at 40 and 60 mV rms; the threshold bench
# runs at every corner, and at slow that pair is still 1.6% high at 60 mV, where the pair of
# windows 6 and 7 is within 0.4% (chain with the extracted core, doc/notes/window-settling.rst).
TRIP_WINDOWS = (4, 5, 6, 7)
THRESHOLD_WINDOWS = (6, 7, 8, 9)
MAIN_CODE = 8
WAKE_MV = 80.0
QUIET_MV = 30.0
# Latch offset: at code 0 and no tone, a bench current into INT sets each window voltage. One
# staircase of 37.5 nA steps (1 mV a window) follows one frame of rest, which is not read. With
# the first integrator, the first two frames after SETTLE read up to 5 mV off their drawn step
# while VR and the bias lines settled, and three frames of rest were taken; since VR's fast start
# lands on its running level (doc/notes/window-settling.rst), a staircase read from its first
# frame stepped by 0.79 to 1.06 mV from there on at typical and slow (nominal chain with the
# extracted core). It is drawn from -9 mV, because the squarer's residual at
# code 0 adds about 2 to 4 mV to every window. Only if the latch does not turn inside it, a
# second run takes a coarse staircase of 150 nA steps over +-24 mV and then a fine one of 19 nA
# steps across the coarse step where the decision turned.
STEP_LOW_NA = -337.5
STEP_REST = 1
STEP_NA = 37.5
STEP_COUNT = 13
COARSE_LOW_NA = -900.0
COARSE_STEP_NA = 150.0
COARSE_STEPS = 13
FINE_STEPS = 9
OFFSET_SETTLE_NS = 300
# Largest time step and relative tolerance. At typical on the nominal models, window 6 at 40 mV
# (-13.5 mV) moved by 5 uV with a 1 ns step against 0.5 ns, under 0.002 dB in the trip. The
# staircase keeps 0.5 ns, because with 1 ns one sample stopped on a too small time step 2.5 ns
# after the strobe of the frame where the latch turned. reltol 1e-3 saved a fifth of the run
# time, but mismatch sample 13 stopped on a too small time step 1 ns after SETTLE fell, at 1 ns
# and at 0.5 ns alike, so the decks keep the project's 1e-4.
WINDOW_MAX_STEP = "1n"
STAIR_MAX_STEP = "0.5n"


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


def window_body(codes, read_windows, amplitudes=None):
    stop = f"{300 + 180 * read_windows[-1]}n"
    lines = []
    for code in codes:
        for amplitude in amplitudes or (AMPLITUDES_MV if code == MAIN_CODE else AMPLITUDES_MV[-1:]):
            lines += [
                f"alterparam thr_code={code}",
                f"alterparam amp_mv={amplitude}",
                "reset",
                f"tran 0.5n {stop} 0 {WINDOW_MAX_STEP}",
            ]
            record = f"code = {code} amplitude_mv = {amplitude}"
            for window in read_windows:
                lines += [
                    f"let read_at = 300n + {window}*180n - 0.2n",
                    "meas tran int_at find v(int) at=$&read_at",
                    "meas tran hold_at find v(xcore.hold) at=$&read_at",
                    f"let window{window} = int_at - hold_at",
                ]
                record += f" window{window}_v = $&window{window}"
            lines.append(f'echo "{record}" >> windows.txt')
    return "\n".join(lines + ["alterparam thr_code=8"])


def staircase(label, low, step, steps, rest=1):
    """One transient of stepped INT currents after frames of rest; each later frame's INT - HOLD at the strobe and its decision go to offset.txt."""
    strobe = f"{OFFSET_SETTLE_NS + 20}n + (frame + {rest + 1})*180n - 20n"
    return [
        f"let stair_start = {low} - {rest}*{step}",
        "alterparam stair_low=$&stair_start",
        f"alterparam stair_step=$&{step}",
        "reset",
        f"tran 0.5n {OFFSET_SETTLE_NS + 20 + (steps + rest) * 180}n 0 {STAIR_MAX_STEP}",
        "set stairplot = $curplot",
        "setplot const",
        "let frame = 0",
        f"while frame lt {steps}",
        f"  let window_at = {strobe} - 0.2n",
        f"  let decided_at = {strobe} + 6n",
        "  setplot $stairplot",
        "  meas tran int_at find v(int) at=$&window_at",
        "  meas tran hold_at find v(xcore.hold) at=$&window_at",
        "  meas tran decision find v(dec) at=$&decided_at",
        "  let window = int_at - hold_at",
        '  set window = "$&window"',
        '  set decided = "$&decision"',
        "  setplot const",
        f'  echo "stage = {label} window_v = $window decision = $decided" >> offset.txt',
        "  let frame = frame + 1",
        "end",
    ]


def offset_body(wide=False):
    # Vectors made after a tran live in its plot only, so the search keeps its state in the const plot.
    lines = [
        "alterparam amp_mv=0",
        "alterparam thr_code=0",
        f"alterparam t_settle={OFFSET_SETTLE_NS}n",
        "setplot const",
    ]
    if not wide:
        lines += [f"let step_low = {STEP_LOW_NA * 1e-9}", f"let step_size = {STEP_NA * 1e-9}"]
        return "\n".join(lines + staircase("step", "step_low", "step_size", STEP_COUNT, rest=STEP_REST))
    lines += [
        f"let coarse_low = {COARSE_LOW_NA * 1e-9}",
        f"let coarse_step = {COARSE_STEP_NA * 1e-9}",
    ]
    lines += staircase("coarse", "coarse_low", "coarse_step", COARSE_STEPS)
    lines += [
        "setplot const",
        "let turned = -1",
        "let frame = 0",
        f"while frame lt {COARSE_STEPS}",
        f"  let decided_at = {OFFSET_SETTLE_NS + 20}n + (frame + 2)*180n - 14n",
        "  setplot $stairplot",
        "  meas tran decision find v(dec) at=$&decided_at",
        '  set decided = "$&decision"',
        "  setplot const",
        "  if turned lt 0",
        "    if $decided gt half_supply",
        "      let turned = frame",
        "    end",
        "  end",
        "  let frame = frame + 1",
        "end",
        "if turned gt 0",
        "  let fine_low = coarse_low + (turned - 1)*coarse_step",
        f"  let fine_step = coarse_step/{FINE_STEPS - 1}",
    ]
    lines += ["  " + line for line in staircase("fine", "fine_low", "fine_step", FINE_STEPS)]
    lines.append("end")
    return "\n".join(lines)


def latch_offset(name, header, netlist, folder, half_supply):
    """The offset from the step staircase of the first run, or from a wide search in a run of its own."""
    steps = measure.records((folder / "offset.txt").read_text(), "stage")
    try:
        return measure.step_offset(steps, half_supply)
    except measure.MeasureError as error:
        print(f"{name}: {error}; searching wider", file=sys.stderr)
    (folder / "offset.txt").rename(folder / f"{name}.step_offset.txt")
    measure.run_ngspice(folder, f"{name}_wide", deck(header, netlist, offset_body(wide=True)))
    steps = measure.records((folder / "offset.txt").read_text(), "stage")
    return measure.staircase_offset(steps, half_supply, resolution=1.5e-3)


def window_volts(record, windows):
    """The window voltages of one record, in the order of windows."""
    return [measure.spice_number(record[f"window{window}_v"]) for window in windows]


def run(name, header, netlist, folder, codes=(MAIN_CODE,), read_windows=TRIP_WINDOWS):
    """Trip at each code, from window voltages and one latch offset, in one ngspice run so that one mismatch draw serves all."""
    for stale in ("windows.txt", "offset.txt"):
        (folder / stale).unlink(missing_ok=True)
    measure.run_ngspice(folder, name, deck(header, netlist, window_body(codes, read_windows) + "\n" + offset_body()))
    windows = measure.records((folder / "windows.txt").read_text(), "code")
    half_supply = float(os.environ["SIGNOFF_VDD"]) / 2
    offset_volts = latch_offset(name, header, netlist, folder, half_supply)
    trips = {}
    agreement = 0.0
    slope = None
    for code in codes:
        chosen = [record for record in windows if int(record["code"]) == code]
        amplitudes = [float(record["amplitude_mv"]) * 1e-3 for record in chosen]
        pairs = [measure.pair_agreement(window_volts(record, read_windows[:2]), window_volts(record, read_windows[2:])) for record in chosen]
        volts = [mean for mean, _ in pairs]
        agreement = max(agreement, *(share for _, share in pairs))
        if code == MAIN_CODE:
            slope, intercept = measure.square_law_fit(amplitudes, volts)
            trips[code] = measure.square_law_zero(slope, intercept, offset_volts)
        else:
            trips[code] = measure.shifted_code_trip(slope, amplitudes[-1], volts[-1], offset_volts)
    for stale in ("windows.txt", "offset.txt"):
        (folder / stale).rename(folder / f"{name}.{stale}")
    return trips, offset_volts, agreement


def threshold(header, netlist, folder):
    """The nominal trip at code 8 and its margins to the wake and quiet rows."""
    trips, offset_volts, agreement = run("nominal", header, netlist, folder, read_windows=THRESHOLD_WINDOWS)
    trip = trips[MAIN_CODE]
    return [
        ("trip_mv", f"{trip * 1e3:.4f}"),
        ("offset_mv", f"{offset_volts * 1e3:.4f}"),
        ("wake_margin_db", f"{measure.decibels(WAKE_MV * 1e-3, trip):.3f}"),
        ("quiet_margin_db", f"{measure.decibels(trip, QUIET_MV * 1e-3):.3f}"),
        ("window_agree_pct", f"{agreement:.4f}"),
    ]


def sample(header, netlist, folder, trim):
    """One mismatch sample's trip against the nominal trip, and with trim the code nearest it."""
    nominal_header = folder / "nominal_header.spice"
    nominal_header.write_text(re.sub(r"(\.lib\s+\S+\s+\w+?)_mismatch\b", r"\1", header.read_text()))
    sample_trips, sample_offset, sample_agreement = run("sample", header, netlist, folder, (MAIN_CODE, MAIN_CODE - 1, MAIN_CODE + 1) if trim else (MAIN_CODE,))
    nominal_trips, _, nominal_agreement = run("nominal", nominal_header, netlist, folder)
    nominal_trip = nominal_trips[MAIN_CODE]
    sample_trip = sample_trips[MAIN_CODE]
    figures = [
        ("trip_mv", f"{sample_trip * 1e3:.4f}"),
        ("nominal_trip_mv", f"{nominal_trip * 1e3:.4f}"),
        ("offset_mv", f"{sample_offset * 1e3:.4f}"),
        ("window_agree_pct", f"{max(sample_agreement, nominal_agreement):.4f}"),
    ]
    error_db = measure.decibels(sample_trip, nominal_trip)
    if not trim:
        return figures + [("err_db", f"{error_db:.4f}")]
    trim_code = min(sample_trips, key=lambda code: abs(measure.decibels(sample_trips[code], nominal_trip)))
    return figures + [
        ("untrimmed_db", f"{error_db:.4f}"),
        ("trim_code", f"{trim_code}"),
        ("err_db", f"{measure.decibels(sample_trips[trim_code], nominal_trip):.4f}"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--trim", action="store_true")
    mode.add_argument("--nominal", action="store_true")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        figures = threshold(header, netlist, folder) if args.nominal else sample(header, netlist, folder, args.trim)
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
