import pya

from canvas import LAYERS, Canvas

TRACK = 0.5
BUS_WIDTH = 0.24
DEVICE_GAP = 0.4
COPY_GAP = 0.8
M4_PITCH = 0.5
CLEARANCE = 0.25


# copy row from left to right: b the base copy, 0 to 2 the trim copies, x a dummy on vssa
# the base copy holds the centre slot and every group sits in pairs about it
COPIES = "x2b120b212b212b021b2x"
DRAIN = {"b": "db", "0": "d0", "1": "d1", "2": "d2"}

PORTS = ["pd", "vg", "mem", "rst", "trim0", "trim1", "trim2", "vbn", "vbp", "vdda", "vssa"]


def nmos(width, length, left, right, gate):
    return ("nmos", width, length, left, right, gate)


def pmos(width, length, left, right, gate):
    return ("pmos", width, length, left, right, gate)


def copy_row():
    row = [("ptap1", "vssa")]
    for letter in COPIES:
        if letter == "x":
            row.append(nmos(0.15, 0.13, "vssa", "vssa", "vssa"))
        else:
            row.append(nmos(0.15, 0.13, "pd", DRAIN[letter], "vg"))
    return row + [("ptap1", "vssa")]


def selection_row():
    row = [("ptap1", "vssa")]
    for bit in "210":
        row += [nmos(0.3, 0.13, f"d{bit}", "db", f"trim{bit}"),
                nmos(0.15, 0.13, f"d{bit}", "vdda", f"trimb{bit}"),
                nmos(0.15, 0.13, f"trimb{bit}", "vssa", f"trim{bit}")]
    row += [("mark",), ("gap", 0.8), ("well_begin",)]
    for bit in "012":
        row.append(pmos(0.15, 0.13, f"trimb{bit}", "vdda", f"trim{bit}"))
    return row + [("ntap1", "vdda"), ("well_end",)]


def long_row():
    row = [("well_begin",),
           ("ntap1", "vdda"),
           pmos(1.0, 8.0, "vloc", "vdda", "vbp"),
           ("ntap1", "vdda"),
           ("well_end",),
           ("gap", 1.0),
           ("ptap1", "vssa"),
           nmos(1.0, 8.0, "vloc", "vssa", "vloc")]

    # the starving device is drawn as three parallel fingers to keep the row low
    row += [nmos(1.4, 4.0, "rn", "vssa", "vloc") for _ in range(3)]
    return row + [nmos(1.0, 4.0, "sld", "vssa", "vloc"),
                  ("ptap1", "vssa")]


def nmos_row():
    return [("ptap1", "vssa"),
            ("mark",),
            nmos(0.15, 0.13, "vdda", "rn", "dumpb"),
            nmos(0.15, 0.13, "mem", "mem", "dumpb"),
            nmos(0.3, 0.13, "vdda", "db", "dumpb"),
            nmos(0.15, 0.13, "dumpb", "vssa", "run"),
            nmos(0.3, 0.13, "db", "mem", "run"),
            ("gap", 0.6),
            nmos(0.15, 0.13, "ramp", "rn", "run"),
            nmos(0.15, 0.13, "run", "vssa", "rst"),
            nmos(0.15, 0.13, "run", "vssa", "sense"),
            nmos(0.15, 0.13, "vssa", "sense", "rst"),
            nmos(0.15, 0.13, "sld", "sense", "senseb"),
            nmos(0.15, 0.13, "senseb", "vssa", "sense"),
            ("ptap1", "vssa")]


def pmos_row():
    return [("ntap1", "vdda"),
            ("mark",),
            pmos(0.15, 0.13, "dumpb", "vdda", "run"),
            ("gap", 0.6),
            pmos(0.15, 0.13, "ramp", "vdda", "run"),
            pmos(0.15, 0.13, "run", "nq", "sense"),
            pmos(0.15, 0.13, "nq", "vdda", "rst"),
            pmos(0.5, 1.0, "vdda", "sense", "ramp"),
            pmos(0.15, 0.13, "sense", "sfb", "rst"),
            pmos(0.15, 0.5, "sfb", "vdda", "senseb"),
            pmos(0.15, 0.13, "senseb", "sp", "sense"),
            ("ntap1", "vdda"),
            pmos(0.15, 2.0, "sp", "vdda", "vssa"),
            ("ntap1", "vdda")]


# cap_cmim: size, top plate, bottom plate
CAPS = [(5.0, "vloc", "vssa"), (1.2, "ramp", "vdda")]


# the trip and ramp nodes set the pump interval, mem takes the steering edges and vg closes the
# conveyor loop, so their buses and links keep an empty track on each side
# the copy drains need the same: a step of run coupled onto a drain lifts it above mem, and the
# copy current then takes tens of ns to pull it back before the switch conducts
GUARDED = {"sense", "senseb", "ramp", "mem", "vg", "db", "d0", "d1", "d2"}

# the ramp floats while it falls and vloc sets the ramp current, so their tracks and Metal4 keep
# two empty places from any neighbour
QUIET = {"ramp", "vloc"}

# nets that swing at every pulse take the tracks next to their row, so that their risers stay short
SWITCHED = {"run", "dumpb", "rst", "nq", "sense", "senseb", "sfb", "sp"}


def snap(value):
    return round(value / 0.005) * 0.005


def free(used, track, low, high):
    return all(low > end + 0.3 or high < start - 0.3 for start, end in used.get(track, []))


def assign(channel, risers):
    """Left-edge track assignment, switched nets first, then guarded ones.

    A riser coming down from the row above must end above any riser from below that it passes,
    so nets with a riser from below are placed first and the others must clear them.
    """
    def order(item):
        net, xs = item
        directions = {direction for _, direction in risers.get(net, [])}
        return (-min(directions, default=0), max(directions, default=0), net not in SWITCHED,
                -len(xs) if net in SWITCHED else 0, net not in GUARDED, min(xs))

    def clear(net, track):
        for x, direction in risers.get(net, []):
            for other, (other_track, _, _) in assigned.items():
                for other_x, other_direction in risers.get(other, []):
                    if abs(x - other_x) < 0.45 and direction != other_direction:
                        if (track - other_track) * direction >= 0:
                            return False
        return True

    used = {}
    assigned = {}
    for net, xs in sorted(channel.items(), key=order):
        low, high = min(xs) - 0.3, max(xs) + 0.3
        guard = 2 if net in QUIET else int(net in GUARDED)
        track = 0
        while not (all(free(used, t, low, high) for t in range(track - guard, track + guard + 1))
                   and clear(net, track)):
            track += 1
            if track > 60:
                raise RuntimeError(f"no track for {net}")
        for t in range(track - guard, track + guard + 1):
            used.setdefault(t, []).append((low, high))
        assigned[net] = (track, low, high)
    return assigned, max(track for track, _, _ in assigned.values()) + 1


class Row:
    def __init__(self, pump, items, well=False, rail=None, down=(), gap=DEVICE_GAP):
        self.pump = pump
        self.gap = gap
        self.rail = rail
        self.down = set(down)
        self.places = []
        self.pins = []
        self.down_pins = []
        self.gates = []
        self.stubs = []
        self.wells = []
        self.extent = None
        self.mark = 0.0
        cursor = 0.0
        for item in items:
            cursor = self.place(item, cursor)
        if well:
            self.wells.append((self.extent.left, self.extent.right))

        # metal1 rail under the row for the supply terminals, which rises once through a tap
        self.rail_y = self.extent.bottom - 0.5
        if rail:
            self.extent = pya.DBox(self.extent.left, self.rail_y, self.extent.right, self.extent.top)

    def place(self, item, x):
        pump = self.pump
        if item[0] == "mark":
            self.mark = x
            return x
        if item[0] == "gap":
            return x + item[1]
        if item[0] == "well_begin":
            self.well_start = x
            return x
        if item[0] == "well_end":
            self.wells.append((self.well_start, self.extent.right))
            return x
        if item[0] in ("ntap1", "ptap1"):
            kind, net = item
            size = (1, 0.78) if kind == "ntap1" else (0.78, 0.78)
            cell = pump.variant(kind, {"w": f"{size[0]}u", "l": f"{size[1]}u"})
            pad = pump.boxes(cell, "metal1")[0]
            centre = x + pad.center().x
            if net == self.rail:
                self.stubs.append((centre - 0.15, centre + 0.15, pad.bottom + 0.1))
            if net != self.rail or not any(name == net for _, _, name in self.pins):
                self.pins.append((centre, pad.center().y, net))
            extent = cell.dbbox().moved(x, 0)
        else:
            kind, width, length, left, right, gate = item
            cell = pump.variant(kind, {"w": f"{width}u", "l": f"{length}u", "ng": "1"})
            columns = pump.boxes(cell, "metal1")
            for column, net in zip(columns, [left, right]):
                if net == self.rail:
                    self.stubs.append((x + column.left, x + column.right, column.bottom + 0.1))
                elif net in self.down:
                    self.down_pins.append((x + column.center().x, column.top - 0.15, net))
                else:
                    self.pins.append((x + column.center().x, column.top - 0.15, net))

            # gate bar above the finger, contacted right of the device
            poly = pump.boxes(cell, "gatpoly")[0]
            active = pump.boxes(cell, "activ")[0]
            gate_x = x + active.right + 0.45
            self.gates.append((x + poly.left, poly.top, gate_x))
            self.pins.append((gate_x, poly.top + 0.15, gate))
            extent = cell.dbbox().moved(x, 0)
            extent = pya.DBox(extent.left, extent.bottom, max(extent.right, gate_x + 0.15),
                              max(extent.top, poly.top + 0.3))
        self.places.append((cell, x))
        self.extent = extent if self.extent is None else self.extent + extent
        return extent.right + self.gap

    def shift(self, dx):
        self.places = [(cell, x + dx) for cell, x in self.places]
        self.pins = [(x + dx, y, net) for x, y, net in self.pins]
        self.down_pins = [(x + dx, y, net) for x, y, net in self.down_pins]
        self.stubs = [(left + dx, right + dx, end) for left, right, end in self.stubs]
        self.gates = [(left + dx, top, gate_x + dx) for left, top, gate_x in self.gates]
        self.wells = [(left + dx, right + dx) for left, right in self.wells]
        self.extent = self.extent.moved(dx, 0)
        self.mark += dx

    def bottom(self):
        return self.extent.bottom

    def top(self):
        return self.extent.top


class Pump:
    def __init__(self):
        self.canvas = Canvas("nc_pump")
        self.variants = {}
        self.m4 = []

    def variant(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.canvas.layout.create_cell(kind, "SG13_dev", params)
        return self.variants[key]

    def boxes(self, cell, layer):
        layout = self.canvas.layout
        region = pya.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[layer]))).merged()
        boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
        return sorted(boxes, key=lambda box: box.left)

    def free_m4(self, target, net):
        """Nearest free Metal4 column on the grid to target."""
        base = round(target / M4_PITCH) * M4_PITCH
        guarded = 2 if net in QUIET else int(net in GUARDED | SWITCHED)
        for step in range(400):
            for x in (base + step * M4_PITCH, base - step * M4_PITCH):
                if all(abs(x - used) > M4_PITCH * (1 + max(guarded, other)) - 0.01
                       for used, other in self.m4):
                    self.m4.append((x, guarded))
                    return x
        raise RuntimeError("no free Metal4 column")

    def draw(self):
        canvas = self.canvas

        # rows from the bottom: copies, trim selection, long devices, then the nmos and the pmos
        # of the steering pair and one-shot
        self.rows = [Row(self, copy_row(), gap=COPY_GAP), Row(self, selection_row(), rail="vssa"),
                     Row(self, long_row(), rail="vssa"),
                     Row(self, nmos_row(), rail="vssa", down=("db", "mem", "vdda")),
                     Row(self, pmos_row(), True, "vdda")]
        rows = self.rows
        rows[1].shift(snap(rows[0].extent.center().x - rows[1].extent.center().x))
        rows[3].shift(snap(rows[1].mark - rows[3].mark))
        rows[4].shift(snap(rows[3].mark + 5.0 - rows[4].mark))
        rows[2].shift(snap(rows[3].extent.right - rows[2].extent.right))
        top = len(rows) - 1

        # the ramp capacitor sits above the top channel, over the devices of its plate net
        def centre_of(net):
            xs = [x for row in rows for x, _, name in row.pins if name == net]
            return sum(xs) / len(xs)

        # the local line's capacitor sits beyond the row ends and drops into the channel of the long
        # devices, because a switched net beside vloc kicks the starving current for the whole interval
        ramp_x = snap(centre_of("ramp") - CAPS[1][0] / 2)
        local_x = snap(max(row.extent.right for row in rows) + 2.0)
        cap_x = [local_x, ramp_x]
        cap_channel = [2, top]
        drops = []
        for (size, plate, bottom), x, index in zip(CAPS, cap_x, cap_channel):
            drops.append((x + size / 2, plate, index))
            drops.append((x + size + 1.8, bottom, index))
        for x, net, _ in drops:
            self.m4.append((x, net in GUARDED))

        # nets of each channel, with Metal4 links between channels
        channels = {index: {} for index in range(len(rows))}
        risers = {index: {} for index in channels}
        for index, row in enumerate(rows):
            for x, _, net in row.pins:
                channels[index].setdefault(net, []).append(x)
                risers[index].setdefault(net, []).append((x, 1))
            for x, _, net in row.down_pins:
                channels[index - 1].setdefault(net, []).append(x)
                risers[index - 1].setdefault(net, []).append((x, -1))
        for x, net, index in drops:
            channels[index].setdefault(net, []).append(x)
        channels[top].setdefault("vbn", []).extend([rows[-1].extent.left, rows[-1].extent.left + 2.0])

        links = []
        for net in sorted({net for channel in channels.values() for net in channel}):
            present = [index for index, channel in channels.items() if net in channel]
            if len(present) < 2:
                continue
            spans = [(min(channels[index][net]), max(channels[index][net])) for index in present]
            low, high = max(span[0] for span in spans), min(span[1] for span in spans)
            x = self.free_m4((low + high) / 2, net)
            for index in present:
                channels[index][net].append(x)
            links.append((x, net, present))

        tracks = {index: assign(channel, risers[index]) for index, channel in channels.items()}

        # rows and channels stacked upwards
        ceiling = 0.0
        track_y = {}
        for index, row in enumerate(rows):
            row.y = snap(ceiling - row.bottom()) if index else 0.0
            base = row.y + row.top() + CLEARANCE
            assigned, count = tracks[index]
            track_y[index] = {net: base + TRACK * track for net, (track, _, _) in assigned.items()}
            ceiling = base + TRACK * (count - 1) + 0.12 + 1.0

        for index, row in enumerate(rows):
            self.draw_row(row, track_y[index], track_y.get(index - 1))
        for index, (assigned, _) in tracks.items():
            for net, (_, low, high) in assigned.items():
                y = track_y[index][net]
                canvas.box("metal3", low, y - BUS_WIDTH / 2, high, y + BUS_WIDTH / 2)

        for x, net, present in links:
            ys = [track_y[index][net] for index in present]
            canvas.box("metal4", x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)
            for y in ys:
                canvas.box("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

        cap_y = [snap(max(track_y[2].values()) + 2.0), snap(ceiling + 1.5)]
        for (size, plate, bottom), x, y, index in zip(CAPS, cap_x, cap_y, cap_channel):
            self.capacitor(size, x, y, track_y[index][plate], track_y[index][bottom])

        # port labels at the left end of a bus
        for net in PORTS:
            for index, (assigned, _) in tracks.items():
                if net in assigned:
                    canvas.label(net, assigned[net][1] + 0.15, track_y[index][net])
                    break

        canvas.save()

    def draw_row(self, row, track_y, below):
        canvas = self.canvas
        for cell, x in row.places:
            canvas.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, row.y)))

        for left, top, gate_x in row.gates:
            y = row.y + top
            canvas.box("gatpoly", left, y - 0.01, gate_x + 0.15, y + 0.3)
            canvas.box("cont", gate_x - 0.08, y + 0.07, gate_x + 0.08, y + 0.23)
            canvas.box("metal1", gate_x - 0.15, y, gate_x + 0.15, y + 0.3)

        for x, y, net in row.pins:
            self.riser(x, row.y + y, track_y[net])
        for x, y, net in row.down_pins:
            self.riser(x, row.y + y, below[net])

        if row.rail:
            y = row.y + row.rail_y
            canvas.box("metal1", row.extent.left, y, row.extent.right, y + 0.2)
        for left, right, end in row.stubs:
            canvas.box("metal1", left, row.y + row.rail_y + 0.1, right, row.y + end)

        for left, right in row.wells:
            canvas.box("nwell", left - 0.31, row.y + row.bottom(), right + 0.31, row.y + row.top())

    def riser(self, x, y, end):
        canvas = self.canvas
        canvas.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        canvas.box("metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        low, high = min(y, end) - 0.145, max(y, end) + 0.145
        if high - low < 0.72:
            high = low + 0.72
        canvas.box("metal2", x - 0.1, low, x + 0.1, high)
        canvas.box("via2", x - 0.095, end - 0.095, x + 0.095, end + 0.095)

    def capacitor(self, size, x, y, plate_y, bottom_y):
        canvas = self.canvas
        text = f"{size:.3f}u"
        cell = canvas.layout.create_cell("cmim", "SG13_dev", {"w": text, "l": text})
        canvas.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        plate = self.boxes(cell, "topmetal1")[0].moved(x, y)

        # top plate through TopVia1 to a Metal5 island below the capacitor
        centre = x + size / 2
        via = y - 1.21
        canvas.box("topmetal1", centre - 0.82, y - 1.84, centre + 0.82, plate.top)
        canvas.box("topvia1", centre - 0.21, via - 0.21, centre + 0.21, via + 0.21)
        canvas.box("metal5", centre - 0.31, via - 0.31, centre + 0.31, via + 0.31)
        self.drop(centre, [via], plate_y, 0.2)

        # bottom plate widened to the right for its Via4 column
        drop_x = x + size + 1.8
        canvas.box("metal5", x - 0.6, y - 0.6, drop_x + 0.6, y + size + 0.6)
        levels = []
        level = y - 0.3
        while level + 0.145 <= y + size + 0.6:
            levels.append(level)
            level += 0.5
        self.drop(drop_x, levels, bottom_y, 0.3)

    def drop(self, x, levels, bus, width):
        canvas = self.canvas
        for level in levels:
            canvas.box("via4", x - 0.095, level - 0.095, x + 0.095, level + 0.095)
        canvas.box("metal4", x - width / 2, bus - 0.145, x + width / 2, max(levels) + 0.145)
        canvas.box("via3", x - 0.095, bus - 0.095, x + 0.095, bus + 0.095)


def draw():
    Pump().draw()
