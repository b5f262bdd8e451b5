# ==============================================================================
# loop.py                        loop filter, open and closed loop gains
# ==============================================================================

import itertools
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, minimize


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

@dataclass
class Filter:
    """Third-order passive filter with the varactor load on vctrl.

    C2 sits at the pump output (node in), R1 and C1 in series to ground, R3
    from in to vctrl with C3 there. The varactor wells load vctrl through
    their isolation resistors as series branches (r, c), beside a direct
    capacitance c_direct. SI units.
    """
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    c_direct: float = 0.0
    branches: tuple = field(default_factory=tuple)

    def __post_init__(self):
        for name in ("r1", "c1", "c2", "r3", "c3", "c_direct"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value >= 0):
                raise ValueError(f"filter {name} = {value} is not a finite non-negative value")
        if not (self.r1 > 0 and self.c1 > 0):
            raise ValueError("filter needs R1 and C1")
        for r, c in self.branches:
            if not (np.isfinite(r) and np.isfinite(c) and r > 0 and c > 0):
                raise ValueError(f"varactor branch ({r}, {c}) is not positive")

    # ---- nodal description: C dv/dt = -G v + e_in i
    def nodes(self):
        names = ["in", "c1"]
        separate = self.r3 > 0
        if separate:
            names.append("out")
        out = names.index("out") if separate else 0
        for index in range(len(self.branches)):
            names.append(f"well{index}")
        size = len(names)
        g = np.zeros((size, size))
        c = np.zeros(size)

        def conductance(a, b, value):
            g[a, a] += value
            g[b, b] += value
            g[a, b] -= value
            g[b, a] -= value

        conductance(0, 1, 1 / self.r1)
        c[0] += self.c2
        c[1] += self.c1
        if separate:
            conductance(0, out, 1 / self.r3)
        c[out] += self.c3 + self.c_direct
        for index, (r, cap) in enumerate(self.branches):
            node = 3 + index if separate else 2 + index
            conductance(out, node, 1 / r)
            c[node] += cap
        return names, g, c, out

    def impedance(self, s, load=None):
        """Transimpedance from pump current into in to the voltage at vctrl,
        with an optional admittance at vctrl beside the filter's own."""
        names, g, c, out = self.nodes()
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        system = g[None, :, :] + s[:, None, None] * np.diag(c)[None, :, :]
        if load is not None:
            system[:, out, out] += np.asarray(load, dtype=complex)
        drive = np.zeros((s.size, len(names), 1), dtype=complex)
        drive[:, 0, 0] = 1.0
        return np.linalg.solve(system, drive)[:, out, 0]

    def capacitance(self):
        return self.c1 + self.c2 + self.c3 + self.c_direct + sum(c for _, c in self.branches)


# ------------------------------------------------------------------------------
# Loop gains
# ------------------------------------------------------------------------------

def open_loop(f, icp, filt, kvco, n):
    """L(s) = Icp Z(s) Kvco / (N s), Kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * filt.impedance(s) * kvco / (n * s)


def closed_loop(f, icp, filt, kvco, n):
    """H(s) = N L / (1 + L), reference phase to output phase."""
    gain = open_loop(f, icp, filt, kvco, n)
    return n * gain / (1 + gain)


def _normalised_db(f, icp, filt, kvco, n):
    return 20 * np.log10(np.abs(closed_loop(f, icp, filt, kvco, n) / n))


def bandwidth(icp, filt, kvco, n, low=1e3, high=1e9):
    """Closed-loop -3 dB frequency of H/N, above its peak."""
    grid = np.logspace(np.log10(low), np.log10(high), 1200)
    level = _normalised_db(grid, icp, filt, kvco, n) + 10 * np.log10(2)
    below = np.flatnonzero(level < 0)
    if below.size == 0 or below[0] == 0:
        raise ValueError("closed loop has no -3 dB point in the searched range")
    upper = below[0]
    return brentq(lambda x: _normalised_db(x, icp, filt, kvco, n)[0] + 10 * np.log10(2),
                  grid[upper - 1], grid[upper], xtol=1e-3)


def peaking_db(icp, filt, kvco, n, low=1e3, high=1e9):
    """Largest gain of H/N above its DC value of 1, in dB."""
    grid = np.logspace(np.log10(low), np.log10(high), 2400)
    level = _normalised_db(grid, icp, filt, kvco, n)
    return max(0.0, float(level.max()))


# ------------------------------------------------------------------------------
# Varactor load fit
# ------------------------------------------------------------------------------

def fit_load(f, admittance, branches=2):
    """Direct capacitance and series (R, C) branches whose admittance
    s Cd + sum s C / (1 + s R C) matches the measured one at vctrl.

    The time constants are searched on a log grid and the capacitances
    follow by linear least squares for each choice.
    """
    f = np.asarray(f, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if f.size != y.size or f.size < 2 * branches + 2:
        raise ValueError("too few admittance points for the fit")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise ValueError("admittance holds NaN or infinite values")
    s = 2j * np.pi * f
    scale = np.abs(y)
    taus = np.logspace(-10, -4, 37)

    def solve(chosen):
        columns = [s] + [s / (1 + s * tau) for tau in chosen]
        matrix = np.array(columns).T / scale[:, None]
        stacked = np.vstack([matrix.real, matrix.imag])
        target = np.concatenate([(y / scale).real, (y / scale).imag])
        caps, *_ = np.linalg.lstsq(stacked, target, rcond=None)
        residual = np.linalg.norm(stacked @ caps - target)
        return caps, residual

    best = None
    for chosen in itertools.combinations(taus, branches):
        caps, residual = solve(chosen)
        if np.any(caps[1:] <= 0) or caps[0] < 0:
            continue
        if best is None or residual < best[2]:
            best = (chosen, caps, residual)
    if best is None:
        raise ValueError("no positive branch fits the admittance")

    # refine the time constants from the best grid point
    def misfit(logs):
        caps, residual = solve(np.exp(logs))
        return residual if np.all(caps[1:] > 0) and caps[0] >= 0 else np.inf

    refined = minimize(misfit, np.log(best[0]), method="Nelder-Mead",
                       options={"xatol": 1e-4, "fatol": 1e-12, "maxiter": 2000})
    if refined.fun < best[2]:
        chosen = tuple(np.exp(refined.x))
        caps, residual = solve(chosen)
        best = (chosen, caps, residual)
    chosen, caps, residual = best
    fitted = tuple((tau / c, c) for tau, c in zip(chosen, caps[1:]))
    return float(caps[0]), fitted, float(residual / np.sqrt(2 * f.size))
