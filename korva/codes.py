"""The trim code picked from the codes that pass: the rule that the transistor
sweep (trim/sweep.py) and the production procedure (trim/production.py) share.

The window is the longest run of passing codes (the lower run on a tie); the
code is its middle, the lower of the two middles where the window holds an
even count (a lower Va leaks and spends less)."""


def window(passes):
    """(low, high) of the longest run of passing codes (the lower one on a tie), or None."""
    best, start = None, None
    for code in range(len(passes) + 1):
        if code < len(passes) and passes[code]:
            start = code if start is None else start
        elif start is not None:
            if best is None or code - 1 - start > best[1] - best[0]:
                best = (start, code - 1)
            start = None
    return best


def pick(passes):
    """The middle of the passing window, the lower of two middles; None if no code passes."""
    span = window(passes)
    return None if span is None else (span[0] + span[1]) // 2


def runs_of(passes):
    """How many separate runs of passing codes there are."""
    return sum(1 for code, ok in enumerate(passes) if ok and (code == 0 or not passes[code - 1]))
