#!/usr/bin/env python3
"""Block decks at the corners of signoff/lialna.limits.toml."""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lialna.limits.toml"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


# ngspice's own progress lines, left out of the printout
CHATTER = ("Doing analysis", "Note:", "Using ", "No. of Data", "option ", "Circuit:", "Reference value", "Warning:")


def header(corner, temp=None, vdd=None):
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SystemExit(f"kit not found: {combined}")
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    lines = [f"* {corner['name']}"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
    ]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice"]
    files += [f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {combined / name}" for name in files]
    lines.append(f".temp {corner['temp'] if temp is None else temp}")
    lines.append(f".param vdd={corner['vdd'] if vdd is None else vdd}")
    return "\n".join(lines) + "\n"


def absolute_includes(text, folder):
    """Make the deck's relative .include paths absolute, since it runs elsewhere."""
    lines = []
    for line in text.splitlines():
        words = line.split(maxsplit=1)
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith(("/", "$")):
            line = f".include {(folder / words[1].strip()).resolve()}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", action="append", help="corner name; default: every corner")
    parser.add_argument("--temp", type=float, help="override the corner's temperature")
    parser.add_argument("--vdd", type=float, help="override the corner's supply")
    args = parser.parse_args()

    corners = tomllib.loads(LIMITS.read_text())["corner"]
    if args.corner:
        unknown = set(args.corner) - {corner["name"] for corner in corners}
        if unknown:
            parser.error(f"unknown corner: {', '.join(sorted(unknown))}")
        corners = [corner for corner in corners if corner["name"] in args.corner]

    deck = args.deck.resolve()
    failed = False
    overrides = "".join(f"_{name}_{value:g}" for name, value in (("temp", args.temp), ("vdd", args.vdd)) if value is not None)
    for corner in corners:
        folder = ROOT / "build" / "blocks" / deck.stem / (corner["name"] + overrides)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        text = absolute_includes(deck.read_text(), deck.parent).split("\n", 1)
        (folder / "run.sp").write_text(text[0] + "\n" + header(corner, args.temp, args.vdd) + text[1])
        print(f"{deck.name} at {folder.name}", flush=True)
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"],
            cwd=folder,
            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)},
            capture_output=True,
            text=True,
        )
        (folder / "run.log").write_text(result.stdout + result.stderr)
        for line in result.stdout.splitlines():
            if line.strip() and not line.startswith(CHATTER):
                print("  " + line.strip())
        if result.returncode != 0 or "rror" in result.stdout + result.stderr:
            print(f"  failed, see {folder / 'run.log'}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
