# lialna core layout
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import units as u  # noqa: E402
from bias import draw_bias  # noqa: E402
from stage import draw_stage  # noqa: E402

# channel between stage and bias, with a met3 column for each bias line
CHANNEL = 8.0
COLUMNS = {"vbias": 3.0, "vcas": 5.5}
LINE = 1.0

# supply bypass, 4 x 2 units right of the bias
# The top left unit sits straight across the supply and takes the vdd strap. The other seven
# are joined on the damped node behind the damping resistors.
BYPASS = 50.0
BYPASS_GAP = 2.0
BYPASS_PITCH = BYPASS + BYPASS_GAP
BYPASS_COLUMNS = 4
UNDAMPED = (0, 1)
# Separate met3 must clear a bottom plate by 1.2 um from capm + 0.14 um.
PLATE_CLEAR = 1.4
RISER = 2.0

# damping resistors, two columns of seven units between the bias and the bypass
# They start above the en strap, which runs on met2 under the bypass, with room for the damp bar
# between them. Magic reads each terminal 0.08 um into the body, so a body shorter than 0.51 um
# fails its 0.35 um width rule.
DAMP_UNIT = (5.73, 0.6)
DAMP_ROWS = 7
DAMP_COLUMNS = 2
DAMP_PITCH = (7.0, 6.1)
DAMP_SPACE = 2.0
DAMP_CLEAR = 1.0
RAIL = 2.0
RAIL_INSET = 0.5

# supply buses below the blocks
VSS_BUS = (-3.5, -1.0)


def only(pins, net):
    _, rect = pins[net][0]
    return rect


def bias_line(cell, start, end, column_x):
    """Join a stage pin to a bias pin: met2 out, met3 along the channel, met2 in."""
    half = LINE / 2
    ys = []
    for rect, toward in ((start, "right"), (end, "left")):
        y = rect.center().y
        ys.append(y)
        if toward == "right":
            u.draw(cell, "met2", u.box(rect.right, y - half, column_x + half, y + half))
        else:
            u.draw(cell, "met2", u.box(column_x - half, y - half, rect.left, y + half))
        u.via_stack(cell, u.box(column_x - half, y - half, column_x + half, y + half), "met2", "met3")
    low, high = sorted(ys)
    u.draw(cell, "met3", u.box(column_x - half, low - half, column_x + half, high + half))


def draw_bypass(cell, x, y):
    """Eight 50 um MIMs on one vss sheet of met3; met4 joins every top plate but the undamped one."""
    tops = {}
    for column in range(BYPASS_COLUMNS):
        for row in range(2):
            unit = u.mim(cell, BYPASS, BYPASS, x + u.CAPM_MARGIN + column * BYPASS_PITCH,
                         y + u.LEDGE + u.CAPM_MARGIN + row * BYPASS_PITCH, ledge="bottom")
            tops[(column, row)] = unit["top"]
    sheet = u.draw(cell, "met3", u.box(x, y, x + 2 * u.CAPM_MARGIN + (BYPASS_COLUMNS - 1) * BYPASS_PITCH + BYPASS,
                                       y + u.LEDGE + 2 * u.CAPM_MARGIN + BYPASS_PITCH + BYPASS))

    # join the damped top plates across the gaps
    for column in range(BYPASS_COLUMNS):
        if UNDAMPED in ((column, 0), (column, 1)):
            continue
        low, high = tops[(column, 0)], tops[(column, 1)]
        u.draw(cell, "met4", u.box(low.left + 15, low.top - 0.1, low.right - 15, high.bottom + 0.1))
    for row in range(2):
        for column in range(BYPASS_COLUMNS - 1):
            if UNDAMPED in ((column, row), (column + 1, row)):
                continue
            left, right = tops[(column, row)], tops[(column + 1, row)]
            u.draw(cell, "met4", u.box(left.right - 0.1, left.bottom + 15, right.left + 0.1, left.top - 15))
    return sheet, tops


def draw_damping(cell, x, y):
    """Damping resistors in parallel: each top terminal on a vdd rail, each bottom one on a damp rail."""
    width, length = DAMP_UNIT
    column_pitch, row_pitch = DAMP_PITCH
    rails = {"vdd": [], "damp": []}
    for column in range(DAMP_COLUMNS):
        left = x + column * column_pitch
        vdd_x = (left + RAIL_INSET, left + RAIL_INSET + RAIL)
        damp_x = (left + width - RAIL_INSET - RAIL, left + width - RAIL_INSET)
        vias = {"vdd": [], "damp": []}
        for row in range(DAMP_ROWS):
            bottom, top = u.res_high_po(cell, width, length, left, y + row * row_pitch)["terminals"]
            vias["damp"].append(u.via_stack(cell, u.box(damp_x[0], bottom.bottom, damp_x[1], bottom.top), "met1", "met2"))
            vias["vdd"].append(u.via_stack(cell, u.box(vdd_x[0], top.bottom, vdd_x[1], top.top), "met1", "met2"))
        for net, stack in vias.items():
            rails[net].append(u.bound(stack))
    return rails


def build():
    u.FINGERS.clear()
    layout = u.new_layout()
    top = layout.create_cell("lna_core")

    # place the stage and the bias
    stage = draw_stage(top, 0.0, 0.0)
    stage_box = stage["outline"]
    bias = draw_bias(top, stage_box.right + CHANNEL, stage_box.bottom)
    bias_box = bias["outline"]

    # run the bias lines across the channel
    for net, offset in COLUMNS.items():
        bias_line(top, only(stage["pins"], net), only(bias["pins"], net), stage_box.right + offset)

    # place the damping resistors, then the supply bypass
    en_pin = only(bias["pins"], "en")
    damp_x = bias_box.right + DAMP_SPACE
    rails = draw_damping(top, damp_x, en_pin.top + 2 * DAMP_CLEAR + RISER)
    bank_right = max(rail.right for rail in rails["damp"]) + RAIL_INSET
    sheet, tops = draw_bypass(top, bank_right + 1.0 + RISER + PLATE_CLEAR, stage_box.bottom)

    # feed vdd from the bias to the top plates
    vdd_pin = only(bias["pins"], "vdd")
    riser_x = sheet.left - PLATE_CLEAR - RISER
    strap_y = max(bias_box.top, max(rail.top for rail in rails["vdd"])) + 0.5
    riser = u.via_stack(top, u.box(riser_x, strap_y, riser_x + RISER, strap_y + RISER), "met2", "met4")
    u.draw(top, "met2", u.box(vdd_pin.left, vdd_pin.bottom, vdd_pin.right, riser.top))
    u.draw(top, "met2", u.box(vdd_pin.left, riser.bottom, riser.right, riser.top))
    plate = tops[UNDAMPED]
    vdd_strap = u.draw(top, "met4", u.box(riser.left, riser.bottom, plate.left + 1.0, riser.top))

    # run the vdd rails up to the vdd strap and the damp rails down to a bar
    for rail in rails["vdd"]:
        u.draw(top, "met2", u.box(rail.left, rail.bottom, rail.right, riser.top))
    bar_top = min(rail.bottom for rail in rails["damp"])
    bar = u.draw(top, "met2", u.box(rails["damp"][0].left, bar_top - RISER, riser.right, bar_top))
    for rail in rails["damp"]:
        u.draw(top, "met2", u.box(rail.left, bar.bottom, rail.right, rail.top))

    # take the damped node up to met4 and down to the bottom left top plate
    damp_stack = u.via_stack(top, u.box(riser.left, bar.bottom, riser.right, bar.top), "met2", "met4")
    plate = tops[(0, 0)]
    landing = min(damp_stack.bottom, plate.top - 10.0)
    u.draw(top, "met4", u.box(damp_stack.left, landing, damp_stack.right, damp_stack.top))
    u.draw(top, "met4", u.box(damp_stack.left, landing, plate.left + 1.0, landing + RISER))

    # join every vss pin on a bus below the blocks
    low, high = VSS_BUS
    sheet_tap = u.via_stack(top, u.box(sheet.left + 2.0, sheet.bottom, sheet.left + 12.0, sheet.bottom + 1.3), "met2", "met3")
    ends = [only(stage["pins"], "vss"), only(bias["pins"], "vss"), sheet_tap]
    for rect in ends:
        u.draw(top, "met2", u.box(rect.left, low, rect.right, rect.bottom + 0.1))
    vss_bus = u.draw(top, "met2", u.box(ends[0].left, low, ends[-1].right, high))

    # take en out to the right edge under the bypass
    en_strap = u.draw(top, "met2", u.box(en_pin.left, en_pin.bottom, sheet.right + 1.0, en_pin.top))

    # label the ports
    ports = {
        "lg": only(stage["pins"], "lg"),
        "deg": only(stage["pins"], "deg"),
        "drain": only(stage["pins"], "drain"),
        "vss": vss_bus,
    }
    for net, rect in ports.items():
        u.pin(top, "met2", rect, net)
    u.pin(top, "met2", u.box(sheet.right, en_strap.bottom, en_strap.right, en_strap.top), "en")
    u.pin(top, "met4", vdd_strap, "vdd")
    return layout


def main(output):
    build().write(str(output))


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    main(target)
