#!/usr/bin/env python3
# ==============================================================================
# pump_bench.py                  pump, detector and restore bench at one corner
# ==============================================================================

import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import corner as loop_bench  # noqa: E402
import measure
from measure import pump_post  # noqa: E402
from model.calibration import DAC_FIRST, DAC_UNITS, dac_code, dac_voltage  # noqa: E402
from spice_run import Corner, Session, bits, run_times, simulate  # noqa: E402

# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

SEARCH_GROUP  = 2
OSC_STEP      = 6e-12          # about 55 steps a cycle, within 70 ppm of a 4 ps step
OSC_WINDOW    = (4e-9, 10e-9)  # frequency window of a gain or lock point
SEARCH_WINDOW = (3e-9, 7e-9)   # within 0.02% of the longer window, enough for a band
LOCK_SPAN     = 0.1            # the gain at lock is the slope over this span


def oscillator_point(runs, band, group, vctrl, window=OSC_WINDOW):
    """Frequency at one band, group and vctrl, and the difference of its
    window's halves in ppm."""
    start, stop = window
    name = f"osc_b{band:02d}_g{group}_v{int(round(vctrl * 1000)):04d}_{stop * 1e9:.0f}ns"
    folder = runs.run(band, group, [
        f"alter vctrl dc = {vctrl:.4f}",
        f"alter vout dc = {vctrl:.4f}",
        f"tran {OSC_STEP:.4e} {stop:.4e} 0 {OSC_STEP:.4e}",
        f"wrdata {name}.txt v(outp) v(outn)",
        "destroy all",
    ])
    wave = measure.load_wrdata(folder / f"{name}.txt", ["outp", "outn"])
    edges = measure.crossings(wave["time"], wave["outp"] - wave["outn"], 0.0, "rise")
    edges = edges[edges > start]
    if edges.size < 9:
        raise RuntimeError(f"{name}: {edges.size} oscillator edges after {start * 1e9:.0f} ns")
    whole = (edges.size - 1) / (edges[-1] - edges[0])
    middle = edges.size // 2
    first = middle / (edges[middle] - edges[0])
    second = (edges.size - 1 - middle) / (edges[-1] - edges[middle])
    return whole, 1e6 * (second - first) / whole


def nearest_group(slope_of, target=None):
    """The group whose gain lies nearest target. The gain grows with the
    group, as each adds a varactor unit to vctrl, so the middle groups are
    measured first and an end group only when the target lies beyond them."""
    target = loop_bench.KVCO_TARGET if target is None else target
    middle = loop_bench.GROUPS // 2
    if target < slope_of(middle - 1):
        candidates = [middle - 2, middle - 1] if middle >= 2 else [middle - 1]
    elif target > slope_of(middle):
        candidates = [middle, middle + 1] if middle + 1 < loop_bench.GROUPS else [middle]
    else:
        candidates = [middle - 1, middle]
    return loop_bench.nearest(candidates, slope_of, target)


def lock_estimate(volts, hertz):
    """Lock voltage and gain from the line through two points of f(vctrl)."""
    (v0, v1), (f0, f1) = volts, hertz
    if not v1 > v0:
        raise ValueError(f"points at {v0} and {v1} V are not in order")
    gain = (f1 - f0) / (v1 - v0)
    if not gain > 0:
        raise ValueError(f"the oscillator's gain {gain} between {v0} and {v1} V is not positive")
    return v0 + (loop_bench.F_TARGET - f0) / gain, gain


def lock_pair(vlock):
    """Two points LOCK_SPAN apart around vlock, inside the vctrl range."""
    low, high = loop_bench.VCTRL_RANGE
    centre = min(max(vlock, low + LOCK_SPAN / 2), high - LOCK_SPAN / 2)
    return round(centre - LOCK_SPAN / 2, 3), round(centre + LOCK_SPAN / 2, 3)


def calibrate(corner):
    """Band and group as the calibration picks them, and the lock voltage
    and gain there: the end bands predict the band, the two codes that
    bracket it are compared, the group whose gain lies nearest the target
    is taken, and the two codes are compared again in that group.

    The bench needs the band, the group and the gain at lock only, which a
    window still settling by a few hundred ppm does not move, so the halves'
    difference is reported rather than judged.
    """
    runs = OscillatorRuns(corner)
    try:
        return search_and_fit(runs)
    finally:
        runs.close()


class OscillatorRuns:
    """One ngspice session for each band and group in turn, in which the
    points at each vctrl are altered in, so the kit loads once a session.
    A session closes when the search moves to another band or group."""

    def __init__(self, corner):
        self.corner = corner
        self.session = None
        self.code = None
        self.count = 0

    def run(self, band, group, lines):
        if (band, group) != self.code:
            self.close()
            self.count += 1
            self.code = (band, group)
            self.session = Session(self.corner, f"osc_{self.count:02d}_b{band:02d}_g{group}",
                                   "pump_osc.sp", {
                                       "BAND": " ".join(bits(band, 4)),
                                       "GROUP": " ".join(bits((1 << group) - 1, 3))})
        return self.session.run(lines)

    def close(self):
        if self.session is not None:
            session, self.session, self.code = self.session, None, None
            session.close()


def search_and_fit(runs):
    """The calibration's steps, each point run in its band and group's session."""
    points = {}
    search_volts, gain_volts = loop_bench.preset_volts(runs.corner.vdd)

    def frequency(band, group, vctrl, window=OSC_WINDOW):
        if (band, group, vctrl, window) not in points:
            points[(band, group, vctrl, window)] = oscillator_point(runs, band, group, vctrl,
                                                                    window)
        return points[(band, group, vctrl, window)][0]

    def search(band):
        return frequency(band, SEARCH_GROUP, search_volts, SEARCH_WINDOW)

    codes = loop_bench.bracket(search(0), search(loop_bench.BANDS - 1), loop_bench.F_TARGET)
    codes = loop_bench.straddle(codes, search, loop_bench.F_TARGET)
    searched = loop_bench.nearest(codes, search, loop_bench.F_TARGET)

    low, high = gain_volts
    group = nearest_group(lambda g: (frequency(searched, g, high) - frequency(searched, g, low))
                          / (high - low))

    # As the logic does, the searched band and its neighbour on the target's
    # side are compared again in the chosen group, whose curve can leave the
    # searched band short of the target, and the pair walks a code at a time
    # until it straddles the target.
    def recount(band):
        return frequency(band, group, search_volts, SEARCH_WINDOW)

    start = searched if recount(searched) > loop_bench.F_TARGET else max(searched - 1, 0)
    pair = loop_bench.straddle([b for b in (start, start + 1) if b < loop_bench.BANDS], recount,
                               loop_bench.F_TARGET)
    band = loop_bench.nearest(pair, recount, loop_bench.F_TARGET)

    # The curve bends between the gain points, so the gain at lock comes
    # from two points around the lock voltage that the gain points predict,
    # and from a second pair if the lock lies outside the first.
    slope = (frequency(searched, group, high) - frequency(searched, group, low)) / (high - low)
    if band == searched:
        vlock, _ = lock_estimate((low, high), (frequency(band, group, low),
                                               frequency(band, group, high)))
    else:
        vlock = search_volts + (loop_bench.F_TARGET - recount(band)) / slope
    for _ in range(2):
        volts = lock_pair(vlock)
        hertz = [frequency(band, group, v) for v in volts]
        vlock, gain = lock_estimate(volts, hertz)
        if volts[0] - LOCK_SPAN / 2 <= vlock <= volts[1] + LOCK_SPAN / 2:
            break
    if not loop_bench.VCTRL_RANGE[0] <= vlock <= loop_bench.VCTRL_RANGE[1]:
        raise SystemExit(f"pump_bench.py: the lock voltage {vlock:.3f} V lies outside the vctrl range")
    halves = max(abs(points[(band, group, v, OSC_WINDOW)][1]) for v in volts)
    return band, group, vlock, gain, halves


# ------------------------------------------------------------------------------
# Record and restore timing
# ------------------------------------------------------------------------------

# The logic holds each trial code 24 reference cycles before it clocks the
# comparator for one cycle, and reads q at the edge that ends the clock.
BITS       = 6
T_BIT      = 250e-9     # one trial code and one comparator decision
T_SET      = 240e-9     # comparator clock after the code change
T_HIGH     = 10e-9
T_READ     = 9.5e-9     # q read after the clock rises, before it falls
T_DAC      = 300e-9     # DAC settling after dac_half falls, before the preset closes
T_PRESET   = 2.0e-6
T_AFTER    = 400e-9     # preset released, vctrl settles through R1 and R3
T_HOLD     = 100e-9     # C1 held from the operating point to the first record
T_REHOLD   = 4e-6       # C1 held at the next voltage, while the varactors' bias follows
T_RECORDED = (20e-9, 230e-9)
T_RESTORED = 100e-9     # vctrl averaged over the end of each record
T_EDGE     = 100e-12
RECORD     = BITS * T_BIT + T_DAC + T_PRESET + T_AFTER

# After the records, the DAC alone steps through these codes with the preset
# open and dac_half high, as in a record. vset at the instant that the logic
# would read the comparator is compared with vset at the end of the step, and
# the rising steps from 8 to 32 and from 32 to 48 are the slowest.
PROBE_CODES = (8, 32, 48)
T_PROBE     = 1e-6

# Held voltages as (volts, fraction of a step above the code below it).
# Fractions near one half put the rounding error near its bound.
HELD = ((0.50, 0.45), (0.77, 0.55), (1.03, 0.35), (1.29, 0.6))

def held_voltage(vdd, volts, fraction):
    """A voltage fraction of a step above the code just below volts."""
    code = math.floor(volts * DAC_UNITS / vdd - DAC_FIRST)
    if not 0 <= code < (1 << BITS) - 1:
        raise ValueError(f"{volts} V is outside the DAC's range at {vdd} V")
    return dac_voltage(code, vdd) + fraction * vdd / DAC_UNITS


def record_start(index):
    """Start of record index, when C1 is released and the first trial code
    is applied."""
    return T_HOLD + index * (RECORD + T_REHOLD)


def read_time(index, bit):
    """Instant at which q is read for bit (5 first) of record index."""
    return record_start(index) + (BITS - 1 - bit) * T_BIT + T_SET + T_READ


def probe_step(count, step):
    """Instant at which the DAC step probe applies PROBE_CODES[step], after
    count records."""
    return record_start(count - 1) + RECORD + step * T_PROBE


def run_end(count):
    return probe_step(count, len(PROBE_CODES))


# ------------------------------------------------------------------------------
# Record and restore stimulus and control
# ------------------------------------------------------------------------------

def pwl(levels):
    """PWL text from (time, level) steps: each level holds until the next
    step, which takes T_EDGE."""
    points = [(0.0, levels[0][1])]
    for time_, level in levels[1:]:
        if time_ <= points[-1][0]:
            raise ValueError(f"step at {time_} s is not after {points[-1][0]} s")
        points += [(time_, points[-1][1]), (time_ + T_EDGE, level)]
    return " ".join(f"{t:.6e} {v:.5f}" for t, v in points)


def restore_stimulus(vdd, held):
    """PWL fields of the record and restore run for the held voltages."""
    hold, hold_on = [(0.0, held[0])], [(0.0, vdd)]
    half, preset, clock = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    enable = [(0.0, 0.0)]
    for index, volts in enumerate(held):
        start = record_start(index)
        if index:
            hold.append((start - T_REHOLD, volts))
            hold_on.append((start - T_REHOLD, vdd))
            enable.append((start - T_REHOLD, 0.0))
        hold_on.append((start, 0.0))
        enable.append((start, vdd))
        half += [(start, vdd), (start + BITS * T_BIT, 0.0)]
        closed = start + BITS * T_BIT + T_DAC
        preset += [(closed, vdd), (closed + T_PRESET, 0.0)]
        for step in range(BITS):
            rise = start + step * T_BIT + T_SET
            clock += [(rise, vdd), (rise + T_HIGH, 0.0)]
    half.append((probe_step(len(held), 0), vdd))
    return {
        "HOLD": pwl(hold),
        "HOLD_ON": pwl(hold_on),
        "DEN": pwl(enable),
        "HALF": pwl(half),
        "PRESET": pwl(preset),
        "CMP": pwl(clock),
    }


def restore_control(vdd, held):
    """ngspice control lines that run every record and restore at once."""
    stop = run_end(len(held))
    lines = [
        f"* held at {', '.join(f'{volts:.4f}' for volts in held)} V",
        "save v(cmp_q) v(vctrl) v(vset)",
        f"stop when time = {read_time(0, BITS - 1):.6e}",
        f"tran 1n {stop:.6e} 0 50n",
    ]
    # vectors made before the tran belong to another plot, so codes start here
    lines += [f"let code{index} = 0" for index in range(len(held))]
    for index in range(len(held)):
        for bit in range(BITS - 1, -1, -1):
            lines += [
                "let last = length(time) - 1",
                "let now = time[last]",
                f"echo \"record_read_{index}_{bit}_s = $&now\"",
                "let q = v(cmp_q)[last]",
                f"let keep = q gt {vdd / 2:.4f}",
                f"let code{index} = code{index} + keep*{1 << bit}",
                f"let level = keep*{vdd:.4f}",
                f"alter vc{bit}_s dc = $&level",
            ]
            if bit > 0:
                lines += [f"alter vc{bit - 1}_s dc = {vdd:.4f}",
                          f"stop when time = {read_time(index, bit - 1):.6e}"]
            elif index + 1 < len(held):
                # the next record's first trial code goes in as it starts
                lines += [f"stop when time = {record_start(index + 1):.6e}", "resume",
                          "let last = length(time) - 1",
                          "let now = time[last]",
                          f"echo \"record_start_{index + 1}_s = $&now\""]
                lines += [f"alter vc{b}_s dc = {vdd if b == BITS - 1 else 0.0:.4f}"
                          for b in range(BITS - 1, -1, -1)]
                lines.append(f"stop when time = {read_time(index + 1, BITS - 1):.6e}")
            else:
                lines += probe_control(vdd, len(held))
            lines.append("resume")

    for index, volts in enumerate(held):
        start = record_start(index)
        end = start + RECORD
        lines += [
            f"* record {index}",
            f"let vrec{index} = -1",
            f"let vres{index} = -1",
            f"meas tran vrec{index} avg v(vctrl) from={start + T_RECORDED[0]:.6e} "
            f"to={start + T_RECORDED[1]:.6e}",
            f"meas tran vres{index} avg v(vctrl) from={end - T_RESTORED:.6e} to={end:.6e}",
            f"if vrec{index} lt 0 | vres{index} lt 0",
            f"  echo \"error: a record and restore measure failed at {volts:.4f} V\"",
            "  quit 1",
            "end",
            f"let held{index} = abs(vrec{index} - {volts:.6f}) le 5m",
            f"let error{index} = 1000*(vres{index} - vrec{index})",
            f"echo \"restore_held_{index} = $&held{index}\"",
            f"echo \"restore_code_{index} = $&code{index}\"",
            f"echo \"restore_recorded_{index}_v = $&vrec{index}\"",
            f"echo \"restore_restored_{index}_v = $&vres{index}\"",
            f"echo \"restore_error_{index}_mv = $&error{index}\"",
        ]
    lines += probe_measures(len(held))
    return "\n".join(one_shot_stops(lines))


def one_shot_stops(lines):
    """Each stop as 'time ge', deleted once it has fired. An equality stop
    can be stepped over without firing, and a 'ge' stop that is kept fires
    again at every later point. ngspice numbers each saved vector and each
    stop together from 1 in the order given, and the run pauses at the last
    stop set."""
    out, given, pending = [], 0, None
    for line in lines:
        if line.startswith("save "):
            given += len(line.split()) - 1
        elif line.startswith("stop when time = "):
            line = line.replace(" = ", " ge ", 1)
            given += 1
            pending = given
        out.append(line)
        if (line == "resume" or line.startswith("tran ")) and pending is not None:
            out.append(f"delete {pending}")
            pending = None
    return out


def probe_control(vdd, count):
    """Control lines that apply each code of the DAC step probe at its
    instant, from the last record's last decision on."""
    lines = []
    for step, code in enumerate(PROBE_CODES):
        lines += [f"stop when time = {probe_step(count, step):.6e}", "resume",
                  "let last = length(time) - 1",
                  "let now = time[last]",
                  f"echo \"probe_step_{step}_s = $&now\""]
        lines += [f"alter vc{b}_s dc = {vdd if (code >> b) & 1 else 0.0:.4f}"
                  for b in range(BITS - 1, -1, -1)]
    return lines


def probe_measures(count):
    """Measures of the DAC step probe: vset where the logic would read the
    comparator, less vset at the end of the step."""
    lines = ["* DAC step probe"]
    for step, code in enumerate(PROBE_CODES[1:], start=1):
        start = probe_step(count, step)
        lines += [
            f"let early{step} = -1",
            f"let late{step} = -1",
            f"meas tran early{step} find v(vset) at={start + T_SET + T_READ:.6e}",
            f"meas tran late{step} find v(vset) at={start + T_PROBE - T_EDGE:.6e}",
            f"if early{step} lt 0 | late{step} lt 0",
            f"  echo \"error: a DAC step probe measure failed at code {code}\"",
            "  quit 1",
            "end",
            f"let short{step} = 1000*(early{step} - late{step})",
            f"echo \"dac_step_{code}_mv = $&short{step}\"",
        ]
    return lines


PAST_STOP  = "would set breakpoint in the past"
READ_SLACK = T_EDGE     # a stop on a source's corner can pause one step after it


def planned_reads(count):
    """Every instant at which the record run's control stops, by the name
    under which the deck echoes the time that it reached."""
    plan = {}
    for index in range(count):
        if index:
            plan[f"record_start_{index}_s"] = record_start(index)
        for bit in range(BITS):
            plan[f"record_read_{index}_{bit}_s"] = read_time(index, bit)
    for step in range(len(PROBE_CODES)):
        plan[f"probe_step_{step}_s"] = probe_step(count, step)
    return plan


def check_reads(printed, count, log_text=""):
    """Refuse a record run that did not stop where the control planned.

    ngspice ignores a stop set at a time that the run has already passed,
    with only a warning, and every later read then sees the run's last
    point, so each decision would be made on the wrong waveform.
    """
    if PAST_STOP in log_text:
        raise RuntimeError(f"record run: ngspice ignored a stop ({PAST_STOP}), "
                           "so its later decisions read the wrong instant")
    plan = planned_reads(count)
    missing = [name for name in plan if name not in printed]
    if missing:
        raise RuntimeError(f"record run: no read time for {', '.join(missing)}")
    for name, planned in plan.items():
        reached = float(printed[name])
        if not math.isfinite(reached) or abs(reached - planned) > READ_SLACK:
            raise RuntimeError(f"record run: {name} read at {reached * 1e9:.4f} ns, "
                               f"planned at {planned * 1e9:.4f} ns")


# ------------------------------------------------------------------------------
# Runs of the pump deck
# ------------------------------------------------------------------------------

PARTS = {
    "static": "xcopy vdd mup_s mupb_s mdn_s mdnb_s men_s mout pump_copy",
    "lock": "\n".join([
        "xdet  vdd ref_s div_s en up upb dn dnb detector",
        "xloop vdd en preset up upb dn dnb vset pump_out c1 vctrl hold_v hold_on loop",
        "vset_s vset 0 {vhold} ; the DAC's tap, behind the open preset switches",
    ]),
    "record": "\n".join([
        "xrec  vdd den_s half_s cmp_s c5_s c4_s c3_s c2_s c1_s c0_s vset c1 cmp_q up upb dn dnb"
        " record_path",
        "xloop vdd en preset up upb dn dnb vset pump_out c1 vctrl hold_v hold_on loop",
    ]),
}
RUNS = ("static", "lock", "record")

T_LOCK_HOLD = 40e-9     # C1 held at the DAC tap, as the preset would
T_LOCK_EN   = 45e-9     # pump and detector enabled


def run_fields(run, vdd, vlock, band, group, held=(), tdiv=1e-9, icp=1e-4):
    """Fields of pump.sp for one of its three runs."""
    idle = {key: "0" for key in ("REF", "DIV", "EN", "PRESET", "DEN", "HALF", "CMP")}
    fields = {
        "RUN": RUNS.index(run),
        "PARTS": PARTS[run],
        "VLOCK": f"{vlock:.5f}",
        "VHOLD": f"{dac_voltage(dac_code(vlock, vdd), vdd):.5f}",
        "TDIV": f"{tdiv:.5e}",
        "ICP": f"{icp:.5e}",
        "BAND": " ".join(bits(band, 4)),
        "GROUP": " ".join(bits((1 << group) - 1, 3)),
        "HOLD": "{vhold}",
        "HOLD_ON": "0",
        "RESTORE": "",
        **idle,
    }
    if run == "lock":
        fields.update({
            "REF": f"pulse(0 {vdd:.4f} 0 100p 100p 4.9n 10n)",
            "DIV": f"pulse(0 {vdd:.4f} {{tdiv}} 100p 100p 4.9n 10n)",
            "EN": f"pwl({pwl([(0.0, 0.0), (T_LOCK_EN, vdd)])})",
            "HOLD_ON": f"pwl({pwl([(0.0, vdd), (T_LOCK_HOLD, 0.0)])})",
        })
    elif run == "record":
        fields.update({key: f"pwl({text})" for key, text in restore_stimulus(vdd, held).items()})
        fields["RESTORE"] = restore_control(vdd, held)
    return fields


# ------------------------------------------------------------------------------
# Comparator offset
# ------------------------------------------------------------------------------

OFFSET_LEVELS = (0.4, 0.85, 1.3)
OFFSET_SPAN   = 15e-3      # ramp from -span to +span
OFFSET_STEP   = 0.25e-3    # input change a decision
CLK_START     = 5e-9
CLK_PERIOD    = 20e-9
T_SETTLE      = 100e-9
T_RAMP        = 2 * OFFSET_SPAN / OFFSET_STEP * CLK_PERIOD
T_SEGMENT     = T_SETTLE + T_RAMP + 20e-9


def offset_fields(vdd):
    """Stimulus and measures of the comparator offset deck."""
    inn, ramp, measures = [], [], []
    for segment, level in enumerate(OFFSET_LEVELS):
        start = segment * T_SEGMENT
        ramp_start = start + T_SETTLE
        ramp_end = ramp_start + T_RAMP
        inn += [(start + 1e-9, level), (start + T_SEGMENT, level)]
        ramp += [(start + 1e-9, -OFFSET_SPAN), (ramp_start, -OFFSET_SPAN),
                 (ramp_end, OFFSET_SPAN), (start + T_SEGMENT, OFFSET_SPAN)]
        measures += [
            f"let rise{segment} = -1",
            f"let before{segment} = {vdd:.4f}",
            f"meas tran before{segment} find v(q) at={ramp_start - 10e-9:.6e}",
            f"meas tran rise{segment} when v(q)={vdd / 2:.4f} rise=1 "
            f"from={ramp_start:.6e} to={ramp_end:.6e}",
            f"if before{segment} gt {vdd / 2:.4f} | rise{segment} lt 0",
            f"  echo \"error: comparator offset beyond {OFFSET_SPAN * 1e3:.0f} mV at {level} V\"",
            "  quit 1",
            "end",
            f"echo \"offset_rise_{segment}_s = $&rise{segment}\"",
        ]
    first = [(0.0, OFFSET_LEVELS[0])]
    return {
        "SPAN_MV": f"{OFFSET_SPAN * 1e3:.0f}",
        "STEP_MV": f"{OFFSET_STEP * 1e3:.2f}",
        "HIGH_NS": f"{T_HIGH * 1e9:.0f}",
        "CLK_START": f"{CLK_START:.4e}",
        "CLK_HIGH": f"{T_HIGH - T_EDGE:.4e}",
        "CLK_PERIOD": f"{CLK_PERIOD:.4e}",
        "INN_PWL": " ".join(f"{time:.6e} {value:.4f}" for time, value in first + inn),
        "RAMP_PWL": " ".join(f"{time:.6e} {value:.5f}"
                             for time, value in [(0.0, -OFFSET_SPAN)] + ramp),
        "STOP": f"{len(OFFSET_LEVELS) * T_SEGMENT:.6e}",
        "MEASURES": "\n".join(measures),
    }


def offset_figures(printed):
    """Offset and decision time at each level from the rises of q."""
    figures = {}
    for segment in range(len(OFFSET_LEVELS)):
        ramp_start = segment * T_SEGMENT + T_SETTLE
        offset, delay = pump_post.ramp_decision(
            printed[f"offset_rise_{segment}_s"], ramp_start, T_RAMP, OFFSET_SPAN,
            CLK_START, CLK_PERIOD, T_HIGH)
        figures[f"comparator_offset_{segment}_mv"] = offset * 1e3
        figures[f"comparator_delay_{segment}_ns"] = delay * 1e9
    return figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run(corner):
    started = time.time()
    figures = {}

    # calibration at this corner
    band, group, vlock, kvco, halves = calibrate(corner)
    figures["band"] = band
    figures["group"] = group
    figures["osc_halves_ppm"] = halves
    figures["vlock_v"] = vlock
    figures["kvco_mhz_per_v"] = kvco / 1e6

    # static currents, lock run, and record and restore
    held = [held_voltage(corner.vdd, volts, fraction) for volts, fraction in HELD]
    setting = (corner.vdd, vlock, band, group)
    folder = simulate(corner, "pump_static", "pump.sp", run_fields("static", *setting))
    printed = pump_post.read_figures(folder / "run.log", required=pump_post.STATIC_FIGURES)
    figures.update(printed)

    folder = simulate(corner, "pump_lock", "pump.sp", run_fields(
        "lock", *setting, tdiv=printed["lock_offset_ns"] * 1e-9, icp=printed["icp_ua"] * 1e-6))
    figures.update(pump_post.read_figures(folder / "run.log", required=pump_post.LOCK_FIGURES))
    wave = pump_post.load_lock(folder / "pump_lock.txt")
    figures["ref_spur_dbc"] = pump_post.spur_figure(wave, kvco, pump_post.RIPPLE_START)

    folder = simulate(corner, "pump_restore", "pump.sp", run_fields("record", *setting, held=held))
    steps = [f"dac_step_{code}_mv" for code in PROBE_CODES[1:]]
    printed = pump_post.read_figures(folder / "run.log", required=[
        f"restore_{name}_{i}{unit}" for i in range(len(held))
        for name, unit in (("held", ""), ("code", ""), ("error", "_mv"))] + steps)
    check_reads(printed, len(held), (folder / "run.log").read_text(errors="replace"))
    for name in planned_reads(len(held)):
        printed.pop(name)
    figures.update(printed)
    figures["dac_settle_mv"] = max(abs(printed[name]) for name in steps)

    # A record whose C1 did not hold its voltage measures nothing, so the
    # restore figure is left out and its row reads as not measured.
    unheld = [i for i in range(len(held)) if printed[f"restore_held_{i}"] != 1]
    if unheld:
        for i in unheld:
            figures.pop(f"restore_error_{i}_mv")
        print(f"note: restore_error_mv is not given, C1 did not hold its voltage at record "
              f"{', '.join(str(i) for i in unheld)}")
    else:
        errors = [printed[f"restore_error_{i}_mv"] for i in range(len(held))]
        figures["restore_error_mv"] = pump_post.worst_error(errors)

    # comparator offset, decision time and current on an instance of its own
    folder = simulate(corner, "offset", "pump_offset.sp", offset_fields(corner.vdd))
    printed = pump_post.read_figures(folder / "run.log", required=[
        "comparator_supply_ua", *(f"offset_rise_{i}_s" for i in range(len(OFFSET_LEVELS)))])
    decisions = offset_figures(printed)
    figures.update(decisions)
    figures["comparator_offset_mv"] = pump_post.worst_error(
        decisions[f"comparator_offset_{i}_mv"] for i in range(len(OFFSET_LEVELS)))
    figures["comparator_delay_ns"] = max(
        decisions[f"comparator_delay_{i}_ns"] for i in range(len(OFFSET_LEVELS)))
    figures["comparator_supply_ua"] = printed["comparator_supply_ua"]

    figures.update(run_times(started))
    return figures


def main():
    figures = run(Corner())
    for name, value in figures.items():
        print(pump_post.figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
