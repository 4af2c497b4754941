"""Post script of the startup bench: settling of the unit conductance, its product with R_ref, vcm excursion and supply current."""
import sys

import numpy as np

from meas.logic_trace import range_index
from meas.settling import settle_time
from meas.spicedata import DataError, read_table, run_post

CASES = ("k1_low", "k1_high", "k4_low", "k4_high")
ENABLE_S = 1e-6
BAND = 0.01
HOLD_S = 5e-6  # the conductance must stay in the band this long before the end, so that its last value is final
OUTPUTS = (("a1", "v(xdut.a1_p)", "v(xdut.a1_n)"), ("a2", "v(vout_p)", "v(vout_n)"))
CM_LIMIT_V = 0.05
DIFF_LIMIT_V = 0.05
AGREE_CONDUCTANCE = 2 * BAND  # between runs of one setting from different trapped states
AGREE_OUTPUT_V = 0.02
PRODUCT_LIMIT = 0.04  # one enabled unit against R_ref, so that a loop pinned in a range too narrow fails
REFERENCE_MIN_A = 0.1e-6


def output_state(table, case):
    """Each op-amp's output common mode less vcm and its differential output at the end of a run.

    An op-amp latched at a rail ends far from vcm, so its state fails here even when the gate settles.
    """
    state = {}
    vcm = table["v(vcm)"][-1]
    for amp, positive, negative in OUTPUTS:
        common = (table[positive][-1] + table[negative][-1]) / 2 - vcm
        difference = table[positive][-1] - table[negative][-1]
        if abs(common) > CM_LIMIT_V:
            raise DataError(f"{case}: {amp} output common mode ends {common * 1e3:.1f} mV from vcm")
        if abs(difference) > DIFF_LIMIT_V:
            raise DataError(f"{case}: {amp} differential output ends at {difference * 1e3:.1f} mV with no input")
        state[amp] = (common, difference)
    return state


def reference_product(table, case):
    """The unit conductance times R_ref at the end of a run, R_ref from its own voltage and current."""
    # a device current that was not saved comes back as its last value repeated on every row
    current = table["i_rref"]
    if np.ptp(current) == 0:
        raise DataError(f"{case}: the R_ref current is one value throughout, so it was not saved")
    if abs(current[-1]) < REFERENCE_MIN_A:
        raise DataError(f"{case}: R_ref carries {current[-1] * 1e6:.4f} uA at the end of the run")
    rref = table["v_rref"][-1] / current[-1]
    if rref <= 0:
        raise DataError(f"{case}: R_ref reads {rref:.4g} ohm")
    product = table["g_unit"][-1] * rref
    if abs(product - 1) > PRODUCT_LIMIT:
        raise DataError(f"{case}: the unit conductance times R_ref ends at {product:.4f}, "
                        f"more than {PRODUCT_LIMIT:.0%} from 1")
    return product


def check_agreement(finals):
    """Runs of one setting from opposite trapped states must end in the same state, in any range."""
    for setting in {case.split("_")[0] for case in finals}:
        runs = [finals[case] for case in finals if case.startswith(setting + "_")]
        for first, second in zip(runs, runs[1:]):
            conductance_first, outputs_first = first
            conductance_second, outputs_second = second
            if abs(conductance_first / conductance_second - 1) > AGREE_CONDUCTANCE:
                raise DataError(f"{setting}: runs end with unit conductances {conductance_first * 1e6:.3f} "
                                f"and {conductance_second * 1e6:.3f} uS")
            for amp in outputs_first:
                for index, name in enumerate(("common mode", "differential output")):
                    gap = abs(outputs_first[amp][index] - outputs_second[amp][index])
                    if gap > AGREE_OUTPUT_V:
                        raise DataError(f"{setting}: {amp} {name} differs by {gap * 1e3:.1f} mV between runs")


def range_at_end(table):
    """0 for wide, 1 for narrow, 2 for narrowest, from the logic's range pins at the end of a run."""
    return int(range_index(table)[-1])


def measure(folder):
    finals = {}
    lines = []
    for case in CASES:
        table = read_table(folder / f"startup_{case}.txt")
        time, conductance = table["time"], table["g_unit"]
        if conductance[-1] <= 0:
            raise DataError(f"{case}: the unit does not conduct at the end of the run")
        settled = settle_time(time, conductance, ENABLE_S, conductance[-1], BAND * conductance[-1])
        if settled is None or ENABLE_S + settled > time[-1] - HOLD_S:
            raise DataError(f"{case}: not inside 1% of its last value for the last {HOLD_S * 1e6:g} us of the run, "
                            "so the run is too short to show a final value")
        outputs = output_state(table, case)
        product = reference_product(table, case)
        finals[case] = (conductance[-1], outputs)
        after = time >= ENABLE_S
        lines.append(f"settle_us = {settled * 1e6:.2f}")
        lines.append(f"settle_us_{case} = {settled * 1e6:.2f}")
        lines.append(f"range_{case} = {range_at_end(table)}")
        lines.append(f"conductance_rref_{case} = {product:.4f}")
        lines.append(f"vcm_min_v_{case} = {table['v(vcm)'][after].min():.4f}")
        lines.append(f"vcm_max_v_{case} = {table['v(vcm)'][after].max():.4f}")
        for amp, (common, difference) in outputs.items():
            lines.append(f"{amp}_cm_mv_{case} = {common * 1e3:.2f}")
            lines.append(f"{amp}_diff_mv_{case} = {difference * 1e3:.2f}")
        if case.startswith("k4"):
            last = time >= time[-1] - 5e-6
            current = np.trapezoid(table["idd"][last], time[last]) / (time[last][-1] - time[last][0])
            lines.append(f"idd_ma = {current * 1e3:.4f}")
    check_agreement(finals)
    yield from lines


def main():
    return run_post("startup", measure)


if __name__ == "__main__":
    sys.exit(main())
