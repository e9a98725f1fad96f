# Bias block of the lialna core
import klayout.db as db

import units as u

# row heights, bottom to top: Rlevel, Rbias, NMOS rows, channel, PMOS mirror
LEVEL_LOW, LEVEL_HIGH, BIAS_ROW = 0.0, 8.96, 18.81
RESISTOR_TAP = 17.82
NMOS_ROWS = [31.0, 36.6, 42.2]
SMALL_ROW = 39.0
CHANNEL = 46.8
BLEED_LINK = 45.8
MIRROR = 53.0
MIRROR_PITCH = 13.5

# column positions
VBIAS_BUS, VCAS_BUS, VDD_LEFT = 0.0, 1.0, 2.0
ROW_START = 3.5
NMOS_START = 4.0
NMOS_MIDDLE = 15.205
VSS_BUS = 27.0
SMALL_START = 30.0
PGATE_BUS, VDD_RIGHT = 58.0, 58.9
BUS = 0.5
RESISTOR_PITCH = 6.13
TRACK = 0.4

# met2 bands over each NMOS row, from the diffusion's bottom edge
BANDS = [(0.05, 0.45), (0.65, 1.05), (1.25, 1.65), (1.85, 2.25), (2.45, 2.85)]
BAND = {"vss": 0, "k_source": 1, "k_drain": 2, "ref_drain": 3, "pgate": 3, "vbias": 4,
        "sense_mid": 1, "kick": 2, "cas_source": 1, "vcas": 2}

# left edges of the met3 columns that join each net's bands across the NMOS rows
COLUMNS = {
    "ref_drain": [7.4, 22.6], "vbias": [8.2, 21.8], "k_source": [9.7, 20.6], "k_drain": [10.5, 19.5],
    "kick": [13.2], "pgate": [15.0], "vcas": [16.0], "cas_source": [17.0],
}
COLUMN = 0.4
# nets whose band runs to every column of the net where no column is near
SHARED = ("ref_drain", "vbias")

# PMOS mirror units of two fingers, the same in every row; A xpref, B xpk, C xpcas
MIRROR_ORDER = "ABACAAAABBAAAACABA"
MIRROR_DRAINS = {"A": "vbias", "B": "pgate", "C": "vcas"}
MIRROR_DUMMIES = 2

# channel tracks above the NMOS rows, 0.8 um apart
TRACKS = ["pgate", "vbias", "vcas", "en", "en_b", "kick"]

# enable and start-up devices: kind, width, length, gate, drain
SMALL = [
    ("nfet", 2.0, 0.15, "en_b", "vbias"),  # xnoffb
    ("nfet", 2.0, 0.15, "en_b", "vcas"),  # xnoffc
    ("nfet", 1.0, 0.15, "en_b", "kick"),  # xnclear
    ("nfet", 1.0, 0.15, "en", "en_b"),  # xninv
    ("nfet", 1.0, 1.0, "kick", "pgate"),  # xnkick
    ("pfet", 2.0, 0.15, "en", "pgate"),  # xpoff
    ("pfet", 2.0, 0.15, "en", "en_b"),  # xpinv
    ("pfet", 2.0, 1.0, "en_b", "bleed"),  # xpbleed
]

# resistor rows: (bottom, top) nets of each unit from the left, None for a dummy
BIAS_UNITS = [None, ("rbias_1", "k_source"), ("rbias_1", "rbias_2"), ("vss", "rbias_2"),
              ("vss", "rbias_2"), None]
LEVEL_HIGH_UNITS = [None, ("level_7", "level_8"), ("level_7", "level_6"), ("level_5", "level_6"),
                    ("level_5", "level_4"), ("level_3", "level_4"), ("level_3", "level_2"),
                    ("level_1", "level_2"), ("level_1", "cas_source"), None]
LEVEL_LOW_UNITS = [None, ("level_9", "level_8"), ("level_9", "level_10"), ("level_11", "level_10"),
                   ("level_11", "level_12"), ("level_13", "level_12"), ("level_13", "level_14"),
                   ("level_15", "level_14"), ("level_15", "vss"), None]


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


def gate_bars(rows, end, net=None):
    return [rect for row in rows for name, side, rect in row["gates"] if side == end and net in (None, name)]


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


# NMOS row pieces, each a list of diffusion and gate nets from left to right that starts on
# diffusion; a piece's last island is the next piece's first
def dummies(count, inner="vss"):
    """count dummy gates on vss, the last of them against the inner island's net."""
    return ["vss", "vss"] * count + [inner]


def k_run(fingers, cascode_after=None):
    """xnk fingers between k_source islands, with the xck pair after that many fingers."""
    nets = ["k_source"]
    for index in range(fingers):
        nets += ["vbias", "k_drain" if index % 2 == 0 else "k_source"]
        if index + 1 == cascode_after:
            nets += ["vcas", "pgate", "vcas", "k_drain"]
    return nets


def period(drain, middle, outer="vss"):
    """One period of the stage's pattern S G1 X G2 D G2 X G1 S."""
    return [outer, "vbias", middle, "vcas", drain, "vcas", middle, "vbias", outer]


LEVEL_REPLICA = ["vss", "vss", "cas_source", "vcas", "vcas", "vcas", "cas_source", "vss", "vss"]


def join(*pieces):
    nets = list(pieces[0])
    for piece in pieces[1:]:
        if piece[0] != nets[-1]:
            raise ValueError(f"piece starts on {piece[0]} after {nets[-1]}")
        nets += piece[1:]
    return nets


def reverse(nets):
    return list(reversed(nets))


SENSE = period("kick", "sense_mid")
ROW_NETS = [
    join(dummies(4), period("vbias", "ref_drain"), ["vss", "vss", "k_source"], k_run(22, cascode_after=11),
         ["k_source", "vss", "vss"], period("vbias", "ref_drain"), reverse(dummies(4))),
    join(dummies(4, "k_source"), k_run(10), ["k_source", "vss", "vss"], period("vbias", "ref_drain"), SENSE,
         LEVEL_REPLICA, period("vbias", "ref_drain"), ["vss", "vss", "k_source"], k_run(10),
         reverse(dummies(4, "k_source"))),
]
ROW_NETS.append(reverse(ROW_NETS[0]))


def segments(row, net):
    """The met1 strips of a net in one row, split where a row's groups lie apart."""
    chosen = [(index, rect) for index, (name, rect) in enumerate(row["strips"]) if name == net]
    if net == "vss":
        return [[rect for _, rect in chosen]]
    split = []
    for index, rect in chosen:
        if split and index - split[-1][-1][0] <= 4:
            split[-1].append((index, rect))
        else:
            split.append([(index, rect)])
    return [[rect for _, rect in group] for group in split]


def nmos_rows(cell):
    """The replica, 1:K pair, cascodes, sense stack and vcas replica in three long rows."""
    rows = []
    for nets, y in zip(ROW_NETS, NMOS_ROWS):
        length = (len(nets) // 2 + 1) * u.ISLAND + len(nets) // 2 * 0.15
        row = u.nfet_row(cell, nets, 3.0, 0.15, u.snap(NMOS_MIDDLE - length / 2), y, "bottom")
        row["y"] = y
        rows.append(row)

        # strap each net on its band, reaching out to a column nearby
        for net in dict.fromkeys(name for name, _ in row["strips"]):
            low, high = BANDS[BAND[net]]
            for chosen in segments(row, net):
                left, right = min(r.left for r in chosen), max(r.right for r in chosen)
                near = [x for x in COLUMNS.get(net, []) if left - 2.0 <= x <= right + 2.0]
                if not near and net in SHARED:
                    near = COLUMNS[net]
                reach = [left] + near
                ends = [right] + [x + COLUMN for x in near] + ([VSS_BUS + BUS] if net == "vss" else [])
                strap(cell, chosen, y + low, y + high, min(reach), max(ends))
                for x in near:
                    u.via_stack(cell, u.box(x, y + low, x + COLUMN, y + high), "met2", "met3")
                    row.setdefault("columns", []).append((net, x))
    return rows


def mirror_rows(cell):
    """The PMOS mirror in interdigitated rows, with dummy fingers at both ends."""
    nets = ["vdd"] + ["vdd", "vdd"] * MIRROR_DUMMIES
    for letter in MIRROR_ORDER:
        nets += ["pgate", MIRROR_DRAINS[letter], "pgate", "vdd"]
    nets += ["vdd", "vdd"] * MIRROR_DUMMIES
    rows = []
    for index in range(3):
        y = MIRROR + index * MIRROR_PITCH
        row = u.pfet_row(cell, nets, 10.0, 1.0, ROW_START, y)
        rows.append(row)
        strap(cell, strips([row], "vbias"), y + 1.0, y + 1.6, left=VBIAS_BUS)
        via(cell, VBIAS_BUS, y + 1.0, VBIAS_BUS + BUS, y + 1.6)
        strap(cell, strips([row], "vcas"), y + 3.0, y + 3.6, left=VCAS_BUS)
        via(cell, VCAS_BUS, y + 3.0, VCAS_BUS + BUS, y + 3.6)
        strap(cell, strips([row], "pgate"), y + 5.0, y + 5.6, right=PGATE_BUS + BUS)
        via(cell, PGATE_BUS, y + 5.0, PGATE_BUS + BUS, y + 5.6)
        strap(cell, strips([row], "vdd") + [row["well_tap"][1]], y + 8.0, y + 8.6, VDD_LEFT, VDD_RIGHT + BUS)
        via(cell, VDD_LEFT, y + 8.0, VDD_LEFT + BUS, y + 8.6)
        via(cell, VDD_RIGHT, y + 8.0, VDD_RIGHT + BUS, y + 8.6)

        # take the gate bars to their buses
        for end in ("top", "bottom"):
            for bar in gate_bars([row], end, "pgate"):
                metal(cell, "met1", bar.right, bar.bottom, PGATE_BUS + BUS, bar.top)
            for bar in gate_bars([row], end, "vdd"):
                metal(cell, "met1", VDD_LEFT, bar.bottom, bar.left, bar.top)

    # add nwell taps between the rows
    # Magic's LU.3 wants every pdiff within 15 um of an nwell tap, and the rows are 54 um long.
    for row in rows[:-1]:
        tap = row["diffusion"].top + 1.4
        strip = u.tap_strip(cell, "well", u.box(row["well_tap"][1].left - 0.015, tap, row["diffusion"].right, tap + 0.29))
        metal(cell, "met1", VDD_LEFT, strip.bottom, strip.left + 0.3, strip.top)
    u.draw(cell, "nwell", u.bound([row["outline"] for row in rows]))
    return rows


def draw_parts(cell):
    pins = {}
    track = {net: CHANNEL + 0.8 * index for index, net in enumerate(TRACKS)}
    reach = {net: [] for net in TRACKS}

    # draw the NMOS rows and tap the substrate above and below them
    rows = nmos_rows(cell)
    first, last = rows[0], rows[-1]
    right = max(row["diffusion"].right for row in rows)
    low_tap = u.tap_strip(cell, "substrate", u.box(NMOS_START, first["y"] - 2.3, right, first["y"] - 2.01))
    high_tap = u.tap_strip(cell, "substrate", u.box(NMOS_START, last["y"] + 3.6, right, last["y"] + 3.89))
    for strip in (low_tap, high_tap):
        metal(cell, "met1", strip.left, strip.bottom, VSS_BUS + BUS, strip.top)
        via(cell, VSS_BUS, strip.bottom, VSS_BUS + BUS, strip.top)

    # take the gate bars to the buses: vss right, vcas and vbias left
    for row in rows:
        for bar in gate_bars([row], "bottom", "vss"):
            metal(cell, "met1", bar.left, bar.bottom, VSS_BUS + BUS, bar.top)
            via(cell, VSS_BUS, bar.bottom, VSS_BUS + BUS, bar.top)
        for bar in gate_bars([row], "bottom", "vcas"):
            metal(cell, "met1", VCAS_BUS, bar.bottom, bar.right, bar.top)
        for bar in gate_bars([row], "bottom", "vbias"):
            hop = VCAS_BUS + BUS + 0.3
            metal(cell, "met1", hop, bar.bottom, bar.right, bar.top)
            via(cell, hop, bar.bottom, hop + 0.6, bar.top)
            metal(cell, "met2", VBIAS_BUS, bar.bottom, hop + 0.6, bar.top)
            via(cell, VBIAS_BUS, bar.bottom, VBIAS_BUS + BUS, bar.top)

    # run the met3 columns between the rows and out to the channel
    spans = {}
    for row in rows:
        for net, x in row.get("columns", []):
            low, high = BANDS[BAND[net]]
            spans.setdefault((net, x), []).append((row["y"] + low, row["y"] + high))
    ends = {}
    for (net, x), levels in spans.items():
        bottom, top = min(a for a, _ in levels), max(b for _, b in levels)
        if net in track:
            top = track[net] + TRACK
            u.via_stack(cell, u.box(x, track[net], x + COLUMN, top), "met2", "met3")
            reach[net].append((x, x + COLUMN))
        ends[(net, x)] = metal(cell, "met3", x, bottom, x + COLUMN, top)

    # drop k_source to Rbias, joining both halves below the rows
    (left_x, right_x) = COLUMNS["k_source"]
    source_join = first["y"] - 3.0
    for x in (left_x, right_x):
        column = ends[("k_source", x)]
        metal(cell, "met3", x, source_join, x + COLUMN, column.bottom)
        u.via_stack(cell, u.box(x, source_join, x + COLUMN, source_join + TRACK), "met2", "met3")
    metal(cell, "met2", left_x, source_join, right_x + COLUMN, source_join + TRACK)

    # join both halves of k_drain below the rows
    drain_join = source_join + 0.8
    (left_drain, right_drain) = COLUMNS["k_drain"]
    for x in (left_drain, right_drain):
        metal(cell, "met3", x, drain_join, x + COLUMN, ends[("k_drain", x)].bottom)
        u.via_stack(cell, u.box(x, drain_join, x + COLUMN, drain_join + TRACK), "met2", "met3")
    metal(cell, "met2", left_drain, drain_join, right_drain + COLUMN, drain_join + TRACK)

    # draw Rbias and Rlevel
    bias = resistor_row(cell, BIAS_UNITS, BIAS_ROW)
    high = resistor_row(cell, LEVEL_HIGH_UNITS, LEVEL_HIGH)
    low = resistor_row(cell, LEVEL_LOW_UNITS, LEVEL_LOW)
    source = bias[1][1]
    metal(cell, "met3", left_x, source.bottom + 0.3, left_x + COLUMN, source_join)
    u.via_stack(cell, u.box(left_x, source.bottom + 0.3, left_x + COLUMN, source.top - 0.3), "met1", "met3")

    # fill the implant gaps between them
    resistor_right = high[-1][0].right + 0.24
    for layer in ("rpm", "psdm", "npc"):
        metal(cell, layer, ROW_START - 0.2, LEVEL_LOW + 8.0, resistor_right, LEVEL_HIGH + 0.2)
    metal(cell, "psdm", ROW_START - 0.2, LEVEL_HIGH + 8.0, resistor_right, BIAS_ROW + 0.2)

    # join the level rows: the dummies in met1, the chain in met2 over the upper row
    for index in (0, len(low) - 1):
        metal(cell, "met1", low[index][1].left, low[index][1].bottom, low[index][1].right, high[index][0].top)
    upper, lower = high[1][1], low[1][1]
    jumper = upper.center().x
    via(cell, jumper - 0.3, upper.bottom + 0.4, jumper + 0.3, upper.top - 0.4)
    via(cell, jumper - 0.3, lower.bottom + 0.4, jumper + 0.3, lower.top - 0.4)
    metal(cell, "met2", jumper - 0.3, lower.bottom + 0.4, jumper + 0.3, upper.top - 0.4)

    # tap the substrate under Rbias
    strip = u.tap_strip(cell, "substrate", u.box(ROW_START, RESISTOR_TAP, high[-1][0].right, RESISTOR_TAP + 0.29))
    for index in (0, 3, 4, len(bias) - 1):
        metal(cell, "met1", bias[index][0].left, strip.bottom, bias[index][0].right, bias[index][0].top)
    for index in (0, len(high) - 1):
        metal(cell, "met1", high[index][1].left, high[index][1].bottom, high[index][1].right, strip.top)

    # feed the vss bus from the tap strip
    metal(cell, "met2", VSS_BUS, strip.bottom, VSS_BUS + BUS, high_tap.top)
    via(cell, VSS_BUS, strip.bottom, VSS_BUS + BUS, strip.top)

    # run cas_source over Rbias to the top of Rlevel
    (cas_x,) = COLUMNS["cas_source"]
    column = ends[("cas_source", cas_x)]
    landing = high[-2][1]
    level_x = landing.center().x - COLUMN / 2
    run = source_join - 0.8
    metal(cell, "met3", cas_x, run, cas_x + COLUMN, column.bottom)
    metal(cell, "met3", cas_x, run, level_x + COLUMN, run + TRACK)
    metal(cell, "met3", level_x, landing.bottom + 0.3, level_x + COLUMN, run + TRACK)
    u.via_stack(cell, u.box(level_x, landing.bottom + 0.3, level_x + COLUMN, landing.top - 0.3), "met1", "met3")

    # tap the substrate under Rlevel
    ground = u.tap_strip(cell, "substrate", u.box(ROW_START, -1.29, low[-1][0].right, -1.0))
    for index in (0, len(low) - 1):
        metal(cell, "met1", low[index][0].left, ground.bottom, low[index][0].right, low[index][0].top)
    metal(cell, "met1", ROW_START, -2.6, ROW_START + 10.0, ground.top)
    pins["vss"] = [("met2", via(cell, ROW_START, -2.6, ROW_START + 10.0, -1.4))]

    # place the enable and start-up devices
    vss_track, vdd_track = SMALL_ROW - 2.0, SMALL_ROW - 1.0
    x = SMALL_START
    small_vss, small_vdd = [], []
    nwell = []
    for kind, width, length, gate, drain_net in SMALL:
        source = "vss" if kind == "nfet" else "vdd"
        if kind == "nfet":
            tap = u.tap_strip(cell, "substrate", u.box(x, SMALL_ROW, x + u.TAP_WIDTH, SMALL_ROW + width))
            row = u.nfet_row(cell, [source, gate, drain_net], width, length, x + 0.69, SMALL_ROW, "top")
        else:
            row = u.pfet_row(cell, [source, gate, drain_net], width, length, x + 0.63, SMALL_ROW, "top")
            tap = row["well_tap"][1]
            nwell.append(row["outline"])
        source_strip, drain_strip = row["strips"][0][1], row["strips"][1][1]
        block = metal(cell, "met1", tap.left, tap.bottom, source_strip.right, tap.top)
        level = vss_track if kind == "nfet" else vdd_track
        metal(cell, "met1", block.left, level, block.left + 0.3, block.bottom + 0.1)
        via(cell, block.left, level, block.left + 0.3, level + TRACK)
        (small_vss if kind == "nfet" else small_vdd).append(block.left)

        bar = row["gates"][0][2]
        middle = bar.center().x
        metal(cell, "met1", middle - 0.15, bar.bottom, middle + 0.15, track[gate] + TRACK)
        via(cell, middle - 0.15, track[gate], middle + 0.15, track[gate] + TRACK)
        reach[gate].append((middle - 0.15, middle + 0.15))

        exit_left = drain_strip.right + 0.3
        metal(cell, "met1", drain_strip.left, drain_strip.bottom, exit_left + 0.3, drain_strip.bottom + 0.3)
        if drain_net == "bleed":
            metal(cell, "met1", exit_left, drain_strip.bottom, exit_left + 0.3, BLEED_LINK + TRACK)
            via(cell, exit_left, BLEED_LINK, exit_left + 0.3, BLEED_LINK + TRACK)
            bleed_start = exit_left
        else:
            metal(cell, "met1", exit_left, drain_strip.bottom, exit_left + 0.3, track[drain_net] + TRACK)
            via(cell, exit_left, track[drain_net], exit_left + 0.3, track[drain_net] + TRACK)
            reach[drain_net].append((exit_left, exit_left + 0.3))
        x = drain_strip.right + (1.2 if kind == "nfet" else 1.45)
    u.draw(cell, "nwell", u.bound(nwell))

    # feed their sources from the vss bus and the right vdd bus
    metal(cell, "met2", VSS_BUS, vss_track, max(small_vss) + 0.3, vss_track + TRACK)
    metal(cell, "met2", min(small_vdd), vdd_track, VDD_RIGHT + BUS, vdd_track + TRACK)
    via(cell, VDD_RIGHT, vdd_track, VDD_RIGHT + BUS, vdd_track + TRACK)

    # draw the PMOS mirror
    mirror = mirror_rows(cell)
    top = mirror[-1]["outline"].top

    # place rbleed beside the mirror
    bleed_x, bleed_y = VDD_RIGHT + BUS + 0.76, BLEED_LINK - 0.8
    bleed = u.res_high_po(cell, 0.35, 40.0, bleed_x, bleed_y)
    foot, head = bleed["terminals"]
    metal(cell, "met1", foot.left, bleed_y + 0.6, bleed_x + 0.85, bleed_y + 1.4)
    via(cell, bleed_x + 0.35, BLEED_LINK, bleed_x + 0.85, BLEED_LINK + TRACK)
    metal(cell, "met2", bleed_start, BLEED_LINK, bleed_x + 0.85, BLEED_LINK + TRACK)
    kick_x = bleed_x + 1.25
    metal(cell, "met1", head.left, bleed_y + 42.6, kick_x + 0.4, bleed_y + 43.4)
    metal(cell, "met1", kick_x, track["kick"], kick_x + 0.4, bleed_y + 43.4)
    via(cell, kick_x, track["kick"], kick_x + 0.4, track["kick"] + TRACK)
    reach["kick"].append((kick_x, kick_x + 0.4))

    # run the buses past the mirror
    metal(cell, "met1", VBIAS_BUS, first["y"] - 1.6, VBIAS_BUS + BUS, mirror[-1]["diffusion"].bottom + 1.6)
    metal(cell, "met1", VCAS_BUS, first["y"] - 1.6, VCAS_BUS + BUS, mirror[-1]["diffusion"].bottom + 3.6)
    metal(cell, "met1", VDD_LEFT, MIRROR - 1.2, VDD_LEFT + BUS, top + 1.5)
    metal(cell, "met1", PGATE_BUS, track["pgate"], PGATE_BUS + BUS, gate_bars(mirror, "top", "pgate")[-1].top)
    metal(cell, "met1", VDD_RIGHT, vdd_track, VDD_RIGHT + BUS, mirror[-1]["diffusion"].bottom + 8.6)
    via(cell, PGATE_BUS, track["pgate"], PGATE_BUS + BUS, track["pgate"] + TRACK)
    via(cell, VBIAS_BUS, track["vbias"], VBIAS_BUS + BUS, track["vbias"] + TRACK)
    via(cell, VCAS_BUS, track["vcas"], VCAS_BUS + BUS, track["vcas"] + TRACK)
    reach["pgate"].append((PGATE_BUS, PGATE_BUS + BUS))
    reach["vbias"].append((VBIAS_BUS, VBIAS_BUS + BUS))
    reach["vcas"].append((VCAS_BUS, VCAS_BUS + BUS))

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
    pins_y = first["y"] + 1.5
    pins["vbias"] = [("met2", metal(cell, "met2", VBIAS_BUS, pins_y, VBIAS_BUS + 1.6, pins_y + 1.0))]
    via(cell, VBIAS_BUS, pins_y, VBIAS_BUS + BUS, pins_y + 1.0)
    pins["vcas"] = [("met2", metal(cell, "met2", VBIAS_BUS, pins_y + 1.5, VBIAS_BUS + 1.6, pins_y + 2.5))]
    via(cell, VCAS_BUS, pins_y + 1.5, VCAS_BUS + BUS, pins_y + 2.5)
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
