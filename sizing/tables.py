"""gm/ID tables from ngspice sweeps."""
import pathlib
import subprocess
import sys

import corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"

LENGTHS = (0.15, 0.25, 0.5, 1.0)
WIDTH = 10.0
FINGERS = 2
VDS = 0.9
STEP = 0.01
QUANTITIES = ("id", "gm", "gds", "cgg", "cdd", "cgdo", "capbd", "vdsat", "vth")

# BSIM4's cdd is the intrinsic charge's derivative alone, near zero in saturation, so the drain
# column adds the overlap (cgdo) and the junction (capbd, from the ad and pd that the netlists use)
DRAIN = ("cdd", "cgdo", "capbd")
COLUMNS = ("vgs", "id_per_um", "gm_id", "gm_per_um", "gds_per_um",
           "cgg_per_um", "cdd_per_um", "vdsat", "vth")


def device_lines(kind, index, length):
    """Return one swept device; nfet drains sit at +VDS, pfet drains at -VDS."""
    finger = WIDTH / FINGERS
    area = finger * 0.29 * FINGERS
    perimeter = 2 * (WIDTH + 0.29 * FINGERS)
    model = f"sky130_fd_pr__{kind}_01v8"
    drain, gate = ("dn", "gn") if kind == "nfet" else ("dp", "gp")
    return (f"X{kind}{index} {drain} {gate} 0 0 {model} w={WIDTH} l={length} nf={FINGERS} "
            f"ad={area:.3f} as={area:.3f} pd={perimeter:.3f} ps={perimeter:.3f}")


def deck(corner):
    """Build one deck that sweeps every device and length at one corner."""
    lines = [f"gm/ID sweep at {corner['name']}", corners.header(corner).rstrip(),
             f"Vdn dn 0 {VDS}", f"Vdp dp 0 {-VDS}", "Vgn gn 0 0", "Vgp gp 0 0"]
    saves = []
    for kind in ("nfet", "pfet"):
        for index, length in enumerate(LENGTHS):
            lines.append(device_lines(kind, index, length))
            inner = f"m.x{kind}{index}.msky130_fd_pr__{kind}_01v8"
            saves += [f"@{inner}[{name}]" for name in QUANTITIES]
    lines += [".options num_threads=1", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7"]

    # Save device quantities before the sweeps, or ngspice keeps only their last value
    lines.append(f"save {' '.join(saves)}")
    lines.append(f"dc Vgn 0 1.8 {STEP}")
    lines.append(f"wrdata nfet.txt {' '.join(s for s in saves if 'nfet' in s)}")
    lines.append(f"dc Vgp 0 -1.8 {-STEP}")
    lines.append(f"wrdata pfet.txt {' '.join(s for s in saves if 'pfet' in s)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def split(corner, kind, folder):
    """Turn one wrdata file into a CSV a length."""
    rows = (folder / f"{kind}.txt").read_text().split("\n")
    header = rows[0].split()
    data = [list(map(float, row.split())) for row in rows[1:] if row.strip()]
    if not data:
        raise RuntimeError(f"tables: no {kind} data at {corner['name']}")
    for index, length in enumerate(LENGTHS):
        inner = f"m.x{kind}{index}.msky130_fd_pr__{kind}_01v8"
        column = {name: header.index(f"@{inner}[{name}]") for name in QUANTITIES}
        lines = [",".join(COLUMNS)]
        for row in data:
            vgs = abs(row[0])
            value = {name: abs(row[column[name]]) for name in QUANTITIES}
            if value["id"] <= 0:
                continue

            # Sum the drain parts with their signs, since the intrinsic part can be negative
            drain = abs(sum(row[column[name]] for name in DRAIN))
            lines.append(",".join(f"{x:.6g}" for x in (
                vgs, value["id"] / WIDTH, value["gm"] / value["id"], value["gm"] / WIDTH,
                value["gds"] / WIDTH, value["cgg"] * 1e15 / WIDTH, drain * 1e15 / WIDTH,
                value["vdsat"], value["vth"])))

        # Replace the table in one step, since other scripts may be reading it
        path = OUT / f"{corner['name']}_{kind}_{length:g}.csv"
        part = path.with_suffix(".part")
        part.write_text("\n".join(lines) + "\n")
        part.replace(path)
        print(f"tables: wrote {path.relative_to(ROOT)} ({len(lines) - 1} points)")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for corner in corners.corners():
        folder = OUT / corner["name"]
        folder.mkdir(exist_ok=True)
        (folder / "sweep.sp").write_text(deck(corner))
        print(f"tables: sweeping {corner['name']}")
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=600)
        (folder / "sweep.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError(f"tables: ngspice failed at {corner['name']}, see {folder}/sweep.log")
        for kind in ("nfet", "pfet"):
            split(corner, kind, folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
