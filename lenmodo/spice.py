# =============================================================================
# spice.py -- corner settings and ngspice runs of the benches
# =============================================================================

import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR_LINE  = re.compile(r"^\s*(Error|Fatal|ERROR)\b")


class Corner(NamedTuple):
    name:    str
    process: str
    vdd:     float
    vdrv:    float
    temp:    float
    seed:    str
    header:  Path
    netlist: Path
    folder:  Path


def corner_from_environment():
    """The corner that signoff set for this run, read from its SIGNOFF_* variables."""
    names = ("CORNER", "PROCESS", "VDD", "VDRV", "TEMP", "HEADER", "NETLIST", "DIR")
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise RuntimeError(f"not started by signoff: {', '.join(missing)} unset")

    env = os.environ
    corner = Corner(
        name=env["SIGNOFF_CORNER"],
        process=env["SIGNOFF_PROCESS"],
        vdd=float(env["SIGNOFF_VDD"]),
        vdrv=float(env["SIGNOFF_VDRV"]),
        temp=float(env["SIGNOFF_TEMP"]),
        seed=env.get("SIGNOFF_SEED", ""),
        header=Path(env["SIGNOFF_HEADER"]),
        netlist=Path(env["SIGNOFF_NETLIST"]),
        folder=Path(env["SIGNOFF_DIR"]),
    )
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise RuntimeError(f"corner file missing: {path}")
    return corner


STANDARD_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_2")


def standard_cells(folder):
    """The kit cells of the bench's clock and reset buffers, copied into the run folder.

    Only these subcircuits are copied, because ngspice spends about two minutes
    expanding the whole standard-cell netlist on every run.
    """
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RuntimeError("PDK_ROOT unset, so the kit's standard cells can't be found")
    library = Path(kit) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise RuntimeError(f"standard-cell netlist missing: {library}")

    text = library.read_text()
    found = []
    for name in STANDARD_CELLS:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*$", text, re.S | re.M | re.I)
        if not match:
            raise RuntimeError(f"{name} not found in {library}")
        found.append(match.group(0))

    path = Path(folder) / "standard_cells.spice"
    path.write_text(f"* {', '.join(STANDARD_CELLS)}, copied from {library}\n\n" + "\n\n".join(found) + "\n")
    return path


def includes(corner, parents=(), channel=()):
    """.include lines for the corner, the leaf cells, parent subcircuits and ladders."""
    lines = [f".include {corner.header}", f".include {standard_cells(corner.folder)}", f".include {corner.netlist}",
             f".include {ROOT / 'blocks' / 'tx_driver_straps.spice'}"]
    lines += [f".include {ROOT / 'blocks' / (name + '.spice')}" for name in parents]
    lines += [f".include {ROOT / 'channel' / (name + '.spice')}" for name in channel]
    return "\n".join(lines)


# =============================================================================
# Pad diodes under KLU
# =============================================================================

def pad_diodes_without_series_resistance(pads):
    """altermod lines that zero the series resistance of each pad_esd instance's diodes.

    The kit's pad diodes at area 60 model about 1e-11 ohm of series resistance.
    Its 1e11 S stamps drown every small conductance near them in rounding, so
    KLU, which keeps its first pivot order, stops with "timestep too small". No
    figure that a pad can produce changes (0.1 mA drops 1e-15 V across it).
    """
    return [f"altermod {pad}.{diode} rs=0" for pad in pads for diode in ("xd1:ndiode", "xd2:pdiode")]


# =============================================================================
# Runs
# =============================================================================

def run(deck, folder, name):
    """Run one deck in batch mode and return its printed figures and log text.

    Any ngspice error line, a non-zero exit or a missing output voids the run.
    """
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")

    errors = [line for line in text.splitlines() if ERROR_LINE.match(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise RuntimeError(f"ngspice run {name} failed: {detail} (see {log_path})")

    return figures(text), text


def figures(text):
    """Every 'name = number' line of a log, the last one winning."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found, *names):
    """The named figures of a run, or an error naming the first one missing."""
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"figure {missing[0]} was not printed")
    return [found[name] for name in names]
