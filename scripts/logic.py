import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("rtl/alkid_seq.sv", "model/alkid_model.sv")
FIGURES = {"seqtb": "failures", "seqreset": "unknown_outputs"}
COMPILE_SECONDS = 120
RUN_SECONDS = 600

# Icarus reports trouble as "error", "sorry" (a construct it does not support), "fatal" or
# "internal error", at the start of a line or after a file and line number.
TROUBLE = re.compile(r"^(?:\S+:\d+:\s*)?(?:vvp\s+)?(?:error|sorry|fatal|internal error)\b", re.IGNORECASE)
FIGURE_LIKE = re.compile(r"^\s*\w+\s*=")


class LogicError(Exception):
    pass


def trouble(text):
    """The first line in which the compiler or simulator reports an error, or None."""
    for line in text.splitlines():
        if TROUBLE.search(line.strip()):
            return line.strip()
    return None


def figure(log, name):
    """The bench's one figure line, checked to be whole, from the simulator's log."""
    reported = trouble(log)
    if reported:
        raise LogicError(f"the simulator reported: {reported}")
    lines = [line.strip() for line in log.splitlines() if FIGURE_LIKE.match(line)]
    if not lines:
        raise LogicError(f"no {name} line in the log")
    if len(lines) > 1:
        raise LogicError(f"more than one figure line in the log: {lines}")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"garbled figure line: {lines[0]!r}")
    return int(match.group(1))


def execute(command, seconds, log_path):
    """Run one tool, keep its output in log_path, and fail on a non-zero exit or a time-out."""
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} took longer than {seconds} s")
    except OSError as problem:
        raise LogicError(f"{command[0]} could not start: {problem}")
    output = done.stdout + done.stderr
    log_path.write_text(output)
    if done.returncode != 0:
        raise LogicError(f"{command[0]} exited with {done.returncode}, see {log_path}")
    return output


def simulate(bench, folder):
    """Compile the sequencer, the model and one bench with Icarus, run it and return its figure."""
    sources = [ROOT / source for source in SOURCES] + [ROOT / "benches" / f"{bench}.sv"]
    for source in sources:
        if not source.is_file():
            raise LogicError(f"missing {source}")
    image = folder / f"{bench}.vvp"
    image.unlink(missing_ok=True)

    compiled = execute(["iverilog", "-g2012", "-s", bench, "-o", str(image)] + [str(source) for source in sources],
                       COMPILE_SECONDS, folder / f"{bench}.compile.log")
    reported = trouble(compiled)
    if reported:
        raise LogicError(f"iverilog reported: {reported}")

    log = execute(["vvp", "-n", str(image)], RUN_SECONDS, folder / f"{bench}.log")
    return figure(log, FIGURES[bench])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a sequencer bench in Icarus and print its figure.")
    parser.add_argument("bench", choices=sorted(FIGURES))
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        value = simulate(args.bench, folder)
    except (LogicError, OSError) as problem:
        print(f"{args.bench}: {problem}", file=sys.stderr)
        return 1
    print(f"{FIGURES[args.bench]} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
