"""Phase noise by source from a model bench run folder (phase_noise.csv), as a small PNG."""

import argparse
import sys
from io import BytesIO
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

LABELS = {
    "ring_rails": "ring heads and feet",
    "ring_inverters": "ring inverters",
    "mux": "mux, injected edge",
    "mux_ring": "mux, free-running edges",
    "vi_bias": "V-I onto vbn and vbp, ring",
    "vi_reference": "V-I onto vbn and vbp, reference stages",
    "reference_stages": "reference stages",
    "pump": "pump onto vctrl",
    "buffer": "output buffer",
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", help="phase_noise.csv from the model bench's noise folder")
    parser.add_argument("png")
    parser.add_argument("--run", default="signoff sim signoff/siatick.toml model --corner tt",
                        help="the command that made the run, for the title")
    args = parser.parse_args()

    path = Path(args.csv)
    if not path.is_file():
        sys.exit(f"error: {path} is missing")
    names = path.read_text().splitlines()[0].split(" (")[0].split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 10:
        sys.exit(f"error: {path} holds {data.shape} for columns {names}")
    freqs = data[:, 0]

    # smooth each curve over a tenth of a decade, so the Welch scatter does not hide the sources
    edges = np.logspace(np.log10(4 * freqs[0]), np.log10(freqs[-1]), 60)
    centres = np.sqrt(edges[1:] * edges[:-1])

    def smooth(column):
        power = 10 ** (column / 10)
        out = [np.mean(power[(freqs >= a) & (freqs < b)]) if np.any((freqs >= a) & (freqs < b))
               else np.nan for a, b in zip(edges[:-1], edges[1:])]
        return 10 * np.log10(out)

    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for i, name in enumerate(names[1:], start=1):
        style = dict(color="black", linewidth=2) if name == "total" else dict(linewidth=1)
        curve = smooth(data[:, i])
        shown = np.isfinite(curve)
        ax.semilogx(centres[shown], curve[shown], label=LABELS.get(name, name), **style)
    for f in (1e6, 250e6):
        ax.axvline(f, color="grey", linestyle=":", linewidth=1)
    ax.set_xlabel("offset from 4 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Phase noise by source at tt, estimated (model)\n{args.run}", fontsize=8)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()

    # a palette PNG keeps the committed file small
    buffer = BytesIO()
    fig.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(64).save(args.png, optimize=True)


if __name__ == "__main__":
    main()
