# =============================================================================
# stimulus.py -- bench clocks, resets and piecewise-linear sources
# =============================================================================

CLOCK_PERIOD  = 1e-9
CLOCK_START   = 0.5e-9
CLOCK_EDGE    = 40e-12
QUADRATURE    = 250e-12


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def step_points(times, levels, edge, start_level):
    """Breakpoints of a waveform that moves to levels[k] at times[k] with linear edges."""
    points = [(0.0, start_level)]
    previous = start_level
    for time, level in zip(times, levels):
        if level != previous:
            points += [(time, previous), (time + edge, level)]
            previous = level
    return points


def clock_sources(vdd):
    """CKI and CKQ in quadrature with their complements, through kit clock buffers."""
    lines = ["* bench clocks, 1 GHz in quadrature"]
    half = CLOCK_PERIOD / 2 - CLOCK_EDGE
    for name, delay in (("cki", CLOCK_START), ("ckq", CLOCK_START + QUADRATURE)):
        for suffix, low, high in (("", 0, vdd), ("b", vdd, 0)):
            node = f"{name}{suffix}"
            lines.append(f"V{node} {node}_s 0 pulse({low} {high} {delay:.4e} {CLOCK_EDGE:.3e} "
                         f"{CLOCK_EDGE:.3e} {half:.4e} {CLOCK_PERIOD:.4e})")
            lines.append(f"R{node} {node}_s {node}_r 50")
            lines.append(f"X{node}_buf {node}_r 0 0 vdd_bench vdd_bench {node} sky130_fd_sc_hd__clkbuf_4")
    return lines


def static_source(name, node, level, ground="0"):
    return [f"V{name} {node}_s {ground} dc {level}", f"R{name} {node}_s {node} 1k"]


def reset_source(name, node, release, vdd, ground="0", supply="vdd_bench"):
    points = [(0.0, vdd), (release, vdd), (release + CLOCK_EDGE, 0.0)]
    return [f"V{name} {node}_s {ground} {pwl(points)}",
            f"R{name} {node}_s {node}_r 50",
            f"X{name}_buf {node}_r {ground} {ground} {supply} {supply} {node} sky130_fd_sc_hd__buf_2"]


