"""Model plots for the datasheet.

Writes doc/tuning_curves_model.png, doc/tuning_curves_model.csv and doc/phase_noise_model.png
from the parameter files that the model bench left in a sign-off run folder.
"""
import pathlib
import re
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = {"tt": 1.8, "slow": 1.71, "fast": 1.89}
CURVE = re.compile(r"^sweep: code (\d) vtune (\S+) frequency (\S+)$", re.MULTILINE)
NOISE = re.compile(r"^sweep: offset (\S+) phase_noise (\S+)$", re.MULTILINE)


def sweep(image, parameters, supply):
    """Run the model sweep at one corner and return its curves and noise."""
    result = subprocess.run(["vvp", "-n", str(image), f"+params={parameters}", f"+vdd={supply}"],
                            capture_output=True, text=True, timeout=120, check=True)
    curves = {}
    for code, tune, frequency in CURVE.findall(result.stdout):
        curves.setdefault(int(code), []).append((float(tune), float(frequency) / 1e9))
    noise = [(float(offset), float(level)) for offset, level in NOISE.findall(result.stdout)]
    if sorted(curves) != [0, 1, 2, 3] or not noise:
        sys.exit(f"plot_model: the sweep printed no whole result for {parameters}")
    return curves, noise


def main():
    run = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "slitone")
    folder = run / "spec" / "model"

    # Compile the sweep around the model
    work = pathlib.Path(tempfile.mkdtemp())
    image = work / "sweep.vvp"
    print("plot_model: compiling the model sweep")
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "sweep.sv"),
                    str(ROOT / "model" / "slitone.sv")], check=True, timeout=120)

    # Sweep each corner's fit
    results = {}
    for corner, supply in CORNERS.items():
        parameters = folder / corner / "slitone.params"
        if not parameters.is_file():
            sys.exit(f"plot_model: {parameters} is missing, so run the model bench first")
        print(f"plot_model: sweeping {corner} from {parameters}")
        results[corner] = sweep(image, parameters, supply)

    # Plot the tuning curves, one panel a corner
    figure, panels = pyplot.subplots(1, 3, figsize=(9.5, 3.4), dpi=100, sharey=True)
    rows = ["corner,code,vtune_v,frequency_ghz"]
    for panel, (corner, (curves, _)) in zip(panels, results.items()):
        for code, points in curves.items():
            panel.plot([t for t, _ in points], [f for _, f in points], label=f"code {code}")
            rows += [f"{corner},{code},{t:.3f},{f:.5f}" for t, f in points]
            print(f"plot_model: {corner} code {code} spans {points[-1][1]:.3f} to {points[0][1]:.3f} GHz")
        panel.axhspan(2.45, 2.55, color="0.85")
        panel.set_title(corner)
        panel.set_xlabel("Vtune (V)")
        panel.grid(True, alpha=0.3)
    panels[0].set_ylabel("Frequency (GHz)")
    panels[-1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tuning_curves_model.png")
    (ROOT / "doc" / "tuning_curves_model.csv").write_text("\n".join(rows) + "\n")

    # Plot the phase-noise estimate at code 1 and mid-tune
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, (_, noise) in results.items():
        axes.semilogx([o for o, _ in noise], [n for _, n in noise], label=corner)
        at_1mhz = min(noise, key=lambda point: abs(point[0] - 1e6))[1]
        print(f"plot_model: {corner} Leeson estimate {at_1mhz:.1f} dBc/Hz at 1 MHz")
    axes.set_xlabel("Offset (Hz)")
    axes.set_ylabel("Phase noise, estimate (dBc/Hz)")
    axes.set_title("Leeson estimate, code 1, Vtune 0.9 V")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "phase_noise_model.png")
    print("plot_model: wrote doc/tuning_curves_model.png, doc/tuning_curves_model.csv and doc/phase_noise_model.png")


if __name__ == "__main__":
    main()
