# ----------------------------------------------------------------------------
# trim.py : binary search of the offset trim code
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field


@dataclass
class TrimResult:
    code: int
    offset: float
    measured: list[tuple[int, float]] = field(default_factory=list)


def search(measure, bits=6):
    """Pick the trim code whose output offset is nearest zero.

    measure(code) returns the output offset in volts at mid-scale input, and
    the offset must rise with the code. Successive approximation from the MSB
    finds the largest code whose offset is at or below zero (or code 0), and
    the code above it is then tried, so the residual is within half an LSB.
    """
    if int(bits) != bits or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits}")
    top = 2 ** int(bits) - 1
    offsets = {}
    measured = []

    def offset_of(code):
        if code not in offsets:
            value = float(measure(code))
            if not math.isfinite(value):
                raise ValueError(f"offset at trim code {code} is {value}")
            offsets[code] = value
            measured.append((code, value))
        return offsets[code]

    # successive approximation
    code = 0
    for bit in reversed(range(int(bits))):
        trial = code | 1 << bit
        if offset_of(trial) <= 0:
            code = trial

    # neighbour check
    here = offset_of(code)
    above = min(code + 1, top)
    if abs(offset_of(above)) < abs(here):
        code = above

    # monotonic check
    ordered = sorted(offsets.items())
    for (low, low_offset), (high, high_offset) in zip(ordered, ordered[1:]):
        if not high_offset > low_offset:
            raise ValueError(f"offset does not rise with the trim code: "
                             f"{low_offset:.6g} V at {low}, {high_offset:.6g} V at {high}")

    return TrimResult(code, offsets[code], measured)
