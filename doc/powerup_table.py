"""Power-up run tables.

Reads the run folders that `make powerup` leaves under build/powerup/ and prints, for each set of
runs, the figures of every bench at every corner as Markdown tables for the Slitone power-up runs
document.

    python3 doc/powerup_table.py
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "powerup"
# The figures of each set, in the order the tables give them
CROSSING = ["pulse_end_ns", "settle_ns", "modulation_pct", "node_error_pct", "frequency_move_pct", "trough_margin_v"]
COLUMNS = {
    "long": ["swing_error_pct", "frequency_error_pct", "node_error_pct"],
    "ramp": ["pulse_fired", "settle_ns", "swing_error_pct", "frequency_error_pct", "node_error_pct"],
    "code1": CROSSING,
    "weakest": CROSSING,
    "top": CROSSING,
}


def figures(path):
    """Return the 'name = number' lines of one post log."""
    found = {}
    for line in path.read_text().splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            found[name.strip()] = value.strip()
    return found


def table(name, columns):
    """Print one set's table, a row for each bench and corner."""
    # Take the set's own folder and any rerun beside it, such as long_10g
    runs = sorted(FOLDER.glob(f"{name}/spec/*/*/post.log")) + sorted(FOLDER.glob(f"{name}_*/spec/*/*/post.log"))
    if not runs:
        raise RuntimeError(f"powerup_table: no runs under {FOLDER / name}")
    print(f"\n{name}\n")
    print("| Bench | Corner | " + " | ".join(columns) + " |")
    print("|---" * (len(columns) + 2) + "|")
    for path in runs:
        found = figures(path)
        corner = path.parent.name.split("_band")[0]
        print(f"| {path.parent.parent.name} | {corner} | " + " | ".join(found.get(c, "-") for c in columns) + " |")


def main():
    for name, columns in COLUMNS.items():
        table(name, columns)
    return 0


if __name__ == "__main__":
    sys.exit(main())
