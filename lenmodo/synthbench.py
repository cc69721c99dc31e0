# =============================================================================
# synthbench.py -- Yosys synthesis of both halves to sky130_fd_sc_hd
# =============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from lenmodo.logicbench import ROOT, SOURCES, run_folder

TOPS        = ("tx_half", "rx_half")
LIBERTY     = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_CELL    = re.compile(r"^sky130_fd_sc_hd__\w+$")
LATCH_CELL  = re.compile(r"^(sky130_fd_sc_hd__dl\w*|sky130_fd_sc_hd__lpflow_inputisolatch\w*|\$_DLATCH\w*|\$_SR\w*|\$dlatch\w*|\$adlatch|\$sr)$")
CELL_LINE   = re.compile(r"^\s*(\d+)\s+(?:[\d.]+\s+)?(\S+)\s*$")
TOTAL_LINE  = re.compile(r"^\s*(\d+)\s+(?:[\d.E+-]+\s+)?cells\s*$")

# isolation and retention cells belong to power-gated designs only
DONT_USE    = ("*lpflow*",)


def liberty():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RuntimeError("PDK_ROOT unset, so the standard-cell Liberty can't be found")
    path = Path(kit) / LIBERTY
    if not path.is_file():
        raise RuntimeError(f"Liberty missing: {path}")
    return path


def script(top, library, report):
    sources = " ".join(str(ROOT / source) for source in SOURCES)
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    return "\n".join([
        f"read_liberty -lib {library}",
        f"read_slang {sources} --top {top}",
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {library} {dont_use}",
        f"abc -liberty {library} {dont_use}",
        "opt_clean",
        "check -assert",
        f"tee -o {report} stat",
    ]) + "\n"


def parse_stat(text):
    """Cell counts by type and the total from Yosys's stat; a report without them fails."""
    cells, total = {}, None
    for line in text.splitlines():
        if match := TOTAL_LINE.match(line):
            total = int(match.group(1))
        elif match := CELL_LINE.match(line):
            name = match.group(2)
            if KIT_CELL.match(name) or name.startswith("$"):
                cells[name] = cells.get(name, 0) + int(match.group(1))
    if total is None or not cells:
        raise RuntimeError("the synthesis report holds no cell count")
    if sum(cells.values()) != total:
        raise RuntimeError(f"the report's cells add up to {sum(cells.values())}, not its total {total}")
    return cells, total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lenmodo.synthbench",
                                     description="synthesise both sequencer halves to kit cells")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = run_folder(args.out)
    library = liberty()

    latches = unmapped = 0
    for top in TOPS:
        report = folder / f"{top}_stat.txt"
        report.unlink(missing_ok=True)
        (folder / f"{top}.ys").write_text(script(top, library, report))
        run = subprocess.run(["yosys", "-q", "-l", str(folder / f"{top}.log"), "-s", str(folder / f"{top}.ys")],
                             capture_output=True, text=True)
        if run.returncode != 0:
            raise RuntimeError(f"yosys failed on {top}:\n{run.stderr[-2000:]}")
        if not report.is_file():
            raise RuntimeError(f"yosys wrote no statistics for {top}")
        cells, total = parse_stat(report.read_text())
        found = {name: count for name, count in cells.items() if LATCH_CELL.match(name)}
        generic = {name: count for name, count in cells.items() if not KIT_CELL.match(name)}
        latches += sum(found.values())
        unmapped += sum(generic.values())
        flops = sum(count for name, count in cells.items() if re.search(r"__(df|edf|sdf)", name))
        print(f"{top}: {total} cells, {flops} flip-flops, latches {found or 'none'}, "
              f"cells not from the kit {generic or 'none'}")
        print(f"{top}_cells = {total}")
    print(f"latches = {latches}")
    print(f"unmapped_cells = {unmapped}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError) as failure:
        print(f"Error: {failure}")
        sys.exit(1)
