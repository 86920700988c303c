import itertools
import math
from dataclasses import dataclass

import klayout.db as db

from . import template as t
from .rows import Dimensions, contacted_nets, lay, nm


RAILS = ((0, "VSS"), (t.HALF, "VDD"), (t.HEIGHT, "VSS"))


class ChannelError(ValueError):
    pass


@dataclass
class Plan:
    name: str
    sites: int
    rows: dict
    columns: dict
    stripes: dict
    tracks: dict
    widths: dict
    devices: dict
    inputs: list
    output: str
    jogs: dict
    arrangement: str = "split"
    geometry: object = None

    @property
    def width(self):
        return self.sites * nm(t.SITE_WIDTH)


def _grid(column):
    return nm(t.pin_x(column))


def _jog_cost(fixed, channel, poly_gap):
    """Jog length of one poly level, or None where adjacent jogs come closer than poly_gap."""
    spans = [(min(row_x, channel_x), max(row_x, channel_x))
             for row_x, channel_x in zip(fixed, channel)]
    for (_, high), (low, _) in zip(spans, spans[1:]):
        if low - high < poly_gap:
            return None
    return sum(high - low for low, high in spans)


@dataclass
class Channel:
    """Poly geometry of the lower channel in nm: jog levels nearest the row first."""
    half: int
    pad: int
    pad_half: int
    poly_bottom: int
    top: int
    levels: dict

    @classmethod
    def of(cls, widths, gate_length, top=t.HALF):
        half = gate_length // 2
        pad_half = nm(t.CONT_SIZE / 2 + t.CONT_POLY_ENCLOSURE)
        pad = nm(t.track_y(t.CONTACT_TRACK))
        pitch = gate_length + nm(t.POLY_SPACE)
        space = nm(t.POLY_SPACE)
        nmos_level = nm(t.NMOS_BOTTOM + widths["n"] + t.POLY_ENDCAP) + half
        pmos_level = nm(t.PMOS_TOP - widths["p"] - t.POLY_ENDCAP) - half

        # a jog nearer its own pad than Gat.b would leave a notch, so it runs through the pad
        if nmos_level + half + space > pad - pad_half:
            nmos_level = pad
        if pmos_level - half - space < pad + pad_half:
            pmos_level = pad
        levels = {"n": [nmos_level], "p": [pmos_level]}
        if nmos_level + pitch + half + space <= pad - pad_half:
            levels["n"].append(nmos_level + pitch)
        if pmos_level - pitch - half - space >= pad + pad_half:
            levels["p"].append(pmos_level - pitch)
        return cls(half, pad, pad_half, nm(t.NMOS_BOTTOM - t.POLY_ENDCAP), nm(top), levels)

    def clear(self, kind):
        """True when the row's own jog level keeps Gat.b from every pad, so that jogs that
        keep apart from each other keep apart from the pads too."""
        space = nm(t.POLY_SPACE)
        if kind == "n":
            return self.levels["n"][0] + self.half + space <= self.pad - self.pad_half
        return self.levels["p"][0] - self.half - space >= self.pad + self.pad_half

    def jog_half(self, y):
        """Half height of a jog: a jog through the pad is as tall as the pad, so that the pad,
        the jog and the gate's own column leave no notch."""
        return self.pad_half if y == self.pad else self.half

    def rects(self, kind, fixed, channel, level):
        half = self.half
        y = self.levels[kind][level]
        pad = (channel - self.pad_half, self.pad - self.pad_half,
               channel + self.pad_half, self.pad + self.pad_half)
        jog = (min(fixed, channel) - half, y - self.jog_half(y), max(fixed, channel) + half,
               y + self.jog_half(y))
        if kind == "n":
            return [(fixed - half, self.poly_bottom, fixed + half, y + half), jog,
                    (channel - half, y - half, channel + half, self.pad), pad]
        return [(channel - half, self.pad, channel + half, y + half), jog,
                (fixed - half, y - half, fixed + half, self.top), pad]


def _apart(first, second, space):
    for one in first:
        for other in second:
            gap_x = max(0, other[0] - one[2], one[0] - other[2])
            gap_y = max(0, other[1] - one[3], one[1] - other[3])
            if gap_x * gap_x + gap_y * gap_y < space * space:
                return False
    return True


def _levels(kind, fixed, channel, geometry):
    """Jog level of each column, the row's own level first, or None."""
    space = nm(t.POLY_SPACE)
    chosen = []

    def place(index):
        if index == len(fixed):
            return True
        for level in range(len(geometry.levels[kind])):
            mine = geometry.rects(kind, fixed[index], channel[index], level)
            if all(_apart(mine, geometry.rects(kind, fixed[earlier], channel[earlier],
                                               chosen[earlier]), space)
                   for earlier in range(index)):
                chosen.append(level)
                if place(index + 1):
                    return True
                chosen.pop()
        return False

    return list(chosen) if place(0) else None


def _best_shift(kind, relative, lowest, highest, channel, geometry):
    """Least jog length over the row's shifts, with the jog level of each column."""
    poly_gap = 2 * geometry.half + nm(t.POLY_SPACE)
    candidates = []
    for shift in range(lowest, highest + 1, 5):
        fixed = [x + shift for x in relative]
        length = sum(abs(row_x - channel_x) for row_x, channel_x in zip(fixed, channel))
        candidates.append((length, shift, fixed))
    for cost, shift, fixed in sorted(candidates):
        if geometry.clear(kind) and _jog_cost(fixed, channel, poly_gap) is not None:
            return cost, shift, [0] * len(fixed)
        levels = _levels(kind, fixed, channel, geometry)
        if levels is not None:
            return cost, shift, levels
    return None


def _single_row_nets(row, skip):
    nets = {}
    for node in row.nodes:
        if node.contacted and node.net not in skip:
            nets.setdefault(node.net, []).append(node.x)
    return {net: positions for net, positions in nets.items() if len(positions) > 1}


def _assign_tracks(nets, tracks, half_width, name, side):
    """Tracks for single-row nets, nearest track first; stubs may not cross a nearer net."""
    items = sorted(nets.items(), key=lambda item: (min(item[1]), item[0]))
    if len(items) > len(tracks):
        raise ChannelError(
            f"{name}: {len(items)} {side} nets need channel tracks and only "
            f"{len(tracks)} are left beside the gate contact row")
    space = nm(t.METAL1_SPACE)
    for order in itertools.permutations(items):
        good = True
        for near, (_, near_positions) in enumerate(order):
            low, high = min(near_positions) - half_width, max(near_positions) + half_width
            for _, far_positions in order[near + 1:]:
                if any(x + half_width + space > low and x - half_width - space < high
                       for x in far_positions):
                    good = False
        if good:
            return {net: track for (net, _), track in zip(order, tracks)}
    raise ChannelError(f"{name}: the {side} nets cannot be routed on the channel tracks")


def _oriented(placement, kind, output):
    nets = {placement.netlist.output: output}
    oriented = []
    for unit, flipped in placement.rows[kind]:
        left, right = unit.nodes(flipped)
        oriented.append((nets.get(left, left), unit.gate.upper(), nets.get(right, right)))
    return oriented


def contact_rows(source, placement):
    """Gate contact rows of a compact cell: one where each input's pad can stand over its NMOS
    or its PMOS gate, as placed with both rows from x = 0, a pad pitch from the pad before."""
    sizes = placement.sizes
    dimensions = Dimensions(sizes.lt1 // 2, (sizes.lds - nm(t.ACTIV_SPACE)) // 2,
                      sizes.lt2 - sizes.lt1 - nm(t.POLY_SPACE))
    net = source.net
    gates = {}
    for kind, transistors in (("n", net.nmos), ("p", net.pmos)):
        contacted = contacted_nets(transistors, {net.output}, net.output)
        row = lay(kind, _oriented(placement, kind, net.output), contacted, dimensions)
        gates[kind] = dict(row.gates)
    pitch = nm(t.CONT_SIZE + 2 * t.CONT_POLY_ENCLOSURE + t.POLY_SPACE)
    reachable = {None}
    for gate in [unit.gate.upper() for unit, _ in placement.rows["n"]]:
        choices = {gates["n"][gate], gates["p"][gate]}
        reachable = {x for x in choices if any(last is None or x - last >= pitch
                                               for last in reachable)}
        if not reachable:
            return 2
    return 1


def compact_fit(source, placement):
    """Channel tracks that a compact cell needs, m plus its contact rows, against those left."""
    rows = contact_rows(source, placement)
    return {"m": placement.m, "contact rows": rows, "needed": placement.m + rows,
            "tracks": len(t.COMPACT_TRACKS)}


def check_compact(source, placement):
    fit = compact_fit(source, placement)
    if fit["needed"] > fit["tracks"]:
        raise ChannelError(
            f"{source.name}: not compact: m = {fit['m']} and {fit['contact rows']} gate contact "
            f"row{'s' if fit['contact rows'] > 1 else ''} need {fit['needed']} channel tracks, "
            f"and a compact cell has {fit['tracks']} (k = "
            f"{' and '.join(str(track) for track in t.COMPACT_TRACKS)})")
    return fit


def _stripe_columns(free, chosen, arrangement):
    """Columns for the stripes of both-row nets; a short cell keeps the inputs off their sides."""
    if arrangement != "short":
        return list(free)
    return [column for column in free if column - 1 not in chosen and column + 1 not in chosen]


def plan(source, devices, placement):
    """Place one gate in the template in the placer's orders, or raise ChannelError
    before anything is drawn."""
    net = source.net
    arrangement = source.arrangement
    compact = arrangement == "compact"
    if compact:
        check_compact(source, placement)
    widths = source.widths
    nmos = devices[("lv_nmos", widths["n"])]
    pmos = devices[("lv_pmos", widths["p"])]
    dimensions = {"n": Dimensions.of(nmos), "p": Dimensions.of(pmos)}
    order = [gate.upper() for gate in placement.gate_order("p")]
    nmos_order = [gate.upper() for gate in placement.gate_order("n")]
    if order != nmos_order or len(set(order)) != len(order):
        raise ChannelError(f"{source.name}: the generator draws each input once, in one gate "
                           "order for both rows")
    if any(unit.fingers > 1 for row in placement.rows.values() for unit, _ in row):
        raise ChannelError(f"{source.name}: the generator does not draw fingers yet")

    # rows in the placer's orders
    both = {net.output}
    rows = {}
    for kind, transistors in (("n", net.nmos), ("p", net.pmos)):
        contacted = contacted_nets(transistors, both, net.output)
        rows[kind] = lay(kind, _oriented(placement, kind, net.output), contacted, dimensions[kind])

    # a row keeps its inner spacing when shifted, so its tracks are known before the columns
    skip = {"VDD", "VSS"} | both
    half_width = nm(nmos.metal1[0][0].width()) // 2
    nmos_tracks = t.COMPACT_NMOS_TRACKS if compact else t.NMOS_TRACKS
    pmos_tracks = t.COMPACT_PMOS_TRACKS if compact else t.PMOS_TRACKS
    tracks = {}
    tracks.update(_assign_tracks(_single_row_nets(rows["n"], skip), nmos_tracks,
                                 half_width, source.name, "NMOS-side"))
    tracks.update(_assign_tracks(_single_row_nets(rows["p"], skip), pmos_tracks,
                                 half_width, source.name, "PMOS-side"))

    # columns of least jog length
    top = t.PMOS_TOP + t.POLY_ENDCAP if compact else t.HALF
    geometry = Channel.of(widths, dimensions["n"].gate_length, top)
    margin = nm(t.ACTIV_MARGIN)
    span = max(row.right - row.left for row in rows.values())
    least = max(math.ceil((span + 2 * margin) / nm(t.SITE_WIDTH)), len(order) + len(both))
    for sites in range(least, least + 3):
        width = sites * nm(t.SITE_WIDTH)
        best = None
        for chosen in itertools.combinations(range(sites), len(order)):
            free = [column for column in range(sites) if column not in chosen]
            columns = _stripe_columns(free, chosen, arrangement)
            if len(columns) < len(both):
                continue
            channel = [_grid(column) for column in chosen]
            shifts, levels = {}, {}
            cost = 0
            for kind, row in rows.items():
                relative = [row.gate_x(gate) for gate in order]
                found = _best_shift(kind, relative, margin - row.left,
                                    width - margin - row.right, channel, geometry)
                if found is None:
                    break
                cost += found[0]
                shifts[kind], levels[kind] = found[1], found[2]
            else:
                if best is None or cost < best[0]:
                    best = (cost, chosen, shifts, levels, columns)
        if best is not None:
            break
    else:
        raise ChannelError(f"{source.name}: no column assignment keeps the poly jogs apart")

    # shifted rows and stripes
    _, chosen, shifts, levels, free = best
    free = list(free)
    placed = {kind: rows[kind].shifted(shifts[kind]) for kind in rows}
    columns = {gate: _grid(column) for gate, column in zip(order, chosen)}
    stripes = {}
    for name in sorted(both):
        positions = [node.x for row in placed.values() for node in row.nodes if node.net == name]
        centre = sum(positions) / len(positions)
        column = min(free, key=lambda column: (abs(_grid(column) - centre), column))
        free.remove(column)
        stripes[name] = _grid(column)

    jogs = {gate: (geometry.levels["n"][levels["n"][index]],
                   geometry.levels["p"][levels["p"][index]])
            for index, gate in enumerate(order)}
    return Plan(source.name, sites, placed, columns, stripes, tracks, widths,
                {"n": nmos, "p": pmos}, list(order), net.output, jogs, arrangement, geometry)


class Shapes:
    """Shapes of one cell by layer, in um."""

    def __init__(self):
        self.boxes = {}
        self.texts = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.setdefault(layer, []).append(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def text(self, layer, name, x, y):
        self.texts.append((layer, name, x, y))

    def mirrored(self):
        other = Shapes()
        for layer, boxes in self.boxes.items():
            for box in boxes:
                other.box(layer, box.left, t.mirror_y(box.bottom), box.right, t.mirror_y(box.top))
        return other

    def add(self, other):
        for layer, boxes in other.boxes.items():
            self.boxes.setdefault(layer, []).extend(boxes)
        self.texts.extend(other.texts)

    def write(self, layout, cell):
        for layer, boxes in sorted(self.boxes.items()):
            index = layout.layer(*layer)
            unique = {box.to_itype(layout.dbu) for box in boxes}
            region = db.Region()
            for box in sorted(unique, key=lambda box: (box.left, box.bottom, box.right, box.top)):
                region.insert(box)
            # cuts single, the rest merged
            if layer in (t.CONT, t.VIA1, t.VIA2):
                cell.shapes(index).insert(region)
            else:
                cell.shapes(index).insert(region.merged())
        for layer, name, x, y in self.texts:
            index = layout.layer(*layer)
            cell.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def um(value):
    return value / 1000.0


def _row_centre(kind, widths):
    if kind == "n":
        return t.NMOS_BOTTOM + widths["n"] / 2
    return t.PMOS_TOP - widths["p"] / 2


def _device_shapes(shapes, device, row, widths):
    """The devices of one row at their gates, shared contacts removed at uncontacted nodes."""
    y = _row_centre(row.kind, widths)
    activ = device.activ
    for left, right in row.segments:
        shapes.box(t.ACTIV, um(left), y + activ.bottom, um(right), y + activ.top)
    for _, gate_x in row.gates:
        x = um(gate_x)
        poly = device.poly
        shapes.box(t.GATPOLY, x + poly.left, y + poly.bottom, x + poly.right, y + poly.top)
        left = max((node for node in row.nodes if node.x < gate_x), key=lambda node: node.x)
        right = min((node for node in row.nodes if node.x > gate_x), key=lambda node: node.x)
        for side, node in ((0, left), (1, right)):
            if not node.contacted:
                continue
            for box in device.contacts[side]:
                shapes.box(t.CONT, x + box.left, y + box.bottom, x + box.right, y + box.top)
            for box in device.metal1[side]:
                shapes.box(t.METAL1, x + box.left, y + box.bottom, x + box.right, y + box.top)


def _strip(device, y):
    """Contact Metal1 of one node, relative to the node centre."""
    boxes = device.metal1[0]
    contact_x = device.contacts[0][0].center().x
    left = min(box.left for box in boxes) - contact_x
    right = max(box.right for box in boxes) - contact_x
    return left, y + min(box.bottom for box in boxes), right, y + max(box.top for box in boxes)


def draw_half(plan):
    """Lower half without the gate contacts; the upper half is its mirror image."""
    shapes = Shapes()
    widths = plan.widths
    for kind in ("n", "p"):
        _device_shapes(shapes, plan.devices[kind], plan.rows[kind], widths)

    # poly columns
    half = plan.devices["n"].length / 2
    poly_bottom = t.NMOS_BOTTOM - t.POLY_ENDCAP
    top = t.PMOS_TOP + t.POLY_ENDCAP if plan.arrangement == "compact" else t.HALF
    for gate in plan.inputs:
        nmos_jog, pmos_jog = (um(y) for y in plan.jogs[gate])
        nmos_half, pmos_half = (um(plan.geometry.jog_half(y)) for y in plan.jogs[gate])
        nmos_x = um(plan.rows["n"].gate_x(gate))
        pmos_x = um(plan.rows["p"].gate_x(gate))
        column_x = um(plan.columns[gate])
        shapes.box(t.GATPOLY, nmos_x - half, poly_bottom, nmos_x + half, nmos_jog + half)
        shapes.box(t.GATPOLY, min(nmos_x, column_x) - half, nmos_jog - nmos_half,
                   max(nmos_x, column_x) + half, nmos_jog + nmos_half)
        shapes.box(t.GATPOLY, column_x - half, nmos_jog - half, column_x + half, pmos_jog + half)
        shapes.box(t.GATPOLY, min(column_x, pmos_x) - half, pmos_jog - pmos_half,
                   max(column_x, pmos_x) + half, pmos_jog + pmos_half)
        shapes.box(t.GATPOLY, pmos_x - half, pmos_jog - half, pmos_x + half, top)

    # supplies, vias and channel stubs
    for kind, supply in (("n", "VSS"), ("p", "VDD")):
        device = plan.devices[kind]
        y = _row_centre(kind, widths)
        left, bottom, right, top = _strip(device, y)
        for node in plan.rows[kind].nodes:
            if not node.contacted:
                continue
            x = um(node.x)
            if node.net == supply:
                if kind == "n":
                    shapes.box(t.METAL1, x + left, 0, x + right, top)
                else:
                    shapes.box(t.METAL1, x + left, bottom, x + right, t.HALF)
            elif node.net in plan.stripes:
                _via_stack(shapes, kind, x, y, left, bottom, right, top, um(plan.width))
            elif node.net in plan.tracks:
                track = t.track_y(plan.tracks[node.net])
                if kind == "n":
                    shapes.box(t.METAL1, x + left, bottom, x + right, track + t.METAL1_WIDTH / 2)
                else:
                    shapes.box(t.METAL1, x + left, track - t.METAL1_WIDTH / 2, x + right, top)

    # channel tracks
    for kind in ("n", "p"):
        left, _, right, _ = _strip(plan.devices[kind], 0)
        nets = {}
        for node in plan.rows[kind].nodes:
            if node.contacted and node.net in plan.tracks:
                nets.setdefault(node.net, []).append(um(node.x))
        for name, positions in nets.items():
            y = t.track_y(plan.tracks[name])
            shapes.box(t.METAL1, min(positions) + left, y - t.METAL1_WIDTH / 2,
                       max(positions) + right, y + t.METAL1_WIDTH / 2)

    # row bars of both-row nets
    for name, stripe in plan.stripes.items():
        for kind in ("n", "p"):
            positions = [um(node.x) for node in plan.rows[kind].nodes
                         if node.net == name and node.contacted]
            if not positions:
                continue
            y = _row_centre(kind, widths)
            reach = t.VIA_SIZE / 2 + t.METAL2_ENDCAP
            ends = [(x - reach, x + reach) for x in positions]
            ends.append((um(stripe) - t.METAL2_WIDTH / 2, um(stripe) + t.METAL2_WIDTH / 2))
            shapes.box(t.METAL2, min(low for low, _ in ends), y - t.METAL2_WIDTH / 2,
                       max(high for _, high in ends), y + t.METAL2_WIDTH / 2)
    return shapes


def _via_stack(shapes, kind, x, y, left, bottom, right, top, width):
    """Via1 on a diffusion contact, with a Metal1 pad that holds V1.c1 and M1.d."""
    reach = t.VIA_SIZE / 2 + t.VIA1_ENDCAP
    if kind == "n":
        low = min(bottom, t.RAIL_WIDTH / 2 + t.METAL1_SPACE)
        half_width = max(reach, t.METAL1_AREA / (top - low) / 2)
        half_width = math.ceil(half_width * 200) / 200

        # a pad widened for M1.d keeps half of M1.b from the cell's sides, so that it clears
        # the same pad of a neighbour flipped against it
        edge = t.METAL1_SPACE / 2
        pad_left = min(max(x - half_width, edge), width - edge - 2 * half_width)
        shapes.box(t.METAL1, pad_left, low, pad_left + 2 * half_width, top)
    else:
        shapes.box(t.METAL1, x - reach, bottom, x + reach, top)
    shapes.centred(t.VIA1, x, y, t.VIA_SIZE, t.VIA_SIZE)


def draw_gate_contacts(plan):
    shapes = Shapes()
    y = t.track_y(t.CONTACT_TRACK)
    pad = t.CONT_SIZE + 2 * t.CONT_POLY_ENCLOSURE
    for gate in plan.inputs:
        x = um(plan.columns[gate])
        shapes.centred(t.GATPOLY, x, y, pad, pad)
        shapes.centred(t.CONT, x, y, t.CONT_SIZE, t.CONT_SIZE)
        shapes.centred(t.METAL1, x, y, 0.29, 0.32)
        shapes.centred(t.VIA1, x, y, t.VIA_SIZE, t.VIA_SIZE)
    return shapes


def input_pin_span(plan):
    """Vertical extent of the input pin stripes: the channel, clear of the row bars, or in a
    short or compact cell only the Metal3 tracks next to the gate contact."""
    low = _row_centre("n", plan.widths) + t.METAL2_WIDTH / 2 + t.METAL2_SPACE + 0.025
    high = _row_centre("p", plan.widths) - t.METAL2_WIDTH / 2 - t.METAL2_SPACE - 0.025
    if plan.arrangement != "split":
        first, last = (t.track_y(k) for k in t.PIN_TRACKS)
        low = max(low, first - t.METAL2_WIDTH / 2)
        high = min(high, last + t.METAL2_WIDTH / 2)
    return round(low, 3), round(high, 3)


def output_span(plan):
    """Vertical extent of a both-row net's stripe: from bar to bar, across the VDD rail
    unless the cell is compact."""
    low = _row_centre("n", plan.widths) - t.METAL2_WIDTH / 2
    if plan.arrangement == "compact":
        return low, _row_centre("p", plan.widths) + t.METAL2_WIDTH / 2
    return low, t.mirror_y(low)


def draw_frame(shapes, width, well_labels=True):
    """Rails, wells, implant, buried layer and outline of every row cell."""
    rail = t.RAIL_WIDTH / 2
    for y, name in RAILS:
        shapes.box(t.METAL1, 0, y - rail, width, y + rail)
        shapes.box(t.METAL1_PIN, 0, y - rail, width, y + rail)
        shapes.text(t.METAL1_TEXT, name, width / 2, y)
    shapes.box(t.NWELL, -t.NWELL_OVERHANG, t.NWELL_BOTTOM, width + t.NWELL_OVERHANG,
               t.mirror_y(t.NWELL_BOTTOM))
    if well_labels:
        shapes.text(t.NWELL_PIN, "VNW", width / 2, t.HALF)
    growth = t.NBULAY_GROWTH
    shapes.box(t.NBULAY, -growth, -growth, width + growth, t.HEIGHT + growth)
    for y in (t.NWELL_BOTTOM / 2, t.mirror_y(t.NWELL_BOTTOM / 2)):
        if well_labels:
            shapes.text(t.SUBSTRATE_TEXT, "VPW", width / 2, y)
    shapes.box(t.BOUNDARY, 0, 0, width, t.HEIGHT)


def draw(plan):
    shapes = Shapes()
    lower = draw_half(plan)
    shapes.add(lower)
    if plan.arrangement != "compact":
        shapes.add(lower.mirrored())
    shapes.add(draw_gate_contacts(plan))
    width = um(plan.width)
    draw_frame(shapes, width)
    shapes.box(t.PSD, -t.PSD_OVERHANG, t.PSD_BOTTOM, width + t.PSD_OVERHANG,
               t.mirror_y(t.PSD_BOTTOM))

    low, high = input_pin_span(plan)
    for gate in plan.inputs:
        x = um(plan.columns[gate])
        for layer in (t.METAL2, t.METAL2_PIN):
            shapes.centred(layer, x, (low + high) / 2, t.METAL2_WIDTH, high - low)
        shapes.text(t.METAL2_TEXT, gate, x, t.track_y(t.CONTACT_TRACK))
    for name, stripe in plan.stripes.items():
        x = um(stripe)
        low, high = output_span(plan)
        for layer in (t.METAL2, t.METAL2_PIN):
            shapes.box(layer, x - t.METAL2_WIDTH / 2, low, x + t.METAL2_WIDTH / 2, high)
        shapes.text(t.METAL2_TEXT, name, x, t.track_y(t.CONTACT_TRACK))
    return shapes


def layout_of(shapes, name):
    layout = db.Layout()
    layout.dbu = t.DBU
    cell = layout.create_cell(name)
    shapes.write(layout, cell)
    return layout


def write_gds(shapes, name, path):
    layout = layout_of(shapes, name)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout
