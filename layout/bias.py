# Bias block of the lialna core
import klayout.db as db

import units as u

# row heights, bottom to top: Rlevel, Rbias, input pair, cascodes, PMOS mirror
LEVEL_LOW, LEVEL_HIGH, BIAS_ROW = 0.0, 8.96, 18.81
RESISTOR_TAP = 17.82
PAIR, CASCODE = 28.87, 34.47
CHANNEL = CASCODE + 4.0
MIRROR = CASCODE + 9.5
MIRROR_PITCH = 12.3

# column positions
VBIAS_BUS, VCAS_BUS, VDD_LEFT = 0.0, 1.0, 2.0
ROW_START = 3.5
PGATE_BUS, VDD_RIGHT = 60.6, 61.5
BUS = 0.5
RESISTOR_PITCH = 6.13
SEGMENT_GAP = 0.6
SMALL_START = 17.5
TRACK = 0.4

MIRROR_ORDER = "ABCCBAABCCBA"
MIRROR_DRAINS = {"A": "vbias", "B": "pgate", "C": "vcas"}

# channel tracks above the cascode row, 0.8 um apart
TRACKS = ["pgate", "vbias", "vcas", "en", "en_b", "kick"]

# enable and start-up devices: kind, width, length, gate, drain
SMALL = [
    ("nfet", 2.0, 0.15, "en_b", "vbias"),  # xnoffb
    ("nfet", 2.0, 0.15, "en_b", "vcas"),  # xnoffc
    ("nfet", 3.0, 0.15, "vbias", "kick"),  # xnsense
    ("nfet", 1.0, 0.15, "en_b", "kick"),  # xnclear
    ("nfet", 1.0, 0.15, "en", "en_b"),  # xninv
    ("nfet", 1.0, 1.0, "kick", "pgate"),  # xnkick
    ("pfet", 2.0, 0.15, "en", "pgate"),  # xpoff
    ("pfet", 2.0, 0.15, "en", "en_b"),  # xpinv
    ("pfet", 2.0, 1.0, "en_b", "bleed"),  # xpbleed
]

# resistor rows: (bottom, top) nets of each unit from the left, None for a dummy
BIAS_UNITS = [None, ("rbias_1", "k_source"), ("rbias_1", "rbias_2"), ("vss", "rbias_2"),
              ("rbias_3", "rbias_2"), ("rbias_3", "vss"), ("rbias_3", "vss"), None]
LEVEL_HIGH_UNITS = [None, ("level_7", "level_6"), ("level_5", "level_6"), ("level_5", "level_4"),
                    ("level_3", "level_4"), ("level_3", "level_2"), ("level_1", "level_2"),
                    ("level_1", "cas_source"), None]
LEVEL_LOW_UNITS = [None, ("level_8", "level_7"), ("level_8", "level_9"), ("level_10", "level_9"),
                   ("level_10", "level_11"), ("level_12", "level_11"), ("level_12", "level_13"),
                   ("vss", "level_13"), None]


def metal(cell, layer, left, bottom, right, top):
    return u.draw(cell, layer, u.box(left, bottom, right, top))


def via(cell, left, bottom, right, top):
    return u.via_stack(cell, u.box(left, bottom, right, top), "met1", "met2")


def strips(rows, net):
    return [rect for row in rows for name, rect in row["strips"] if name == net]


def strap(cell, chosen, low, high, left=None, right=None):
    """met2 strap from left to right at low..high, with a via on each chosen strip."""
    for rect in chosen:
        via(cell, rect.left, low, rect.right, high)
    lefts = [rect.left for rect in chosen] + ([left] if left is not None else [])
    rights = [rect.right for rect in chosen] + ([right] if right is not None else [])
    return metal(cell, "met2", min(lefts), low, max(rights), high)


def extend(cell, strip, low, high):
    """Carry a met1 strip up or down to a met2 track at low..high and via it there."""
    metal(cell, "met1", strip.left, min(low, strip.bottom), strip.right, max(high, strip.top))
    via(cell, strip.left, low, strip.right, high)


def gate_bars(rows, end):
    return [rect for row in rows for _, side, rect in row["gates"] if side == end]


def dummy_end(cell, x, y, side, gate_ends):
    """Shorted dummy finger with a substrate tap on its outer side, all on vss in met1."""
    if side == "left":
        tap, finger = u.box(x, y, x + u.TAP_WIDTH, y + 3.0), x + 0.69
    else:
        tap, finger = u.box(x + 1.21, y, x + 1.5, y + 3.0), x
    row = u.nfet_row(cell, ["vss", "vss", "vss"], 3.0, 0.15, finger, y, gate_ends)
    shapes = [u.tap_strip(cell, "substrate", tap)] + [rect for _, rect in row["strips"]]
    shapes += [rect for _, _, rect in row["gates"]]
    return u.draw(cell, "met1", u.bound(shapes))


def resistor_row(cell, units, y):
    """res_high_po units side by side, dummies covered in met1, equal terminals joined."""
    drawn = []
    for index, nets in enumerate(units):
        unit = u.res_high_po(cell, 5.73, 4.0, ROW_START + index * RESISTOR_PITCH, y)
        if nets is None:
            bottom, top = unit["terminals"]
            metal(cell, "met1", bottom.left, bottom.bottom, bottom.right, top.top)
            nets = ("vss", "vss")
        drawn.append((nets, unit))
    for end in (0, 1):
        for (first, left), (second, right) in zip(drawn, drawn[1:]):
            if first[end] == second[end]:
                u.draw(cell, "met1", u.bound([left["terminals"][end], right["terminals"][end]]))
    return [unit["terminals"] for _, unit in drawn]


def draw_parts(cell):
    pins = {}

    # draw the PMOS mirror in four interdigitated rows
    nets = ["vdd"]
    for letter in MIRROR_ORDER:
        nets += ["pgate", MIRROR_DRAINS[letter], "pgate", "vdd"]
    mirror = []
    for index in range(4):
        y = MIRROR + index * MIRROR_PITCH
        row = u.pfet_row(cell, nets, 10.0, 2.0, ROW_START, y)
        mirror.append(row)
        strap(cell, strips([row], "vbias"), y + 1.0, y + 1.6, left=VBIAS_BUS)
        via(cell, VBIAS_BUS, y + 1.0, VBIAS_BUS + BUS, y + 1.6)
        strap(cell, strips([row], "vcas"), y + 3.0, y + 3.6, left=VCAS_BUS)
        via(cell, VCAS_BUS, y + 3.0, VCAS_BUS + BUS, y + 3.6)
        strap(cell, strips([row], "pgate"), y + 5.0, y + 5.6, right=PGATE_BUS + BUS)
        via(cell, PGATE_BUS, y + 5.0, PGATE_BUS + BUS, y + 5.6)
        strap(cell, strips([row], "vdd") + [row["well_tap"][1]], y + 8.0, y + 8.6, VDD_LEFT, VDD_RIGHT + BUS)
        via(cell, VDD_LEFT, y + 8.0, VDD_LEFT + BUS, y + 8.6)
        via(cell, VDD_RIGHT, y + 8.0, VDD_RIGHT + BUS, y + 8.6)
        for bar in gate_bars([row], "top") + gate_bars([row], "bottom"):
            metal(cell, "met1", bar.right, bar.bottom, PGATE_BUS + BUS, bar.top)
    top = mirror[-1]["outline"].top

    # add nwell taps between the mirror rows
    # Magic's LU.3 wants every pdiff within 15 um of an nwell tap, and the rows are 56 um long.
    for row in mirror[:-1]:
        tap = row["diffusion"].top + 1.005
        strip = u.tap_strip(cell, "well", u.box(row["well_tap"][1].left - 0.015, tap, row["diffusion"].right, tap + 0.29))
        metal(cell, "met1", VDD_LEFT, strip.bottom, strip.left + 0.3, strip.top)
    u.draw(cell, "nwell", u.bound([row["outline"] for row in mirror]))

    # reserve the channel tracks
    track = {net: CHANNEL + 0.8 * index for index, net in enumerate(TRACKS)}
    reach = {net: [] for net in TRACKS}

    # draw the input pair as K K K K R R K K K K between dummies
    k_side = ["k_source", "vbias", "k_drain", "vbias", "k_source", "vbias", "k_drain", "vbias", "k_source"]
    left_pair = dummy_end(cell, ROW_START, PAIR, "left", "bottom")
    x = ROW_START + 0.69 + 0.81 + SEGMENT_GAP
    pair = []
    for nets in (k_side, ["vss", "vbias", "ref_drain", "vbias", "vss"], k_side):
        row = u.nfet_row(cell, nets, 3.0, 0.15, x, PAIR, "bottom")
        pair.append(row)
        x = row["diffusion"].right + SEGMENT_GAP
    right_pair = dummy_end(cell, x, PAIR, "right", "bottom")
    pair_right = x + 1.5
    metal(cell, "nsdm", ROW_START + 0.69 - u.IMPLANT, PAIR - u.IMPLANT, x + 0.81 + u.IMPLANT, PAIR + 3.0 + u.IMPLANT)

    # draw the cascodes xcref, xck and xncas over the pair's width
    segments = [["ref_drain", "vcas", "vbias", "vcas", "ref_drain"],
                ["k_drain", "vcas", "pgate", "vcas", "k_drain"],
                ["cas_source", "vcas", "vcas", "vcas", "cas_source"]]
    first = ROW_START + 0.69 + 0.81
    gap = (x - first - 3 * 1.29) / 4
    left_cascode = dummy_end(cell, ROW_START, CASCODE, "left", "bottom")
    x = first + gap
    cascode = []
    for nets in segments:
        row = u.nfet_row(cell, nets, 3.0, 0.15, x, CASCODE, "top")
        cascode.append(row)
        x = row["diffusion"].right + gap
    right_cascode = dummy_end(cell, x, CASCODE, "right", "bottom")

    # tie both rows' dummies and ref sources to vss
    for low, high in ((left_pair, left_cascode), (right_pair, right_cascode)):
        metal(cell, "met1", low.left, low.top - 0.1, low.left + u.TAP_WIDTH, high.bottom + 0.1)
    strap(cell, strips(pair, "vss"), PAIR + 1.6, PAIR + 2.0, left_pair.left, right_pair.right)
    for block in (left_pair, right_pair):
        via(cell, block.left, PAIR + 1.6, block.left + u.TAP_WIDTH, PAIR + 2.0)

    # hop the pair gates over the vcas bus
    bars = gate_bars(pair, "bottom")
    bar = metal(cell, "met1", bars[0].left, bars[0].bottom, bars[-1].right, bars[0].top)
    via(cell, bar.left + 0.04, bar.bottom, bar.left + 0.64, bar.top)
    metal(cell, "met2", VBIAS_BUS, bar.bottom, bar.left + 0.64, bar.top)
    via(cell, VBIAS_BUS, bar.bottom, VBIAS_BUS + BUS, bar.top)

    # join the cascode gates to the vcas bus
    bars = gate_bars(cascode, "top")
    bar = metal(cell, "met1", VCAS_BUS, bars[0].bottom, bars[-1].right, bars[0].top)
    diode = strips([cascode[2]], "vcas")[0]
    metal(cell, "met1", diode.left, diode.top - 0.1, diode.right, bar.bottom + 0.1)

    # strap k_source out past the pair
    source_riser = pair_right + 0.3
    strap(cell, strips(pair, "k_source"), PAIR + 0.4, PAIR + 0.8, right=source_riser + 0.4)

    # join the stacked nets between the rows
    cas_riser = source_riser + 0.8
    for net, low in (("k_drain", PAIR + 3.3), ("ref_drain", PAIR + 4.0), ("cas_source", PAIR + 4.7)):
        chosen = strips(pair + cascode, net)
        for strip in chosen:
            extend(cell, strip, low, low + TRACK)
        right = cas_riser + 0.4 if net == "cas_source" else max(rect.right for rect in chosen)
        metal(cell, "met2", min(rect.left for rect in chosen), low, right, low + TRACK)
    cas_track = PAIR + 4.7

    # route the cascode drains
    strap(cell, strips(cascode, "vbias"), CASCODE + 1.0, CASCODE + 1.4, left=VBIAS_BUS)
    via(cell, VBIAS_BUS, CASCODE + 1.0, VBIAS_BUS + BUS, CASCODE + 1.4)
    drain = strips(cascode, "pgate")[0]
    via(cell, drain.left, CASCODE + 2.0, drain.right, CASCODE + 2.4)
    metal(cell, "met2", drain.left, CASCODE + 2.0, drain.right, track["pgate"] + TRACK)
    reach["pgate"].append((drain.left, drain.right))

    # place the enable and start-up devices
    vss_track, vdd_track = CASCODE - 2.0, CASCODE - 1.0
    x = SMALL_START
    small_vss, small_vdd = [], []
    nwell = []
    for kind, width, length, gate, drain_net in SMALL:
        source = "vss" if kind == "nfet" else "vdd"
        if kind == "nfet":
            tap = u.tap_strip(cell, "substrate", u.box(x, CASCODE, x + u.TAP_WIDTH, CASCODE + width))
            row = u.nfet_row(cell, [source, gate, drain_net], width, length, x + 0.69, CASCODE, "top")
        else:
            row = u.pfet_row(cell, [source, gate, drain_net], width, length, x + 0.63, CASCODE, "top")
            tap = row["well_tap"][1]
            nwell.append(row["outline"])
        source_strip, drain_strip = row["strips"][0][1], row["strips"][1][1]
        block = metal(cell, "met1", tap.left, tap.bottom, source_strip.right, tap.top)
        low = vss_track if kind == "nfet" else vdd_track
        metal(cell, "met1", block.left, low, block.left + 0.3, block.bottom + 0.1)
        via(cell, block.left, low, block.left + 0.3, low + TRACK)
        (small_vss if kind == "nfet" else small_vdd).append(block.left)

        bar = row["gates"][0][2]
        middle = bar.center().x
        metal(cell, "met1", middle - 0.15, bar.bottom, middle + 0.15, track[gate] + TRACK)
        via(cell, middle - 0.15, track[gate], middle + 0.15, track[gate] + TRACK)
        reach[gate].append((middle - 0.15, middle + 0.15))

        exit_left = drain_strip.right + 0.3
        if drain_net == "bleed":
            metal(cell, "met1", drain_strip.left, CASCODE + 0.4, exit_left + 0.3, CASCODE + 1.0)
            via(cell, exit_left - 0.2, CASCODE + 0.5, exit_left + 0.3, CASCODE + 0.9)
            bleed_start = exit_left - 0.2
        else:
            metal(cell, "met1", drain_strip.left, drain_strip.bottom, exit_left + 0.3, drain_strip.bottom + 0.3)
            metal(cell, "met1", exit_left, drain_strip.bottom, exit_left + 0.3, track[drain_net] + TRACK)
            via(cell, exit_left, track[drain_net], exit_left + 0.3, track[drain_net] + TRACK)
            reach[drain_net].append((exit_left, exit_left + 0.3))
        x = drain_strip.right + (1.2 if kind == "nfet" else 1.45)
    u.draw(cell, "nwell", u.bound(nwell))

    # feed their sources from below
    vss_drop = ROW_START + 7 * RESISTOR_PITCH + 0.6
    metal(cell, "met2", min(small_vss), vss_track, vss_drop + 0.5, vss_track + TRACK)
    via(cell, vss_drop, vss_track, vss_drop + 0.5, vss_track + TRACK)
    metal(cell, "met1", vss_drop, BIAS_ROW + 7.0, vss_drop + 0.5, vss_track + TRACK)
    metal(cell, "met2", min(small_vdd), vdd_track, VDD_RIGHT + BUS, vdd_track + TRACK)
    via(cell, VDD_RIGHT, vdd_track, VDD_RIGHT + BUS, vdd_track + TRACK)

    # place rbleed beside the mirror
    bleed_x, bleed_y = VDD_RIGHT + BUS + 0.76, CASCODE - 0.3
    bleed = u.res_high_po(cell, 0.35, 40.0, bleed_x, bleed_y)
    foot, head = bleed["terminals"]
    metal(cell, "met1", foot.left, bleed_y + 0.6, bleed_x + 0.85, bleed_y + 1.4)
    via(cell, bleed_x + 0.35, CASCODE + 0.5, bleed_x + 0.85, CASCODE + 0.9)
    metal(cell, "met2", bleed_start, CASCODE + 0.5, bleed_x + 0.85, CASCODE + 0.9)
    kick_x = bleed_x + 1.25
    metal(cell, "met1", head.left, bleed_y + 42.6, kick_x + 0.4, bleed_y + 43.4)
    metal(cell, "met1", kick_x, track["kick"], kick_x + 0.4, bleed_y + 43.4)
    via(cell, kick_x, track["kick"], kick_x + 0.4, track["kick"] + TRACK)
    reach["kick"].append((kick_x, kick_x + 0.4))

    # run the buses past the mirror
    metal(cell, "met1", VBIAS_BUS, PAIR - 0.5, VBIAS_BUS + BUS, mirror[-1]["diffusion"].bottom + 1.6)
    metal(cell, "met1", VCAS_BUS, PAIR + 4.4, VCAS_BUS + BUS, mirror[-1]["diffusion"].bottom + 3.6)
    metal(cell, "met1", VDD_LEFT, MIRROR + 8.0, VDD_LEFT + BUS, top + 1.5)
    metal(cell, "met1", PGATE_BUS, track["pgate"], PGATE_BUS + BUS, gate_bars(mirror, "top")[-1].top)
    metal(cell, "met1", VDD_RIGHT, vdd_track, VDD_RIGHT + BUS, mirror[-1]["diffusion"].bottom + 8.6)
    via(cell, PGATE_BUS, track["pgate"], PGATE_BUS + BUS, track["pgate"] + TRACK)
    via(cell, VBIAS_BUS, track["vbias"], VBIAS_BUS + BUS, track["vbias"] + TRACK)
    via(cell, VCAS_BUS, track["vcas"], VCAS_BUS + BUS, track["vcas"] + TRACK)
    reach["pgate"].append((PGATE_BUS, PGATE_BUS + BUS))
    reach["vbias"].append((VBIAS_BUS, VBIAS_BUS + BUS))
    reach["vcas"].append((VCAS_BUS, VCAS_BUS + BUS))

    # draw Rbias and Rlevel
    bias = resistor_row(cell, BIAS_UNITS, BIAS_ROW)
    high = resistor_row(cell, LEVEL_HIGH_UNITS, LEVEL_HIGH)
    low = resistor_row(cell, LEVEL_LOW_UNITS, LEVEL_LOW)

    # fill the implant gaps between them
    right = high[-1][0].right + 0.24
    for layer in ("rpm", "psdm", "npc"):
        metal(cell, layer, ROW_START - 0.2, LEVEL_LOW + 8.0, right, LEVEL_HIGH + 0.2)
    metal(cell, "psdm", ROW_START - 0.2, LEVEL_HIGH + 8.0, right, BIAS_ROW + 0.2)

    # join the level rows
    for index in (0, 1, 8):
        metal(cell, "met1", low[index][1].left, low[index][1].bottom, low[index][1].right, high[index][0].top)

    # tap the substrate under Rbias
    strip = u.tap_strip(cell, "substrate", u.box(ROW_START, RESISTOR_TAP, high[-1][0].right, RESISTOR_TAP + 0.29))
    for index in (0, 3, 7):
        metal(cell, "met1", bias[index][0].left, strip.bottom, bias[index][0].right, bias[index][0].top)
    for index in (0, 8):
        metal(cell, "met1", high[index][1].left, high[index][1].bottom, high[index][1].right, strip.top)

    # drop k_source and cas_source to their units
    metal(cell, "met2", source_riser, BIAS_ROW + 6.8, source_riser + 0.4, PAIR + 0.8)
    landing = bias[1][1].right - 2.5
    metal(cell, "met2", landing, BIAS_ROW + 6.8, source_riser + 0.4, BIAS_ROW + 7.4)
    via(cell, landing, BIAS_ROW + 6.8, landing + 0.6, BIAS_ROW + 7.4)
    metal(cell, "met2", cas_riser, LEVEL_HIGH + 6.8, cas_riser + 0.4, cas_track + TRACK)
    landing = high[7][1].center().x
    metal(cell, "met2", cas_riser, LEVEL_HIGH + 6.8, landing + 0.3, LEVEL_HIGH + 7.4)
    via(cell, landing - 0.3, LEVEL_HIGH + 6.8, landing + 0.3, LEVEL_HIGH + 7.4)

    # tie the pair rows to the Rbias dummy
    metal(cell, "met1", left_pair.left, bias[0][1].top - 0.5, left_pair.left + u.TAP_WIDTH, left_pair.bottom + 0.1)

    # tap the substrate under Rlevel
    ground = u.tap_strip(cell, "substrate", u.box(ROW_START, -1.29, low[-1][0].right, -1.0))
    for index in (0, 7, 8):
        metal(cell, "met1", low[index][0].left, ground.bottom, low[index][0].right, low[index][0].top)
    metal(cell, "met1", ROW_START, -2.6, ROW_START + 10.0, ground.top)
    pins["vss"] = [("met2", via(cell, ROW_START, -2.6, ROW_START + 10.0, -1.4))]

    # draw the channel tracks
    right_edge = kick_x + 2.0
    reach["en"].append((right_edge - 1.2, right_edge))
    for net in TRACKS:
        left, right = min(a for a, _ in reach[net]), max(b for _, b in reach[net])
        metal(cell, "met2", left, track[net], right, track[net] + TRACK)

    # put the pins on the edges
    pins["en"] = [("met2", metal(cell, "met2", right_edge - 1.2, track["en"], right_edge, track["en"] + 1.0))]
    pins["vdd"] = [("met2", metal(cell, "met2", VDD_LEFT, top + 0.3, VDD_LEFT + 3.0, top + 1.5))]
    via(cell, VDD_LEFT, top + 0.3, VDD_LEFT + BUS, top + 1.5)
    pins["vbias"] = [("met2", metal(cell, "met2", VBIAS_BUS, PAIR + 3.1, VBIAS_BUS + 1.6, PAIR + 4.1))]
    via(cell, VBIAS_BUS, PAIR + 3.1, VBIAS_BUS + BUS, PAIR + 4.1)
    pins["vcas"] = [("met2", metal(cell, "met2", VBIAS_BUS, PAIR + 4.4, VBIAS_BUS + 1.6, PAIR + 5.4))]
    via(cell, VCAS_BUS, PAIR + 4.4, VCAS_BUS + BUS, PAIR + 5.4)
    return pins


def draw_bias(cell, x, y):
    """Draw lna_bias flat into cell with its outline's lower left corner at (x, y)."""
    layout = cell.layout()
    work = layout.create_cell(cell.name + "_bias_work")
    pins = draw_parts(work)

    # move the block into place
    shift = db.DTrans(x - work.dbbox().left, y - work.dbbox().bottom)
    work.transform(shift)
    outline = work.dbbox()
    cell.move_shapes(work)
    layout.delete_cell(work.cell_index())
    pins = {net: [(layer, rect.transformed(shift)) for layer, rect in rects] for net, rects in pins.items()}
    return {"outline": outline, "pins": pins}
