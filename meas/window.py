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


def margins(point, vdd, ceiling, floor, room=None):
    """Distances in V_cn to the ceiling, floor and room trip points, positive while the flag stays clear.

    room is the V_cn - vcm level under which the next narrower range counts as fitting, None in
    the narrowest range.
    """
    if point is None:
        return {"ceiling": -np.inf, "floor": np.inf, "room": np.inf}
    return {"ceiling": vdd - ceiling - point["vcn"], "floor": min(point["od_n"], point["od_p"]) - floor,
            "room": np.inf if room is None else point["swing"] - room}


def settle(flags, start=len(RANGES) - 1):
    """Range that the logic ends in from start (the narrowest at enable), and whether it toggles.

    flags maps each range to its (floor, ceiling, room) flags. The logic moves wider on the ceiling
    without the floor, and narrower on its range's room flag with neither. Under the floor the loop
    counts as unsettled, so the watchdog starts the search again from the narrowest range, where
    the floor holds. A narrower step that lands on a ceiling trip toggles.
    """
    narrowest = len(RANGES) - 1
    index, seen = start, []
    while index not in seen:
        seen.append(index)
        floor, ceiling, room = flags[RANGES[index]]
        if floor and index != narrowest:
            index = narrowest
        elif ceiling and not floor and index > 0:
            index -= 1
        elif room and not ceiling and not floor and index < narrowest:
            index += 1
        else:
            return RANGES[index], False
    return RANGES[index], True


def holds(flags):
    """Every range that the logic can end in, from whichever range a part brings from elsewhere."""
    ends = {settle(flags, start) for start in range(len(RANGES))}
    return [name for name in RANGES if (name, False) in ends], any(toggles for _, toggles in ends)


def corner_window(folder, ceiling_share, floor):
    figures = read_figures(folder / "run.log")
    rref_kohm, vcm, vdd = need(figures, "rref_kohm", "vcm_v", "vdd_v")
    levels = need(figures, "room_narrow_n_v", "room_narrow_p_v", "room_narrowest_n_v", "room_narrowest_p_v")
    # room needs both devices' levels clear, so the lower one counts
    rooms = {"wide": min(levels[:2]), "narrow": min(levels[2:]), "narrowest": None}
    target = 1e3 / rref_kohm
    result = {}
    for name in RANGES:
        table = read_table(folder / f"window_{name}.txt")
        point = operating_point(table["v-sweep"], table["g_us"], table["vtn"], table["vtp"], target, vcm)
        result[name] = (point, margins(point, vdd, ceiling_share * vdd, floor, rooms[name]))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--ceiling-ratio", type=float, default=30.0, help="the ceiling trips vdd / RATIO under vdd")
    parser.add_argument("--floor", type=float, default=0.35, help="floor trip, V of the weaker overdrive")
    parser.add_argument("--margin", type=float, default=0.05, help="V_cn margin that a legal range keeps")
    args = parser.parse_args(argv)

    print(f"ceiling trip vdd / {args.ceiling_ratio:g} under vdd, floor trip {args.floor:.2f} V, margin {args.margin * 1e3:.0f} mV")
    print(f"{'corner':24} {'range':9} {'vcn-vcm':>8} {'od_n':>7} {'od_p':>7} {'ceiling':>8} {'floor':>8} {'room':>8}  legal")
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
            flags[range_name] = (margin["floor"] < 0, margin["ceiling"] < 0, margin["room"] < 0)
            legal[range_name] = margin["floor"] >= args.margin and margin["ceiling"] >= args.margin
            if point is None:
                print(f"{name:24} {range_name:9} {'above vdd':>8}")
                continue
            room = "" if np.isinf(margin["room"]) else f"{margin['room'] * 1e3:6.0f}mV"
            print(f"{name:24} {range_name:9} {point['swing']:8.3f} {point['od_n']:7.3f} {point['od_p']:7.3f} "
                  f"{margin['ceiling'] * 1e3:6.0f}mV {margin['floor'] * 1e3:6.0f}mV {room:>8}  {'yes' if legal[range_name] else 'no'}")
        chosen, toggles = settle(flags)
        held, held_toggles = holds(flags)
        if toggles or held_toggles:
            verdict = "toggles"
        elif legal[chosen]:
            verdict = chosen
        else:
            verdict = f"{chosen}, inside the margin of a trip point"
        print(f"{name:24} logic     {verdict}; holds {' '.join(held)}")
        if toggles or held_toggles or not any(legal.values()):
            failures.append(name)
    if failures:
        print("window: no legal range with margin, or a toggling range, at " + ", ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
