import numpy as np

POINTS_PER_CYCLE = 32
PERIOD = 195.3125e-9


def read(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if not header or data.shape[1] != len(header):
        raise ValueError(f"{path}: header and columns disagree")
    if data.shape[0] < 4 * POINTS_PER_CYCLE:
        raise ValueError(f"{path}: record too short")
    names = [name.lower() for name in header]
    return {name: data[:, column] for column, name in enumerate(names)}


class Cycles:
    """Clock cycles of a record sampled on a grid of POINTS_PER_CYCLE points a period.

    Cycle n starts at the first grid point after the n-th rising edge of P1.
    """

    def __init__(self, columns, phase1="p1", threshold=None):
        if phase1 not in columns:
            raise ValueError(f"capture has no {phase1}")
        self.columns = columns
        clock = columns[phase1]
        level = threshold if threshold is not None else 0.5 * clock.max()
        high = clock > level
        rising = np.nonzero(high[1:] & ~high[:-1])[0] + 1
        if rising.size < 3:
            raise ValueError("fewer than three clock edges in the capture")
        spacing = np.diff(rising)
        if np.any(np.abs(spacing - POINTS_PER_CYCLE) > 1):
            raise ValueError("clock edges are not one period apart on the grid")
        self.first = int(rising[0])
        self.count = int((clock.size - self.first) // POINTS_PER_CYCLE)

    def sample(self, name, offset, start=0, cycles=None):
        """Value of a column at a grid offset into each cycle (negative: before it starts)."""
        if name not in self.columns:
            raise ValueError(f"capture has no {name}")
        cycles = self.count - start if cycles is None else cycles
        index = self.first + POINTS_PER_CYCLE * (start + np.arange(cycles)) + offset
        if index.min() < 0 or index.max() >= self.columns[name].size:
            raise ValueError(f"{name}: requested cycles run past the capture")
        return self.columns[name][index]

    def difference(self, positive, negative, offset, start=0, cycles=None):
        return (self.sample(positive, offset, start, cycles)
                - self.sample(negative, offset, start, cycles))

    def logic(self, name, offset, start=0, cycles=None, supply=None):
        values = self.sample(name, offset, start, cycles)
        rail = supply if supply is not None else self.columns[name].max()
        bits = values > 0.5 * rail
        marginal = np.abs(values - 0.5 * rail) < 0.3 * rail
        if np.any(marginal):
            raise ValueError(f"{name}: logic level between the rails")
        return bits.astype(int)

    def falling_cycle(self, name, offset, supply):
        """First cycle in which a logic column reads low after having read high."""
        bits = self.logic(name, offset, supply=supply)
        seen_high = np.nonzero(bits)[0]
        if seen_high.size == 0:
            raise ValueError(f"{name} never goes high")
        low_after = np.nonzero(bits[seen_high[0]:] == 0)[0]
        if low_after.size == 0:
            raise ValueError(f"{name} never falls")
        return int(seen_high[0] + low_after[0])
