# =============================================================================
# logicbench.py -- closed-loop logic bench and training on the model
# =============================================================================

import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SOURCES = [
    "rtl/lenmodo_pkg.sv", "rtl/sync_bits.sv", "rtl/reset_sync.sv", "rtl/bus_crossing.sv",
    "rtl/sideband_sender.sv", "rtl/prbs7_generator.sv", "rtl/prbs7_checker.sv",
    "rtl/tx_gearbox.sv", "rtl/tx_half.sv", "rtl/rx_meter.sv", "rtl/rx_gearbox.sv",
    "rtl/rx_half.sv",
]
BENCH = "benches/logic/logic_bench.sv"
TOP = "logic_bench"

# case, plusargs
CASES = [
    ("bring_up_at_each_corner", []),
    ("dies_at_opposite_corners", []),
    ("eye_at_the_ends_of_the_range", []),
    ("reference_clocks_200_ppm_apart", ["+ppm=200"]),
    ("late_partner_reset_and_restart", []),
    ("calibration_out_of_reach", []),
    ("wire_stuck_low", []),
    ("levels_off_the_reference", []),
    ("modal_training_finds_least_fext", []),
    ("four_restarts", []),
    ("modal_training_with_same_sign_glitch", []),
    ("transmit_word_clock_stopped", []),
    ("ready_monitor_after_user_words", []),
    ("wide_eye_without_errors", []),
]
CASE_TIMEOUT = 3600        # s, a hung simulator only; every case ends on its own cycle limits
WORKERS      = 4


# =============================================================================
# Simulator
# =============================================================================

def run_folder(out):
    """The bench's run folder: the one given, or signoff's, created if missing."""
    folder = Path(out or os.environ.get("SIGNOFF_DIR") or "")
    if not str(folder) or str(folder) == ".":
        raise RuntimeError("no run folder: give --out or start from signoff")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def build(folder):
    """The logic and its testbench compiled for Icarus; the image's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic_bench.vvp"
    sources = [str(ROOT / source) for source in SOURCES + [BENCH]]
    missing = [source for source in sources if not Path(source).is_file()]
    if missing:
        raise RuntimeError(f"source missing: {', '.join(missing)}")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", TOP] + sources,
                            capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stderr}")
    return image


def cocotb_environment():
    import cocotb_tools.config
    import find_libpython

    library = find_libpython.find_libpython()
    if library is None:
        raise RuntimeError("libpython not found, so cocotb can't start inside vvp")
    environment = dict(os.environ)
    environment.update({
        "PYGPI_PYTHON_BIN": sys.executable,
        "GPI_USERS": f"{library};{cocotb_tools.config.pygpi_entry_point()}",
        "COCOTB_TOPLEVEL": TOP,
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_TEST_MODULES": "lenmodo.logiccases",
        "PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path),
        "COCOTB_RANDOM_SEED": "1",
    })
    return environment


def run_case(image, name, folder, plusargs=(), extra=None):
    """One cocotb test in its own folder; its result record."""
    import cocotb_tools.config

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "result.json"
    result.unlink(missing_ok=True)
    environment = cocotb_environment()
    environment.update({"COCOTB_TEST_FILTER": rf"(^|\.){name}$", "LENMODO_RESULT": str(result),
                        "COCOTB_RESULTS_FILE": str(folder / "results.xml")})
    environment.update(extra or {})
    command = ["vvp", "-m", cocotb_tools.config.lib_entry("vpi", "icarus"), str(image), "-none",
               *plusargs]
    start = time.monotonic()
    with open(folder / "sim.log", "w") as log:
        try:
            completed = subprocess.run(command, cwd=folder, env=environment, stdout=log,
                                       stderr=subprocess.STDOUT, timeout=CASE_TIMEOUT)
            code = completed.returncode
        except subprocess.TimeoutExpired:
            code = None
    seconds = time.monotonic() - start

    if code is None:
        return {"case": name, "checks": [{"name": f"{name}: simulation", "passed": False,
                                          "detail": f"no end within {CASE_TIMEOUT} s"}], "seconds": seconds}
    if not result.is_file():
        return {"case": name, "checks": [{"name": f"{name}: simulation", "passed": False,
                                          "detail": f"vvp exit {code} with no result (sim.log)"}],
                "seconds": seconds}
    record = json.loads(result.read_text())
    if code != 0:
        record["checks"].append({"name": f"{name}: simulation", "passed": False,
                                 "detail": f"vvp exit {code}"})
    record["seconds"] = seconds
    return record


# =============================================================================
# Training for the transistor benches
# =============================================================================

def train(parameter_file, length, folder):
    """Bring-up of the logic on the model of a parameter file; the codes it loaded."""
    folder = Path(folder) / "logic_training"
    image = build(folder)
    record = run_case(image, "train", folder, extra={"LENMODO_PARAMETERS": str(Path(parameter_file).resolve()),
                                                     "LENMODO_LENGTH": str(length)})
    failed = [check for check in record["checks"] if not check["passed"]]
    if failed or not record.get("notes"):
        details = "; ".join(f"{check['name']}: {check['detail']}" for check in failed)
        raise RuntimeError(f"the logic did not train on the model: {details or 'no codes recorded'}")
    return record["notes"][0]


# =============================================================================
# Bench
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lenmodo.logicbench",
                                     description="closed-loop logic bench on the link model")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)

    folder = run_folder(args.out)
    cases = [case for case in CASES if not args.case or case[0] in args.case]
    unknown = set(args.case or ()) - {case[0] for case in CASES}
    if unknown:
        raise RuntimeError(f"no such case: {', '.join(sorted(unknown))}")

    image = build(folder / "build")
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        records = list(pool.map(lambda case: run_case(image, case[0], folder / case[0], case[1]), cases))

    failures = 0
    for record in records:
        missed = [check for check in record["checks"] if not check["passed"]]
        failures += len(missed)
        print(f"case {record['case']}: {len(record['checks']) - len(missed)} of {len(record['checks'])} "
              f"checks passed, {record['seconds']:.0f} s")
        for check in record["checks"]:
            print(f"  {'pass' if check['passed'] else 'MISS'}  {check['name']}: {check['detail']}")
    (folder / "logic_cases.json").write_text(json.dumps(records, indent=1))
    print(f"cases = {len(records)}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, ValueError) as failure:
        print(f"Error: {failure}")
        sys.exit(1)
