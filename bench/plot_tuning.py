"""Tuning curves of every band at tt, ss and ff, from the committed model tables."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model.params import load_current  # noqa: E402

CORNERS = ("tt", "ss", "ff")
TARGETS_GHZ = (3.0, 3.5, 4.0)


def curves(params, points=41):
    """(vctrl, {band: GHz}) over the compliance window, from the fitted ring."""
    vctrl = np.linspace(*params.compliance, points)
    return vctrl, {band: np.array([1e-9 / model.ring_period(params, band, v) for v in vctrl])
                   for band in range(64)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("png")
    args = parser.parse_args()

    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9.6, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        params = load_current(ROOT / "model" / f"params_{corner}.toml")
        vctrl, bands = curves(params)
        colours = plt.cm.viridis(np.linspace(0, 1, 64))
        for band, ghz in bands.items():
            axis.plot(vctrl, ghz, color=colours[band], linewidth=0.6)
        for target in TARGETS_GHZ:
            axis.axhline(target, color="red", linewidth=0.5, linestyle="--")
        axis.set_title(f"{corner}, {params.vdd:.3g} V", fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("output frequency (GHz)")
    figure.suptitle("Ring frequency of bands 0 (top) to 63 over the pump's compliance "
                    "(model fitted to schematic ring runs)", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=72)


if __name__ == "__main__":
    main()
