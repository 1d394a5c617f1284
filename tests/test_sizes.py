"""Netlist sizes against the sizing scripts."""
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPTS = {
    "size_core.py": ("vco_core.spice", "coils.spice"),
    "size_core.py 10g": ("vco_core_10g.spice", "coils.spice"),
    "size_bank.py": ("vco_bank.spice",),
    "size_bank.py 10g": ("vco_bank_10g.spice",),
    "size_bias.py": ("bias.spice",),
    "size_buffer.py": ("cml_buffer.spice", "divider.spice"),
    "size_divider.py": ("divider.spice",),
    "size_prescaler.py": ("prescaler.spice",),
}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def instances(path):
    """Return each instance of a netlist with its key=value parameters."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found = {}
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line[0] in "*.":
            continue
        words = line.split()
        found[words[0].lower()] = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        if words[0][0] in "rlcRLC" and len(words) > 3 and "=" not in words[3]:
            found[words[0].lower()]["value"] = words[3].lower()
    return found


def number(text):
    """Return a SPICE number with its scale suffix, or None."""
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if text.endswith(suffix) and NUMBER.match(text[:-len(suffix)]):
            return float(text[:-len(suffix)]) * SUFFIX[suffix]
    return float(text) if NUMBER.match(text) else None


def sizes(script):
    """Run a sizing script, with its band if one is named, and return its size lines."""
    name, *arguments = script.split()
    result = subprocess.run([sys.executable, str(ROOT / "sizing" / name), *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("size ")]
    assert lines, f"{script} printed no size lines"
    found = {}
    for words in lines:
        found[words[1].lower()] = dict(w.lower().split("=", 1) if "=" in w else ("value", w.lower())
                                       for w in words[2:])
    return found


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_netlist_matches_sizing(script):
    print(f"sizes: {script} against {', '.join(SCRIPTS[script])}")
    netlist = {}
    for name in SCRIPTS[script]:
        netlist.update(instances(ROOT / "spice" / name))
    for name, wanted in sizes(script).items():
        assert name in netlist, f"{name} is not in {SCRIPTS[script]}"
        for key, value in wanted.items():
            assert key in netlist[name], f"{name} has no {key}"
            have, want = number(netlist[name][key]), number(value)
            if have is not None and want is not None:
                assert have == pytest.approx(want, rel=5e-3), f"{name} {key}"
            else:
                assert netlist[name][key] == value, f"{name} {key}"


def test_instances_reads_continuations(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text("* block\n.subckt block a b\nXM1 a b a a model w=2\n+ l=0.5 ; wide\nLt a b 0.54n\n.ends\n")
    assert instances(path) == {"xm1": {"w": "2", "l": "0.5"}, "lt": {"value": "0.54n"}}


def test_number_reads_suffixes():
    assert number("0.542n") == pytest.approx(0.542e-9)
    assert number("1meg") == pytest.approx(1e6)
    assert number("2.13") == pytest.approx(2.13)
    assert number("model") is None
