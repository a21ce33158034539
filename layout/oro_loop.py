PITCH = 7.2  # npn columns
STRAND = 1.4  # series resistor strands
TRACK = 0.4
PAD = 0.42
COLLECTOR_Y = 5.0  # first collector track, then one a micron up
BASE_Y = -5.0  # first base track, then one a micron down
TAP_Y = 8.8  # tap line above the collector tracks
FANOUT_Y = 10.5  # first emitter track to the caps, then one a micron up
CAP_VIA_Y = 16.0
PAD_TOP = -7.0  # top edge of every emitter resistor's upper head
MIM_GAP = 2.0  # between bottom plates
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# S HALF
# Columns run from the centre line outward, the A mirror to the left and the B mirror to the right.
# A column is (device, collector track, base track, resistor strands, strand length, cap width);
# a dummy has no device name, and a cap width without a device leaves that cap's place empty.
S_HALF = {
    "a": [
        ("sao1", 1, 0, 1, 11.2, 24.2),
        ("sad", 0, 0, 1, 11.2, 24.2),
        ("sash", 0, 0, 5, 11.6, 8.0),
        ("sao2", 2, 0, 1, 11.2, 24.2),
        (None, None, None, 1, 11.2, None),
    ],
    "b": [
        ("sbo1", 1, 0, 1, 11.2, 24.2),
        ("sbd", 0, 0, 1, 11.2, 24.2),
        ("sbsh", 0, 0, 5, 11.6, 8.0),
        (None, None, None, 1, 11.2, 24.2),
        (None, None, None, 1, 11.2, None),
    ],
}

# F HALF
F_HALF = {
    "a": [
        ("fao", 1, 1, 1, 3.8, 31.2),
        ("fad", 0, 0, 1, 3.8, 31.2),
        (None, None, None, 1, 3.8, 31.2),
        (None, None, None, 1, 3.8, None),
    ],
    "b": [
        ("fbo", 1, 1, 1, 3.8, 31.2),
        ("fbd", 0, 0, 1, 3.8, 31.2),
        ("fbo2", 2, 0, 1, 3.8, 31.2),
        (None, None, None, 1, 3.8, None),
    ],
}

END_CAP = 26.0  # level shift caps in S, feed caps in F
SIDES = (("a", -1), ("b", 1))


def stack(d, parent, x, y, bottom, top):
    """Kit via stack with square landing pads on every metal it passes."""
    d.via(parent, x, y, bottom, top)
    last = "Metal4" if top == "TopMetal1" else top
    for name in METALS[METALS.index(bottom):METALS.index(last) + 1]:
        d.box(parent, name, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def vertical(d, parent, layer, x, y1, y2, width=TRACK):
    d.box(parent, layer, x - width / 2, y1, x + width / 2, y2)


def horizontal(d, parent, layer, y, x1, x2, width=TRACK):
    d.box(parent, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


class Half:
    """Both mirrors of one pair with their resistors, lead caps and taps, around the centre line."""

    def __init__(self, d, name, columns, shared=(), rail_tap=False):
        self.d = d
        self.cell = d.ly.create_cell(name)
        self.columns = columns
        self.shared = shared
        self.rail_tap = rail_tap
        self.npn = d.pcell("npn13G2", Nx=1)
        self.resistors = {}
        self.tracks = {}
        self.fanout = {"a": 0, "b": 0}
        self.pad_bottoms = []
        self.rail_drops = []
        self.outer = PITCH / 2 + PITCH * (len(columns["a"]) - 1)
        self.tap_x = self.outer + 4.2
        self.place_caps()

    def rppd(self, length):
        if length not in self.resistors:
            self.resistors[length] = self.d.pcell("rppd", w="0.5u", l=f"{length}u")
        return self.resistors[length]

    def track(self, kind, side, index, x):
        key = (kind, "" if (kind, index) in self.shared else side, index)
        self.tracks.setdefault(key, []).append(x)

    # CAP ROW
    def place_caps(self):
        """Caps from the centre line outward with their tops aligned, the end cap first."""
        self.caps = {}
        widths = [column[5] for column in self.columns["a"] if column[5]] + [END_CAP]
        self.cap_top = CAP_VIA_Y + 2.0 + max(widths)
        for side, sign in SIDES:
            inner = MIM_GAP / 2
            slots = [(column[0], column[5]) for column in self.columns[side] if column[5]]
            for name, width in [("end", END_CAP)] + slots:
                near = inner + 0.6
                far = near + width
                self.caps[(side, name)] = (sign * (near + far) / 2, width, inner, inner + width + 1.2)
                if name is not None:
                    cell = self.d.pcell("cmim", w=f"{width}u", l=f"{width}u")
                    self.d.place(self.cell, cell, min(sign * near, sign * far), self.cap_top - width)
                inner = inner + width + 1.2 + MIM_GAP

    def top_plate(self, x, width):
        """Via up to TopMetal1 below a cap and a strap into its top plate."""
        d = self.d
        stack(d, self.cell, x, CAP_VIA_Y, "Metal4", "TopMetal1")
        d.box(self.cell, "TopMetal1", x - 0.82, CAP_VIA_Y - 0.82, x + 0.82, self.cap_top - width + 1.0)

    def bottom_plate(self, x, width, track_y):
        """Metal5 tab from a cap's bottom plate down to a Metal4 riser from a track."""
        d = self.d
        d.box(self.cell, "Metal5", x - 0.5, CAP_VIA_Y - 0.5, x + 0.5, self.cap_top - width - 0.5)
        stack(d, self.cell, x, CAP_VIA_Y, "Metal4", "Metal5")
        vertical(d, self.cell, "Metal4", x, track_y, CAP_VIA_Y)
        stack(d, self.cell, x, track_y, "Metal3", "Metal4")

    def to_cap(self, side, x, y, cap):
        """Metal2 riser from (x, y) to the next emitter track, then across to the cap's top plate."""
        d = self.d
        track_y = FANOUT_Y + self.fanout[side]
        self.fanout[side] += 1
        cap_x, width, _, _ = self.caps[(side, cap)]
        vertical(d, self.cell, "Metal2", x, y, track_y)
        stack(d, self.cell, x, track_y, "Metal2", "Metal3")
        horizontal(d, self.cell, "Metal3", track_y, x, cap_x)
        stack(d, self.cell, cap_x, track_y, "Metal3", "Metal4")
        vertical(d, self.cell, "Metal4", cap_x, track_y, CAP_VIA_Y)
        self.top_plate(cap_x, width)

    def draw(self):
        for side, sign in SIDES:
            for k, column in enumerate(self.columns[side]):
                self.column(side, sign, sign * (PITCH / 2 + PITCH * k), column)
        lowest = min(self.pad_bottoms)
        self.rail_y = lowest - 1.1
        for x, y in self.rail_drops:
            vertical(self.d, self.cell, "Metal1", x, self.rail_y, y, 0.46)
        self.taps()
        self.cap_ground()
        return self.cell

    # DEVICE COLUMN
    def column(self, side, sign, x, column):
        d, cell = self.d, self.cell
        name, collector, base, strands, length, cap = column
        d.place(cell, self.npn, x, 0)
        emitter_x = x + sign * 0.5
        stub_x = x - sign * 0.6

        # terminals
        if name is None:
            strip_x = x - sign * 0.7
            vertical(d, cell, "Metal1", strip_x, -1.26, 1.25, 0.3)
            horizontal(d, cell, "Metal1", 0.0, strip_x, sign * self.tap_x)
        else:
            collector_y = COLLECTOR_Y + collector
            vertical(d, cell, "Metal1", stub_x, 1.01, collector_y, 0.3)
            stack(d, cell, stub_x, collector_y, "Metal1", "Metal3")
            self.track("collector", side, collector, stub_x)
            base_y = BASE_Y - base
            vertical(d, cell, "Metal1", stub_x, base_y, -1.02, 0.3)
            stack(d, cell, stub_x, base_y, "Metal1", "Metal3")
            self.track("base", side, base, stub_x)

        # emitter resistor, strands centred under the emitter
        first = emitter_x - sign * STRAND * (strands // 2)
        xs = [first + sign * STRAND * j for j in range(strands)]
        bottom = self.strands(xs, length)
        self.pad_bottoms.append(bottom - 0.43)
        self.rail_drops.append((xs[-1], bottom - 0.28))
        jog_y = PAD_TOP + 0.6
        vertical(d, cell, "Metal2", emitter_x, jog_y, 0.0)
        horizontal(d, cell, "Metal2", jog_y, emitter_x, xs[0])
        vertical(d, cell, "Metal2", xs[0], PAD_TOP - 0.15, jog_y)
        d.via(cell, xs[0], PAD_TOP - 0.15, "Metal1", "Metal2")

        # lead cap
        if name is not None and cap is not None:
            self.to_cap(side, emitter_x, 0.0, name)

    def strands(self, xs, length):
        """Series rppd strands hanging from PAD_TOP, joined alternately at the bottom and the top."""
        bottom = PAD_TOP - 0.43 - length
        for j, x in enumerate(xs):
            self.d.place(self.cell, self.rppd(length), x - 0.25, bottom)
            if j + 1 < len(xs):
                y = bottom - 0.28 if j % 2 == 0 else PAD_TOP - 0.15
                horizontal(self.d, self.cell, "Metal1", y, x, xs[j + 1], 0.3)
        return bottom

    # TAPS
    def taps(self):
        d, cell = self.d, self.cell
        span = self.tap_x - 1.0
        line = d.pcell("ptap1", w=f"{2 * span:.2f}u", l="0.78u")
        d.place(cell, line, -span, TAP_Y - 0.39)
        horizontal(d, cell, "Metal1", TAP_Y, -self.tap_x, self.tap_x, 0.6)
        height = TAP_Y - self.rail_y - 2.0
        side = d.pcell("ptap1", w="0.78u", l=f"{height:.2f}u")
        for sign in (-1, 1):
            d.place(cell, side, sign * self.tap_x - 0.39, self.rail_y + 1.0)
            vertical(d, cell, "Metal1", sign * self.tap_x, self.rail_y, TAP_Y, 0.6)
        horizontal(d, cell, "Metal1", self.rail_y, -self.tap_x, self.tap_x, 1.0)
        if self.rail_tap:
            rail = d.pcell("ptap1", w=f"{2 * span:.2f}u", l="0.78u")
            d.place(cell, rail, -span, self.rail_y - 0.39)

    def cap_ground(self):
        """Lead caps' bottom plates joined by a Metal5 strip along their tops, down to the tap line beside the end cap."""
        d, cell = self.d, self.cell
        strip_y = self.cap_top + 1.5
        inner = self.caps[("a", "end")][3] + MIM_GAP / 2
        outer = max(self.caps[(side, column[0])][3] for side, _ in SIDES for column in self.columns[side] if column[5])
        # The strip stops short of the end caps, whose bottom plates are sa, sb, fxa and fxb.
        for sign in (-1, 1):
            d.box(cell, "Metal5", sign * inner, strip_y - 1.0, sign * outer, strip_y + 1.0)
            stack(d, cell, sign * inner, TAP_Y, "Metal1", "Metal4")
            vertical(d, cell, "Metal4", sign * inner, TAP_Y, strip_y)
            stack(d, cell, sign * inner, strip_y, "Metal4", "Metal5")

    def finish(self):
        for (kind, side, index), xs in self.tracks.items():
            y = (COLLECTOR_Y + index) if kind == "collector" else (BASE_Y - index)
            horizontal(self.d, self.cell, "Metal3", y, min(xs), max(xs))


# END COLUMNS
def level_shift(half):
    """xrlsa and xrlsb, two 8 um strands each, beside their caps' nets fa and sa."""
    d, cell = half.d, half.cell
    ends = {}
    for side, sign in SIDES:
        fa_x = sign * (half.tap_x + 2.4)
        sa_x = sign * (half.tap_x + 3.8)
        half.strands([fa_x, sa_x], 8.0)
        for x in (fa_x, sa_x):
            d.via(cell, x, PAD_TOP - 0.15, "Metal1", "Metal2")
        half.to_cap(side, fa_x, PAD_TOP - 0.15, "end")
        ends[side] = (fa_x, FANOUT_Y + half.fanout[side] - 1)

        vertical(d, cell, "Metal2", sa_x, PAD_TOP - 0.15, COLLECTOR_Y)
        for y, kind in ((BASE_Y, "base"), (COLLECTOR_Y, "collector")):
            stack(d, cell, sa_x, y, "Metal2", "Metal3")
            half.track(kind, side, 0, sa_x)
        cap_x, width, _, _ = half.caps[(side, "end")]
        tab_x = cap_x + sign * 5.0
        half.bottom_plate(tab_x, width, COLLECTOR_Y)
        half.track("collector", side, 0, tab_x)
    return ends


def feed(half):
    """xrfxa and xrfxb, five 3.8 um strands each, from ga down to fxa, and the feed caps across them."""
    d, cell = half.d, half.cell
    for side, sign in SIDES:
        xs = [sign * (half.tap_x + 2.6 + STRAND * j) for j in range(5)]
        bottom = half.strands(xs, 3.8)

        vertical(d, cell, "Metal2", xs[0], PAD_TOP - 0.15, COLLECTOR_Y)
        d.via(cell, xs[0], PAD_TOP - 0.15, "Metal1", "Metal2")
        for y, kind in ((BASE_Y, "base"), (COLLECTOR_Y, "collector")):
            stack(d, cell, xs[0], y, "Metal2", "Metal3")
            half.track(kind, side, 0, xs[0])

        vertical(d, cell, "Metal2", xs[-1], bottom - 0.28, BASE_Y - 1)
        d.via(cell, xs[-1], bottom - 0.28, "Metal1", "Metal2")
        stack(d, cell, xs[-1], BASE_Y - 1, "Metal2", "Metal3")
        half.track("base", side, 1, xs[-1])

        cap_x, width, _, _ = half.caps[(side, "end")]
        stack(d, cell, cap_x, COLLECTOR_Y, "Metal3", "Metal4")
        vertical(d, cell, "Metal4", cap_x, COLLECTOR_Y, CAP_VIA_Y)
        half.top_plate(cap_x, width)
        half.track("collector", side, 0, cap_x)
        tab_x = cap_x + sign * 5.0
        half.bottom_plate(tab_x, width, BASE_Y - 1)
        half.track("base", side, 1, tab_x)


def draw(d):
    top = d.ly.create_cell("oro_loop")
    s_half = Half(d, "oro_loop_s", S_HALF, rail_tap=True)
    f_half = Half(d, "oro_loop_f", F_HALF, shared=(("collector", 1), ("collector", 2)))
    s_half.draw()
    f_half.draw()
    fa_ends = level_shift(s_half)
    feed(f_half)

    # S to F risers outside the rows
    offset = s_half.rail_y - 0.6 + f_half.rail_y
    riser_x = s_half.tap_x + 6.4
    risers = [("a", riser_x, 1, 0), ("b", riser_x, 1, 0), ("a", riser_x + 3.0, 2, 2)]
    for side, x, s_track, f_track in risers:
        sign = -1 if side == "a" else 1
        x = sign * x
        s_y = COLLECTOR_Y + s_track
        f_y = offset - (COLLECTOR_Y + f_track)
        vertical(d, top, "Metal2", x, f_y, s_y)
        stack(d, top, x, s_y, "Metal2", "Metal3")
        stack(d, top, x, f_y, "Metal2", "Metal3")
        s_half.track("collector", side, s_track, x)
        f_half.track("collector", side, f_track, x)

    s_half.finish()
    f_half.finish()
    # F half flipped under the S half, rails overlapping
    d.place(top, s_half.cell, 0, 0)
    d.place(top, f_half.cell, 0, offset, 0, True)

    # PORTS
    def port(layer, name, x, y, half=0.2):
        d.pin(top, layer, name, x - half, y - half, x + half, y + half)

    for side, name in (("a", "fa"), ("b", "fb")):
        x, y = fa_ends[side]
        port("Metal3", name, x, y)
    port("Metal3", "ga", -riser_x, offset - COLLECTOR_Y)
    port("Metal3", "gb", riser_x, offset - COLLECTOR_Y)
    port("Metal3", "tail", 0.0, offset - COLLECTOR_Y - 1)
    port("Metal3", "n1", -riser_x - 3.0, COLLECTOR_Y + 2)
    port("Metal1", "vss", 0.0, s_half.rail_y, 0.4)
    return top
