# Input stage of the lialna core
import units as u

# finger array
PERIOD = ["deg", "gate", "mid", "vcas", "drain", "vcas", "mid", "gate"]
PERIODS = 12
ROWS = 4
ROW_PITCH = 5.4
FINGER_WIDTH = 3.0
FINGER_LENGTH = 0.15
JUMPER = 0.6

# strap bands over each row's diffusion, from its bottom edge
BANDS = {"deg": (0.1, 1.15), "mid": (1.3, 1.7), "drain": (1.85, 2.9)}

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

# placement in block coordinates
CDC_X = u.LEDGE + PLATE
GATE_RISER_X = CDC_X + MIM_PITCH + MIM + PLATE + PLATE_CLEAR
RFEED_X = GATE_RISER_X + RISER + 1.2
RFEED_Y = 27.0
DEG_BUS_X = RFEED_X + 3.5
ARRAY_X = DEG_BUS_X + BUS + 1.5
ARRAY_Y = 38.0
CEX_X, CEX_Y = 58.0, 15.0


def draw_stage(cell, x, y):
    def at(left, bottom, right, top):
        return u.box(x + left, y + bottom, x + right, y + top)

    def local(rect):
        return u.box(rect.left - x, rect.bottom - y, rect.right - x, rect.top - y)

    def metal(layer, left, bottom, right, top):
        return local(u.draw(cell, layer, at(left, bottom, right, top)))

    def stack(left, bottom, right, top, low, high):
        return local(u.via_stack(cell, at(left, bottom, right, top), low, high))

    # draw the finger rows
    nets = PERIOD * PERIODS + ["deg"]
    rows = []
    for index in range(ROWS):
        row = u.nfet_row(cell, nets, FINGER_WIDTH, FINGER_LENGTH, x + ARRAY_X, y + ARRAY_Y + index * ROW_PITCH)
        rows.append({
            "y": ARRAY_Y + index * ROW_PITCH,
            "strips": [(net, local(rect)) for net, rect in row["strips"]],
            "gates": [(net, end, local(rect)) for net, end, rect in row["gates"]],
        })
    right = ARRAY_X + len(nets[0::2]) * u.ISLAND + len(nets[1::2]) * FINGER_LENGTH
    vcas_jumper_x = right + 0.25
    tap_x = right + 1.0
    drain_bus_x = right + 1.6
    riser_x = drain_bus_x + BUS + 0.8
    bypass_x = riser_x + RISER + PLATE_CLEAR + PLATE

    # strap the islands by net
    straps = {net: [] for net in BANDS}
    for row in rows:
        for net, (low, high) in BANDS.items():
            bottom, top = row["y"] + low, row["y"] + high
            chosen = [rect for name, rect in row["strips"] if name == net]
            for rect in chosen:
                stack(rect.left, bottom, rect.right, top, "met1", "met2")
            left = DEG_BUS_X if net == "deg" else chosen[0].left
            end = drain_bus_x + BUS if net == "drain" else chosen[-1].right
            straps[net].append(metal("met2", left, bottom, end, top))

    # join mid across the rows
    # The islands between M1 and M2 carry no net current, so one met3 riser is enough.
    middle = ARRAY_X + (right - ARRAY_X) / 2
    for strap in straps["mid"]:
        stack(middle - 0.5, strap.bottom, middle + 0.5, strap.top, "met2", "met3")
    metal("met3", middle - 0.5, straps["mid"][0].bottom, middle + 0.5, straps["mid"][-1].top)

    # run the buses to the coils
    deg_bus = metal("met2", DEG_BUS_X, 0, DEG_BUS_X + BUS, straps["deg"][-1].top)
    drain_bus = metal("met2", drain_bus_x, straps["drain"][0].bottom, drain_bus_x + BUS, TOP)

    # join the gate bars on the left
    gate_bars = [bar for row in rows for net, _, bar in row["gates"] if net == "gate"]
    jumper_left = ARRAY_X - 0.2 - JUMPER
    for bar in gate_bars:
        metal("met1", jumper_left, bar.bottom, bar.right, bar.top)

    # join the vcas bars on the right
    vcas_bars = [bar for row in rows for net, _, bar in row["gates"] if net == "vcas"]
    for bar in vcas_bars:
        metal("met1", bar.left, bar.bottom, vcas_jumper_x + 0.4, bar.top)
    low_bar = min(vcas_bars, key=lambda bar: bar.bottom)
    metal("met1", vcas_jumper_x, low_bar.bottom, vcas_jumper_x + 0.4, max(bar.top for bar in vcas_bars))
    stack(vcas_jumper_x, low_bar.bottom, vcas_jumper_x + 0.4, low_bar.top, "met1", "met2")

    # tap the substrate above, below and right of the rows
    # The side tap stops 0.63 um short of the others, so that their psdm clears by 0.38 um.
    first_y, last_y = ARRAY_Y, ARRAY_Y + (ROWS - 1) * ROW_PITCH
    taps = [
        u.tap_strip(cell, "substrate", at(ARRAY_X, first_y - 1.6, tap_x + u.TAP_WIDTH, first_y - 1.6 + u.TAP_WIDTH)),
        u.tap_strip(cell, "substrate", at(ARRAY_X, last_y + FINGER_WIDTH + 1.31, tap_x + u.TAP_WIDTH, last_y + FINGER_WIDTH + 1.6)),
        u.tap_strip(cell, "substrate", at(tap_x, first_y - 0.68, tap_x + u.TAP_WIDTH, last_y + FINGER_WIDTH + 0.68)),
    ]
    low_tap, high_tap, side_tap = [local(rect) for rect in taps]
    for rect in (low_tap, high_tap):
        metal("met1", rect.left, rect.bottom, side_tap.right, rect.top)
    metal("met1", side_tap.left, low_tap.bottom, side_tap.right, high_tap.top)

    # place Cdc beside the gate
    cdc = []
    for column, row in ((0, 0), (0, 1), (0, 2), (1, 1), (1, 2)):
        unit = u.mim(cell, MIM, MIM, x + CDC_X + column * MIM_PITCH, y + MIM_Y + row * MIM_PITCH)
        cdc.append(local(unit["top"]))
    plate_right = CDC_X + MIM_PITCH + MIM + PLATE
    metal("met3", 0, MIM_Y - PLATE, CDC_X + MIM_PITCH - PLATE, PLATE_TOP)
    metal("met3", CDC_X + MIM - PLATE, MIM_Y + MIM_PITCH - PLATE, plate_right, PLATE_TOP)
    for low, high in ((cdc[0], cdc[1]), (cdc[1], cdc[2]), (cdc[3], cdc[4])):
        metal("met4", low.left + 10, low.top - 0.1, low.right - 10, high.bottom + 0.1)
    metal("met4", cdc[1].right - 0.1, cdc[1].bottom + 10, cdc[3].left + 0.1, cdc[1].top - 10)
    lg_pin = stack(0, 45.0, u.LEDGE - 0.2, 51.0, "met2", "met3")

    # feed the gate through Rfeed and rise to the Cdc top plates
    rfeed = u.res_high_po(cell, 1.41, 64, x + RFEED_X, y + RFEED_Y)
    gate_end, vbias_end = [local(rect) for rect in rfeed["terminals"]]
    metal("met1", GATE_RISER_X, gate_end.bottom, jumper_left + JUMPER, gate_end.top)
    metal("met1", jumper_left, gate_end.bottom, jumper_left + JUMPER, max(bar.top for bar in gate_bars))
    gate_riser = stack(GATE_RISER_X, gate_end.bottom, GATE_RISER_X + RISER, cdc[3].bottom + 2.5, "met1", "met4")
    metal("met4", cdc[3].right - 1.0, cdc[3].bottom, gate_riser.right, gate_riser.top)

    # pad the gate with Cex to deg
    cex = u.mim(cell, 3, 3, x + CEX_X, y + CEX_Y, ledge="right")
    cex_top, cex_ledge = local(cex["top"]), local(cex["ledge"])
    metal("met4", cex_top.left, cex_top.bottom, cex_top.right, gate_riser.bottom + 1.0)
    metal("met4", cex_top.left, gate_riser.bottom, gate_riser.right, gate_riser.bottom + 1.0)
    cex_stack = stack(cex_ledge.left + 0.1, cex_ledge.bottom + 0.2, cex_ledge.right - 0.1, cex_ledge.top - 0.2, "met2", "met3")
    metal("met2", cex_stack.left, cex_stack.bottom, DEG_BUS_X, cex_stack.top)

    # bypass vcas low and vbias high
    tops = {}
    for column, row in ((0, 0), (1, 0), (0, 1), (0, 2), (1, 2), (1, 1)):
        unit = u.mim(cell, MIM, MIM, x + bypass_x + column * MIM_PITCH, y + MIM_Y + row * MIM_PITCH, ledge="bottom")
        tops[(column, row)] = local(unit["top"])
    sheet = metal("met3", bypass_x - PLATE, 0, bypass_x + MIM_PITCH + MIM + PLATE, PLATE_TOP)
    for low, high in (((0, 0), (0, 1)), ((1, 1), (1, 2))):
        metal("met4", tops[low].left + 10, tops[low].top - 0.1, tops[low].right - 10, tops[high].bottom + 0.1)
    for row in (0, 2):
        left, right_top = tops[(0, row)], tops[(1, row)]
        metal("met4", left.right - 0.1, left.bottom + 10, right_top.left + 0.1, left.top - 10)

    # bring vcas over from the array
    vcas_riser = stack(riser_x, ARRAY_Y - 1.7, riser_x + RISER, ARRAY_Y + 0.3, "met2", "met4")
    metal("met2", vcas_jumper_x, vcas_riser.bottom, vcas_riser.right, low_bar.top)
    metal("met4", vcas_riser.left, vcas_riser.bottom, tops[(0, 1)].left + 1.0, vcas_riser.top)

    # tie the taps to the bypass plates
    vss_riser = stack(riser_x, 46.0, riser_x + RISER, 50.0, "met1", "met3")
    metal("met1", side_tap.left, vss_riser.bottom, vss_riser.right, vss_riser.top)
    metal("met3", vss_riser.left, vss_riser.bottom, sheet.left + 1.0, vss_riser.top)
    vss_pin = stack(sheet.left + 40.0, 0, sheet.left + 46.0, 1.3, "met2", "met3")

    # run vbias to Rfeed
    vbias_riser = stack(riser_x, TOP - 5.0, riser_x + RISER, TOP - 0.6, "met1", "met4")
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
    pins["deg"] = u.box(deg_bus.left, 0, deg_bus.right, 1.5)
    pins["drain"] = u.box(drain_bus.left, TOP - 1.5, drain_bus.right, TOP)
    pins["vss"] = vss_pin
    return {
        "outline": at(0, 0, edge + RISER, TOP),
        "pins": {net: [("met2", at(rect.left, rect.bottom, rect.right, rect.top))] for net, rect in pins.items()},
    }
