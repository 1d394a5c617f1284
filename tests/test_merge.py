"""Merged extracted netlists."""
import pytest

from slitone import merge

PER_FINGER = """.subckt cell a b c vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=67.65 ps=437.06 w=5 l=0.15
X3 g c sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a vss 1.5f
.ends cell
"""

MERGED = """.subckt cell c b a vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15 M=3
X3 g c sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a vss 1.5f
.ends cell
"""

SCHEMATIC = """.subckt cell a b c vss
XM a gate b vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=1 as=1 pd=1 ps=1
XC gate c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cell
"""


def test_fingers_of_unlike_sizes_stay_apart():
    print("merge: splitting a merged device by finger sizes")
    _, fingers, _ = merge.parse(PER_FINGER, "cell")
    _, merged, _ = merge.parse(MERGED, "cell")
    devices = merge.merge_sizes(fingers, merged)
    mos = [device for device in devices if merge.is_mos(device)]
    assert [device.params.get("m") for device in mos] == ["2", None]
    assert mos[0].params["mult"] == "2"
    assert mos[1].params["as"] == "67.65"


def test_swapped_finger_keeps_its_areas_on_its_nodes():
    print("merge: turning a finger to the merged device's drain")
    finger = merge.Device("X2", ["b", "g", "a", "vss"], "sky130_fd_pr__nfet_01v8",
                          {"ad": "1", "as": "2", "pd": "3", "ps": "4"})
    assert dict(merge.oriented(finger, "a")) == {"ad": "2", "as": "1", "pd": "4", "ps": "3"}


def test_miscounted_merge_is_refused():
    print("merge: refusing a merged device that stands for other fingers")
    _, fingers, _ = merge.parse(PER_FINGER, "cell")
    _, merged, _ = merge.parse(MERGED.replace("M=3", "M=4"), "cell")
    with pytest.raises(merge.MergeError):
        merge.merge_sizes(fingers, merged)


def test_inner_nets_take_the_schematic_names():
    print("merge: naming the drawn gate net after the schematic")
    ports, schematic, _ = merge.parse(SCHEMATIC, "cell")
    _, merged, _ = merge.parse(MERGED, "cell")
    names, missing = merge.net_names(merged, schematic, set(ports))
    assert names["g"] == "gate"
    assert missing == []


def test_written_netlist_has_the_schematic_port_order():
    print("merge: writing the ports in the schematic's order")
    _, merged, capacitors = merge.parse(MERGED, "cell")
    text = merge.write("cell", ["a", "b", "c", "vss"], merged, capacitors, {"g": "gate"}, "cell.gds")
    assert ".subckt cell a b c vss" in text
    assert "X3 gate c sky130_fd_pr__cap_mim_m3_1" in text
    assert "C0 a vss 1.5f" in text


@pytest.mark.parametrize("cell", ["bias", "vco_core", "vco_bank", "cml_buffer", "divider"])
def test_every_block_names_its_nets_back(cell):
    print(f"merge: naming {cell}'s nets after they lost their names")
    ports, devices, _ = merge.parse((merge.ROOT / "spice" / f"{cell}.spice").read_text(), cell)
    inner = sorted({node for device in devices for node in device.nodes} - set(ports))
    drawn_names = {net: f"a_{index}#" for index, net in enumerate(inner)}
    drawn = [device._replace(nodes=[drawn_names.get(node, node) for node in device.nodes]) for device in devices]
    names, missing = merge.net_names(drawn, devices, set(ports))
    assert missing == []
    assert all(names[drawn_names[net]] == net for net in inner)
