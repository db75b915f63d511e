"""Lock transient plot from a loop bench run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402
from loop import LOOP_SAVED  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the loop bench's run folder (holding loop.dat and errors.txt)")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    run = Path(args.run)
    errors = np.loadtxt(run / "errors.txt", ndmin=2)
    wave = spicekit.read_wrdata(run / "loop.dat", LOOP_SAVED + ["i(vdd)"])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(errors[:, 0] * 1e9, errors[:, 1] * 1e12, "o-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    top.grid(alpha=0.3)
    bottom.plot(wave["time"] * 1e9, wave["vctrl"] * 1e3, linewidth=0.8)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    if args.title:
        top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()
