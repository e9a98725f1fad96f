# lialna tank layout
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import units as u  # noqa: E402
from bias import ROW_START, resistor_row  # noqa: E402

# Rload, three Rbias units between two dummies, vdd at the bottom terminals and drain at the top
RLOAD_UNITS = [None, ("vdd", "drain"), ("vdd", "drain"), ("vdd", "drain"), None]
ROW_Y = 0.0
# tap strip 0.7 um below the poly, as under Rbias
TAP_Y = -0.99

# MIM sides as in ip/lna_tank.spice
CTANK = 17.0
COUT = 19.85
# Magic wants unrelated met3 1.34 um from capm.
CAPM_CLEAR = 1.4
# bottom of the plates, clear of the resistor implants
MIM_Y = 8.6
STACK = 2.0

# vdd and vss pins under Cout
PIN_WIDTH = 3.0
PIN_GAP = 0.6


def build():
    layout = u.new_layout()
    top = layout.create_cell("lna_tank")

    # draw Rload between its dummies
    units = resistor_row(top, RLOAD_UNITS, ROW_Y)
    dummies = (units[0], units[-1])
    vdd_bar = u.bound([units[1][0], units[3][0]])
    drain_bar = u.bound([units[1][1], units[3][1]])

    # tap the substrate below the row and tie the dummies to it
    strip = u.tap_strip(top, "substrate", u.box(ROW_START, TAP_Y, dummies[1][0].right, TAP_Y + 0.29))
    for bottom, terminal in dummies:
        u.draw(top, "met1", u.box(bottom.left, strip.bottom, bottom.right, terminal.top))

    # fill the implant gap between the strip and the row
    u.draw(top, "psdm", u.box(ROW_START - 0.2, strip.bottom, dummies[1][0].right + 0.2, ROW_Y))

    # place Ctank with its vss ledge over the left dummy
    ctank = u.mim(top, CTANK, CTANK, ROW_START + u.LEDGE + u.CAPM_MARGIN, MIM_Y + u.CAPM_MARGIN, ledge="left")
    ledge = ctank["ledge"]
    stack = u.via_stack(top, u.box(ledge.left, MIM_Y, ledge.right, MIM_Y + STACK), "met1", "met3")
    u.draw(top, "met1", u.box(ledge.left, dummies[0][1].bottom, ledge.right, stack.top))

    # place Cout beside it, its drain ledge over the right Rload unit
    cout_x = ctank["capm"].right + CAPM_CLEAR + u.LEDGE + u.CAPM_MARGIN
    cout = u.mim(top, COUT, COUT, cout_x, MIM_Y + u.CAPM_MARGIN, ledge="left")
    ledge = cout["ledge"]
    stack = u.via_stack(top, u.box(ledge.left, MIM_Y, ledge.right, MIM_Y + STACK), "met1", "met3")
    u.draw(top, "met1", u.box(ledge.left, drain_bar.bottom, ledge.right, stack.top))

    # join Ctank's top plate to Cout's ledge in met4
    # A met4 wider than 3 um must keep 0.4 um from Cout's top plate.
    plate = ctank["top"]
    u.via_stack(top, u.box(ledge.left, plate.bottom, ledge.right - 0.1, plate.top), "met3", "met4")
    u.draw(top, "met4", u.box(plate.right - 1.0, plate.bottom, ledge.left, plate.top))

    # strap the drain bar in met2 out to the left edge
    strap = u.via_stack(top, drain_bar, "met1", "met2")
    drain_pin = u.draw(top, "met2", u.box(ROW_START, strap.bottom, strap.left, strap.top))

    # take vdd out under Cout, right of the row
    middle = units[2][0].center().x
    feed = u.via_stack(top, u.box(middle - PIN_WIDTH / 2, vdd_bar.bottom, middle + PIN_WIDTH / 2, vdd_bar.top),
                       "met1", "met2")
    pins_x = dummies[1][0].right + PIN_GAP
    vdd_pin = u.draw(top, "met2", u.box(pins_x, TAP_Y, pins_x + PIN_WIDTH, feed.top))
    u.draw(top, "met2", u.box(feed.left, feed.bottom, vdd_pin.right, feed.top))

    # take vss out beside it from the right dummy
    vss_x = vdd_pin.right + PIN_GAP
    u.draw(top, "met1", u.box(dummies[1][0].left, strip.bottom, vss_x + PIN_WIDTH, vdd_pin.top))
    vss_pin = u.via_stack(top, u.box(vss_x, TAP_Y, vss_x + PIN_WIDTH, vdd_pin.top), "met1", "met2")

    # label the ports
    u.pin(top, "met2", drain_pin, "drain")
    u.pin(top, "met2", vdd_pin, "vdd")
    u.pin(top, "met2", vss_pin, "vss")
    out = cout["top"]
    middle = out.center().y
    u.pin(top, "met4", u.box(out.right - 2.0, middle - 2.0, out.right, middle + 2.0), "out")
    return layout


def main(output):
    build().write(str(output))


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_tank.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    main(target)
