"""Main job: the macro wakes on an 80 mV rms tone at typical, and its waveforms are plotted."""

import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/alkid.sim.wake"


def main():
    done = subprocess.run(["signoff", "sim", "signoff/alkid.toml", "wake", "--corner", "typical", "-j", "1"],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode != 0:
        print(done.stderr, file=sys.stderr)
        return 1

    # The wake deck writes its waveforms beside its log.
    waves = RUN / "spec/wake/typical/wake_waves.txt"
    if not waves.exists():
        print(f"error: the wake deck wrote no {waves.relative_to(ROOT)}", file=sys.stderr)
        return 1

    data = np.loadtxt(waves)
    time_ns = data[:, 0] * 1e9
    columns = {name: data[:, index + 1] for index, name in enumerate(["INT", "HOLD", "HIT", "FLAG", "READY"])}
    figure, (analog, digital) = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    analog.plot(time_ns, columns["INT"], label="INT")
    analog.plot(time_ns, columns["HOLD"], label="HOLD")
    analog.set_ylabel("V")
    analog.legend(loc="upper left")
    analog.set_title("ALKID wake, 80 mV rms at 25 MHz, typical (extracted core)")
    for offset, name in enumerate(["READY", "HIT", "FLAG"]):
        digital.plot(time_ns, columns[name] + 1.5 * offset, label=name)
    digital.set_yticks([0.6, 2.1, 3.6], ["READY", "HIT", "FLAG"])
    digital.set_xlabel("time after start (ns)")
    figure.tight_layout()
    output = ROOT / "build/demo/wake_typical.png"
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    print(f"wrote {output.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
