"""Idle 2.5 GHz bank of the 5 GHz benches."""
import pytest

from slitone import idle

BANK = """* bank
.subckt bank vdd vss outp outn vtune
XV varp vtune varp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
.ends bank
"""


def test_copy_renames_the_bank_alone():
    print("idle: renaming a small bank")
    text = idle.renamed(BANK, "bank", "bank_idle")
    assert ".subckt bank_idle vdd vss outp outn vtune\n" in text and text.rstrip().endswith(".ends bank_idle")
    assert "XV varp vtune varp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5" in text


@pytest.mark.parametrize("text", ["", BANK + BANK, BANK.replace(".ends bank", ".ends")])
def test_schematic_without_one_whole_bank_fails(text):
    print("idle: refusing a schematic without one whole bank")
    with pytest.raises(idle.IdleError):
        idle.renamed(text, "bank", "bank_idle")


def test_bank_that_holds_itself_fails():
    print("idle: refusing a bank that instantiates its own name")
    with pytest.raises(idle.IdleError):
        idle.renamed(BANK.replace("XV ", "Xinner a b bank\nXV "), "bank", "bank_idle")


def test_copy_of_the_drawn_bank():
    print("idle: renaming the 2.5 GHz bank's schematic")
    text = idle.renamed(idle.SOURCE.read_text(), idle.CELL, "vco_bank_idle")
    assert text.count(".subckt vco_bank_idle ") == 1 and ".subckt vco_bank " not in text
    assert text.replace("vco_bank_idle", "vco_bank") == idle.SOURCE.read_text()
