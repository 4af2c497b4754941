"""Spread of the flags' trip points and of bias-good across mismatch samples at each corner."""
import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas.spicedata import DataError, need, operating_point_solved, read_figures

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from header import header  # noqa: E402
from run import cells_text, deck_parts, spice_options, write_spiceinit  # noqa: E402

# name: process, vdd, temperature, passive corner, vdd_dig
CORNERS = {
    "tt": ("tt", 5.0, 27, "typ", 1.8),
    "slow": ("ss", 4.5, 105, "low", 1.62),
    "fast": ("ff", 5.5, -40, "high", 1.98),
    "cold": ("ss", 4.5, -40, "high", 1.62),
    "cold_low": ("ss", 4.5, -40, "low", 1.62),
}
FIGURES = ("window_low_mv", "window_high_mv", "settled_centre", "ceiling_vcn_v", "ceiling_vcp_v",
           "railed_vcn_v", "railed_vcp_v", "floor_vcn_v", "floor_vcp_v", "bias_good_vdd_10u", "bias_good_vdd_9u",
           "room_narrow_vcn_v", "room_narrow_vcp_v", "room_narrowest_vcn_v", "room_narrowest_vcp_v")
LOWEST_SUPPLY = 4.5
MARGIN_SIGMA = 4.0
# a supply counts as tuned when the replica ends within this of r_ref
TUNED_PCT = 0.25
# make window counts a range as legal when it keeps this from the floor trip
FLOOR_ALLOWANCE_V = 0.05
# the room levels sit this much under the ceiling, in the V_cn of the next narrower range, at the
# corner of make window where they sit closest to it
ROOM_ALLOWANCE_V = 0.05
TUNE_RUN = "build/runs/flags_tune-ss-4.5V-105C-low/run.log"
TUNE_FIGURE = re.compile(r"^tune_replica_pct_(\d+)$")


def read_run(folder):
    """The figures of one sample's run; a missing log, an ngspice error or a missing figure fails."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise DataError(f"{log}: missing")
    text = log.read_text(errors="replace")
    if re.search(r"^\s*(Error|error):", text, re.M):
        raise DataError(f"{log}: ngspice reported an error")
    operating_point_solved(log)
    figures = read_figures(log)
    try:
        values = need(figures, *FIGURES)
    except DataError as error:
        raise DataError(f"{log}: {error}") from None
    return dict(zip(FIGURES, values))


def read_corner(base, corner, samples):
    """Every seed's figures of one corner, as one array per figure."""
    runs = [read_run(Path(base) / f"{corner}-{seed}") for seed in range(1, samples + 1)]
    return {name: np.array([run[name] for run in runs]) for name in FIGURES}


def spread(values):
    """Mean and sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise DataError("a spread needs two or more samples")
    if not np.all(np.isfinite(values)):
        raise DataError("a sample is not finite")
    return float(values.mean()), float(values.std(ddof=1))


def sigmas(distance, sigma):
    """A distance in units of sigma; no spread at all counts as infinitely many."""
    if sigma == 0:
        return math.copysign(math.inf, distance) if distance else 0.0
    return distance / sigma


def tune_floor(path):
    """The lowest supply of the tuning run from which the loop tuned at every supply above it."""
    figures = read_figures(path)
    tuned = {}
    for name, value in figures.items():
        found = TUNE_FIGURE.match(name)
        if found:
            if not math.isfinite(value):
                raise DataError(f"{path}: {name} is not finite")
            tuned[int(found[1]) / 1000] = abs(value) <= TUNED_PCT
    if len(tuned) < 2:
        raise DataError(f"{path}: fewer than two supplies of the tuning run")
    floor = None
    for supply in sorted(tuned, reverse=True):
        if not tuned[supply]:
            break
        floor = supply
    if floor is None:
        raise DataError(f"{path}: the loop did not tune at the highest supply")
    if floor == min(tuned):
        raise DataError(f"{path}: the loop tuned at every supply, so its floor was not found")
    return floor


def summarize(data, vdd_dig, floor=None):
    """Rows of figure, mean, sigma and margin in sigma for one corner, and the requirements it missed.

    The window edges are judged against rep_top = ref_top, the ceiling against the railed driver in
    each sample, bias-good against the lowest supply and, where a tuning floor is given, above it."""
    rows, failures = [], []

    for name, label, sign in (("window_low_mv", "window lower edge", -1), ("window_high_mv", "window upper edge", 1)):
        mean, sigma = spread(data[name])
        margin = sigmas(sign * mean, sigma)
        rows.append((label, "mV", mean, sigma, margin))
        if margin < MARGIN_SIGMA:
            failures.append(f"{label} keeps {margin:.1f} sigma from rep_top = ref_top")
    low = int(np.sum(data["settled_centre"] < vdd_dig / 2))
    if low:
        failures.append(f"settled was low at rep_top = ref_top in {low} samples")

    for trip, railed, label in (("ceiling_vcn_v", "railed_vcn_v", "ceiling, vdd - V_cn"),
                                ("ceiling_vcp_v", "railed_vcp_v", "ceiling, V_cp")):
        # both are distances from the rail, so the railed driver passes the trip when it is the smaller
        excess = data[trip] - data[railed]
        mean, sigma = spread(data[trip])
        excess_mean, excess_sigma = spread(excess)
        margin = sigmas(excess_mean, excess_sigma)
        rows.append((label, "V", mean, sigma, margin))
        short = int(np.sum(excess <= 0))
        if short:
            failures.append(f"{label}: the railed driver stays under the trip in {short} samples")
    for name, label in (("railed_vcn_v", "railed driver, vdd - V_cn"), ("railed_vcp_v", "railed driver, V_cp")):
        mean, sigma = spread(data[name])
        rows.append((label, "V", mean, sigma, None))

    for name, label in (("floor_vcn_v", "floor, V_cn - vcm"), ("floor_vcp_v", "floor, vcm - V_cp")):
        mean, sigma = spread(data[name])
        rows.append((label, "V", mean, sigma, sigmas(FLOOR_ALLOWANCE_V, sigma)))

    for name, label in (("room_narrow_vcn_v", "room for narrow, V_cn - vcm"), ("room_narrow_vcp_v", "room for narrow, vcm - V_cp"),
                        ("room_narrowest_vcn_v", "room for narrowest, V_cn - vcm"),
                        ("room_narrowest_vcp_v", "room for narrowest, vcm - V_cp")):
        mean, sigma = spread(data[name])
        margin = sigmas(ROOM_ALLOWANCE_V, sigma)
        rows.append((label, "V", mean, sigma, margin))
        if margin < MARGIN_SIGMA:
            failures.append(f"{label}: {ROOM_ALLOWANCE_V * 1e3:.0f} mV is only {margin:.1f} sigma")

    for name, label in (("bias_good_vdd_10u", "bias-good, 10 uA"), ("bias_good_vdd_9u", "bias-good, 9 uA")):
        mean, sigma = spread(data[name])
        margin = sigmas(LOWEST_SUPPLY - mean, sigma)
        rows.append((label, "V", mean, sigma, margin))
        if margin < MARGIN_SIGMA:
            failures.append(f"{label} keeps {margin:.1f} sigma under {LOWEST_SUPPLY} V")
        if floor is not None:
            over = sigmas(mean - floor, sigma)
            rows.append((f"{label}, over the tuning floor of {floor:.2f} V", "V", mean, sigma, over))
            if over < MARGIN_SIGMA:
                failures.append(f"{label} keeps {over:.1f} sigma over the tuning floor of {floor:.2f} V")
    return rows, failures


def table(summaries):
    """A markdown table, one row per figure and one column per corner."""
    corners = list(summaries)
    labels = []
    for rows in summaries.values():
        labels += [row[0] for row in rows if row[0] not in labels]
    lines = ["| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for label in labels:
        cells = []
        for corner in corners:
            rows = summaries[corner]
            matching = [row for row in rows if row[0] == label]
            if not matching:
                cells.append("")
                continue
            _, unit, mean, sigma, margin = matching[0]
            digits = 2 if unit == "mV" else 3
            cell = f"{mean:.{digits}f} ± {sigma:.{digits}f} {unit}"
            if margin is not None:
                cell += f", {margin:.1f}σ"
            cells.append(cell)
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    write_spiceinit(folder)
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def run_all(base, samples, jobs):
    config = tomllib.loads((ROOT / "signoff/lofilter.toml").read_text())
    title, body = deck_parts(ROOT / "benches/flags_spread.sp")
    options = spice_options(config)
    cells = cells_text(config)

    def text(corner, seed):
        process, vdd, temp, passive, vdd_dig = CORNERS[corner]
        corner_lines = header(process, vdd, temp, passive, mismatch=True, seed=seed)
        return "\n".join([title, corner_lines, f".param vdd_dig={vdd_dig:g}", *options, cells, *body, ".end"]) + "\n"

    runs = [(corner, seed) for corner in CORNERS for seed in range(1, samples + 1)]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        for future in [pool.submit(simulate, base / f"{corner}-{seed}", text(corner, seed)) for corner, seed in runs]:
            future.result()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=40, help="seeds 1 to N at each corner")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default="build/runs/flags_spread")
    parser.add_argument("--tune-run", default=TUNE_RUN, help="the log of benches/flags_tune.sp at slow")
    parser.add_argument("--report", action="store_true", help="read the runs already in the folder")
    args = parser.parse_args(argv)
    if args.samples < 2:
        raise SystemExit("flags_spread: at least two samples")

    base = ROOT / args.folder
    if not args.report:
        run_all(base, args.samples, args.jobs)

    summaries, failures = {}, []
    try:
        floor = tune_floor(ROOT / args.tune_run)
        for corner, (process, vdd, temp, passive, vdd_dig) in CORNERS.items():
            data = read_corner(base, corner, args.samples)
            rows, missed = summarize(data, vdd_dig, floor if corner == "slow" else None)
            summaries[corner] = rows
            failures += [f"{corner}: {item}" for item in missed]
    except DataError as error:
        raise SystemExit(f"flags_spread: {error}")

    print(f"seeds 1 to {args.samples} at each corner, mean ± sigma and the margin in sigma")
    for corner, (process, vdd, temp, passive, vdd_dig) in CORNERS.items():
        print(f"{corner}: {process}, {vdd:g} V, {temp:g} C, {passive} poly, vdd_dig {vdd_dig:g} V")
    print(f"tuning floor at slow: {floor:.2f} V")
    print()
    print(table(summaries))
    print()
    if failures:
        print("\n".join(f"missed: {item}" for item in failures))
        raise SystemExit("flags_spread: a requirement was missed")
    print("flags_spread: every requirement met")


if __name__ == "__main__":
    main()
