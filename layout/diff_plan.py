# Finger plan of the differential core
"""Print sa, sb and sd for each MOS device of the planned finger rows of lna_core_diff.

The two halves share four rows of the stage's finger pattern. Each row holds one segment of
each half, and the segments meet at one poly gate tied to vss, so that deg_p and deg_n never
share an island while every finger keeps the long diffusion of a whole row. Rows 0 and 3 put
the p half on the left and rows 1 and 2 the n half, so that both halves have the same centroid.
The equivalent sa = sb of each device is solved as in diffusion.py.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from diffusion import device_row  # noqa: E402
from units import ISLAND  # noqa: E402

# one period of the stage: two input fingers, two cascode fingers
PERIOD = ["deg", "gate", "mid", "vcas", "drain", "vcas", "mid", "gate"]
PERIODS = 7
ROWS = 4
ORDER = [("p", "n"), ("n", "p"), ("n", "p"), ("p", "n")]
FINGER_WIDTH = 3.0
FINGER_LENGTH = 0.15

# nets shared by both halves
SHARED = {"vcas", "vss"}

# schematic devices by gate net and diffusion nets
DEVICES = {
    "xhalf_p.xm1": ("gate_p", {"deg_p", "mid_p"}),
    "xhalf_p.xm2": ("vcas", {"mid_p", "drain_p"}),
    "xhalf_n.xm1": ("gate_n", {"deg_n", "mid_n"}),
    "xhalf_n.xm2": ("vcas", {"mid_n", "drain_n"}),
    "xiso": ("vss", {"deg_p", "deg_n"}),
}


def segment(half):
    """One half's share of a row, from its first deg island to its last."""
    nets = [net if net in SHARED else f"{net}_{half}" for net in PERIOD * PERIODS]
    return nets + [f"deg_{half}"]


def row_nets(order):
    """A row: the left segment, the grounded gate, the right segment."""
    left, right = order
    return segment(left) + ["vss"] + segment(right)


def fingers(nets):
    """Each gate of a row with its nets and its distances to the row's two ends."""
    islands = nets[0::2]
    length = len(islands) * ISLAND + (len(islands) - 1) * FINGER_LENGTH
    result = []
    for index, gate in enumerate(nets[1::2]):
        left = (index + 1) * ISLAND + index * FINGER_LENGTH
        result.append({
            "gate": gate, "nets": {islands[index], islands[index + 1]}, "l": FINGER_LENGTH,
            "sa": left, "sb": length - left - FINGER_LENGTH,
        })
    return result, length


def table():
    plan = []
    for index, order in enumerate(ORDER):
        row, length = fingers(row_nets(order))
        print(f"row {index}: {order[0]} | {order[1]}, {len(row)} gates, {length:.2f} um of diffusion")
        plan.extend(row)

    rows = []
    for name, (gate, nets) in DEVICES.items():
        chosen = [finger for finger in plan if finger["gate"] == gate and finger["nets"] == nets]
        rows.append(device_row(name, chosen))

    # every planned gate must belong to a device
    counted = sum(count for _, count, *_ in rows)
    if counted != len(plan):
        raise SystemExit(f"{len(plan) - counted} planned gates belong to no device")
    return rows


def main():
    print("planning the finger rows of lna_core_diff")
    rows = table()
    print(f"{'device':14} {'nf':>4} {'mean 1/s (1/um)':>16} {'finger range':>16} {'sa = sb (um)':>13} {'sd (um)':>8}")
    for name, count, target, low, high, sa in rows:
        print(f"{name:14} {count:4d} {target:16.4f} {low:7.3f} .. {high:6.3f} {sa:13.3f} {ISLAND:8.2f}")


if __name__ == "__main__":
    main()
