"""The selector's static error, offset, noise and hand-over, from the characteristics of its blocks.

Each block is benched alone (model/preamp.sp, model/rank.sp, model/follower.sp) and read here as tables:

- the preamplifier: the current I_p(vd, u) that it drives into its output V_k, against its input difference
  vd = V_IN - V_FB and the output's distance u = V_k - VR from VR, whose followers set the clamp gates; one
  table for each output level L (V_FB = VOUT = L);
- the rank stage: the current J(u, VR) = I_SUM - 3 I_B(u) that VR takes with the three pair gates together
  at VR + u, which gives each pair's share I_B(u) of its tail;
- the follower: VOUT = F(VR).

In the loop V_FB = VOUT, each preamplifier settles where I_p = 0, so V_k - VR = U(V_IN,k - VOUT), and the
rank stage settles where the pairs take I_SUM between them. The model solves that for VOUT.

The hand-over (HandOver) adds the nodes that a step leaves behind: the output's C1 behind its zero resistor,
the lower clamp's mirror gate, the input pair's tail and the PMOS mirror's lag, read from the same benches.
"""
import json
import math
from pathlib import Path

import numpy as np


# tables

def read_table(path, names):
    """the columns of a wrdata table (wr_vecnames, wr_singlescale), which must carry exactly these names in
    this order; a complex vector is two columns of one name and is read as one complex column"""
    path = Path(path)
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")
    header = lines[0]
    wanted = [name for name in names]
    if [name for k, name in enumerate(header) if k == 0 or name != header[k - 1]] != wanted:
        raise ValueError(f"{path}: columns {' '.join(header)}, expected {' '.join(wanted)}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: a row that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise ValueError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: a value that is not finite")
    columns, k = {}, 0
    while k < len(header):
        if k + 1 < len(header) and header[k + 1] == header[k]:
            columns[header[k]] = rows[:, k] + 1j * rows[:, k + 1]
            k += 2
        else:
            columns[header[k]] = rows[:, k]
            k += 1
    return columns


def rising(values, where):
    """the values, which must rise strictly (a sweep's scale)"""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or np.any(np.diff(values) <= 0):
        raise ValueError(f"{where}: the sweep does not rise")
    return values


def slope(xs, ys, at, span):
    """least-squares slope of y(x) over the points within span of at"""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    near = np.abs(xs - at) <= span
    if np.count_nonzero(near) < 3:
        raise ValueError(f"fewer than three points within {span:g} of {at:g}")
    x, y = xs[near] - xs[near].mean(), ys[near] - ys[near].mean()
    return float(np.sum(x * y) / np.sum(x * x))


def root(xs, ys):
    """x where y(x) first passes zero, linear between the points; None if it does not"""
    ys = np.asarray(ys, dtype=float)
    sign = np.sign(ys)
    if sign[0] == 0:
        return float(xs[0])
    change = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if not len(change):
        return None
    k = change[0]
    return float(xs[k] + (xs[k + 1] - xs[k]) * ys[k] / (ys[k] - ys[k + 1]))


# blocks

def weights(grid, x):
    """(k, w): x lies between grid[k] and grid[k + 1], a share w of the way, held at the ends"""
    k = int(np.clip(np.searchsorted(grid, x) - 1, 0, len(grid) - 2))
    w = float(np.clip((x - grid[k]) / (grid[k + 1] - grid[k]), 0.0, 1.0))
    return k, w


def between(rows, grid, x):
    """the row of a table at x of its first axis, linear between the two rows around x (held at the ends)"""
    k, w = weights(grid, x)
    return (1 - w) * rows[k] + w * rows[k + 1]


def on_first_grid(sweeps, slack):
    """(grid, rows): each sweep (name, x, y) taken onto the first one's x, which every later sweep must span
    within slack"""
    grid, rows = None, []
    for name, x, y in sweeps:
        if grid is None:
            grid = x
        if x[0] > grid[0] + slack or x[-1] < grid[-1] - slack:
            raise ValueError(f"{name}: the sweep is narrower than the first one")
        rows.append(np.interp(grid, x, y))
    return grid, rows


def on_grid(table, xs, ys, x, y):
    """table[i, j] at (xs[i], ys[j]), bilinear at the points (x, y), held at the grid's edges"""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    i = np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2)
    j = np.clip(np.searchsorted(ys, y) - 1, 0, len(ys) - 2)
    a = np.clip((x - xs[i]) / (xs[i + 1] - xs[i]), 0.0, 1.0)
    b = np.clip((y - ys[j]) / (ys[j + 1] - ys[j]), 0.0, 1.0)
    return ((1 - a) * ((1 - b) * table[i, j] + b * table[i, j + 1])
            + a * ((1 - b) * table[i + 1, j] + b * table[i + 1, j + 1]))


class Follower:
    """VOUT = F(VR), from a DC sweep of VR"""

    def __init__(self, vr, vout):
        self.vr = rising(vr, "follower")
        self.vout = np.asarray(vout, dtype=float)
        if np.any(np.diff(self.vout) <= 0):
            raise ValueError("follower: VOUT does not rise with VR")

    @classmethod
    def from_table(cls, path):
        table = read_table(path, ["v-sweep", "v(vout)"])
        return cls(table["v-sweep"], table["v(vout)"])

    def output(self, vr):
        return np.interp(vr, self.vr, self.vout)

    def drive(self, vout):
        """F^-1(VOUT), the VR that puts VOUT at vout"""
        return np.interp(vout, self.vout, self.vr)

    def gain(self, vout):
        """dVOUT/dVR at VOUT = vout"""
        return slope(self.vr, self.vout, float(self.drive(vout)), 0.02)


class Rank:
    """the rank stage's current into VR: J(u, VR) = I_SUM(VR) - 3 I_B(u, VR) with the three gates at VR + u"""

    def __init__(self, vr, u, current):
        self.vr = rising(vr, "rank: VR")
        self.u = rising(u, "rank: u")
        self.current = np.asarray(current, dtype=float)
        if self.current.shape != (len(self.vr), len(self.u)):
            raise ValueError("rank: the table is not one row of u for each VR")
        # with every gate far above VR every XMB is off, so VR takes all of I_SUM; a fall of a millionth of
        # I_SUM (0.8 pA, below ngspice's current tolerance of 1 pA) is the solver's, not the stage's
        self.isum = self.current[:, -1]
        if np.any(self.isum <= 0) or np.any(np.diff(self.current, axis=1) < -1e-6 * np.max(self.isum)):
            raise ValueError("rank: J must rise with u to a positive I_SUM")

    @classmethod
    def from_table(cls, path):
        """a nested DC sweep, u inner (the scale) and VR outer"""
        table = read_table(path, ["v-sweep", "v(vr)", "i(vr)"])
        u, vr, current = table["v-sweep"], table["v(vr)"], table["i(vr)"]
        starts = np.nonzero(np.diff(u) < 0)[0] + 1
        blocks = np.split(np.arange(len(u)), starts)
        if len(blocks) < 2 or len({len(block) for block in blocks}) != 1:
            raise ValueError(f"{path}: not one sweep of u for each VR")
        grid = u[blocks[0]]
        for block in blocks:
            if np.any(np.abs(u[block] - grid) > 1e-9) or np.ptp(vr[block]) > 1e-9:
                raise ValueError(f"{path}: not one sweep of u for each VR")
        return cls([vr[block[0]] for block in blocks], grid, [current[block] for block in blocks])

    def sum_current(self, vr):
        """I_SUM(VR)"""
        return float(np.interp(vr, self.vr, self.isum))

    def share(self, u, vr):
        """I_B(u, VR) = (I_SUM - J) / 3, the part of its pair's tail that XMB takes from VR"""
        row = between((self.isum[:, None] - self.current) / 3, self.vr, vr)
        return np.interp(u, self.u, row)

    def into_vr(self, us, vr):
        """the net current into VR, I_SUM - sum of I_B(u_k), with the gates at VR + u_k"""
        return self.sum_current(vr) - float(np.sum(self.share(np.asarray(us, dtype=float), vr)))

    def median_distance(self, vr, below=-0.25, above=0.25):
        """u of the median pair with the others at below and above: where the stage balances"""
        residual = [self.into_vr([below, u, above], vr) for u in self.u]
        found = root(self.u, residual)
        if found is None:
            raise ValueError(f"rank: no balance at VR = {vr:g} V")
        return found

    def output(self, gates, guess):
        """VR that the stage settles at with its gates at V1 to V3 (VR free), by bisection from guess"""
        gates = np.asarray(gates, dtype=float)
        low, high = guess - 0.3, guess + 0.3
        f_low, f_high = self.into_vr(gates - low, low), self.into_vr(gates - high, high)
        if f_low * f_high > 0:
            raise ValueError("rank: no VR balances the gates near the guess")
        for _ in range(60):
            mid = (low + high) / 2
            f_mid = self.into_vr(gates - mid, mid)
            if f_mid * f_low > 0:
                low, f_low = mid, f_mid
            else:
                high = mid
        return (low + high) / 2


class Preamp:
    """the preamplifier's output current I_p(vd, u) at each output level L, VR held at F^-1(L)"""

    def __init__(self, levels, vr, vd, u, current):
        self.levels = rising(levels, "preamp: levels")
        self.vr = np.asarray(vr, dtype=float)
        self.vd = rising(vd, "preamp: vd")
        self.u = rising(u, "preamp: u")
        self.current = np.asarray(current, dtype=float)
        if self.current.shape != (len(self.levels), len(self.vd), len(self.u)):
            raise ValueError("preamp: the table is not one current for each level, vd and u")
        # more input drives more current into the output, and a higher output takes more from it; where the
        # input pair is switched the current is flat, and a step of a millionth of the largest current (about
        # 3 pA, ngspice's current tolerance is 1 pA) is the solver's
        noise = 1e-6 * np.max(np.abs(self.current))
        if np.any(np.diff(self.current, axis=1) < -noise):
            raise ValueError("preamp: the output current must rise with vd")
        if np.any(np.diff(self.current, axis=2) > noise):
            raise ValueError("preamp: the output current must fall as the output rises")
        if np.any(self.current[:, 0, :].min(axis=1) >= 0) or np.any(self.current[:, -1, :].max(axis=1) <= 0):
            raise ValueError("preamp: the u range does not reach both clamps")
        self._dense = None

    @classmethod
    def from_tables(cls, levels):
        """levels: (L, VR, [table of each vd]), each table a DC sweep of VK with v(inp), v(inn) and i(vk)"""
        currents, vds, u = [], None, None
        for level, vr, paths in levels:
            rows, found = [], []
            for path in paths:
                table = read_table(path, ["v-sweep", "v(inp)", "v(inn)", "i(vk)"])
                sweep = rising(table["v-sweep"], str(path)) - vr
                if u is None:
                    u = sweep
                # a sweep from VR - a to VR + b may take a point more or less at another VR: read it on the first grid
                if sweep[0] > u[0] + 1e-4 or sweep[-1] < u[-1] - 1e-4:
                    raise ValueError(f"{path}: the sweep of u is narrower than at the first level")
                if np.any(np.abs(table["v(inn)"] - level) > 1e-6):
                    raise ValueError(f"{path}: INN is not at the level {level:g} V")
                found.append(float(np.mean(table["v(inp)"] - table["v(inn)"])))
                rows.append(np.interp(u, sweep, table["i(vk)"]))
            order = np.argsort(found)
            found = np.asarray(found)[order]
            if vds is None:
                vds = found
            if len(found) != len(vds) or np.any(np.abs(found - vds) > 1e-7):
                raise ValueError(f"level {level:g} V: another vd grid")
            currents.append(np.asarray(rows)[order])
        return cls([entry[0] for entry in levels], [entry[1] for entry in levels], vds, u, currents)

    def _level(self, level):
        return weights(self.levels, level)

    def currents(self, vd, u, level):
        """I_p(vd, u) of several outputs at one level, as current_at gives each"""
        k, w = self._level(level)
        total = (1 - w) * on_grid(self.current[k], self.vd, self.u, vd, u)
        if w:
            total = total + w * on_grid(self.current[k + 1], self.vd, self.u, vd, u)
        return total

    def tail_current(self, u, level):
        """half the swing of the output current from one end of vd to the other: the tail's current, which
        either side of the input pair takes whole"""
        return float(self.currents(self.vd[-1], u, level) - self.currents(self.vd[0], u, level)) / 2

    def current_at(self, vd, u, level):
        """I_p(vd, u) at the output level, linear between the table's points"""
        k, w = self._level(level)
        total = 0.0
        for index, weight in ((k, 1 - w), (k + 1, w)):
            if weight:
                total += weight * float(np.interp(vd, self.vd, between(self.current[index].T, self.u, u)))
        return total

    def needed(self, u, level):
        """vd*(u), the input difference at which the output current is zero with the output at VR + u"""
        k, w = self._level(level)
        total = 0.0
        for index, weight in ((k, 1 - w), (k + 1, w)):
            if weight:
                value = root(self.vd, between(self.current[index].T, self.u, u))
                if value is None:
                    raise ValueError(f"preamp: u = {u:g} V lies beyond a clamp")
                total += weight * value
        return total

    def settled_at(self, vd, level):
        """U(vd), the output's distance from VR where the current is zero: at a clamp for a large |vd|"""
        k, w = self._level(level)
        total = 0.0
        for index, weight in ((k, 1 - w), (k + 1, w)):
            if weight:
                value = root(self.u, between(self.current[index], self.vd, vd))
                if value is None:
                    raise ValueError(f"preamp: vd = {vd:g} V drives the output past the table")
                total += weight * value
        return total

    def dense(self, points=4001):
        """U(vd) of every level on a dense grid of vd, for solving many input sets at once"""
        if self._dense is None:
            grid = np.sinh(np.linspace(np.arcsinh(self.vd[0] / 1e-4), np.arcsinh(self.vd[-1] / 1e-4), points)) * 1e-4
            grid = np.clip(grid, self.vd[0], self.vd[-1])
            table = np.array([[self.settled_at(vd, level) for vd in grid] for level in self.levels])
            self._dense = grid, table
        return self._dense


class MirrorGate:
    """the lower clamp's mirror gate CD: the current D(V) that its diode feeds into CD and the current M(V) that
    the mirror puts into the output, against the gate's level V (from a current drawn from CD with the clamp
    pair's CD half off), and the level V*(u) that CD settles at with the output at VR + u, at each output level"""

    def __init__(self, drawn, gate, output, levels, u, settled):
        drawn, gate, output = (np.asarray(values, dtype=float) for values in (drawn, gate, output))
        if not len(drawn) == len(gate) == len(output) or len(drawn) < 4 or drawn[0] != 0:
            raise ValueError("mirror gate: the law needs four points or more from no current drawn")
        if np.any(np.diff(drawn) <= 0) or np.any(np.diff(gate) >= 0):
            raise ValueError("mirror gate: CD must fall as more current is drawn from it")
        mirror = output[1:] - output[0]
        if np.any(mirror <= 0):
            raise ValueError("mirror gate: the mirror must put more current into the output as CD falls")
        # rising in V: the diode's current falls
        self.gate = gate[1:][::-1]
        self.log_diode = np.log(drawn[1:])[::-1]
        self.ratio = (mirror / drawn[1:])[::-1]
        low = self.log_diode <= self.log_diode[-1] + math.log(4)
        self.top_slope = np.polyfit(self.gate[low], self.log_diode[low], 1)[0] if np.count_nonzero(low) > 2 \
            else (self.log_diode[-1] - self.log_diode[-2]) / (self.gate[-1] - self.gate[-2])
        self.bottom_slope = (self.log_diode[1] - self.log_diode[0]) / (self.gate[1] - self.gate[0])
        self.levels = rising(levels, "mirror gate: levels")
        self.u = rising(u, "mirror gate: u")
        self.settled = np.asarray(settled, dtype=float)
        if self.settled.shape != (len(self.levels), len(self.u)):
            raise ValueError("mirror gate: not one settled level for each output level and u")
        # CD rises as the output leaves the clamp; near VDD it hangs on femtoamperes, where the solver leaves
        # steps back of a few tenths of a millivolt
        if np.any(np.diff(self.settled, axis=1) < -1e-3):
            raise ValueError("mirror gate: the settled CD must rise with u")

    @classmethod
    def from_tables(cls, law, levels):
        """law: the table of CD and the output current against the current drawn from CD; levels: (L, VR, table
        of CD against the output VK) at each output level"""
        table = read_table(law, ["i-sweep", "cd", "i(vk)"])
        sweeps = []
        for level, vr, path in levels:
            sweep = read_table(path, ["v-sweep", "cd"])
            sweeps.append((str(path), rising(sweep["v-sweep"], str(path)) - vr, sweep["cd"]))
        grid, rows = on_first_grid(sweeps, 1e-4)
        return cls(table["i-sweep"], table["cd"], table["i(vk)"], [entry[0] for entry in levels], grid, rows)

    def diode(self, v):
        """D(V), exponential beyond the law's ends"""
        v = np.asarray(v, dtype=float)
        inside = np.interp(v, self.gate, self.log_diode)
        above = self.log_diode[-1] + self.top_slope * (v - self.gate[-1])
        below = self.log_diode[0] + self.bottom_slope * (v - self.gate[0])
        return np.exp(np.where(v > self.gate[-1], above, np.where(v < self.gate[0], below, inside)))

    def mirror(self, v):
        """M(V), the diode's current times the mirror's ratio, held beyond the law's ends"""
        return np.interp(v, self.gate, self.ratio) * self.diode(v)

    def settled_at(self, u, level):
        k, w = weights(self.levels, level)
        return (1 - w) * np.interp(u, self.u, self.settled[k]) + w * np.interp(u, self.u, self.settled[k + 1])


class Tail:
    """the input pair's tail T: the level T*(vd) at which the pair takes the whole tail current, at each output
    level (INN at L, INP at L + vd), and the pair's slope n U_T: with one half off T* lies n U_T ln 2 above
    its level with both halves at vd = 0. The pair takes exp((T - T*) / n U_T) of the tail current"""

    def __init__(self, levels, vd, settled):
        self.levels = rising(levels, "tail: levels")
        self.vd = rising(vd, "tail: vd")
        self.settled = np.asarray(settled, dtype=float)
        if self.settled.shape != (len(self.levels), len(self.vd)):
            raise ValueError("tail: not one settled level for each output level and vd")
        if not self.vd[0] < 0 < self.vd[-1]:
            raise ValueError("tail: the sweep of vd does not span zero")
        middle = np.array([np.interp(0.0, self.vd, row) for row in self.settled])
        self.slope = (self.settled[:, -1] - middle) / math.log(2)
        if np.any(self.slope <= 0):
            raise ValueError("tail: T* does not rise as INP leaves the pair to INN")

    @classmethod
    def from_tables(cls, levels):
        """levels: (L, table of T against INP with INN at L) at each output level"""
        sweeps = []
        for level, path in levels:
            sweep = read_table(path, ["v-sweep", "v(tp1)"])
            sweeps.append((str(path), rising(sweep["v-sweep"], str(path)) - level, sweep["v(tp1)"] - level))
        grid, rows = on_first_grid(sweeps, 1e-6)
        return cls([entry[0] for entry in levels], grid, rows)

    def settled_at(self, vd, level):
        k, w = weights(self.levels, level)
        relative = (1 - w) * np.interp(vd, self.vd, self.settled[k]) + w * np.interp(vd, self.vd, self.settled[k + 1])
        return level + relative

    def slope_at(self, level):
        k, w = weights(self.levels, level)
        return (1 - w) * self.slope[k] + w * self.slope[k + 1]

    def share(self, tail, vd, level):
        """the part of the tail current that the pair takes with the tail at T, up to e^40 times the whole"""
        return np.exp(np.minimum((np.asarray(tail) - self.settled_at(vd, level)) / self.slope_at(level), 40.0))


# the loop

def residual(inputs, vout, preamp, rank, follower):
    """the net current into VR when VOUT = vout: each preamplifier puts its output at VR + U(V_IN,k - VOUT),
    and VR = F^-1(VOUT); zero where the loop settles, positive where VOUT is too high"""
    vr = float(follower.drive(vout))
    us = [preamp.settled_at(vin - vout, vout) for vin in inputs]
    return -rank.into_vr(us, vr)


def solve(inputs, preamp, rank, follower, span=0.3):
    """VOUT at which the loop settles, by bisection between the inputs' ends widened by span"""
    low, high = min(inputs) - span, max(inputs) + span
    f_low, f_high = residual(inputs, low, preamp, rank, follower), residual(inputs, high, preamp, rank, follower)
    if not (f_low < 0 < f_high):
        raise ValueError(f"no settled VOUT between {low:g} V and {high:g} V")
    for _ in range(60):
        mid = (low + high) / 2
        if residual(inputs, mid, preamp, rank, follower) > 0:
            high = mid
        else:
            low = mid
    return (low + high) / 2


def median(inputs):
    return sorted(inputs)[1]


def static_error(inputs, preamp, rank, follower):
    """e = VOUT - median of the inputs, at the loop's settled point"""
    return solve(inputs, preamp, rank, follower) - median(inputs)


def static_errors(triples, preamp, rank, follower, span=0.3):
    """static_error of many input sets at once (rows of three inputs), bisected together on U(vd) of a dense grid"""
    triples = np.asarray(triples, dtype=float)
    grid, table = preamp.dense()
    low, high = triples.min(axis=1) - span, triples.max(axis=1) + span

    def settled(vd, level):
        position = np.clip(np.interp(level, preamp.levels, np.arange(len(preamp.levels))), 0, len(preamp.levels) - 1)
        k = np.minimum(position.astype(int), len(preamp.levels) - 2)
        w = position - k
        # rows of U at level k and k + 1, interpolated in vd, then in level
        lower = np.empty_like(vd)
        upper = np.empty_like(vd)
        for index in np.unique(k):
            pick = k == index
            lower[pick] = np.interp(vd[pick], grid, table[index])
            upper[pick] = np.interp(vd[pick], grid, table[index + 1])
        return (1 - w) * lower + w * upper

    def current(vout):
        vr = follower.drive(vout)
        total = np.zeros_like(vout)
        for k in range(3):
            total += shares(settled(triples[:, k] - vout, vout), vr)
        isum = np.interp(vr, rank.vr, rank.isum)
        return total - isum

    def shares(u, vr):
        position = np.clip(np.interp(vr, rank.vr, np.arange(len(rank.vr))), 0, len(rank.vr) - 1)
        k = np.minimum(position.astype(int), len(rank.vr) - 2)
        w = position - k
        result = np.empty_like(u)
        for index in np.unique(k):
            pick = k == index
            first = np.interp(u[pick], rank.u, (rank.isum[index] - rank.current[index]) / 3)
            second = np.interp(u[pick], rank.u, (rank.isum[index + 1] - rank.current[index + 1]) / 3)
            result[pick] = (1 - w[pick]) * first + w[pick] * second
        return result

    if np.any(current(low) >= 0) or np.any(current(high) <= 0):
        raise ValueError("an input set with no settled VOUT within the span")
    for _ in range(50):
        mid = (low + high) / 2
        above = current(mid) > 0
        high = np.where(above, mid, high)
        low = np.where(above, low, mid)
    return (low + high) / 2 - np.median(triples, axis=1)


# agreement

def worst(values):
    """the largest magnitude among the values"""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(abs(value) for value in values)


def agreement(predicted, measured):
    """the largest |e_model - e_transistors| over the input sets, which both must name alike"""
    if set(predicted) != set(measured) or not predicted:
        raise ValueError("the model and the transistors must cover the same input sets")
    return worst(predicted[name] - measured[name] for name in predicted)


BAR = 0.1


def beats_null(agreement_value, null_value, swapped_value, bar=BAR):
    """the model's bar: its disagreement with the transistors is at most a tenth of the null model's, which
    the null model and a model with its error's sign swapped (disagreement about twice the null's) both miss"""
    limit = bar * null_value
    return agreement_value <= limit < min(null_value, swapped_value)


def null_errors(sets):
    """the null model: VOUT is the median of the inputs, so its error is zero everywhere"""
    return {name: 0.0 for name in sets}


# offset

def offset_sigma(groups):
    """sigma = sqrt(sum of sigma_g^2) over the device groups, whose mismatch is independent"""
    return math.sqrt(sum(sigma ** 2 for sigma in groups.values()))


def sigma(values):
    """the sample standard deviation"""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise ValueError("fewer than two samples")
    return float(np.std(values, ddof=1))


def offset_draws(groups, count, seed):
    """count draws of the offset, each the sum of one normal draw for each group's sigma"""
    generator = np.random.default_rng(seed)
    return sum(generator.normal(0.0, value, count) for value in groups.values())


# noise

def loop_response(gm_inp, gm_inn, admittance, reference, rank_gain, follower_gain):
    """VOUT per unit of each noise source: the preamplifier's input-referred noise, the rank stage's noise
    at VR, the follower's noise at VOUT. At the preamplifier's output
        Y_out V_k - Y_r VR + G_m,inn VOUT = G_m,inp (V_IN + v_p)
    where Y_r is the clamps' current into V_k per volt of VR; then VR = G_r V_k + v_r and VOUT = F VR + v_f."""
    matrix = np.array([[admittance, -reference, gm_inn], [-rank_gain, 1, 0], [0, -follower_gain, 1]], dtype=complex)
    inverse = np.linalg.inv(matrix)
    return inverse[2, 0] * gm_inp, inverse[2, 1], inverse[2, 2]


def output_density(sources, responses):
    """v_n,out = sqrt(sum |H_s|^2 v_s^2) over uncorrelated sources"""
    return math.sqrt(sum(abs(h) ** 2 * v ** 2 for v, h in zip(sources, responses)))


def integrated_noise(frequency, density, low=1.0, high=1e6):
    """v_n = sqrt(integral of v_n,out^2 df from f_low to f_high), trapezoids of the density squared
    between the points, cut at the band's edges"""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise ValueError(f"{len(frequency)} frequencies against {len(density)} densities")
    if any(f2 <= f1 for f1, f2 in zip(frequency, frequency[1:])):
        raise ValueError("frequencies must rise")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ValueError(f"spectrum from {frequency[0]:g} Hz to {frequency[-1]:g} Hz, expected {low:g} Hz to {high:g} Hz")
    power = [d ** 2 for d in density]
    total = 0.0
    for k in range(1, len(frequency)):
        start, stop = max(frequency[k - 1], low), min(frequency[k], high)
        if stop > start:
            rise = (power[k] - power[k - 1]) / (frequency[k] - frequency[k - 1])
            first = power[k - 1] + rise * (start - frequency[k - 1])
            last = power[k - 1] + rise * (stop - frequency[k - 1])
            total += (stop - start) * (first + last) / 2
    return math.sqrt(total)


# hand-over

def pole_time_constant(frequency, response):
    """1 / (2 pi f_p), f_p where the phase of the response first falls through -45 deg, linear in log f between
    the two points around it"""
    frequency = rising(frequency, "pole: frequency")
    if len(response) != len(frequency):
        raise ValueError(f"pole: {len(frequency)} frequencies against {len(response)} values")
    phase = np.unwrap(np.angle(np.asarray(response, dtype=complex)))
    if abs(phase[0]) > np.pi / 8:
        raise ValueError(f"pole: the phase starts at {np.degrees(phase[0]):.1f} deg, not near zero")
    past = np.nonzero(phase <= -np.pi / 4)[0]
    if not len(past):
        raise ValueError("pole: the phase does not fall through -45 deg within the sweep")
    k = past[0] - 1
    share = (phase[k] + np.pi / 4) / (phase[k] - phase[k + 1])
    pole = math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))
    return 1 / (2 * np.pi * pole)


# Dormand and Prince's 5(4) pair
STAGES = (
    (),
    (1 / 5,),
    (3 / 40, 9 / 40),
    (44 / 45, -56 / 15, 32 / 9),
    (19372 / 6561, -25360 / 2187, 64448 / 6561, -212 / 729),
    (9017 / 3168, -355 / 33, 46732 / 5247, 49 / 176, -5103 / 18656),
    (35 / 384, 0, 500 / 1113, 125 / 192, -2187 / 6784, 11 / 84))
ERROR = (71 / 57600, 0, -71 / 16695, 71 / 1920, -17253 / 339200, 22 / 525, -1 / 40)


def integrate(slope_of, state, stop, watch, largest=10e-9, tolerance=2e-6):
    """state from t = 0 to stop, in steps whose local error stays within tolerance (one for each part of the
    state, or one for all) and that are no longer than largest; watch(t, state) is called after each step"""
    t, h = 0.0, largest / 10
    k_first = slope_of(state)
    while t < stop:
        h = min(h, stop - t)
        ks = [k_first]
        for row in STAGES[1:]:
            ks.append(slope_of(state + h * sum(a * k for a, k in zip(row, ks))))
        new = state + h * sum(b * k for b, k in zip(STAGES[-1], ks[:6]))
        error = float(np.max(np.abs(h * sum(e * k for e, k in zip(ERROR, ks))) / tolerance))
        if not math.isfinite(error):
            error = 1e6
        if error <= 1:
            t, state, k_first = t + h, new, ks[-1]
            watch(t, state)
        h = min(largest, h * min(4.0, max(0.2, 0.9 * (error + 1e-12) ** -0.2)))
        if h < 1e-15:
            raise ValueError(f"hand-over: the step fell below a femtosecond at {t:.4g} s")
    return state


def point_at(frequency, at, name):
    """the index of the sweep's point at the frequency at, which must lie within 1 % of it"""
    frequency = rising(frequency, f"{name}: frequency")
    k = int(np.argmin(np.abs(np.log(frequency / at))))
    if abs(frequency[k] / at - 1) > 0.01:
        raise ValueError(f"{name}: no point of the sweep at {at:g} Hz")
    return k, float(frequency[k])


def capacitance(frequency, admittance, at=1e5):
    """C = Im(Y) / (2 pi f) at the point of the sweep at the frequency at"""
    k, f = point_at(frequency, at, "capacitance")
    return float(np.imag(admittance[k]) / (2 * np.pi * f))


def resistance(current, voltage):
    """the least-squares slope of V(I) through a sweep of a current, which must stay straight within 1 %"""
    current = rising(current, "resistance: current")
    voltage = np.asarray(voltage, dtype=float)
    if len(current) < 3 or len(voltage) != len(current):
        raise ValueError("resistance: fewer than three points")
    fit = np.polyfit(current, voltage, 1)
    if np.max(np.abs(np.polyval(fit, current) - voltage)) > 0.01 * np.ptp(voltage):
        raise ValueError("resistance: the voltage is not straight in the current")
    if fit[0] <= 0:
        raise ValueError("resistance: the voltage falls with the current")
    return float(fit[0])


def series_capacitance(frequency, ratio, resistor, at=1e5):
    """C1 of a capacitor from the held node to Z in series with the resistor from Z to ground, from the ratio
    H = V_Z / V_node: H / (1 - H) = j w R C1 well below the pole of Z's own capacitance"""
    k, f = point_at(frequency, at, "series capacitance")
    h = complex(ratio[k])
    return float(np.imag(h / (1 - h)) / (2 * np.pi * f * resistor))


class HandOver:
    """the loop between a step of its inputs and its settling, as an ODE of its nodes. For each preamplifier k,
    with u_k = V_k - VR and vd_k = V_IN,k - VOUT:
        sum_j (C_w delta_kj - C_kj) dV_j/dt = I_k - I_R,k
        I_k = I_p(0, u_k) + I_N,k - Q_k + M(V_CD,k) - M(V*_CD(u_k))
        C_1 dV_C,k/dt = I_R,k = (V_k - V_C,k) / R
        tau_m dQ_k/dt = I_P,k - Q_k
        C_CD dV_CD,k/dt = D(V_CD,k) - D(V*_CD(u_k)) + C_gt dT_k/dt + C_gv dV_k/dt
        C_T dT_k/dt = I_tail - I_P,k - I_N,k + C_a dV_IN,k/dt + C_b dVOUT/dt
    where V_C,k is C1's voltage behind the zero resistor R, C_kj the lanes' couplings, V_CD,k the lower clamp's
    mirror gate (D its diode's current, M the mirror's, V*_CD where CD settles), Q_k the INP half's current as
    the PMOS mirror passes it on, and T_k the input pair's tail. The halves take
        I_P,k, I_N,k = min(s_k (I_tail -/+ dI_k) / 2, I_S),  s_k = exp((T_k - T*(vd_k)) / n U_T)
    with dI_k = I_p(vd_k, u_k) - I_p(0, u_k) from the table, the part of it beyond +/-I_tail added to I_k as
    it is, and I_S the folding sink's current. Then
        C_VR dVR/dt = I_SUM - sum I_B(u_k)
        C_L dVOUT/dt = G_F (F(VR) - VOUT) + C_b sum (dT_k/dt - dVOUT/dt) + C_in sum dV_IN,k/dt
        tau_in dV_IN,k/dt = V_step,k - V_IN,k
    with G_F = C_F / tau_F, C_F the follower's load and C_L that plus the core's VFB net without the pairs'
    gates to their tails. At rest Q_k = I_P,k and s_k = 1, and I_k = I_p(vd_k, u_k), the static model.
    The state is V_1..3, V_C,1..3, V_CD,1..3, T_1..3, Q_1..3, VR, VOUT, V_IN,1..3."""

    OUTPUT, ZERO, GATE, TAIL, MIRROR = (slice(3 * k, 3 * k + 3) for k in range(5))
    VR, VOUT, INPUT = 15, 16, slice(17, 20)

    def __init__(self, parts, dynamics):
        self.preamp, self.rank, self.follower, self.gate, self.tail = (
            parts[key] for key in ("preamp", "rank", "follower", "gate", "tail"))
        self.c_wire, self.c_zero, self.r_zero, self.c_gate = (
            dynamics[key] for key in ("c_wire", "c_zero", "r_zero", "c_gate"))
        self.c_gate_tail, self.c_gate_output = dynamics["c_gate_tail"], dynamics["c_gate_output"]
        self.c_tail, self.c_input, self.c_feedback, self.i_tail = (
            dynamics[key] for key in ("c_tail", "c_tail_input", "c_tail_feedback", "i_tail"))
        self.c_vr, self.tau_input, self.tau_mirror = dynamics["c_vr"], dynamics["tau_input"], dynamics["tau_mirror"]
        self.i_sink = dynamics["i_sink"]
        self.g_follower = dynamics["c_follower"] / dynamics["tau_follower"]
        c_load = dynamics["c_follower"] + dynamics["c_vfb"] - 3 * self.c_feedback
        self.c_output = c_load + 3 * self.c_feedback * (1 - self.c_feedback / self.c_tail)
        self.c_lane_input = dynamics["c_lane_input"]
        # the outputs' lanes side by side: C_w to every held node, less the couplings to the other lanes
        lanes = np.asarray(dynamics["c_lanes"], dtype=float)
        if lanes.shape != (3, 3) or np.any(np.abs(lanes - lanes.T) > 1e-3 * np.max(np.abs(lanes))):
            raise ValueError("hand-over: the lanes' couplings are not a symmetric three by three")
        self.lanes = np.linalg.inv(self.c_wire * np.eye(3) - (lanes - np.diag(np.diag(lanes))))

    def level(self, vout):
        return float(np.clip(vout, self.preamp.levels[0], self.preamp.levels[-1]))

    def settled(self, inputs):
        """the loop's state settled at the inputs"""
        vout = solve(inputs, self.preamp, self.rank, self.follower)
        vr = float(self.follower.drive(vout))
        level = self.level(vout)
        vk = np.array([vr + self.preamp.settled_at(v - vout, vout) for v in inputs])
        vd = np.asarray(inputs, dtype=float) - vout
        state = np.zeros(20)
        state[self.OUTPUT] = state[self.ZERO] = vk
        state[self.GATE] = self.gate.settled_at(vk - vr, level)
        state[self.TAIL] = self.tail.settled_at(vd, level)
        state[self.VR], state[self.VOUT], state[self.INPUT] = vr, vout, inputs
        state[self.MIRROR] = self.pair(state)[0]
        return state

    def pair(self, state):
        """the currents of the input pair's INP and INN halves, s (I_tail -/+ dI) / 2 with dI = I_p(vd, u) -
        I_p(0, u) from the table, each at most its folding sink's current; the part of dI beyond +/-I_tail (the
        output's own conductance) is not the pair's and comes third"""
        vk, tk, vr, vout, vin = (state[self.OUTPUT], state[self.TAIL], state[self.VR], state[self.VOUT],
                                 state[self.INPUT])
        level = self.level(vout)
        u, vd = vk - vr, vin - vout
        difference = self.preamp.currents(vd, u, level) - self.preamp.currents(np.zeros(3), u, level)
        paired = np.clip(difference, -self.i_tail, self.i_tail)
        share = self.tail.share(tk, vd, level)
        return (np.minimum(share * (self.i_tail - paired) / 2, self.i_sink),
                np.minimum(share * (self.i_tail + paired) / 2, self.i_sink), difference - paired)

    def output_current(self, state, pair=None):
        """the current into each V_k: I_p(0, u) and the INN half's current, less the INP half's as the
        mirror passes it on (Q), and the lower clamp's mirror away from its settled current"""
        vk, cd, vr, vout = state[self.OUTPUT], state[self.GATE], state[self.VR], state[self.VOUT]
        level = self.level(vout)
        u = vk - vr
        settled = self.gate.settled_at(u, level)
        _, inn, rest = pair or self.pair(state)
        return (self.preamp.currents(np.zeros(3), u, level) + rest + inn - state[self.MIRROR]
                + self.gate.mirror(cd) - self.gate.mirror(settled))

    def slope(self, state, drive):
        """d state / dt with the inputs heading for drive"""
        vk, vc, cd, tk, vr, vout, vin = (state[self.OUTPUT], state[self.ZERO], state[self.GATE], state[self.TAIL],
                                         state[self.VR], state[self.VOUT], state[self.INPUT])
        level = self.level(vout)
        u, vd = vk - vr, vin - vout
        dvin = (np.asarray(drive) - vin) / self.tau_input
        through = (vk - vc) / self.r_zero
        settled = self.gate.settled_at(u, level)
        pair = self.pair(state)
        charge = self.i_tail - pair[0] - pair[1] + self.c_input * dvin
        dvout = (self.g_follower * (float(self.follower.output(vr)) - vout) + self.c_lane_input * float(np.sum(dvin))
                 + self.c_feedback / self.c_tail * float(np.sum(charge))) / self.c_output
        rates = np.zeros(20)
        rates[self.OUTPUT] = self.lanes @ (self.output_current(state, pair) - through)
        rates[self.ZERO] = through / self.c_zero
        rates[self.TAIL] = (charge + self.c_feedback * dvout) / self.c_tail
        rates[self.GATE] = (self.gate.diode(cd) - self.gate.diode(settled) + self.c_gate_tail * rates[self.TAIL]
                            + self.c_gate_output * rates[self.OUTPUT]) / self.c_gate
        rates[self.MIRROR] = (pair[0] - state[self.MIRROR]) / self.tau_mirror
        rates[self.VR] = self.rank.into_vr(u, vr) / self.c_vr
        rates[self.VOUT], rates[self.INPUT] = dvout, dvin
        return rates

    def time(self, before, after, band=2e-3, stop=30e-6, largest=10e-9):
        """time from the step of the inputs (before to after, three each) to the last return of VOUT into the
        band around the new median, linear between steps; still outside at the window's end, stop, takes the
        window, as in the settle bench"""
        state = self.settled(before)
        target = median(after)
        drive = np.asarray(after, dtype=float)
        error = abs(state[self.VOUT] - target)
        track = {"t": 0.0, "error": error, "last": 0.0}

        def watch(t, s):
            error = abs(s[self.VOUT] - target)
            if track["error"] > band >= error:
                t_before, e_before = track["t"], track["error"]
                track["last"] = t_before + (t - t_before) * (e_before - band) / (e_before - error)
            track.update(t=t, error=error)

        # 2 uV on each node, 0.1 nA on each Q
        tolerance = np.full(len(state), 2e-6)
        tolerance[self.MIRROR] = 1e-10
        integrate(lambda s: self.slope(s, drive), state, stop, watch, largest, tolerance)
        return stop if track["error"] > band else track["last"]


def folding_sink(driven, output, i_tail):
    """the folding sink's current from the output current against a current driven into the tail with the
    INP half taking the tail: the output falls one for one until that half takes its whole sink, I_tail below
    the sink, and then holds"""
    driven = rising(driven, "folding sink: current")
    output = np.asarray(output, dtype=float)
    if len(output) != len(driven):
        raise ValueError("folding sink: a current for each point of the sweep")
    k = int(np.argmin(output))
    if k == len(output) - 1:
        raise ValueError("folding sink: the output current still falls at the sweep's end")
    if slope(driven[:k + 1], output[:k + 1], driven[k // 2], driven[k // 2]) > -0.5:
        raise ValueError("folding sink: the output current does not follow the current driven into the tail")
    return float(i_tail + output[0] - output[k])


def handover(before, after, parts, dynamics, band=2e-3, stop=30e-6, largest=10e-9):
    """HandOver(parts, dynamics).time(before, after)"""
    return HandOver(parts, dynamics).time(before, after, band, stop, largest)


# parameter file of a model bench run

def save(path, data):
    Path(path).write_text(json.dumps(data, indent=1))
