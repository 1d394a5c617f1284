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


def test_rate_1_forms_are_the_top_level_with_the_idle_bank_from_its_schematic():
    print("benches: comparing the rate 1 forms with the macro's top level")
    ports, instances = subcircuit(ROOT / "spice" / "slitone.spice", "slitone")
    oscillator_ports, oscillator = subcircuit(ROOT / "benches" / "oscillator.inc", "oscillator")
    for path, name, reference_ports, reference in (("macro_10g.inc", "slitone_10g", ports, instances),
                                                   ("oscillator_10g.inc", "oscillator_10g", oscillator_ports, oscillator)):
        form_ports, form = subcircuit(ROOT / "benches" / path, name)
        assert form_ports == reference_ports, path
        assert form == [words[:-1] + ["vco_bank_idle"] if words[0] == "Xbank" else words for words in reference], path


def test_rate_1_forms_keep_the_environment_noise():
    print("benches: checking that the rate 1 forms drive both tanks as their environments do")
    for form, environment in (("oscillator_10g", "oscillator"), ("macro_10g", "macro")):
        lines = [(ROOT / "benches" / f"{name}.inc").read_text().splitlines() for name in (form, environment)]
        noise = [[line for line in text if line.startswith(("Inoise", ".param noise_step", ".param oscillator_noise",
                                                              ".param macro_noise"))] for text in lines]
        assert len(noise[0]) == 4 and noise[0] == noise[1], form


def test_tank_benches_leave_out_the_divider():
    print("benches: checking which benches hold the divider")
    for bench in ("tuning", "pushing", "phase_noise", "band_settle"):
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        assert "benches/oscillator.inc" in text and "div8" not in text, bench
    for bench in ("selftest", "startup", "startup_band_top"):
        assert "benches/macro.inc" in (ROOT / "benches" / f"{bench}.sp").read_text(), bench


def test_5ghz_benches_select_the_5ghz_core():
    print("benches: checking that the 5 GHz benches select the 5 GHz core")
    for bench, environment in (("startup_10g", "oscillator_10g"), ("tuning_10g", "oscillator_10g"),
                               ("pushing_10g", "oscillator_10g"), ("phase_noise_10g", "oscillator_10g")):
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        assert f"benches/{environment}.inc" in text and "div8" not in text, bench
        assert "alterparam rate_set=1" in text and "outp_10g" in text, bench
    for bench, environment in (("selftest_10g", "macro_10g"), ("dead_tank_10g", "macro_10g"), ("rate_change", "macro")):
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        assert f"benches/{environment}.inc" in text, bench
        assert "alterparam rate_set=1" in text or "rate_first" in text, bench


def test_no_noise_analysis_runs_on_klu():
    print("benches: checking that no deck with .noise asks for KLU")
    noise_decks = []
    for path in sorted((ROOT / "benches").glob("*.sp")):
        text = path.read_text().lower()
        if "\nnoise " in text or "\n  noise " in text:
            noise_decks.append(path.stem)
            assert "klu" not in text, path.name
    assert noise_decks == ["phase_noise", "phase_noise_10g"]
