import pya

from canvas import LAYERS, Canvas

TRACK = 0.5
BUS_WIDTH = 0.24
DEVICE_GAP = 0.8
M4_PITCH = 0.5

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


def steering_row():
    row = [("ptap1", "vssa")]
    for bit in ["b", "0", "1", "2"]:
        drain = DRAIN[bit]
        steer = "run" if bit == "b" else f"steer{bit}"
        dump = "dumpb" if bit == "b" else f"dump{bit}"
        row += [nmos(0.3, 0.13, drain, "mem", steer),
                nmos(0.15, 0.13, "mem", "mem", dump),
                nmos(0.3, 0.13, drain, "vdda", dump)]
    row.append(("ptap1", "vssa"))
    for bit in "012":
        row += [nmos(0.15, 0.13, f"dump{bit}", f"n{bit}", "run"),
                nmos(0.15, 0.13, f"n{bit}", "vssa", f"trim{bit}"),
                nmos(0.15, 0.13, f"steer{bit}", "vssa", f"dump{bit}")]
    return row + [("ptap1", "vssa")]


def pmos_row():
    row = [("ntap1", "vdda")]
    for bit in "012":
        row += [pmos(0.15, 0.13, f"steer{bit}", "vdda", f"dump{bit}"),
                pmos(0.15, 0.13, f"dump{bit}", "vdda", "run"),
                pmos(0.15, 0.13, f"dump{bit}", "vdda", f"trim{bit}")]
        if bit == "0":
            row.append(("ntap1", "vdda"))
    row += [("ntap1", "vdda"),
            pmos(0.15, 0.13, "run", "vdda", "dumpb"),
            pmos(0.15, 0.13, "dumpb", "vdda", "rstb"),
            pmos(0.15, 0.13, "rstb", "vdda", "rst"),
            ("ntap1", "vdda"),
            ("mark",),
            pmos(0.15, 0.13, "dumpb", "vdda", "senseb"),
            pmos(0.15, 0.5, "sfb", "vdda", "senseb"),
            pmos(0.15, 0.13, "sense", "sfb", "rst"),
            pmos(0.15, 0.13, "senseb", "sp", "sense"),
            pmos(0.5, 1.0, "sense", "vdda", "ramp"),
            pmos(0.15, 0.13, "ramp", "vdda", "rstb"),
            ("ntap1", "vdda"),
            pmos(0.15, 2.0, "sp", "vdda", "vssa"),
            pmos(1.0, 8.0, "vloc", "vdda", "vbp"),
            ("ntap1", "vdda")]
    return row


def ramp_row():
    return [("ptap1", "vssa"),
            nmos(0.15, 0.13, "run", "vssa", "dumpb"),
            nmos(0.15, 0.13, "dumpb", "nr", "rstb"),
            nmos(0.15, 0.13, "rstb", "vssa", "rst"),
            ("ptap1", "vssa"),
            ("mark",),
            nmos(0.15, 0.13, "nr", "vssa", "senseb"),
            nmos(0.15, 0.13, "senseb", "vssa", "sense"),
            nmos(0.15, 0.13, "sense", "sld", "senseb"),
            nmos(0.15, 0.13, "sense", "vssa", "rst"),
            nmos(0.15, 0.13, "ramp", "rn", "run"),
            nmos(0.15, 0.13, "vdda", "rn", "dumpb"),
            ("ptap1", "vssa"),
            nmos(1.0, 4.0, "sld", "vssa", "vloc"),
            nmos(3.0, 4.0, "rn", "vssa", "vloc"),
            nmos(1.0, 8.0, "vloc", "vssa", "vloc"),
            ("ptap1", "vssa")]


# cap_cmim: size, top plate, bottom plate
CAPS = [(5.0, "vloc", "vssa"), (1.2, "ramp", "vdda")]


# the trip and ramp nodes set the pump interval, mem takes the steering edges and vg closes the
# conveyor loop, so their buses and links keep an empty track on each side
# the copy drains need the same: a step of run or of a trim drive coupled onto a drain lifts it
# above mem, and the unit current then takes tens of ns to pull it back before the switch conducts
GUARDED = {"sense", "senseb", "ramp", "mem", "vg", "db", "d0", "d1", "d2"}


def snap(value):
    return round(value / 0.005) * 0.005


def free(used, track, low, high):
    return all(low > end + 0.3 or high < start - 0.3 for start, end in used.get(track, []))


def assign(channel):
    """Left-edge track assignment, guarded nets first."""
    used = {}
    assigned = {}
    for net, xs in sorted(channel.items(), key=lambda item: (item[0] not in GUARDED, min(item[1]))):
        low, high = min(xs) - 0.3, max(xs) + 0.3
        guard = 1 if net in GUARDED else 0
        track = 0
        while not all(free(used, t, low, high) for t in range(track - guard, track + guard + 1)):
            track += 1
        for t in range(track - guard, track + guard + 1):
            used.setdefault(t, []).append((low, high))
        assigned[net] = (track, low, high)
    return assigned, max(track for track, _, _ in assigned.values()) + 1


class Row:
    def __init__(self, pump, items, well):
        self.pump = pump
        self.well = well
        self.places = []
        self.pins = []
        self.gates = []
        self.extent = None
        self.mark = 0.0
        cursor = 0.0
        for item in items:
            cursor = self.place(item, cursor)

    def place(self, item, x):
        pump = self.pump
        if item[0] == "mark":
            self.mark = x
            return x
        if item[0] in ("ntap1", "ptap1"):
            kind, net = item
            size = (1, 0.78) if kind == "ntap1" else (0.78, 0.78)
            cell = pump.variant(kind, {"w": f"{size[0]}u", "l": f"{size[1]}u"})
            pad = pump.boxes(cell, "metal1")[0]
            self.pins.append((x + pad.center().x, pad.center().y, net))
            extent = cell.dbbox().moved(x, 0)
        else:
            kind, width, length, left, right, gate = item
            cell = pump.variant(kind, {"w": f"{width}u", "l": f"{length}u", "ng": "1"})
            columns = pump.boxes(cell, "metal1")
            for column, net in zip(columns, [left, right]):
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
        return extent.right + DEVICE_GAP

    def shift(self, dx):
        self.places = [(cell, x + dx) for cell, x in self.places]
        self.pins = [(x + dx, y, net) for x, y, net in self.pins]
        self.gates = [(left + dx, top, gate_x + dx) for left, top, gate_x in self.gates]
        self.extent = self.extent.moved(dx, 0)
        self.mark += dx

    def bottom(self):
        return self.extent.bottom - (0.31 if self.well else 0)

    def top(self):
        return self.extent.top + (0.31 if self.well else 0)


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
        guarded = net in GUARDED
        for step in range(400):
            for x in (base + step * M4_PITCH, base - step * M4_PITCH):
                if all(abs(x - used) > M4_PITCH * (1 + (guarded or other)) - 0.01 for used, other in self.m4):
                    self.m4.append((x, guarded))
                    return x
        raise RuntimeError("no free Metal4 column")

    def draw(self):
        canvas = self.canvas

        # rows from the bottom: copies, steering and trim drive, pmos, rst logic with trip and ramp
        self.rows = [Row(self, copy_row(), False), Row(self, steering_row(), False),
                     Row(self, pmos_row(), True), Row(self, ramp_row(), False)]
        rows = self.rows
        rows[1].shift(snap(rows[0].extent.center().x - rows[1].extent.center().x))
        rows[2].shift(snap(rows[1].extent.left - rows[2].extent.left))
        rows[3].shift(snap(rows[2].mark - rows[3].mark))

        # capacitors above the top channel, over the devices of their plate nets
        def centre_of(net):
            xs = [x for x, _, name in rows[3].pins if name == net]
            return sum(xs) / len(xs)

        ramp_x = snap(centre_of("ramp") - CAPS[1][0] / 2)
        local_x = max(snap(centre_of("vloc") - CAPS[0][0] / 2), ramp_x + CAPS[1][0] + 5.0)
        cap_x = [local_x, ramp_x]
        drops = []
        for (size, plate, bottom), x in zip(CAPS, cap_x):
            drops.append((x + size / 2, plate))
            drops.append((x + size + 1.8, bottom))
        for x, net in drops:
            self.m4.append((x, net in GUARDED))

        # nets of each channel, with Metal4 links between channels
        channels = [{} for _ in self.rows]
        for index, row in enumerate(self.rows):
            for x, _, net in row.pins:
                channels[index].setdefault(net, []).append(x)
        for x, net in drops:
            channels[-1].setdefault(net, []).append(x)
        channels[2].setdefault("vbn", []).extend([self.rows[2].extent.left, self.rows[2].extent.left + 2.0])

        links = []
        for net in sorted({net for channel in channels for net in channel}):
            present = [index for index, channel in enumerate(channels) if net in channel]
            if len(present) < 2:
                continue
            spans = [(min(channels[index][net]), max(channels[index][net])) for index in present]
            low, high = max(span[0] for span in spans), min(span[1] for span in spans)
            x = self.free_m4((low + high) / 2, net)
            for index in present:
                channels[index][net].append(x)
            links.append((x, net, present))

        tracks = [assign(channel) for channel in channels]

        # rows and channels stacked upwards
        origin = 0.0
        track_y = []
        for index, row in enumerate(self.rows):
            if index:
                origin = ceiling - row.bottom()
            row.y = snap(origin)
            base = row.y + row.top() + 0.7
            assigned, count = tracks[index]
            track_y.append({net: base + TRACK * track for net, (track, _, _) in assigned.items()})
            ceiling = base + TRACK * (count - 1) + 0.12 + 1.0

        for index, row in enumerate(self.rows):
            self.draw_row(row, track_y[index])
            for net, (_, low, high) in tracks[index][0].items():
                y = track_y[index][net]
                canvas.box("metal3", low, y - BUS_WIDTH / 2, high, y + BUS_WIDTH / 2)

        for x, net, present in links:
            ys = [track_y[index][net] for index in present]
            canvas.box("metal4", x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)
            for y in ys:
                canvas.box("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

        cap_y = snap(ceiling + 1.5)
        for (size, plate, bottom), x in zip(CAPS, cap_x):
            self.capacitor(size, x, cap_y, track_y[-1][plate], track_y[-1][bottom])

        # port labels at the left end of a bus
        for net in PORTS:
            for index, (assigned, _) in enumerate(tracks):
                if net in assigned:
                    canvas.label(net, assigned[net][1] + 0.15, track_y[index][net])
                    break

        canvas.save()

    def draw_row(self, row, track_y):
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

        if row.well:
            well = row.extent.moved(0, row.y).enlarged(0.31, 0.31)
            canvas.box("nwell", well.left, well.bottom, well.right, well.top)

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
