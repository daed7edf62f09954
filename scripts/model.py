"""Real-number model of ALKID against the transistor chain at one corner.

Block runs at the corner give the model its parameters: the conveyor gain G, the square law of
each half of the squarer (k and its threshold against the gate bias), the residual current into
INT, the DAC unit current, INT's capacitance, the squarer's loss of headroom as INT rises, and the
latch offset. The model then runs in Icarus at code 0 for 30 to 120 mV rms, and each window
voltage is compared with the settled transistor chain's.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import alkid_measure as measure
import trip

ROOT = Path(__file__).resolve().parents[1]
AMPLITUDES_MV = (30.0, 45.0, 60.0, 90.0, 120.0)
CHAIN_WINDOWS = trip.THRESHOLD_WINDOWS
FREQUENCY = 25e6

# Each half of the squarer is measured alone at two amplitudes, with the other half's gate bias
# moved 0.5 V off, 0.18 V past the 0.32 V peak that VG reaches at 90 mV rms. With 0.35 V the off
# half conducted at the peaks at fast, and the two halves summed 10% above both together.
HALF_AMPLITUDES_MV = (45.0, 90.0)
HALF_OFF_V = 0.5
# Headroom: T1 alone at 90 mV with INT held this far above VR, about where INT stands halfway
# through a window at 120 mV rms and code 0.
HEADROOM_STEP_V = 0.25
# Currents are read over four tone periods from 680 ns after SETTLE falls at 100 ns, with the tone
# crossing zero as SETTLE falls; the four periods before are read too, to show that the block has
# settled.
# VG's mean drifts by 30 mV after SETTLE with a time constant near 120 ns at slow, and the gate
# couplings pass the drift, so T1's mean current was still 12% short 200 ns after SETTLE.
READ_NS = (620.0, 780.0, 940.0)
# INT's capacitance: at 1 MHz the 1 H inductor that holds INT's DC level is 6.3 Mohm against
# about 25 kohm of Cint, and its admittance is taken back out of the reading.
AC_HZ = 1e6
AC_INDUCTOR_H = 1.0
WINDOW = 160e-9


def block_deck(header, netlist):
    runs = [("n", amplitude) for amplitude in HALF_AMPLITUDES_MV] + [("p", amplitude) for amplitude in HALF_AMPLITUDES_MV]
    lines = [
        "* ALKID model parameters",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/chain_fixture.sp",
        f".param vdd={os.environ['SIGNOFF_VDD']}",
        ".options method=gear reltol=1e-3",
        "* INT held at vint through lint: a short in transients, an open at 1 MHz for INT's capacitance",
        ".param vint=0.42 lint=1p iac=0",
        "VINT inthold 0 {vint}",
        "LINT inthold int {lint}",
        "IAC 0 int dc 0 ac {iac}",
        ".control",
        "save i(vint) v(vg) v(inp) v(inn) v(xcore.vr)",
        "",
        "* ONE OPEN WINDOW",
        "* SETTLE falls at 100 ns as the tone crosses zero, so the couplings store none of it, and RST,",
        "* SAMPLE and STROBE stay low.",
        "alterparam t_settle=100n",
        "alterparam tone_phase=0",
        "alterparam t_frame=1",
        "alterparam rst_initial=0",
        "alterparam amp_mv=0",
        "alterparam thr_code=0",
        "",
        "* CAPACITANCE AT INT",
        f"alterparam lint={AC_INDUCTOR_H}",
        "alterparam iac=1",
        "reset",
        f"ac lin 1 {AC_HZ} {AC_HZ}",
        "let admittance = 1/v(int)",
        f"let cint = (imag(admittance) + 1/(2*pi*{AC_HZ}*{AC_INDUCTOR_H}))/(2*pi*{AC_HZ})",
        'echo "block = cint value = $&cint" >> blocks.txt',
        "alterparam lint=1p",
        "alterparam iac=0",
        "",
        "* RESIDUAL AND DAC UNIT",
        "reset",
        "op",
        "let vr_level = v(xcore.vr)",
        'echo "block = vr value = $&vr_level" >> blocks.txt',
        'set vr_kept = "$&vr_level"',
        "alterparam vint=$vr_kept",
        "reset",
        "op",
        "let current = i(vint)",
        'echo "block = code0 value = $&current" >> blocks.txt',
        "alterparam thr_code=8",
        "reset",
        "op",
        "let current = i(vint)",
        'echo "block = code8 value = $&current" >> blocks.txt',
        "alterparam thr_code=0",
        "",
        "* SQUARER HALVES",
    ]
    for half, amplitude in runs:
        off = "shift_p" if half == "n" else "shift_n"
        lines += [
            f"alterparam {off}={HALF_OFF_V}",
            f"alterparam amp_mv={amplitude}",
            "reset",
            f"tran 0.25n {READ_NS[-1]}n 0 0.5n",
            f"wrdata half_{half}_{amplitude:g}.txt i(vint) v(vg) v(inp)-v(inn)",
            f"alterparam {off}=0",
        ]
    lines += [
        "alterparam shift_p=0",
        "alterparam shift_n=0",
        "alterparam amp_mv=0",
        "",
        "* RESIDUAL OF EACH HALF ALONE",
    ]
    for half in ("n", "p"):
        off = "shift_p" if half == "n" else "shift_n"
        lines += [
            f"alterparam {off}={HALF_OFF_V}",
            "reset",
            "op",
            "let current = i(vint)",
            f'echo "block = rest_{half} value = $&current" >> blocks.txt',
            f"alterparam {off}=0",
        ]
    lines += [
        "",
        "* HEADROOM",
        f"let raised = $vr_kept + {HEADROOM_STEP_V}",
        "alterparam vint=$&raised",
        f"alterparam shift_p={HALF_OFF_V}",
        f"alterparam amp_mv={HALF_AMPLITUDES_MV[-1]}",
        "reset",
        f"tran 0.25n {READ_NS[-1]}n 0 0.5n",
        "wrdata headroom.txt i(vint) v(vg) v(inp)-v(inn)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# WAVEFORMS
def columns(path):
    """Time and the three traces of a wrdata file written without names: current, VG and input."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 10 or any(len(row) != 6 for row in rows):
        raise measure.MeasureError(f"{Path(path).name} is not a three-trace waveform")
    try:
        return [[float(row[index]) for row in rows] for index in (0, 1, 3, 5)]
    except ValueError as error:
        raise measure.MeasureError(f"{Path(path).name} holds a value that is not a number") from error


def span_mean(times, values, start, stop):
    """Trapezoid mean of values over [start, stop], which must lie within the waveform."""
    if times[0] > start or times[-1] < stop * (1 - 1e-9):
        raise measure.MeasureError("the waveform does not cover the span read")
    total = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], stop)
        if high <= low:
            continue
        slope = (values[index] - values[index - 1]) / (times[index] - times[index - 1])
        at_low = values[index - 1] + slope * (low - times[index - 1])
        at_high = values[index - 1] + slope * (high - times[index - 1])
        total += 0.5 * (at_low + at_high) * (high - low)
    return total / (stop - start)


def fundamental(times, values, start, stop, frequency=FREQUENCY):
    """Peak amplitude at the tone frequency over whole periods between start and stop."""
    omega = 2 * math.pi * frequency
    sine = span_mean(times, [value * math.sin(omega * time) for time, value in zip(times, values)], start, stop)
    cosine = span_mean(times, [value * math.cos(omega * time) for time, value in zip(times, values)], start, stop)
    return 2 * math.hypot(sine, cosine)


def read_half(path):
    """Mean current into INT, VG's amplitude and the input's over the span read, and the current's settling in %."""
    times, current, gate, tone = columns(path)
    earlier, start, stop = (value * 1e-9 for value in READ_NS)
    mean = span_mean(times, current, start, stop)
    before = span_mean(times, current, earlier, start)
    return mean, fundamental(times, gate, start, stop), fundamental(times, tone, start, stop), abs(measure.percent_against(mean, before))


# SQUARE LAW
def half_law(amplitude, offset):
    """Mean over a period of max(0, A sin(theta) - offset)^2."""
    if offset >= amplitude:
        return 0.0
    if offset <= -amplitude:
        return amplitude * amplitude / 2 + offset * offset
    first = math.asin(offset / amplitude)
    last = math.pi - first
    value = (amplitude * amplitude * ((last - first) / 2 - (math.sin(2 * last) - math.sin(2 * first)) / 4)
             + 2 * amplitude * offset * (math.cos(last) - math.cos(first))
             + offset * offset * (last - first))
    return value / (2 * math.pi)


def fit_half(amplitudes, currents):
    """k and the threshold's offset from the gate bias, from the mean currents of one half at two VG amplitudes.

    The current is (k/2) max(0, VG - offset)^2 on the half's own side of the bias.
    """
    (small, large), (low, high) = amplitudes, currents
    if not 0 < small < large or not 0 < low < high:
        raise measure.MeasureError("the half's currents must grow with two rising amplitudes")
    target = low / high

    def ratio(offset):
        return half_law(small, offset) / half_law(large, offset)

    bottom, top = -small, 0.999 * small
    if not ratio(top) < target < ratio(bottom):
        raise measure.MeasureError(f"the half's currents ({low:.3g}, {high:.3g} A) follow no square law with a threshold within the swing")
    for _ in range(80):
        middle = 0.5 * (bottom + top)
        if ratio(middle) > target:
            bottom = middle
        else:
            top = middle
    offset = 0.5 * (bottom + top)
    return 2 * high / half_law(large, offset), offset


def parameters(folder):
    """The model's parameters from the block runs' files in folder."""
    blocks = {record["block"]: measure.spice_number(record["value"]) for record in measure.records((folder / "blocks.txt").read_text(), "block")}
    missing = {"cint", "vr", "code0", "code8", "rest_n", "rest_p"} - set(blocks)
    if missing:
        raise measure.MeasureError(f"blocks.txt lacks {sorted(missing)}")
    found = {"cint": blocks["cint"], "ires": blocks["code0"], "iu": (blocks["code0"] - blocks["code8"]) / 8}
    if not 1e-12 < found["cint"] < 1e-10 or found["iu"] <= 0:
        raise measure.MeasureError(f"INT's capacitance {found['cint']:.3g} F or the DAC unit {found['iu']:.3g} A is not plausible")
    gains, settling = [], 0.0
    for half in ("n", "p"):
        means, swings = [], []
        for amplitude in HALF_AMPLITUDES_MV:
            mean, gate, tone, moved = read_half(folder / f"half_{half}_{amplitude:g}.txt")
            means.append(mean - blocks[f"rest_{half}"])
            swings.append(gate)
            gains.append(gate / tone)
            settling = max(settling, moved)
        found[f"k{half}"], found[f"dv{half}"] = fit_half(swings, means)
        if half == "n":
            largest = means[-1]
    raised, _, _, moved = read_half(folder / "headroom.txt")
    settling = max(settling, moved)
    share = (raised - blocks["rest_n"]) / largest
    found["vsat"] = HEADROOM_STEP_V / (1 - share) if share < 1 else math.inf
    found["g"] = sum(gains[1::2]) / 2
    found["settle_pct"] = settling
    return found


# ZERO-CURRENT WINDOW
def staircase_line(steps):
    """Window voltage with no current into INT, and INT's capacitance, from the latch's step staircase.

    The k-th frame read integrates the bench current STEP_LOW + k STEP over the window, so the line
    through the windows gives the window at zero current (the residual and the charge that the
    dump and the sampler leave) and its slope the capacitance.
    """
    volts = [measure.spice_number(record["window_v"]) for record in steps if record.get("stage") == "step"]
    if len(volts) < 3:
        raise measure.MeasureError("the staircase holds fewer than three steps")
    currents = [(trip.STEP_LOW_NA + index * trip.STEP_NA) * 1e-9 for index in range(len(volts))]
    mean_current = sum(currents) / len(currents)
    mean_volts = sum(volts) / len(volts)
    slope = sum((current - mean_current) * (volt - mean_volts) for current, volt in zip(currents, volts)) / sum((current - mean_current) ** 2 for current in currents)
    if slope <= 0:
        raise measure.MeasureError("the staircase's windows do not rise with its current")
    return mean_volts - slope * mean_current, WINDOW / slope


# MODEL IN ICARUS
def model_windows(folder, found, offset_volts, amplitudes):
    """Window voltages of the model at code 0 as {amplitude_mv: (window0, window1)}."""
    values = {
        "G": found["g"], "KN": found["kn"], "KP": found["kp"], "DVN": found["dvn"], "DVP": found["dvp"],
        "IRES": found["ires"], "VINJ": found["vinj"], "VSAT": min(found["vsat"], 1e6), "IU": found["iu"],
        "CINT": found["cint"], "VOS": offset_volts,
    }
    command = ["iverilog", "-g2012", "-o", str(folder / "model.vvp")]
    command += [f"-Pwindow_tb.{name}={value:.9g}" for name, value in values.items()]
    command += [str(ROOT / "rtl/alkid_seq.sv"), str(ROOT / "model/alkid_model.sv"), str(ROOT / "model/window_tb.sv")]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {(built.stdout + built.stderr).strip()[:200]}")
    ran = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), "+amplitudes=" + ",".join(f"{value:g}" for value in amplitudes)],
                         capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "error" in (ran.stdout + ran.stderr).lower():
        raise measure.MeasureError("the model run failed (model.log)")
    lines = [line for line in ran.stdout.splitlines() if line.startswith("amplitude_mv")]
    windows = {}
    for record in measure.records("\n".join(lines), "amplitude_mv"):
        windows[measure.spice_number(record["amplitude_mv"])] = (measure.spice_number(record["window0_v"]), measure.spice_number(record["window1_v"]))
    if sorted(windows) != sorted(amplitudes):
        raise measure.MeasureError("the model did not give a window pair for every amplitude")
    return windows


def worst_error(model, chain):
    """Largest error in % of the model's window pair against the chain's, over the amplitudes, with its amplitude."""
    if not model or sorted(model) != sorted(chain):
        raise measure.MeasureError("the model and the chain must hold the same amplitudes")
    errors = {amplitude: measure.percent_against(sum(model[amplitude]) / 2, chain[amplitude]) for amplitude in chain}
    worst = max(errors, key=lambda amplitude: abs(errors[amplitude]))
    return abs(errors[worst]), worst, errors


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        for stale in ("blocks.txt", "windows.txt", "offset.txt"):
            (folder / stale).unlink(missing_ok=True)
        measure.run_ngspice(folder, "blocks", block_deck(header, netlist))
        found = parameters(folder)

        measure.run_ngspice(folder, "chain", trip.deck(header, netlist, trip.window_body((0,), CHAIN_WINDOWS, AMPLITUDES_MV) + "\n" + trip.offset_body()))
        chain, agreement = {}, 0.0
        for record in measure.records((folder / "windows.txt").read_text(), "code"):
            volts = trip.window_volts(record, CHAIN_WINDOWS)
            mean, share = measure.pair_agreement(volts[:2], volts[2:])
            chain[measure.spice_number(record["amplitude_mv"])] = mean
            agreement = max(agreement, share)
        steps = measure.records((folder / "offset.txt").read_text(), "stage")
        found["v0"], found["cint_stair"] = staircase_line(steps)
        found["vinj"] = found["v0"] - found["ires"] * WINDOW / found["cint"]
        offset_volts = trip.latch_offset("chain", header, netlist, folder, float(os.environ["SIGNOFF_VDD"]) / 2)

        model = model_windows(folder, found, offset_volts, AMPLITUDES_MV)
        error, worst, errors = worst_error(model, chain)
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = [
        ("g", f"{found['g']:.4f}"),
        ("kn_uav2", f"{found['kn'] * 1e6:.2f}"),
        ("kp_uav2", f"{found['kp'] * 1e6:.2f}"),
        ("dvn_mv", f"{found['dvn'] * 1e3:.2f}"),
        ("dvp_mv", f"{found['dvp'] * 1e3:.2f}"),
        ("ires_na", f"{found['ires'] * 1e9:.2f}"),
        ("residual_pct", f"{100 * abs(found['ires']) / (trip.MAIN_CODE * found['iu']):.3f}"),
        ("vinj_mv", f"{found['vinj'] * 1e3:.3f}"),
        ("iu_na", f"{found['iu'] * 1e9:.2f}"),
        ("cint_pf", f"{found['cint'] * 1e12:.4f}"),
        ("cint_stair_pf", f"{found['cint_stair'] * 1e12:.4f}"),
        ("vsat_v", f"{found['vsat']:.3f}"),
        ("offset_mv", f"{offset_volts * 1e3:.4f}"),
        ("block_settle_pct", f"{found['settle_pct']:.3f}"),
        ("window_agree_pct", f"{agreement:.4f}"),
    ]
    for amplitude in AMPLITUDES_MV:
        figures += [
            (f"chain{amplitude:g}_mv", f"{chain[amplitude] * 1e3:.3f}"),
            (f"model{amplitude:g}_mv", f"{sum(model[amplitude]) / 2 * 1e3:.3f}"),
        ]
    figures += [("worst_mv_rms", f"{worst:g}"), ("err_pct", f"{error:.3f}")]
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
