"""Pattern checker: reads the macro's pins and inner rows from a pattern run and
counts what went wrong.

The run writes one table (ngspice wrdata, one time column, a header of vector
names) with these columns, all in volts against VSS:

    time vdd va clk rst_n ready req we addr0..addr3 din0..din15 dout0..dout15
    wl0..wl15 vrow0..vrow15

Levels are read against half of the vdd column at the same instant.

An access starts at a rising CLK edge where RST_N, READY and REQ were high
just before the edge; WE, ADDR and DIN are taken there too, as the sequencer samples them.
It lasts four clock periods T (P1..P4), T being the median spacing of rising
CLK edges. For every access:

- wordline: exactly the wordline of its address rises above vdd/2 at some
  instant within the access, and no other (else one wl_error);
- row supply: the row supply of a read must be within 20 mV of vdd, and of a
  write within 20 mV of va (else one vrow_error), at two times: at the last
  sample before the wordline starts to rise (above 10 % of vdd), so the row
  is on its supply before the wordline opens; and at every sample from
  1 ns after the wordline is fully open (above 90 % of vdd) until it
  closes, so the header holds it there. The first nanosecond of the open
  wordline is left out: its rising edge couples into the row supply (up to
  80 mV for 0.6 ns, with the cells of a written row flipping), which a row
  left on Va, or a header that is late or weak, does not resemble;
- a write stores its DIN in the checker's memory model;
- a read compares DOUT, at mid-P4 (3.5 T after the start) and at the last
  sample before the access ends, with the model: each of the 16 bits is
  checked, and a bit that is wrong at either instant is one error.

The run must show what it claims: a read of a word that no access wrote, a
written word that is not the checkerboard (bit b of word w is (w + b) mod 2),
or an access cut off by the end of the table makes the checker fail, since the
figures would not describe the pattern. So do a missing file or column, a
line that is not numbers, or a table with no access.
"""

import argparse
import sys
from pathlib import Path

from korva import wrdata

BITS = 16
WORDS = 16
ROW_TOLERANCE = 0.020  # V: a row's supply against vdd (read) or va (write)
EDGE_ALLOWANCE = 1e-9  # s: after the wordline opens, left to its edge's coupling


class PatternError(Exception):
    """The table can't show the pattern: missing, garbled or incomplete."""


def columns_needed():
    names = ["time", "vdd", "va", "clk", "rst_n", "ready", "req", "we"]
    names += [f"addr{i}" for i in range(4)] + [f"din{i}" for i in range(BITS)]
    names += [f"dout{i}" for i in range(BITS)] + [f"wl{i}" for i in range(WORDS)]
    names += [f"vrow{i}" for i in range(WORDS)]
    return names


def read_table(path):
    """{column name: numpy array}, from a wrdata file with a header line."""
    table = wrdata.read(path, columns_needed(), PatternError, min_points=2, rising=True, scale="time")
    return table

def _high(table, name, index):
    return table[name][index] > table["vdd"][index] / 2


def _open(table, name, index):
    """A wordline fully open: above 90 % of vdd."""
    return table[name][index] > 0.9 * table["vdd"][index]


def _rising(table, name, index):
    """A wordline that has started to rise: above 10 % of vdd."""
    return table[name][index] > 0.1 * table["vdd"][index]


def row_supply_held(table, row, first, last, target):
    """Whether row's supply stands within ROW_TOLERANCE of the target column
    before its wordline rises and while it is open (after the edge allowance)."""
    times, wordline, supply = table["time"], f"wl{row}", table[f"vrow{row}"]
    rise = next((i for i in range(first, last + 1) if _rising(table, wordline, i)), None)
    opened = next((i for i in range(first, last + 1) if _open(table, wordline, i)), None)
    if rise is None or opened is None or rise == 0:
        return False
    checked = [rise - 1] + [i for i in range(opened, last + 1)
                            if _open(table, wordline, i) and times[i] >= times[opened] + EDGE_ALLOWANCE]
    if len(checked) < 2:
        return False
    return all(abs(supply[i] - table[target][i]) <= ROW_TOLERANCE for i in checked)


def _index_before(times, instant):
    """The last sample at or before the instant."""
    low, high = 0, len(times) - 1
    if instant < times[0]:
        raise PatternError(f"no sample before {instant:.4g} s")
    while low < high:
        middle = (low + high + 1) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle - 1
    return low


def rising_edges(table, name):
    """Indices of the first sample above vdd/2 after a sample below it."""
    return [i for i in range(1, len(table["time"])) if _high(table, name, i) and not _high(table, name, i - 1)]


def checkerboard(word):
    return [(word + bit) % 2 for bit in range(BITS)]


def check(table):
    """The figures of one pattern run, as a dict."""
    times = table["time"]
    edges = rising_edges(table, "clk")
    if len(edges) < 5:
        raise PatternError("fewer than five rising clock edges")
    spacings = sorted(times[b] - times[a] for a, b in zip(edges, edges[1:]))
    period = spacings[len(spacings) // 2]
    accesses = []
    for edge in edges:
        before = edge - 1
        if all(_high(table, pin, before) for pin in ("rst_n", "ready", "req")):
            address = sum(_high(table, f"addr{i}", before) << i for i in range(4))
            data = [int(_high(table, f"din{i}", before)) for i in range(BITS)]
            accesses.append((times[edge], _high(table, "we", before), address, data))
    if not accesses:
        raise PatternError("no access started: RST_N, READY and REQ were never high together at a rising clock edge")
    memory, figures = {}, dict(errors=0, bits_checked=0, wl_errors=0, vrow_errors=0, reads=0, writes=0)
    for start, write, address, data in accesses:
        end = start + 4 * period
        if end > times[-1]:
            raise PatternError(f"the table ends at {times[-1]:.4g} s, inside the access that starts at {start:.4g} s")
        first, last = _index_before(times, start), _index_before(times, end - period / 20)
        risen = [row for row in range(WORDS) if any(_high(table, f"wl{row}", i) for i in range(first, last + 1))]
        if risen != [address]:
            figures["wl_errors"] += 1
        if not row_supply_held(table, address, first, last, "va" if write else "vdd"):
            figures["vrow_errors"] += 1
        if write:
            figures["writes"] += 1
            if data != checkerboard(address):
                raise PatternError(f"the write at {start:.4g} s stores {data} in word {address}, not the checkerboard")
            memory[address] = data
            continue
        figures["reads"] += 1
        if address not in memory:
            raise PatternError(f"the read at {start:.4g} s is of word {address}, which no access wrote")
        middle = _index_before(times, start + 3.5 * period)
        for bit in range(BITS):
            seen = {int(_high(table, f"dout{bit}", i)) for i in (middle, last)}
            figures["errors"] += seen != {memory[address][bit]}
            figures["bits_checked"] += 1
    figures["period_ns"] = period * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("folder", help="the run folder that holds the table")
    parser.add_argument("--table", default="pattern.dat", help="the table's file name in the folder")
    args = parser.parse_args(argv)
    try:
        figures = check(read_table(Path(args.folder) / args.table))
    except PatternError as error:
        print(f"pattern checker: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
