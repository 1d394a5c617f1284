"""Divider layout.

Writes build/gds/divider.gds. From the left stand the offset string, the master latch, the slave
latch, the converter and a block with the inverter and both TSPC stages. Each column stacks its
rows upward and takes every net to a met3 trunk beside them, and the trunks of the supplies and
the bias nets rise into a channel of met2 tracks above the columns. The four MIMs sit above the
channel, the clock MIMs over the latches.

The master latch is the slave's mirror image about the axis between their trunk fields, so both
latches see the same wiring on their clock, data and tail lines. Their shared data and clock
trunks meet on met4 links, and so do the slave's outputs and the converter's inputs.
"""
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices  # noqa: E402
from devices import SOURCE_DRAIN, box, cuts, label, via_stack  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "divider.gds"

# Trunk field and rows
TRUNK_PITCH = 0.9
TRUNK = 0.4
PAD = 0.4
ROW_INSET = 1.0
GAP = 0.4
RESISTOR_GAP = 0.9
COLUMN_GAP = 2.5
LINE_CLEAR = 0.2

# Channel, links and MIMs
TRACK_PITCH = 0.9
TRACK = 0.4
SUPPLY_TRACK = 1.2
FIELD_GAP = 1.0
LINK = 0.6
LINK_PITCH = 1.2
MIM_SIDE = 20.0
MIM_GAP = 2.5
MIM_LIFT = 2.5

# Compact block of single fingers
DEVICE_GAP = 0.7
COMPACT_PITCH = 0.8


def tapped(nfets, pfets=(), after=()):
    """Rows from groups of n and p rows, with a tap strip around each group and a well over the p rows."""
    rows = []
    for kind, groups in (("p", nfets), ("n", pfets)):
        if not groups:
            continue
        if kind == "n":
            rows.append(("well",))
        rows.append(("taps", kind))
        for group in groups:
            rows += group
            rows.append(("taps", kind))
    return rows + list(after)


# Latch rows: finger, length, gates, source and drain nets, gate nets (top letter, bottom letter)
LATCH_ROWS = tapped([
    [("mos", "n", 8.0, 0.5, "G" * 9, {"S": "vss", "G": "tail"}, {"G": "ndiode"})],
    [("mos", "n", 5.0, 0.15, "AABBAABBBBAABBAA", {"S": "tail", "A": "track", "B": "hold"},
      {"A": "clock_a", "B": "clock_b"})],
    [("mos", "n", 3.0, 0.15, "AABBBBAA", {"S": "hold", "A": "outn", "B": "outp"}, {"A": "outp", "B": "outn"})],
    [("mos", "n", 2.0, 0.15, "AABBBBAA", {"S": "track", "A": "outn", "B": "outp"}, {"A": "in_a", "B": "in_b"})],
], after=[("resistors", [(1.41, 3.62, "outp", "vdd"), (1.41, 3.62, "outn", "vdd")]),
          ("resistors", [(0.35, 1.9, "clock_a", "clock_bias")])])
# Trunks from the axis outward, the data nets nearest their rows
LATCH_TRUNKS = ["vss", "vdd", "ndiode", "clock_bias", "tail", "hold", "track", "clock_b", "in_b",
                "outn", "in_a", "outp", "clock_a"]
LATCHES = {
    "master": {"outp": "masterp", "outn": "mastern", "in_a": "slaven", "in_b": "slavep",
               "clock_a": "clockp", "clock_b": "clockn", "tail": "mastertail", "hold": "masterhold",
               "track": "mastertrack", "clock_bias": "idiv"},
    "slave": {"outp": "slavep", "outn": "slaven", "in_a": "masterp", "in_b": "mastern",
              "clock_a": "clockn", "clock_b": "clockp", "tail": "slavetail", "hold": "slavehold",
              "track": "slavetrack", "clock_bias": "biaslow"},
}

BIAS_ROWS = [("resistors", [(1.41, 6.61, "idiv", "biaslow"), (1.41, 7.36, "biaslow", "ndiode")])]
BIAS_TRUNKS = ["idiv", "biaslow", "ndiode"]
LATCH_EXPORTS = {"master": {"vss", "vdd", "ndiode", "idiv"},
                 "slave": {"vss", "vdd", "ndiode", "biaslow"}}

CONVERTER_ROWS = tapped([
    [("mos", "n", 8.0, 0.5, "G" * 8, {"S": "vss", "G": "convtail"}, {"G": "ndiode"})],
    [("mos", "n", 8.0, 0.5, "GG", {"S": "vss", "G": "ndiode"}, {"G": "ndiode"})],
    [("mos", "n", 2.5, 0.15, "AABB", {"S": "convtail", "A": "convmirror", "B": "convout"},
      {"A": "slavep", "B": "slaven"})],
], [
    [("mos", "p", 5.0, 0.15, "AABB", {"S": "vdd", "A": "convmirror", "B": "convout"},
      {"A": "convmirror", "B": "convmirror"})],
])
CONVERTER_TRUNKS = ["slavep", "vss", "slaven", "ndiode", "convtail", "convmirror", "convout", "vdd"]


def tspc_devices(n, p, nin, stack, order):
    """One TSPC stage's devices as (kind, width, length, drain, gate, source), n row then p row.

    n and p are the widths of its switching devices, nin of its input nfet and stack of its input
    pfets. order names the devices of each row from the left, so that the devices on one net
    stand together.
    """
    keeper = (0.42, 1.0)
    found = {
        "inn": ("n", nin, 0.15, "first", "out", "vss"),
        "evaln": ("n", n, 0.15, "second", "first", "foot"),
        "clkn": ("n", n, 0.15, "foot", "clock", "vss"),
        "outclk": ("n", n, 0.15, "out", "clock", "drop"),
        "outn": ("n", n, 0.15, "drop", "second", "vss"),
        "keep3": ("n", *keeper, "out", "first", "drop"),
        "keep5": ("n", *keeper, "second", "out", "foot"),
        "inp": ("p", stack, 0.15, "stack", "out", "vdd"),
        "clkp": ("p", stack, 0.15, "first", "clock", "stack"),
        "prep": ("p", p, 0.15, "second", "clock", "vdd"),
        "outp": ("p", p, 0.15, "out", "second", "vdd"),
        "keep1": ("p", *keeper, "keep", "first", "vdd"),
        "keep2": ("p", *keeper, "out", "clock", "keep"),
        "keep4": ("p", *keeper, "second", "out", "vdd"),
    }
    return [[found[name] for name in row.split()] for row in order]


# Device orders: the first stage's out devices at its right, the second's clock devices at its left
FIRST_ORDER = ["clkn keep5 evaln inn keep3 outn outclk", "prep keep4 clkp inp keep1 keep2 outp"]
SECOND_ORDER = ["clkn outclk outn keep3 inn evaln keep5", "keep2 prep clkp inp keep1 outp keep4"]


def pitch(length):
    return length + SOURCE_DRAIN


def row_width(row):
    """Width of a row's drawing to the right of the column's row edge."""
    kind = row[0]
    if kind == "mos":
        return (len(row[4]) + 2) * pitch(row[3]) + SOURCE_DRAIN
    if kind == "resistors":
        width = 0.0
        for w, _, _, _ in row[1]:
            margin = max(0.2, (1.27 - w) / 2)
            width += w + 2 * margin + RESISTOR_GAP
        return width - RESISTOR_GAP
    return 0.0


class Column:
    """A stack of rows with a trunk field on its left; every net reaches its trunk on a line."""

    def __init__(self, cell, x, trunks, rows, names=None, exports=None, mirror=None):
        """With mirror, the column is drawn apart and then reflected about x = mirror into cell."""
        self.target = cell
        self.cell = gdstk.Cell("scratch") if mirror is not None else cell
        self.mirror = mirror
        self.names = names or {}
        self.exports = exports
        self.trunk_x = {net: x + TRUNK / 2 + i * TRUNK_PITCH for i, net in enumerate(trunks)}
        self.left = x
        self.row_x = x + len(trunks) * TRUNK_PITCH + ROW_INSET
        self.right = self.row_x + max(row_width(row) for row in rows)
        self.top = 0.0
        self.reach = {}
        self.lines = []
        self.well = None
        for row in rows:
            getattr(self, "draw_" + row[0])(*row[1:])

    def net(self, role):
        """The cell's net for a role in this column."""
        return self.names.get(role, role)

    def x(self, role):
        """Where a role's trunk lies in the cell."""
        x = self.trunk_x[role]
        return 2 * self.mirror - x if self.mirror is not None else x

    def span(self):
        """The column's x extent in the cell."""
        if self.mirror is None:
            return self.left, self.right
        return 2 * self.mirror - self.right, 2 * self.mirror - self.left

    def connect(self, role, x, y, layer, width):
        """Run a line from a terminal at (x, y) on met1 or met2 to its trunk, and land it there."""
        trunk = self.trunk_x[role]
        for other, half in self.lines:
            if abs(other - y) < half + width / 2 + LINE_CLEAR:
                raise ValueError(f"line for {role} at {y:.3f} too close to one at {other:.3f}")
        self.lines.append((y, max(width, PAD) / 2))
        box(self.cell, layer, trunk - PAD / 2, y - width / 2, x, y + width / 2)
        half = max(width, PAD) / 2
        via_stack(self.cell, (trunk - PAD / 2, y - half, trunk + PAD / 2, y + half), layer, "met3")
        low, high = self.reach.get(role, (y, y))
        self.reach[role] = (min(low, y - half), max(high, y + half))

    def via1(self, x, y):
        """One via1 on a met1 strip or head at (x, y), with its met2 landing."""
        box(self.cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        box(self.cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def draw_well(self):
        self.top += 0.6
        self.well = self.top

    def draw_taps(self, kind):
        """A tap strip across the rows, with met1 on it, tied to its supply's trunk."""
        y = self.top + GAP
        area = (self.row_x - 0.3, y, self.right + 0.3, y + 0.41)
        devices.tap_strip(self.cell, area, kind)
        box(self.cell, "met1", *area)
        cuts(self.cell, "mcon", area, 0.17, 0.19, 0.06)
        self.connect("vss" if kind == "p" else "vdd", area[0] + 0.2, y + 0.205, "met1", 0.29)
        self.top = area[3]

    def draw_mos(self, kind, finger, length, gates, strips, gate_nets):
        """A row of fingers with a dummy at each end; first letter's gates on top, second's below."""
        letters = list(dict.fromkeys(gates))
        bottom = letters[1] if len(letters) > 1 else ""
        y = self.top + GAP + (0.68 if bottom else 0.13)
        drawn = devices.mos(self.cell, kind, self.row_x, y, finger, length, "D" + gates + "D",
                            top=letters[0], bottom=bottom)
        diff = drawn["diff"]
        # Lay one met2 bus per net across the row, inside the diffusion
        nets = list(dict.fromkeys(net for _, net in drawn["strips"]))
        share = finger / len(nets)
        height = max(0.32, min(0.8, share - 0.4))
        for index, net in enumerate(nets):
            middle = y + share * (index + 0.5)
            bus = (diff[0] - 0.1, middle - height / 2, diff[2] + 0.1, middle + height / 2)
            box(self.cell, "met2", *bus)
            for centre, strip_net in drawn["strips"]:
                if strip_net == net:
                    area = (centre - devices.STRIP_METAL / 2, bus[1], centre + devices.STRIP_METAL / 2, bus[3])
                    cuts(self.cell, "via", area, 0.15, 0.17, (0.055, 0.085))
            self.connect(strips[net], diff[0], middle, "met2", height)
        # Take each gate rail to its trunk
        for letter, rail in drawn["rails"].items():
            self.connect(gate_nets[letter], rail[0] + 0.2, (rail[1] + rail[3]) / 2, "met1", rail[3] - rail[1])
        self.top = drawn["extent"][3]

    def draw_resistors(self, bodies):
        """res_high_po bodies side by side; the first takes its heads on met1, the others on met2."""
        x = self.row_x
        y = self.top + RESISTOR_GAP + 2.28
        top = self.top
        for index, (width, length, low_net, high_net) in enumerate(bodies):
            margin = max(0.2, (1.27 - width) / 2)
            x += margin
            drawn = devices.res_high_po(self.cell, x, y, width, length)
            for head, net in ((drawn["low"], low_net), (drawn["high"], high_net)):
                centre = (head[0] + head[2]) / 2
                middle = (head[1] + head[3]) / 2
                if index == 0:
                    self.connect(net, head[0] + 0.1, middle - 0.5, "met1", 0.29)
                else:
                    self.via1(centre, middle + 0.5)
                    self.connect(net, centre, middle + 0.5, "met2", 0.32)
            x = drawn["extent"][2] + RESISTOR_GAP
            top = max(top, drawn["extent"][3])
        self.top = top + RESISTOR_GAP - GAP

    def close(self):
        """Draw the trunks and the well; returns the trunks that reach the channel, by net."""
        if self.well is not None:
            box(self.cell, "nwell", self.row_x - 0.7, self.well, self.right + 0.7, self.top + 0.3)
        for role, (low, high) in self.reach.items():
            x = self.trunk_x[role]
            box(self.cell, "met3", x - TRUNK / 2, low, x + TRUNK / 2, high)
        # Reflect a mirrored column into the cell
        if self.mirror is not None:
            for polygon in self.cell.polygons:
                polygon.mirror((self.mirror, 0), (self.mirror, 1))
                self.target.add(polygon)
            self.cell = self.target
        return {self.net(role): self.x(role) for role in self.reach
                if self.exports is None or self.net(role) in self.exports}

    def extend(self, role, y):
        """Run a role's trunk on up or down to y."""
        x = self.x(role)
        low, high = self.reach[role]
        if y > high:
            box(self.cell, "met3", x - TRUNK / 2, high - 0.1, x + TRUNK / 2, y)
        elif y < low:
            box(self.cell, "met3", x - TRUNK / 2, y, x + TRUNK / 2, low + 0.1)
        self.reach[role] = (min(low, y), max(high, y))


class Compact(Column):
    """Small single-finger devices in an n row and a p row, each row with a channel of met2 tracks
    below it for sources and drains and one above it for gates.

    Met1 stubs join the terminals to their tracks, and a met3 riser joins the tracks of a net that
    lies in more than one channel or leaves the block. Nets whose spans do not meet share a track.
    The block answers to the links and the channel as a column does, with its risers as trunks.
    """

    def __init__(self, cell, x, rows, ports, exports=None):
        self.cell = self.target = cell
        self.mirror = None
        self.names = {}
        self.exports = exports
        self.trunk_x = {}
        self.reach = {}
        self.left = x
        start = x + 2 * TRUNK_PITCH + ROW_INSET

        # Place the devices along each row, and note each terminal's channel and x
        terminals = {}
        places = []
        self.right = start
        for index, row in enumerate(rows):
            at = start
            placed = []
            for kind, width, length, drain, gate, source in row:
                placed.append(at)
                for channel, net, terminal_x in ((2 * index, source, at + SOURCE_DRAIN / 2),
                                                 (2 * index, drain, at + SOURCE_DRAIN / 2 + pitch(length)),
                                                 (2 * index + 1, gate, at + SOURCE_DRAIN + length / 2)):
                    terminals.setdefault(net, {}).setdefault(channel, []).append(terminal_x)
                at += pitch(length) + SOURCE_DRAIN + DEVICE_GAP
            places.append(placed)
            self.right = max(self.right, at - DEVICE_GAP)

        # Place a riser for each net that leaves its channel, the supplies' at the left edge
        risers = {"vss": x + TRUNK / 2, "vdd": x + TRUNK / 2 + TRUNK_PITCH}
        for net, channels in sorted(terminals.items()):
            if net not in risers and (len(channels) > 1 or net in ports):
                points = sorted(point for found in channels.values() for point in found)
                risers[net] = snap_to_free(points[len(points) // 2], list(risers.values()))

        # Share tracks between nets whose spans leave room, from the left
        spans = {}
        for net, channels in terminals.items():
            for channel, points in channels.items():
                ends = points + ([risers[net]] if net in risers else [])
                spans.setdefault(channel, []).append((min(ends) - 0.2, max(ends) + 0.2, net))
        rank = {}
        for channel, found in spans.items():
            ends = []
            for left, right, net in sorted(found):
                if net in ("vss", "vdd"):
                    continue
                for index, last in enumerate(ends):
                    if last + 0.5 <= left:
                        break
                else:
                    index = len(ends)
                    ends.append(None)
                ends[index] = right
                rank[(channel, net)] = index
            rank[(channel, "count")] = len(ends)

        # Stack the taps, channels and rows upward
        tracks = {}
        drawn = []
        y = 0.0
        for channel in range(4):
            supply = {0: "vss", 2: "vdd"}.get(channel)
            if supply:
                y += 0.6 if channel == 2 else 0.0
                tap = (x, y, self.right + 0.3, y + 0.41)
                devices.tap_strip(cell, tap, "p" if supply == "vss" else "n")
                box(cell, "met1", *tap)
                cuts(cell, "mcon", tap, 0.17, 0.19, 0.06)
                box(cell, "met2", *tap)
                cuts(cell, "via", tap, 0.15, 0.17, 0.085)
                tracks[(channel, supply)] = y + 0.205
                if channel == 2:
                    self.well = y - 0.3
                y += 0.41
            rows_y = [y + COMPACT_PITCH - TRACK / 2 + index * COMPACT_PITCH
                      for index in range(rank.get((channel, "count"), 0))]
            for (found_channel, net), index in rank.items():
                if found_channel == channel and net != "count":
                    tracks[(channel, net)] = rows_y[index]
            y = rows_y[-1] + TRACK / 2 if rows_y else y
            if channel % 2 == 0:
                # Draw the row above its source and drain channel
                row = rows[channel // 2]
                row_y = y + 0.7
                for device, at in zip(row, places[channel // 2]):
                    kind, width, length = device[:3]
                    drawn.append((channel // 2, device, devices.mos(cell, kind, at, row_y, width, length, "A", top="A")))
                y = row_y + max(device[1] for device in row) + 0.68 + 0.3
        self.top = y + 0.3

        # Drop each source and drain to its track, and raise each gate to its track
        for index, device, made in drawn:
            kind, width, length, drain, gate, source = device
            (source_x, _), (drain_x, _) = made["strips"]
            for net, strip_x in ((source, source_x), (drain, drain_x)):
                track = tracks[(2 * index, net)]
                box(cell, "met1", strip_x - 0.13, track - 0.16, strip_x + 0.13, made["diff"][1] + 0.2)
                if net not in ("vss", "vdd"):
                    box(cell, "via", strip_x - 0.075, track - 0.075, strip_x + 0.075, track + 0.075)
            rail = made["rails"]["A"]
            centre = (rail[0] + rail[2]) / 2
            track = tracks[(2 * index + 1, gate)]
            box(cell, "met1", centre - 0.145, rail[1], centre + 0.145, track + 0.16)
            box(cell, "via", centre - 0.075, track - 0.075, centre + 0.075, track + 0.075)

        # Draw the tracks, and the risers across them
        for net, channels in terminals.items():
            riser = risers.get(net)
            for channel, points in channels.items():
                y = tracks[(channel, net)]
                if net in ("vss", "vdd"):
                    box(cell, "met2", riser - PAD / 2, y - 0.205, x + 0.1, y + 0.205)
                else:
                    ends = points + ([riser] if riser is not None else [])
                    box(cell, "met2", min(ends) - 0.2, y - TRACK / 2, max(ends) + 0.2, y + TRACK / 2)
                if riser is not None:
                    via_stack(cell, (riser - PAD / 2, y - TRACK / 2, riser + PAD / 2, y + TRACK / 2), "met2", "met3")
            if riser is not None:
                ys = [tracks[(channel, net)] for channel in channels]
                self.trunk_x[net] = riser
                self.reach[net] = (min(ys) - TRACK / 2, max(ys) + TRACK / 2)
                box(cell, "met3", riser - TRUNK / 2, self.reach[net][0], riser + TRUNK / 2, self.reach[net][1])

    def close(self):
        """Draw the well over the p row; returns the risers that reach the channel, by net."""
        box(self.cell, "nwell", self.left - 0.3, self.well, self.right + 0.7, self.top)
        return {self.net(role): self.x(role) for role in self.reach
                if self.exports is None or self.net(role) in self.exports}


def snap_to_free(x, taken):
    """The nearest x to a wanted one that keeps a riser's pitch from those taken."""
    for step in range(200):
        candidate = x + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1)
        if all(abs(candidate - other) >= 0.8 for other in taken):
            return candidate
    raise ValueError("snap_to_free: no room for a riser")


def channel(cell, columns, bottom, drops):
    """Join the columns' trunks on met2 tracks above them; returns the tracks' boxes by net.

    drops gives the x of the MIM plates' drops by net, which the tracks also reach.
    """
    order = ["vss", "vdd", "ndiode", "idiv", "biaslow"]
    stops = {net: [] for net in order}
    for column, trunks in columns:
        for net, x in trunks.items():
            if net in stops:
                stops[net].append((column, x))
    reach = {net: [x for _, x in stops[net]] + drops.get(net, []) for net in order}
    span = {net: (min(reach[net]) - 0.4, max(reach[net]) + 0.4) for net in order}
    tracks = {}
    y = bottom
    for net in order:
        width = SUPPLY_TRACK if net in ("vss", "vdd") else TRACK
        y += width / 2
        tracks[net] = box(cell, "met2", span[net][0], y - width / 2, span[net][1], y + width / 2)
        for column, x in stops[net]:
            column.extend(column_role(column, net), y + width / 2)
            via_stack(cell, (x - TRUNK / 2, y - width / 2, x + TRUNK / 2, y + width / 2), "met2", "met3")
        y += width / 2 + TRACK_PITCH - TRACK
    return tracks


def column_role(column, net):
    """The column's role name for a cell net."""
    for role, name in column.names.items():
        if name == net:
            return role
    return net


MIM_PLAN = [("Cbiashigh", "idiv", "vss"), ("Cclockp", "clkp", "clockp"),
            ("Cclockn", "clkn", "clockn"), ("Cbiaslow", "biaslow", "vss")]


def mim_drops(axis, busy):
    """Where each MIM lies and its plates drop to the channel: [(name, x, bottom drop, top drop)].

    The clock MIMs sit either side of the latches' axis. busy lists the x of every trunk in the
    channel, which the drops keep clear of.
    """
    step = MIM_SIDE + MIM_GAP
    corners = [axis - MIM_GAP / 2 - MIM_SIDE - step, axis - MIM_GAP / 2 - MIM_SIDE,
               axis + MIM_GAP / 2, axis + MIM_GAP / 2 + step]
    placed = []
    found = []
    for (name, _, _), x in zip(MIM_PLAN, corners):
        chosen = []
        position = x + 1.5
        while position < x + MIM_SIDE - 1.5 and len(chosen) < 2:
            if all(abs(position - other) > 1.0 for other in busy + placed + chosen):
                chosen.append(position)
                position += 2.0
            else:
                position += 0.1
        if len(chosen) < 2:
            raise ValueError(f"mim_drops: no room for the drops of {name}")
        placed += chosen
        found.append((name, x, *chosen))
    return found


def mims(cell, tracks, drops):
    """The four MIMs above the channel, with their plates taken down to the tracks."""
    top_track = max(area[3] for area in tracks.values())
    y = top_track + MIM_LIFT
    plates = {}
    for (name, top_net, bottom_net), (_, x, bottom_x, top_x) in zip(MIM_PLAN, drops):
        unit = devices.mim(cell, x, y, MIM_SIDE, MIM_SIDE)
        plates[name] = unit
        # Drop the bottom plate to its track on met3
        if bottom_net in tracks:
            track = tracks[bottom_net]
            box(cell, "met3", bottom_x - 0.3, track[1], bottom_x + 0.3, unit["bottom"][1] + 0.5)
            via_stack(cell, (bottom_x - 0.3, track[1], bottom_x + 0.3, track[3]), "met2", "met3")
        # Drop the top plate past the capm edge on met4, then to its track on met3
        if top_net in tracks:
            track = tracks[top_net]
            stack_y = y - 1.34 - 0.6
            box(cell, "met4", top_x - 0.5, stack_y - 0.3, top_x + 0.5, unit["top"][1] + 0.5)
            via_stack(cell, (top_x - 0.3, stack_y - 0.3, top_x + 0.3, stack_y + 0.3), "met3", "met4")
            box(cell, "met3", top_x - 0.3, track[1], top_x + 0.3, stack_y + 0.3)
            via_stack(cell, (top_x - 0.3, track[1], top_x + 0.3, track[3]), "met2", "met3")
    return plates


def links(cell, pairs):
    """Join pairs of trunks on met4, each where both trunks already run if it can.

    pairs lists (net, (column, role), (column, role)). A link that would cross another at the
    same height moves up or down a step.
    """
    drawn = []
    for net, *ends in pairs:
        xs = [column.x(role) for column, role in ends]
        low = max(column.reach[role][0] for column, role in ends) + 0.3
        high = min(column.reach[role][1] for column, role in ends) - 0.3
        middle = (low + high) / 2 if low <= high else (high + low) / 2
        x0, x1 = min(xs) - 0.3, max(xs) + 0.3
        for step in range(40):
            y = middle + (step + 1) // 2 * LINK_PITCH * (1 if step % 2 else -1)
            if all(abs(y - other) >= LINK_PITCH or x1 < left - 0.3 or x0 > right + 0.3
                   for other, left, right in drawn):
                break
        else:
            raise ValueError(f"links: no room for {net}")
        drawn.append((y, x0, x1))
        for (column, role), x in zip(ends, xs):
            column.extend(role, y + 0.3)
            column.extend(role, y - 0.3)
            via_stack(cell, (x - 0.3, y - 0.3, x + 0.3, y + 0.3), "met3", "met4")
        box(cell, "met4", x0, y - LINK / 2, x1, y + LINK / 2)


def build():
    library = gdstk.Library("slitone_divider", unit=1e-6, precision=5e-9)
    cell = library.new_cell("divider")

    # Bias resistors on the left
    bias = Column(cell, 0.0, BIAS_TRUNKS, BIAS_ROWS)

    # The master latch mirrors the slave about the axis between their trunk fields
    width = len(LATCH_TRUNKS) * TRUNK_PITCH + ROW_INSET + max(row_width(row) for row in LATCH_ROWS)
    axis = bias.right + COLUMN_GAP + width + FIELD_GAP / 2
    master = Column(cell, axis + FIELD_GAP / 2, LATCH_TRUNKS, LATCH_ROWS, LATCHES["master"],
                    LATCH_EXPORTS["master"], mirror=axis)
    slave = Column(cell, axis + FIELD_GAP / 2, LATCH_TRUNKS, LATCH_ROWS, LATCHES["slave"], LATCH_EXPORTS["slave"])

    # Converter and the TSPC stages on the right
    columns = [bias, master, slave]
    x = slave.right + COLUMN_GAP
    converter = Column(cell, x, CONVERTER_TRUNKS, CONVERTER_ROWS)
    columns.append(converter)
    x = converter.right + COLUMN_GAP
    # Both TSPC stages in one block, the first's out devices and the second's clock devices in the middle
    stages = [(tspc_devices(3.0, 3.0, 1.5, 6.0, FIRST_ORDER),
               {"clock": "half", "out": "quarter", "first": "quarterfirst", "second": "quartersecond",
                "foot": "quarterfoot", "drop": "quarterdrop", "stack": "quarterstack", "keep": "quarterkeep"}),
              (tspc_devices(1.5, 1.5, 0.75, 1.5, SECOND_ORDER),
               {"clock": "quarter", "out": "div8", "first": "eighthfirst", "second": "eighthsecond",
                "foot": "eighthfoot", "drop": "eighthdrop", "stack": "eighthstack", "keep": "eighthkeep"})]
    # The converter's inverter leads the rows, beside the stage that it clocks
    rows = [[("n", 2.0, 0.15, "half", "convout", "vss")], [("p", 6.0, 0.15, "half", "convout", "vdd")]]
    for stage, mapping in stages:
        for row, found in zip(rows, stage):
            row += [(kind, width, length, *(mapping.get(net, net) for net in nets))
                    for kind, width, length, *nets in found]
    tspc = Compact(cell, x, rows, {"convout", "div8"}, {"vss", "vdd"})
    columns.append(tspc)
    for column in columns:
        left, right = column.span()
        print(f"draw_divider: column from {left:.2f} to {right:.2f} um, {column.top:.2f} um tall")
    trunks = [(column, column.close()) for column in columns]
    top = max(column.top for column in columns)

    # Join the latches and the converter on met4, then the columns in the channel
    pairs = []
    for net in ("masterp", "mastern", "slavep", "slaven", "clockp", "clockn"):
        pairs.append((net, *[(column, column_role(column, net)) for column in (master, slave)]))
    for net in ("slavep", "slaven"):
        pairs.append((net, (slave, column_role(slave, net)), (converter, net)))
    pairs.append(("convout", (converter, "convout"), (tspc, "convout")))
    links(cell, pairs)
    clocks = [column.x("clock_a") for column in (master, slave)]
    busy = [x for _, found in trunks for x in found.values()] + clocks
    drops = mim_drops(axis, busy)
    reach = {}
    for (_, top_net, bottom_net), (_, _, bottom_x, top_x) in zip(MIM_PLAN, drops):
        reach.setdefault(bottom_net, []).append(bottom_x)
        reach.setdefault(top_net, []).append(top_x)
    tracks = channel(cell, trunks, top + 1.5, reach)
    plates = mims(cell, tracks, drops)

    # Take the clock trunks up into their MIMs' bottom plates
    for column, name in ((master, "Cclockp"), (slave, "Cclockn")):
        column.extend("clock_a", plates[name]["bottom"][1] + 0.5)

    # Label the ports
    label(cell, "vss", "met2", tracks["vss"])
    label(cell, "vdd", "met2", tracks["vdd"])
    for name, net in (("Cbiashigh", "idiv"), ("Cclockp", "clkp"), ("Cclockn", "clkn")):
        label(cell, net, "met4", plates[name]["top"])
    div8 = tspc.trunk_x["div8"]
    low, high = tspc.reach["div8"]
    label(cell, "div8", "met3", (div8 - TRUNK / 2, low, div8 + TRUNK / 2, high))

    # Write the cell and report its size
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"draw_divider: wrote {OUTPUT.relative_to(ROOT)}, {x1 - x0:.2f} x {y1 - y0:.2f} um, "
          f"{(x1 - x0) * (y1 - y0):.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(build())
