"""Writes doc/plots/drift.png from the drift runs of the last `signoff run signoff/kusnap.toml`."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "signoff" / "kusnap" / "spec" / "drift"
POINT = re.compile(r"^at (\S+) C and (\S+) V: \S+ kHz\ndev_pct = (\S+)$", re.M)


def grid(log):
    points = [(float(temp), float(vdd), float(dev)) for temp, vdd, dev in POINT.findall(log.read_text())]
    if len(points) != 9:
        raise SystemExit(f"{log}: {len(points)} grid points, expected 9")
    return points


def main():
    figure, axes = plt.subplots(1, 3, figsize=(9, 3), sharey=True)
    for axis, corner in zip(axes, ("slow", "tt", "fast")):
        log = RUNS / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"{log}: no such run")
        points = grid(log)
        for vdd in (0.57, 0.60, 0.63):
            row = sorted((temp, dev) for temp, supply, dev in points if abs(supply - vdd) < 1e-6)
            axis.plot([temp for temp, _ in row], [dev for _, dev in row], marker="o", label=f"{vdd:.2f} V")
        axis.axhspan(-10, 10, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("temperature (°C)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("deviation from 27 °C, 0.60 V (%)")
    axes[-1].legend(fontsize=8)
    figure.suptitle("Drift with the code trimmed at 27 °C and 0.60 V (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_suffix(".png"), dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
