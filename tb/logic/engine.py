# ==============================================================================
# engine.py                      event loop closing the logic around the plant
# ==============================================================================

from cocotb.triggers import Timer

from tb.plant import T_REF, group_of

PS = 1e-12

# ------------------------------------------------------------------------------
# Observation word of the harness
# ------------------------------------------------------------------------------

FIELDS = {
    "lock": (0, 1), "ref_lost": (1, 1), "cal_fail": (2, 1), "en_bias": (3, 1),
    "en_osc": (4, 1), "en_cml": (5, 1), "en_pfd": (6, 1), "en_cp": (7, 1),
    "preset": (8, 1), "en_dac": (9, 1), "dac_half": (10, 1), "cmp_clk": (11, 1),
    "gate_en": (12, 1), "div_run": (13, 1), "code": (14, 6), "band": (20, 4),
    "grp": (24, 3), "modulus": (27, 6), "prdata": (33, 32),
}

# outputs whose changes are logged with their time
WATCHED = ("lock", "ref_lost", "cal_fail", "en_osc", "en_pfd", "en_cp", "preset",
           "dac_half", "gate_en", "div_run", "band", "grp", "code")

# APB map
CTRL, RATIO, STATUS, CODES, CAL, GATE, PRESET_WAIT, GAIN, LOCK = (
    0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18, 0x1C, 0x20)
HOP = 1 << 31

STATUS_BITS = ("lock", "ref_lost", "cal_fail", "codes_valid", "calibrating",
               "standby", "range_error", "hop_taken")


def field(word, name):
    low, width = FIELDS[name]
    return (word >> low) & ((1 << width) - 1)


def status_bits(word):
    return {name: (word >> bit) & 1 for bit, name in enumerate(STATUS_BITS)}


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

class Reference:
    """Edges on a virtual grid, in picoseconds, that keeps running while the pin is stopped."""

    HALF_PS = int(round(T_REF / 2 / PS))

    def __init__(self, origin_ps):
        self.origin_ps = origin_ps
        self.running = True
        self.level = 0

    def next_edge(self, after_ps):
        """(time in ps, rising) of the first grid edge after after_ps."""
        index = (after_ps - self.origin_ps) // self.HALF_PS + 1
        return self.origin_ps + index * self.HALF_PS, index % 2 == 0

    def shift(self, offset):
        self.origin_ps += int(round(offset / PS))


# ------------------------------------------------------------------------------
# Engine
# ------------------------------------------------------------------------------

class Engine:

    def __init__(self, dut, plant, start_ps, phase):
        self.dut = dut
        self.pins = {}
        self.obs = dut.obs
        self.plant = plant
        self.time_ps = start_ps
        self.reference = Reference(start_ps + int(round(phase / PS)))
        plant.time = plant.last_update = start_ps * PS
        self.stop_level = None
        self.last_edge = None
        self.word = 0
        self.last_word = None
        self.changes = []
        self.ticks = 0
        self.last_rise = 0.0

        # divider
        self.dividing = False
        self.edge_phase = 0.0
        self.modulus = 30
        self.next_mod0 = None
        self.next_div = None
        self.next_fall = None
        self.div_edges = []
        self.keep_div_edges = False
        self.ref_rises = []

        # hooks
        self.on_tick = []
        self.on_mod0 = []

    # ---- pins

    def drive(self, name, value):
        pin = self.pins.get(name)
        if pin is None:
            pin = self.pins[name] = getattr(self.dut, name)
        pin.value = value

    def read(self):
        # the raw bit string skips cocotb's LogicArray, a third of the bench's
        # time; int() still raises on an x or z bit as to_unsigned() did
        self.word = int(self.obs._handle.get_signal_val_binstr(), 2)
        return self.word

    def get(self, name):
        return field(self.word, name)

    @property
    def now(self):
        return self.time_ps * PS

    # ---- loop

    async def reset(self):
        for name, value in (("ref_in", 0), ("rst_n", 0), ("stby_req", 0), ("paddr", 0),
                            ("psel", 0), ("penable", 0), ("pwrite", 0), ("pwdata", 0),
                            ("mod0", 0), ("div", 0), ("cmp_q", 0)):
            self.drive(name, value)
        await Timer(1, unit="ns")
        self.time_ps += 1000

    async def run(self, script):
        """Run the event loop until the script generator returns its value."""
        while True:
            ref_ps, rising = self.reference.next_edge(self.time_ps)
            next_ps = ref_ps
            for t in (self.next_mod0, self.next_div, self.next_fall):
                if t is not None:
                    next_ps = min(next_ps, max(int(round(t / PS)), self.time_ps + 1))
            await Timer(next_ps - self.time_ps, unit="ps")
            self.time_ps = next_ps
            now = self.now

            self.plant.advance(now)
            self._observe(now)

            if ref_ps == next_ps:
                if rising:
                    self._reference_rise(now)
                else:
                    self._reference_fall(now)
                    try:
                        script.send(None)
                    except StopIteration as stop:
                        return stop.value
            self._divider_events(now)

    def _observe(self, now):
        word = self.read()
        if word != self.last_word:
            previous = self.last_word if self.last_word is not None else ~word
            for name in WATCHED:
                value = field(word, name)
                if field(previous, name) != value:
                    self.changes.append((self._change_time(name, value, now), name, value))
            self._apply_controls(word, previous, now)
            self.last_word = word

    def _change_time(self, name, value, now):
        # Reference-domain outputs move on reference edges; ref_lost and the
        # falls of lock and the pump may come from the divider domain.
        if name == "ref_lost" or (name in ("lock", "en_pfd", "en_cp") and value == 0):
            return now
        return self.last_edge if self.last_edge is not None else now

    def _apply_controls(self, word, previous, now):
        powered = bool(field(word, "en_bias") and field(word, "en_osc") and field(word, "en_cml"))
        pump = bool(field(word, "en_pfd") and field(word, "en_cp"))
        self.plant.set_controls(
            powered=powered,
            preset=bool(field(word, "preset")),
            code=field(word, "code"),
            dac_on=bool(field(word, "en_dac")),
            dac_half=bool(field(word, "dac_half")),
            band=field(word, "band"),
            group=group_of(field(word, "grp")),
            pump_on=pump)

        # comparator latches on the rising cmp_clk
        if field(word, "cmp_clk") and not field(previous, "cmp_clk"):
            self.drive("cmp_q", self.plant.compare())

        run = bool(field(word, "div_run")) and powered
        if run and not self.dividing:
            # div_run changes on a rising reference edge: release from there
            self.dividing = True
            f = self.plant.frequency()
            self.edge_phase = self.plant.phase - f * (now - self.last_rise)
            self.modulus = field(word, "modulus")
            self._schedule()
        elif not run and self.dividing:
            self.dividing = False
            self.next_mod0 = self.next_div = self.next_fall = None
            self.drive("mod0", 0)
            self.drive("div", 0)

    def _schedule(self):
        if not self.dividing:
            return
        t_div = self.plant.time_to_phase(self.edge_phase + self.modulus)
        if t_div is None:
            self.next_mod0 = self.next_div = None
            return
        f = self.plant.frequency()
        if self.next_div is not None and self.next_mod0 is None:
            self.next_div = t_div          # mod0 of this cycle already out
        else:
            self.next_div = t_div
            self.next_mod0 = max(t_div - 1.0 / f, self.now + PS)

    def _due(self, t):
        return t is not None and int(round(t / PS)) <= self.time_ps

    def _divider_events(self, now):
        if self._due(self.next_fall):
            self.next_fall = None
            self.drive("div", 0)
            self.drive("mod0", 0)
        if self._due(self.next_mod0):
            self.next_mod0 = None
            self.drive("mod0", 1)
            for hook in self.on_mod0:
                hook(self)
        if self._due(self.next_div):
            self.next_div = None
            self.drive("div", 1)
            self.plant.divider_edge(now)
            if self.keep_div_edges:
                self.div_edges.append(now)
            f = self.plant.frequency()
            self.next_fall = now + 0.5 * self.modulus / f
            self.edge_phase += self.modulus
            # the modulus registered on this cycle's mod0 rise
            self.modulus = field(self.read(), "modulus")
            self._schedule()

    def _reference_rise(self, now):
        self.plant.update_loop(now)
        if self.reference.running:
            self.drive("ref_in", 1)
            self.reference.level = 1
            self.last_rise = self.last_edge = now
            self.plant.reference_edge(now)
            if self.keep_div_edges:
                self.ref_rises.append(now)
            if self.stop_level == 1:
                self.reference.running = False
        self._schedule()

    def _reference_fall(self, now):
        if self.reference.running:
            self.drive("ref_in", 0)
            self.reference.level = 0
            self.last_edge = now
            if self.stop_level == 0:
                self.reference.running = False
        self.ticks += 1
        for hook in self.on_tick:
            hook(self)

    # ---- reference control

    def stop_reference(self, level):
        """Stop the pin after its next edge to level."""
        self.stop_level = level

    def start_reference(self):
        """Run again from the next edge of the grid that follows the held level."""
        self.stop_level = None
        self.reference.running = True

    # ---- script helpers (generators, one step a reference period)

    def wait(self, ticks):
        for _ in range(ticks):
            yield

    def wait_until(self, condition, limit):
        """Ticks until condition() holds, or None after limit ticks."""
        for count in range(limit):
            if condition():
                return count
            yield
        return None

    def apb_write(self, address, data):
        self.drive("paddr", address)
        self.drive("pwdata", data & 0xFFFFFFFF)
        self.drive("pwrite", 1)
        self.drive("psel", 1)
        yield
        self.drive("penable", 1)
        yield
        self.drive("psel", 0)
        self.drive("penable", 0)
        self.drive("pwrite", 0)

    def apb_read(self, address):
        self.drive("paddr", address)
        self.drive("pwrite", 0)
        self.drive("psel", 1)
        yield
        self.drive("penable", 1)
        yield
        value = field(self.read(), "prdata")
        self.drive("psel", 0)
        self.drive("penable", 0)
        return value

    def first_change(self, name, value, after=0.0):
        for time, changed, level in self.changes:
            if changed == name and level == value and time >= after:
                return time
        return None

    def level_at(self, name, time):
        level = None
        for when, changed, value in self.changes:
            if when > time:
                break
            if changed == name:
                level = value
        return level
