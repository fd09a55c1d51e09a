"""Device helpers and the sheet writer behind the leaf cells' xschem schematics."""
import textwrap
from pathlib import Path

# terminal offsets of the kit symbols at rotation 0
TERMINALS = {
    "sg13g2_pr/sg13_hv_nmos.sym": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13g2_pr/sg13_hv_pmos.sym": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "sg13g2_pr/rppd.sym": {"P": (0, -30), "M": (0, 30)},
    "sg13g2_pr/cap_cmim.sym": {"c0": (0, -30), "c1": (0, 30)},
    "sg13g2_pr/cap_cpara.sym": {"c0": (0, -30), "c1": (0, 30)},
    "sg13g2_pr/dantenna.sym": {"d1": (0, -30), "d0": (0, 30)},
}

PIN_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


def nmos(name, d, g, s, b, w, l, ng=1, why=""):
    return ("sg13g2_pr/sg13_hv_nmos.sym", dict(name=name, l=l, w=w, ng=ng, m=1,
            model="sg13_hv_nmos", spiceprefix="X"), dict(D=d, G=g, S=s, B=b), why)


def pmos(name, d, g, s, b, w, l, ng=1, why=""):
    return ("sg13g2_pr/sg13_hv_pmos.sym", dict(name=name, l=l, w=w, ng=ng, m=1,
            model="sg13_hv_pmos", spiceprefix="X"), dict(D=d, G=g, S=s, B=b), why)


def _microns(value):
    return float(value.rstrip("u")) * 1e-6


def rppd(name, p, m, w, l, body="AVSS", why=""):
    # body names the substrate net, since sub! would float inside a subcircuit
    # value is only shown: it is the kit symbol's own formula at b = 0, which xschem cannot
    # evaluate on sizes written as 0.5u, and the netlist does not use it
    ohm = 70e-6 / _microns(w) + 260.0 * _microns(l) / (_microns(w) + 6e-9)
    return ("sg13g2_pr/rppd.sym", dict(name=name, w=w, l=l, model="rppd", body=body,
            spiceprefix="X", b=0, m=1, value=f"{ohm / 1e3:.3g}k"), dict(P=p, M=m), why)


def chain(prefix, top, bottom, units, w, l, body="AVSS", why="", net=None):
    """Equal rppd units in series from top to bottom, one instance each (RPREFIXk)."""
    inner = net or prefix.lower()
    nets = [top] + [f"{inner}_{k}" for k in range(1, units)] + [bottom]
    return [rppd(f"R{prefix}{k}", nets[k], nets[k + 1], w, l, body=body, why=why) for k in range(units)]


def cmim(name, top, bottom, w, l, why=""):
    return ("sg13g2_pr/cap_cmim.sym", dict(name=name, model="cap_cmim", w=w, l=l, m=1,
            spiceprefix="X"), dict(c0=top, c1=bottom), why)


# N-well to substrate junction of the kit's ddnwpsub at xd = 0: area, edge and corner parts
WELL_AREA = (70.13e-18, 0.3357, 0.3874)        # F/um2, vj, mj
WELL_EDGE = (471.3e-18, 0.6372, 0.2843)        # F/um, php, mjsw
WELL_CORNER = (389.8e-18 * 14.4, 0.5100, 0.3029)


def well_capacitance(w, l, volts):
    """Junction capacitance of a w x l um well at a reverse bias of volts."""
    def part(scale, built_in, grading):
        return scale * (1 + volts / built_in) ** -grading
    return (part(WELL_AREA[0] * w * l, *WELL_AREA[1:]) + part(WELL_EDGE[0] * 2 * (w + l), *WELL_EDGE[1:])
            + part(*WELL_CORNER))


def well_junction(name, well, w, l, volts=2.0, substrate="AVSS", why=""):
    """Junction of a well that moves with a signal, as its capacitance at the well's reverse bias.

    The kit's ddnwpsub is not a device that the sign-off netlist reader takes, and the isolbox
    that carries it stopped transient runs in its shorted inner junction, so the junction is a
    cparasitic of the ddnwpsub capacitance at the bias the well idles at.
    """
    farad = well_capacitance(float(w.rstrip("u")), float(l.rstrip("u")), volts)
    return ("sg13g2_pr/cap_cpara.sym", dict(name=name, model="cparasitic", C=f"{farad * 1e15:.1f}f",
            spiceprefix="X"), dict(c0=well, c1=substrate), why)


def wire_load(name, net, farad, ground="AVSS"):
    """Estimated wire capacitance of a net, with the kit's cparasitic."""
    return ("sg13g2_pr/cap_cpara.sym", dict(name=name, model="cparasitic", C=farad,
            spiceprefix="X"), dict(c0=net, c1=ground), "wire load estimate")


def _attributes(values):
    return " ".join(f"{key}={value}" for key, value in values.items())


def _turn(offset, rot, flip):
    """A symbol's pin offset after xschem's flip (about x = 0) and rotation by rot quarter turns."""
    dx, dy = offset
    if flip:
        dx = -dx
    return [(dx, dy), (-dy, dx), (-dx, -dy), (dy, -dx)][rot]


def _on(point, segment):
    x, y = point
    x1, y1, x2, y2 = segment
    if x1 == x2:
        return x == x1 and min(y1, y2) <= y <= max(y1, y2)
    return y == y1 and min(x1, x2) <= x <= max(x1, x2)


class Sheet:
    """Devices placed by hand, wires between named terminals, labels where no wire goes.

    A terminal is named DEVICE.PIN (MPB.D). Every group of terminals that the wires join
    must carry one net, as xschem will join them: points that meet, a point on a wire and a
    wire ending on another. A group with no label or pin of its own gets a label on a free
    spot of its wires, or on its first terminal, so an unwired terminal is joined by name.
    """

    def __init__(self, ports):
        self.ports = ports
        self.instances = []
        self.centres = {}
        self.terminals = {}
        self.wires = []
        self.labels = []
        self.pins = []
        self.notes = []

    # placement
    def add(self, device, x, y, rot=0, flip=0, note=None):
        symbol, attributes, nets, why = device
        name = attributes["name"]
        self.instances.append((symbol, attributes, x, y, rot, flip))
        self.centres[name] = (x, y)
        for terminal, offset in TERMINALS[symbol].items():
            dx, dy = _turn(offset, rot, flip)
            self.terminals[f"{name}.{terminal}"] = (x + dx, y + dy, nets[terminal])
        if why and note is not False:
            dx, dy = note or ((-30, 36) if flip else (30, 36))
            self.note(why, x + dx, y + dy, right=bool(flip) and note is None)
        return name

    def column(self, units, x, y, rows=None, spacing=160, note=(95, -25), upward=False):
        """Resistor units in series, pin to pin down a column and back up the next."""
        rows = rows or len(units)
        for index, unit in enumerate(units):
            column, row = divmod(index, rows)
            rising = (column + upward) % 2
            unit_y = y + (rows - 1 - row if rising else row) * 60
            self.add(unit, x + column * spacing, unit_y, rot=2 if rising else 0, flip=rising,
                     note=note if index == 0 else False)
            if row == 0 and column:
                previous = units[index - 1][1]["name"]
                self.wire(f"{previous}.M", f"{unit[1]['name']}.P")

    def string(self, x, parts, top=None, bottom=None):
        """Devices hung one under another with their channel on the line x, each at its own height.

        A part is a device or a list of resistor units (placed down from its height), and each
        one's lower terminal is wired to the next one's upper terminal. top and bottom are the
        heights of the rails that the string's ends are wired to.
        """
        ends = []
        for part, y in parts:
            if isinstance(part, list):
                self.column(part, x, y)
                ends.append((f"{part[0][1]['name']}.P", f"{part[-1][1]['name']}.M"))
                continue
            symbol, attributes = part[0], part[1]
            name = attributes["name"]
            if symbol.endswith("nmos.sym"):
                self.add(part, x - 20, y)
                ends.append((f"{name}.D", f"{name}.S"))
            elif symbol.endswith("pmos.sym"):
                self.add(part, x - 20, y)
                ends.append((f"{name}.S", f"{name}.D"))
            else:
                self.add(part, x, y)
                upper, lower = TERMINALS[symbol]
                ends.append((f"{name}.{upper}", f"{name}.{lower}"))
        for (_, lower), (upper, _) in zip(ends, ends[1:]):
            if self.at(lower) != self.at(upper):
                self.wire(lower, upper)
        if top is not None:
            self.wire(ends[0][0], (x, top))
        if bottom is not None:
            self.wire(ends[-1][1], (x, bottom))

    def diode(self, name):
        """Gate to drain, turning 15 past the drain pin on the side away from the channel."""
        gate_x, gate_y = self.at(f"{name}.G")
        drain_x, drain_y = self.at(f"{name}.D")
        turn = drain_y + (15 if drain_y > gate_y else -15)
        self.wire(f"{name}.D", (drain_x, turn))
        self.wire(f"{name}.G", (gate_x, turn), (drain_x, turn))

    # geometry
    def at(self, point, dx=0, dy=0):
        if isinstance(point, str):
            x, y, _ = self.terminals[point]
        else:
            x, y = point
        return (x + dx, y + dy)

    def x(self, point):
        return self.at(point)[0]

    def y(self, point):
        return self.at(point)[1]

    def net(self, terminal):
        return self.terminals[terminal][2]

    # drawing
    def wire(self, *points, route="hv"):
        """Joins the points in order, turning once between two that share no coordinate."""
        corners = [self.at(points[0])]
        for point in points[1:]:
            x, y = self.at(point)
            last_x, last_y = corners[-1]
            if x != last_x and y != last_y:
                corners.append((x, last_y) if route == "hv" else (last_x, y))
            corners.append((x, y))
        for (x1, y1), (x2, y2) in zip(corners, corners[1:]):
            if (x1, y1) != (x2, y2):
                self.wires.append((x1, y1, x2, y2))

    def bulks(self, names, rail_y):
        """Bulks on a line 10 outside their pins, run to the rail at rail_y, as the kit's cells draw them."""
        side = 10 if self.x(f"{names[0]}.B") > self.centres[names[0]][0] else -10
        x = self.x(f"{names[0]}.B") + side
        for name in names:
            self.wire(f"{name}.B", (x, self.y(f"{name}.B")))
        ys = [self.y(f"{name}.B") for name in names] + [rail_y]
        self.wire((x, min(ys)), (x, max(ys)))

    def loads(self, devices, x, y, spacing=150, ground="AVSS"):
        """Wire-load capacitors in a row, each labelled with its net, on a line to ground."""
        for index, device in enumerate(devices):
            self.add(device, x + index * spacing, y, note=(0, 50) if index == 0 else False)
        self.wire((x - 60, y + 30), (x + (len(devices) - 1) * spacing, y + 30))
        self.label((x - 60, y + 30), ground, right=False)

    def label(self, point, net=None, right=True):
        x, y = self.at(point)
        self.labels.append((x, y, net or self.net(point), int(right)))

    def pin(self, net, direction, point, left=False):
        x, y = self.at(point)
        self.pins.append((net, direction, x, y, int(left and direction == "inout")))

    def note(self, text, x, y, right=False, size=0.18, width=30):
        self.notes.append(("\n".join(textwrap.wrap(text, width)), x, y, int(right), size))

    # connectivity as xschem sees it: coincident points, points on a wire, wire ends on a wire
    def _groups(self):
        points = {}
        for reference, (x, y, net) in self.terminals.items():
            points.setdefault((x, y), []).append(("terminal", reference, net))
        for x, y, net, _ in self.labels:
            points.setdefault((x, y), []).append(("label", None, net))
        for net, _, x, y, _ in self.pins:
            points.setdefault((x, y), []).append(("pin", None, net))
        for x1, y1, x2, y2 in self.wires:
            points.setdefault((x1, y1), [])
            points.setdefault((x2, y2), [])
        parent = {}

        def find(key):
            while parent.setdefault(key, key) != key:
                parent[key] = parent[parent[key]]
                key = parent[key]
            return key

        for index, segment in enumerate(self.wires):
            for point in points:
                if _on(point, segment):
                    parent[find(("point", point))] = find(("wire", index))
        groups = {}
        for point, items in points.items():
            groups.setdefault(find(("point", point)), []).append((point, items))
        return groups

    def _check_and_label(self):
        groups = self._groups()
        dangling = [point for root, members in groups.items() for point, items in members
                    if not items and len(members) == 1]
        if dangling:
            raise ValueError(f"wire ends on nothing at {dangling}")
        order = {reference: index for index, reference in enumerate(self.terminals)}
        for members in groups.values():
            items = [item for _, found in members for item in found]
            nets = {net for _, _, net in items}
            if len(nets) > 1:
                where = sorted(reference or kind for kind, reference, _ in items)
                raise ValueError(f"nets {sorted(nets)} joined: {where}")
            if not items or any(kind != "terminal" for kind, _, _ in items):
                continue
            spot = self._free_spot({point for point, _ in members})
            if spot:
                self.label(spot, nets.pop())
                continue
            first = min((reference for _, reference, _ in items), key=order.get)
            # a junction of pins (a unit on a source) is labelled on its left, clear of the sizes
            self.label(first, right=len(items) == 1 and self._points_right(first))

    def _free_spot(self, points):
        """A point on one of the group's own wires, clear of every other wire and pin, for its label."""
        own = [segment for segment in self.wires
               if any(_on(point, segment) for point in points)]
        own.sort(key=lambda s: (s[0] != s[2], -abs(s[1] - s[3]) - abs(s[0] - s[2])))
        taken = {(x, y) for x, y, _ in self.terminals.values()} | {(x, y) for x, y, _, _ in self.labels}
        for x1, y1, x2, y2 in own:
            for share in (0.5, 0.35, 0.65):
                spot = (round((x1 + (x2 - x1) * share) / 10) * 10, round((y1 + (y2 - y1) * share) / 10) * 10)
                if spot in taken or not _on(spot, (x1, y1, x2, y2)):
                    continue
                if all(not _on(spot, segment) for segment in self.wires if segment not in own):
                    return spot
        return None

    def _points_right(self, terminal):
        return self.terminals[terminal][0] > self.centres[terminal.split(".")[0]][0]

    def write(self, path, title):
        self._check_and_label()
        xs = [x for *_, x, y, _, _ in self.instances] + [pin[2] for pin in self.pins]
        ys = [y for *_, x, y, _, _ in self.instances] + [pin[3] for pin in self.pins]
        left, top = min(xs) - 100, min(ys) - 200
        lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        lines.append(f"T {{{title}}} {left} {top - 100} 0 0 0.6 0.6 {{}}")
        lines.append("T {Generated by " + Path(path).with_suffix(".py").name
                     + ". Do not edit.} " + f"{left} {top - 50} 0 0 0.3 0.3 {{}}")
        # xschem orders the .subckt line by the pins' order in the file
        if sorted(pin[0] for pin in self.pins) != sorted(self.ports):
            raise ValueError(f"pins {[pin[0] for pin in self.pins]} against ports {self.ports}")
        self.pins.sort(key=lambda pin: self.ports.index(pin[0]))
        for index, (net, direction, x, y, flip) in enumerate(self.pins):
            lines.append(f"C {{{PIN_SYMBOL[direction]}}} {x} {y} 0 {flip} {{name=p{index} lab={net}}}")
        for symbol, attributes, x, y, rot, flip in self.instances:
            lines.append(f"C {{{symbol}}} {x} {y} {rot} {flip} {{{_attributes(attributes)}}}")
        for x1, y1, x2, y2 in self.wires:
            lines.append(f"N {x1} {y1} {x2} {y2} {{}}")
        for index, (x, y, net, right) in enumerate(self.labels):
            lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {right} {{name=l{index} lab={net}}}")
        for text, x, y, right, size in self.notes:
            lines.append(f"T {{{text}}} {x} {y} 0 {right} {size} {size} {{}}")
        Path(path).write_text("\n".join(lines) + "\n")
