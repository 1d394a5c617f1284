"""gm/ID table lookup."""
import pathlib

import numpy

TABLES = pathlib.Path(__file__).resolve().parent.parent / "build" / "tables"


def load_table(corner, kind, length):
    """Return one table as a dictionary of columns."""
    path = TABLES / f"{corner}_{kind}_{length:g}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing, run 'make tables' first")
    names = path.read_text().split("\n", 1)[0].split(",")
    data = numpy.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 10:
        raise ValueError(f"{path} holds too few points")
    return {name: data[:, index] for index, name in enumerate(names)}


def at_vgs(table, vgs, column):
    """Interpolate a column at a gate-source voltage."""
    return float(numpy.interp(vgs, table["vgs"], table[column]))


def at_gm_id(table, gm_id, column):
    """Interpolate a column at a gm/ID, on the strong-inversion side of its peak."""
    peak = int(numpy.argmax(table["gm_id"]))
    falling = slice(peak, None)
    order = numpy.argsort(table["gm_id"][falling])
    xs = table["gm_id"][falling][order]
    if not xs[0] <= gm_id <= xs[-1]:
        raise ValueError(f"gm/ID {gm_id} lies outside {xs[0]:.2f} to {xs[-1]:.2f}")
    return float(numpy.interp(gm_id, xs, table[column][falling][order]))
