"""Netlist sizes against the sizing scripts."""
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPTS = {
    "size_core.py": "vco_core.spice",
    "size_bank.py": "vco_bank.spice",
    "size_bias.py": "bias.spice",
    "size_buffer.py": "cml_buffer.spice",
    "size_divider.py": "divider.spice",
}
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
    return found


def sizes(script):
    """Run a sizing script and return its size lines."""
    result = subprocess.run([sys.executable, str(ROOT / "sizing" / script)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("size ")]
    assert lines, f"{script} printed no size lines"
    return {words[1].lower(): dict(w.lower().split("=", 1) for w in words[2:]) for words in lines}


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_netlist_matches_sizing(script):
    print(f"sizes: {script} against {SCRIPTS[script]}")
    netlist = instances(ROOT / "spice" / SCRIPTS[script])
    for name, wanted in sizes(script).items():
        assert name in netlist, f"{name} is not in {SCRIPTS[script]}"
        for key, value in wanted.items():
            assert key in netlist[name], f"{name} has no {key}"
            have = netlist[name][key]
            if NUMBER.match(value) and NUMBER.match(have):
                assert float(have) == pytest.approx(float(value), rel=5e-3), f"{name} {key}"
            else:
                assert have == value, f"{name} {key}"


def test_instances_reads_continuations(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text("* block\n.subckt block a b\nXM1 a b a a model w=2\n+ l=0.5 ; wide\n.ends\n")
    assert instances(path) == {"xm1": {"w": "2", "l": "0.5"}}
