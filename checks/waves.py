"""Waveforms that ngspice's `wrdata` wrote, read and measured in Python: one
copy for the gates and benches that interpolate crossings themselves
(checks/margin.py, tests/bench/indep.py)."""
from bisect import bisect_left


def read_wrdata(path):
    """{column: [values]} of a wrdata file with a header line (`set wr_vecnames`);
    a line of another width (a partial last line) is left out."""
    with open(path) as f:
        head = f.readline().split()
        cols = [[] for _ in head]
        for line in f:
            p = line.split()
            if len(p) != len(head):
                continue
            for i, x in enumerate(p):
                cols[i].append(float(x))
    return dict(zip(head, cols))


def index(t, x):
    """First sample index with t >= x."""
    return bisect_left(t, x)


def value_at(t, v, x):
    """v at time x, linear between samples."""
    k = min(max(index(t, x), 1), len(t) - 1)
    return v[k - 1] + (v[k] - v[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])


def crossing(t, v, level, a, b, rising=True):
    """First crossing of level in [a, b) (s) in the given direction, or None."""
    for k in range(max(index(t, a) - 1, 0), len(t) - 1):
        if t[k] >= b:
            break
        lo, hi = v[k] - level, v[k + 1] - level
        if (rising and lo < 0 <= hi) or (not rising and lo > 0 >= hi):
            tc = t[k] + (t[k + 1] - t[k]) * lo / (lo - hi)
            if a <= tc < b:
                return tc
    return None
