# =============================================================================
# modelbench.py -- model bench: block runs, then the link model
# =============================================================================

import argparse
import resource
import sys
import time

from lenmodo import dies, plots, spice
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
    codes = range(len(training.deviations))
    low, high = link.fext_table(codes).max(axis=1), link.fext_table(codes, level=1).max(axis=1)
    same = link.same_sign(codes)
    print(f"modal training, deviation a code at the quadrature instant in trim codes, worse victim, "
          f"quiet low/high (noise alone gives {training.noise_floor}): "
          + " ".join(f"{a}/{b}" for a, b in zip(*training.levels)))
    print("peak FEXT a code, worse victim quiet low, mV: " + " ".join(f"{1e3 * value:.2f}" for value in low))
    print("peak FEXT a code, worse victim quiet high, mV: " + " ".join(f"{1e3 * value:.2f}" for value in high))
    print("same-sign far-end part a code, victim low, wire 0 and wire 1, mV: "
          + " ".join(f"{1e3 * row[0]:+.2f}/{1e3 * row[1]:+.2f}" for row in same))
    figures = link.figures()
    eye = link.bus_eye()
    droop, off = link.rail_droop, link.off_current
    print(f"rail droop from the eight wires' pad currents through the package and decoupling: "
          f"{1e3 * droop.peak_to_peak:.2f} mV peak-to-peak, {1e3 * droop.sag:.2f} mV below and "
          f"{1e3 * droop.rise:.2f} mV above its mean, {1e3 * droop.current:.1f} mA")
    print(f"off units: {1e3 * off.low:.3f} mA in a zero (three off), {1e3 * off.high:.3f} mA in a one "
          f"(one off), {100 * off.fraction:.1f} % of an even unit's current at the low level")
    print(f"crosstalk of all seven aggressors at the sampling instant, wire {eye.wire}: "
          f"{1e3 * eye.crosstalk:.2f} mV; at the threshold it moves the edges by "
          f"{1e12 * eye.crosstalk_jitter:.1f} ps each side, {2 * eye.crosstalk_jitter / 500e-12:.3f} UI "
          f"of width ({eye.isi_width:.3f} UI before it)")
    print("voltage budget, mV: " + ", ".join(
        f"{name[7:-3]} {figures[name]:.2f}" for name in figures
        if name.startswith("budget_") and name.endswith("_mv")) + " (off-current held in the levels)")
    tub = link.bathtub()
    plots.bathtub_plot(corner.folder / f"bathtub_{corner.name}.png", tub, plots.bathtub_title(link, tub))
    print(f"bathtub of every wire written to bathtub_{corner.name}.png, worst wire {tub.wire}")
    for name, value in figures.items():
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
