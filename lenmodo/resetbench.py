# =============================================================================
# resetbench.py -- Icarus reset test of both sequencer halves
# =============================================================================

import argparse
import re
import subprocess
import sys

from lenmodo.logicbench import ROOT, SOURCES, run_folder

TEST = "benches/logic/reset_test.sv"
TOP = "reset_test"
OUTPUT_LINE = re.compile(r"^output (.+): (known|unknown after reset)$")
FIGURE_LINE = re.compile(r"^(checked_outputs|unknown_outputs) = (\d+)$")


def parse(text):
    """Outputs found unknown, and both counts, from the test's log; a garbled log fails."""
    outputs, figures = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if match := OUTPUT_LINE.match(line):
            outputs[match.group(1)] = match.group(2) != "known"
        elif match := FIGURE_LINE.match(line):
            figures[match.group(1)] = int(match.group(2))
    for name in ("checked_outputs", "unknown_outputs"):
        if name not in figures:
            raise RuntimeError(f"the reset test printed no {name}")
    if len(outputs) != figures["checked_outputs"]:
        raise RuntimeError(f"the reset test listed {len(outputs)} outputs but checked {figures['checked_outputs']}")
    if sum(outputs.values()) != figures["unknown_outputs"]:
        raise RuntimeError("the reset test's count of unknown outputs disagrees with its list")
    return outputs, figures["unknown_outputs"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lenmodo.resetbench",
                                     description="both sequencer halves from reset with the word clocks stopped")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = run_folder(args.out)

    image = folder / "reset_test.vvp"
    sources = [str(ROOT / source) for source in SOURCES + [TEST]]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", TOP] + sources,
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{built.stderr}")
    run = subprocess.run(["vvp", str(image), "-none"], capture_output=True, text=True, cwd=folder)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"vvp exit {run.returncode}:\n{run.stderr}")

    outputs, unknown = parse(run.stdout)
    for name, bad in outputs.items():
        print(f"output {name}: {'unknown after reset' if bad else 'known'}")
    print(f"checked_outputs = {len(outputs)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError) as failure:
        print(f"Error: {failure}")
        sys.exit(1)
