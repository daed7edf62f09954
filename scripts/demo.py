"""Main job: the macro wakes on an 80 mV rms tone at typical, and its waveforms are plotted."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/alkid.sim.wake"
NODES = ["v(xdut.int)", "v(xdut.xcore.hold)", "v(hit)", "v(flag)", "v(ready)"]


def main():
    done = subprocess.run(["signoff", "sim", "signoff/alkid.toml", "wake", "--corner", "typical", "-j", "1"],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode != 0:
        print(done.stderr, file=sys.stderr)
        return 1

    # Run the same deck again with the waveforms written out.
    source = RUN / "spec/wake/typical"
    folder = ROOT / "build/demo"
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(source, folder, symlinks=True)
    deck = (folder / "run.sp").read_text()
    deck = re.sub(r"(?m)^save .*$", "save " + " ".join(NODES), deck)
    deck = re.sub(r"(?m)^(tran .*)$", r"\1\nwrdata waves.txt " + " ".join(NODES), deck, count=1)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(RUN / "spice"), PDK="ihp-sg13g2")
    rerun = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    if rerun.returncode != 0 or not (folder / "waves.txt").exists():
        print("error: the waveform run failed; see build/demo", file=sys.stderr)
        return 1

    data = np.loadtxt(folder / "waves.txt")
    time_ns = data[:, 0] * 1e9
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(["INT", "HOLD", "HIT", "FLAG", "READY"])}
    figure, (analog, digital) = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    analog.plot(time_ns, columns["INT"], label="INT")
    analog.plot(time_ns, columns["HOLD"], label="HOLD")
    analog.set_ylabel("V")
    analog.legend(loc="upper left")
    analog.set_title("ALKID wake, 80 mV rms at 25 MHz, typical (schematic)")
    for offset, name in enumerate(["READY", "HIT", "FLAG"]):
        digital.plot(time_ns, columns[name] + 1.5 * offset, label=name)
    digital.set_yticks([0.6, 2.1, 3.6], ["READY", "HIT", "FLAG"])
    digital.set_xlabel("time after start (ns)")
    figure.tight_layout()
    output = ROOT / "build/demo/wake_typical.png"
    figure.savefig(output, dpi=90)
    print(f"wrote {output.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
