# ==============================================================================
# stepping.py                    loop stepped one reference cycle at a time
# ==============================================================================

from dataclasses import dataclass

import numpy as np


# ------------------------------------------------------------------------------
# Exact filter advance
# ------------------------------------------------------------------------------

def _phi1(z):
    small = np.abs(z) < 1e-4
    safe = np.where(small, 1.0, z)
    return np.where(small, 1 + z / 2 + z * z / 6, np.expm1(safe) / safe)


def _phi2(z):
    small = np.abs(z) < 1e-3
    safe = np.where(small, 1.0, z)
    return np.where(small, 0.5 + z / 6 + z * z / 24, (np.expm1(safe) - safe) / (safe * safe))


class Modes:
    """The filter in modal form, so that a constant current over any
    interval advances it exactly: q' = exp(lambda t) q + t phi1(lambda t) b i."""

    def __init__(self, filt):
        names, g, c, out = filt.nodes()
        if np.any(c <= 0):
            raise ValueError("every filter node needs a capacitance to step it in time")
        root = 1 / np.sqrt(c)
        symmetric = root[:, None] * g * root[None, :]
        mu, u = np.linalg.eigh(symmetric)
        self.rate = -mu
        self.rate[np.abs(self.rate) < 1e-9 * np.abs(self.rate).max()] = 0.0
        self.to_nodes = root[:, None] * u
        self.from_nodes = u.T * np.sqrt(c)[None, :]
        self.b = self.from_nodes[:, 0] / c[0]
        self.names = names
        self.out = out
        self.c1 = names.index("c1")

    def modal(self, volts):
        return np.asarray(volts, dtype=float) @ self.from_nodes.T

    def node(self, q, index):
        return q @ self.to_nodes[index]

    def advance(self, q, dt, current):
        """State after dt at a constant current, and the integral of vctrl."""
        z = self.rate[None, :] * dt[:, None]
        p1 = _phi1(z)
        drive = self.b[None, :] * current[:, None]
        after = np.exp(z) * q + dt[:, None] * p1 * drive
        row = self.to_nodes[self.out]
        integral = (dt[:, None] * p1 * q + (dt * dt)[:, None] * _phi2(z) * drive) @ row
        return after, integral

    def vctrl_at(self, q, dt, current):
        z = self.rate[None, :] * dt[:, None]
        after = np.exp(z) * q + dt[:, None] * _phi1(z) * self.b[None, :] * current[:, None]
        return after @ self.to_nodes[self.out]


# ------------------------------------------------------------------------------
# Loop parts
# ------------------------------------------------------------------------------

@dataclass
class Pump:
    """Pump as the detector drives it, each value per run or shared (SI).

    up flows into the filter, down and bleed out of it; overlap is the time
    both sources stay on after the later edge."""
    up: object
    down: object
    bleed: object
    overlap: object

    def arrays(self, runs):
        return [np.broadcast_to(np.asarray(v, dtype=float), (runs,)).copy()
                for v in (self.up, self.down, self.bleed, self.overlap)]

    def lock_offset(self, period):
        """Divider after reference at which the net charge of a cycle is zero."""
        up, down, bleed, overlap = (np.asarray(v, dtype=float)
                                    for v in (self.up, self.down, self.bleed, self.overlap))
        return (bleed * period - (up - down) * overlap) / up


NEWTON_STEPS = 5
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(4)


class Oscillator:
    """f(vctrl) as a polynomial (numpy order, Hz), linearised about v0 with
    the remainder integrated by Gauss-Legendre over each interval."""

    def __init__(self, coefficients, v0):
        self.coefficients = np.atleast_2d(np.asarray(coefficients, dtype=float))
        self.v0 = np.asarray(v0, dtype=float)
        self.f0 = np.array([np.polyval(c, v) for c, v in
                            zip(self.coefficients, np.atleast_1d(self.v0))])
        self.gain = np.array([np.polyval(np.polyder(c), v) for c, v in
                              zip(self.coefficients, np.atleast_1d(self.v0))])
        self.linear = self.coefficients.shape[1] <= 2

    def frequency(self, v):
        v = np.asarray(v, dtype=float)
        result = np.zeros(np.broadcast_shapes(v.shape, self.coefficients.shape[:1]))
        for column in self.coefficients.T:
            result = result * v + column
        return result

    def remainder(self, v):
        return self.frequency(v) - (self.f0 + self.gain * (v - self.v0))


# ------------------------------------------------------------------------------
# Cycle stepping
# ------------------------------------------------------------------------------

class Loop:
    """Batch of loops with the same filter, stepped cycle by cycle.

    Time runs from each reference edge; theta counts oscillator cycles since
    the last divider edge, so the next divider edge falls when theta reaches
    that cycle's modulus.
    """

    def __init__(self, filt, oscillator, pump, period, runs):
        self.modes = Modes(filt)
        self.oscillator = oscillator
        self.up, self.down, self.bleed, self.overlap = pump.arrays(runs)
        self.period = period
        self.runs = runs

    def _advance(self, q, theta, dt, current):
        after, integral = self.modes.advance(q, dt, current)
        osc = self.oscillator
        theta = theta + osc.f0 * dt + osc.gain * (integral - osc.v0 * dt)
        if not osc.linear:
            nodes = 0.5 * (GAUSS_NODES[None, :] + 1) * dt[:, None]
            extra = np.zeros(self.runs)
            for k in range(GAUSS_NODES.size):
                v = self.modes.vctrl_at(q, nodes[:, k], current)
                extra += 0.5 * dt * GAUSS_WEIGHTS[k] * osc.remainder(v)
            theta = theta + extra
        return after, theta

    def _edge(self, q, theta, target, current, limit):
        """Time from now at which theta reaches target, current held."""
        osc = self.oscillator
        v_now = self.modes.node(q, self.modes.out)
        tau = np.clip((target - theta) / osc.frequency(v_now), 0.0, limit)
        for _ in range(NEWTON_STEPS):
            _, reached = self._advance(q, theta, tau, current)
            slope = osc.frequency(self.modes.vctrl_at(q, tau, current))
            tau = np.clip(tau - (reached - target) / slope, 0.0, limit)
        return tau

    def cycle(self, q, theta, start, modulus):
        """One reference cycle. start is the time of the state before this
        cycle's reference edge (negative, from the last reset); the state
        returned is at the end of this cycle's reset, timed from this
        reference edge. Returns q, theta, end, divider edge."""
        idle = -self.bleed
        span = -start
        q_ref, theta_ref = self._advance(q, theta, span, idle)
        down_first = theta_ref >= modulus

        # ---- reference edge first
        limit = np.full(self.runs, 2 * self.period)
        tau = self._edge(q_ref, theta_ref, modulus, self.up - self.bleed, limit)
        q_next, theta_next = self._advance(q_ref, theta_ref, tau, self.up - self.bleed)
        edge = tau

        # ---- divider edge before the reference edge
        if np.any(down_first):
            early = self._edge(q, theta, modulus, idle, span)
            q_early, theta_early = self._advance(q, theta, early, idle)
            q_early, theta_early = self._advance(q_early, theta_early, span - early,
                                                 -self.down - self.bleed)
            q_next = np.where(down_first[:, None], q_early, q_next)
            theta_next = np.where(down_first, theta_early, theta_next)
            edge = np.where(down_first, early - span, edge)

        later = np.maximum(edge, 0.0)
        q_next, theta_next = self._advance(q_next, theta_next, self.overlap,
                                           self.up - self.down - self.bleed)
        return q_next, theta_next - modulus, later + self.overlap, edge


def run(loop, q, theta, start, moduli, record=None):
    """Step len(moduli) cycles. moduli has shape (cycles,) or (cycles, runs).

    Returns per cycle the divider edge after the reference edge (s), vctrl
    and C1 at the reference edge (V), and theta at the reference edge."""
    moduli = np.asarray(moduli, dtype=float)
    if moduli.ndim == 1:
        moduli = np.repeat(moduli[:, None], loop.runs, axis=1)
    cycles = moduli.shape[0]
    edges = np.empty((cycles, loop.runs))
    vctrl = np.empty((cycles, loop.runs))
    c1 = np.empty((cycles, loop.runs))
    theta_ref = np.empty((cycles, loop.runs))
    modes = loop.modes
    for k in range(cycles):
        span = -start
        q_ref, th_ref = loop._advance(q, theta, span, -loop.bleed)
        vctrl[k] = modes.node(q_ref, modes.out)
        c1[k] = modes.node(q_ref, modes.c1)
        theta_ref[k] = th_ref
        q, theta, end, edge = loop.cycle(q, theta, start, moduli[k])
        edges[k] = edge
        start = end - loop.period
    return {"edge": edges, "vctrl": vctrl, "c1": c1, "theta": theta_ref,
            "q": q, "theta_end": theta, "start": start}
