"""Writes the settling finder's test records, tests/cases/settle_*.dat, each in
the va_settle deck's format (ngspice wrdata: time, v(va), v(trim0); one
header line of names). Every record is 1.8 us at 2 ns: the TRIM0 pin switches
(100 ps edge, centred on a sample) at 0.6 us and 1.2 us; Va moves between
0.75 and 0.90 V. Generated files, committed beside this script:

    python3 tests/cases/settle_cases.py

Cases and their answers (settling to 10 mV of a 150 mV step takes
tau x ln(150 / 10) for a single exponential):
    settle_known      up then down, tau 50 ns both: 135.40 ns each
    settle_updown     up (tau 40 ns) then down (tau 70 ns): 108.32 and 188.9 ns
    settle_downup     down (tau 40 ns) then up (tau 70 ns): 108.32 and 188.9 ns
                      (tau 70 ns: the final value, the mean of the segment's last
                      quarter, still sits 0.10 mV short of the asymptote, so the
                      band is reached at 70 ns x ln(150 / 10.10) = 188.9 ns)
    settle_reexit     up: straight into the band at 100 ns, then out again by
                      20 mV from 300 to 340 ns and back at 350 ns, so the last
                      exit ends at 345 ns (the band's edge, 10 mV, is half-way
                      down the return ramp); down: tau 50 ns, 135.40 ns
    settle_never      up with tau 2 us: still moving at the segment's end (fails)
    settle_swapped    Va falls at the rising edge (fails: a step of the wrong sign)
    settle_flat       Va does not move (fails: no step)
    settle_two_ups    the pin rises, falls and rises again (fails: not one edge each way)
    settle_garbled    settle_known with a row cut short and a word in place of a number (fails)
"""

import math
from pathlib import Path

HERE = Path(__file__).parent
STEP = 2e-9
END = 1.8e-6
EDGES = (0.6e-6, 1.2e-6)
LOW, HIGH, VDD = 0.75, 0.90, 1.2


def grid():
    return [n * STEP for n in range(int(round(END / STEP)) + 1)]


def pin(t, levels):
    """The TRIM0 pin: levels[k] after edge k (levels[0] before the first), 100 ps ramps."""
    value = levels[0]
    for edge, after in zip(EDGES, levels[1:]):
        before = value
        if t >= edge + 50e-12:
            value = after
        elif t > edge - 50e-12:
            value = before + (after - before) * (t - edge + 50e-12) / 100e-12
    return value


def exponential(t, start, target, tau):
    return target + (start - target) * math.exp(-t / tau)


def segments(t, first, parts):
    """Va: first before the first edge, then each (function of time since its edge)."""
    if t < EDGES[0]:
        return first
    index = 1 if t >= EDGES[1] else 0
    return parts[index](t - EDGES[index])


def write(name, va, trim, garble=False):
    lines = [" time              v(va)             v(trim0)"]
    for t in grid():
        lines.append(f" {t:.9e}  {va(t):.9e}  {trim(t):.9e}")
    if garble:
        lines[400] = " ".join(lines[400].split()[:2])
        lines[700] = lines[700].replace(lines[700].split()[1], "nine", 1)
    (HERE / f"{name}.dat").write_text("\n".join(lines) + "\n")


def reexit(t):
    """Up: a straight ramp into the band at 100 ns, out by 20 mV from 300 to 340 ns, back by 350 ns."""
    if t <= 100e-9:
        return LOW + (HIGH - LOW) * t / 100e-9
    if t <= 300e-9 or t >= 350e-9:
        return HIGH
    if t <= 310e-9:
        return HIGH - 0.020 * (t - 300e-9) / 10e-9
    if t <= 340e-9:
        return HIGH - 0.020
    return HIGH - 0.020 + 0.020 * (t - 340e-9) / 10e-9


def main():
    up_down = lambda t: pin(t, (0, VDD, 0))
    down_up = lambda t: pin(t, (VDD, 0, VDD))
    write("settle_known", lambda t: segments(t, LOW, (lambda s: exponential(s, LOW, HIGH, 50e-9),
                                                      lambda s: exponential(s, HIGH, LOW, 50e-9))), up_down)
    write("settle_updown", lambda t: segments(t, LOW, (lambda s: exponential(s, LOW, HIGH, 40e-9),
                                                       lambda s: exponential(s, HIGH, LOW, 70e-9))), up_down)
    write("settle_downup", lambda t: segments(t, HIGH, (lambda s: exponential(s, HIGH, LOW, 40e-9),
                                                        lambda s: exponential(s, LOW, HIGH, 70e-9))), down_up)
    write("settle_reexit", lambda t: segments(t, LOW, (reexit, lambda s: exponential(s, HIGH, LOW, 50e-9))), up_down)
    write("settle_never", lambda t: segments(t, LOW, (lambda s: exponential(s, LOW, HIGH, 2e-6),
                                                      lambda s: exponential(s, exponential(0.6e-6, LOW, HIGH, 2e-6),
                                                                            LOW, 50e-9))), up_down)
    write("settle_swapped", lambda t: segments(t, HIGH, (lambda s: exponential(s, HIGH, LOW, 50e-9),
                                                         lambda s: exponential(s, LOW, HIGH, 50e-9))), up_down)
    write("settle_flat", lambda t: LOW, up_down)
    write("settle_two_ups", lambda t: segments(t, LOW, (lambda s: exponential(s, LOW, HIGH, 50e-9),
                                                        lambda s: exponential(s, HIGH, LOW, 50e-9))),
          lambda t: pin(t, (0, VDD, 0)) if t < 1.5e-6 else VDD)
    write("settle_garbled", lambda t: segments(t, LOW, (lambda s: exponential(s, LOW, HIGH, 50e-9),
                                                        lambda s: exponential(s, HIGH, LOW, 50e-9))), up_down, garble=True)


if __name__ == "__main__":
    main()
