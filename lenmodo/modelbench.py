# =============================================================================
# modelbench.py -- model bench: block runs, then the link model
# =============================================================================

import argparse
import sys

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
    link = Link(transmit, receive, LENGTH_MM)

    training = link.training
    print("modal training hits a code, both victims summed: "
          + " ".join(str(hits) for hits in training.hits))
    print("peak FEXT a code, worse victim, mV: "
          + " ".join(f"{1e3 * link.fext(code).worse:.2f}" for code in range(len(training.hits))))
    for name, value in link.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, ParameterError) as failure:
        print(f"Error: {failure}")
        sys.exit(1)
