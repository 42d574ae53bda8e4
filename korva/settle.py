"""Settling finder: how long Va takes to settle after a full-scale trim step.

The va_settle deck writes va_settle.dat (ngspice wrdata, one scale column, a
header of vector names) with at least the columns

    time  v(va)  v(trim0)

v(va) is the signal; v(trim0) is the TRIM0 pin, which switches together with
the other three bits, so its edges are the steps. An edge is a crossing of the
pin through half its swing ((lowest + highest) / 2), timed by linear
interpolation; a rising edge is the step up (code 0 to 15), a falling edge the
step down. The record must hold exactly one of each, in either order.

For each step, over its segment (from its edge to the next edge, or to the end
of the record):
  hold window   the last quarter of the segment
  final value   the mean of the signal over the hold window
  settled       the hold window must be flat: the signal stays within the
                tolerance of the final value there, and the mean of the
                window's last quarter differs from the mean of its first
                quarter by at most a quarter of the tolerance; otherwise the
                signal never settles and the finder fails
  step          final value minus the signal at the edge; it must move at
                least min_step in the edge's direction (up for a rising edge),
                or the finder fails: a buffer that did not follow, or a step
                of the wrong sign
  settling time from the edge to the moment after which the signal stays
                within the tolerance of the final value (the last sample
                outside the band, interpolated to the band's edge)

Prints up_ns and down_ns (settling times), and up_step_mv and down_step_mv.
Exits non-zero, printing the reason, on a missing or garbled record, a record
without exactly one edge each way, or a signal that never settles.
"""

import argparse
import math
import sys
from pathlib import Path

from korva import wrdata

import numpy as np

FILE = "va_settle.dat"
SIGNAL = "v(va)"
EDGE = "v(trim0)"
TOLERANCE_MV = 10.0  # the specification: Va within 10 mV of its final value
MIN_STEP_MV = 50.0  # a full-scale step is 150 mV; under a third of it is no step
HOLD = 0.25  # share of a segment that must be flat at its end
MIN_POINTS = 20


class SettleError(Exception):
    """The record can't give a settling time: missing, garbled, or never settled."""


def read_record(path, columns):
    """{column: numpy array} from a wrdata table with a header line; time strictly rising."""
    table = wrdata.read(path, columns, SettleError, min_points=MIN_POINTS, rising=True, scale="time", noun="record")
    return {name: table[name] for name in ["time", *columns]}

def crossings(time, wave, level):
    """[(time, +1 rising or -1 falling)] where wave crosses level, interpolated."""
    above = wave > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, w0, w1 = time[index], time[index + 1], wave[index], wave[index + 1]
        found.append((t0 + (level - w0) * (t1 - t0) / (w1 - w0), 1 if w1 > w0 else -1))
    return found


def settle(time, signal, start, end, direction, tolerance, min_step):
    """(settling time, step) of the segment [start, end) after an edge at start."""
    inside = (time >= start) & (time < end)
    t, v = time[inside], signal[inside]
    if len(t) < MIN_POINTS:
        raise SettleError(f"the segment from {start * 1e9:.1f} ns holds fewer than {MIN_POINTS} points")
    hold = t >= end - HOLD * (end - start)
    window = v[hold]
    if len(window) < 8:
        raise SettleError(f"the hold window of the segment from {start * 1e9:.1f} ns holds too few points")
    final = window.mean()
    quarter = max(2, len(window) // 4)
    drift = window[-quarter:].mean() - window[:quarter].mean()
    if abs(drift) > tolerance / 4 or np.max(np.abs(window - final)) > tolerance:
        raise SettleError(f"the signal never settles after the edge at {start * 1e9:.1f} ns: "
                          f"it moves {drift * 1e3:.2f} mV over the last {HOLD:.0%} of the segment")
    at_edge = np.interp(start, time, signal)
    step = final - at_edge
    if direction * step < min_step:
        raise SettleError(f"the {'up' if direction > 0 else 'down'} edge at {start * 1e9:.1f} ns moves the signal "
                          f"{step * 1e3:+.1f} mV, not {direction * min_step * 1e3:+.0f} mV or more that way")
    outside = np.nonzero(np.abs(v - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0, step
    last = outside[-1]
    if last + 1 >= len(t):
        raise SettleError(f"the signal never settles after the edge at {start * 1e9:.1f} ns")
    band = final + math.copysign(tolerance, v[last] - final)
    t0, t1, v0, v1 = t[last], t[last + 1], v[last], v[last + 1]
    leaves = t0 + (band - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return leaves - start, step


def figures(path, signal=SIGNAL, edge=EDGE, tolerance_mv=TOLERANCE_MV, min_step_mv=MIN_STEP_MV):
    """{figure: value}: up_ns, down_ns, up_step_mv, down_step_mv."""
    record = read_record(path, [signal, edge])
    time, wave, pin = record["time"], record[signal], record[edge]
    level = (pin.min() + pin.max()) / 2
    if pin.max() - pin.min() < 0.1:
        raise SettleError(f"{edge} never switches (swing {pin.max() - pin.min():.3f} V)")
    edges = crossings(time, pin, level)
    ups = [t for t, sense in edges if sense > 0]
    downs = [t for t, sense in edges if sense < 0]
    if len(ups) != 1 or len(downs) != 1:
        raise SettleError(f"{edge} has {len(ups)} rising and {len(downs)} falling edges, not one of each")
    bounds = sorted(ups + downs) + [time[-1]]
    found = {}
    for index, (start, name) in enumerate(sorted([(ups[0], "up"), (downs[0], "down")])):
        direction = 1 if name == "up" else -1
        took, step = settle(time, wave, start, bounds[index + 1], direction, tolerance_mv * 1e-3, min_step_mv * 1e-3)
        found[f"{name}_ns"] = took * 1e9
        found[f"{name}_step_mv"] = step * 1e3
    return {name: found[name] for name in ("up_ns", "down_ns", "up_step_mv", "down_step_mv")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m korva.settle", description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="the run folder ($SIGNOFF_DIR) that holds the record")
    parser.add_argument("--file", default=FILE)
    parser.add_argument("--signal", default=SIGNAL)
    parser.add_argument("--edge", default=EDGE)
    parser.add_argument("--tol-mv", type=float, default=TOLERANCE_MV)
    parser.add_argument("--min-step-mv", type=float, default=MIN_STEP_MV)
    args = parser.parse_args(argv)
    try:
        found = figures(Path(args.folder) / args.file, args.signal.lower(), args.edge.lower(), args.tol_mv, args.min_step_mv)
    except SettleError as error:
        print(f"settling finder: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
