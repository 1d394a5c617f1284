"""Sign-off cost table.

Reads the run folders that `signoff run` leaves under build/signoff/ and prints, for every bench,
the seconds of each run and the MOS instances in its netlist, as a Markdown table for the README.
Each ngspice run is one thread, so a run's seconds are its CPU seconds on an unloaded core.

    python3 doc/cost_table.py [AFTER] [--before BEFORE]
"""
import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MOS = re.compile(r"^x\S*\s.*\bsky130_fd_pr__[np]fet_\w+", re.IGNORECASE | re.MULTILINE)
SAMPLE = re.compile(r"^(\w+?)_sample_\d+$")


def birth_time(path):
    """Return when a file was created, from the file system."""
    printed = subprocess.run(["stat", "--format=%.3W", str(path)], capture_output=True, text=True, check=True).stdout
    if not printed.strip() or float(printed) <= 0:
        raise RuntimeError(f"cost_table: the file system gives no creation time for {path}")
    return float(printed)


def run_seconds(folder):
    """Return the seconds from the start of a run's first command to the last file that it wrote.

    signoff writes a command file when it queues a run, and the command's log when the run starts,
    so a run that waited for a free core starts at its log's creation, not at the command file.
    """
    commands = sorted(folder.glob("*.log.cmd"), key=lambda path: path.stat().st_mtime)
    if not commands:
        raise RuntimeError(f"cost_table: no command file in {folder}")
    log = commands[0].with_suffix("")
    if not log.exists():
        raise RuntimeError(f"cost_table: {commands[0]} has no log, so its run never started")
    files = [path for path in folder.rglob("*") if path.is_file()]
    return max(path.stat().st_mtime for path in files) - birth_time(log)


def mos_count(folder):
    """Return the MOS instances in the netlists that a run read."""
    return sum(len(MOS.findall(path.read_text(errors="replace")))
               for path in folder.glob("*") if path.suffix in (".spice", ".sp") and path.is_file())


def collect(signoff):
    """Return {(configuration, bench, corner): [seconds, runs, mos]} for one sign-off output."""
    table = {}
    for spec in sorted(signoff.glob("*/spec")) + sorted(signoff.glob("*/faults/*/run/spec")):
        configuration = spec.parent.name
        if configuration == "run":
            configuration = f"{spec.parents[3].name}, fault {spec.parents[1].name}"
        for run in sorted(path for path in spec.glob("*/*") if path.is_dir()):
            sample = SAMPLE.match(run.name)
            corner = f"{sample.group(1)} samples" if sample else run.name
            entry = table.setdefault((configuration, run.parent.name, corner), [0.0, 0, 0])
            entry[0] += run_seconds(run)
            entry[1] += 1
            entry[2] = max(entry[2], mos_count(run))
    if not table:
        raise RuntimeError(f"cost_table: no bench runs under {signoff}")
    return table


CORNERS = ("tt", "slow", "fast")


def seconds(table, key):
    """Format one run set's seconds, with the run count for sample sets, or a dash."""
    if key not in table:
        return "-"
    total, runs, _ = table[key]
    return f"{total:.0f}" + (f" ({runs} runs)" if runs > 1 else "")


def both(before, after, key):
    """Format a cell as before and after, or after alone."""
    return f"{seconds(before, key)}, {seconds(after, key)}" if before else seconds(after, key)


def main(arguments):
    parser = argparse.ArgumentParser(description="Sign-off cost table")
    parser.add_argument("after", nargs="?", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--before")
    options = parser.parse_args(arguments)
    after = collect(pathlib.Path(options.after))
    before = collect(pathlib.Path(options.before)) if options.before else {}
    benches = sorted({key[:2] for key in (*after, *before)})
    samples = sorted({key[2] for key in (*after, *before) if key[2] not in CORNERS})

    # Print one row a bench, with a column a corner and one a sample set
    pair = " (before, after)" if before else ""
    header = ["Configuration", "Bench", f"MOS{pair}"] + [f"{name} s{pair}" for name in (*CORNERS, *samples)]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for configuration, bench in benches:
        keys = [(configuration, bench, name) for name in (*CORNERS, *samples)]
        counts = [max((table[key][2] for key in keys if key in table), default=0)
                  for table in (before, after) if table]
        row = [configuration, bench, ", ".join(map(str, counts))]
        row += [both(before, after, key) for key in keys]
        print("| " + " | ".join(row) + " |")

    # Print the totals in CPU minutes
    for label, table in (("before", before), ("after", after)):
        if table:
            total = sum(entry[0] for entry in table.values())
            print(f"\ncost_table: {label}, {total:.0f} s of bench runs, {total / 60:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
