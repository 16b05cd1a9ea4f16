import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "boundary": (235, 4),
}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}


# RULE VALUES (um)
GRID = 0.005
CONT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
DIFF_SPACE = 0.27
ENDCAP = 0.13
STUB = 0.26             # met1 stub width, wide enough for via1
TRACK = 0.30            # met2 track width, wide enough for via2
TRACK_PITCH = 0.50
TRACK_SPACE = 0.60      # end to end of two tracks on one level, pin to pin
TRUNK = 0.37            # met3 trunk width, with via2's wider enclosure on one side
STACK_GAP = 0.39        # poly to poly over an uncontacted stack node
PAD_GAP = 0.20          # diffusion top to gate contact pad
PAD = 0.33
OUTER = 1.10            # row edge to diffusion
PAIR_GAP = 0.60



def snap(v):
    return round(v / GRID) * GRID


class Wiring:
    """Where nets leave the channels: port lines that run the block's full height on met3, other
    trunks at explicit x, both from the block's centre line, track orders that override the
    default one channel by channel, and shields: a quiet net's track in a channel gets a track of
    the shield net on each side, over its span and on to the shield net's own line. Channels named
    in fitted share levels between any nets whose pins do not face each other, and keep each net
    of apart at least three levels from the nets it names wherever their spans overlap. The
    trunks of the nets in upper run on met4."""

    def __init__(self, centre, port_lines, trunks, track_order=None, shields=None, fitted=(), apart=None, upper=()):
        self.centre = centre
        self.upper = set(upper)
        self.port_lines = port_lines
        self.trunks = trunks
        self.track_order = track_order or {}
        self.shields = shields or {}
        self.fitted = set(fitted)
        self.apart = {}
        for net, others in (apart or {}).items():
            for other in others:
                self.apart.setdefault(net, set()).add(other)
                self.apart.setdefault(other, set()).add(net)

    @staticmethod
    def net(track):
        """The net a track carries; a shield track is named SHIELD:QUIET:SIDE."""
        return track.split(":")[0]

    def trunk_x(self, net):
        net = self.net(net)
        if net in self.port_lines:
            return self.centre + self.port_lines[net]
        if net in self.trunks:
            return self.centre + self.trunks[net]
        return None


class Canvas:
    def __init__(self, layout, cell, wiring):
        self.layout = layout
        self.cell = cell
        self.wiring = wiring
        self.index = {k: layout.layer(*v) for k, v in LAYERS.items()}
        self.regions = {}
        self.rails = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.regions.setdefault(layer, db.Region()).insert(
            db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, net, x0, y0, x1, y1):
        pin = self.layout.layer(*PINS[layer])
        text = self.layout.layer(*LABELS[layer])
        self.cell.shapes(pin).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
        self.cell.shapes(text).insert(db.DText(net, db.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))

    def close(self, layer, gap):
        # Implant, well and threshold layers of neighbouring devices merge instead of leaving
        # a gap under their minimum spacing.
        half = round(gap * 500)
        if layer not in self.regions:
            return
        self.regions[layer] = self.regions[layer].sized(half).sized(-half)

    def write(self, path):
        for layer, region in self.regions.items():
            self.cell.shapes(self.index[layer]).insert(region.merged())
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


# DEVICES

class Row:
    """One row of devices with its tap rail; v runs from the outer edge's diffusion line inwards."""

    def __init__(self, canvas, kind, devices, x0, x1, y_origin, direction):
        self.c = canvas
        self.kind = kind
        self.devices = devices
        self.x0, self.x1 = x0, x1
        self.origin = y_origin
        self.dir = direction
        self.height = max(d.height if hasattr(d, "draw") else diff_height(d) for d in self.devices)
        self.pad = self.height + PAD_GAP
        self.inner = self.pad + PAD + 0.10
        self.rail = "vdd" if kind == "p" else "vss"
        self.pins = []

    def y(self, v):
        return self.origin + self.dir * v

    def box(self, layer, x0, v0, x1, v1):
        self.c.box(layer, x0, self.y(v0), x1, self.y(v1))

    def draw(self, centre):
        self.draw_rail()
        for device in self.devices:
            if hasattr(device, "draw"):
                device.draw(self, centre)
            else:
                self.draw_mos(device, centre)
        well = "nsdm" if self.kind == "n" else "psdm"
        self.box(well, self.x0, -0.125, self.x1, self.height + 0.125)
        if self.kind == "p":
            self.box("nwell", self.x0 - 0.3, -OUTER, self.x1 + 0.3, self.height + 0.30)

    def draw_rail(self):
        tap0, tap1 = -0.86, -0.45
        self.box("tap", self.x0, tap0, self.x1, tap1)
        self.box("psdm" if self.kind == "n" else "nsdm", self.x0 - 0.125, tap0 - 0.125, self.x1 + 0.125, tap1 + 0.125)
        self.box("li", self.x0, tap0, self.x1, tap1)
        self.box("met1", self.x0, tap0 - 0.04, self.x1, tap1 + 0.04)
        middle = (tap0 + tap1) / 2
        x = self.x0 + 0.2
        while x < self.x1 - 0.2:
            self.c.square("licon", x, self.y(middle), CONT)
            self.c.square("mcon", x, self.y(middle), CONT)
            x += 0.68
        self.rail_v = tap1

        # rail to its supply line, which may lie beyond the row's end
        line = self.c.wiring.trunk_x(self.rail)
        self.box("met1", min(self.x0, line - 0.3), tap0 - 0.04, max(self.x1, line + 0.3), tap1 + 0.04)
        self.c.square("via", line, self.y(middle), 0.15)
        self.c.square("met2", line, self.y(middle), 0.4)
        self.c.square("via2", line, self.y(middle), 0.2)
        self.c.rails.append(self.y(middle))

    def draw_mos(self, device, centre):
        name, kind, w = device[:3]
        x, diff_rows = device[7], device[6]
        drain, gate, source, body = device[5].split()
        if body != self.rail or kind[0] != self.kind:
            sys.exit(f"{name}: a {kind} device with body {body} cannot sit in a {self.kind} row")
        gates, gaps, width = columns(device)
        left = snap(centre + x - width / 2)
        height = diff_height(device)

        for r in range(diff_rows):
            v0 = r * (w + DIFF_SPACE)
            self.box("diff", left, v0, left + width, v0 + w)
        if kind.endswith("lvt"):
            self.box("lvtn", left - 0.18, -0.18, left + width + 0.18, height + 0.18)

        # gates and their contact pads
        # A long gate's pad sits off centre, to the left in a lower row and to the right in an
        # upper one, so that crossed devices of a quad do not bring their gates down one line.
        for offset, l, net in gates:
            gx = left + offset
            e = contact_distance(l)
            shift = -self.dir * min(0.5, l / 2 + e - 0.42) if l >= 1.0 else 0.0
            px = gx + shift
            self.box("poly", gx - l / 2, -ENDCAP, gx + l / 2, self.pad + PAD)
            pad = max(l, PAD) if shift == 0 else PAD
            self.box("poly", px - pad / 2, self.pad, px + pad / 2, self.pad + PAD)
            self.box("licon", px - CONT / 2, self.pad + 0.08, px + CONT / 2, self.pad + 0.25)
            self.box("npc", px - pad / 2 - 0.1, self.pad - 0.02, px + pad / 2 + 0.1, self.pad + 0.35)
            self.box("li", px - CONT / 2, self.pad, px + CONT / 2, self.pad + PAD)
            self.box("mcon", px - CONT / 2, self.pad + 0.08, px + CONT / 2, self.pad + 0.25)
            self.pins.append((net, px, self.pad + 0.02))

        # source and drain strips
        for offset, net in gaps:
            sx = left + offset
            contacts = []
            for r in range(diff_rows):
                v0 = r * (w + DIFF_SPACE)
                count = max(1, int((w - 0.12 - CONT) / LICON_PITCH) + 1)
                span = count * LICON_PITCH - (LICON_PITCH - CONT)
                for k in range(count):
                    contacts.append(v0 + (w - span) / 2 + k * LICON_PITCH)
            for v in contacts:
                self.box("licon", sx - CONT / 2, v, sx + CONT / 2, v + CONT)
            low, high = contacts[0] - 0.08, contacts[-1] + CONT + 0.08
            if net == self.rail:
                self.box("li", sx - CONT / 2, self.rail_v, sx + CONT / 2, high)
                continue
            self.box("li", sx - CONT / 2, low, sx + CONT / 2, high)
            v = low + 0.08
            while v + CONT <= high - 0.08 + 1e-6:
                self.box("mcon", sx - CONT / 2, v, sx + CONT / 2, v + CONT)
                v += MCON_PITCH
            self.pins.append((net, sx, low + 0.02))



def contact_distance(l):
    """Poly edge to contact centre, so that a gate pad's stub clears its neighbours' stubs."""
    return max(0.14, 0.42 - l / 2)


def columns(device):
    """Gate columns (offset, L, net) and contacted strips (offset, net) from the diffusion's left
    edge, and the width. Several gates in the gate field, listed from drain to source, make a
    series stack on one diffusion with its inner nodes uncontacted."""
    lengths, fingers, nets, diff_rows, x = device[3], device[4], device[5], device[6], device[7]
    outward = len(device) > 8 and device[8] == "out"
    mirrored = (x > 0) != outward
    drain, gate, source, _ = nets.split()
    names = gate.split(",")
    if not isinstance(lengths, tuple):
        lengths = (lengths,) * len(names)
    if len(names) > 1:
        stack = list(zip(names, lengths))
        if not mirrored:
            stack.reverse()
        ends = (drain, source) if mirrored else (source, drain)
        cols = [(net, l, i == len(stack) - 1) for i, (net, l) in enumerate(stack)]
        first = ends[0]
        last_nets = [ends[1]]
    else:
        count = fingers // diff_rows
        cols = [(names[0], lengths[0], True)] * count
        first = (source, drain)[mirrored]
        last_nets = [(source, drain)[(k + 1 + mirrored) % 2] for k in range(count)]

    gates, gaps = [], [(0.145, first)]
    x = 0.145
    previous = None
    for i, (net, l, contacted_after) in enumerate(cols):
        if previous is None or gaps[-1][0] == x:
            x += contact_distance(l)
        else:
            x += STACK_GAP
        gates.append((x + l / 2, l, net))
        x += l
        if contacted_after or len(names) == 1:
            x += contact_distance(l)
            gaps.append((x, last_nets[min(i, len(last_nets) - 1)] if len(names) == 1 else last_nets[0]))
        previous = l
    return gates, gaps, x + 0.145


def diff_height(device):
    w, diff_rows = device[2], device[6]
    return diff_rows * w + (diff_rows - 1) * DIFF_SPACE


def device_width(device):
    return columns(device)[2]


# ROUTING

def row_nets(kind, devices):
    rail = "vdd" if kind == "p" else "vss"
    nets = set()
    for device in devices:
        if hasattr(device, "nets"):
            nets.update(device.nets())
            continue
        drain, gate, source, _ = device[5].split()
        nets.update(gate.split(","))
        nets.update(n for n in (drain, source) if n != rail)
    return nets


def track_order(wiring, name, low_nets, high_nets, rows=None):
    if name in wiring.track_order:
        return wiring.track_order[name]

    # Nets of the lower row only take the lowest tracks and those of the upper row only the
    # highest, so that stubs from the two rows cross only for nets that both rows use.
    def rank(net):
        return (0 if net not in high_nets else 2 if net not in low_nets else 1, net)
    order = sorted(low_nets | high_nets, key=rank)
    if not rows or len(rows) < 2:
        return order

    above = facing(order, rows)
    result = []
    left = list(order)
    while left:
        ready = [net for net in left if not (above[net] & set(left))]
        if not ready:
            sys.exit(f"channel {name}: facing pins need a track order that has a cycle: {' '.join(left)}")
        result.append(ready[0])
        left.remove(ready[0])
    return result


def facing(nets, rows):
    """Where a lower-row pin of one net faces an upper-row pin of another, the lower pin's net
    must take the lower track, or their stubs overlap. For each net, the nets that must lie below it."""
    above = {net: set() for net in nets}
    if len(rows) < 2:
        return above
    for net_a, xa, _ in rows[0].pins:
        for net_b, xb, _ in rows[1].pins:
            if net_a != net_b and abs(xa - xb) < STUB + 0.14:
                above.setdefault(net_b, set()).add(net_a)
    return above


def add_shields(wiring, name, order, spans):
    """Shield tracks either side of each quiet net of the channel, spanning it and the shield
    net's line. Packing places them just below and just above it."""
    for quiet, shield in wiring.shields.get(name, {}).items():
        if quiet not in spans:
            continue
        a, b = spans[quiet]
        line = wiring.trunk_x(shield)
        span = (min(a - 0.6, line), max(b + 0.6, line))
        below, above = f"{shield}:{quiet}:below", f"{shield}:{quiet}:above"
        spans[below] = spans[above] = span
        k = order.index(quiet)
        order = order[:k] + [below, quiet, above] + order[k + 1:]
    return order


def pack_tracks(order, spans, high_only):
    """Track levels from the bottom. Nets share a level where their spans leave room between
    them, and each net sits above every net before it in the order whose span it overlaps."""
    level = {}
    lower = 0
    for net in order:
        a, b = spans[net]
        overlaps = [level[n] for n in level if spans[n][0] < b + TRACK_SPACE and a < spans[n][1] + TRACK_SPACE]
        if net in high_only and not lower:
            lower = max(level.values(), default=0)
        floor = lower if net in high_only else 0
        level[net] = max([floor] + [k + 1 for k in overlaps])
    return level


def fit_tracks(order, spans, high_only, below, apart):
    """Track levels from the bottom, each net on the lowest level where its span leaves room and
    that lies above the nets whose pins its own pins face. A shield pair and its quiet net take
    three levels in a row."""
    level = {}
    lower = 0

    def free(net, k):
        a, b = spans[net]
        for n in level:
            if not (spans[n][0] < b + TRACK_SPACE and a < spans[n][1] + TRACK_SPACE):
                continue
            if level[n] == k or (n in apart.get(net, ()) and abs(level[n] - k) < 3):
                return False
        return True

    group = []
    for i, net in enumerate(order):
        if net in level:
            continue
        group = [net]
        if net.endswith(":below"):
            group = order[i:i + 3]
        if net in high_only and not lower:
            lower = max(level.values(), default=0)
        floor = lower if net in high_only else 0
        for member in group:
            floor = max([floor] + [level[n] + 1 - group.index(member) for n in below.get(member, ()) if n in level])
        k = floor
        while not all(free(member, k + j) for j, member in enumerate(group)):
            k += 1
        for j, member in enumerate(group):
            level[member] = k + j
    return level


def draw_channel(canvas, name, rows, levels, y0, trunk_spans, spans):
    ys = {net: y0 + 0.30 + TRACK / 2 + k * TRACK_PITCH for net, k in levels.items()}
    stubs = []
    for row in rows:
        for net, x, v in row.pins:
            y_pin = row.y(v)
            y_end = ys[net] + row.dir * (TRACK / 2 + 0.01)
            canvas.box("met1", x - STUB / 2, y_pin, x + STUB / 2, y_end)
            stubs.append((net, x, min(y_pin, y_end), max(y_pin, y_end)))

    # Stubs of one net that land closer than a via pitch are bridged on met1 and share one via.
    for net, y in ys.items():
        xs = sorted(x for n, x, _, _ in stubs if n == net)
        groups = []
        for x in xs:
            if groups and x - groups[-1][-1] < STUB + 0.14:
                groups[-1].append(x)
            else:
                groups.append([x])
        for group in groups:
            canvas.box("met1", group[0] - STUB / 2, y - TRACK / 2 - 0.01, group[-1] + STUB / 2, y + TRACK / 2 + 0.01)
            canvas.square("via", (group[0] + group[-1]) / 2, y, 0.15)
    for i, (net_a, xa, a0, a1) in enumerate(stubs):
        for net_b, xb, b0, b1 in stubs[i + 1:]:
            if net_a != net_b and abs(xa - xb) < STUB + 0.14 and a0 < b1 + 0.14 and b0 < a1 + 0.14:
                sys.exit(f"channel {name}: stubs of {net_a} and {net_b} collide at x {xa:.3f}")

    for net, y in ys.items():
        xs = [x for row in rows for n, x, _ in row.pins if n == net]
        trunk = canvas.wiring.trunk_x(net)
        if ":" in net:
            xs += list(spans[net])
        if trunk is not None:
            xs.append(trunk)
            canvas.square("via2", trunk, y, 0.2)
            trunk_spans.setdefault(Wiring.net(net), []).append(y)
            if Wiring.net(net) in ("vss", "vdd"):
                canvas.rails.append(y)
        elif len(xs) < 2:
            sys.exit(f"channel {name}: {net} has one pin and no trunk")
        canvas.box("met2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)


def net_spans(wiring, rows, nets):
    spans = {}
    for net in nets:
        xs = [x for row in rows for n, x, _ in row.pins if n == net]
        if wiring.trunk_x(net) is not None:
            xs.append(wiring.trunk_x(net))
        spans[net] = (min(xs), max(xs))
    return spans


def draw_pairs(canvas, pairs, x0, x1, centre, y, trunk_spans):
    for name, low_spec, high_spec in pairs:
        low = Row(canvas, low_spec[0], low_spec[1], x0, x1, y + OUTER, 1)
        low.draw(centre)
        channel_y0 = y + OUTER + low.inner
        low_nets = row_nets(*low_spec)
        high_nets = row_nets(*high_spec) if high_spec else set()
        rows = [low]
        if high_spec:
            # the upper row's pins, to size the channel before the row is placed
            trial = Row(Canvas(db.Layout(), None, canvas.wiring), high_spec[0], high_spec[1], x0, x1, 0.0, -1)
            trial.draw(centre)
            rows.append(trial)
        order = track_order(canvas.wiring, name, low_nets, high_nets, rows)
        spans = net_spans(canvas.wiring, rows, low_nets | high_nets)
        order = add_shields(canvas.wiring, name, order, spans)
        if name in canvas.wiring.fitted:
            levels = fit_tracks(order, spans, high_nets - low_nets, facing(order, rows), canvas.wiring.apart)
        else:
            levels = pack_tracks(order, spans, high_nets - low_nets)
        channel = 0.30 + (max(levels.values()) + 1) * TRACK_PITCH + 0.10
        rows = [low]
        if high_spec:
            high = Row(canvas, high_spec[0], high_spec[1], x0, x1, 0.0, -1)
            high.origin = channel_y0 + channel + high.inner
            high.draw(centre)
            rows.append(high)
            y = high.origin + OUTER + PAIR_GAP
        else:
            y = channel_y0 + channel + PAIR_GAP
        draw_channel(canvas, name, rows, levels, channel_y0, trunk_spans, spans)
        if "--tracks" in sys.argv:
            print(name, "; ".join(" ".join(sorted(n for n in levels if levels[n] == k)) for k in range(max(levels.values()) + 1)))
    return y



def draw_strip(canvas, cx, cy, width, length):
    """One res_high_po strip, current along y, with the kit generator's head geometry."""
    half = width / 2
    body = length / 2
    end = body + 2.08
    canvas.box("poly", cx - half, cy - end, cx + half, cy + end)
    canvas.box("polyres", cx - half, cy - body, cx + half, cy + body)
    slots = max(1, int((width - 0.57 + 0.52) / 0.71 + 1e-6))
    first = 0.285 if slots > 1 or width > 0.6 else (width - 0.19) / 2
    for sign in (-1, 1):
        for k in range(slots):
            lx = cx - half + first + k * 0.71
            canvas.box("licon", lx, cy + sign * body, lx + 0.19, cy + sign * (end - 0.08))
        canvas.box("li", cx - half, cy + sign * (body - 0.08), cx + half, cy + sign * end)
        canvas.box("met1", cx - half + 0.02, cy + sign * (body - 0.025), cx + half - 0.02, cy + sign * (end - 0.06))
        columns = max(1, int((width - 0.16 - CONT) / MCON_PITCH) + 1)
        for i in range(columns):
            for j in range(6):
                mx = cx - half + 0.08 + i * MCON_PITCH
                my = cy + sign * (body + 0.01 + j * MCON_PITCH)
                canvas.box("mcon", mx, my, mx + CONT, my + sign * CONT)
    return cy - end, cy + end


# FINISHING

def draw_trunks(canvas, trunk_spans, height, labels):
    """met3 trunks over the span of their vias, or met4 ones for the nets of upper, port lines over
    the whole height, and labels."""
    wiring = canvas.wiring
    for net, ys in trunk_spans.items():
        x = wiring.trunk_x(net)
        y0, y1 = (0.0, height) if net in wiring.port_lines else (min(ys) - 0.2, max(max(ys) + 0.2, min(ys) + 1.2))
        if net in wiring.upper:
            canvas.box("met4", x - TRUNK / 2, y0, x + TRUNK / 2, y1)
            for y in ys:
                canvas.box("met3", x - TRUNK / 2, y - 0.35, x + TRUNK / 2, y + 0.35)
                canvas.square("via3", x, y, 0.2)
        else:
            canvas.box("met3", x - TRUNK / 2, y0, x + TRUNK / 2, y1)
        if net in labels:
            canvas.label("met3", net, x - TRUNK / 2, y1 - 1.0, x + TRUNK / 2, y1 - 0.2)


def finish(canvas, width, height, path):
    """Implants and wells merged across small gaps, the boundary, and the GDS."""
    canvas.close("nwell", 1.3)
    for layer in ("nsdm", "psdm", "lvtn", "npc"):
        canvas.close(layer, 0.4)
    canvas.box("boundary", 0.0, 0.0, width, height)
    canvas.write(path)
