"""Gate-drive window of the resistor unit: where the loop sets V_cn in each range, and the margins to the flags."""
import argparse
import sys
from pathlib import Path

import numpy as np

from meas.spicedata import DataError, need, read_figures, read_table

# widest first
RANGES = ("wide", "narrow", "narrowest")


def operating_point(vcn, conductance, vtn, vtp, target, vcm):
    """V_cn at which a rising conductance sweep meets target, with each device's overdrive at vcm there.

    None when the sweep ends below target, because the loop would then rail V_cn.
    """
    vcn, conductance = np.asarray(vcn, dtype=float), np.asarray(conductance, dtype=float)
    if vcn.size < 2 or np.any(np.diff(vcn) <= 0):
        raise DataError("the V_cn sweep must rise and hold two or more points")
    if target <= 0:
        raise DataError("the target conductance must be positive")
    if conductance[0] >= target:
        raise DataError("the sweep starts above the target conductance")
    above = np.nonzero(conductance >= target)[0]
    if above.size == 0:
        return None
    index = above[0]
    share = (target - conductance[index - 1]) / (conductance[index] - conductance[index - 1])
    gate = vcn[index - 1] + share * (vcn[index] - vcn[index - 1])
    threshold_n = float(np.interp(gate, vcn, vtn))
    threshold_p = float(np.interp(gate, vcn, vtp))
    return {"vcn": gate, "swing": gate - vcm, "od_n": gate - vcm - threshold_n, "od_p": gate - vcm - threshold_p}


def margins(point, vdd, ceiling, floor):
    """Distances in V_cn to the ceiling and floor trip points, positive while the flag stays clear."""
    if point is None:
        return {"ceiling": -np.inf, "floor": np.inf}
    return {"ceiling": vdd - ceiling - point["vcn"], "floor": min(point["od_n"], point["od_p"]) - floor}


def settle(flags):
    """Range that the logic ends in from the narrowest range at enable, and whether it toggles.

    flags maps each range to its (floor, ceiling) flags. The logic moves wider on ceiling alone,
    narrower on floor alone, and holds when both or neither are set.
    """
    index, seen = len(RANGES) - 1, []
    while index not in seen:
        seen.append(index)
        floor, ceiling = flags[RANGES[index]]
        if ceiling and not floor and index > 0:
            index -= 1
        elif floor and not ceiling and index < len(RANGES) - 1:
            index += 1
        else:
            return RANGES[index], False
    return RANGES[index], True


def corner_window(folder, ceiling_share, floor):
    figures = read_figures(folder / "run.log")
    rref_kohm, vcm, vdd = need(figures, "rref_kohm", "vcm_v", "vdd_v")
    target = 1e3 / rref_kohm
    result = {}
    for name in RANGES:
        table = read_table(folder / f"window_{name}.txt")
        point = operating_point(table["v-sweep"], table["g_us"], table["vtn"], table["vtp"], target, vcm)
        result[name] = (point, margins(point, vdd, ceiling_share * vdd, floor))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--ceiling-ratio", type=float, default=30.0, help="the ceiling trips vdd / RATIO under vdd")
    parser.add_argument("--floor", type=float, default=0.35, help="floor trip, V of the weaker overdrive")
    parser.add_argument("--margin", type=float, default=0.05, help="V_cn margin that a legal range keeps")
    args = parser.parse_args(argv)

    print(f"ceiling trip vdd / {args.ceiling_ratio:g} under vdd, floor trip {args.floor:.2f} V, margin {args.margin * 1e3:.0f} mV")
    print(f"{'corner':24} {'range':9} {'vcn-vcm':>8} {'od_n':>7} {'od_p':>7} {'ceiling':>8} {'floor':>8}  legal")
    failures = []
    for folder in args.folders:
        name = folder.name.removeprefix("window-")
        try:
            window = corner_window(folder, 1 / args.ceiling_ratio, args.floor)
        except DataError as error:
            print(f"window: {name}: {error}", file=sys.stderr)
            return 1
        flags, legal = {}, {}
        for range_name in RANGES:
            point, margin = window[range_name]
            flags[range_name] = (margin["floor"] < 0, margin["ceiling"] < 0)
            legal[range_name] = margin["floor"] >= args.margin and margin["ceiling"] >= args.margin
            if point is None:
                print(f"{name:24} {range_name:9} {'above vdd':>8}")
                continue
            print(f"{name:24} {range_name:9} {point['swing']:8.3f} {point['od_n']:7.3f} {point['od_p']:7.3f} "
                  f"{margin['ceiling'] * 1e3:6.0f}mV {margin['floor'] * 1e3:6.0f}mV  {'yes' if legal[range_name] else 'no'}")
        chosen, toggles = settle(flags)
        if toggles:
            verdict = "toggles"
        elif legal[chosen]:
            verdict = chosen
        else:
            verdict = f"{chosen}, inside the margin of a trip point"
        print(f"{name:24} logic     {verdict}")
        if toggles or not any(legal.values()):
            failures.append(name)
    if failures:
        print("window: no legal range with margin, or a toggling range, at " + ", ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
