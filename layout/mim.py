import sys

# RULE VALUES (um)
CELL = 1.0              # capm side of one unit cell, the netlist's w and l
CELL_PITCH = 1.84       # capm spacing 0.84 on a shared plate
ENCLOSE = 0.14          # plate around capm
EXTEND = 0.55           # plate beyond the end cells of a segment, for its vias
VIA_OFFSET = 0.32       # capm edge to the centre of a via on the plate's extension
CAPM_CLEAR = 1.34       # capm to any other plate or met3 line
M2_CLEAR = 0.14         # capm to met2 (capm.11)
M2_TRACK = 0.30
M2_PITCH = 0.46
M4_WIDE = 0.34          # strap over a row's top plates
M4_TRACK = 0.30
M4_PITCH = 0.65
M4_SPACE = 0.40          # strap to the first track, which leaves room for the bus via pads
COLUMN_JOIN = 0.40      # met3 strip that joins the leading dummies
MIN_GAP = 1.50          # capm to capm between rows: plates 1.22 apart, capm 1.36 from the next plate


class Segment:
    def __init__(self, top, plate, count, first):
        self.top, self.plate, self.count, self.first = top, plate, count, first

    @property
    def dummy(self):
        return self.top == self.plate


class MimArray:
    """Rows of 1 by 1 um MIM cells on shared met3 plates, top plates strapped on met4.

    A row is a list of (top net, plate net, cells) from the bus side outwards. Each segment is
    one plate, which runs on into the next segment where that has the same plate net; a segment
    whose top net is its plate net is a dummy, shorted on its own strap. Top
    straps run along the row, and a strap whose net is the plate of the segment just before it
    lands on that plate's extension, which links a series pair's middle node inside the row.
    Where rows in a stack start with the same plate or top net in the same column, a met3 or
    met4 strip joins them down that column and only the lowest row sends the net out; a strap
    of that net in the row below rises to the stack where it can. Every other plate and strap
    leaves the array on met2 and met4 tracks in the gap below its row and climbs to its met3
    bus, whose x the wiring gives; a plate whose net has no bus stays inside the array."""

    def __init__(self, canvas, rows, x_bus_edge, y0, direction, buses=None, outer=None, column=None, sheets=()):
        self.c = canvas
        self.sheets = set(sheets)           # plate nets whose stack fills the gaps between its rows
        self.buses = buses or {}
        self.outer = outer or {}
        self.column = column                # net of the leading dummies, joined down the first column
        self.rows = [[Segment(*s, 0) for s in row] for row in rows]
        self.dir = direction
        self.edge = x_bus_edge              # capm edge of the first column, bus side
        self.y0 = y0
        self.place()

    # GEOMETRY

    def x(self, u):
        return self.edge + self.dir * u

    def hbox(self, layer, u0, y0, u1, y1):
        self.c.box(layer, self.x(u0), y0, self.x(u1), y1)

    def place(self):
        columns = []
        for row in self.rows:
            col = 0
            previous = None
            for seg in row:
                if previous is not None:
                    col += 1                # one empty column between plates
                seg.first = col
                col += seg.count
                previous = seg
            columns.append(col)
        if len(set(columns)) != 1:
            sys.exit(f"MIM array rows differ in length: {columns}")
        self.columns = columns[0]

        # stacks of rows whose first unit has one plate or one top net, joined down a column
        self.plate_stacks = self.stacks(lambda seg: seg.plate)
        self.top_stacks = self.stacks(lambda seg: seg.top)

        # exits a row sends through the gap below it
        self.plate_exits, self.strap_exits = [], []
        for r, row in enumerate(self.rows):
            plates = [s for i, s in enumerate(row) if not s.dummy and self.bus(s.plate) is not None
                      and not self.shared(row, i) and not self.outward(row, i)
                      and not (i == 1 and self.stacked(self.plate_stacks, r))]
            straps = []
            for i, seg in enumerate(row):
                if i == 0 or seg.top == row[i - 1].top:
                    continue
                if i == 1 and self.stacked(self.top_stacks, r):
                    continue
                if seg.top == row[i - 1].plate and not row[i - 1].dummy:
                    continue
                if self.last_run(row, i) and seg.top in self.outer:
                    continue
                straps.append(seg)
            self.plate_exits.append(plates)
            self.strap_exits.append(straps)
        self.risers = self.find_risers()
        for r, seg in self.risers:
            self.strap_exits[r].remove(seg)
        levels2 = max(len(p) for p in self.plate_exits)
        levels4 = max(len(s) for s in self.strap_exits)
        gap = max(MIN_GAP, 2 * M2_CLEAR + levels2 * M2_PITCH - (M2_PITCH - M2_TRACK),
                  M4_WIDE + M4_SPACE + M4_TRACK / 2 + (levels4 - 1) * M4_PITCH + 0.165 + 0.30 - CELL)
        self.pitch = round((CELL + gap) / 0.01 + 0.499) * 0.01
        self.height = len(self.rows) * self.pitch
        self.width = self.columns * CELL_PITCH - (CELL_PITCH - CELL)

    def stacks(self, key):
        """Runs of two or more rows, (first row, last row), whose first unit after the leading
        dummy starts in one column with one net."""
        def start(row):
            if len(row) < 2 or row[1].dummy or key(row[1]) == "vss":
                return None
            return key(row[1]), row[1].first

        runs = []
        for r, row in enumerate(self.rows):
            if start(row) is None:
                continue
            if runs and runs[-1][1] == r - 1 and start(self.rows[r - 1]) == start(row):
                runs[-1][1] = r
            else:
                runs.append([r, r])
        return [tuple(run) for run in runs if run[1] > run[0]]

    def find_risers(self):
        """Runs, (row, first segment), that reach the top stack above them on a met4 riser from
        their strap's bus-side end, where the gap between holds only the stack's own exits."""
        risers = []
        for first, _ in self.top_stacks:
            row = self.rows[first]
            net = row[1].top
            if first == 0 or any(seg.top != net for seg in self.strap_exits[first]):
                continue
            end = next((i for i in range(1, len(row)) if row[i].top != net), len(row)) - 1
            u1 = self.capm_left(row[end].first + row[end].count - 1) + CELL - 0.17
            for seg in self.strap_exits[first - 1]:
                u0 = self.capm_left(seg.first) - 0.50
                if seg.top == net and self.capm_left(row[1].first) - 0.50 <= u0 and u0 + M4_WIDE <= u1:
                    risers.append((first - 1, seg))
        return risers

    @staticmethod
    def stacked(stacks, r):
        """Whether a row reaches its stack's net through the row below."""
        return any(first < r <= last for first, last in stacks)

    @staticmethod
    def shared(row, i):
        """Whether a segment's plate continues the plate of the segment before it."""
        return i > 0 and not row[i - 1].dummy and row[i].plate == row[i - 1].plate

    @staticmethod
    def last_run(row, i):
        return all(seg.top == row[i].top for seg in row[i:])

    def outward(self, row, i):
        """Whether a plate reaches its net through the closing dummies' strap to an outer line."""
        return (i + 1 < len(row) and row[i + 1].dummy and self.shared(row, i + 1)
                and self.last_run(row, i + 1) and row[i].plate in self.outer)

    def bus(self, net):
        if net in self.buses:
            return self.buses[net]
        return self.c.wiring.trunk_x(net)

    def capm_left(self, col):
        return col * CELL_PITCH

    # DRAWING

    def draw(self, trunk_spans):
        for r, row in enumerate(self.rows):
            self.draw_row(r, row, self.bottom(r), trunk_spans)

        # stack joins on the plates' and straps' bus-side ends, and risers to the stacks
        for first, last in self.plate_stacks:
            u0 = self.capm_left(self.rows[first][1].first) - EXTEND
            self.hbox("met3", u0, self.bottom(first) - ENCLOSE, u0 + COLUMN_JOIN, self.bottom(last) + CELL + ENCLOSE)
            if self.rows[first][1].plate in self.sheets:
                for r in range(first, last):
                    u1 = min(self.capm_left(self.rows[k][1].first + self.rows[k][1].count - 1) for k in (r, r + 1)) + CELL + EXTEND
                    self.hbox("met3", u0, self.bottom(r) + CELL, u1, self.bottom(r + 1))
        for first, last in self.top_stacks:
            u0 = self.capm_left(self.rows[first][1].first) - 0.50
            self.hbox("met4", u0, self.bottom(first) + (CELL - M4_WIDE) / 2, u0 + M4_WIDE,
                      self.bottom(last) + (CELL + M4_WIDE) / 2)
        for r, seg in self.risers:
            u0 = self.capm_left(seg.first) - 0.50
            self.hbox("met4", u0, self.bottom(r) + (CELL - M4_WIDE) / 2, u0 + M4_WIDE, self.bottom(r + 1) + (CELL + M4_WIDE) / 2)

        # The leading dummies' plates are joined down the first column to the closing dummy rows,
        # so that no vss strap runs beside a row's exits to the buses. The join is a narrow met3
        # strip on the column's far side from the buses, where the exits only cross it.
        if self.column is not None:
            u1 = self.capm_left(0) + CELL + EXTEND
            self.hbox("met3", u1 - COLUMN_JOIN, self.y0 + self.pitch - CELL - ENCLOSE, u1, self.y0 + self.height + ENCLOSE)

    def bottom(self, r):
        """The capm bottom of a row."""
        return self.y0 + (r + 1) * self.pitch - CELL

    def joined(self, seg):
        return seg.first == 0 and seg.dummy and seg.top == self.column

    def draw_row(self, r, row, bottom, trunk_spans):
        centre = bottom + CELL / 2
        for i, seg in enumerate(row):
            u0 = self.capm_left(seg.first)
            u1 = self.capm_left(seg.first + seg.count - 1) + CELL
            self.hbox("met3", u0 - EXTEND, bottom - ENCLOSE, u1 + EXTEND, bottom + CELL + ENCLOSE)
            for k in range(seg.count):
                a = self.capm_left(seg.first + k)
                self.hbox("capm", a, bottom, a + CELL, bottom + CELL)
                self.hbox("via3", a + 0.4, bottom + 0.4, a + 0.6, bottom + 0.6)
            if seg.dummy:
                self.via3(u0 - VIA_OFFSET, centre)
            if self.shared(row, i):
                before = row[i - 1]
                a = self.capm_left(before.first + before.count - 1) + CELL
                self.hbox("met3", a, bottom - ENCLOSE, u0, bottom + CELL + ENCLOSE)

        # straps, one a run of segments with one top net
        runs = []
        for i, seg in enumerate(row):
            if i and seg.top == row[i - 1].top:
                runs[-1].append(seg)
            else:
                runs.append([seg])
        for j, run in enumerate(runs):
            first, last = run[0], run[-1]
            u0 = self.capm_left(first.first) - 0.50
            u1 = self.capm_left(last.first + last.count - 1) + CELL - 0.17
            k = row.index(first)
            linked = k > 0 and first.top == row[k - 1].plate and not row[k - 1].dummy
            if linked:
                before = row[k - 1]
                a = self.capm_left(before.first + before.count - 1) + CELL
                self.via3(a + VIA_OFFSET, centre)
                u0 = a + VIA_OFFSET - 0.165
            if j == len(runs) - 1 and first.top in self.outer:
                u1 = self.to_outer(first.top) + 0.2
                self.via3(u1 - 0.2, centre, bus=True)
                trunk_spans.setdefault(first.top, []).append(centre)
            elif j == 0 and self.bus(first.top) is not None and not self.joined(first):
                u0 = self.to_bus(first.top) - 0.2
                self.via3(u0 + 0.2, centre, bus=True)
                trunk_spans.setdefault(first.top, []).append(centre)
            self.hbox("met4", u0, centre - M4_WIDE / 2, u1, centre + M4_WIDE / 2)

        # met4 tracks in the gap below, levels rising away from the bus
        for level, seg in enumerate(self.strap_exits[r]):
            y = centre - M4_WIDE / 2 - M4_SPACE - M4_TRACK / 2 - level * M4_PITCH
            u = self.capm_left(seg.first) - 0.35
            self.hbox("met4", u - M4_TRACK / 2, y - M4_TRACK / 2, u + M4_TRACK / 2, centre)
            end = self.to_bus(seg.top)
            self.hbox("met4", end - 0.2, y - M4_TRACK / 2, u + M4_TRACK / 2, y + M4_TRACK / 2)
            self.via3(end, y, bus=True)
            trunk_spans.setdefault(seg.top, []).append(y)

        # plate vias and met2 tracks in the gap below
        for level, seg in enumerate(self.plate_exits[r]):
            y = bottom - M2_CLEAR - M2_TRACK / 2 - level * M2_PITCH
            u = self.capm_left(seg.first) - VIA_OFFSET
            self.hbox("via2", u - 0.1, centre - 0.1, u + 0.1, centre + 0.1)
            self.hbox("met2", u - 0.15, y - M2_TRACK / 2, u + 0.15, centre + 0.2)
            end = self.to_bus(seg.plate)
            self.hbox("met2", end - 0.2, y - M2_TRACK / 2, u + 0.15, y + M2_TRACK / 2)
            self.c.square("via2", self.x(end), y, 0.2)
            trunk_spans.setdefault(seg.plate, []).append(y)

    def to_bus(self, net):
        """The array coordinate of a net's bus, which must clear every capm."""
        u = (self.bus(net) - self.edge) * self.dir
        if u > -(CAPM_CLEAR + 0.25):
            sys.exit(f"MIM array: the bus of {net} lies {-u:.2f} um from the capm edge")
        return u

    def to_outer(self, net):
        """The array coordinate of a net's line beyond the far end of the rows."""
        u = (self.outer[net] - self.edge) * self.dir
        if u < self.width + CAPM_CLEAR + 0.25:
            sys.exit(f"MIM array: the outer line of {net} lies {u - self.width:.2f} um from the capm edge")
        return u

    def via3(self, u, y, bus=False):
        self.hbox("via3", u - 0.1, y - 0.1, u + 0.1, y + 0.1)
        if bus:
            self.hbox("met4", u - 0.2, y - 0.165, u + 0.2, y + 0.165)
