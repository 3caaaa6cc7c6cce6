import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import noise_sources
from model.jitter import LOW_HZ
from model.phase_noise import FreeRunning

PLACEMENTS = ("table", "carry_63", "carry_127", "carry_191")
STYLES = ("-", ":", "--", "-.")
COLOURS = ("tab:red", "tab:purple", "tab:brown", "tab:pink")


def main(folder, path, title):
    folder = Path(folder)
    noise = FreeRunning(noise_sources.load(folder / "noise.json"))
    closed = {}
    for name in PLACEMENTS:
        source = folder / f"closed_loop_{name}.txt"
        if not source.is_file():
            raise SystemExit(f"missing {source}")
        closed[name] = np.loadtxt(source, ndmin=2, unpack=True)

    offset = np.logspace(4, 9, 200)
    figure, axis = plt.subplots(figsize=(5.5, 3.5), dpi=100)
    for group, spectrum in noise.groups.items():
        if spectrum.white > 0 or spectrum.flicker > 0:
            axis.semilogx(offset, spectrum.dbc(offset), lw=1, label=f"{group}, free-running")
    if noise.floor.floor > 0:
        axis.semilogx(offset, noise.floor.dbc(offset), ":", lw=1, label="tap floor")
    axis.semilogx(offset, noise.total.dbc(offset), "k", lw=1.5, label="total, free-running")
    for name, style, colour in zip(PLACEMENTS, STYLES, COLOURS):
        frequency, level = closed[name]
        kept = frequency >= LOW_HZ / 2
        axis.semilogx(frequency[kept], 10 * np.log10(level[kept]), style, color=colour, lw=0.8,
                      label=f"closed loop, code at {name.replace('_', ' ')}")
    axis.axvspan(LOW_HZ, 1e9, color="0.94", zorder=0)
    axis.set_xlabel("offset from 4 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=6, loc="lower left")
    axis.grid(True, which="major", lw=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 -m bench.plot_phase_noise MODEL_FOLDER OUT.png TITLE")
    try:
        main(*sys.argv[1:])
    except noise_sources.NoiseDataError as failure:
        raise SystemExit(f"phase noise plot failed: {failure}")
