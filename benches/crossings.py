#!/usr/bin/env python3
"""Tracking, THD and start-up of a fresh enable at every crossing of the specification's ranges, and THD
after a part enabled at 4.5 V and 105 C is moved there, outside sign-off."""
import argparse
import itertools
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
RANGES = ("wide", "narrow", "narrowest")
THD_LIMIT_DB = -55
TRACKING_LIMIT_PCT = 4
STARTUP_LIMIT_US = 50

PROCESSES = ("tt", "ss", "ff")
SUPPLIES = (4.5, 5.5)
TEMPERATURES = (-40, 105)
PASSIVES = ("low", "high")
# the skewed processes where the units have the least overdrive and the window is narrowest
SKEWED = [(process, vdd, -40, "high") for process in ("sf", "fs") for vdd in SUPPLIES]
# the passive corners against typical devices, and typical poly where the hot crossings at the lowest
# supply change range between low and high poly
TYPICAL = [("tt", 5.0, 27, passive) for passive in PASSIVES] + [(process, 4.5, 105, "typ") for process in PROCESSES]
VDD_DIG = {4.5: 1.62, 5.0: 1.8, 5.5: 1.98}


def run(bench, process, vdd, temp, passive):
    """Figures that one bench printed at one crossing, each name with all its values."""
    command = [sys.executable, str(ROOT / "benches/run.py"), bench, "--process", process, "--vdd", str(vdd),
               "--temp", str(temp), "--passive", passive, "--vdd-dig", str(VDD_DIG[vdd])]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        found = FIGURE.match(line)
        if found:
            figures.setdefault(found[1], []).append(found[2])
    if result.returncode != 0:
        figures["error"] = [(result.stderr.strip().splitlines() or ["no message"])[-1]]
    return figures


def range_names(values):
    if not values or any(value not in ("0", "1", "2") for value in values):
        raise ValueError(f"range {' '.join(values) or 'missing'} is not 0, 1 or 2")
    return [RANGES[int(value)] for value in values]


def crossing_row(crossing, ac, thd, startup, moved):
    process, vdd, temp, passive = crossing
    name = f"{process}, {vdd:g} V, {temp} C, {passive} poly"
    misses = []
    try:
        for figures in (ac, thd, startup, moved):
            if "error" in figures:
                raise ValueError(figures["error"][0])
        chosen = ac["range"] + thd["range"]
        chosen += [value for key, values in startup.items() if key.startswith("range_") for value in values]
        ranges = set(range_names(chosen))
        (hot_range,) = range_names(moved["range_hot"])
        (moved_range,) = range_names(moved["range"])
        (moved_db,) = [float(value) for value in moved["thd_db"]]
        tracking = [float(value) for value in ac["track_err_pct"]]
        (thd_db,) = [float(value) for value in thd["thd_db"]]
        settling = [float(value) for value in startup["settle_us"]]
        if len(tracking) != 4 or len(settling) != 4:
            raise ValueError(f"{len(tracking)} tracking errors and {len(settling)} start-ups, not four each")
        if not all(math.isfinite(value) for value in tracking + settling + [thd_db, moved_db]):
            raise ValueError("a figure is not finite")
    except (KeyError, ValueError, IndexError) as error:
        return f"{name:30} not measured: {error}", [name]
    if max(abs(value) for value in tracking) > TRACKING_LIMIT_PCT:
        misses.append(f"{name} tracking")
    if thd_db > THD_LIMIT_DB:
        misses.append(f"{name} thd")
    if max(settling) > STARTUP_LIMIT_US:
        misses.append(f"{name} start-up")
    if moved_db > THD_LIMIT_DB:
        misses.append(f"{name} thd after the move")
    row = (f"{name:30} {', '.join(sorted(ranges, key=RANGES.index)):10} "
           f"{min(tracking):+7.2f} to {max(tracking):+6.2f}%  {thd_db:7.2f} dB  "
           f"{min(settling):5.1f} to {max(settling):5.1f} us  "
           f"{hot_range:>9} to {moved_range:9} {moved_db:7.2f} dB")
    return row, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice runs at once")
    args = parser.parse_args(argv)

    crossings = list(itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, PASSIVES)) + SKEWED + TYPICAL
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = {bench: pool.map(lambda crossing, bench=bench: run(bench, *crossing), crossings)
                for bench in ("ac", "thd", "startup", "thd_cooled")}
        rows = [crossing_row(*row) for row in zip(crossings, runs["ac"], runs["thd"], runs["startup"], runs["thd_cooled"])]

    print(f"{'crossing':30} {'range':10} {'tracking, k = 1 to 4':>21}  {'THD':>10}  {'start-up':>15}  "
          f"{'moved from 4.5 V, 105 C':>32}")
    misses = []
    for row, missed in rows:
        print(row)
        misses += missed
    if misses:
        print("crossings: missed or not measured: " + "; ".join(misses), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
