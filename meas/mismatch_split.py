"""Tracking spread of the ac bench with device mismatch switched on in one block at a time."""
import argparse
import math
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas.cutoff import measure
from meas.spicedata import DataError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from header import header  # noqa: E402
from run import cells_text, deck_parts, spice_options, write_spiceinit  # noqa: E402

BLOCKS = {
    "arrays": ("lofilter_rcore",),
    "mirror": ("lofilter_tune",),
    "ota": ("lofilter_tune_ota",),
    "drivers": ("lofilter_vcp",),
}
SWITCHED = ("lofilter_rcore", "lofilter_tune", "lofilter_tune_ota", "lofilter_vcp")
SETTINGS = 4


def scope(cells, block):
    """Give each switched subckt its own mismatch_factor, 1 in the block under test and 0 elsewhere.

    The kit scales every AGAUSS draw by the global mismatch_factor, and a subckt parameter of that
    name shadows it for every device below the subckt, so the draws stay in the same order.
    Block None switches every one off."""
    if block is not None and block not in BLOCKS:
        raise DataError(f"no block {block!r}, one of {' '.join(BLOCKS)}")
    lines = cells.splitlines()
    found = set()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in SWITCHED:
            last = index
            while last + 1 < len(lines) and lines[last + 1].startswith("+"):
                last += 1
            factor = 1 if block is not None and words[1] in BLOCKS[block] else 0
            lines[last] += f" mismatch_factor={factor}"
            found.add(words[1])
            index = last
        index += 1
    missing = [name for name in SWITCHED if name not in found]
    if missing:
        raise DataError(f"the netlists hold no subckt {' '.join(missing)}")
    return "\n".join(lines) + "\n"


def spread(nominal, samples):
    """Mean and sample standard deviation of the tracking error about the run without mismatch."""
    nominal = np.asarray(nominal, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 2 or samples.shape[1] != nominal.size:
        raise DataError("spread needs two or more samples, each with one value per setting")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(nominal))):
        raise DataError("a tracking error is not finite")
    deviation = samples - nominal
    return deviation.mean(axis=0), deviation.std(axis=0, ddof=1), np.abs(deviation).max()


def tracking(folder):
    values = [float(line.split("=")[1]) for line in measure(folder) if line.startswith("track_err_pct")]
    if len(values) != SETTINGS:
        raise DataError(f"{folder}: {len(values)} tracking errors, expected {SETTINGS}")
    return values


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    write_spiceinit(folder)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or "Error:" in output or "error:" in output:
        raise DataError(f"ngspice failed, see {folder / 'run.log'}")
    return tracking(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", type=float, default=5.0)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--passive", default="typ")
    parser.add_argument("--vdd-dig", type=float, default=1.8)
    parser.add_argument("--samples", type=int, default=10, help="seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.samples < 2:
        raise SystemExit("mismatch_split: at least two samples")

    config = tomllib.loads((ROOT / "signoff/lofilter.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "ac")
    title, body = deck_parts(ROOT / bench["deck"])
    options = spice_options(config)
    cells = cells_text(config)

    name = f"mismatch_split-{args.process}-{args.vdd:g}V-{args.temp:g}C-{args.passive}"
    base = ROOT / "build/runs" / name

    # the same deck with every factor at 0 is the reference for the deviations
    def text(block, seed):
        scoped = scope(cells, block)
        corner = header(args.process, args.vdd, args.temp, args.passive, mismatch=True, seed=seed)
        return "\n".join([title, corner, ".param mismatch_factor=0", f".param vdd_dig={args.vdd_dig:g}",
                          *options, scoped, *body, ".end"]) + "\n"

    runs = [(None, 1)] + [(block, seed) for block in BLOCKS for seed in range(1, args.samples + 1)]
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        futures = {run: pool.submit(simulate, base / f"{run[0] or 'none'}-{run[1]}", text(*run)) for run in runs}
        try:
            results = {run: future.result() for run, future in futures.items()}
        except DataError as error:
            raise SystemExit(f"mismatch_split: {error}")

    nominal = results[(None, 1)]
    print(f"corner = {args.process} {args.vdd:g} V {args.temp:g} C {args.passive}, seeds 1 to {args.samples}")
    for k, value in enumerate(nominal, 1):
        print(f"track_err_pct_nominal_k{k} = {value:.4f}")
    total = np.zeros(SETTINGS)
    for block in BLOCKS:
        samples = [results[(block, seed)] for seed in range(1, args.samples + 1)]
        mean, sigma, worst = spread(nominal, samples)
        total += sigma**2
        for k in range(SETTINGS):
            print(f"split_{block}_sigma_pct_k{k + 1} = {sigma[k]:.4f}")
        print(f"split_{block}_mean_pct = {mean.mean():.4f}")
        print(f"split_{block}_worst_pct = {worst:.4f}")
    for k in range(SETTINGS):
        print(f"split_rss_sigma_pct_k{k + 1} = {math.sqrt(total[k]):.4f}")
    print(f"run folder: {base.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
