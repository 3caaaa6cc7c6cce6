"""plots of model traces"""

from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from model.dco import ModelError


def plot_lock(trace, path, band=0.005):
    """frequency per reference cycle against cycle, with the band of +-0.5% around the target"""
    if trace.frequency.size == 0:
        raise ModelError("empty trace")
    cycles = np.arange(trace.frequency.size)
    target = trace.target

    figure = Figure(figsize=(5, 3), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.fill_between(cycles, target * (1 - band) / 1e9, target * (1 + band) / 1e9,
                      step="post", color="0.85", label=f"target \u00b1{band:.1%}")
    axes.step(cycles, target / 1e9, where="post", color="0.4", linewidth=0.8)
    axes.step(cycles, trace.frequency / 1e9, where="post", color="C0", label="DCO")
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(loc="best", fontsize=8)
    figure.tight_layout()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    return path
