"""Kit device helpers shared by the sizing scripts."""
import math
import pathlib
import subprocess
import tempfile
import tomllib

import numpy

import corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEADERS = ROOT / "build" / "header"
CROSSINGS = ROOT / "benches" / "crossings.toml"

# Kit corner values of res_high_po and cap_mim_m3_1 (continuous models)
SHEET = {None: 325.0, "high": 370.0, "low": 277.0}
HEAD = {None: 1.0, "high": 1.125, "low": 0.875}
POLY_CD = {"tt": 0.0, "ss": 0.0055, "ff": -0.0055}
MIM_AREA = {None: 2.0e-15, "high": 2.23e-15, "low": 1.78e-15}
MIM_GROW = {None: 0.15, "high": 0.245, "low": 0.055}


def every_corner():
    """Return the locked corners and the crossings of the specification's ranges, in that order."""
    with open(CROSSINGS, "rb") as handle:
        return [*corners.corners(), *tomllib.load(handle)["corner"]]


def corner_by_name(name):
    """Return one locked corner or crossing."""
    return next(c for c in every_corner() if c["name"] == name)


def res_high_po(w, l, corner):
    """Resistance of res_high_po from the kit's model equations."""
    weff = w - 0.001 + 2 * POLY_CD[corner["process"]] - 0.0672 * max(0.69 - w, 0.0)
    leff = l + 0.247
    dt = corner["temp"] - 30.0
    body = SHEET[corner.get("res")] * leff / weff * (1 + 0.514e-3 * dt + 0.122e-5 * dt * dt)
    head = 345.8312 * HEAD[corner.get("res")] / (weff + 0.1558)
    return body + head


def res_length(resistance, w):
    """Length of res_high_po for a resistance at tt, to 0.1 um."""
    tt = corner_by_name("tt")
    start = res_high_po(w, 0.0, tt)
    per_um = res_high_po(w, 1.0, tt) - start
    return round((resistance - start) / per_um, 1)


def mim(w, l, corner):
    """Capacitance of cap_mim_m3_1."""
    grow = MIM_GROW[corner.get("cap")]
    return MIM_AREA[corner.get("cap")] * (w + grow) * (l + grow)


def mim_side(capacitance):
    """Side of a square cap_mim_m3_1 for a capacitance at tt, to 0.05 um."""
    side = math.sqrt(capacitance / MIM_AREA[None]) - MIM_GROW[None]
    return round(side * 20) / 20


def junctions(w, nf):
    """Drain and source junction estimate for nf fingers of total width w."""
    area = round(w * 0.29, 4)
    perimeter = round(2 * (w + 0.29 * nf), 4)
    return area, perimeter


def vgs_at_current(table, id_per_um):
    """Gate-source voltage that carries a current per um."""
    return float(numpy.interp(id_per_um, table["id_per_um"], table["vgs"]))


def simulate(corner, body, commands):
    """Run one ngspice deck and return the values that its commands echo."""
    header = HEADERS / f"{corner['name']}.spice"
    locked = [c["name"] for c in corners.corners()]
    if corner["name"] in locked and not header.exists():
        raise FileNotFoundError(f"{header} is missing, run 'python3 sizing/corners.py' first")

    # Make a crossing's header the way the locked corners' headers are made
    text = header.read_text() if corner["name"] in locked else corners.header(corner)
    deck = [f"sizing probe at {corner['name']}", text,
            body, ".options num_threads=1", ".control", *commands, ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "probe.sp"
        path.write_text("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                capture_output=True, text=True, timeout=300)
    values = {}
    for line in result.stdout.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "value":
            values[parts[1]] = float(parts[2])
    if not values or result.returncode != 0:
        raise RuntimeError(f"sizing: ngspice probe failed at {corner['name']}:\n{result.stdout[-2000:]}")
    return values
