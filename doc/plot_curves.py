"""Tuning-curve plot for the datasheet."""
import os
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

from slitone import waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
TUNES = [f"{0.2 + 0.1 * k:.1f}" for k in range(15)]
MEASURE = (25e-9, 40e-9)


def curve(folder, name):
    """Return the frequencies of one band code over the tuning range, in GHz."""
    result = []
    for tune in TUNES:
        path = folder / f"curve_{name}_{tune}.txt"
        data = waveform.read_wrdata(path, ["tank"])
        result.append(waveform.frequency(data["time"], data["tank"], *MEASURE) / 1e9)
    return result


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=110)
    rows = ["vtune_v," + ",".join(f"code{code}_ghz" for code in range(4))]
    curves = []
    for code in range(4):
        frequencies = curve(folder, f"{code >> 1}{code & 1}")
        curves.append(frequencies)
        axes.plot([float(t) for t in TUNES], frequencies, marker=".", label=f"code {code}")
        print(f"curves: code {code} spans {min(frequencies):.3f} to {max(frequencies):.3f} GHz")
    for index, tune in enumerate(TUNES):
        rows.append(tune + "," + ",".join(f"{c[index]:.5f}" for c in curves))
    axes.axhspan(2.45, 2.55, color="0.9", label="lock range")
    axes.set_xlabel("Vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning curves at {corner}, schematic, whole circuit")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / f"tuning_curves_{corner}.png")
    (ROOT / "doc" / f"tuning_curves_{corner}.csv").write_text("\n".join(rows) + "\n")
    print(f"curves: wrote doc/tuning_curves_{corner}.png and .csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
