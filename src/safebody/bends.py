# ==============================================================================
# bends.py    Load points where a delay or slew table bends
# ==============================================================================

from dataclasses import dataclass

MISS        = 0.05    # interpolation error at a midpoint that calls for a bend
MOST_LOADS  = 10      # loads of one cell's template, bends included
BISECTIONS  = 4       # halvings of an interval in search of its bend
DIGITS      = 2       # a load is rounded to 0.01 fF


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def midpoint(low, high):
    return round((low + high) / 2, DIGITS)


def line_value(line, load):
    """Value at LOAD of the straight line through two (load, value) points."""
    (x1, y1), (x2, y2) = line
    return y1 + (y2 - y1) * (load - x1) / (x2 - x1)


def miss(line, load, value):
    """Relative error of the line's value at LOAD against VALUE."""
    if value == 0:
        raise ValueError(f"a table value of 0 at {load:g} fF has no relative error")
    return abs(line_value(line, load) - value) / abs(value)


def interval_misses(series, loads):
    """Intervals of LOADS whose simulated midpoint the table misses.

    SERIES maps a load to a table value along one row, midpoints included.
    Returns (low, high, error) for each interval whose midpoint error is
    over MISS, and a list of the intervals that have no midpoint in SERIES.
    """
    loads = sorted(loads)
    found, unknown = [], []
    for low, high in zip(loads, loads[1:]):
        middle = midpoint(low, high)
        if middle not in series:
            unknown.append((low, high))
            continue
        error = miss(((low, series[low]), (high, series[high])), middle, series[middle])
        if error > MISS:
            found.append((low, high, error))
    return found, unknown


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

@dataclass
class Bracket:
    """An interval that holds a bend, narrowed by halving.

    A kink joins two straight pieces, the line through the two table loads
    left of the interval and the line through the two right of it. A point
    that follows the left piece lies left of the bend, and one that follows
    the right piece lies right of it. Where only one piece is known, a point
    within MISS of it follows it and any other follows the unknown piece.

    A curve rather than a kink shows in two ways. A point that follows
    neither piece, where both are known, lies in the curve's knee and is
    taken as the bend. A bracket that never moves off one end of its
    interval found nothing inside it, and its bend is the interval's
    midpoint.
    """
    low:    float
    high:   float
    left:   tuple | None    # ((load, value), (load, value)) or None
    right:  tuple | None
    steps:  int = 0
    knee:   float | None = None

    def __post_init__(self):
        self.start = (self.low, self.high)

    @classmethod
    def around(cls, series, loads, low, high):
        loads = sorted(loads)
        index = loads.index(low)
        if loads[index + 1] != high:
            raise ValueError(f"{low:g} and {high:g} fF are not neighbouring loads of {loads}")
        left = ((loads[index - 1], series[loads[index - 1]]), (low, series[low])) if index > 0 else None
        right = ((high, series[high]), (loads[index + 2], series[loads[index + 2]])) \
            if index + 2 < len(loads) else None
        if left is None and right is None:
            raise ValueError(f"the loads {loads} leave no straight piece beside {low:g} to {high:g} fF")
        return cls(low, high, left, right)

    @property
    def done(self):
        return self.knee is not None or self.steps >= BISECTIONS

    def probe(self):
        return midpoint(self.low, self.high)

    def follows_left(self, load, value):
        if self.left and self.right:
            return miss(self.left, load, value) <= miss(self.right, load, value)
        if self.right:
            return miss(self.right, load, value) > MISS
        return miss(self.left, load, value) <= MISS

    def take(self, load, value):
        """Narrow the bracket with VALUE simulated at LOAD, its probe."""
        self.steps += 1
        if self.left and self.right and min(miss(self.left, load, value), miss(self.right, load, value)) > MISS:
            self.knee = load
        elif self.follows_left(load, value):
            self.low = load
        else:
            self.high = load

    def bend(self):
        if self.knee is not None:
            return self.knee
        if self.low == self.start[0] or self.high == self.start[1]:
            return midpoint(*self.start)
        return midpoint(self.low, self.high)
