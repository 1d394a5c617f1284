"""Corner headers for development decks."""
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "slitone.limits.toml"
MODELS = pathlib.Path("/opt/pdk/sky130A/libs.tech/combined")

RESCAP = {None: "typical", "high": "high", "low": "low"}


def corners():
    """Return the locked corners as dictionaries, in file order."""
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)["corner"]


def header(corner):
    """Return the model lines that the sign-off tool puts above a deck."""
    process = corner["process"]
    res = RESCAP[corner.get("res")]
    cap = RESCAP[corner.get("cap")]
    rescap = f"res_{res}__cap_{cap}"
    params = "res_nom" if res == "typical" else f"res_{res}"
    caps = "cap_nom" if cap == "typical" else f"cap_{cap}"
    continuous = MODELS / "continuous"
    lines = [f"* {corner['name']} corner: {process}, {corner['vdd']} V, {corner['temp']} C"]
    for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                 "process_mc_factor=1", "mismatch_factor=1"):
        lines.append(f".param {name}")
    for name in (f"parameters_fet_{process}", f"parameters_{params}", f"parameters_{caps}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {continuous / name}.spice")
    lines.append(f".include {MODELS}/corners/{process}.spice")
    lines.append(f".include {MODELS}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {MODELS}/rescap/{rescap}.spice")
    lines.append(f".include {MODELS}/rescap/{rescap}__lin.spice")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    return "\n".join(lines) + "\n"


def main():
    out = ROOT / "build" / "header"
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners():
        path = out / f"{corner['name']}.spice"
        path.write_text(header(corner))
        print(f"corners: wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
