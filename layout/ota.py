#!/usr/bin/env python3
import math
import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "ip/ota.spice"
GDS = ROOT / "build/gds/ota.gds"

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Rows from top to bottom: devices, gate side, side of each non-rail bus
ROWS = [
    (("xm9", "xm10"), "top", {"drain": "bottom"}),
    (("xm7", "xm8"), "top", {"source": "top", "drain": "bottom"}),
    (("xm5", "xm6"), "top", {"source": "bottom", "drain": "top"}),
    (("xm3", "xm4"), "bottom", {"drain": "top"}),
    (("xm1", "xm2"), "bottom", {"source": "bottom", "drain": "top"}),
    (("xm0",), "bottom", {"drain": "top"}),
]
HOLDS = ("xclp", "xcln")

MAX_FINGER = 16.0   # wider schematic fingers are drawn as several
DUMMIES = 1         # at each end of a row
BREAK = 0.3         # diffusion gap where neighbouring fingers share no net
TRACK_START, TRACK_PITCH, BUS = 1.0, 0.6, 0.3
TAP = 0.41
ROW_GAP = 1.5
CAP_GAP = 2.4       # between the two sampling rows
CAP_MARGIN = 0.3    # met3 bottom plate around capm
UNIT_GAP = 1.2      # between sampling bottom plates; capm.2b asks 1.2 um from any other met3
DUMMY = 2.0         # met3 strip at each end of a sampling row
BOTTOM_BUS = 0.8
HOLD_GAP = 1.0      # between a hold capacitor and the rows beside it
RAIL = 1.0


def grid(value):
    return round(value * 200) / 200


def read_schematic(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(r"^\.subckt\s+ota\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    devices = {}
    for line in body[2].splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "xX":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        devices[words[0].lower()] = {"nets": nets[:-1], "model": nets[-1],
                                     **{key: float(values[key]) for key in ("w", "l", "nf") if key in values}}
    return body[1].split(), devices


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("ota")
        self.places = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1, y0, y1 = sorted((x0, x1)) + sorted((y0, y1))
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(
            db.Box(*(round(value * 200) * 5 for value in (x0, y0, x1, y1))))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        pitch = size + space
        across = [max(1, int((high - low + space) / pitch + 1e-6)) for low, high in ((x0, x1), (y0, y1))]
        start = [grid((low + high - count * pitch + space) / 2)
                 for (low, high), count in zip(((x0, x1), (y0, y1)), across)]
        for i in range(across[0]):
            for j in range(across[1]):
                x, y = start[0] + i * pitch, start[1] + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def via(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, net, layer, x, y):
        self.places.setdefault(net, (layer, x, y))

    def ring(self, x0, y0, x1, y1, implant, net):
        bands = [(x0 - TAP, y0 - TAP, x1 + TAP, y0), (x0 - TAP, y1, x1 + TAP, y1 + TAP),
                 (x0 - TAP, y0, x0, y1), (x1, y0, x1 + TAP, y1)]
        for band in bands:
            for layer in ("tap", "li", "met1"):
                self.box(layer, *band)
            self.box(implant, band[0] - 0.125, band[1] - 0.125, band[2] + 0.125, band[3] + 0.125)
        for left, bottom, right, top in bands:
            inset = 0.12 if right - left > top - bottom else 0.2
            for layer in ("licon", "mcon"):
                self.cuts(layer, left + 0.12, bottom + inset, right - 0.12, top - inset, 0.17, 0.34)
        self.place(net, "met1", x0 - TAP / 2, (y0 + y1) / 2)


# DEVICE ROWS

def finger_order(names, counts):
    if len(names) == 1:
        return [names[0]] * counts[names[0]]
    units = math.ceil(counts[names[0]] / 2)
    order = []
    for index in range(units):
        for name in (names if index % 2 == 0 else names[::-1]):
            order += [name] * min(2, counts[name] - 2 * index)
    return order


class Row:
    def __init__(self, devices, names, gate_side, sides):
        first = devices[names[0]]
        self.names, self.gate_side = names, gate_side
        self.pmos = "pfet" in first["model"]
        self.lvt = "lvt" in first["model"]
        self.rail = first["nets"][3]
        self.length = grid(first["l"])
        counts = {}
        for name in names:
            fingers = int(devices[name].get("nf", 1))
            counts[name] = fingers * math.ceil(devices[name]["w"] / fingers / MAX_FINGER)
        widths = {grid(devices[name]["w"] / counts[name]) for name in names}
        lengths = {grid(devices[name]["l"]) for name in names}
        if len(widths) > 1 or len(lengths) > 1 or len(set(counts.values())) > 1:
            raise SystemExit(f"{' and '.join(names)} share a row and must have one size")
        self.width = widths.pop()
        # Short gates get wider contacted diffusion, so gate and drain straps on met1 keep 0.14 um apart
        self.contacted = math.ceil(max(0.3, 0.84 - self.length) * 100 - 1e-6) / 100

        # Fingers, sharing diffusion where a net allows
        self.diffusions, self.gates, self.islands = [], [], []
        x, left = 0.0, None
        for name in [None] * DUMMIES + finger_order(names, counts) + [None] * DUMMIES:
            drain, gate, source, _ = devices[name]["nets"] if name else [self.rail] * 4
            if left in (source, drain):
                far = drain if left == source else source
            else:
                if left is not None:
                    self.islands[-1][1] = x
                    x += BREAK
                self.islands.append([x, None])
                self.diffusions.append((x + self.contacted / 2, source))
                x += self.contacted
                far = drain
            self.gates.append((x + self.length / 2, gate))
            x += self.length
            self.diffusions.append((x + self.contacted / 2, far))
            x += self.contacted
            left = far
        self.islands[-1][1] = x
        self.span = x

        # Buses: gate nets nearest the diffusion
        self.tracks = {"top": [], "bottom": []}
        owners = {}
        for role in ("gate", "source", "drain"):
            for index, name in enumerate(names):
                drain, gate, source, _ = devices[name]["nets"]
                net = {"gate": gate, "source": source, "drain": drain}[role]
                if net == self.rail:
                    continue
                side = gate_side if role == "gate" else sides[role]
                if net not in self.tracks[side]:
                    self.tracks[side].append(net)
                owners.setdefault(net, set()).add(index)
        self.hand = {net: 0 if len(owner) == 2 or len(names) == 1 else (-1, 1)[owner.pop()]
                     for net, owner in owners.items()}
        self.reach = {side: TRACK_START + TRACK_PITCH * len(nets) + 0.3 for side, nets in self.tracks.items()}
        self.inner = (-0.9, self.span + 0.9)
        self.above = self.width + self.reach["top"] + TAP
        self.below = self.reach["bottom"] + TAP
        self.half = self.span / 2 + 0.9 + TAP

    def edge(self, side):
        return (self.width, 1) if side == "top" else (0.0, -1)

    def track(self, net):
        for side, nets in self.tracks.items():
            if net in nets:
                edge, direction = self.edge(side)
                return self.y + edge + direction * (TRACK_START + TRACK_PITCH * nets.index(net))
        return None

    def draw(self, canvas, y):
        self.x, self.y = grid(-self.span / 2), grid(y)
        x0, y0, w, length = self.x, self.y, self.width, self.length
        gate_edge, gate_direction = self.edge(self.gate_side)

        def target(net, side):
            edge, direction = self.edge(side)
            if net == self.rail:
                return y0 + edge + direction * (self.reach[side] + TAP / 2), None
            spot = self.track(net)
            return spot + direction * 0.16, spot

        # Diffusion, implants and threshold
        for start, end in self.islands:
            canvas.box("diff", x0 + start, y0, x0 + end, y0 + w)
        canvas.box("psdm" if self.pmos else "nsdm", x0 - 0.125, y0 - 0.125, x0 + self.span + 0.125, y0 + w + 0.125)
        if self.lvt:
            canvas.box("lvtn", x0 - 0.18, y0 - 0.18, x0 + self.span + 0.18, y0 + w + 0.18)

        # Sources and drains
        for offset, net in self.diffusions:
            x = x0 + offset
            canvas.cuts("licon", x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06, 0.17, 0.17)
            canvas.cuts("mcon", x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06, 0.17, 0.19)
            canvas.box("li", x - 0.085, y0 - 0.02, x + 0.085, y0 + w + 0.02)
            side = self.gate_side if net == self.rail else next(s for s, nets in self.tracks.items() if net in nets)
            end, spot = target(net, side)
            canvas.box("met1", x - 0.13, y0 + w - self.edge(side)[0], x + 0.13, end)
            if spot is not None:
                canvas.via("via1", x, spot, 0.15)

        # Gates with their contact heads
        head = y0 + gate_edge + gate_direction * 0.335
        for offset, net in self.gates:
            x = x0 + offset
            far = y0 + w - gate_edge - gate_direction * 0.15
            canvas.box("poly", x - length / 2, far, x + length / 2, y0 + gate_edge + gate_direction * 0.5)
            canvas.box("poly", x - 0.135, head - gate_direction * 0.165, x + 0.135, head + gate_direction * 0.165)
            canvas.via("licon", x, head, 0.17)
            canvas.via("mcon", x, head, 0.17)
            canvas.box("li", x - 0.085, head - 0.185, x + 0.085, head + 0.185)
            end, spot = target(net, self.gate_side)
            canvas.box("met1", x - 0.13, head - gate_direction * 0.145, x + 0.13, end)
            if spot is not None:
                canvas.via("via1", x, spot, 0.15)
        first, last = self.gates[0][0], self.gates[-1][0]
        canvas.box("npc", x0 + first - 0.2, head - 0.185, x0 + last + 0.2, head + 0.185)

        # Buses
        left, right = x0 + self.inner[0] + 0.4, x0 + self.inner[1] - 0.4
        for nets in self.tracks.values():
            for net in nets:
                spot = self.track(net)
                canvas.box("met2", left, spot - BUS / 2, right, spot + BUS / 2)
                canvas.place(net, "met2", right - 0.3 if self.hand[net] > 0 else left + 0.3, spot)

        # Guard ring
        ring = (x0 + self.inner[0], y0 - self.reach["bottom"], x0 + self.inner[1], y0 + w + self.reach["top"])
        canvas.ring(*ring, "nsdm" if self.pmos else "psdm", self.rail)
        if self.pmos:
            canvas.box("nwell", ring[0] - TAP - 0.18, ring[1] - TAP - 0.18, ring[2] + TAP + 0.18, ring[3] + TAP + 0.18)


# CAPACITORS

def draw_plate(canvas, x, y, w, l):
    # c0 is the capm plate, reached from met4 through via3; the met3 bottom plate faces the substrate
    canvas.box("capm", x - w / 2, y, x + w / 2, y + l)
    canvas.box("met3", x - w / 2 - CAP_MARGIN, y - CAP_MARGIN, x + w / 2 + CAP_MARGIN, y + l + CAP_MARGIN)
    canvas.box("met4", x - w / 2, y, x + w / 2, y + l)
    canvas.cuts("via3", x - w / 2 + 0.3, y + 0.3, x + w / 2 - 0.3, y + l - 0.3, 0.2, 0.6)


def draw_cap(canvas, x, top, w, l, plate, bottom):
    y = top - CAP_MARGIN - l
    draw_plate(canvas, x, y, w, l)
    canvas.box("met3", x - 1, y - CAP_MARGIN - 1.5, x + 1, y - CAP_MARGIN)
    canvas.place(bottom, "met3", x, y - CAP_MARGIN - 0.75)
    canvas.place(plate, "met4", x, y + l / 2)


def sampling_rows(devices):
    """Units of each sampling row in schematic order, keyed by their top plate net."""
    sides = {}
    for name, device in devices.items():
        if "cap_mim" in device["model"] and name not in HOLDS:
            sides.setdefault(device["nets"][0], []).append(name)
    for plate, names in sides.items():
        bottoms = [devices[name]["nets"][1] for name in names]
        sizes = {(devices[name]["w"], devices[name]["l"]) for name in names}
        if bottoms != bottoms[::-1] or len(sizes) > 1:
            raise SystemExit(f"units on {plate} must share one size and mirror about their centre")
    return sides


def bottom_via(canvas, x, y):
    canvas.cuts("via2", x - 0.9, y - BOTTOM_BUS / 2 + 0.1, x + 0.9, y + BOTTOM_BUS / 2 - 0.1, 0.2, 0.2)


def cap_place(cap, rows):
    """Plate nets, the row whose bus the top plate joins, its side, and the grid size."""
    plate, base = cap["nets"]
    owner = next(row for row in rows if row.track(plate) is not None)
    return plate, base, owner, owner.hand[plate], grid(cap["w"]), grid(cap["l"])


def jumper(canvas, x, y0, y1):
    canvas.box("met3", x - 0.2, min(y0, y1) - 0.2, x + 0.2, max(y0, y1) + 0.2)
    for y in (y0, y1):
        canvas.via("via2", x, y, 0.2)


def main():
    ports, devices = read_schematic(SCHEMATIC)
    canvas = Canvas()
    rows = [Row(devices, *spec) for spec in ROWS]

    # Rows stacked downwards
    y = 0.0
    for row in rows:
        row.draw(canvas, y - row.above)
        y = row.y - row.below - ROW_GAP

    # Neighbouring rows on one rail
    for upper, lower in zip(rows, rows[1:]):
        if upper.rail != lower.rail:
            continue
        half = min(upper.half, lower.half)
        canvas.box("met1", -half, lower.y + lower.width + lower.reach["top"], half, upper.y - upper.reach["bottom"])
        if upper.pmos:
            canvas.box("nwell", -half - 0.18, lower.y + lower.width + lower.reach["top"], half + 0.18,
                       upper.y - upper.reach["bottom"])

    # Ground straps past the wells
    grounded = [row for row in rows if not row.pmos]
    reach = max(row.half for row in rows) + 1.5
    middle = [row.y + (row.width + row.reach["top"] - row.reach["bottom"]) / 2 for row in grounded]
    for side in (-1, 1):
        canvas.box("met1", side * reach, min(middle) - RAIL / 2, side * (reach + RAIL), max(middle) + RAIL / 2)
        for row, height in zip(grounded, middle):
            canvas.box("met1", side * (row.half - TAP), height - RAIL / 2, side * reach, height + RAIL / 2)

    # Jumpers between rows, on met3
    nets = {net for row in rows for net in row.hand}
    for net in sorted(nets):
        holders = [index for index, row in enumerate(rows) if net in row.hand]
        if len(holders) < 2:
            continue
        hand = rows[holders[0]].hand[net]
        half = min(row.span / 2 for row in rows[holders[0]:holders[-1] + 1])
        for upper, lower in zip(holders, holders[1:]):
            jumper(canvas, grid(hand * half / 2), rows[upper].track(net), rows[lower].track(net))

    # Sampling units under the input pair, one row a side, A B B A from the middle out
    bottom = rows[-1]
    plate_top = bottom.y - bottom.below - CAP_GAP
    for plate, names in sampling_rows(devices).items():
        owner = next(row for row in rows if row.track(plate) is not None)
        hand = owner.hand[plate]
        w, l = grid(devices[names[0]]["w"]), grid(devices[names[0]]["l"])
        pitch = w + 2 * CAP_MARGIN + UNIT_GAP
        first = CAP_GAP / 2 + DUMMY + UNIT_GAP + CAP_MARGIN + w / 2
        centres = [hand * grid(first + index * pitch) for index in range(len(names))]
        y = plate_top - CAP_MARGIN - l
        nets = list(dict.fromkeys(devices[name]["nets"][1] for name in names))
        buses = {net: grid(y - CAP_MARGIN - 1.0 - index * 2 * BOTTOM_BUS) for index, net in enumerate(nets)}
        foot = min(buses.values()) - BOTTOM_BUS / 2 - 0.2
        strap = plate_top + 1.0

        # Units with their bottom plate tabs across every bottom bus
        for name, x in zip(names, centres):
            draw_plate(canvas, x, y, w, l)
            canvas.box("met3", x - 1, y - CAP_MARGIN, x + 1, foot)
            canvas.box("met4", x - 0.5, y + l, x + 0.5, strap)
            bottom_via(canvas, x, buses[devices[name]["nets"][1]])

        # End strips on the outer units' bottom plate
        # Each top plate then faces one Cs1 and one Cs2 plate edge, so fringe adds alike to both.
        edges = (centres[0] - hand * (w / 2 + CAP_MARGIN), centres[-1] + hand * (w / 2 + CAP_MARGIN))
        ends = (edges[0] - hand * (UNIT_GAP + DUMMY / 2), edges[1] + hand * (UNIT_GAP + DUMMY / 2))
        for x in ends:
            canvas.box("met3", x - DUMMY / 2, plate_top, x + DUMMY / 2, foot)
            bottom_via(canvas, x, buses[nets[0]])

        # Bottom buses of one length, labelled at the outer end
        low, high = sorted(ends)
        for net, level in buses.items():
            canvas.box("met2", low - DUMMY / 2, level - BOTTOM_BUS / 2, high + DUMMY / 2, level + BOTTOM_BUS / 2)
            canvas.place(net, "met2", ends[1] + hand * (DUMMY / 2 - 0.5), level)

        # Top plate bus on met4, up to the gate bus
        # The bus runs along the whole top edge of every bottom plate, so its fringe adds alike to each unit.
        x = grid(hand * owner.span / 4)
        spot = owner.track(plate)
        reach = sorted((x, *edges))
        canvas.box("met4", reach[0], strap - 0.3, reach[-1], strap + 0.3)
        canvas.box("met4", x - 0.3, strap - 0.3, x + 0.3, spot + 0.3)
        canvas.box("met3", x - 0.3, spot - 0.3, x + 0.3, spot + 0.3)
        canvas.via("via3", x, spot, 0.2)
        canvas.via("via2", x, spot, 0.2)

    # Hold capacitors beside the output buses
    for name in HOLDS:
        plate, base, owner, hand, w, l = cap_place(devices[name], rows)
        low, high = sorted(owner.track(net) for net in (plate, base))
        bottom = low - 0.3  # foot of the bottom plate tab, which spans both buses
        top = bottom + 1.5 + 2 * CAP_MARGIN + l
        beside = [row.half for row in rows if row.y - row.below < top and row.y + row.above > bottom]
        inner = max(beside) + HOLD_GAP
        centre = hand * grid(inner + CAP_MARGIN + w / 2)
        draw_cap(canvas, centre, top, w, l, plate, base)
        canvas.via("via2", centre, owner.track(base), 0.2)

        # Top plate strap on met4, down to its own bus beside the row
        # Both straps and landings cover both buses, so the two outputs carry mirrored metal.
        x = hand * grid(inner - 1.5)
        plate_bottom = top - CAP_MARGIN - l
        edge = hand * (inner + CAP_MARGIN + 1)
        canvas.box("met4", x - 0.3, low - 0.3, x + 0.3, plate_bottom + 0.8)
        canvas.box("met4", x, plate_bottom + 0.2, edge, plate_bottom + 0.8)
        canvas.box("met3", x - 0.3, low - 0.3, x + 0.3, high + 0.3)
        canvas.via("via3", x, owner.track(plate), 0.2)
        canvas.via("via2", x, owner.track(plate), 0.2)
        for net, end in ((plate, x), (base, centre)):
            spot = owner.track(net)
            canvas.box("met2", 0, spot - BUS / 2, end + hand * 0.3, spot + BUS / 2)

    # Port labels
    for port in ports:
        if port not in canvas.places:
            raise SystemExit(f"port {port} has no metal to carry its label")
        layer, x, y = canvas.places[port]
        canvas.cell.shapes(canvas.layout.layer(*TEXT[layer])).insert(db.DText(port, x, y))

    GDS.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(GDS))
    box = canvas.cell.dbbox()
    print(f"{GDS.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
