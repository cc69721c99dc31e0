# =============================================================================
# extraction.py -- parallel fingers of the drawn driver merged into one device
# =============================================================================
# Magic extracts every finger as its own device, which gives ngspice about
# four times the equations of the schematic, where parallel fingers are one
# device with m. The netlist written here merges fingers that share all four
# nets, model, width and length into one device with m, keeps the mean
# junction area and perimeter of each terminal, and keeps every capacitor.

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

DEVICE  = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+(.*)$")
SIZES   = ("ad", "pd", "as", "ps", "w", "l")


def parameters(text, line):
    values = dict(re.findall(r"(\w+)=(\S+)", text))
    missing = [name for name in SIZES if name not in values]
    if missing or set(values) - set(SIZES):
        raise RuntimeError(f"device sizes not understood: {line!r}")
    return {name: float(values[name]) for name in SIZES}


def merge(text):
    """The extracted netlist with parallel fingers as one device each."""
    header, capacitors, footer = [], [], []
    groups = OrderedDict()
    inside = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            raise RuntimeError("continued lines are not expected in Magic's netlist")
        if not stripped or stripped.startswith("*"):
            (footer if inside is None else header).append(line)
        elif stripped.lower().startswith(".subckt"):
            header.append(line)
            inside = True
        elif stripped.lower().startswith(".ends"):
            footer.append(line)
            inside = None
        elif stripped[0] in "Cc" and inside:
            capacitors.append(line)
        elif (match := DEVICE.match(stripped)) and inside:
            _, drain, gate, source, bulk, model, rest = match.groups()
            sizes = parameters(rest, line)
            key = (model, gate, bulk, frozenset((drain, source)), sizes["w"], sizes["l"])
            groups.setdefault(key, []).append((drain, source, sizes))
        else:
            raise RuntimeError(f"line not understood in the extracted netlist: {line!r}")
    if not groups or inside is not None:
        raise RuntimeError("the extracted netlist holds no complete subcircuit with devices")

    devices = []
    for index, ((model, gate, bulk, _, width, length), fingers) in enumerate(groups.items()):
        drain, source = fingers[0][0], fingers[0][1]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for finger_drain, finger_source, sizes in fingers:
            area[finger_drain] += sizes["ad"]
            perimeter[finger_drain] += sizes["pd"]
            area[finger_source] += sizes["as"]
            perimeter[finger_source] += sizes["ps"]
        count = len(fingers)
        if drain == source:
            ad = as_ = area[drain] / count / 2
            pd = ps = perimeter[drain] / count / 2
        else:
            ad, as_ = area[drain] / count, area[source] / count
            pd, ps = perimeter[drain] / count, perimeter[source] / count
        devices.append(f"X{index} {drain} {gate} {source} {bulk} {model} ad={ad:.6g} pd={pd:.6g} "
                       f"as={as_:.6g} ps={ps:.6g} w={width:.6g} l={length:.6g} m={count}")
    return "\n".join(header + devices + capacitors + footer) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lenmodo.extraction",
                                     description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("source", type=Path, help="netlist that Magic extracted")
    parser.add_argument("target", type=Path, help="netlist to write")
    args = parser.parse_args(argv)
    if not args.source.is_file():
        raise RuntimeError(f"no extracted netlist at {args.source}")
    merged = merge(args.source.read_text())
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(f"* merged by python3 -m lenmodo.extraction from {args.source.name}\n" + merged)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError) as failure:
        print(f"Error: {failure}")
        sys.exit(1)
