#!/usr/bin/env python3
"""Run one bench of signoff/lofilter.toml at any process, supply and temperature, outside sign-off."""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from header import header

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)
OUTSIDE_POSTS = {"range": "python3 -m meas.range_post", "thd_cooled": "python3 -m meas.thd",
                 "enable_early": "python3 -m meas.enable_post", "enable_held": "python3 -m meas.enable_post"}


def cells_text(config):
    """Every cell as sign-off simulates it: a drawn cell from its extraction, the others from their schematic."""
    library = config["library"]
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    parts = []
    for cell in library["cells"]:
        if cell in drawn:
            path = ROOT / f"build/extracted/{cell}.spice"
            if not path.is_file():
                raise SystemExit(f"run: {path} is missing, run make pex")
            parts.append(path.read_text())
            continue
        path = ROOT / library["schematic"].format(cell=cell)
        if not path.is_file():
            raise SystemExit(f"run: {path} is missing, run make netlist")
        lines, header = [], False
        for line in path.read_text().splitlines():
            if line.startswith("**.subckt"):
                line, header = line[2:], True
            elif header and line.startswith("*+"):
                line = line[1:]
            else:
                header = False
                if line.startswith("**.ends"):
                    line = line[2:]
            lines.append(line)
        parts.append("\n".join(lines))
    return "\n".join(parts)


def deck_text(path):
    lines = []
    for line in path.read_text().splitlines():
        found = INCLUDE.match(line)
        if found and not found[1].startswith("/"):
            lines.append(f".include {ROOT / found[1]}")
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def deck_parts(path):
    """The title line of a deck and its body without the closing .end."""
    deck = deck_text(path)
    body = deck[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return deck[0], body


def spice_options(config):
    """The [spice] options of the sign-off configuration as an .option line, so that runs here match sign-off."""
    options = config.get("spice", {}).get("options")
    return [f".option {options}"] if options else []


def write_spiceinit(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="?")
    parser.add_argument("--deck", help="a deck outside signoff/lofilter.toml, run without a post script")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", type=float, default=5.0)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--passive", default="typ")
    parser.add_argument("--vdd-dig", type=float, default=1.8)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, a .param after the corner")
    args = parser.parse_args(argv)

    config = tomllib.loads((ROOT / "signoff/lofilter.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}

    # benches outside the limits file run from their deck, with their post script if they have one
    if args.deck:
        args.bench = Path(args.deck).stem
        bench = {"deck": args.deck}
    elif args.bench in benches:
        bench = benches[args.bench]
    elif (ROOT / f"benches/{args.bench}.sp").is_file():
        bench = {"name": args.bench, "deck": f"benches/{args.bench}.sp"}
        if args.bench in OUTSIDE_POSTS:
            bench["post"] = OUTSIDE_POSTS[args.bench]
    else:
        raise SystemExit(f"run: no bench {args.bench} in signoff/lofilter.toml or benches/")

    name = f"{args.bench}-{args.process}-{args.vdd:g}V-{args.temp:g}C-{args.passive}"
    name += "".join("-" + re.sub(r"[^\w.]", "", item) for item in args.param)
    folder = ROOT / "build/runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    title, body = deck_parts(ROOT / bench["deck"])
    params = [f".param {item}" for item in args.param]
    # overrides follow the deck, because ngspice keeps the last .param of a name
    text = "\n".join([title, header(args.process, args.vdd, args.temp, args.passive),
                      f".param vdd_dig={args.vdd_dig:g}", *spice_options(config), cells_text(config), *body,
                      *params, ".end"]) + "\n"
    (folder / "run.sp").write_text(text)
    write_spiceinit(folder)

    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    figures = [line for line in output.splitlines() if re.match(r"^\s*\w+\s*=\s*\S+\s*$", line)]
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", output, re.M):
        sys.stdout.write("\n".join(figures) + "\n")
        raise SystemExit(f"run: ngspice failed, see {folder / 'run.log'}")
    sys.stdout.write("\n".join(figures) + "\n")

    if "post" in bench:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
        post = subprocess.run(bench["post"], shell=True, cwd=ROOT, env=environment)
        if post.returncode != 0:
            raise SystemExit("run: the post script failed")
    print(f"run folder: {folder.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
