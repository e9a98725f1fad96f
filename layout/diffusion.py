# Diffusion lengths of the drawn core
"""Print sa, sb and sd for each MOS device of the schematic, taken from the drawn fingers.

The extraction writes no sa, sb or sd, so the schematic carries them. For each finger the
layout script records its distances to the two ends of its diffusion. The kit's BSIM4 model
uses only the sum of 1/(sa + L/2) and 1/(sb + L/2), averaged over a device's fingers as if they
stood in one row at a pitch of sd + L. The table keeps sd at the drawn island (0.33 um) and
solves one sa = sb that gives the drawn average, which also holds for a device whose fingers
interleave with another's. A device whose fingers stand closer to the diffusion ends than one
row of its finger count can reach has no such sa, and the table fails on it.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import units as u  # noqa: E402
from lna_core import build  # noqa: E402

# schematic devices by kind, gate net and diffusion nets in the layout scripts
DEVICES = {
    "xstage.xm1": ("nfet", "gate", {"deg", "mid"}),
    "xstage.xm2": ("nfet", "vcas", {"mid", "drain"}),
    "xbias.xnref": ("nfet", "vbias", {"ref_drain", "vss"}),
    "xbias.xcref": ("nfet", "vcas", {"vbias", "ref_drain"}),
    "xbias.xnk": ("nfet", "vbias", {"k_drain", "k_source"}),
    "xbias.xck": ("nfet", "vcas", {"pgate", "k_drain"}),
    "xbias.xkdummy": ("nfet", "vss", {"k_source", "vss"}),
    "xbias.xncas": ("nfet", "vcas", {"vcas", "cas_source"}),
    "xbias.xcasdummy": ("nfet", "vss", {"cas_source", "vss"}),
    "xbias.xnsense": ("nfet", "vbias", {"sense_mid", "vss"}),
    "xbias.xcsense": ("nfet", "vcas", {"kick", "sense_mid"}),
    "xbias.xpref": ("pfet", "pgate", {"vdd", "vbias"}),
    "xbias.xpk": ("pfet", "pgate", {"vdd", "pgate"}),
    "xbias.xpcas": ("pfet", "pgate", {"vdd", "vcas"}),
    "xbias.xpinv": ("pfet", "en", {"vdd", "en_b"}),
    "xbias.xninv": ("nfet", "en", {"en_b", "vss"}),
    "xbias.xpoff": ("pfet", "en", {"vdd", "pgate"}),
    "xbias.xnoffb": ("nfet", "en_b", {"vbias", "vss"}),
    "xbias.xnoffc": ("nfet", "en_b", {"vcas", "vss"}),
    "xbias.xpbleed": ("pfet", "en_b", {"vdd", "bleed"}),
    "xbias.xnclear": ("nfet", "en_b", {"kick", "vss"}),
    "xbias.xnkick": ("nfet", "kick", {"pgate", "vss"}),
}


def inverse_sum(sa, sb, length, nf=1, sd=0.0):
    """The model's average of 1/(sa + L/2) + 1/(sb + L/2) over nf fingers at pitch sd + L."""
    total = 0.0
    for index in range(nf):
        offset = 0.5 * length + index * (sd + length)
        total += 1 / (sa + offset) + 1 / (sb + offset)
    return total / nf


def equivalent(fingers, target, sd=u.ISLAND):
    """sa = sb for the device's finger count that gives the drawn average target, by bisection."""
    length = fingers[0]["l"]
    low, high = 1e-3, 1e4
    if inverse_sum(low, low, length, len(fingers), sd) < target:
        raise ValueError(f"drawn average {target:.3f} per um is out of reach of {len(fingers)} fingers at sd {sd} um")
    for _ in range(200):
        middle = (low * high) ** 0.5
        if inverse_sum(middle, middle, length, len(fingers), sd) > target:
            low = middle
        else:
            high = middle
    return (low * high) ** 0.5


def device_row(name, fingers):
    """Finger count, mean and range of 1/s, and the equivalent sa = sb of one device."""
    if not fingers:
        raise SystemExit(f"no finger for {name}")
    spread = [inverse_sum(f["sa"], f["sb"], f["l"]) for f in fingers]
    target = sum(spread) / len(spread)
    try:
        sa = equivalent(fingers, target)
    except ValueError as error:
        raise SystemExit(f"{name}: {error}") from None
    return name, len(fingers), target, min(spread), max(spread), sa


def table():
    rows = []
    for name, (kind, gate, nets) in DEVICES.items():
        fingers = [f for f in u.FINGERS if f["kind"] == kind and f["gate"] == gate and f["nets"] == nets]
        rows.append(device_row(name, fingers))
    return rows


def main():
    build()
    print(f"{'device':14} {'nf':>4} {'mean 1/s (1/um)':>16} {'finger range':>16} {'sa = sb (um)':>13} {'sd (um)':>8}")
    for name, count, target, low, high, sa in table():
        print(f"{name:14} {count:4d} {target:16.4f} {low:7.3f} .. {high:6.3f} {sa:13.3f} {u.ISLAND:8.2f}")


if __name__ == "__main__":
    main()
