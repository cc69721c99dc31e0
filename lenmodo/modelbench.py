# =============================================================================
# modelbench.py -- model bench: block runs, then the link model
# =============================================================================

import argparse
import resource
import sys
import time

from lenmodo import dies, spice
from lenmodo.model import Link
from lenmodo.parameters import ParameterError

LENGTH_MM = 30


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lenmodo.modelbench",
                                     description="characterise the blocks at the signoff corner "
                                                 "and print the model's figures")
    parser.parse_args(argv)

    corner = spice.corner_from_environment()
    print(f"model bench at corner {corner.name}: {corner.process}, {corner.vdd} V, "
          f"{corner.temp} C, vdrv {corner.vdrv} V, {LENGTH_MM} mm")

    transmit, receive = dies.characterised(corner)
    print(f"both dies characterised at {corner.name}, written to {dies.PARAMETER_FILE}")
    print("modal delay at the pads a code, odd units less even units, ps: "
          + " ".join(f"{1e12 * delay:.2f}" for delay in transmit.modal_delay))

    start = time.process_time()
    link = Link(transmit, receive, LENGTH_MM)
    training = link.training
    codes = range(len(training.hits))
    low, high = link.fext_table(codes).max(axis=1), link.fext_table(codes, level=1).max(axis=1)
    same = link.same_sign(codes)
    print("modal training hits a code, both victims summed: "
          + " ".join(str(hits) for hits in training.hits))
    print("peak FEXT a code, worse victim quiet low, mV: " + " ".join(f"{1e3 * value:.2f}" for value in low))
    print("peak FEXT a code, worse victim quiet high, mV: " + " ".join(f"{1e3 * value:.2f}" for value in high))
    print("same-sign far-end part a code, victim low, wire 0 and wire 1, mV: "
          + " ".join(f"{1e3 * row[0]:+.2f}/{1e3 * row[1]:+.2f}" for row in same))
    for name, value in link.figures().items():
        print(f"{name} = {value:.6g}")
    print(f"model_cpu_s = {time.process_time() - start:.3g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"characterise_cpu_s = {children.ru_utime + children.ru_stime:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, ParameterError) as failure:
        print(f"Error: {failure}")
        sys.exit(1)
