"""Bench environments against the macro's top level."""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent


def subcircuit(path, name):
    """Return the ports and instance lines of one subcircuit."""
    text = path.read_text()
    body = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    assert body, f"{path} holds no {name}"
    lines = [line.split() for line in body.group(2).splitlines() if line.strip() and not line.startswith("*")]
    return body.group(1).split(), lines


def test_oscillator_is_the_macro_without_its_divider():
    print("benches: comparing the oscillator with the macro's top level")
    ports, instances = subcircuit(ROOT / "spice" / "slitone.spice", "slitone")
    oscillator_ports, oscillator = subcircuit(ROOT / "benches" / "oscillator.inc", "oscillator")
    divided = [words for words in instances if words[-1] in ("prescaler", "divider")]
    assert len(divided) == 2
    assert oscillator == [words for words in instances if words[-1] not in ("prescaler", "divider")]
    divided_nodes = {node for words in divided for node in words[1:-1]}
    assert oscillator_ports == [port for port in ports if port not in divided_nodes or port in
                                {node for words in oscillator for node in words[1:-1]}]


def test_tank_benches_leave_out_the_divider():
    print("benches: checking which benches hold the divider")
    for bench in ("startup", "tuning", "pushing", "phase_noise", "band_settle"):
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        assert "benches/oscillator.inc" in text and "div8" not in text, bench
    for bench in ("selftest",):
        assert "benches/macro.inc" in (ROOT / "benches" / f"{bench}.sp").read_text(), bench


def test_5ghz_benches_select_the_5ghz_core():
    print("benches: checking that the 5 GHz benches select the 5 GHz core")
    for bench in ("startup_10g", "tuning_10g", "pushing_10g", "phase_noise_10g"):
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        assert "benches/oscillator.inc" in text and "div8" not in text, bench
        assert "alterparam rate_set=1" in text and "outp_10g" in text, bench
    for bench in ("selftest_10g", "rate_change"):
        assert "benches/macro.inc" in (ROOT / "benches" / f"{bench}.sp").read_text(), bench
