import pya

from canvas import LAYERS, Canvas

# row and channel geometry, um
GAP = 0.8
PITCH = 0.5
TRACK = 0.24
RAIL = 0.6
SUPPLY = {"top": "vdda", "bottom": "vssa"}

# sink array of the neuron: rows of fingers under the vssa rail
SINK_ROWS = 4
SINK_PITCH = 2.2

# NMOS offsets in nc_reset, set where the channel constraints close without a cycle
RESET_SHIFT = 0.0
SENSOR_SHIFT = 0.9


class Item:
    def __init__(self, row, kind, params, terminals, gate, side):
        self.row = row
        self.kind = kind
        self.params = params
        self.terminals = terminals
        self.gate = gate
        self.side = side
        self.x = 0.0
        self.cell = None
        self.pin_y = {}
        self.down = set()
        self.up = False


class Rows:
    """PMOS in a top row and NMOS in a bottom row, both facing a channel of Metal3 tracks."""

    def __init__(self, name):
        self.canvas = Canvas(name)
        self.layout = self.canvas.layout
        self.items = {"top": [], "bottom": []}
        self.cursor = {"top": 0.0, "bottom": 0.0}
        self.extra = {}
        self.tracks = {}
        self.landings = {}
        self.high = set()
        self.low = set()
        self.apart = set()
        self.labels = {}
        self.overhead = {}

    # geometry of a PCell in its own coordinates
    def local(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.find_layer(*LAYERS[layer]))).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(boxes, key=lambda box: box.left)

    def pcell(self, kind, params):
        return self.layout.create_cell(kind, "SG13_dev", params)

    # placement
    def device(self, row, kind, width, length, fingers=1, terminals=(), gate=None, side="right"):
        params = {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)}
        item = Item(row, kind, params, terminals, gate, side)
        item.cell = self.pcell(kind, params)
        active = self.local(item.cell, "activ")[0]
        item.active = active
        item.columns = self.local(item.cell, "metal1")
        item.gates = self.local(item.cell, "gatpoly")
        left = self.cursor[row]
        if side == "left":
            item.x = left + 0.6 - active.left
            item.gate_x = item.x + active.left - 0.45
            right = item.x + active.right
        else:
            item.x = left - active.left
            item.gate_x = item.x + active.right + 0.45
            right = item.gate_x + 0.15
        right = max(right, item.x + item.cell.dbbox().right)
        self.cursor[row] = right + GAP
        self.items[row].append(item)
        return item

    def tap(self, row):
        kind, params = ("ntap1", {"w": "1u", "l": "0.78u"}) if row == "top" else ("ptap1", {"w": "0.78u", "l": "0.78u"})
        item = Item(row, kind, params, (), None, None)
        item.cell = self.pcell(kind, params)
        item.active = self.local(item.cell, "activ")[0]
        item.columns = self.local(item.cell, "metal1")
        item.gates = []
        item.x = self.cursor[row] + 0.3
        self.cursor[row] = item.x + item.active.right + GAP
        self.items[row].append(item)
        return item

    def align(self, row, x):
        self.cursor[row] = max(self.cursor[row], x)

    def height(self, item):
        return item.active.height()

    # pins that rise to the channel
    def pins(self):
        pins = []
        for row, items in self.items.items():
            for item in items:
                for index, column in enumerate(item.columns if item.terminals else []):
                    net = item.terminals[index % len(item.terminals)]
                    if net != SUPPLY[row] and index not in item.down:
                        pins.append((net, item.x + column.center().x, row, item, index))
                if item.gate and "gate" not in item.down and not item.up:
                    pins.append((item.gate, item.gate_x, row, item, None))
        return pins

    def route(self):
        pins = self.pins()
        spans = {}
        for net, x, _, _, _ in pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, xs in self.extra.items():
            for x in xs:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))

        # a top riser must end above any bottom riser of another net that it would overlap
        above = {net: set() for net in spans}
        tops = [(net, x) for net, x, row, _, _ in pins if row == "top"]
        bottoms = [(net, x) for net, x, row, _, _ in pins if row == "bottom"]
        for upper, x_upper in tops:
            for lower, x_lower in bottoms:
                if upper != lower and abs(x_upper - x_lower) < 0.45:
                    above[lower].add(upper)

        # soft preferences: some nets kept next to the PMOS row, others next to the NMOS row
        soft = {net: set(above[net]) for net in spans}
        for net in spans:
            for other in spans:
                if other == net or spans[net][0] >= spans[other][1] or spans[net][1] <= spans[other][0]:
                    continue
                if other in self.high and net not in self.high and net not in above[other]:
                    soft[net].add(other)
                if net in self.low and other not in self.low and other not in above[net]:
                    soft[net].add(other)
        try:
            track = self.assign(spans, soft)
        except RuntimeError:
            track = self.assign(spans, above)

        # then each preferred net moves to the farthest free track that the hard constraints allow
        def free(net, index):
            for other, taken in self.tracks.items():
                if other == net:
                    continue
                if taken == index and spans[other][0] - 1.0 < spans[net][1] and spans[other][1] + 1.0 > spans[net][0]:
                    return False
                if other in above[net] and taken >= index:
                    return False
                if net in above[other] and taken <= index:
                    return False
            return not self.beside(net, index, spans)

        for net in sorted(self.low & set(spans), key=lambda net: -self.tracks[net]):
            for index in range(track - 1, self.tracks[net], -1):
                if free(net, index):
                    self.tracks[net] = index
                    break
        for net in self.high & set(spans):
            for index in range(0, self.tracks[net]):
                if free(net, index):
                    self.tracks[net] = index
                    break
        self.count = track
        self.spans = spans

    def beside(self, net, index, spans):
        """True if a net kept apart from this one overlaps it on a neighbouring track."""
        for other, taken in self.tracks.items():
            if abs(taken - index) == 1 and frozenset((net, other)) in self.apart:
                if spans[other][0] < spans[net][1] and spans[other][1] > spans[net][0]:
                    return True
        return False

    def assign(self, spans, above):
        self.tracks = {}
        left = set(spans)
        track = 0
        while left:
            done = set(self.tracks)
            ready = sorted((net for net in left if above[net] <= done), key=lambda net: spans[net][0])
            end = None
            kept = False
            for net in ready:
                if self.beside(net, track, spans):
                    kept = True
                    continue
                if end is None or spans[net][0] > end + 1.0:
                    self.tracks[net] = track
                    end = spans[net][1]
                    left.discard(net)
            if end is None and not kept:
                raise RuntimeError(f"channel constraints form a cycle: {sorted(left)}")
            track += 1
        return track

    # vertical positions, once the channel is known
    def arrange(self):
        top, bottom = self.items["top"], self.items["bottom"]
        self.top_base = 0.0
        pad = min(min(gate.bottom for gate in item.gates) for item in top if item.gates) - 0.15
        self.first = self.top_base + pad - 0.6
        last = self.first - (self.count - 1) * PITCH
        reach = max(max(gate.top for gate in item.gates) - item.active.top for item in bottom if item.gates) + 0.15
        self.bottom_base = last - 0.6 - reach
        self.vdda_y = self.top_base + max(self.height(item) for item in top) + 0.45
        self.vssa_y = self.bottom_base - max(self.height(item) for item in bottom) - 0.45

    def track_y(self, net):
        return self.first - self.tracks[net] * PITCH

    def origin(self, item):
        if item.row == "top":
            return self.top_base - item.active.bottom
        return self.bottom_base - item.active.top

    # drawing
    def box(self, layer, left, bottom, right, top):
        self.canvas.box(layer, min(left, right), min(bottom, top), max(left, right), max(bottom, top))

    def via1(self, x, y):
        self.box("metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        self.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def riser(self, x, start, end):
        low, high = min(start, end) - 0.145, max(start, end) + 0.145
        if high - low < 0.72:
            high = low + 0.72
        self.box("metal2", x - 0.1, low, x + 0.1, high)

    def draw(self):
        canvas = self.canvas
        for row, items in self.items.items():
            for item in items:
                y = self.origin(item)
                canvas.top.insert(pya.DCellInstArray(item.cell.cell_index(), pya.DTrans(item.x, y)))
                if item.kind in ("ntap1", "ptap1"):
                    pad = item.columns[0].moved(item.x, y)
                    rail = self.vdda_y if row == "top" else self.vssa_y
                    self.box("metal1", pad.left, pad.center().y, pad.right, rail)
                    continue
                for index, column in enumerate(item.columns):
                    net = item.terminals[index % len(item.terminals)]
                    column = column.moved(item.x, y)
                    if net == SUPPLY[row]:
                        rail = self.vdda_y if row == "top" else self.vssa_y
                        edge = column.top if row == "top" else column.bottom
                        self.box("metal1", column.left, edge, column.right, rail)
                    else:
                        pin_y = column.bottom + 0.15 if row == "top" else column.top - 0.15
                        self.via1(column.center().x, pin_y)
                        item.pin_y[index] = pin_y
                        if index not in item.down:
                            self.riser(column.center().x, pin_y, self.track_y(net))
                            self.land(net, column.center().x)
                if item.gate:
                    self.gate(item, y)

        # rails, wells and tracks
        left = min(item.x + item.cell.dbbox().left for items in self.items.values() for item in items) - 0.5
        right = max(max(self.cursor.values()) - GAP, self.right_edge()) + 0.5
        self.left, self.right = left, right
        self.box("metal1", left, self.vdda_y, right, self.vdda_y + RAIL)
        self.box("metal1", left, self.vssa_y - RAIL, right, self.vssa_y)
        self.vias()
        for net, xs in self.overhead.items():
            line = self.vdda_y + RAIL + 0.5
            self.box("metal3", min(xs) - 0.3, line - TRACK / 2, max(xs) + 0.3, line + TRACK / 2)
            self.labels[net] = (min(xs), line)

        # the shared well stays under 3 um tall, or the deck generates a buried layer that clips the taps'
        wells = self.items["top"]
        well_left = min(item.x + item.active.left for item in wells) - 0.31
        well_right = max(item.x + item.active.right for item in wells) + 0.31
        well_top = self.top_base + min(max(self.height(item) for item in wells), 2.0) + 0.31
        self.box("nwell", well_left, self.top_base - 0.31, well_right, well_top)
        for net, (low, high) in self.spans.items():
            y = self.track_y(net)
            self.box("metal3", low - 0.3, y - TRACK / 2, high + 0.3, y + TRACK / 2)

    def right_edge(self):
        return max(item.x + item.cell.dbbox().right for items in self.items.values() for item in items)

    def gate(self, item, y):
        gates = [gate.moved(item.x, y) for gate in item.gates]
        x = item.gate_x
        if item.side == "left":
            low, high = x - 0.15, gates[-1].right
        else:
            low, high = gates[0].left, x + 0.15
        if item.row == "top":
            edge = min(gate.bottom for gate in gates)
            self.box("gatpoly", low, edge - 0.3, high, edge + 0.01)
            pad_y = edge - 0.15
        else:
            edge = max(gate.top for gate in gates)
            self.box("gatpoly", low, edge - 0.01, high, edge + 0.3)
            pad_y = edge + 0.15
        self.box("cont", x - 0.08, pad_y - 0.08, x + 0.08, pad_y + 0.08)
        self.via1(x, pad_y)
        item.pad_y = pad_y
        if item.up:
            line = self.vdda_y + RAIL + 0.5
            self.riser(x, pad_y, line)
            self.via2(x, line)
            self.overhead.setdefault(item.gate, []).append(x)
        elif "gate" not in item.down:
            track = self.track_y(item.gate)
            self.riser(x, pad_y, track)
            self.land(item.gate, x)

    def land(self, net, x):
        self.landings.setdefault(net, []).append(x)

    # risers of one net closer than a via pitch share one via, joined on Metal2
    def vias(self):
        for net, xs in self.landings.items():
            y = self.track_y(net)
            xs = sorted(xs)
            group = [xs[0]]
            for x in xs[1:] + [None]:
                if x is not None and x - group[-1] < 0.45:
                    group.append(x)
                    continue
                if len(group) > 1:
                    self.box("metal2", group[0] - 0.1, y - 0.145, group[-1] + 0.1, y + 0.145)
                self.via2(group[0], y)
                group = [x]

    def stack(self, x, y, layers):
        """Via stack at (x, y) from the first named metal up to the last one."""
        order = ["metal1", "metal2", "metal3", "metal4", "metal5"]
        vias = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4"}
        low, high = order.index(layers[0]), order.index(layers[1])
        for level in range(low, high + 1):
            self.box(order[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            if level < high:
                self.box(vias[order[level]], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def ports(self, names):
        for net in names:
            if net == "vdda":
                x, y = self.left + 0.4, self.vdda_y + RAIL / 2
                self.stack(x, y, ("metal1", "metal3"))
            elif net == "vssa":
                x, y = self.right - 0.3, self.vssa_y - RAIL / 2
                self.stack(x, y, ("metal1", "metal3"))
            elif net not in self.spans:
                x, y = self.labels[net]
            else:
                x, y = self.spans[net][0], self.track_y(net)
            self.canvas.label(net, x, y)

    def save(self):
        self.canvas.save()


# nc_neuron

def neuron_rows(rows):
    top, bottom = "top", "bottom"
    pmos, nmos = "pmos", "nmos"

    # detector, trip and feedback
    rows.tap(top)
    rows.device(top, pmos, 0.3, 0.13, 1, ("vdda", "rstn"), "rst", "left")
    rows.device(top, pmos, 3.65, 1, 1, ("vdda", "thd"), "mem", "left")
    rows.device(top, pmos, 0.5, 0.13, 1, ("thd", "det"), "vcp")
    rows.device(top, pmos, 0.5, 4, 1, ("vdda", "sense"), "vbp", "left")
    rows.device(top, pmos, 0.3, 0.13, 1, ("sense", "vdda"), "rstn")
    rows.device(top, pmos, 0.3, 0.13, 1, ("vdda", "trip"), "sense", "left")

    rows.tap(bottom)
    rows.device(bottom, nmos, 0.15, 0.13, 1, ("vssa", "rstn"), "rst", "left")
    rows.align(bottom, 6.6)
    snk = rows.device(bottom, nmos, 1, 0.3, 1, ("snk", "det"), "vcn", "left")
    rows.device(bottom, nmos, 0.3, 0.13, 1, ("det", "vssa"), "rst")
    sense = rows.device(bottom, nmos, 1, 0.5, 1, ("snk", "sense"), "det", "left")
    rows.align(bottom, rows.cursor[top] - 2.9)
    rows.device(bottom, nmos, 0.3, 0.13, 1, ("vssa", "trip"), "sense", "left")
    rows.device(bottom, nmos, 0.3, 0.13, 1, ("vssa", "qb"), "trip", "left")
    rows.device(bottom, nmos, 0.5, 0.13, 1, ("mem", "fbs"), "trip", "left")
    limit = rows.device(bottom, nmos, 8, 1, 4, ("fbs", "vssa"), "vbn")

    # latch and output buffer
    rows.device(bottom, nmos, 0.3, 0.13, 1, ("qb", "vssa"), "q")
    rows.device(bottom, nmos, 0.3, 0.13, 1, ("vssa", "q"), "qb", "left")
    rows.device(bottom, nmos, 0.3, 0.13, 1, ("q", "vssa"), "done")
    rows.align(bottom, rows.cursor[bottom] + 0.6)
    rows.device(bottom, nmos, 0.3, 0.13, 1, ("vssa", "qn"), "q", "left")
    rows.device(bottom, nmos, 1, 0.13, 1, ("vssa", "spike"), "qn", "left")

    rows.device(top, pmos, 0.6, 0.13, 1, ("vdda", "l1"), "trip", "left")
    rows.device(top, pmos, 0.6, 0.13, 1, ("l1", "qb"), "q")
    rows.tap(top)
    rows.device(top, pmos, 0.6, 0.13, 1, ("vdda", "l3"), "done", "left")
    rows.device(top, pmos, 0.6, 0.13, 1, ("l3", "q"), "qb")
    rows.device(top, pmos, 0.6, 0.13, 1, ("vdda", "qn"), "q", "left")
    rows.device(top, pmos, 2, 0.13, 1, ("vdda", "spike"), "qn", "left")

    # width ramp and its end, with the capacitor over the ramp switch
    rows.tap(top)
    rows.device(top, pmos, 8, 0.5, 4, ("vdda", "wsrc"), "vbp")
    switch = rows.device(top, pmos, 1, 0.13, 1, ("wsrc", "ramp"), "qn")
    rows.device(top, pmos, 0.3, 0.13, 1, ("vdda", "done"), "wend", "left")
    rows.device(top, pmos, 0.3, 0.13, 1, ("vdda", "wend"), "spike", "left")
    rows.device(top, pmos, 2, 2, 2, ("vdda", "wend"), "vbp", "left")
    rows.tap(top)

    rows.align(bottom, switch.x - 0.9)
    rows.device(bottom, nmos, 0.3, 0.13, 1, ("vssa", "ramp"), "qn", "left")
    rows.device(bottom, nmos, 0.3, 2, 1, ("vssa", "wend"), "ramp", "left")
    rows.device(bottom, nmos, 0.3, 0.13, 1, ("vssa", "done"), "wend", "left")
    rows.tap(bottom)
    return snk, sense, limit, switch


class Neuron(Rows):
    def __init__(self):
        super().__init__("nc_neuron")
        self.cascode, self.sense, self.limit, self.switch = neuron_rows(self)

        # snk and vbn reach the rows from the sink array below, outside the channel
        self.cascode.down.add(0)
        self.sense.down.add(0)
        self.limit.down.add("gate")

        # vbp runs over the vdda rail, because in the channel every switching net beside it kicked it
        for item in self.items["top"]:
            if item.gate == "vbp":
                item.up = True
        self.high = {"mem"}
        self.low = {"det", "trip"}

        # neighbouring tracks couple by a few fF: the latch's two nodes, the buffer's input and output,
        # and mem with nets that switch, whose kicks on mem read as a threshold error at the slowest slopes
        self.apart = {frozenset(("q", "qb")), frozenset(("qn", "spike"))}
        for net in ("rst", "rstn", "trip", "fbs", "l1", "qb", "q", "sense", "det"):
            self.apart.add(frozenset(("mem", net)))

    # 48 sink units as rows of twelve fingers under the vssa rail
    def sink(self):
        fingers = 48 // SINK_ROWS
        cell = self.pcell("nmos", {"w": f"{fingers}u", "l": "2u", "ng": str(fingers)})
        columns = self.local(cell, "metal1")
        gates = self.local(cell, "gatpoly")
        active = self.local(cell, "activ")[0]

        # the snk drops land on source columns, clear of the drain straps
        drops = [item.x + item.columns[0].center().x for item in (self.cascode, self.sense)]
        x = drops[0] - columns[0].center().x
        reach = max(gate.top for gate in gates) - active.top
        top = self.vssa_y - RAIL - 0.35 - reach - 0.3
        snk_y = top + reach + 0.15 + 0.6
        vbn_y = snk_y + PITCH
        gate_x = x + active.right + 0.45
        drains = [x + column.center().x for column in columns[1::2]]
        sources = [column.moved(x, 0) for column in columns[0::2]]
        left_bar = x + active.left - 0.6
        right_bar = gate_x + 0.5

        lowest = top
        for row in range(SINK_ROWS):
            active_top = top - row * SINK_PITCH
            y = active_top - active.top
            self.canvas.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
            edge = max(gate.top for gate in gates) + y
            self.box("gatpoly", x + gates[0].left, edge - 0.01, gate_x + 0.15, edge + 0.3)
            self.box("cont", gate_x - 0.08, edge + 0.07, gate_x + 0.08, edge + 0.23)
            self.via1(gate_x, edge + 0.15)
            for drain in drains:
                self.via1(drain, active_top - 0.15)
            strap = y + active.bottom - 0.2
            for source in sources:
                self.box("metal1", source.left, strap - 0.25, source.right, y + source.bottom + 0.01)
            self.box("metal1", left_bar, strap - 0.25, right_bar + 0.25, strap)
            lowest = y + active.bottom
            for tap_x in (left_bar - 1.1, right_bar + 0.55):
                tap = self.pcell("ptap1", {"w": "0.78u", "l": "0.78u"})
                tap_y = y + active.bottom - 0.05
                self.canvas.top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(tap_x, tap_y)))
                pad = self.local(tap, "metal1")[0].moved(tap_x, tap_y)
                near = left_bar if tap_x < x else right_bar + 0.25
                self.box("metal1", min(pad.left, near), pad.bottom, max(pad.right, near), pad.top)

        # vssa bars on both sides, drain straps to snk, gate strap to vbn
        self.box("metal1", left_bar, lowest - 0.45, left_bar + 0.25, self.vssa_y - 0.01)
        self.box("metal1", right_bar, lowest - 0.45, right_bar + 0.25, self.vssa_y - 0.01)
        for drain in drains:
            self.riser(drain, top - (SINK_ROWS - 1) * SINK_PITCH - 0.15, snk_y)
            self.via2(drain, snk_y)
        self.riser(gate_x, top - (SINK_ROWS - 1) * SINK_PITCH + reach + 0.15, vbn_y)
        self.via2(gate_x, vbn_y)

        # joins to the rows above
        for item, drop in zip((self.cascode, self.sense), drops):
            self.riser(drop, item.pin_y[0], snk_y)
            self.via2(drop, snk_y)
        self.riser(self.limit.gate_x, self.limit.pad_y, vbn_y)
        self.via2(self.limit.gate_x, vbn_y)
        spans = {"snk": drains + drops, "vbn": [gate_x, self.limit.gate_x]}
        for net, y in (("snk", snk_y), ("vbn", vbn_y)):
            self.box("metal3", min(spans[net]) - 0.3, y - TRACK / 2, max(spans[net]) + 0.3, y + TRACK / 2)
        self.labels["vbn"] = (min(spans["vbn"]), vbn_y)

    # width capacitor over the PMOS row, top plate down to the ramp track
    def capacitor(self):
        size = 2.1
        cell = self.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"})
        x = self.switch.x + self.switch.columns[1].center().x - size / 2
        y = self.track_y("ramp") + 1.84 + 0.3
        self.canvas.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        plate = cell.dbbox_per_layer(self.layout.find_layer(*LAYERS["topmetal1"])).moved(x, y)
        centre = x + size / 2
        self.box("topmetal1", centre - 0.82, y - 1.84, centre + 0.82, plate.top)
        self.box("topvia1", centre - 0.21, y - 1.42, centre + 0.21, y - 1.0)
        self.box("metal5", centre - 0.31, y - 1.52, centre + 0.31, y - 0.9)
        self.box("via4", centre - 0.095, y - 1.305, centre + 0.095, y - 1.115)
        ramp = self.track_y("ramp")
        self.box("metal4", centre - 0.1, ramp - 0.145, centre + 0.1, y - 1.065)
        self.box("via3", centre - 0.095, ramp - 0.095, centre + 0.095, ramp + 0.095)

        # bottom plate widened right, down to the vssa rail
        self.box("metal5", x + size + 0.6, y - 0.6, x + size + 2.2, y + size + 0.6)
        drop = x + size + 1.4
        for row in range(3):
            level = y + 0.3 + 0.6 * row
            self.box("via4", drop - 0.095, level - 0.095, drop + 0.095, level + 0.095)
        self.box("metal4", drop - 0.2, self.vssa_y - RAIL / 2 - 0.2, drop + 0.2, y + 1.5 + 0.2)
        self.stack(drop, self.vssa_y - RAIL / 2, ("metal1", "metal4"))
        self.cap_right = drop + 0.5

    def right_edge(self):
        return max(super().right_edge(), getattr(self, "cap_right", 0.0))


# nc_reset

def reset_rows(rows):
    top, bottom = "top", "bottom"
    pmos, nmos = "pmos", "nmos"

    # spike complement and the starved sources
    rows.tap(top)
    rows.device(top, pmos, 0.5, 0.13, 1, ("vdda", "spiken"), "spike", "left")
    rows.device(top, pmos, 2, 2, 2, ("vdda", "sld"), "vbp", "left")
    rows.device(top, pmos, 8, 0.5, 4, ("vdda", "rsrc"), "vbp", "left")
    rows.tap(bottom)
    rows.device(bottom, nmos, 0.3, 0.13, 1, ("vssa", "spiken"), "spike", "left")

    # ramp and trip sensor on both sides of the sensor NMOS
    ramp = rows.device(top, pmos, 0.5, 0.13, 1, ("rsrc", "ramp"), "spike")
    rows.device(top, pmos, 0.3, 0.13, 1, ("ramp", "vdda"), "rst")
    rows.device(top, pmos, 0.5, 0.13, 1, ("sld", "sense"), "rstd", "left")
    rows.device(top, pmos, 0.5, 0.13, 1, ("sense", "vdda"), "spiken")
    rows.align(bottom, ramp.x + RESET_SHIFT)
    rows.device(bottom, nmos, 0.5, 0.13, 1, ("vssa", "ramp"), "spike", "left")
    rows.device(bottom, nmos, 1, 0.13, 1, ("vssa", "sense"), "ramp", "left")

    # rst = spike or sense
    rows.device(top, pmos, 1, 0.13, 1, ("idle", "nor1"), "sense", "left")
    rows.device(top, pmos, 1, 0.13, 1, ("nor1", "vdda"), "spike")
    rows.device(top, pmos, 1, 0.13, 1, ("vdda", "rst"), "idle", "left")
    rows.align(bottom, rows.cursor[bottom] + SENSOR_SHIFT)
    rows.device(bottom, nmos, 0.3, 0.13, 1, ("vssa", "idle"), "sense", "left")
    rows.device(bottom, nmos, 0.3, 0.13, 1, ("idle", "vssa"), "spike")
    rows.device(bottom, nmos, 0.5, 0.13, 1, ("vssa", "rst"), "idle", "left")

    # drive of rstd, switch and half-size dummy
    rows.device(top, pmos, 2, 0.13, 1, ("vdda", "rstd"), "rst", "left")
    rows.device(top, pmos, 4, 0.13, 1, ("vdda", "mem"), "rstd", "left")
    rows.device(top, pmos, 2, 0.13, 1, ("mem", "mem"), "rst")
    rows.tap(top)
    rows.device(bottom, nmos, 1, 0.13, 1, ("vssa", "rstd"), "rst", "left")
    rows.tap(bottom)


class Reset(Rows):
    def __init__(self):
        super().__init__("nc_reset")
        reset_rows(self)

        # vbn passes through nc_reset unused, so its pin is a short Metal3 stub
        self.extra["vbn"] = [0.0, 1.0]


def draw():
    reset = Reset()
    reset.route()
    reset.arrange()
    reset.draw()
    reset.ports(["mem", "spike", "rst", "vbn", "vbp", "vdda", "vssa"])
    reset.save()

    neuron = Neuron()
    neuron.route()
    neuron.arrange()
    neuron.capacitor()
    neuron.draw()
    neuron.sink()
    neuron.ports(["mem", "rst", "spike", "vbn", "vcn", "vbp", "vcp", "vdda", "vssa"])
    neuron.save()
