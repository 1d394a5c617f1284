"""Self-test logic through d_cosim."""
import pathlib
import re
import subprocess
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "cosim_count.sp"
RESULT = re.compile(r"^(count|done|pass|fail) = (\d+)\s*$", re.MULTILINE)


@pytest.fixture(scope="module")
def library():
    # Build the Verilator library for d_cosim
    print("building the cosim library")
    start = time.monotonic()
    subprocess.run(["make", "-f", "mk/cosim.mk", "cosim"], cwd=ROOT, check=True, timeout=600)
    print(f"cosim build took {time.monotonic() - start:.1f} s")
    return ROOT / "build" / "cosim" / "selftest_cosim.so"


def inline(text):
    """Inline each include below $ROOT and point $ROOT at this checkout, as the sign-off tool does."""
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".include $root/"):
            lines.append(inline((ROOT / line.split("/", 1)[1].strip()).read_text()))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def run_deck(text, folder, name):
    deck = folder / name
    deck.write_text(inline(text))
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    print(f"{deck.name} took {time.monotonic() - start:.1f} s")
    assert result.returncode == 0, result.stdout + result.stderr
    values = {name: int(value) for name, value in RESULT.findall(result.stdout)}
    assert set(values) == {"count", "done", "pass", "fail"}, result.stdout
    print(", ".join(f"{name} {value}" for name, value in values.items()))
    return values


def test_nominal_count_passes(library, tmp_path):
    assert library.is_file()
    values = run_deck(DECK.read_text(), tmp_path, DECK.name)
    assert 79 <= values["count"] <= 81
    assert values["done"] == 1
    assert values["pass"] == 1
    assert values["fail"] == 0


def test_limits_above_count_fail(library, tmp_path):
    # Raise count_min above the count in a copy of the deck
    text = DECK.read_text()
    assert ".param count_min=78\n" in text
    text = text.replace(".param count_min=78\n", ".param count_min=85\n")
    values = run_deck(text.replace(".param count_max=82\n", ".param count_max=90\n"),
                      tmp_path, "cosim_count_high.sp")
    assert 79 <= values["count"] <= 81
    assert values["done"] == 1
    assert values["pass"] == 0
    assert values["fail"] == 1
