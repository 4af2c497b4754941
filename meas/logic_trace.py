"""Logic pins read from a transient table at half of vdd_dig."""
import numpy as np


def logic_high(table, name):
    return table[f"v({name})"] > 0.5 * table["v(vdd_dig)"]


def rises(time, high):
    """Times at which a logic trace goes from low to high."""
    edges = np.nonzero(~high[:-1] & high[1:])[0] + 1
    return time[edges]


def range_index(table):
    """The range on the logic's pins, sample by sample: 0 wide, 1 narrow, 2 narrowest."""
    return np.where(logic_high(table, "narrowest"), 2, np.where(logic_high(table, "narrow"), 1, 0))
