# ------------------------------------------------------------------------------
# harness.py
# Logic in Icarus closed around the loop model
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from cocotb.triggers import Timer

from logic_figures import gray
from model.loop import Loop

PERIOD_PS = 13333
DIV_PULSE = 1000
INPUT_PS  = 1000

# sequencer states, as encoded in seltrim_sequencer
SEARCH_COUNT = 3

# register addresses
CONTROL     = 0
RATIO       = 1
TRIM        = 2
LOCK_COUNT  = 3
STATUS      = 4
TABLE_INDEX = 5
TABLE_DATA  = 6


class BenchError(Exception):
    pass


@dataclass
class Record:
    cycle:    int
    bias_en:  int
    preset:   int
    tap:      int
    band:     int
    nsel:     int
    inj_en:   int
    cp_en:    int
    trim:     int
    locked:   int
    lor:      int
    cal_fail: int
    ref_on:   bool
    gated:    bool = False
    error_ps: float = math.nan
    vctrl:    float = 0.0
    f_ring:   float = 0.0
    late:     int = 0
    inwin:    int = 0
    notes:    list = field(default_factory=list)


def _bit(signal, name):
    value = signal.value
    if not value.is_resolvable:
        raise BenchError(f"output {name} is unknown: {value}")
    return int(value)


class Bench:
    def __init__(self, dut, params, seed=1):
        self.dut = dut
        self.plant = Loop(params, seed=seed)
        self.records = []
        self.ring_total = 0
        self.ref_on = True
        self.writes = []
        self.hooks = []
        self.div_carry = []
        self.counts = []
        self.counting = None

    # --------------------------------------------------------------------------
    # Pins
    # --------------------------------------------------------------------------

    def _vector(self, prefix, width):
        return sum(_bit(getattr(self.dut, f"{prefix}{i}"), f"{prefix}{i}") << i for i in range(width))

    def controls(self):
        dut = self.dut
        return dict(
            bias_en=_bit(dut.bias_en, "bias_en"),
            preset=_bit(dut.preset, "preset"),
            tap=self._vector("p", 6),
            band=self._vector("bin", 3),
            nsel=self._vector("nsel", 3),
            inj_en=_bit(dut.inj_en, "inj_en"),
            cp_en=_bit(dut.cp_en, "cp_en"),
            trim=self._vector("t", 5),
        )

    def status_pins(self):
        dut = self.dut
        return dict(locked=_bit(dut.locked, "locked"), lor=_bit(dut.lor, "lor"),
                    cal_fail=_bit(dut.cal_fail, "cal_fail"))

    # --------------------------------------------------------------------------
    # Start-up
    # --------------------------------------------------------------------------

    async def reset(self, cycles=4):
        dut = self.dut
        for name in ("ref_clk", "div", "rc0", "rc1", "rc2", "rc3", "late", "inwin",
                     "reg_address", "reg_write_data", "reg_write"):
            getattr(dut, name).value = 0
        dut.reset.value = 1
        await Timer(PERIOD_PS, unit="ps")
        for _ in range(cycles):
            dut.ref_clk.value = 1
            await Timer(PERIOD_PS // 2, unit="ps")
            dut.ref_clk.value = 0
            await Timer(PERIOD_PS - PERIOD_PS // 2, unit="ps")
        dut.reset.value = 0

        # The reset synchronisers hold the logic for two more rising edges, and
        # a register write is taken from the third on.
        for _ in range(2):
            dut.ref_clk.value = 1
            await Timer(PERIOD_PS // 2, unit="ps")
            dut.ref_clk.value = 0
            await Timer(PERIOD_PS - PERIOD_PS // 2, unit="ps")

    # --------------------------------------------------------------------------
    # Register bus
    # --------------------------------------------------------------------------

    def write(self, address, data):
        """Queue a write; each takes the next reference edge that runs."""
        self.writes.append((address, data))

    async def read(self, address):
        """Combinational read, which needs no reference clock."""
        self.dut.reg_address.value = address
        await Timer(1, unit="ps")
        value = self.dut.reg_read_data.value
        if not value.is_resolvable:
            raise BenchError(f"register {address} reads unknown: {value}")
        return int(value)

    async def table(self):
        """Band table as read from the registers: band, start tap, ok and confirmed per ratio.

        A ratio not yet confirmed by a count starts at its entry moved by the
        common offset, held inside the ladder.
        """
        entries = {}
        for index in list(range(5)) + list(range(8, 13)) + [15]:
            self.write(TABLE_INDEX, index)
            await self.run(1)
            entries[index] = await self.read(TABLE_DATA)
        offset = entries[15] - 256 if entries[15] & 0x80 else entries[15]
        ratios = {}
        for n in range(5):
            entry = entries[n]
            confirmed = (entry >> 6) & 1
            tap = entry & 0x3f
            if not confirmed:
                tap = min(63, max(0, tap + offset))
            ratios[n + 4] = dict(tap=tap, band=entries[8 + n] & 7, ok=entry >> 7, confirmed=confirmed)
        return dict(offset=offset, ratios=ratios)

    def search_counts(self):
        """Counts of the last band search as (band, tap, count), from the sequencer's own count."""
        return list(self.counts)

    # --------------------------------------------------------------------------
    # One reference cycle
    # --------------------------------------------------------------------------

    async def run(self, cycles):
        for _ in range(cycles):
            await self._cycle()

    async def until(self, condition, limit):
        """Run until condition(record) holds; returns the cycle count or None."""
        for count in range(1, limit + 1):
            await self._cycle()
            if condition(self.records[-1]):
                return count
        return None

    async def _cycle(self):
        dut = self.dut
        for hook in self.hooks:
            hook(self)

        # controls as they stand at the reference's rising edge
        controls = self.controls()
        status = self.status_pins()
        writing = bool(self.writes) and self.ref_on
        if writing:
            address, data = self.writes.pop(0)
            dut.reg_address.value = address
            dut.reg_write_data.value = data
            dut.reg_write.value = 1
        if self.ref_on:
            dut.ref_clk.value = 1

        out = self.plant.cycle(controls["bias_en"], controls["preset"], controls["tap"],
                               controls["band"], controls["nsel"], controls["inj_en"],
                               controls["cp_en"], controls["trim"], ref_on=self.ref_on)
        record = Record(cycle=len(self.records), ref_on=self.ref_on, gated=self.gated(), **controls, **status)
        record.error_ps, record.vctrl, record.f_ring = out.error_ps, out.vctrl, out.f_ring
        record.late, record.inwin = out.late, out.inwin
        self.records.append(record)
        # The ring count moves on twice a cycle, so that a ring of more than
        # 16 edges a cycle is seen as the counter's Gray code would show it.
        half = gray(self.ring_total + out.ring_edges // 2)
        self.ring_total += out.ring_edges
        rc = gray(self.ring_total)

        # events of this cycle, in time order
        events = [(time, "div", level) for time, level in self.div_carry]
        self.div_carry = []
        edges = [min(PERIOD_PS - 2, round(t / self.plant.params.t_ref * PERIOD_PS)) for t in out.div_edges]
        for i, time in enumerate(edges):
            following = edges[i + 1] if i + 1 < len(edges) else time + 2 * DIV_PULSE
            width = max(1, min(DIV_PULSE, (following - time) // 2))
            events.append((time, "div", 1))
            if time + width < PERIOD_PS:
                events.append((time + width, "div", 0))
            else:
                self.div_carry.append((time + width - PERIOD_PS, 0))
        events.append((INPUT_PS, "inputs", (half, out.late, out.inwin)))
        events.append((INPUT_PS + PERIOD_PS // 2, "count", rc))
        if writing:
            events.append((INPUT_PS, "release", None))
        if self.ref_on:
            events.append((PERIOD_PS // 2, "fall", None))
        events.sort(key=lambda event: event[0])

        now = 0
        for time, kind, value in events:
            if time > now:
                await Timer(time - now, unit="ps")
                now = time
            if kind == "div":
                dut.div.value = value
            elif kind == "inputs":
                rc, late, inwin = value
                for i in range(4):
                    getattr(dut, f"rc{i}").value = (rc >> i) & 1
                dut.late.value = late
                dut.inwin.value = inwin
            elif kind == "count":
                for i in range(4):
                    getattr(dut, f"rc{i}").value = (value >> i) & 1
            elif kind == "release":
                dut.reg_write.value = 0
            elif kind == "fall":
                dut.ref_clk.value = 0
        if now < PERIOD_PS:
            await Timer(PERIOD_PS - now, unit="ps")
        self._watch_counts()

    # --------------------------------------------------------------------------
    # Views inside the logic
    # --------------------------------------------------------------------------

    def gated(self):
        """True when the sequencer's clock is stopped for the coming falling edge."""
        value = self.dut.clock_enable.value
        if not value.is_resolvable:
            raise BenchError(f"clock enable is unknown: {value}")
        return not int(value)

    def _watch_counts(self):
        sequencer = self.dut.sequencer
        state = int(sequencer.state_q.value)
        measured = (int(sequencer.band_q.value), int(sequencer.tap_q.value))
        if self.counting is not None and state != SEARCH_COUNT:
            if self.counting == (3, 32):
                self.counts = []
            self.counts.append((*self.counting, int(sequencer.work_q.value)))
        self.counting = measured if state == SEARCH_COUNT else None

    # --------------------------------------------------------------------------
    # Views of the record
    # --------------------------------------------------------------------------

    def errors(self):
        return [record.error_ps for record in self.records]

    @property
    def cycle(self):
        return len(self.records)

    def microseconds(self, cycles):
        return cycles * self.plant.params.t_ref * 1e6
