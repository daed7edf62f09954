"""Headroom of the devices that carry the window current into INT, over a settled window.

The squarer's output mirror (XMP1O, with the zero-signal replica's sink XMN3RO) runs out of room
when INT climbs, at code 0 with a large tone, and the DAC's unit stacks and its replica source
XMRO when INT falls, at code 15 with no tone. Each device's margin is its |VDS| less its
saturation voltage, the least over the sixth window of the chain.
"""

import os
import re
import sys
from pathlib import Path

import alkid_measure as measure

ROOT = Path(__file__).resolve().parents[1]
CASES = {"code0": (0, 120.0), "code15": (15, 0.0)}
READ_WINDOW = 6
# The first 2 ns after the dump and the strobe itself are left out of the window.
EDGE_NS = 2.0


def squarer_outputs(netlist_text):
    """Instance paths of XMP1O and XMN3RO under XCORE: by name in the schematic, by terminals in
    the extracted core, whose devices are renumbered."""
    if re.search(r"(?im)^\.subckt\s+alkid_squarer\b", netlist_text):
        return {"xmp1o": [("xcore.xsq.xmp1o", "pmos")], "xmn3ro": [("xcore.xsq.xmn3ro", "nmos")]}
    core = re.search(r"(?ims)^\.subckt\s+alkid_core\b.*?^\.ends", netlist_text)
    if not core:
        raise measure.MeasureError("the netlist holds no alkid_core")
    found = {"xmp1o": [], "xmn3ro": []}
    for line in core.group(0).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        name, drain, gate, source, _, model = (word.lower() for word in words[:6])
        ends = {drain, source}
        if model == "sg13_lv_pmos" and gate == "xsq_d1" and ends == {"int", "xsq_vddm"}:
            found["xmp1o"].append((f"xcore.{name}", "pmos"))
        elif model == "sg13_lv_nmos" and gate == "xsq_d3r" and ends == {"int", "vss"}:
            found["xmn3ro"].append((f"xcore.{name}", "nmos"))
    if not all(found.values()):
        raise measure.MeasureError(f"the extracted core lacks a squarer output device: {found}")
    return found


def dac_outputs(code):
    """The top device of each unit stack that the code turns on, and the replica source."""
    found = {}
    for bit, units in ((0, 1), (1, 2), (2, 4), (3, 8)):
        if code >> bit & 1:
            found[f"dac_bit{bit}"] = [(f"xdac.xu{bit}_{unit}a", "nmos") for unit in range(units)]
    if code:
        found["xmro"] = [("xdac.xmro", "pmos")]
    return found


def device_vector(device, quantity):
    path, kind = device
    return f"@n.{path}.nsg13_lv_{kind}[{quantity}]"


def deck(header, netlist, code, amplitude, devices):
    opens = 300 + 20 + (READ_WINDOW - 1) * 180
    lines = [
        "* ALKID headroom of the window current devices",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/chain_fixture.sp",
        f".param vdd={os.environ['SIGNOFF_VDD']} thr_code={code} amp_mv={amplitude}",
        ".options method=gear reltol=1e-3",
        ".control",
        "save " + " ".join(device_vector(device, quantity) for group in devices.values() for device in group for quantity in ("vds", "vdss")),
        f"tran 0.5n {opens + 160}n 0 1n",
    ]
    for name, group in devices.items():
        for index, device in enumerate(group):
            vds, vdss = device_vector(device, "vds"), device_vector(device, "vdss")
            lines += [
                f"let margin = abs({vds}) - abs({vdss})",
                f"meas tran least min margin from={opens + EDGE_NS}n to={opens + 160 - EDGE_NS}n",
                f'echo "device = {name}_{index} margin_v = $&least" >> margins.txt',
            ]
    return "\n".join(lines + [".endc", ".end", ""])


def least_margin(records):
    """The smallest margin and the device group that has it."""
    if not records:
        raise measure.MeasureError("no device margin was measured")
    margins = [(measure.spice_number(record["margin_v"]), record["device"]) for record in records]
    return min(margins)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    results = {}
    try:
        squarer = squarer_outputs(Path(netlist).read_text())
        for case, (code, amplitude) in CASES.items():
            devices = dict(squarer, **dac_outputs(code))
            (folder / "margins.txt").unlink(missing_ok=True)
            measure.run_ngspice(folder, case, deck(header, netlist, code, amplitude, devices))
            records = measure.records((folder / "margins.txt").read_text(), "device")
            (folder / "margins.txt").rename(folder / f"{case}.margins.txt")
            results[case] = least_margin(records)
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for case, (margin, device) in results.items():
        print(f"{case}_margin_mv = {margin * 1e3:.2f}")
        print(f"{case} least: {device}")
    print(f"margin_min_mv = {min(margin for margin, _ in results.values()) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
