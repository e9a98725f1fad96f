# Input stage of the lialna core
import units as u

# finger array
PERIOD = ["deg", "gate", "mid", "vcas", "drain", "vcas", "mid", "gate"]
PERIODS = 12
ROWS = 4
ROW_PITCH = 5.4
FINGER_WIDTH = 3.0
FINGER_LENGTH = 0.15
GAP = ROW_PITCH - FINGER_WIDTH
ISLANDS = len(PERIOD) // 2 * PERIODS + 1
ARRAY_WIDTH = ISLANDS * u.ISLAND + (ISLANDS - 1) * FINGER_LENGTH

# gate heads, as distances out from a row's diffusion edge
# Each M1 finger pair shares one poly head over the end of its deg island, with three rows of
# two licons, so that every finger end has three contacts. Between two rows the heads join into
# one poly column. The M2 heads sit in the same band, and their vcas bar runs nearest the
# diffusion, between the drain strips and the gate bar.
TRUNK = (0.075, 1.12)
TRUNK_HALF = 0.315
HEAD = (0.11, 0.44)
HEAD_HALF = 0.135
GATE_LICONS = (0.19, 0.53, 0.87)
VCAS_LICON = 0.19
VCAS_BAR = (0.145, 0.405)
BAR_SPACE = 0.4
GATE_BAR = VCAS_BAR[1] + BAR_SPACE
OUTER_BAR = 0.7
NPC = (0.09, 1.14)

# substrate ring around the array
# A tap line's met1 sits 0.015 um inside its tap, and the ring keeps RING_SPACE from the outer bar.
RING_SPACE = 0.55
RING = (GATE_BAR + OUTER_BAR + RING_SPACE - 0.015, GATE_BAR + OUTER_BAR + RING_SPACE - 0.015 + u.TAP_WIDTH)
SIDE = (0.4, 0.69)
# Contacts stop short of a tap line's ends, so that lines crossing at a corner keep their
# licons and mcons apart.
LINE_END = 0.4

# strap bands over each row's diffusion, from its bottom edge
BANDS = {"deg": (0.1, 1.15), "mid": (1.3, 1.7), "drain": (1.85, 2.9)}
DEG_UPPER = (0.1, 1.0)
DEG_CROSSING = (-0.9, 2.9)
MID_PAD = (1.335, 1.665)

# MIM grid
MIM = 30.0
MIM_GAP = 2.0
MIM_PITCH = MIM + MIM_GAP
MIM_Y = 1.7
PLATE = u.CAPM_MARGIN
# Separate met3 must clear a bottom plate by 1.2 um from capm + 0.14 um, which the
# 0.3 um metal spacing does not cover.
PLATE_CLEAR = 1.4

BUS = 4.0
RISER = 2.0
TOP = 98.0
PLATE_TOP = MIM_Y + 2 * MIM_PITCH + MIM + PLATE

# Cdc units by column and row, and the shield under their bottom plates
CDC = ((0, 0), (0, 1), (0, 2), (1, 0), (1, 1))
CDC_X = u.LEDGE + PLATE
PLATE_RIGHT = CDC_X + MIM_PITCH + MIM + PLATE
LOWER_TOP = MIM_Y + MIM_PITCH + MIM + PLATE
SHIELD = 0.3

# placement in block coordinates
SPINE = 1.5
SPINE_X = PLATE_RIGHT + PLATE_CLEAR + 0.1
ARRAY_X = SPINE_X + SPINE + 1.0
ARRAY_Y = 8.0
ARRAY_RIGHT = ARRAY_X + ARRAY_WIDTH
ARRAY_TOP = ARRAY_Y + (ROWS - 1) * ROW_PITCH + FINGER_WIDTH
VCAS_SPINE = (0.35, 1.35)
DRAIN_BUS_X = ARRAY_RIGHT + 1.8
DEG_SPINE = 6.0
DEG_SPINE_X = DRAIN_BUS_X + BUS + 0.5
RISER_X = DEG_SPINE_X + DEG_SPINE + 0.8
BYPASS_X = RISER_X + RISER + PLATE_CLEAR + PLATE
RAIL = (0.0, 1.3)
CEX_X, CEX_Y = SPINE_X, 1.9
RFEED_X = SPINE_X - 0.35


def draw_stage(cell, x, y):
    def at(left, bottom, right, top):
        return u.box(x + left, y + bottom, x + right, y + top)

    def local(rect):
        return u.box(rect.left - x, rect.bottom - y, rect.right - x, rect.top - y)

    def metal(layer, left, bottom, right, top):
        return local(u.draw(cell, layer, at(left, bottom, right, top)))

    def stack(left, bottom, right, top, low, high):
        return local(u.via_stack(cell, at(left, bottom, right, top), low, high))

    def cuts(layer, left, bottom, right, top, size, space):
        return local(u.cuts(cell, layer, at(left, bottom, right, top), size, space, 0, 0))

    def tap_line(left, bottom, right, top, metal1=True):
        """Licons and li1 along a tap line, with mcons and met1 if asked."""
        if top - bottom > right - left:
            licons = cuts("licon", left + 0.06, bottom + LINE_END, right - 0.06, top - LINE_END, 0.17, 0.17)
            metal("li1", left + 0.03, bottom + 0.06, right - 0.03, top - 0.06)
            across, along = (0.045, 0.06)
        else:
            licons = cuts("licon", left + LINE_END, bottom + 0.06, right - LINE_END, top - 0.06, 0.17, 0.17)
            metal("li1", left + 0.06, bottom + 0.03, right - 0.06, top - 0.03)
            across, along = (0.06, 0.045)
        if not metal1:
            return None
        mcons = cuts("mcon", licons.left, licons.bottom, licons.right, licons.top, 0.17, 0.19)
        return metal("met1", mcons.left - across, mcons.bottom - along, mcons.right + across, mcons.top + along)

    def tap_area(left, bottom, right, top):
        tap = at(left, bottom, right, top)
        u.draw(cell, "tap", tap)
        u.draw(cell, "psdm", u.grow(tap, u.IMPLANT))

    def band(edge, side, near, far):
        """Rows of a head band, measured out from a diffusion edge on one side."""
        if side > 0:
            return edge + near, edge + far
        return edge - far, edge - near

    # draw the finger rows without heads
    nets = PERIOD * PERIODS + ["deg"]
    rows = []
    for index in range(ROWS):
        row = u.nfet_row(cell, nets, FINGER_WIDTH, FINGER_LENGTH, x + ARRAY_X, y + ARRAY_Y + index * ROW_PITCH, "none")
        rows.append({
            "y": ARRAY_Y + index * ROW_PITCH,
            "strips": [(net, local(rect)) for net, rect in row["strips"]],
        })
    pitch = u.ISLAND + FINGER_LENGTH
    deg_centres = [ARRAY_X + index * pitch + u.ISLAND / 2 for index, net in enumerate(nets[0::2]) if net == "deg"]
    vcas_centres = [ARRAY_X + index * pitch + u.ISLAND + FINGER_LENGTH / 2
                    for index, net in enumerate(nets[1::2]) if net == "vcas"]

    # collect the row ends: the diffusion edge, its side and the gap it faces
    ends = []
    for index, row in enumerate(rows):
        ends.append((row["y"], -1, "outer" if index == 0 else "inner"))
        ends.append((row["y"] + FINGER_WIDTH, 1, "outer" if index == ROWS - 1 else "inner"))

    # draw the heads at every row end
    vcas_bars = []
    for edge, side, gap in ends:
        licons = []
        trunk = TRUNK if gap == "outer" else (TRUNK[0], GAP - TRUNK[0])
        for centre in deg_centres:
            if gap == "outer" or side > 0:
                bottom, top = band(edge, side, *trunk)
                metal("poly", centre - TRUNK_HALF, bottom, centre + TRUNK_HALF, top)
            for low in GATE_LICONS:
                bottom, top = band(edge, side, low, low + 0.17)
                for left in (centre - 0.255, centre + 0.085):
                    licons.append(metal("licon", left, bottom, left + 0.17, top))
        for centre in vcas_centres:
            bottom, top = band(edge, side, *HEAD)
            metal("poly", centre - HEAD_HALF, bottom, centre + HEAD_HALF, top)
            metal("li1", centre - 0.095, bottom, centre + 0.095, top)
            bottom, top = band(edge, side, VCAS_LICON, VCAS_LICON + 0.17)
            licons.append(metal("licon", centre - 0.085, bottom, centre + 0.085, top))
            metal("mcon", centre - 0.085, bottom, centre + 0.085, top)
        if gap == "outer" or side > 0:
            low, high = band(edge, side, *(NPC if gap == "outer" else (NPC[0], GAP - NPC[0])))
            metal("npc", min(rect.left for rect in licons) - 0.1, low, max(rect.right for rect in licons) + 0.1, high)

        # run the vcas bar out to the right
        bottom, top = band(edge, side, *VCAS_BAR)
        vcas_bars.append(metal("met1", vcas_centres[0] - 0.145, bottom, ARRAY_RIGHT + VCAS_SPINE[1], top))

        # run the gate bar out to the left
        # An inner gap holds one bar for the rows on both sides of it.
        if gap == "outer":
            bottom, top = band(edge, side, GATE_BAR, GATE_BAR + OUTER_BAR)
            li_low, li_high = band(edge, side, HEAD[0], GATE_BAR + OUTER_BAR - 0.06)
        elif side > 0:
            bottom, top = band(edge, side, GATE_BAR, GAP - GATE_BAR)
            li_low, li_high = band(edge, side, HEAD[0], GAP - HEAD[0])
        else:
            continue
        bar = metal("met1", SPINE_X + SPINE - 0.1, bottom, deg_centres[-1] + 0.325, top)

        # contact the bar next to the heads
        # An inner bar has one mcon row at each edge, an outer bar two rows on the array side.
        if gap == "inner":
            starts = [bar.bottom + 0.06, bar.top - 0.23]
        elif side > 0:
            starts = [bar.bottom + 0.06, bar.bottom + 0.42]
        else:
            starts = [bar.top - 0.23, bar.top - 0.59]
        for centre in deg_centres:
            metal("li1", centre - 0.265, li_low, centre + 0.265, li_high)
            for start in starts:
                for left in (centre - 0.265, centre + 0.095):
                    metal("mcon", left, start, left + 0.17, start + 0.17)

    # strap the islands by net
    straps = {net: [] for net in BANDS}
    for row in rows:
        for net, (low, high) in BANDS.items():
            bottom, top = row["y"] + low, row["y"] + high
            chosen = [rect for name, rect in row["strips"] if name == net]
            for rect in chosen:
                stack(rect.left, bottom, rect.right, top, "met1", "met2")
            end = {"drain": DRAIN_BUS_X + BUS, "deg": DRAIN_BUS_X - 0.3}.get(net, chosen[-1].right)
            straps[net].append(metal("met2", chosen[0].left, bottom, end, top))

    # join mid across the rows at the middle of the array
    # The islands between M1 and M2 carry no net current, so one met4 riser is enough.
    middle = ARRAY_X + ARRAY_WIDTH / 2
    for row in rows:
        stack(middle - 0.5, row["y"] + MID_PAD[0], middle + 0.5, row["y"] + MID_PAD[1], "met2", "met4")
    metal("met4", middle - 0.5, rows[0]["y"] + MID_PAD[0], middle + 0.5, rows[-1]["y"] + MID_PAD[1])

    # stack met3 and met4 on the deg straps and cross the drain bus in met4
    for row in rows:
        bottom, top = row["y"] + DEG_UPPER[0], row["y"] + DEG_UPPER[1]
        stack(ARRAY_X, bottom, ARRAY_RIGHT + 0.1, top, "met2", "met3")
        stack(ARRAY_X, bottom, middle - 0.8, top, "met3", "met4")
        stack(middle + 0.8, bottom, ARRAY_RIGHT + 0.1, top, "met3", "met4")
        stack(ARRAY_RIGHT + 0.1, row["y"] + BANDS["deg"][0], DRAIN_BUS_X - 0.3, row["y"] + BANDS["deg"][1], "met2", "met4")
        metal("met4", ARRAY_RIGHT + 0.1, row["y"] + DEG_CROSSING[0], DEG_SPINE_X + 1.0, row["y"] + DEG_CROSSING[1])

    # run deg down to its pin beside the drain bus
    deg_top = rows[-1]["y"] + BANDS["deg"][1] + 0.45
    deg_spine = stack(DEG_SPINE_X, 0, DEG_SPINE_X + DEG_SPINE, deg_top, "met2", "met4")
    drain_bus = metal("met2", DRAIN_BUS_X, straps["drain"][0].bottom, DRAIN_BUS_X + BUS, TOP)

    # join the vcas bars on the right and take vcas over the drain bus
    left, right = ARRAY_RIGHT + VCAS_SPINE[0], ARRAY_RIGHT + VCAS_SPINE[1]
    vcas_top = ARRAY_TOP + GATE_BAR + OUTER_BAR
    metal("met1", left, min(bar.bottom for bar in vcas_bars), right, vcas_top)
    vcas_strap = stack(left, ARRAY_TOP + 0.2, right, vcas_top, "met1", "met3")
    metal("met3", left, vcas_strap.bottom, RISER_X + RISER, vcas_strap.top)

    # close the substrate ring around the array
    # The side taps carry li1 alone, so that the bars and straps cross them in met1 and met2.
    ring_left, ring_right = ARRAY_X - SIDE[1], ARRAY_RIGHT + SIDE[1]
    ring_low, ring_high = ARRAY_Y - RING[1], ARRAY_TOP + RING[1]
    ring = []
    for bottom in (ring_low, ARRAY_TOP + RING[0]):
        tap_area(ring_left, bottom, ring_right, bottom + u.TAP_WIDTH)
        ring.append(tap_line(ring_left, bottom, ring_right, bottom + u.TAP_WIDTH))
    for left in (ring_left, ARRAY_RIGHT + SIDE[0]):
        tap_area(left, ring_low, left + u.TAP_WIDTH, ring_high)
        tap_line(left, ring_low, left + u.TAP_WIDTH, ring_high, metal1=False)

    # place Cdc beside the gate, with its bottom plates on lg
    cdc = {}
    for column, row in CDC:
        unit = u.mim(cell, MIM, MIM, x + CDC_X + column * MIM_PITCH, y + MIM_Y + row * MIM_PITCH)
        cdc[(column, row)] = local(unit["top"])
    metal("met3", 0, MIM_Y - PLATE, CDC_X + MIM_PITCH - PLATE, PLATE_TOP)
    metal("met3", CDC_X + MIM - PLATE, MIM_Y - PLATE, PLATE_RIGHT, LOWER_TOP)
    for low, high in (((0, 0), (0, 1)), ((0, 1), (0, 2)), ((1, 0), (1, 1))):
        low, high = cdc[low], cdc[high]
        metal("met4", low.left + 10, low.top - 0.1, low.right - 10, high.bottom + 0.1)
    for row in (0, 1):
        left, right_unit = cdc[(0, row)], cdc[(1, row)]
        metal("met4", left.right - 0.1, left.bottom + 10, right_unit.left + 0.1, left.top - 10)
    lg_pin = stack(0, 45.0, u.LEDGE - 0.2, 51.0, "met2", "met3")

    # shield the bottom plates with tap, contacted around its edge
    # Tap under met3 adds the least capacitance of the layers that can ground the plates. Contacts
    # inside the sheet would fringe to the plates, so the ring metal widens only outside them.
    outline = [
        (SHIELD / 2, RAIL[1] - u.TAP_WIDTH, CDC_X + MIM_PITCH - PLATE + SHIELD, PLATE_TOP + SHIELD),
        (CDC_X + MIM_PITCH - PLATE + SHIELD, RAIL[1] - u.TAP_WIDTH, PLATE_RIGHT + SHIELD, LOWER_TOP + SHIELD),
    ]
    for left, bottom, right, top in outline:
        tap_area(left, bottom, right, top)
    upper, lower = outline
    edges = [
        (upper[0], upper[1], lower[2], upper[1] + u.TAP_WIDTH),
        (upper[0], upper[1], upper[0] + u.TAP_WIDTH, upper[3]),
        (upper[0], upper[3] - u.TAP_WIDTH, upper[2], upper[3]),
        (upper[2] - u.TAP_WIDTH, lower[3] - u.TAP_WIDTH, upper[2], upper[3]),
        (upper[2] - u.TAP_WIDTH, lower[3] - u.TAP_WIDTH, lower[2], lower[3]),
        (lower[2] - u.TAP_WIDTH, lower[1], lower[2], lower[3]),
    ]
    for left, bottom, right, top in edges:
        tap_line(left, bottom, right, top)
    metal("met1", upper[0], upper[3] - 0.2, upper[2], TOP - 0.2)
    metal("met1", upper[2] - 0.2, lower[3] - 0.2, upper[2] + 2.0, upper[3])
    metal("met1", upper[2] - 0.2, lower[3] - 0.2, lower[2], lower[3] + 1.8)
    metal("met1", lower[2] - 0.2, lower[1], RFEED_X - 0.3, lower[3])

    # feed the gate spine from the nearest Cdc unit
    spine = stack(SPINE_X, ARRAY_Y - GATE_BAR - OUTER_BAR, SPINE_X + SPINE, vcas_top, "met1", "met4")
    middle_gap = rows[1]["y"] + FINGER_WIDTH + GAP / 2
    metal("met4", cdc[(1, 0)].right - 1.0, middle_gap - 3.0, SPINE_X + 1.0, middle_gap + 3.0)

    # pad the gate with Cex to deg
    cex = u.mim(cell, 3, 3, x + CEX_X, y + CEX_Y, ledge="bottom")
    cex_top, cex_ledge = local(cex["top"]), local(cex["ledge"])
    metal("met4", cex_top.left, cex_top.bottom, spine.right, spine.bottom + 1.0)
    metal("met3", cex_ledge.left, cex_ledge.bottom, deg_spine.left + 1.0, cex_ledge.bottom + 1.2)

    # feed the gate through Rfeed
    rfeed = u.res_high_po(cell, 1.41, 64, x + RFEED_X, y + ring_high + 0.5)
    gate_end, vbias_end = [local(rect) for rect in rfeed["terminals"]]
    metal("met1", gate_end.left, spine.top - 1.0, spine.right, gate_end.top)

    # bypass vcas low and vbias high
    tops = {}
    for column, row in ((0, 0), (1, 0), (0, 1), (0, 2), (1, 2), (1, 1)):
        unit = u.mim(cell, MIM, MIM, x + BYPASS_X + column * MIM_PITCH, y + MIM_Y + row * MIM_PITCH, ledge="bottom")
        tops[(column, row)] = local(unit["top"])
    sheet = metal("met3", BYPASS_X - PLATE, 0, BYPASS_X + MIM_PITCH + MIM + PLATE, PLATE_TOP)
    for low, high in (((0, 0), (0, 1)), ((1, 1), (1, 2))):
        metal("met4", tops[low].left + 10, tops[low].top - 0.1, tops[low].right - 10, tops[high].bottom + 0.1)
    for row in (0, 2):
        left, right_top = tops[(0, row)], tops[(1, row)]
        metal("met4", left.right - 0.1, left.bottom + 10, right_top.left + 0.1, left.top - 10)

    # rise to the vcas bypass
    vcas_riser = stack(RISER_X, vcas_strap.bottom, RISER_X + RISER, vcas_strap.top, "met3", "met4")
    metal("met4", vcas_riser.left, vcas_riser.bottom, tops[(0, 0)].left + 1.0, vcas_riser.top)

    # run vss along the bottom from the shield and the ring to the bypass plates
    # The rail doubles in met2 beyond Cdc, where it carries the shield's return, but not under
    # the deg pin, and not under the plates' edge, which it would load.
    metal("met1", SHIELD / 2, RAIL[0], BYPASS_X + 3.0, RAIL[1])
    stack(PLATE_RIGHT + 0.6, RAIL[0], deg_spine.left - 0.3, RAIL[1], "met1", "met2")
    stack(deg_spine.right + 0.3, RAIL[0], BYPASS_X + 0.2, RAIL[1], "met1", "met2")
    stack(BYPASS_X + 0.2, RAIL[0], BYPASS_X + 3.0, RAIL[1], "met1", "met3")
    for offset in (2.0, ARRAY_WIDTH / 2 - 1.0, ARRAY_WIDTH - 4.0):
        metal("met1", ARRAY_X + offset, RAIL[1] - 0.1, ARRAY_X + offset + 2.0, ring[0].bottom + 0.1)
    vss_pin = stack(sheet.left + 40.0, 0, sheet.left + 46.0, 1.3, "met2", "met3")

    # run vbias to Rfeed
    vbias_riser = stack(RISER_X, TOP - 5.0, RISER_X + RISER, TOP - 0.6, "met1", "met4")
    metal("met4", vbias_riser.left, vbias_riser.bottom, tops[(0, 2)].left + 1.0, tops[(0, 2)].top)
    metal("met1", vbias_end.left, vbias_end.bottom, vbias_end.right, vbias_riser.top)
    metal("met1", vbias_end.left, vbias_riser.top - 1.5, vbias_riser.right, vbias_riser.top)

    # rise to the pins on the right edge
    edge = sheet.right + PLATE_CLEAR
    pins = {}
    for net, top_plate, bottom in (("vcas", tops[(1, 0)], 10.0), ("vbias", tops[(1, 2)], 78.0)):
        riser = stack(edge, bottom, edge + RISER, bottom + 4.0, "met2", "met4")
        metal("met4", top_plate.right - 1.0, riser.bottom, riser.right, riser.top)
        pins[net] = riser

    # collect the pins on the outline
    pins["lg"] = lg_pin
    pins["deg"] = u.box(deg_spine.left, 0, deg_spine.right, 1.5)
    pins["drain"] = u.box(drain_bus.left, TOP - 1.5, drain_bus.right, TOP)
    pins["vss"] = vss_pin
    return {
        "outline": at(0, 0, edge + RISER, TOP),
        "pins": {net: [("met2", at(rect.left, rect.bottom, rect.right, rect.top))] for net, rect in pins.items()},
    }
