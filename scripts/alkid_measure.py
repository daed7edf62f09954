"""Figures that the ALKID benches compute from what their decks write."""

import math
import re
import subprocess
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


# SETTLING AFTER RELEASE
# Each bias node's band is the move that shifts the trip by about 0.1 dB, 2.3% of the threshold
# current. VG's swing is held to 2% of its final amplitude.
BANDS = {
    "v(xdut.vgn)": 1.5e-3,   # each gate bias moves its half's mean square by 8 dV / (pi A), A = 0.17 V at the trip; half of 3 mV
    "v(xdut.vgp)": 1.5e-3,
    "v(xdut.vbn)": 2e-3,     # about 2% of a unit current, which moves VGN by under 1 mV
    "v(xdut.vbp)": 2e-3,
    "dac_level": 0.8e-3,     # 0.55% of the 0.15 V unit overdrive, 1.1% of the unit current
}
SWING_BAND = 0.02
DRIFT_SHARE = 0.2
FINAL_NS = 300.0
STEADY_PERIOD = 360e-9  # two frames, nine periods of the 25 MHz tone


def waveforms(text):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError("the waveform file holds no data")
    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"the waveform file starts with {names[0]!r}, not time")
    columns = {name: [] for name in names}
    for row in lines[1:]:
        if len(row) != len(names):
            raise MeasureError(f"a waveform row has {len(row)} values for {len(names)} names")
        try:
            values = [float(word) for word in row]
        except ValueError as error:
            raise MeasureError(f"a waveform row is not numeric: {row[:3]}") from error
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def uniform_step(times):
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0 or any(abs((later - earlier) - step) > 0.01 * step for earlier, later in zip(times, times[1:])):
        raise MeasureError("the waveform is not on a uniform time step")
    return step


def period_mean(times, values, period):
    """Mean over the period that ends at each point, from the first point one period in."""
    count = round(period / uniform_step(times))
    if count < 4 or count >= len(values):
        raise MeasureError("the period does not fit the waveform")
    sums = [0.0]
    for value in values:
        sums.append(sums[-1] + value)
    return times[count:], [(sums[index + 1] - sums[index + 1 - count]) / count for index in range(count, len(values))]


def swing(times, values, frequency):
    """Peak amplitude at the tone frequency over the period that ends at each point."""
    omega = 2 * math.pi * frequency
    sine = [value * math.sin(omega * time) for time, value in zip(times, values)]
    cosine = [value * math.cos(omega * time) for time, value in zip(times, values)]
    scale, in_phase = period_mean(times, sine, 1 / frequency)
    quadrature = period_mean(times, cosine, 1 / frequency)[1]
    return scale, [2 * math.hypot(a, b) for a, b in zip(in_phase, quadrature)]


def settled_at(times, values, band, name, period):
    """Last time the value is more than band away from its own periodic steady state.

    The steady state is the final period of the run, repeated backwards: the tone and the frames
    are locked to the clock, so every node repeats itself every period once it has settled. A
    node that still moves by more than a fifth of its band between the last two periods has no
    steady state yet, and the run is too short to say where it settles.
    """
    count = round(period / uniform_step(times))
    if count < 4 or 2 * count > len(values):
        raise MeasureError(f"{name}: the run holds fewer than two periods")
    last = len(values) - count
    check = [index for index in range(last, len(values)) if times[index] >= times[-1] - FINAL_NS * 1e-9]
    drift = max(abs(values[index] - values[index - count]) for index in check)
    if drift > DRIFT_SHARE * band:
        raise MeasureError(f"{name} moves by {drift:.3g} between the last two periods, more than a fifth of its band {band:.3g}")
    outside = None
    for index in range(last):
        steady = values[last + (index - last) % count]
        if abs(values[index] - steady) > band:
            outside = times[index]
    return outside if outside is not None else times[0]


def latest_settling(settle_times):
    """The node that settles last, as (name, time)."""
    if not settle_times:
        raise MeasureError("no node to judge")
    return max(settle_times.items(), key=lambda item: item[1])


# WINDOW SETTLING
# Every judged window must lie within 2% of the settled one, or within 0.5 mV where the window is
# small. The settled window is the mean of the last two, because a 25 MHz tone starts every
# other window on the opposite phase, and the two before them must agree with it.
WINDOW_SHARE = 0.02
WINDOW_FLOOR = 0.5e-3
WINDOW_LENGTH = 160e-9
FRAME = 180e-9


def window_records(path):
    """Strobe times and INT - HOLD before each strobe after READY, as the pdrel deck writes them."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    found = records(path.read_text(), "strobe_at")
    strobes = [spice_number(record["strobe_at"]) for record in found]
    windows = [spice_number(record["window_v"]) for record in found]
    if any(abs(later - earlier - FRAME) > 1e-9 for earlier, later in zip(strobes, strobes[1:])):
        raise MeasureError(f"{path.name}: the strobes are not one frame apart")
    return strobes, windows


def window_settling(strobes, windows):
    """Settled window, worst error of the judged windows, band, and the opening of the first judged
    window from which every later one lies within the band.

    The first window after READY is discarded by the sequencer, so the judged windows start with
    the second one.
    """
    if len(strobes) != len(windows) or len(windows) < 6:
        raise MeasureError("the window settling needs six or more windows, each with its strobe")
    settled = (windows[-1] + windows[-2]) / 2
    band = max(WINDOW_SHARE * abs(settled), WINDOW_FLOOR)
    earlier = (windows[-3] + windows[-4]) / 2
    if abs(earlier - settled) > DRIFT_SHARE * band:
        raise MeasureError(f"the windows still drift by {1e3 * (earlier - settled):.3f} mV over the last two frames")
    judged = windows[1:]
    outside = [index for index, value in enumerate(judged) if abs(value - settled) > band]
    if outside and outside[-1] >= len(judged) - 2:
        raise MeasureError("the last two windows differ from each other by more than twice the band")
    first = outside[-1] + 2 if outside else 1
    worst = max(abs(value - settled) for value in judged)
    return settled, worst, band, strobes[first] - WINDOW_LENGTH


def pdrel(folder, quiet_folder=None):
    """Settling after release: the bias nodes and VG's swing from the tone run, and the judged
    windows of the tone run and of the quiet run, if there is one."""
    folder = Path(folder)
    for name in ("pdrel_times.txt", "pdrel.txt"):
        if not (folder / name).exists():
            raise MeasureError(f"{folder / name} is missing")
    times_record = records((folder / "pdrel_times.txt").read_text(), "t_release")[0]
    release = spice_number(times_record["t_release"])
    ready = spice_number(times_record["ready_at"])
    frequency = spice_number(times_record["freq"])
    columns = waveforms((folder / "pdrel.txt").read_text())
    missing = [name for name in ["v(xdut.vg)", *BANDS] if name not in columns]
    if missing:
        raise MeasureError(f"the waveform file lacks {missing}")
    times = columns["time"]
    settle_times = {}
    for name, band in BANDS.items():
        settle_times[name] = settled_at(times, columns[name], band, name, STEADY_PERIOD)
    scale, amplitude = swing(times, columns["v(xdut.vg)"], frequency)
    final = amplitude[-round(STEADY_PERIOD / uniform_step(scale)):]
    final_amplitude = sum(final) / len(final)
    if final_amplitude <= 0:
        raise MeasureError("VG carries no swing")
    relative = [value / final_amplitude for value in amplitude]
    settle_times["vg_swing"] = settled_at(scale, relative, SWING_BAND, "VG's swing", STEADY_PERIOD)
    if ready <= release:
        raise MeasureError("READY did not rise after release")
    window_lines = []
    runs = [("tone", folder)] + ([("quiet", Path(quiet_folder))] if quiet_folder is not None else [])
    for label, run_folder in runs:
        strobes, windows = window_records(run_folder / "pdrel_windows.txt")
        settled, worst, band, settled_from = window_settling(strobes, windows)
        # Settled by the first judged window, the windows bound nothing earlier, so they only
        # count once a later window is the first within the band.
        if settled_from > strobes[1] - WINDOW_LENGTH + 1e-9:
            settle_times[f"window_{label}"] = settled_from
        window_lines += [
            f"window_{label}_mv = {settled * 1e3:.3f}",
            f"window_{label}_err_mv = {worst * 1e3:.3f}",
            f"window_{label}_err_pct = {100 * worst / abs(settled):.2f}",
            f"window_{label}_band_mv = {band * 1e3:.3f}",
            f"window_{label}_settled_ns = {(settled_from - release) * 1e9:.2f}",
        ]
    last_name, last_time = latest_settling(settle_times)
    for name, time in settle_times.items():
        if name.startswith("window_"):
            continue
        label = re.sub(r"\W+", "_", name.replace("v(xdut.", "")).strip("_")
        print(f"settle_{label}_ns = {(time - release) * 1e9:.2f}")
    for line in window_lines:
        print(line)
    margin = ready + 200e-9 - last_time
    print(f"slowest node: {last_name}")
    print(f"vg_swing_mv = {final_amplitude * 1e3:.3f}")
    print(f"ready_at_ns = {(ready - release) * 1e9:.2f}")
    # Ready counts only once the chain has settled by the first judged window, 200 ns after READY.
    print(f"ready_ns = {(ready - release + max(0.0, -margin)) * 1e9:.2f}")
    print(f"settle_ns = {(last_time - release) * 1e9:.2f}")
    print(f"settle_margin_ns = {margin * 1e9:.2f}")


def square_law_fit(amplitudes, window_volts):
    """Slope and intercept of V = slope a^2 + intercept over the amplitudes near the trip."""
    if len(amplitudes) != len(window_volts) or len(amplitudes) < 2:
        raise MeasureError("the trip needs two or more amplitudes, each with its window voltage")
    squares = [value * value for value in amplitudes]
    if len(set(squares)) < 2:
        raise MeasureError("the amplitudes must differ")
    count = len(squares)
    mean_x = sum(squares) / count
    mean_y = sum(window_volts) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(squares, window_volts)) / sum((x - mean_x) ** 2 for x in squares)
    if slope <= 0:
        raise MeasureError("the window voltage does not grow with the amplitude")
    return slope, mean_y - slope * mean_x


def square_law_zero(slope, intercept, offset_volts=0.0):
    """Amplitude at which the fitted window voltage passes the latch offset."""
    zero = (offset_volts - intercept) / slope
    if zero <= 0:
        raise MeasureError("the fitted square law has no positive trip")
    return math.sqrt(zero)


def square_law_trip(amplitudes, window_volts, offset_volts=0.0):
    """Fit V = c a^2 + b over the amplitudes near the trip and solve for V = offset.

    The latch decides INT against HOLD, so a window trips where its voltage passes the latch offset.
    """
    slope, intercept = square_law_fit(amplitudes, window_volts)
    return square_law_zero(slope, intercept, offset_volts)


def shifted_code_trip(slope, amplitude, window_volt, offset_volts=0.0):
    """Trip at another code from one window there and the slope found at the main code.

    The code moves only the DAC's share of the window, so the square law keeps its slope.
    """
    return square_law_zero(slope, window_volt - slope * amplitude * amplitude, offset_volts)


def turning_step(windows, decisions):
    """The two window voltages of a rising staircase between which the latch turns from low to high.

    Every decision below the turn must be low and every one from it on high; anything else is a
    latch that did not decide, or an offset outside the staircase.
    """
    if len(windows) < 2 or len(windows) != len(decisions) or any(later <= earlier for earlier, later in zip(windows, windows[1:])):
        raise MeasureError("the staircase needs rising window voltages, each with its decision")
    if all(decisions) or not any(decisions):
        raise MeasureError("the latch decided the same way on every step, so its offset lies outside the staircase")
    turn = decisions.index(True)
    if not all(decisions[turn:]):
        raise MeasureError("the latch decisions do not turn once from low to high")
    return windows[turn - 1], windows[turn]


def staircase_stages(records, half_supply, names):
    """Each named stage's window voltages and decisions, in the order the deck wrote them."""
    stages = {name: ([], []) for name in names}
    for record in records:
        if record.get("stage") not in stages or "window_v" not in record or "decision" not in record:
            raise MeasureError(f"a staircase record is incomplete: {record}")
        windows, decisions = stages[record["stage"]]
        windows.append(spice_number(record["window_v"]))
        decisions.append(spice_number(record["decision"]) > half_supply)
    return stages


def step_offset(records, half_supply, resolution=1.5e-3):
    """Latch offset from one staircase of small steps: the middle of the step where it turns."""
    low, high = turning_step(*staircase_stages(records, half_supply, ("step",))["step"])
    if high - low > resolution:
        raise MeasureError(f"the staircase turned across {1e3 * (high - low):.2f} mV, more than {1e3 * resolution:.2f} mV")
    return (low + high) / 2


def staircase_offset(records, half_supply, resolution=1e-3):
    """Latch offset from a coarse and a fine staircase: the middle of the fine step where it turns.

    Each record holds INT - HOLD as the latch saw it at the strobe, so the offset is in the same
    terms as a window voltage.
    """
    stages = staircase_stages(records, half_supply, ("coarse", "fine"))
    coarse_low, coarse_high = turning_step(*stages["coarse"])
    fine_low, fine_high = turning_step(*stages["fine"])
    if fine_high - fine_low > resolution or not coarse_low - resolution < fine_low < fine_high < coarse_high + resolution:
        raise MeasureError("the fine staircase did not turn within the coarse step")
    return (fine_low + fine_high) / 2


def pair_agreement(earlier, later):
    """The later pair of windows' mean, and how far in % it lies from the earlier pair's mean.

    A frame is 4.5 periods of the 25 MHz tone, so consecutive windows start at opposite phases
    and each pair is read as its mean.
    """
    if len(earlier) != 2 or len(later) != 2:
        raise MeasureError("a pair is two consecutive windows")
    later_mean = sum(later) / 2
    return later_mean, abs(percent_against(later_mean, sum(earlier) / 2))


def print_figures(figures):
    """Each figure as the 'name = value' line that signoff reads."""
    for name, value in figures:
        print(f"{name} = {value}")


def percent_against(value, reference):
    if not math.isfinite(value) or not math.isfinite(reference) or reference == 0:
        raise MeasureError(f"{value} cannot be compared against {reference}")
    return 100 * (value / reference - 1)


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
