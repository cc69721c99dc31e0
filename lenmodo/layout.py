# =============================================================================
# layout.py -- draws tx_driver in Magic and reports its straps
# =============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "layout" / "tx_driver.tcl"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
OUTPUTS = ("tx_driver.gds", "tx_driver_straps.spice", "straps.txt")
FIGURES = ("vdrv_strap_ohm", "vss_strap_ohm", "pad_strap_ohm", "vgl_strap_ohm",
           "vdrv_contact_ohm", "pad_contact_ohm", "vgl_contact_ohm", "vdrv_columns",
           "pad_columns", "vgl_columns", "drc_errors")
LINE    = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def parse_figures(text):
    """The figures of straps.txt; a missing, repeated or unreadable one fails."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise RuntimeError(f"straps.txt line {number} is not 'name = number': {line!r}")
        name, value = match.groups()
        if name in figures:
            raise RuntimeError(f"straps.txt gives {name} twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise RuntimeError(f"straps.txt gives {name} as {value!r}, not a number") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RuntimeError(f"straps.txt lacks {', '.join(missing)}")
    return figures


def draw(folder):
    """Runs the layout script into folder and returns its figures."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RuntimeError("PDK_ROOT unset, so Magic can't load the kit")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(Path(kit) / MAGICRC),
                          str(SCRIPT), str(folder)],
                         cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    (folder / "magic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "Error" in run.stdout:
        raise RuntimeError(f"Magic failed on the layout script; see {folder / 'magic.log'}")
    missing = [name for name in OUTPUTS if not (folder / name).is_file()]
    if missing:
        raise RuntimeError(f"the layout script wrote no {', '.join(missing)}; see {folder / 'magic.log'}")
    return parse_figures((folder / "straps.txt").read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lenmodo.layout",
                                     description="draw tx_driver and print its strap resistance")
    parser.add_argument("--out", help="folder for the GDS and the strap figures (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("no --out given and SIGNOFF_DIR unset")
    figures = draw(folder)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"Error: {failure}")
        sys.exit(1)
