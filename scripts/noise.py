"""False-wake rate at 30 mV rms, estimated from .noise of the chain and one window transient.

ngspice has no periodic noise analysis, so the noise current into INT is taken at the
operating point inside a window and integrated over the 160 ns window. The latch's own
noise is not included.
"""

import math
import os
import sys
from pathlib import Path

import alkid_measure as measure

ROOT = Path(__file__).resolve().parents[1]
WINDOW = 160e-9
FRAME = 180e-9
CINT = 6.0e-12
RFORCE = 10.0


def window_noise_volts(frequencies, densities):
    """RMS window voltage from the one-sided voltage density across RFORCE, weighted by the window."""
    if len(frequencies) < 2 or len(frequencies) != len(densities):
        raise measure.MeasureError("the noise spectrum is missing or cut off")
    total = 0.0
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if high <= low:
            raise measure.MeasureError("noise frequencies must rise")
        middle = 0.5 * (low + high)
        weight = (math.sin(math.pi * middle * WINDOW) / (math.pi * middle)) ** 2
        current = 0.5 * (densities[index - 1] + densities[index]) / RFORCE
        total += current * current * weight * (high - low)
    return math.sqrt(total) / CINT


def false_wakes_per_hour(mean_volts, sigma_volts):
    """Two consecutive windows above zero, each with probability Q(-mean/sigma)."""
    if sigma_volts <= 0:
        raise measure.MeasureError("the window noise must be positive")
    single = 0.5 * math.erfc(-mean_volts / (sigma_volts * math.sqrt(2)))
    return 3600.0 / FRAME * single * single


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = "\n".join([
        "* ALKID noise estimate",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/benches/chain_fixture.sp",
        f".param vdd={os.environ['SIGNOFF_VDD']} thr_code=8 amp_mv=30",
        ".options method=gear reltol=1e-4 sparse",
        "* .noise needs an input source with an AC value; this one is tied to nothing else",
        "* For .noise only, INT is held at its window level through RFORCE, so the voltage noise",
        "* across RFORCE is the noise current into INT; during the transient RFORCE is open.",
        ".param rforce=1e12 force_level=0.4",
        "RFORCE int forcesrc {rforce}",
        "VFORCE forcesrc 0 {force_level}",
        "VNOISEIN noisein 0 dc 0 ac 1",
        "RNOISEIN noisein 0 1k",
        ".control",
        "save v(int) v(xcore.hold)",
        "tran 0.2n 1960n",
        "* windows 6 to 9 in the settled chain, just before their strobes; consecutive windows",
        "* start at opposite tone phases, so each pair is read as its mean, and the later pair counts",
        "let w = 6",
        "while w le 9",
        "  let read_at = 300n + w*180n - 0.2n",
        "  meas tran int_at find v(int) at=$&read_at",
        "  meas tran hold_at find v(xcore.hold) at=$&read_at",
        "  let window = int_at - hold_at",
        '  echo "window = $&w window_v = $&window int_v = $&int_at" >> window.txt',
        "  let w = w + 1",
        "end",
        f"alterparam rforce={RFORCE}",
        "alterparam force_level=$&int_at",
        "alterparam amp_mv=0",
        "alterparam settle_initial=0",
        "alterparam rst_initial=0",
        "reset",
        "noise v(int) vnoisein dec 20 10k 5g",
        "setplot noise1",
        "wrdata spectrum.txt onoise_spectrum",
        ".endc",
        ".end", ""])
    try:
        (folder / "window.txt").unlink(missing_ok=True)
        measure.run_ngspice(folder, "noise", deck)
        records = measure.records((folder / "window.txt").read_text(), "window")
        if [round(measure.spice_number(record["window"])) for record in records] != [6, 7, 8, 9]:
            raise measure.MeasureError("window.txt does not hold windows 6 to 9")
        volts = [measure.spice_number(record["window_v"]) for record in records]
        mean, agreement = measure.pair_agreement(volts[:2], volts[2:])
        rows = [line.split() for line in (folder / "spectrum.txt").read_text().splitlines() if line.strip()]
        frequencies = [float(row[0]) for row in rows]
        densities = [float(row[1]) for row in rows]
        sigma = window_noise_volts(frequencies, densities)
        rate = false_wakes_per_hour(mean, sigma)
    except (measure.MeasureError, OSError, ValueError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    measure.print_figures([
        ("window_mv", f"{mean * 1e3:.4f}"),
        ("window_agree_pct", f"{agreement:.4f}"),
        ("sigma_mv", f"{sigma * 1e3:.5f}"),
        ("false_wakes_per_hour", f"{rate:.4g}"),
    ])
    print("note: an estimate from .noise at a window's operating point, not a periodic noise analysis")
    return 0


if __name__ == "__main__":
    sys.exit(main())
