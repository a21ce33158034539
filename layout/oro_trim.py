import klayout.db as db

# Bit weights come from the sizes of the series MIMs and from the bypass, not from counts of equal
# unit capacitors. An off bit leaves only its junctions on the tail, and a unit array large enough
# for the LSB would leave far more than code 0 can afford (doc/notes/trim-span.md). The MIMs are
# therefore drawn at their own sizes, each at the same place in its bit cell, between two dummies.

BIT_PITCH = 4.2
MIM_X = 2.35            # series MIM centre in its bit cell
X_STACK_X = 1.02        # bottom plate down to the bypass source and switch drain
TAIL_STACK_X = 0.19     # tail bus down to the bypass drain, between two bottom plates
SHIFTER_PITCH = 10.5
SHIFTER_X = 13.6
# Bit 0 is drawn 5 nm longer than its 1.14 um square, which is 0.0004 um2 short of MIM.f.
# Bit 4 grows in length only, because a wider bottom plate comes within M5.b of its tail stack.
SERIES = [(1.14, 1.145), (1.3, 1.3), (1.17, 1.17), (1.5, 1.495), (2.06, 2.235)]
SWITCH_W = [3.0, 4.0, 0.4, 0.75, 1.0]
BYPASS_W = [None, None, 0.3, 0.3, 0.5]
HOLDS = [(1, 3, "42.9u"), (0, 5, "43.5u")]  # bit, bends and stripe length, xhold1 above xhold0

# rows of the block
TAIL_Y = 0.0            # series MIM centres, tail bus and bypasses
SWITCH_TOP = -1.5
BIT_VSS_Y = -6.8
STUB_Y = -7.3           # gate wires leave the bit cells here
HOLD_Y = -8.0
TRACK_Y = -16.8         # first Metal3 track towards the shifters
SHIFTER_Y = -26.8


def grid(value):
    return round(value / 0.005) * 0.005


class Trim:
    def __init__(self, d):
        self.d = d

    # SHARED STEPS

    def stack(self, cell, x, y, bottom, top):
        """Via stack with pads on the metals in between, which alone would miss the area rules."""
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
        self.d.via(cell, x, y, bottom, top)
        for name in order[order.index(bottom):order.index(top) + 1]:
            if name == "TopMetal1":
                continue
            half = 0.15 if name == "Metal1" else 0.2
            self.d.box(cell, name, x - half, y - half, x + half, y + half)

    def gate_contact(self, cell, x, y, edge):
        """Poly contact at (x, y) joined to a gate whose poly ends at edge."""
        d = self.d
        d.box(cell, "GatPoly", x - 0.225, edge, x + 0.225, y + (0.15 if y > edge else -0.15))
        d.via(cell, x, y, "GatPoly", "Metal1")
        d.box(cell, "Metal1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)

    def nmos(self, cell, x, y, w, gate, reach=0.30):
        """HV nmos with its lower left Activ corner at (x, y) and the gate contacted above or below."""
        d = self.d
        device = d.pcell("nmosHV", w=f"{w}u", l="0.45u")
        d.place(cell, device, x, y)
        gate_x = x + 0.565
        if gate == "above":
            gate_y = y + w + reach
            self.gate_contact(cell, gate_x, gate_y, y + w)
        else:
            gate_y = y - reach
            self.gate_contact(cell, gate_x, gate_y, y)
        d.box(cell, "ThickGateOx", x - 0.27, min(y, gate_y) - 0.52, x + 1.4, max(y + w, gate_y) + 0.52)
        return (x + 0.15, x + 0.98, gate_x, gate_y)

    # LEVEL SHIFTER

    def shifter(self):
        d = self.d
        cell = d.ly.create_cell("oro_trim_shifter")
        m1, m2 = 0.16, 0.2

        # latch pull-downs
        self.nmos(cell, 0.0, 0.0, 2.0, "above")
        self.nmos(cell, 2.6, 0.0, 2.0, "above")

        # weak pull-ups, xpr mirrored so both drains face the pull-down drains
        pmos = d.pcell("pmosHV", w="0.3u", l="2u")
        d.place(cell, pmos, -1.55, 4.0)
        cell.insert(db.DCellInstArray(pmos.cell_index(), db.DTrans(2, True, 6.63, 4.0)))
        self.gate_contact(cell, -0.21, 3.70, 4.0)
        self.gate_contact(cell, 5.29, 4.60, 4.3)
        d.box(cell, "ThickGateOx", -2.2, -0.8, 7.3, 4.95)
        d.box(cell, "NWell", -2.17, 3.38, 7.25, 6.27)

        # in: xnl gate and xnr source, down to the pin
        d.wire(cell, "Metal1", [(0.565, 2.30), (0.565, 2.75)], 0.26)
        d.wire(cell, "Metal1", [(0.565, 2.75), (2.75, 2.75), (2.75, 1.0)], m1)
        d.via(cell, 1.7, 2.75, "Metal1", "Metal2")
        d.wire(cell, "Metal2", [(1.7, 2.75), (1.7, -2.2)], m2)

        # dvdd on the xnr gate
        self.stack(cell, 3.165, 2.30, "Metal1", "Metal3")

        # out
        d.via(cell, 3.58, 0.6, "Metal1", "Metal2")
        d.wire(cell, "Metal2", [(3.58, 0.6), (4.1, 0.6), (4.1, 6.6)], m2)
        d.via(cell, 4.1, 4.15, "Metal1", "Metal2")
        d.wire(cell, "Metal1", [(-0.21, 3.70), (-0.21, 3.25), (4.1, 3.25)], 0.26)
        d.via(cell, 4.1, 3.25, "Metal1", "Metal2")

        # outb
        d.via(cell, 0.98, 1.0, "Metal1", "Metal2")
        d.via(cell, 0.98, 4.15, "Metal1", "Metal2")
        d.wire(cell, "Metal2", [(0.98, 1.0), (0.98, 4.6)], m2)
        d.box(cell, "Metal2", 0.78, 4.05, 1.18, 4.8)
        for x in (0.98, 4.1):
            d.box(cell, "Metal1", x - 0.15, 4.0, x + 0.15, 4.3)
        self.stack(cell, 0.98, 4.6, "Metal2", "Metal3")
        d.wire(cell, "Metal3", [(0.98, 4.6), (5.29, 4.6)], 0.2)
        self.stack(cell, 5.29, 4.6, "Metal1", "Metal3")
        d.wire(cell, "Metal2", [(5.29, 3.0), (5.29, 6.6)], m2)

        # vdd through the ntap
        tap = d.pcell("ntap1", w="1u", l="0.78u")
        d.place(cell, tap, 2.0, 5.25)
        d.box(cell, "Metal1", -2.2, 5.34, 7.3, 5.94)
        d.wire(cell, "Metal1", [(-1.40, 4.0), (-1.40, 5.5)], m1)
        d.wire(cell, "Metal1", [(6.48, 4.3), (6.48, 5.5)], m1)

        # vss and the substrate tap
        d.box(cell, "Metal1", -2.2, -1.75, 7.3, -1.35)
        d.wire(cell, "Metal1", [(0.15, 0.0), (0.15, -1.5)], m1)
        for x in (-0.5, 5.5):
            d.place(cell, d.pcell("ptap1"), x, -1.94)

        # gateb decoupling over the latch
        decouple = d.pcell("cmim", w="5u", l="5u")
        d.place(cell, decouple, -1.4, 0.5)
        d.box(cell, "TopMetal1", 0.28, 2.18, 6.11, 3.82)
        self.stack(cell, 5.29, 3.0, "Metal2", "TopMetal1")
        d.box(cell, "Metal5", -1.91, -0.1, -1.29, -1.55)
        self.stack(cell, -1.6, -1.55, "Metal1", "Metal5")
        return cell

    # BIT CELLS

    def mim(self, cell, size):
        """Series MIM with its bottom plate stacked down to Metal1 at its left edge."""
        width, length = size
        cap = self.d.pcell("cmim", w=f"{width}u", l=f"{length}u")
        self.d.place(cell, cap, grid(MIM_X - width / 2), grid(TAIL_Y - length / 2))
        self.d.box(cell, "Metal5", X_STACK_X - 0.2, TAIL_Y - 0.2, MIM_X, TAIL_Y + 0.2)
        self.stack(cell, X_STACK_X, TAIL_Y, "Metal1", "Metal5")

    def bit(self, index):
        d = self.d
        cell = d.ly.create_cell(f"oro_trim_bit{index}")
        self.mim(cell, SERIES[index])

        # switch under the bottom plate stack, drain on the left
        width = SWITCH_W[index]
        drain_x, source_x, gate_x, gate_y = self.nmos(cell, X_STACK_X - 0.15, SWITCH_TOP - width, width, "below")
        d.wire(cell, "Metal1", [(drain_x, TAIL_Y), (drain_x, SWITCH_TOP)], 0.16)
        d.wire(cell, "Metal1", [(source_x, SWITCH_TOP - width), (source_x, BIT_VSS_Y)], 0.16)
        d.place(cell, d.pcell("ptap1"), 2.6, BIT_VSS_Y - 0.39)
        d.via(cell, gate_x, gate_y, "Metal1", "Metal2")
        d.wire(cell, "Metal2", [(gate_x, gate_y), (gate_x, STUB_Y)], 0.2)

        # bypass between the tail stack and the bottom plate stack
        if BYPASS_W[index]:
            width = BYPASS_W[index]
            _, _, gate_x, gate_y = self.nmos(cell, TAIL_STACK_X - 0.15, grid(TAIL_Y - width / 2), width, "below", 0.6)
            self.stack(cell, TAIL_STACK_X, TAIL_Y, "Metal1", "TopMetal1")
            d.via(cell, gate_x, gate_y, "Metal1", "Metal2")
            d.wire(cell, "Metal2", [(gate_x, gate_y), (3.7, gate_y), (3.7, STUB_Y)], 0.2)
        return cell

    def dummy(self, size, side):
        """A MIM with both plates on vss, so the end bits see a neighbour like the others."""
        d = self.d
        cell = d.ly.create_cell(f"oro_trim_dummy_{side}")
        self.mim(cell, size)
        tie_x = -0.7 if side == "left" else BIT_PITCH + 0.7
        d.box(cell, "TopMetal1", MIM_X, TAIL_Y - 0.82, tie_x, TAIL_Y + 0.82)
        d.box(cell, "TopMetal1", MIM_X - 0.82, TAIL_Y - 0.82, MIM_X + 0.82, TAIL_Y + 0.82)
        self.stack(cell, tie_x, TAIL_Y, "Metal1", "TopMetal1")
        d.wire(cell, "Metal1", [(X_STACK_X, TAIL_Y), (X_STACK_X, BIT_VSS_Y)], 0.2)
        d.wire(cell, "Metal1", [(tie_x, TAIL_Y), (tie_x, BIT_VSS_Y)], 0.2)
        return cell


def draw(d):
    trim = Trim(d)
    top = d.ly.create_cell("oro_trim")
    m2 = 0.2

    # MIM ROW
    d.place(top, trim.dummy(SERIES[0], "left"), 0.0, 0.0)
    for index in range(5):
        d.place(top, trim.bit(index), BIT_PITCH * (index + 1), 0.0)
    d.place(top, trim.dummy(SERIES[4], "right"), BIT_PITCH * 6, 0.0)
    centres = [BIT_PITCH * (index + 1) + MIM_X for index in range(5)]
    d.pin(top, "TopMetal1", "tail", centres[0] - 0.82, TAIL_Y - 0.82, centres[4] + 0.82, TAIL_Y + 0.82)
    d.box(top, "Metal1", -0.9, BIT_VSS_Y - 0.2, BIT_PITCH * 7 + 0.9, BIT_VSS_Y + 0.2)
    d.pin(top, "Metal1", "vss", -0.9, BIT_VSS_Y - 0.2, -0.3, BIT_VSS_Y + 0.2)

    # HOLDS
    # Folded with the PCell's own bends. The model adds each bend to leff, so the stripe length
    # is set for the schematic's leff, which keeps Magic's length within 1 %.
    top_y = HOLD_Y
    for bit, bends, length in HOLDS:
        hold = d.pcell("rhigh", w="0.5u", l=length, b=str(bends), ps="0.18u")
        d.place(top, hold, 1.5, top_y, rotation=3)
        first_y = top_y - 0.25
        last_y = first_y - bends * 0.68
        top_y -= (bends + 1) * 0.68 + 1.2

        # vss end to the spine, x end up to its bit's drain line
        d.wire(top, "Metal1", [(1.2, last_y), (-0.7, last_y)], 0.26)
        column = 0.2 if bit == 0 else 3.0
        turn_y = -0.9 if bit == 0 else -1.35
        drain_x = BIT_PITCH * (bit + 1) + X_STACK_X
        d.via(top, 1.2, first_y, "Metal1", "Metal2")
        d.wire(top, "Metal2", [(1.2, first_y), (column, first_y), (column, turn_y), (drain_x, turn_y)], m2)
        d.via(top, drain_x, turn_y, "Metal1", "Metal2")

    # SHIFTERS
    shifter = trim.shifter()
    for number in range(3):
        d.place(top, shifter, SHIFTER_X + SHIFTER_PITCH * number, SHIFTER_Y)
    row_left = SHIFTER_X - 2.2
    row_right = SHIFTER_X + SHIFTER_PITCH * 2 + 7.3
    d.box(top, "Metal1", -0.9, SHIFTER_Y - 1.75, row_right, SHIFTER_Y - 1.35)
    d.box(top, "Metal1", -0.9, SHIFTER_Y - 1.75, -0.5, BIT_VSS_Y + 0.2)
    d.box(top, "Metal1", row_left, SHIFTER_Y + 5.34, row_right, SHIFTER_Y + 5.94)
    d.box(top, "Metal3", row_left, SHIFTER_Y + 2.1, row_right, SHIFTER_Y + 2.5)
    d.pin(top, "Metal1", "vdd", row_left, SHIFTER_Y + 5.34, row_left + 0.6, SHIFTER_Y + 5.94)
    d.pin(top, "Metal3", "dvdd", row_left, SHIFTER_Y + 2.1, row_left + 0.6, SHIFTER_Y + 2.5)

    # gate and gateb from each shifter up to its bit, one Metal3 track each
    track = TRACK_Y
    for number in range(3):
        bit_x = BIT_PITCH * (number + 3)
        shifter_x = SHIFTER_X + SHIFTER_PITCH * number
        for bit_side, shifter_side in ((bit_x + X_STACK_X + 0.415, shifter_x + 4.1), (bit_x + 3.7, shifter_x + 5.29)):
            d.wire(top, "Metal2", [(bit_side, STUB_Y), (bit_side, track)], m2)
            trim.stack(top, bit_side, track, "Metal2", "Metal3")
            d.wire(top, "Metal3", [(bit_side, track), (shifter_side, track)], m2)
            trim.stack(top, shifter_side, track, "Metal2", "Metal3")
            d.wire(top, "Metal2", [(shifter_side, track), (shifter_side, SHIFTER_Y + 6.6)], m2)
            track -= 0.6

    # TRIM PINS
    pin_y = SHIFTER_Y - 2.6
    for number in range(5):
        if number < 2:
            x, start = BIT_PITCH * (number + 1) + X_STACK_X + 0.415, STUB_Y
        else:
            x, start = SHIFTER_X + SHIFTER_PITCH * (number - 2) + 1.7, SHIFTER_Y - 2.2
        d.wire(top, "Metal2", [(x, start), (x, pin_y)], m2)
        d.pin(top, "Metal2", f"trim{number}", x - 0.1, pin_y, x + 0.1, pin_y + 0.4)
    return top
