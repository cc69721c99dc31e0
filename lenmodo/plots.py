# =============================================================================
# plots.py -- eye diagram of a lane run
# =============================================================================

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def eye_plot(path, t, pads, clock_edges, thresholds, ui, window, title):
    """Slicer inputs folded over two UI around the sampling instants.

    pads and thresholds are per wire; clock_edges are each wire's sampling
    instants. Time zero of the plot is a sampling instant.
    """
    figure, axes = plt.subplots(1, len(pads), figsize=(7.0, 2.8), sharey=True, dpi=100)
    axes = np.atleast_1d(axes)
    for wire, axis in enumerate(axes):
        edges = clock_edges[wire]
        edges = edges[(edges - ui > window[0]) & (edges + ui < window[1])]
        for edge in edges[::2]:
            inside = (t > edge - ui) & (t < edge + ui)
            axis.plot(1e12 * (t[inside] - edge), 1e3 * pads[wire][inside],
                      color="tab:blue", alpha=0.25, linewidth=0.6)
        axis.axhline(1e3 * thresholds[wire], color="tab:red", linewidth=0.8)
        axis.axvline(0.0, color="black", linewidth=0.8, linestyle="--")
        axis.set_title(f"wire {wire}", fontsize=9)
        axis.set_xlabel("time from the sampling instant (ps)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("slicer input (mV)", fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
