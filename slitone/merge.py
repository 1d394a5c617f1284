"""Merged extracted netlists of the drawn cells.

Magic's ext2spice merges parallel fingers into one kit device with M copies, which keeps each
finger's model bin and its body resistor network. It gives every copy the first finger's junction
sizes, although Magic puts the rest of a node's diffusion on one finger, so this module splits each
merged device into groups of fingers with equal sizes. The copies then simulate exactly as the
fingers do. It also names the internal nets after the schematic, puts the ports in the schematic's
order, and sets the kit's mult to M so that mismatch has the whole group's area.

    python3 -m slitone.merge CELL [SCHEMATIC]
        writes build/merged/CELL.spice from build/gds/CELL.gds, matched against spice/CELL.spice
        or the given schematic
"""
import collections
import hashlib
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAGICRC = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
SCRIPT = ROOT / "mk" / "merge.tcl"
KIT = "sky130_fd_pr__"
MOS = ("fet",)
ROUNDS = 60


class MergeError(Exception):
    """The merged netlist cannot be made or trusted."""


Device = collections.namedtuple("Device", "name nodes model params")


def lines_of(text):
    """Return SPICE lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def parse(text, cell):
    """Return the ports, devices and parasitic capacitors of one subcircuit."""
    ports, devices, capacitors, inside = None, [], [], False
    for line in lines_of(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            at = next(index for index, word in enumerate(words) if word.startswith(KIT))
            params = dict(word.lower().split("=", 1) for word in words[at + 1:] if "=" in word)
            devices.append(Device(words[0], words[1:at], words[at], params))
        elif inside and keyword.startswith("c"):
            capacitors.append(words)
    if ports is None:
        raise MergeError(f"no subcircuit {cell}")
    return ports, devices, capacitors


def number(text):
    """Return a SPICE number with Magic's k and m suffixes."""
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def is_mos(device):
    return any(kind in device.model for kind in MOS)


def finger_key(device):
    """Return what fingers that Magic merges have in common."""
    drain, gate, source, body = device.nodes
    return (device.model, device.params["w"], device.params["l"], gate, body,
            frozenset((drain, source)))


def oriented(finger, drain):
    """Return a finger's junction sizes, with its drain on the merged device's drain."""
    sizes = {key: finger.params.get(key, "0") for key in ("ad", "as", "pd", "ps")}
    if finger.nodes[0] != drain:
        sizes = {"ad": sizes["as"], "as": sizes["ad"], "pd": sizes["ps"], "ps": sizes["pd"]}
    return tuple(sizes.items())


def merge_sizes(per_finger, merged):
    """Return the merged devices split so that the copies of each have one finger's sizes."""
    groups = collections.defaultdict(list)
    for device in per_finger:
        if is_mos(device):
            groups[finger_key(device)].append(device)
    result = []
    for device in merged:
        if not is_mos(device):
            result.append(device)
            continue
        fingers = groups.pop(finger_key(device), None)
        copies = int(number(device.params.get("m", "1")))
        if not fingers or len(fingers) != copies:
            raise MergeError(f"{device.name} stands for {copies} fingers, but {len(fingers or [])} match it")
        alike = collections.Counter(oriented(finger, device.nodes[0]) for finger in fingers)
        for index, (sizes, count) in enumerate(sorted(alike.items(), key=lambda item: -item[1])):
            params = {key: value for key, value in device.params.items() if key not in ("m", "mult")}
            params.update(sizes)
            if count > 1:
                params.update(m=str(count), mult=str(count))
            name = device.name if index == 0 else f"{device.name}_{index}"
            result.append(device._replace(name=name, params=params))
    if groups:
        raise MergeError(f"{len(groups)} finger groups have no merged device")
    return result


def model_class(device):
    """Return a device's class for matching, without the sizes that merging changes."""
    model = device.model.lower()
    if "res_" in model:
        return re.sub(r"_\d+p\d+$", "", model), device.params.get("l")
    if "cap_" in model:
        return model, device.params.get("w"), device.params.get("l")
    return model, device.params.get("l")


def roles(device):
    """Return each terminal's role, with a MOS's drain and source alike and a resistor's ends alike."""
    model = device.model.lower()
    if is_mos(device):
        return ("channel", "gate", "channel", "body")
    if "res_" in model:
        return ("end", "end", "body")[:len(device.nodes)]
    return tuple(f"plate{index}" for index in range(len(device.nodes)))


def edges(devices):
    """Return the distinct connections of the devices that matter for naming.

    Shorted dummies and parallel copies are dropped, so a schematic device with nf fingers
    and its drawn copies give the same connections.
    """
    found = set()
    for device in devices:
        if is_mos(device) and len({device.nodes[0], device.nodes[1], device.nodes[2]}) == 1:
            continue
        terminals = tuple(sorted(zip(roles(device), device.nodes)))
        found.add((model_class(device), terminals))
    return found


def digest(*parts):
    return hashlib.sha1(repr(parts).encode()).hexdigest()[:16]


def colours(connections, ports):
    """Return each net's colour after refining by its neighbours, ports named by their names."""
    nets = {node for _, terminals in connections for _, node in terminals}
    colour = {net: digest("port", net) if net in ports else digest("inner") for net in nets}
    for _ in range(ROUNDS):
        seen = collections.defaultdict(list)
        for kind, terminals in connections:
            for role, node in terminals:
                others = tuple(sorted((other_role, colour[other]) for other_role, other in terminals))
                seen[node].append((kind, role, others))
        refined = {net: digest(colour[net], sorted(seen[net])) for net in nets}
        if len(set(refined.values())) == len(set(colour.values())):
            return refined
        colour = refined
    return colour


def by_colour(devices, ports):
    """Return the nets of the devices grouped by their colour."""
    nets = collections.defaultdict(list)
    for net, colour in colours(edges(devices), ports).items():
        nets[colour].append(net)
    return nets


def net_names(layout, schematic, ports):
    """Return the schematic's name for each layout net whose place in the circuit is unique."""
    layout_by = by_colour(layout, ports)
    names, missing = {}, []
    for colour, nets in by_colour(schematic, ports).items():
        drawn = layout_by.get(colour, [])
        if len(nets) == 1 and len(drawn) == 1:
            names[drawn[0]] = nets[0]
        else:
            missing.extend(net for net in nets if net not in ports)
    return names, sorted(missing)


def device_line(device, names):
    nodes = " ".join(names.get(node, node) for node in device.nodes)
    params = " ".join(f"{key}={value}" for key, value in device.params.items())
    return f"{device.name} {nodes} {device.model} {params}"


def write(cell, ports, devices, capacitors, names, source):
    """Return the merged netlist's text."""
    lines = [f"* {cell}, extracted by Magic with parallel fingers merged",
             f"* Made by slitone/merge.py from {source}",
             f".subckt {cell} {' '.join(ports)}"]
    lines += [device_line(device, names) for device in devices]
    for words in capacitors:
        lines.append(" ".join([words[0], *(names.get(node, node) for node in words[1:3]), *words[3:]]))
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def extract(cell, gds, folder):
    """Run Magic on the drawn cell and return its per-finger and merged netlists."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, MERGE_GDS=str(gds.resolve()), MERGE_CELL=cell)
    magicrc = os.path.expandvars(MAGICRC)
    with open(folder / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, str(SCRIPT)],
                       cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT, check=True)
    text = (folder / "magic.log").read_text()
    if "merge: extraction finished" not in text:
        raise MergeError(f"Magic did not finish, see {folder / 'magic.log'}")
    return (folder / "per_finger.spice").read_text(), (folder / "merged.spice").read_text()


def merge(cell, gds, schematic, output):
    """Write the merged netlist of one drawn cell and return its device counts."""
    folder = output.parent / cell
    per_finger_text, merged_text = extract(cell, gds, folder)
    _, per_finger, _ = parse(per_finger_text, cell)
    drawn_ports, merged, capacitors = parse(merged_text, cell)
    ports, drawn, _ = parse(schematic.read_text(), cell)
    if set(drawn_ports) != set(ports):
        raise MergeError(f"drawn ports {sorted(drawn_ports)} differ from the schematic's {sorted(ports)}")
    devices = merge_sizes(per_finger, merged)
    names, missing = net_names(devices, drawn, set(ports))
    for net in missing:
        print(f"merge: {cell}: no unique drawn net for {net}, so it keeps Magic's name")
    output.write_text(write(cell, ports, devices, capacitors, names, gds))
    return sum(map(is_mos, per_finger)), sum(map(is_mos, devices))


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: python3 -m slitone.merge CELL [SCHEMATIC]")
        return 2
    cell = arguments[0]
    schematic = pathlib.Path(arguments[1]) if len(arguments) == 2 else ROOT / "spice" / f"{cell}.spice"
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    output = ROOT / "build" / "merged" / f"{cell}.spice"
    output.parent.mkdir(parents=True, exist_ok=True)
    print(f"merge: extracting {gds.relative_to(ROOT)}")
    try:
        fingers, devices = merge(cell, gds, schematic.resolve(), output)
    except (MergeError, subprocess.CalledProcessError) as error:
        print(f"merge: {cell}: {error}")
        return 1
    print(f"merge: wrote {output.relative_to(ROOT)}, {fingers} MOS fingers in {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
