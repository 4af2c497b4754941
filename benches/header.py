#!/usr/bin/env python3
"""Print the ngspice model and corner lines for one process, supply, temperature and passive corner."""
import argparse
import os
import re
import sys
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")


def section(library, name):
    text = library.read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise SystemExit(f"header: no section {name} in {library}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(process, vdd, temp, passive="typ", mismatch=False, seed=1):
    if process not in PROCESSES:
        raise SystemExit(f"header: process {process!r} is not one of {' '.join(PROCESSES)}")
    if passive not in PASSIVES:
        raise SystemExit(f"header: passive corner {passive!r} is not one of {' '.join(PASSIVES)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("header: PDK_ROOT is not set")
    library = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    text = "\n".join(section(library, process + ("_mm" if mismatch else "")))

    # the kit pairs its passive corners with typical devices only, so swap them in by name
    if passive != "typ":
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    lines = text.split("\n") + [f".option seed={seed}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", type=float, default=5.0)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--passive", default="typ")
    parser.add_argument("--vdd-dig", type=float, default=1.8)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    sys.stdout.write(header(args.process, args.vdd, args.temp, args.passive, args.mismatch, args.seed))
    sys.stdout.write(f".param vdd_dig={args.vdd_dig:g}\n")


if __name__ == "__main__":
    main()
