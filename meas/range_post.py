"""Post script of the range bench: range changes, the time ready is low, and tracking while ready is high."""
import sys

import numpy as np

from meas.logic_trace import logic_high, range_index, rises
from meas.spicedata import DataError, read_table, run_post


def low_spans(time, high, start):
    """Lengths of the spans after start in which a logic trace is low, a span still open at the end included."""
    after = time >= start
    spans, begun = [], None
    for moment, level in zip(time[after], high[after]):
        if not level and begun is None:
            begun = moment
        elif level and begun is not None:
            spans.append(moment - begun)
            begun = None
    if begun is not None:
        spans.append(time[-1] - begun)
    return spans


def range_figures(table):
    time = table["time"]
    ready = logic_high(table, "ready")
    index = range_index(table)
    first = rises(time, ready)
    if first.size == 0:
        raise DataError("ready never rises")
    # steps from the first rise of ready on, so that the enable and the start-up search are left out
    steps = np.diff(index[time >= first[0]])
    narrower = int(np.sum(steps[steps > 0]))
    wider = int(-np.sum(steps[steps < 0]))
    spans = low_spans(time, ready, first[0])
    track = table["track_pct"][ready & (time >= first[0])]
    return {
        "ready_rise_us": first[0] * 1e6,
        "changes_narrower": narrower,
        "changes_wider": wider,
        "ready_low_us": max(spans, default=0.0) * 1e6,
        "ready_low_total_us": sum(spans) * 1e6,
        "track_err_max_pct": float(track[np.argmax(np.abs(track))]),
    }


def measure(folder):
    figures = range_figures(read_table(folder / "range.txt"))
    for name, value in figures.items():
        yield f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}"


def main():
    return run_post("range", measure)


if __name__ == "__main__":
    sys.exit(main())
