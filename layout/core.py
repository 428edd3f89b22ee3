import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import neuron  # noqa: E402
import pump  # noqa: E402
from canvas import LAYERS, Canvas  # noqa: E402


# membrane geometry, um
UNIT = 2.05
FIXED = 2.08
FIXED_LEFT = 3
FIXED_RIGHT = 3
SWITCH_WIDTH = 0.3
# TopMetal1 needs 1.64 of width and of space
# the pitch allows for TopMetal1 to 35 nm from the cap edge, as the PCell draws it on larger caps
TM1 = 1.64
INSET = 0.035
SWITCH_Y = -4.0
TAP_Y = -5.78
HOLD_Y = -17.0
HOLD_LENGTH = 1.5
BUS_WIDTH = 0.24

# the one-unit bit sits between fixed caps, because a plate still couples to its neighbours by about
# 0.05 fF past the guards, and a switched neighbour would move the first and last gain steps apart
# by twice that, which the step window cannot take
# the other bits run from the centre outwards (B the two-unit bit, C and D the four- and eight-unit bits)
OUTWARD = "BDCDDCD"
BIT = {"A": 0, "B": 1, "C": 2, "D": 3}

# mem runs 2 um clear of the decode buses, whose coupling would add to the fixed part
BUS_Y = {"mem": -6.5, "vdda": -18.8}
for order, name in enumerate(["on0", "on1", "on2", "on3", "hold0", "hold1", "hold2", "hold3",
                              "gain0", "gain1", "gain2", "gain3", "vssa"]):
    BUS_Y[name] = -8.74 - 0.5 * order


def bus_y(net):
    return BUS_Y[net]


def unit_order():
    """Plate net and bit of each unit of bits B to D from left to right."""
    letters = list(reversed(OUTWARD)) + list(OUTWARD)
    used = {bit: 0 for bit in range(4)}
    nets = []
    for letter in letters:
        bit = BIT[letter]
        suffix = "abcdefgh"[used[bit]]
        used[bit] += 1
        nets.append((f"p{bit}{suffix}", bit))
    return nets


def placement():
    """Row from left to right, with a vdda guard on each side of every gain unit."""
    fixed = ("fixed", None, None)
    guard = ("guard", None, None)
    row = [fixed] * FIXED_LEFT + [guard, ("unit", "p0", 0), guard, fixed, guard]
    for net, bit in unit_order():
        row += [("unit", net, bit), guard]
    return row + [fixed] * FIXED_RIGHT


class Membrane:
    def __init__(self):
        self.canvas = Canvas("nc_membrane")
        self.cursor = 0.0
        self.group = None
        self.reach = {}
        self.holds = None
        self.hold_spans = []

    # capacitor row, with each gain unit's switch and tap below it and its hold further down
    def capacitors(self):
        canvas = self.canvas
        height = max(UNIT, FIXED)
        edge = 0.0
        for kind, net, bit in placement():
            # guard as a vdda strip of TopMetal1 on the bottom sheet
            if kind == "guard":
                left = edge + TM1
                canvas.box("topmetal1", left, -1.84, left + TM1, height)
                middle = left + TM1 / 2
                canvas.box("topvia1", middle - 0.21, height / 2 - 0.21, middle + 0.21, height / 2 + 0.21)
                edge = left + TM1
                continue
            size = UNIT if kind == "unit" else FIXED
            x = edge + TM1 - INSET if edge else 0.0
            text = f"{size:.3f}u"
            cell = canvas.layout.create_cell("cmim", "SG13_dev", {"w": text, "l": text})
            canvas.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, 0)))
            plate = cell.dbbox_per_layer(canvas.layout.find_layer(*LAYERS["topmetal1"]))
            centre = x + size / 2
            edge = x + size - INSET

            # top plate down through TopVia1 to a Metal5 island and Via4
            canvas.box("topmetal1", centre - 0.82, -1.84, centre + 0.82, plate.top)
            canvas.box("topvia1", centre - 0.21, -1.42, centre + 0.21, -1.0)
            canvas.box("metal5", centre - 0.31, -1.52, centre + 0.31, -0.9)
            canvas.box("via4", centre - 0.095, -1.305, centre + 0.095, -1.115)
            if kind == "fixed":
                self.metal4_drop(centre, -1.065, "mem")
            else:
                self.unit_switch(centre, net, bit)

        # bottom plates: one Metal5 sheet on vdda, dropped to the bus at both ends
        last = edge + INSET
        canvas.box("metal5", -3.0, -0.6, last + 3.0, height + 0.6)
        for centre in (-1.8, last + 1.8):
            for row in range(4):
                y = 0.2 + 0.5 * row
                canvas.box("via4", centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)
            self.metal4_drop(centre, 0.2 + 1.5 + 0.145, "vdda", width=0.3)

        # the holds share one vdda well, tapped at both ends and in every gap between holds
        self.group = self.holds
        taps = [self.holds.left - 2.0, self.holds.right + 0.9]
        spans = sorted(self.hold_spans)
        for (_, right), (left, _) in zip(spans, spans[1:]):
            if left - right > 3.0:
                taps.append(round(((left + right) / 2 - 0.5) / 0.005) * 0.005)
        for x in taps:
            self.cursor = x
            self.tap("ntap1", "vdda", HOLD_Y)
        self.close_well()
        self.decode_start = last + 5.0

    def unit_switch(self, centre, net, bit):
        canvas = self.canvas
        left = centre - 0.15

        # switch: plate column under the unit, mem column right of it
        cell = self.device("pmos", SWITCH_WIDTH, 0.3, 1, left, SWITCH_Y)
        columns = self.shapes(cell, "metal1", left, SWITCH_Y)
        plate_x, mem_x = columns[0].center().x, columns[1].center().x
        top = columns[0].top - 0.15
        canvas.box("metal4", centre - 0.1, top - 0.145, centre + 0.1, -1.065)
        canvas.box("via3", centre - 0.095, top - 0.095, centre + 0.095, top + 0.095)
        canvas.box("metal3", centre - 0.2, top - 0.2, centre + 0.2, top + 0.2)
        canvas.label(net, centre, top)
        canvas.box("via2", centre - 0.095, top - 0.095, centre + 0.095, top + 0.095)
        self.metal2_riser(mem_x, top, "mem")
        gate_x = self.gate(cell, left, SWITCH_Y, f"on{bit}")

        # tap of the switch well, strapped to the plate column on Metal1
        tap = self.device("ntap1", 1, 0.78, 0, left, TAP_Y)
        pad = self.shapes(tap, "metal1", left, TAP_Y)[0]
        canvas.box("metal1", columns[0].left, pad.top - 0.1, columns[0].right, columns[0].bottom + 0.1)
        active = cell.dbbox_per_layer(canvas.layout.find_layer(*LAYERS["activ"])).moved(left, SWITCH_Y)
        well = pya.DBox(active.left - 0.31, TAP_Y - 0.24, active.right + 0.31, active.top + 0.31)
        canvas.box("nwell", well.left, well.bottom, well.right, well.top)

        # hold: drain column on the plate riser, source down to vdda
        hold = self.device("pmos", 0.15, HOLD_LENGTH, 1, left, HOLD_Y)
        hold_columns = self.shapes(hold, "metal1", left, HOLD_Y)
        hold_top = hold_columns[0].top - 0.15
        canvas.box("via1", plate_x - 0.095, hold_top - 0.095, plate_x + 0.095, hold_top + 0.095)
        canvas.box("metal1", plate_x - 0.15, hold_top - 0.15, plate_x + 0.15, hold_top + 0.15)
        canvas.box("metal2", plate_x - 0.1, hold_top - 0.145, plate_x + 0.1, top + 0.145)
        canvas.box("via1", plate_x - 0.095, top - 0.095, plate_x + 0.095, top + 0.095)
        canvas.box("metal1", plate_x - 0.15, top - 0.15, plate_x + 0.15, top + 0.15)
        self.metal2_riser(hold_columns[1].center().x, hold_top, "vdda")
        self.gate(hold, left, HOLD_Y, f"hold{bit}")
        extent = hold.dbbox().moved(left, HOLD_Y)
        self.hold_spans.append((extent.left, max(extent.right, left + 3.0)))
        self.holds = extent if self.holds is None else self.holds + extent

    def metal4_drop(self, x, top, net, width=0.2):
        self.touch(net, x)
        y = bus_y(net)
        self.canvas.box("metal4", x - width / 2, y - 0.145, x + width / 2, top)
        self.canvas.box("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # device terminals reach their buses on Metal2
    def touch(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def metal2_riser(self, x, y, net):
        self.touch(net, x)
        end = bus_y(net)
        self.canvas.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.canvas.box("metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        low, high = min(y, end) - 0.145, max(y, end) + 0.145
        if high - low < 0.72:
            high = low + 0.72
        self.canvas.box("metal2", x - 0.1, low, x + 0.1, high)
        self.canvas.box("via2", x - 0.095, end - 0.095, x + 0.095, end + 0.095)

    def shapes(self, cell, layer, x, y):
        layout = self.canvas.layout
        region = pya.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[layer]))).merged()
        boxes = [polygon.bbox().to_dtype(layout.dbu).moved(x, y) for polygon in region.each()]
        return sorted(boxes, key=lambda box: box.left)

    def device(self, kind, width, length, fingers, x, y):
        if kind in ("ntap1", "ptap1"):
            params = {"w": f"{width}u", "l": f"{length}u"}
        else:
            params = {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)}
        cell = self.canvas.layout.create_cell(kind, "SG13_dev", params)
        self.canvas.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell

    def gate(self, cell, x, y, net):
        """Gate bar above the fingers, contacted right of the device; returns the contact's x."""
        canvas = self.canvas
        gates = self.shapes(cell, "gatpoly", x, y)
        active = cell.dbbox_per_layer(canvas.layout.find_layer(*LAYERS["activ"])).moved(x, y)
        poly_top = max(gate.top for gate in gates)
        gate_x = active.right + 0.45
        canvas.box("gatpoly", gates[0].left, poly_top - 0.01, gate_x + 0.15, poly_top + 0.3)
        pad_y = poly_top + 0.15
        canvas.box("cont", gate_x - 0.08, pad_y - 0.08, gate_x + 0.08, pad_y + 0.08)
        canvas.box("metal1", gate_x - 0.15, pad_y - 0.15, gate_x + 0.15, pad_y + 0.15)
        self.metal2_riser(gate_x, pad_y, net)
        return gate_x

    def transistor(self, kind, width, length, nets):
        """nets: source and drain columns from left to right, then the gate."""
        x = self.cursor
        cell = self.device(kind, width, length, 1, x, HOLD_Y)
        columns = self.shapes(cell, "metal1", x, HOLD_Y)
        for column, net in zip(columns, nets[:-1]):
            self.metal2_riser(column.center().x, column.top - 0.15, net)
        gate_x = self.gate(cell, x, HOLD_Y, nets[-1])
        extent = cell.dbbox().moved(x, HOLD_Y)
        self.grow(pya.DBox(extent.left, extent.bottom, max(extent.right, gate_x + 0.15), extent.top))
        self.cursor = max(extent.right, gate_x + 0.15) + 0.8

    def tap(self, kind, net, y):
        x = self.cursor
        params = (1, 0.78) if kind == "ntap1" else (0.78, 0.78)
        cell = self.device(kind, params[0], params[1], 0, x, y)
        pad = self.shapes(cell, "metal1", x, y)[0]
        self.metal2_riser(pad.center().x, pad.center().y, net)
        extent = cell.dbbox().moved(x, y)
        self.grow(extent)
        self.cursor = extent.right + 0.8

    def grow(self, box):
        self.group = box if self.group is None else self.group + box

    def close_well(self):
        well = self.group.enlarged(0.31, 0.31)
        self.canvas.box("nwell", well.left, well.bottom, well.right, well.top)
        self.group = None
        return well

    # decode right of the array: PMOS in a vdda well, then the NMOS between substrate taps
    def decode(self):
        self.cursor = self.decode_start
        self.group = None
        self.tap("ntap1", "vdda", HOLD_Y)
        for bit in range(4):
            self.transistor("pmos", 0.3, 0.13, [f"on{bit}", "vdda", f"gain{bit}"])
            self.transistor("pmos", 0.3, 0.13, [f"hold{bit}", "vdda", f"on{bit}"])
        well = self.close_well()

        self.cursor = well.right + 1.0
        self.tap("ptap1", "vssa", HOLD_Y)
        for bit in range(4):
            self.transistor("nmos", 0.15, 0.13, [f"on{bit}", "vssa", f"gain{bit}"])
            self.transistor("nmos", 0.15, 0.13, [f"hold{bit}", "vssa", f"on{bit}"])
        self.tap("ptap1", "vssa", HOLD_Y)
        self.group = None

    # buses and pins
    def buses(self):
        canvas = self.canvas

        # every plate riser must cross every decode bus, or the units at the ends lose that coupling
        decode = [net for net in self.reach if net.startswith(("on", "hold"))]
        span = (min(self.reach[net][0] for net in decode), max(self.reach[net][1] for net in decode))
        for net in decode:
            self.reach[net] = span

        for net, (low, high) in self.reach.items():
            y = bus_y(net)
            canvas.box("metal3", low - 0.3, y - BUS_WIDTH / 2, high + 0.3, y + BUS_WIDTH / 2)
        for net in ["mem", "gain0", "gain1", "gain2", "gain3", "vdda", "vssa"]:
            canvas.label(net, self.reach[net][0], bus_y(net))

    def save(self):
        self.canvas.save()


def main():
    membrane = Membrane()
    membrane.capacitors()
    membrane.decode()
    membrane.buses()
    membrane.save()

    neuron.draw()
    pump.draw()


main()
