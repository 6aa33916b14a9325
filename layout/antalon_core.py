import pathlib
import sys

import gdstk

# LAYERS
# GDS numbers of sky130A/libs.tech/klayout/tech/sky130A.map
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)

# RULES
# names of the kit's KLayout deck (sky130A_mr.drc) and Magic's tech file
GRID = 0.005
SD_END = 0.29            # poly.7 diff past gate 0.25, licon.5c 0.06 each side of a contact
SD_CONTACT = 0.36        # licon.11 contact to gate 0.055
SD_BARE = 0.30           # poly.2 poly spacing 0.21
ENDCAP = 0.13            # poly.8
BAR_GAP = 0.35           # poly.2 from the other side's endcaps, licon.9 pc to pdiff 0.235
BAR = 0.33               # licon.8a poly around a contact 0.08
CONTACT = 0.17           # licon.1, ct.1
CONTACT_PITCH = 0.34     # licon.2 0.17
MCON_PITCH = 0.36        # ct.2 0.19
DIFF_ENC = 0.06          # licon.5c
TAP_ENC = 0.12           # licon.7
LI_ENC = 0.08            # li.5
M1_WIDTH = 0.29          # m1.5 mcon 0.06
NPC_ENC = 0.10           # licon.15
IMPLANT_ENC = 0.125      # nsd.5a, psd.5a
NWELL_ENC = 0.18         # difftap.8, difftap.10
LVTN_ENC = 0.18          # lvtn.4b
VIA1_SIZE = 0.15         # via.1a
VIA1_ENC = 0.085         # via.5a, m2.5
VIA2_SIZE = 0.20         # via2.1a
VIA2_ENC = 0.085         # via2.5, m3.4 0.065
VIA3_SIZE = 0.20         # via3.1
STUB = 0.28              # m2 around via2, via2.4 0.04
TRUNK = 0.40             # m3.1 0.3 around via2
TRUNK_PITCH = 1.00       # m3.2 0.3, wider to cut coupling between long trunks
SPINE_PITCH = 1.20       # m4.2 0.3, wider to cut coupling between long spines
ELEMENT_GAP = 1.0        # lvtn.3b 0.415 between lvt and other gates, implants 0.38
CHANNEL_MARGIN = 0.6
CAP_MARGIN = 1.6         # capm.2b_a bottom plate to other met3 1.2, Magic capm.11 1.34
RING = 0.41              # licon.7 tap around a contact 0.12


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def centred(cell, layer, x, y, width, height=None):
    height = width if height is None else height
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def spread(start, stop, size, pitch):
    """Centres of as many cuts as fit between start and stop."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = snap((start + stop - (count - 1) * pitch) / 2)
    return [snap(first + i * pitch) for i in range(count)]


class Element:
    """A placed piece of a row: its shapes in a cell of its own, its size and its pins."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = []           # (net, x, y, 'up' or 'down')
        self.kind = None         # 'p' for pdiff and ntaps that need the row's nwell
        self.well = []           # boxes the nwell must cover

    def bounds(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


# DRAWING FUNCTIONS

def via_stack(cell, x, y, bottom, top):
    """Cuts and landings from li (0), met1 (1), met2 (2) or met3 (3) up to the given level."""
    for level in range(bottom, top):
        if level == 0:
            centred(cell, MCON, x, y, CONTACT)
            centred(cell, LI, x, y, CONTACT + 2 * LI_ENC)
            centred(cell, MET1, x, y, 0.32)
        elif level == 1:
            centred(cell, VIA1, x, y, VIA1_SIZE)
            centred(cell, MET1, x, y, 0.26, VIA1_SIZE + 2 * VIA1_ENC)
            centred(cell, MET2, x, y, STUB, VIA1_SIZE + 2 * VIA1_ENC)
        elif level == 2:
            centred(cell, VIA2, x, y, VIA2_SIZE)
            centred(cell, MET2, x, y, STUB, VIA2_SIZE + 2 * VIA2_ENC)
            centred(cell, MET3, x, y, TRUNK)
        elif level == 3:
            centred(cell, VIA3, x, y, VIA3_SIZE)
            centred(cell, MET3, x, y, TRUNK)
            centred(cell, MET4, x, y, TRUNK)


def contact_column(cell, x, y0, y1, enclosure):
    """Licons, li, mcons and met1 over a diffusion column; returns the lowest mcon's height."""
    cuts = spread(y0 + enclosure, y1 - enclosure, CONTACT, CONTACT_PITCH)
    for cy in cuts:
        centred(cell, LICON, x, cy, CONTACT)
    li0, li1 = cuts[0] - CONTACT / 2 - LI_ENC, cuts[-1] + CONTACT / 2 + LI_ENC
    rect(cell, LI, x - CONTACT / 2, li0, x + CONTACT / 2, li1)
    mcons = spread(li0, li1, CONTACT, MCON_PITCH)
    for cy in mcons:
        centred(cell, MCON, x, cy, CONTACT)
    m0 = min(mcons[0] - CONTACT / 2 - 0.06, mcons[0] - 0.16)
    m1 = mcons[-1] + CONTACT / 2 + 0.06
    rect(cell, MET1, x - M1_WIDTH / 2, m0, x + M1_WIDTH / 2, m1)
    return mcons[0]


def transistor(name, w, regions, pch, lvt=False, link=None):
    """One diffusion strip of width w with its gates, contacts, implant and threshold layer.

    regions alternates diffusion and gates: a diffusion is a net name (contacted) or None (a bare
    node between series gates); a gate is (length, net) with its poly bar and contact above, or
    (length, net, 'below') with its bar below and its contact past the strip's right end. Gates of
    one net and side share a bar unless a fourth item tags them apart. The columns of the net link
    are strapped in met2 across the top of the strip.
    """
    element = Element(name)
    cell = element.cell
    x = 0.0
    gates = []
    strap = []
    for index, region in enumerate(regions):
        if isinstance(region, tuple):
            length, net = region[0], region[1]
            side = region[2] if len(region) > 2 else 'above'
            tag = region[3] if len(region) > 3 else ''
            gates.append((x, length, net, side, tag))
            x += length
        else:
            end = index in (0, len(regions) - 1)
            width = SD_END if end else (SD_BARE if region is None else SD_CONTACT)
            if region is not None:
                cy = contact_column(cell, x + width / 2, 0, w, DIFF_ENC)
                if region != link or not strap:
                    element.pins.append((region, snap(x + width / 2), cy, 'down'))
                if region == link:
                    strap.append(snap(x + width / 2))
            x += width
    total = x
    if strap:
        top = spread(0, w, CONTACT, CONTACT_PITCH)[-1]
        for sx in strap:
            via_stack(cell, sx, top, 1, 2)
        rect(cell, MET2, strap[0] - STUB / 2, top - 0.16, strap[-1] + STUB / 2, top + 0.16)
    rect(cell, DIFF, 0, 0, total, w)
    rect(cell, PSDM if pch else NSDM, -IMPLANT_ENC, -IMPLANT_ENC, total + IMPLANT_ENC,
         w + IMPLANT_ENC)
    if lvt:
        rect(cell, LVTN, -LVTN_ENC, -LVTN_ENC, total + LVTN_ENC, w + LVTN_ENC)
    if pch:
        element.kind = 'p'
        element.well.append((0, 0, total, w))

    # GATES AND BARS
    groups = {}
    for gx, length, net, side, tag in gates:
        groups.setdefault((net, side, tag), []).append((gx, length))
    for (net, side, _), members in groups.items():
        for gx, length in members:
            if side == 'above':
                rect(cell, POLY, gx, -ENDCAP, gx + length, w + BAR_GAP + BAR)
            else:
                rect(cell, POLY, gx, -BAR_GAP - BAR, gx + length, w + ENDCAP)
        left = members[0][0]
        right = members[-1][0] + members[-1][1]
        if side == 'above':
            if right - left < BAR:
                middle = (left + right) / 2
                left, right = middle - BAR / 2, middle + BAR / 2
            bar_y = w + BAR_GAP
            pad_x = (left + right) / 2
            if len(members) % 2 == 0 and len(members) > 1:
                # keep the contact over a gate, not over a diffusion column
                gx, length = members[len(members) // 2]
                pad_x = gx + length / 2
            rect(cell, POLY, left, bar_y, right, bar_y + BAR)
            direction = 'up'
        else:
            bar_y = -BAR_GAP - BAR
            pad_x = total + 0.7
            rect(cell, POLY, left, bar_y, pad_x + BAR / 2, bar_y + BAR)
            direction = 'down'
        pad_y = bar_y + BAR / 2
        centred(cell, LICON, pad_x, pad_y, CONTACT)
        centred(cell, NPC, pad_x, pad_y, CONTACT + 2 * NPC_ENC)
        via_stack(cell, pad_x, pad_y, 0, 2)
        element.pins.append((net, snap(pad_x), snap(pad_y), direction))
    return element


def tap(name, length, pch_well, avoid=()):
    """A contacted tap strip: n+ in the nwell (vdd) or p+ in the substrate (vss)."""
    element = Element(name)
    cell = element.cell
    rect(cell, TAP, 0, 0, length, RING)
    rect(cell, NSDM if pch_well else PSDM, -IMPLANT_ENC, -IMPLANT_ENC, length + IMPLANT_ENC,
         RING + IMPLANT_ENC)
    cuts = spread(TAP_ENC, length - TAP_ENC, CONTACT, 0.5)
    for cx in cuts:
        centred(cell, LICON, cx, RING / 2, CONTACT)
        centred(cell, MCON, cx, RING / 2, CONTACT)
    rect(cell, LI, cuts[0] - CONTACT / 2 - LI_ENC, RING / 2 - CONTACT / 2,
         cuts[-1] + CONTACT / 2 + LI_ENC, RING / 2 + CONTACT / 2)
    rect(cell, MET1, cuts[0] - CONTACT / 2 - 0.06, RING / 2 - 0.16, cuts[-1] + CONTACT / 2 + 0.06,
         RING / 2 + 0.16)
    free = max(cuts, key=lambda cx: min([abs(cx - ax) for ax in avoid] + [0.7]))
    element.pins.append(('vdd' if pch_well else 'vss', free, snap(RING / 2), 'up'))
    if pch_well:
        element.kind = 'p'
        element.well.append((0, 0, length, RING))
    return element


def tap_column(name, height):
    """A contacted p+ tap standing beside a tall nfet strip, tied to vss from its top."""
    element = Element(name)
    cell = element.cell
    rect(cell, TAP, 0, 0, RING, height)
    rect(cell, PSDM, -IMPLANT_ENC, -IMPLANT_ENC, RING + IMPLANT_ENC, height + IMPLANT_ENC)
    cuts = spread(TAP_ENC, height - TAP_ENC, CONTACT, 0.5)
    for cy in cuts:
        centred(cell, LICON, RING / 2, cy, CONTACT)
        centred(cell, MCON, RING / 2, cy, CONTACT)
    rect(cell, LI, RING / 2 - CONTACT / 2, cuts[0] - CONTACT / 2 - LI_ENC, RING / 2 + CONTACT / 2,
         cuts[-1] + CONTACT / 2 + LI_ENC)
    rect(cell, MET1, RING / 2 - 0.16, cuts[0] - CONTACT / 2 - 0.06, RING / 2 + 0.16,
         cuts[-1] + CONTACT / 2 + 0.06)
    element.pins.append(('vss', snap(RING / 2), cuts[-1], 'up'))
    return element


def merge(name, parts, bridge=None, gap=0.45):
    """Parts side by side in one element; the columns of net bridge are joined in met1."""
    element = Element(name)
    x = 0.0
    columns = []
    for part in parts:
        x0, _, x1, _ = part.bounds()
        dx = snap(x - x0)
        element.cell.add(gdstk.Reference(part.cell, (dx, 0)))
        for net, px, py, direction in part.pins:
            if net == bridge:
                columns.append(px + dx)
            else:
                element.pins.append((net, snap(px + dx), py, direction))
        element.well += [(a + dx, b, c + dx, d) for a, b, c, d in part.well]
        element.kind = element.kind or part.kind
        x += x1 - x0 + gap
    if columns:
        rect(element.cell, MET1, min(columns), 1.8, max(columns), 2.2)
    return element


def mim(name, width, length, top, bottom):
    """sky130_fd_pr__cap_mim_m3_1: capm over a met3 plate, the top plate in met4 through via3."""
    element = Element(name)
    element.kind = 'cap'
    cell = element.cell
    rect(cell, MET3, -0.14, -0.14, width + 0.14, length + 0.14)          # capm.3
    rect(cell, CAPM, 0, 0, width, length)
    for vx in spread(0.14, width - 0.14, VIA3_SIZE, 0.8):               # capm.4
        for vy in spread(0.14, length - 0.14, VIA3_SIZE, 0.8):
            centred(cell, VIA3, vx, vy, VIA3_SIZE)
    rect(cell, MET4, 0, 0, width, length)
    # top plate out to a met3 landing clear of the bottom plate
    landing = length + 0.14 + CAP_MARGIN + TRUNK / 2
    rect(cell, MET4, width / 2 - 0.3, length - 0.5, width / 2 + 0.3, landing + TRUNK / 2)
    via_stack(cell, width / 2, landing, 2, 4)
    centred(cell, MET3, width / 2, landing, 0.7, TRUNK)                  # m3.6
    element.pins.append((top, snap(width / 2), snap(landing), 'up'))
    # bottom plate down through a tab, clear of capm (via2 to capm 0.1)
    rect(cell, MET3, width / 2 - TRUNK / 2, -0.7, width / 2 + TRUNK / 2, 0)
    via_stack(cell, width / 2, -0.45, 2, 3)
    rect(cell, MET2, width / 2 - STUB / 2, -0.45 - CAP_MARGIN - 0.3, width / 2 + STUB / 2, -0.3)
    element.pins.append((bottom, snap(width / 2), snap(-0.45 - CAP_MARGIN), 'down'))
    return element


# ROWS AND CHANNELS

class Block:
    """Rows of elements with a routing channel above every row and below the last."""

    def __init__(self, name, ports, even=()):
        self.name = name
        self.ports = ports
        self.even = even         # channels made as high as the highest of them
        self.rows = []

    def row(self, elements, gap=ELEMENT_GAP, at=None):
        self.rows.append((elements, gap, at or {}))

    def build(self):
        top = gdstk.Cell(self.name)
        placed_rows = []
        for elements, gap, at in self.rows:
            x = 0.0
            placed = []
            for element in elements:
                x0, y0, x1, y1 = element.bounds()
                if element.cell.name in at:
                    x = at[element.cell.name]
                placed.append((element, x - x0))
                x += (x1 - x0) + gap
            # a tap strip over the row keeps every diffusion within the latch-up distance
            x0 = min(dx + e.bounds()[0] for e, dx in placed)
            x1 = max(dx + e.bounds()[2] for e, dx in placed)
            y1 = max(e.bounds()[3] for e, _ in placed if e.kind != 'cap')
            pch = any(e.kind == 'p' for e, _ in placed)
            near = placed + (placed_rows[-1] if placed_rows else [])
            taken = [px + dx - x0 - 0.2 for e, dx in near for _, px, _, _ in e.pins]
            strip = tap(f'tap_row{len(placed_rows)}', x1 - x0 - 0.4, pch, taken)
            strip.cell = gdstk.Cell(strip.cell.name).add(
                gdstk.Reference(strip.cell, (0, snap(y1 + 0.5))))
            strip.pins = [(n, px, snap(py + y1 + 0.5), d) for n, px, py, d in strip.pins]
            strip.well = [(a, b + snap(y1 + 0.5), c, d + snap(y1 + 0.5))
                          for a, b, c, d in strip.well]
            placed.append((strip, snap(x0 + 0.2)))
            placed_rows.append(placed)

        # pins of every row in row coordinates, then channels
        rows = []
        for placed in placed_rows:
            low = min(e.bounds()[1] for e, _ in placed)
            high = max(e.bounds()[3] for e, _ in placed)
            rows.append((placed, low, high))
        channel_pins = [[] for _ in range(len(rows) + 1)]
        for index, (placed, low, high) in enumerate(rows):
            for element, dx in placed:
                for net, px, py, direction in element.pins:
                    channel = index if direction == 'up' else index + 1
                    channel_pins[channel].append((net, snap(px + dx), py, index))
        count = {}
        for pins in channel_pins:
            for net, *_ in pins:
                count[net] = count.get(net, 0) + 1
        channel_pins = [[p for p in pins if count[p[0]] > 1 or p[0] in self.ports]
                        for pins in channel_pins]
        nets = {}
        for channel, pins in enumerate(channel_pins):
            for net, *_ in pins:
                nets.setdefault(net, set()).add(channel)
        # met4 spines join a net's channels, each near the middle of its pins and clear of
        # the capacitors
        keepout = [(dx + e.bounds()[0] - 2.0, dx + e.bounds()[2] + 2.0)
                   for placed, _, _ in rows for e, dx in placed if e.kind == 'cap']
        wanted = {}
        for pins in channel_pins:
            for net, px, _, _ in pins:
                wanted.setdefault(net, []).append(px)
        spine_x = {}
        last = None
        for net in sorted((n for n, c in nets.items() if len(c) > 1),
                          key=lambda n: sorted(wanted[n])[len(wanted[n]) // 2]):
            x = sorted(wanted[net])[len(wanted[net]) // 2]
            if last is not None:
                x = max(x, last + SPINE_PITCH)
            for lo, hi in keepout:
                if lo < x < hi:
                    x = hi
            spine_x[net] = last = snap(x)
        ring_x = snap(min(dx + e.bounds()[0] for placed, _, _ in rows for e, dx in placed) - 2.0)
        ring_channel = max(nets['vss'])

        # tracks: a stub coming down must land above any stub coming up at its x
        tracks = []
        for channel, pins in enumerate(channel_pins):
            span = {}
            for net, px, _, _ in pins:
                lo, hi = span.get(net, (px, px))
                span[net] = (min(lo, px), max(hi, px))
            for net in span:
                if net in spine_x:
                    span[net] = (min(span[net][0], spine_x[net]), max(span[net][1], spine_x[net]))
            if channel == ring_channel:
                span['vss'] = (ring_x, span['vss'][1])
            above = {net: set() for net in span}
            constraint = {}
            for net, px, _, index in pins:
                for other, ox, _, other_index in pins:
                    if index < channel and other_index == channel and other != net \
                            and abs(px - ox) < STUB + 0.14:
                        above[net].add(other)
            order = []
            while above:
                free = sorted((n for n in above if not above[n] - set(order)),
                              key=lambda n: span[n][0])
                if not free:
                    raise ValueError(f'{self.name}: no track order in channel {channel}: '
                                     f'{sorted(above)}')
                order.append(free[0])
                constraint[free[0]] = above.pop(free[0])
            assignment = {}
            used = []
            for net in order:
                lo, hi = span[net]
                t = max([assignment[b] + 1 for b in constraint[net]], default=0)
                while t < len(used) and any(lo < b + 1.0 and a < hi + 1.0 for a, b in used[t]):
                    t += 1
                if t == len(used):
                    used.append([])
                used[t].append((lo, hi))
                assignment[net] = t
            tracks.append((assignment, span, len(used)))

        # vertical placement, top row first
        y = 0.0
        row_y = []
        track_y = []
        most = max([tracks[index][2] for index in self.even], default=0)
        for index in range(len(rows) + 1):
            assignment, span, count = tracks[index]
            count = most if index in self.even else count
            height = CHANNEL_MARGIN * 2 + count * TRUNK_PITCH
            track_y.append({net: snap(y - CHANNEL_MARGIN - TRUNK_PITCH * (count - 1 - t)
                                       - TRUNK_PITCH / 2) for net, t in assignment.items()})
            y -= height
            if index < len(rows):
                placed, low, high = rows[index]
                row_y.append(snap(y - high))
                y -= high - low

        # shapes
        for (placed, low, high), ry in zip(rows, row_y):
            well = []
            for element, dx in placed:
                top.add(gdstk.Reference(element.cell, (snap(dx), ry)))
                for bx0, by0, bx1, by1 in element.well:
                    well.append((bx0 + dx, by0 + ry, bx1 + dx, by1 + ry))
            if well:
                rect(top, NWELL, min(b[0] for b in well) - NWELL_ENC,
                     min(b[1] for b in well) - NWELL_ENC,
                     max(b[2] for b in well) + NWELL_ENC, max(b[3] for b in well) + NWELL_ENC)

        stubs = []
        for channel, pins in enumerate(channel_pins):
            for net, px, py, index in pins:
                ty = track_y[channel][net]
                py = snap(py + row_y[index])
                via_stack(top, px, py, 1, 2)
                lo, hi = sorted((py, ty))
                rect(top, MET2, px - STUB / 2, lo - 0.2, px + STUB / 2, hi + 0.2)
                via_stack(top, px, ty, 2, 3)
                stubs.append((net, px, lo - 0.2, hi + 0.2))
        check_stubs(stubs)

        for channel, (assignment, span, _) in enumerate(tracks):
            for net, (lo, hi) in span.items():
                ty = track_y[channel][net]
                if hi - lo < 0.3:                                       # m3.6 area 0.24
                    lo, hi = (lo + hi) / 2 - 0.15, (lo + hi) / 2 + 0.15
                rect(top, MET3, lo - TRUNK / 2, ty - TRUNK / 2, hi + TRUNK / 2, ty + TRUNK / 2)
                if net in spine_x:
                    via_stack(top, spine_x[net], ty, 3, 4)

        for net, sx in spine_x.items():
            ys = [track_y[c][net] for c in nets[net]]
            rect(top, MET4, sx - TRUNK / 2, min(ys) - 0.2, sx + TRUNK / 2, max(ys) + 0.2)

        # ports on their trunks
        for net in self.ports:
            channel = min(nets[net])
            ty = track_y[channel][net]
            lo, hi = tracks[channel][1][net]
            sx = spine_x.get(net, snap((lo + hi) / 2))
            rect(top, MET3_PIN, sx - TRUNK / 2, ty - TRUNK / 2, sx + TRUNK / 2, ty + TRUNK / 2)
            top.add(gdstk.Label(net, (sx, ty), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

        self.guard_ring(top, ring_x, track_y[ring_channel]['vss'])
        top.flatten()
        return top

    def guard_ring(self, top, ring_x, vss_y):
        """p+ ring in the substrate around the block, tied to a vss trunk on its left side."""
        (x0, y0), (x1, y1) = top.bounding_box()
        x0, y0, x1, y1 = ring_x - RING / 2, y0 - 1.5, x1 + 1.5, y1 + 1.5
        for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                                   (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
            rect(top, TAP, bx0, by0, bx1, by1)
            rect(top, PSDM, bx0 - IMPLANT_ENC, by0 - IMPLANT_ENC, bx1 + IMPLANT_ENC,
                 by1 + IMPLANT_ENC)
            rect(top, LI, bx0 + 0.04, by0 + 0.04, bx1 - 0.04, by1 - 0.04)
            rect(top, MET1, bx0 + 0.04, by0 + 0.04, bx1 - 0.04, by1 - 0.04)
            horizontal = bx1 - bx0 > by1 - by0
            start, stop = (bx0, bx1) if horizontal else (by0, by1)
            for c in spread(start + 0.5, stop - 0.5, CONTACT, 1.0):
                cx, cy = (c, (by0 + by1) / 2) if horizontal else ((bx0 + bx1) / 2, c)
                centred(top, LICON, cx, cy, CONTACT)
                centred(top, MCON, cx, cy, CONTACT)
        via_stack(top, ring_x, vss_y, 1, 3)


def check_stubs(stubs):
    """Refuse two nets' met2 stubs that overlap."""
    stubs = sorted(stubs, key=lambda s: s[1])
    for i, (net, x, lo, hi) in enumerate(stubs):
        for other, ox, olo, ohi in stubs[i + 1:]:
            if ox - x >= STUB + 0.14:
                break
            if other != net and olo < hi + 0.14 and lo < ohi + 0.14:
                raise ValueError(f'stubs of {net} and {other} collide at x = {x}, {ox}')


# CELLS

def antalon_sw():
    block = Block('antalon_sw', ['sense', 'vcm', 'vth', 'otaout', 'otainp', 'pre', 'fb', 'fbl',
                                 'ref', 'vdd', 'vss'])

    def fingers(count, drain, gate, source, length):
        regions = [source]
        for i in range(count):
            regions += [(length, gate), drain if i % 2 == 0 else source]
        return regions

    def inverter(name, pch, width, control, output):
        supply = 'vdd' if pch else 'vss'
        return transistor(name, width, [supply, (0.15, control), output], pch)

    p_row = [transistor('pre_p', 7.5, fingers(4, 'sense', 'pre_n', 'vcm', 0.35), True, True),
             transistor('fbl_p', 7.5, fingers(2, 'sense', 'fbl_n', 'otaout', 0.35), True, True),
             transistor('fb_p', 1.0, fingers(1, 'sense', 'fb_n', 'otaout', 0.35), True, True),
             transistor('refc_p', 1.0, fingers(1, 'otainp', 'ref_p', 'vcm', 0.35), True, True),
             transistor('reft_p', 1.0, fingers(1, 'otainp', 'ref_n', 'vth', 0.35), True, True),
             inverter('pre_b_p', True, 2.0, 'pre', 'pre_n'),
             inverter('pre_t_p', True, 2.0, 'pre_n', 'pre_p'),
             inverter('fbl_b_p', True, 2.0, 'fbl', 'fbl_n'),
             inverter('fbl_t_p', True, 2.0, 'fbl_n', 'fbl_p'),
             inverter('fb_b_p', True, 0.84, 'fb', 'fb_n'),
             inverter('fb_t_p', True, 0.84, 'fb_n', 'fb_p'),
             inverter('ref_b_p', True, 0.84, 'ref', 'ref_n'),
             inverter('ref_t_p', True, 0.84, 'ref_n', 'ref_p')]
    n_row = [transistor('pre_n', 7.5, fingers(4, 'sense', 'pre_p', 'vcm', 0.35), False, True),
             transistor('fbl_n', 7.5, fingers(2, 'sense', 'fbl_p', 'otaout', 0.35), False, True),
             transistor('fb_n', 1.0, fingers(1, 'sense', 'fb_p', 'otaout', 0.35), False, True),
             transistor('refc_n', 1.0, fingers(1, 'otainp', 'ref_n', 'vcm', 0.35), False, True),
             transistor('reft_n', 1.0, fingers(1, 'otainp', 'ref_p', 'vth', 0.35), False, True),
             inverter('pre_b_n', False, 1.0, 'pre', 'pre_n'),
             inverter('pre_t_n', False, 1.0, 'pre_n', 'pre_p'),
             inverter('fbl_b_n', False, 1.0, 'fbl', 'fbl_n'),
             inverter('fbl_t_n', False, 1.0, 'fbl_n', 'fbl_p'),
             inverter('fb_b_n', False, 0.42, 'fb', 'fb_n'),
             inverter('fb_t_n', False, 0.42, 'fb_n', 'fb_p'),
             inverter('ref_b_n', False, 0.42, 'ref', 'ref_n'),
             inverter('ref_t_n', False, 0.42, 'ref_n', 'ref_p')]
    align = {}
    x = 0.0
    for p, n in zip(p_row, n_row):
        width = max(p.bounds()[2] - p.bounds()[0], n.bounds()[2] - n.bounds()[0])
        align[p.cell.name] = align[n.cell.name] = x
        x += width + ELEMENT_GAP
    block.row(p_row, at=align)
    block.row(n_row, at=align)
    return block.build()


def antalon_isrc():
    # equal channels above and below the centre row keep the ring's pitch even
    block = Block('antalon_isrc', ['iref', 'out', 'chg', 'chgh', 'ibias', 'vdd', 'vss'],
                  even=(2, 3))

    def core(name, gate, drain):
        main = transistor(f'{name}_main', 4.0, ['vdd', (20, gate), None, (20, gate), None,
                                                (20, gate), 'source'], True)
        cascode = transistor(f'{name}_cascode', 8.0, ['source', (1, gate), drain], True)
        return merge(name, [main, cascode], bridge='source')

    def unit(name, select_out, select_dump):
        common = f'{name}_common'
        return [core(name, 'iref', common),
                transistor(f'{name}_out', 1.0, ['out', (0.5, select_out), common], True, True),
                transistor(f'{name}_dump', 1.0, ['vss', (0.5, select_dump), common], True)]

    def outer(index):
        return unit(f'outer{index}', 'high_n', 'high_p')

    def gate_pair(name, pch, width, regions):
        return transistor(f'{name}_{"p" if pch else "n"}', width, regions, pch)

    # the eighth ring position holds a dummy, so the outer units' centroid sits a seventh of a
    # row pitch from the centre unit
    array = [[[core('dummy1', 'vdd', 'vdd')], [core('dummy2', 'vdd', 'vdd')],
              [core('dummy3', 'vdd', 'vdd')]],
             [outer(1), outer(2), outer(3)],
             [outer(4), unit('centre', 'chg_n', 'chg_p'), outer(5)],
             [outer(6), [core('dummy4', 'vdd', 'vdd')], outer(7)],
             [[core('ref1', 'iref', 'iref')], [core('ref2', 'iref', 'iref')],
              [core('ref3', 'iref', 'iref')]],
             [[core('ref4', 'iref', 'iref')], [core('bias1', 'iref', 'ibias')],
              [core('bias2', 'iref', 'ibias')]]]
    logic_p = [gate_pair('chg_in', True, 0.84, ['vdd', (0.15, 'chg'), 'chg_n']),
               gate_pair('chg_out', True, 0.84, ['vdd', (0.15, 'chg_n'), 'chg_p']),
               gate_pair('chgh_in', True, 0.84, ['vdd', (0.15, 'chgh'), 'chgh_n']),
               gate_pair('high_nor', True, 0.84, ['vdd', (0.15, 'chg_n'), None,
                                                  (0.15, 'chgh_n', 'below'), 'high_p']),
               gate_pair('high_out', True, 0.84, ['vdd', (0.15, 'high_p'), 'high_n'])]
    logic_n = [gate_pair('chg_in', False, 0.42, ['vss', (0.15, 'chg'), 'chg_n']),
               gate_pair('chg_out', False, 0.42, ['vss', (0.15, 'chg_n'), 'chg_p']),
               gate_pair('chgh_in', False, 0.42, ['vss', (0.15, 'chgh'), 'chgh_n']),
               gate_pair('high_nor', False, 0.42, ['vss', (0.15, 'chg_n'), 'high_p',
                                                   (0.15, 'chgh_n', 'below'), 'vss']),
               gate_pair('high_out', False, 0.42, ['vss', (0.15, 'high_p'), 'high_n'])]

    pitch = max(sum(e.bounds()[2] - e.bounds()[0] + ELEMENT_GAP for e in slot)
                for line in array for slot in line)
    for line in array:
        elements, at = [], {}
        for column, slot in enumerate(line):
            at[slot[0].cell.name] = column * pitch
            elements += slot
        block.row(elements, at=at)
    last = [core('bias3', 'iref', 'ibias'), core('bias4', 'iref', 'ibias')]
    at = {last[0].cell.name: 0.0, last[1].cell.name: pitch}
    x = 2 * pitch
    for p, n in zip(logic_p, logic_n):
        at[p.cell.name] = at[n.cell.name] = x
        x += max(p.bounds()[2] - p.bounds()[0], n.bounds()[2] - n.bounds()[0]) + ELEMENT_GAP
    block.row(last + logic_p, at=at)
    block.row(logic_n, at=at)
    return block.build()


def antalon_ota(drops=4, references=8):
    block = Block('antalon_ota', ['inp', 'inn', 'out', 'ibias', 'cmp', 'vrep', 'vdd', 'vss'])

    def simple(name, pch, w, l, drain, gate, source, lvt=False, fingers=1):
        regions = [source]
        for i in range(fingers):
            regions += [(l, gate), drain if i % 2 == 0 else source]
        return transistor(name, w, regions, pch, lvt)

    def shared(name, pch, w, l, rail, drains, gate, dummy=False):
        """Unit devices on a shared source rail, two fingers a drain column.

        A drain given as (net,) is a single finger and may stand only at an end of the strip.
        With dummy set, rail columns at the ends get a shorted dummy gate of the rail.
        """
        regions = []
        for index, net in enumerate(drains):
            if isinstance(net, tuple):
                regions += [net[0], (l, gate), rail] if index == 0 else [(l, gate), net[0]]
                continue
            if not regions:
                regions = [rail] + ([(l, rail, 'above', 'left'), rail] if dummy else [])
            regions += [(l, gate), net, (l, gate), rail]
        if dummy and regions[-1] == rail:
            regions += [(l, rail, 'above', 'right'), rail]
        return transistor(name, w, regions, pch)

    # INPUT PAIR
    # 40/1 fingers two a drain column, columns A B B A, a dummy on the tail at both ends
    regions = ['tail', (1, 'tail', 'above', 'left'), 'tail']
    for side in ['p', 'n', 'n', 'p']:
        gate = (1, 'inp') if side == 'p' else (1, 'inn', 'below')
        regions += [gate, f'fold_{side}', gate, 'tail']
    regions += [(1, 'tail', 'above', 'right'), 'tail']
    pair = transistor('pair', 40.0, regions, False, True, link='tail')
    # the tail leaves upwards from its strap, towards the tail units above the pair
    strap_y = spread(0, 40.0, CONTACT, CONTACT_PITCH)[-1]
    pair.pins = [(net, px, py, direction) if net != 'tail' or direction == 'up'
                 else (net, px, strap_y, 'up') for net, px, py, direction in pair.pins]

    # NFET UNITS
    # tail pairs either side of the pbias sinks and the ibias diode, the diode in the middle row
    n_units = [shared('units_top', False, 1.0, 8, 'vss', [('pcas',)] + ['tail'] * 4, 'ibias',
                      True),
               shared('units_mid', False, 1.0, 8, 'vss',
                      ['tail', 'tail', 'ibias', 'tail', 'tail'], 'ibias'),
               shared('units_low', False, 1.0, 8, 'vss',
                      ['tail', 'tail', 'pbias', 'tail', 'tail'], 'ibias')]

    # PFET UNITS
    # Each net fills half a row, crossed from row to row (A B, B A, B A, A B) for a common
    # centroid. Halves keep the fold trunks of a row half as long as alternating columns would.
    p_units = [shared('fold_1', True, 4.0, 8, 'vdd',
                      [('fold_p',), 'fold_p', 'fold_p', 'fold_n', 'fold_n', ('fold_n',)],
                      'pbias'),
               shared('fold_2', True, 4.0, 8, 'vdd',
                      ['fold_n', 'fold_n', 'pbias', 'fold_p', 'fold_p'], 'pbias'),
               shared('fold_3', True, 4.0, 8, 'vdd',
                      ['fold_n', 'fold_n', 'fold_p', 'fold_p'], 'pbias', True),
               shared('fold_4', True, 4.0, 8, 'vdd',
                      [('ncas',), 'fold_p', 'fold_p', 'fold_n', 'fold_n', ('clamp_lift',)],
                      'pbias')]

    # PAIR, CASCODES AND MIRROR
    # placed under the middle of the folding rows, where the spines of fold_p, fold_n, mirror and
    # out run, so their trunks stay short
    centre = 38.0
    inp_cap = mim('inp_cap', 22, 22, 'inp', 'vss')
    pair_left = tap_column('pair_tap_left', 40.0)
    pair_row = [inp_cap, pair_left, pair, tap_column('pair_tap_right', 40.0)]
    cascode_row = [simple('pcas', True, 0.42, 10, 'pcas', 'pcas', 'vdd', True, 2),
                   simple('clamp', True, 1.0, 0.5, 'clamp_drain', 'clamp_gate', 'out', True),
                   simple('casp_p', True, 8.0, 1, 'mirror', 'pcas', 'fold_p', True),
                   simple('casp_n', True, 8.0, 1, 'out', 'pcas', 'fold_n', True)]
    mirror_row = [transistor('ncas', 0.42, ['ncas', (8, 'ncas'), None, (8, 'ncas'), 'vss'],
                             False),
                  simple('clamp_enable', False, 0.42, 0.15, 'clamp_drain', 'cmp_p', 'vss'),
                  transistor('mirror', 4.0, ['mirror_p', (4, 'mirror'), 'vss', (4, 'mirror'),
                                             'mirror_n'], False),
                  simple('casn_p', False, 4.0, 1, 'mirror', 'ncas', 'mirror_p'),
                  simple('casn_n', False, 4.0, 1, 'out', 'ncas', 'mirror_n'),
                  simple('cmp_n', False, 0.42, 0.15, 'cmp_n', 'cmp', 'vss'),
                  simple('cmp_p', False, 0.42, 0.15, 'cmp_p', 'cmp_n', 'vss'),
                  transistor('ref_sink', 1.0, ['clamp_gate', (8, 'ibias'), None, (8, 'ibias'),
                                               None, (8, 'ibias'), 'vss'], False)]
    clamp_row = [simple('lift', True, 1.0, 1, 'vss', 'vrep', 'clamp_lift', True),
                 simple('drop', True, 1.0, 1, 'clamp_ref', 'clamp_ref', 'clamp_lift', True,
                        drops),
                 simple('reference', True, 1.0, 0.5, 'clamp_gate', 'clamp_gate', 'clamp_ref',
                        True, references),
                 simple('cmp_np', True, 0.84, 0.15, 'cmp_n', 'cmp', 'vdd'),
                 simple('cmp_pp', True, 0.84, 0.15, 'cmp_p', 'cmp_n', 'vdd')]

    for element in n_units:
        block.row([element])
    # taps either side of the 40 um pair, whose lower half is too far from the row's strip (LU.2)
    block.row(pair_row, at={pair_left.cell.name: centre - 2.0})
    for element in p_units:
        block.row([element])
    block.row(cascode_row, at={'casp_p': centre + 4.0})
    block.row(mirror_row, at={'mirror': centre})
    block.row(clamp_row)
    return block.build()


CELLS = {'antalon_sw': antalon_sw, 'antalon_isrc': antalon_isrc, 'antalon_ota': antalon_ota}


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else 'build/gds')
    out.mkdir(parents=True, exist_ok=True)
    for name, function in CELLS.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(function())
        library.write_gds(str(out / f'{name}.gds'))


if __name__ == '__main__':
    main()
