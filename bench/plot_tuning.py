"""tuning curves of dco bench run folders as a small PNG"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from model.dco import load_table


def main(path, folders):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.axhspan(2.0, 4.0, color="0.92")
    for folder in folders:
        table = load_table(Path(folder) / "dco" / "table.csv")
        bands = sorted({coarse for coarse, _ in table})
        low = [table[coarse, 0] / 1e9 for coarse in bands]
        high = [table[coarse, 255] / 1e9 for coarse in bands]
        line, = axis.plot(bands, high, "-", lw=1, label=f"{Path(folder).name}, fine 255")
        axis.plot(bands, low, "--", lw=1, color=line.get_color(), label=f"{Path(folder).name}, fine 0")
    axis.set_yscale("log")
    axis.set_xlabel("coarse code")
    axis.set_ylabel("frequency (GHz)")
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: python3 -m bench.plot_tuning OUT.png RUN_FOLDER...")
    main(sys.argv[1], sys.argv[2:])
