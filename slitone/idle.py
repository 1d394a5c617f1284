"""Idle 2.5 GHz bank of the 5 GHz benches.

signoff puts the extracted netlist of a drawn cell in place of every subcircuit of that name, so
the 5 GHz benches would carry the drawn 2.5 GHz bank, with its 472 wiring capacitors, although at
rate 1 its tank does not oscillate. This module copies the bank's schematic under another name,
which signoff leaves as it is, so that those benches simulate the idle bank from its schematic.

    python3 -m slitone.idle      writes build/benches/vco_bank_idle.spice
"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "vco_bank"
SOURCE = ROOT / "spice" / f"{CELL}.spice"
OUTPUT = ROOT / "build" / "benches" / f"{CELL}_idle.spice"


class IdleError(Exception):
    """A schematic that gives no renamed copy."""


def renamed(text, cell, name):
    """Return the schematic text with subcircuit cell renamed, after checking that it holds cell once."""
    opening = re.compile(rf"^\.subckt {cell}(?= )", re.MULTILINE | re.IGNORECASE)
    closing = re.compile(rf"^\.ends {cell}[ \t]*$", re.MULTILINE | re.IGNORECASE)
    if len(opening.findall(text)) != 1 or len(closing.findall(text)) != 1:
        raise IdleError(f"the schematic does not hold subcircuit {cell} exactly once")
    if re.search(r"^[ \t]*x\S*\s.*\b" + cell + r"[ \t]*$", text, re.MULTILINE | re.IGNORECASE):
        raise IdleError(f"the schematic instantiates {cell}, so a renamed copy would still reach it")
    text = opening.sub(f".subckt {name}", text)
    return closing.sub(f".ends {name}", text)


def main():
    print(f"idle: copying {SOURCE} as {CELL}_idle", flush=True)
    try:
        text = renamed(SOURCE.read_text(), CELL, f"{CELL}_idle")
    except (IdleError, OSError) as error:
        print(f"idle: {error}", file=sys.stderr)
        return 1
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text(f"* Written by slitone/idle.py from spice/{CELL}.spice, do not edit\n" + text)
    print(f"idle: wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
