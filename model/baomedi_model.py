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

def between(rows, grid, x):
    """the row of a table at x of its first axis, linear between the two rows around x (held at the ends)"""
    k = int(np.clip(np.searchsorted(grid, x) - 1, 0, len(grid) - 2))
    w = min(max((x - grid[k]) / (grid[k + 1] - grid[k]), 0.0), 1.0)
    return (1 - w) * rows[k] + w * rows[k + 1]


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
        k = int(np.clip(np.searchsorted(self.levels, level) - 1, 0, len(self.levels) - 2))
        w = float(np.clip((level - self.levels[k]) / (self.levels[k + 1] - self.levels[k]), 0, 1))
        return k, w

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

def handover(before, after, preamp, rank, follower, dynamics, band=2e-3, stop=30e-6, step=5e-9):
    """time from the step of the inputs (before to after, three each) to the last exit of VOUT from the band
    around the new median (the window, stop, if VOUT is outside at its end), integrating
        C_out dV_k/dt = I_p(V_IN,k - VOUT, V_k - VR)
        C_VR dVR/dt = I_SUM - sum I_B(V_k - VR)
        tau_F dVOUT/dt = F(VR) - VOUT
        tau_in dV_IN,k/dt = V_step,k - V_IN,k
    from the loop's settled state before the step"""
    c_out, c_vr, tau_f, tau_in = (dynamics[key] for key in ("c_out", "c_vr", "tau_follower", "tau_input"))
    vout = solve(before, preamp, rank, follower)
    vr = float(follower.drive(vout))
    state = np.array([vr + preamp.settled_at(v - vout, vout) for v in before] + [vr, vout] + list(before))
    target = median(after)
    drive = np.asarray(after, dtype=float)

    def slope_of(s):
        vk, vr_now, vout_now, vin = s[:3], s[3], s[4], s[5:]
        level = float(np.clip(vout_now, preamp.levels[0], preamp.levels[-1]))
        dk = [preamp.current_at(vin[k] - vout_now, vk[k] - vr_now, level) / c_out for k in range(3)]
        dr = rank.into_vr(vk - vr_now, vr_now) / c_vr
        do = (float(follower.output(vr_now)) - vout_now) / tau_f
        return np.array(dk + [dr, do] + list((drive - vin) / tau_in))

    # a case still outside the band at the window's end takes the window, as in the settle bench
    last_out, t = 0.0, 0.0
    while t < stop:
        k1 = slope_of(state)
        k2 = slope_of(state + step / 2 * k1)
        k3 = slope_of(state + step / 2 * k2)
        k4 = slope_of(state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        t += step
        if abs(state[4] - target) > band:
            last_out = t
    return last_out


# parameter file of a model bench run

def save(path, data):
    Path(path).write_text(json.dumps(data, indent=1))
