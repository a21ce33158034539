NPN_PITCH = 6.7
NPN_X = [-1.5 * NPN_PITCH, -0.5 * NPN_PITCH, 0.5 * NPN_PITCH, 1.5 * NPN_PITCH]
BASE_BAR_Y = -1.14
COLLECTOR_BAR = (1.01, 1.25)
BASE_TAP_DX = 2.0  # base via stack, outboard of the emitter

RES_PITCH = 2.2
RES_LENGTH = 9.25  # two in series make the schematic's 18.5 um
RES_TOP_Y = -5.0  # pad centres
RES_BOTTOM_Y = RES_TOP_Y - RES_LENGTH - 0.4
SEGMENTS = ["dummy", "a", "b", "b", "a", "dummy"]

TOP_RAIL = (4.3, 5.1)
BOTTOM_RAIL = (-17.2, -16.4)
SIDE_RAIL_X = NPN_PITCH
CELL_TOP = 6.0
CELL_BOTTOM = -24.5

CNULL = (-4.0, -23.9, 5.3, 5.3)  # MIM lower-left corner, width, length
CBAL = (2.9, -19.74, 1.14, 1.145)  # 1.14 um square is under the 1.30 um2 of MIM.f, and LVS allows 1 %

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def stack(d, parent, x, y, bottom, top):
    """A via stack with its inner metals grown to the minimum area (M2.d and the like)."""
    d.via(parent, x, y, bottom, top)
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        d.box(parent, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def draw(d):
    top = d.ly.create_cell("oro_pair")
    npn = d.pcell("npn13G2", Nx=1)
    segment = d.pcell("rsil", w="0.5u", l=f"{RES_LENGTH}u")
    tap = d.pcell("ptap1", w="0.78u", l="0.78u")

    # TRANSISTOR ROW
    # A mirror-symmetric pair with a dummy at each end, not a common centroid. With one emitter a
    # half, a two-dimensional centroid would need each half split in two, which changes the circuit.
    for x in NPN_X:
        d.place(top, npn, x, 0)
    q1a, q1b = NPN_X[1], NPN_X[2]

    # dummies: c, b and e shorted on Metal1 and taken up to vss
    for x in (NPN_X[0], NPN_X[3]):
        d.box(top, "Metal1", x - 0.975, -1.26, x + 0.975, COLLECTOR_BAR[1])
        d.box(top, "Metal1", x - 0.3, 0, x + 0.3, TOP_RAIL[1])

    # COLLECTORS
    for x, name in ((q1a, "fa"), (q1b, "fb")):
        d.box(top, "Metal1", x - 0.3, COLLECTOR_BAR[0], x + 0.3, 2.3)
        d.via(top, x, 2.1, "Metal1", "Metal2", columns=2)
        d.wire(top, "Metal2", [(x, 2.1), (x, CELL_TOP - 0.25)], 0.5)
        d.pin(top, "Metal2", name, x - 0.25, CELL_TOP - 0.6, x + 0.25, CELL_TOP)

    # BASES
    # in and vcm leave on the outboard sides and run down on Metal3 to the bottom edge, mirror images
    for x, side, name in ((q1a, -1, "in"), (q1b, 1, "vcm")):
        tap_x = x + side * BASE_TAP_DX
        d.wire(top, "Metal1", [(x + side * 0.9, BASE_BAR_Y), (tap_x, BASE_BAR_Y)], 0.24)
        stack(d, top, tap_x, BASE_BAR_Y, "Metal1", "Metal3")
        d.wire(top, "Metal3", [(tap_x, BASE_BAR_Y), (tap_x, CELL_BOTTOM + 0.25)], 0.5)
        d.pin(top, "Metal3", name, tap_x - 0.25, CELL_BOTTOM, tap_x + 0.25, CELL_BOTTOM + 0.6)

    # EMITTER RESISTORS
    # Common centroid, A B B A with a dummy at each end. Each resistor is two series segments,
    # linked at the bottom, with the emitter on the top of the first and tail on the top of the other.
    centres = [(i - 2.5) * RES_PITCH for i in range(len(SEGMENTS))]
    for x in centres:
        d.place(top, segment, x - 0.25, RES_BOTTOM_Y + 0.2)
    dummy_left, a1, b1, b2, a2, dummy_right = centres

    d.wire(top, "Metal2", [(q1a, 0), (q1a, -3.9), (a1, -3.9), (a1, RES_TOP_Y)], 0.5)
    d.via(top, a1, RES_TOP_Y, "Metal1", "Metal2")
    d.wire(top, "Metal2", [(q1b, 0), (q1b, -3.9), (b2, -3.9), (b2, RES_TOP_Y)], 0.5)
    d.via(top, b2, RES_TOP_Y, "Metal1", "Metal2")

    d.wire(top, "Metal1", [(b1, RES_BOTTOM_Y), (b2, RES_BOTTOM_Y)], 0.26)
    d.wire(top, "Metal1", [(a1, RES_BOTTOM_Y), (a1, RES_BOTTOM_Y - 0.95), (a2, RES_BOTTOM_Y - 0.95),
                           (a2, RES_BOTTOM_Y)], 0.3)

    # TAIL
    for x in (b1, a2):
        stack(d, top, x, RES_TOP_Y, "Metal1", "Metal3")
    d.wire(top, "Metal3", [(b1, RES_TOP_Y), (a2, RES_TOP_Y)], 0.5)
    d.wire(top, "Metal3", [(0, RES_TOP_Y), (0, -17.7)], 0.5)
    d.box(top, "Metal5", -0.4, -18.05, 0.4, -17.35)
    d.via(top, 0, -17.7, "Metal3", "Metal5", columns=2, rows=2)
    d.pin(top, "Metal5", "tail", -0.4, CELL_BOTTOM, 0.4, CELL_BOTTOM + 0.4)

    # BALANCE CAPACITORS
    for x, y, width, length in (CNULL, CBAL):
        cap = d.pcell("cmim", w=f"{width}u", l=f"{length}u")
        d.place(top, cap, x, y)
    d.box(top, "Metal5", CNULL[0] + CNULL[2], CBAL[1] - 0.6, CBAL[0], -18.0)

    # Cbal's own top plate is narrower than TM1.a, so one TopMetal1 sheet covers it and the bridge.
    d.box(top, "TopMetal1", -0.5, -20.3, 4.3, -18.34)
    in_x = q1a - BASE_TAP_DX
    stack(d, top, in_x, -21.0, "Metal3", "TopMetal1")
    d.box(top, "TopMetal1", in_x - 0.82, -21.82, CNULL[0] + 0.3, -20.18)

    # SUBSTRATE AND VSS
    d.box(top, "Metal1", NPN_X[0] - 3.35, TOP_RAIL[0], NPN_X[3] + 3.35, TOP_RAIL[1])
    for x in (-12.5, -SIDE_RAIL_X, 0, SIDE_RAIL_X, 12.5):
        d.place(top, tap, x - 0.39, TOP_RAIL[0] + 0.01)
    d.box(top, "Metal1", -SIDE_RAIL_X - 0.25, BOTTOM_RAIL[0], SIDE_RAIL_X + 0.25, BOTTOM_RAIL[1])
    for x in (-SIDE_RAIL_X, -4.4, -2.2, 2.2, 4.4, SIDE_RAIL_X):
        d.place(top, tap, x - 0.39, BOTTOM_RAIL[0] + 0.01)
    for side in (-1, 1):
        rail_x = side * SIDE_RAIL_X
        dummy = dummy_left if side < 0 else dummy_right
        d.wire(top, "Metal1", [(rail_x, TOP_RAIL[0]), (rail_x, BOTTOM_RAIL[1])], 0.5)
        d.wire(top, "Metal1", [(dummy, RES_TOP_Y), (rail_x, RES_TOP_Y)], 0.26)
        d.wire(top, "Metal1", [(dummy, RES_BOTTOM_Y), (dummy, BOTTOM_RAIL[1])], 0.3)
    d.pin(top, "Metal1", "vss", NPN_X[0] - 3.35, TOP_RAIL[0], NPN_X[0] - 2.35, TOP_RAIL[1])

    return top
