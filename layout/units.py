# Unit shapes of the lialna core
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
PIN, LABEL = 16, 5
GRID = 0.005

# every MOS finger drawn in this process, for the diffusion-length table
FINGERS = []

METALS = ["li1", "met1", "met2", "met3", "met4"]

# cut above each metal: layer, size, space, metal enclosure across and along
CUTS = {
    "li1": ("mcon", 0.17, 0.19, 0.03, 0.06),
    "met1": ("via", 0.15, 0.17, 0.055, 0.085),
    "met2": ("via2", 0.2, 0.2, 0.065, 0.085),
    "met3": ("via3", 0.2, 0.2, 0.065, 0.09),
}

# finger rows and taps
ISLAND = 0.33
CONTACT_MARGIN = 0.15
HEAD_GAP = 0.25  # a poly licon must clear pdiff by 0.235 um
ROW_PITCH = 0.5
STRIP_WIDTH = 0.26
IMPLANT = 0.125
TAP_WIDTH = 0.29
TAP_GAP = 0.34
WELL_MARGIN = 0.3

# poly resistor
TERMINAL = 2.08
SLOT = (0.19, 2.0)
SLOT_SPACE = 0.52

# MIM
CAPM_MARGIN = 0.2
LEDGE = 1.5


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def snap(value):
    return round(value / GRID) * GRID


def box(x0, y0, x1, y1):
    return db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return box(rect.left - dx, rect.bottom - dy, rect.right + dx, rect.top + dy)


def draw(cell, layer, rect, purpose=None):
    number, datatype = LAYERS[layer]
    rect = box(rect.left, rect.bottom, rect.right, rect.top)
    cell.shapes(cell.layout().layer(number, datatype if purpose is None else purpose)).insert(rect)
    return rect


def bound(rects):
    total = db.DBox()
    for rect in rects:
        total += rect
    return total


def pin(cell, layer, rect, name):
    """Pin shape and label of a port, on a metal."""
    draw(cell, layer, rect, PIN)
    number, _ = LAYERS[layer]
    centre = rect.center()
    cell.shapes(cell.layout().layer(number, LABEL)).insert(db.DText(name, db.DTrans(centre.x, centre.y)))


def place(low, high, size, space, margin):
    """Centred starts of as many cuts as fit between low and high."""
    count = int((high - low - 2 * margin + space) / (size + space) + 1e-6)
    if count < 1:
        raise ValueError("no room for a %.3f um cut in %.3f um" % (size, high - low))
    used = count * size + (count - 1) * space
    start = low + int((high - low - used) / 2 / GRID + 1e-6) * GRID
    return [snap(start + i * (size + space)) for i in range(count)]


def cuts(cell, layer, rect, size, space, margin_x, margin_y):
    """Fill rect with cuts and return the box around them."""
    xs = place(rect.left, rect.right, size, space, margin_x)
    ys = place(rect.bottom, rect.top, size, space, margin_y)
    for x in xs:
        for y in ys:
            draw(cell, layer, box(x, y, x + size, y + size))
    return box(xs[0], ys[0], xs[-1] + size, ys[-1] + size)


def via_stack(cell, rect, bottom="met1", top="met4"):
    """Metal on every layer from bottom to top over rect, with cuts between."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        draw(cell, metal, rect)
    for metal in levels[:-1]:
        layer, size, space, across, along = CUTS[metal]
        if rect.width() < rect.height():
            cuts(cell, layer, rect, size, space, across, along)
        elif rect.height() < rect.width():
            cuts(cell, layer, rect, size, space, along, across)
        else:
            cuts(cell, layer, rect, size, space, along, along)
    return rect


def contact_strip(cell, rect, margin):
    """Licons, li1, mcons and a met1 strip along the middle of a diffusion or tap box."""
    vertical = rect.height() >= rect.width()
    middle = rect.center()
    if vertical:
        column = box(middle.x - 0.085, rect.bottom, middle.x + 0.085, rect.top)
        licons = cuts(cell, "licon", column, 0.17, 0.17, 0, margin)
        li = draw(cell, "li1", grow(licons, 0, 0.08))
    else:
        column = box(rect.left, middle.y - 0.085, rect.right, middle.y + 0.085)
        licons = cuts(cell, "licon", column, 0.17, 0.17, margin, 0)
        li = draw(cell, "li1", grow(licons, 0.08, 0))
    mcons = cuts(cell, "mcon", li, 0.17, 0.19, 0, 0)
    across = (STRIP_WIDTH - 0.17) / 2
    return draw(cell, "met1", grow(mcons, across, 0.06) if vertical else grow(mcons, 0.06, across))


def tap_strip(cell, kind, rect):
    """Substrate tap (kind "substrate") or nwell tap (kind "well") on the tap box rect."""
    draw(cell, "tap", rect)
    draw(cell, "psdm" if kind == "substrate" else "nsdm", grow(rect, IMPLANT))
    if kind == "well":
        draw(cell, "nwell", grow(rect, WELL_MARGIN))
    return contact_strip(cell, rect, 0.12)


def mos_row(cell, kind, nets, width, length, x=0.0, y=0.0, gate_ends="both"):
    """Finger row of nfet_01v8 or pfet_01v8 with its diffusion's lower left corner at (x, y).

    nets alternates diffusion and gate nets and starts and ends on diffusion. With gate_ends
    "none" the fingers stop at the poly endcap, for a caller that draws its own heads.
    """
    if len(nets) % 2 == 0:
        raise ValueError("a row starts and ends on diffusion")
    strip_nets, gate_nets = nets[0::2], nets[1::2]
    rows = list(dict.fromkeys(gate_nets))
    pitch = length + ISLAND
    diffusion = draw(cell, "diff", box(x, y, x + len(strip_nets) * ISLAND + len(gate_nets) * length, y + width))
    shapes = [draw(cell, "nsdm" if kind == "nfet" else "psdm", grow(diffusion, IMPLANT))]

    # contact every island
    strips = []
    for index, net in enumerate(strip_nets):
        left = x + index * pitch
        strips.append((net, contact_strip(cell, box(left, y, left + ISLAND, y + width), CONTACT_MARGIN)))

    # draw fingers and contact heads
    # Each gate net has its own contact row at each end, so that one met1 bar joins it
    # without crossing another gate net's heads.
    ends = {"both": ("bottom", "top"), "top": ("top",), "bottom": ("bottom",), "none": ()}[gate_ends]
    heads = []
    for index, net in enumerate(gate_nets):
        left = x + index * pitch + ISLAND
        middle = left + length / 2
        half = max(length, 0.27) / 2
        low, high = y - 0.13, y + width + 0.13
        for end in ends:
            if end == "top":
                bottom = y + width + HEAD_GAP + rows.index(net) * ROW_PITCH
            else:
                bottom = y - HEAD_GAP - rows.index(net) * ROW_PITCH - 0.17
            licons = cuts(cell, "licon", box(middle - half, bottom, middle + half, bottom + 0.17), 0.17, 0.17, 0.05, 0)
            head = draw(cell, "poly", bound([grow(licons, 0.05, 0.08), box(left, bottom, left + length, bottom + 0.17)]))
            li = draw(cell, "li1", grow(licons, 0.01, 0.08))
            heads.append((net, end, licons, cuts(cell, "mcon", li, 0.17, 0.19, 0, 0)))
            low, high = min(low, head.bottom), max(high, head.top)
        shapes.append(draw(cell, "poly", box(left, low, left + length, high)))
        FINGERS.append({
            "kind": kind, "gate": net, "nets": {strip_nets[index], strip_nets[index + 1]},
            "w": width, "l": length, "sa": left - diffusion.left, "sb": diffusion.right - left - length,
        })

    # join each gate net's heads
    gates = []
    for end in ends:
        shapes.append(draw(cell, "npc", grow(bound([licons for _, side, licons, _ in heads if side == end]), 0.1)))
        for net in rows:
            bar = grow(bound([mcons for name, side, _, mcons in heads if name == net and side == end]), 0.06, 0.075)
            gates.append((net, end, draw(cell, "met1", bar)))

    outline = bound(shapes + [bar for _, _, bar in gates])
    return {"diffusion": diffusion, "strips": strips, "gates": gates, "outline": outline, "pitch": pitch}


def nfet_row(cell, nets, width, length, x=0.0, y=0.0, gate_ends="both"):
    return mos_row(cell, "nfet", nets, width, length, x, y, gate_ends)


def pfet_row(cell, nets, width, length, x=0.0, y=0.0, gate_ends="both", well_net="vdd"):
    """pfet_01v8 row in its own nwell, with the nwell tap left of the diffusion."""
    row = mos_row(cell, "pfet", nets, width, length, x, y, gate_ends)
    tap = box(x - TAP_GAP - TAP_WIDTH, y, x - TAP_GAP, y + width)
    row["well_tap"] = (well_net, tap_strip(cell, "well", tap))
    row["outline"] = draw(cell, "nwell", bound([row["outline"], grow(row["diffusion"], 0.2), grow(tap, WELL_MARGIN)]))
    return row


def mim(cell, w, l, x=0.0, y=0.0, ledge="left"):
    """cap_mim_m3_1 with its capm's lower left corner at (x, y).

    The top plate is met4 over capm, through via3; the bottom plate is met3 with a ledge
    on one side for a via stack.
    """
    capm = draw(cell, "capm", box(x, y, x + w, y + l))
    plate = grow(capm, CAPM_MARGIN)
    ledges = {
        "left": box(plate.left - LEDGE, plate.bottom, plate.left, plate.top),
        "right": box(plate.right, plate.bottom, plate.right + LEDGE, plate.top),
        "bottom": box(plate.left, plate.bottom - LEDGE, plate.right, plate.bottom),
        "top": box(plate.left, plate.top, plate.right, plate.top + LEDGE),
    }
    bottom = draw(cell, "met3", bound([plate, ledges[ledge]]))
    cuts(cell, "via3", capm, 0.2, 0.2, CAPM_MARGIN, CAPM_MARGIN)
    top = draw(cell, "met4", grow(capm, -0.1))
    return {"capm": capm, "top": top, "bottom": bottom, "ledge": ledges[ledge], "outline": bottom}


def res_high_po(cell, w, l, x=0.0, y=0.0):
    """res_high_po of width w and schematic length l, body vertical, lower left of its poly at (x, y)."""
    # draw the body at l
    # Magic reads each terminal 0.08 um into the body and adds those 0.16 um back, so it
    # reports the drawn body.
    poly = draw(cell, "poly", box(x, y, x + w, y + l + 2 * TERMINAL))
    draw(cell, "polyres", box(x, y + TERMINAL, x + w, y + TERMINAL + l))
    side = max(0.2, (1.27 - w) / 2)
    outline = grow(poly, side, 0.2)
    for layer in ("rpm", "psdm", "npc"):
        draw(cell, layer, outline)

    # contact both terminals
    # Licon slots of 0.19 by 2.0 um are the only size allowed on a precision resistor.
    terminals = []
    for start in (y + TERMINAL - SLOT[1], y + TERMINAL + l):
        for left in place(x, x + w, SLOT[0], SLOT_SPACE, 0.08):
            draw(cell, "licon", box(left, start, left + SLOT[0], start + SLOT[1]))
        li = draw(cell, "li1", box(x, start - 0.08, x + w, start + SLOT[1] + 0.08))
        mcons = cuts(cell, "mcon", li, 0.17, 0.19, 0, 0)
        terminals.append(draw(cell, "met1", grow(mcons, 0.04, 0.06)))
    return {"poly": poly, "terminals": terminals, "outline": outline}
