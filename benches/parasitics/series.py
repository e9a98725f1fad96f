#!/usr/bin/env python3
"""Add the estimated gate and source resistance of M1 to the extracted lna_core."""

import argparse
import re
import sys
from pathlib import Path

# Estimates of the drawn stage, from the lg pin to M1's fingers and from the deg islands' metal
# to the deg pin. The deg islands' licons are left out, since the kit model gives every finger a
# source resistance of its own (rsh times nrs).
GATE_OHMS = 1.85
SOURCE_OHMS = 0.16

PORTS = "lg deg drain en vdd vss"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--gate", type=float, default=GATE_OHMS, help="ohms in series at lg")
    parser.add_argument("--source", type=float, default=SOURCE_OHMS, help="ohms in series at deg")
    args = parser.parse_args()

    # rename the extracted cell
    if not args.extracted.is_file():
        sys.exit(f"missing: {args.extracted}")
    text = args.extracted.read_text()
    header = re.compile(r"^\.subckt lna_core (.*)$", re.MULTILINE)
    found = header.findall(text)
    if len(found) != 1 or found[0].split() != PORTS.split():
        sys.exit(f"{args.extracted}: expected one .subckt lna_core {PORTS}")
    text = header.sub(r".subckt lna_core_extracted \1", text)
    if len(re.findall(r"^\.ends\b", text, re.MULTILINE)) != 1:
        sys.exit(f"{args.extracted}: expected one .ends")

    # wrap it with the two resistors
    # A resistor of zero is left out, since ngspice would make it a 1e-12 ohm stamp.
    lines = [f"* lna_core with {args.gate:g} ohm at lg and {args.source:g} ohm at deg", f".subckt lna_core {PORTS}"]
    inner = {}
    for name, port, ohms in (("rgate", "lg", args.gate), ("rsource", "deg", args.source)):
        if ohms < 0:
            sys.exit(f"negative resistance at {port}")
        inner[port] = f"{port}_inner" if ohms > 0 else port
        if ohms > 0:
            lines.append(f"{name} {port} {inner[port]} {ohms:g}")
    lines += [f"xcore {inner['lg']} {inner['deg']} drain en vdd vss lna_core_extracted", ".ends lna_core"]
    wrapper = "\n" + "\n".join(lines) + "\n"
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text.rstrip() + "\n" + wrapper)
    print(f"wrote {args.output}: {args.gate:g} ohm at lg, {args.source:g} ohm at deg")


if __name__ == "__main__":
    main()
