import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

TARGET_HZ = 4.0e9


def main(folder, path):
    source = Path(folder) / "loop" / "cycles.txt"
    if not source.is_file():
        raise SystemExit(f"missing {source}")
    cycle, hz, model_hz = np.loadtxt(source, unpack=True, ndmin=2, usecols=(0, 1, 2))
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.axhspan(TARGET_HZ * 0.995 / 1e9, TARGET_HZ * 1.005 / 1e9, color="0.85", label="±0.5%")
    axis.axvspan(32, 41, color="0.93")
    axis.plot(cycle, hz / 1e9, "o-", ms=3, label="transistors")
    axis.plot(cycle, model_hz / 1e9, "-", lw=1, label="model")
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("DCO frequency (GHz)")
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m bench.plot_lock RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
