"""A run folder's printed figures: post.log, one 'name = number' line each."""

import math
import re


class FiguresError(Exception):
    """A post.log that is missing, garbled or holds a figure that is not a finite number."""


def read_post_log(path, error=FiguresError):
    """{name: value} from a post.log of 'name = number' lines; anything else raises error."""
    if not path.is_file():
        raise error(f"no {path}")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise error(f"{path} line {number} is not 'name = number': {line[:80]}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise error(f"{path} line {number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise error(f"{path} line {number}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures
