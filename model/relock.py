# ==============================================================================
# relock.py                      settling and standby relock, cycle by cycle
# ==============================================================================

import itertools

import numpy as np

from model import stepping

F_REF          = 100e6
RESTORE_ERROR  = 15e-3
RESTART_PHASE  = 0.3e-9
STANDBY        = (10e-6, 1e-3, 100e-3)
FREQUENCY_PPM  = 10.0
PHASE_WINDOW   = 20e-12
RELOCK_CYCLES  = 1500
FINAL_CYCLES   = 200


# ------------------------------------------------------------------------------
# Settling from a given state
# ------------------------------------------------------------------------------

def settle(coefficients, vctrl, phase_error, up, down, bleed, overlap, filt, moduli,
           f_ref=F_REF, nodes=None):
    """Step the loop from a given control voltage and phase error.

    coefficients  f(vctrl) in Hz, numpy polynomial order (highest power first)
    vctrl         starting voltage of every filter node (V)
    phase_error   first divider edge after the first reference edge (s),
                  lock offset included
    up, down      pump currents into and out of the filter (A)
    bleed         bleed current out of the filter, always on (A)
    overlap       time both sources stay on after the later edge (s)
    filt          model.loop.Filter, varactor load included
    moduli        modulus of each divider cycle, one a reference cycle
    f_ref         reference frequency (Hz)
    nodes         optional starting voltage of each filter node, in the
                  order of filt.nodes(), in place of vctrl everywhere

    Returns a dict of arrays, one value a reference cycle: time (s, of the
    reference edge), phase (s, divider edge minus reference edge), c1 and
    vctrl (V, at the reference edge).
    """
    moduli = np.asarray(moduli, dtype=float)
    if moduli.ndim != 1 or moduli.size < 2 or not np.all(np.isfinite(moduli)):
        raise ValueError("moduli must be a sequence of at least two finite values")
    if not all(np.isfinite(x) for x in (vctrl, phase_error, up, down, bleed, overlap)):
        raise ValueError("settle needs finite start and pump values")
    if not (up > 0 and down > 0 and bleed >= 0 and overlap >= 0):
        raise ValueError("pump currents must be positive and the overlap not negative")
    oscillator = stepping.Oscillator(coefficients, np.array([vctrl]))
    pump = stepping.Pump(up, down, bleed, overlap)
    loop = stepping.Loop(filt, oscillator, pump, 1 / f_ref, 1)
    size = len(loop.modes.names)
    start = np.full((1, size), vctrl) if nodes is None else np.asarray(nodes, dtype=float)[None, :]
    if start.shape != (1, size):
        raise ValueError(f"nodes must hold {size} voltages")
    q = loop.modes.modal(start)

    # the state starts before the first edge of either clock
    lead = min(phase_error, 0.0) - 0.5e-9
    theta = np.array([moduli[0] - oscillator.frequency(start[:, loop.modes.out])[0] * (phase_error - lead)])
    result = stepping.run(loop, q, theta, np.array([lead]), moduli)
    cycles = moduli.size
    return {
        "time": np.arange(cycles) / f_ref,
        "phase": result["edge"][:, 0],
        "c1": result["c1"][:, 0],
        "vctrl": result["vctrl"][:, 0],
    }


# ------------------------------------------------------------------------------
# Relock from standby codes
# ------------------------------------------------------------------------------

def relock_time(theta, baseline, f_out, period, ratio):
    """Time from the first reference edge after which the output stays
    within FREQUENCY_PPM and PHASE_WINDOW of its final values, from the
    oscillator phase (cycles) at each reference edge, against a run that
    starts in lock with the same moduli."""
    theta = np.asarray(theta, dtype=float)
    baseline = np.asarray(baseline, dtype=float)
    if theta.shape != baseline.shape or theta.size < 2 * FINAL_CYCLES:
        raise ValueError("relock needs matching runs longer than the final window")
    phase = (theta - baseline) / f_out
    ppm = np.diff(theta - baseline) / ratio * 1e6
    phase_final = phase[-FINAL_CYCLES:].mean()
    ppm_final = ppm[-FINAL_CYCLES:].mean()
    outside = (np.abs(phase[1:] - phase_final) > PHASE_WINDOW) | (np.abs(ppm - ppm_final) > FREQUENCY_PPM)
    if np.any(outside[-FINAL_CYCLES:]):
        raise ValueError("the loop has not settled within the run")
    bad = np.flatnonzero(outside)
    return 0.0 if bad.size == 0 else (bad[-1] + 2) * period


def relock(coefficients, vlock, up, down, bleed, overlap, leak, filt, moduli,
           f_ref=F_REF, cycles=RELOCK_CYCLES):
    """Relock after standby, worst over restore error and restart phase of
    both signs and over standby length.

    The preset switches restore C1 and the pump output node (C2) from the
    record, to vlock plus the restore error. vctrl and the varactor wells
    are not preset and start where the disabled pump's leakage (A, into the
    filter) left every node. The divider restarts at the lock offset plus
    the restart phase. Returns (worst time in s, {case: time}).
    """
    moduli = np.asarray(moduli, dtype=float)[:cycles]
    if moduli.size < cycles:
        raise ValueError(f"relock needs {cycles} moduli")
    cases = list(itertools.product((RESTORE_ERROR, -RESTORE_ERROR),
                                   (RESTART_PHASE, -RESTART_PHASE), STANDBY))
    runs = len(cases) + 1
    period = 1 / f_ref
    oscillator = stepping.Oscillator(np.repeat(np.atleast_2d(coefficients), runs, axis=0),
                                     np.full(runs, vlock))
    pump = stepping.Pump(up, down, bleed, overlap)
    loop = stepping.Loop(filt, oscillator, pump, period, runs)
    names = loop.modes.names
    offset = float(pump.lock_offset(period))

    volts = np.full((runs, len(names)), float(vlock))
    phase = np.full(runs, offset)
    total = filt.capacitance()
    for index, (error, restart, standby) in enumerate(cases, start=1):
        droop = leak * standby / total
        for column, name in enumerate(names):
            volts[index, column] = vlock + (error if name in ("in", "c1") else droop)
        phase[index] = offset + restart
    q = loop.modes.modal(volts)
    f_start = oscillator.frequency(volts[:, loop.modes.out])
    lead = min(phase.min(), 0.0) - 0.5e-9
    theta = moduli[0] - f_start * (phase - lead)
    result = stepping.run(loop, q, theta, np.full(runs, lead), moduli)

    ratio = float(np.mean(moduli))
    f_out = ratio * f_ref
    times = {}
    for index, case in enumerate(cases, start=1):
        times[case] = relock_time(result["theta"][:, index], result["theta"][:, 0],
                                  f_out, period, ratio)
    return max(times.values()), times
