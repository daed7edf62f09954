#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "alkid_seq"
SUBCKT = "alkid_seq_cells"
PORTS = ["clk", "pd", "biasok", "decision", "settle", "rst", "sample", "strobe", "ready", "flag", "hit"]
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
FLOW_FOLDERS = ["results", "logs", "reports", "objects"]
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "Z", "L_HI", "L_LO", "GCLK"}
FLOW_MINUTES = 15
STA_MINUTES = 2


class FlowError(Exception):
    """A step failed or a report could not be read, so no figure can be given."""


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    flow_home = os.environ.get("FLOW_HOME")
    if not pdk_root or not flow_home:
        raise FlowError("PDK_ROOT and FLOW_HOME must both be set")
    cells = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    paths = {
        "flow_home": Path(flow_home),
        "liberty": cells / "lib",
        "spice": cells / "spice" / "sg13g2_stdcell.spice",
    }
    for name in [*CORNER_LIBERTY.values(), TYPICAL_LIBERTY]:
        if not (paths["liberty"] / name).is_file():
            raise FlowError(f"missing Liberty {paths['liberty'] / name}")
    if not (paths["flow_home"] / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")
    if not paths["spice"].is_file():
        raise FlowError(f"missing {paths['spice']}")
    return paths


# FLOW CONFIGURATION
def config_text(kit, sdc):
    liberty = kit["liberty"]
    settings = [
        ("DESIGN_NAME", DESIGN),
        ("DESIGN_NICKNAME", DESIGN),
        ("PLATFORM", "ihp-sg13g2"),
        ("VERILOG_FILES", ROOT / "rtl" / "alkid_seq.sv"),
        ("SDC_FILE", sdc),
        # Synthesis maps at typical; placement, the tree and routing repair both kit corners.
        ("CORNERS", "slow fast"),
        ("SLOW_LIB_FILES", liberty / CORNER_LIBERTY["slow"]),
        ("FAST_LIB_FILES", liberty / CORNER_LIBERTY["fast"]),
        ("TYP_LIB_FILES", liberty / TYPICAL_LIBERTY),
        # The stock grid needs a core wider than 53 um for its TopMetal straps.
        ("CORE_UTILIZATION", 25),
        ("PLACE_DENSITY", 0.6),
        # Every cell leaks in power-down, so inputs go unbuffered, the tree takes the smallest
        # buffer and gets no dummy loads. Liberty's fanout limit of 8 binds the tree too.
        ("BUFFER_PORTS_ARGS", "-outputs"),
        ("CTS_ARGS", "-sink_clustering_enable -repair_clock_nets -sink_clustering_size 8"
                     " -distance_between_buffers 100 -buf_list sg13g2_buf_1 -dont_use_dummy_load"),
        ("HOLD_SLACK_MARGIN", 0.1),
        ("MAKE_TRACKS", ROOT / "flow" / "make_tracks.tcl"),
        ("FASTROUTE_TCL", ROOT / "flow" / "fastroute.tcl"),
        # Decaps would add gate leakage in power-down, so only empty fillers are placed.
        ("FILL_CELLS", "sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8"),
        ("OR_SEED", 1),
    ]
    return "".join(f"export {name} = {value}\n" for name, value in settings)


def run_flow(work, kit):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    sdc = work / "alkid_seq.sdc"
    shutil.copyfile(ROOT / "flow" / "alkid_seq.sdc", sdc)
    config = work / "config.mk"
    config.write_text(config_text(kit, sdc))

    command = ["make", "-f", str(kit["flow_home"] / "Makefile"), f"DESIGN_CONFIG={config}",
               "NUM_CORES=1", "finish"]
    # Flags of an outer make, such as -i or -n, must not reach the flow's own make.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(work / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            returncode = process.wait(timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow took longer than {FLOW_MINUTES} minutes") from None
    if returncode != 0:
        raise FlowError(f"the flow failed (exit {returncode}), see {work / 'flow.log'}")


def flow_file(work, folder, name):
    path = work / folder / "ihp-sg13g2" / DESIGN / "base" / name
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path


# ROUTE
def route_violations(log_text):
    """Violation count of the detailed router's last iteration."""
    if not re.search(r"DRT-0198\]\s+Complete detail routing", log_text):
        raise FlowError("the router log does not show a completed detailed route")
    counts = []
    for line in log_text.splitlines():
        if "Number of violations" not in line:
            continue
        match = re.fullmatch(r"\s*\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*", line)
        if not match:
            raise FlowError(f"unreadable router line: {line!r}")
        counts.append(int(match[1]))
    if not counts:
        raise FlowError("the router log has no violation count")
    return counts[-1]


def route_metric(metrics_text):
    try:
        value = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"the router's metrics hold no violation count: {error}") from None
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"the router's metrics give {value!r} violations")
    return value


# TIMING
TIMING_SCRIPT = """\
proc section {{name body}} {{
  sta::redirect_string_begin
  set failed [catch {{uplevel 1 $body}} message]
  set text [sta::redirect_string_end]
  if {{$failed}} {{
    puts "error in $name: $message"
    exit 1
  }}
  puts "== $name"
  puts $text
}}

if {{[catch {{
  read_liberty {liberty}
  read_verilog {verilog}
  link_design {design}
  read_sdc {sdc}
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  read_spef {spef}
  set_propagated_clock [all_clocks]
}} message]}} {{
  puts "error: $message"
  exit 1
}}

section units {{report_units}}
section annotation {{report_parasitic_annotation -report_unannotated}}
section check_setup {{check_setup -verbose}}
section setup {{report_checks -path_delay max -group_path_count 1 -digits 4}}
section hold {{report_checks -path_delay min -group_path_count 1 -digits 4}}
puts "== end"
"""

TIME_SCALES = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


def sections(text):
    found = {}
    name = None
    for line in text.splitlines():
        match = re.fullmatch(r"== (\w+)", line.strip())
        if match:
            name = match[1]
            if name in found:
                raise FlowError(f"section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "end" not in found:
        raise FlowError("the timing report stops early")
    return {key: "\n".join(lines) for key, lines in found.items()}


def time_scale(units_text):
    """Factor from the report's time unit to ns."""
    match = re.search(r"^\s*time\s+(\d*\.?\d*)\s*([munpf]?s)\s*$", units_text, re.MULTILINE)
    if not match:
        raise FlowError("the timing report gives no time unit")
    return float(match[1] or 1) * TIME_SCALES[match[2]]


def worst_slack(report_text, scale):
    """Least slack over every path that report_checks listed, in ns."""
    if "No paths found" in report_text:
        raise FlowError("no constrained path was timed")
    slacks = []
    for line in report_text.splitlines():
        if "slack" not in line:
            continue
        match = re.fullmatch(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        violated = match[2] == "VIOLATED"
        if violated != match[1].startswith("-"):
            raise FlowError(f"slack sign and verdict disagree: {line!r}")
        value = float(match[1]) * scale
        # A miss that rounds to -0.0000 must still print as a miss.
        slacks.append(min(value, -1e-4) if violated else value)
    if not slacks:
        raise FlowError("the timing report holds no slack")
    return min(slacks)


def unannotated_drivers(report_text):
    """Driver pins that the SPEF left without parasitics."""
    parts = sections(report_text)
    if "annotation" not in parts:
        raise FlowError("the timing report has no annotation section")
    lines = [line.strip() for line in parts["annotation"].splitlines() if line.strip()]
    counts = {}
    pins = []
    for line in lines:
        match = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line)
        if match:
            counts[match[2]] = int(match[1])
        elif re.fullmatch(r"\S+/\S+", line):
            pins.append(line.replace("\\", ""))
        else:
            raise FlowError(f"unreadable annotation line: {line!r}")
    if counts.get("partially unannotated") != 0:
        raise FlowError("the SPEF leaves some nets partly without parasitics")
    if counts.get("unannotated") != len(pins):
        raise FlowError("the annotation report's count and list disagree")
    return pins


def corner_slacks(report_text):
    """Worst setup and hold slack in ns from one corner's timing session."""
    parts = sections(report_text)
    for name in ["units", "check_setup", "setup", "hold"]:
        if name not in parts:
            raise FlowError(f"the timing report has no {name} section")
    if parts["check_setup"].strip():
        raise FlowError(f"check_setup found problems:\n{parts['check_setup'].strip()}")
    scale = time_scale(parts["units"])
    return worst_slack(parts["setup"], scale), worst_slack(parts["hold"], scale)


def time_corner(work, kit, corner, verilog, spef):
    script = work / f"timing_{corner}.tcl"
    script.write_text(TIMING_SCRIPT.format(
        liberty=kit["liberty"] / CORNER_LIBERTY[corner], verilog=verilog, design=DESIGN,
        sdc=work / "alkid_seq.sdc", spef=spef))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=work,
                                capture_output=True, text=True, timeout=STA_MINUTES * 60)
    except FileNotFoundError:
        raise FlowError("OpenSTA (sta) is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"timing at {corner} took longer than {STA_MINUTES} minutes") from None
    (work / f"timing_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed (exit {result.returncode}), see timing_{corner}.log")
    return corner_slacks(result.stdout), unannotated_drivers(result.stdout)


# NETLIST
def kit_subckt_ports(spice_text):
    ports = {}
    for line in re.sub(r"\n\+", " ", spice_text).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise FlowError("the kit's SPICE holds no subcircuit")
    return ports


def verilog_tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    pattern = r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{},;.:=]|\S"
    return re.findall(pattern, text)


class Tokens:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            raise FlowError("the netlist ends early")
        return self.tokens[self.position]

    def take(self, expected=None):
        token = self.peek()
        if expected is not None and token != expected:
            raise FlowError(f"netlist: expected {expected!r}, found {token!r}")
        self.position += 1
        return token

    def name(self):
        token = self.take()
        if token.startswith("\\"):
            token = token[1:]
        elif not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
            raise FlowError(f"netlist: {token!r} is not a net or instance name")
        if self.peek() == "[":
            self.take("[")
            index = self.take()
            if not index.isdigit():
                raise FlowError(f"netlist: bit select {index!r} is not a number")
            self.take("]")
            token = f"{token}[{index}]"
        return token


def parse_netlist(text):
    """Ports and instances (cell, name, pin to net) of a flat structural Verilog module."""
    tokens = Tokens(verilog_tokens(text))
    tokens.take("module")
    tokens.name()
    ports = []
    tokens.take("(")
    while tokens.peek() != ")":
        ports.append(tokens.name())
        if tokens.peek() == ",":
            tokens.take(",")
    tokens.take(")")
    tokens.take(";")

    instances = []
    while tokens.peek() != "endmodule":
        keyword = tokens.peek()
        if keyword in ("input", "output", "inout", "wire"):
            tokens.take()
            if tokens.peek() == "[":
                raise FlowError("netlist: buses are not expected in the sequencer")
            while tokens.take() != ";":
                pass
            continue
        if keyword in ("assign", "reg", "always", "initial", "generate"):
            raise FlowError(f"netlist: '{keyword}' has no place in a cell netlist")
        cell = tokens.name()
        instance = tokens.name()
        pins = {}
        tokens.take("(")
        while tokens.peek() != ")":
            tokens.take(".")
            pin = tokens.name()
            tokens.take("(")
            if tokens.peek() != ")":
                if re.fullmatch(r"\d.*", tokens.peek()) or tokens.peek() == "{":
                    raise FlowError(f"netlist: {instance}.{pin} is tied to a constant or a concatenation")
                pins[pin] = tokens.name()
            tokens.take(")")
            if tokens.peek() == ",":
                tokens.take(",")
        tokens.take(")")
        tokens.take(";")
        instances.append((cell, instance, pins))
    return ports, instances


def spef_capacitances(text):
    """Total wire capacitance of every net in farads, by the net's Verilog name."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(PF|FF)\s*$", text, re.MULTILINE)
    if not unit:
        raise FlowError("the SPEF gives no capacitance unit")
    scale = float(unit[1]) * (1e-12 if unit[2] == "PF" else 1e-15)
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", text, re.MULTILINE))
    capacitances = {}
    for line in text.splitlines():
        if not line.startswith("*D_NET"):
            continue
        match = re.fullmatch(r"\*D_NET\s+(\S+)\s+(\S+)\s*", line)
        if not match:
            raise FlowError(f"unreadable SPEF line: {line!r}")
        net = match[1]
        if net.startswith("*"):
            if net[1:] not in names:
                raise FlowError(f"SPEF net {net} is not in its name map")
            net = names[net[1:]]
        try:
            value = float(match[2]) * scale
        except ValueError:
            raise FlowError(f"unreadable SPEF capacitance: {line!r}") from None
        if not math.isfinite(value) or value < 0:
            raise FlowError(f"SPEF capacitance {value} on {net}")
        capacitances[re.sub(r"\\(.)", r"\1", net)] = value
    if not capacitances:
        raise FlowError("the SPEF holds no net")
    return capacitances


def spice_node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def cell_netlist(verilog_text, spef_text, kit_ports):
    """The routed sequencer as one subcircuit of the kit's standard cells, its cell count and open outputs."""
    ports, instances = parse_netlist(verilog_text)
    if sorted(ports) != sorted(PORTS):
        raise FlowError(f"the routed netlist's ports {ports} are not the sequencer's")

    nodes = {port: port for port in PORTS}
    taken = {port.lower(): port for port in PORTS}
    taken.update({"vdd": "VDD", "vss": "VSS"})

    def node(net):
        if net not in nodes:
            candidate = spice_node(net)
            if candidate.lower() in taken:
                raise FlowError(f"nets {net!r} and {taken[candidate.lower()]!r} share SPICE node {candidate}")
            taken[candidate.lower()] = net
            nodes[net] = candidate
        return nodes[net]

    lines = []
    used = set()
    counts = {}
    open_pins = set()
    for cell, instance, pins in instances:
        if not cell.startswith("sg13g2_") or cell not in kit_ports:
            raise FlowError(f"{instance} is a {cell}, which is not in the kit's standard-cell SPICE")
        order = kit_ports[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise FlowError(f"{instance} ({cell}) has pins {sorted(unknown)} that the kit's subcircuit lacks")
        connections = []
        for pin in order:
            if pin in ("VDD", "VSS"):
                connections.append(pin)
            elif pin in pins:
                connections.append(node(pins[pin]))
            elif pin in OUTPUT_PINS:
                connections.append(node(f"{instance}_{pin}_open"))
                open_pins.add(f"{instance}/{pin}")
            else:
                raise FlowError(f"input {pin} of {instance} ({cell}) is left open")
        name = "X" + spice_node(instance)
        if name.lower() in used:
            raise FlowError(f"two instances map to {name}")
        used.add(name.lower())
        lines.append(f"{name} {' '.join(connections)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1

    capacitors = []
    for net, value in sorted(spef_capacitances(spef_text).items()):
        if net not in nodes:
            raise FlowError(f"SPEF net {net!r} is not in the routed netlist")
        if value > 0:
            capacitors.append(f"CW{len(capacitors)} {nodes[net]} VSS {value:.4e}")

    total = sum(counts.values())
    text = "\n".join([
        f"* {DESIGN} routed by OpenROAD-flow-scripts on ihp-sg13g2, as the kit's standard cells",
        f"* {total} cells; fillers hold no devices and are left out, as 6_final.v leaves them",
        "* Wire capacitance of each net from 6_final.spef, lumped to VSS",
        f".subckt {SUBCKT} {' '.join(PORTS)} VDD VSS",
        *lines,
        "",
        "* WIRES",
        *capacitors,
        f".ends {SUBCKT}",
        "",
    ])
    return text, counts, open_pins


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Route the sequencer with ORFS and time it at the kit's slow and fast corners.")
    parser.add_argument("--netlist", type=Path, help="also write the routed netlist here as an ngspice subcircuit")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    start = time.monotonic()
    try:
        work.mkdir(parents=True, exist_ok=True)
        if args.netlist:
            args.netlist.unlink(missing_ok=True)
        kit = kit_paths()
        run_flow(work, kit)

        violations = route_violations(flow_file(work, "logs", "5_2_route.log").read_text())
        if route_metric(flow_file(work, "logs", "5_2_route.json").read_text()) != violations:
            raise FlowError("the router's log and metrics disagree on the violation count")

        verilog = flow_file(work, "results", "6_final.v")
        spef = flow_file(work, "results", "6_final.spef")
        text, counts, open_pins = cell_netlist(verilog.read_text(), spef.read_text(),
                                               kit_subckt_ports(kit["spice"].read_text()))

        slacks = {}
        for corner in CORNER_LIBERTY:
            slacks[corner], unannotated = time_corner(work, kit, corner, verilog, spef)
            # Only outputs that drive nothing may lack parasitics.
            loaded = sorted(set(unannotated) - open_pins)
            if loaded:
                raise FlowError(f"the SPEF leaves loaded drivers without parasitics: {', '.join(loaded)}")
        if args.netlist:
            args.netlist.parent.mkdir(parents=True, exist_ok=True)
            args.netlist.write_text(text)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    summary = ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items()))
    print(f"flow: {sum(counts.values())} cells ({summary})", file=sys.stderr)
    print(f"flow: {time.monotonic() - start:.0f} s in {work}", file=sys.stderr)
    for corner, (setup, hold) in slacks.items():
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
