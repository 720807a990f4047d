# ------------------------------------------------------------------------------
# loop.py
# Loop plant, one reference cycle a step
# ------------------------------------------------------------------------------

import math
import random
from dataclasses import dataclass, field

PS          = 1e-12
COUNT_PHASE = 0.47


@dataclass
class Cycle:
    ring_edges: int
    div_edges:  list = field(default_factory=list)
    late:       int = 0
    inwin:      int = 0
    error_ps:   float = math.nan
    vctrl:      float = 0.0
    f_ring:     float = 0.0


def _first(kept, new):
    return new if kept is None else kept


def _code(name, value, low, high):
    if isinstance(value, bool):
        value = int(value)
    if not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{name} must be an integer from {low} to {high}, got {value!r}")
    return value


class Loop:
    def __init__(self, params, seed=1):
        self.params = params
        self.random = random.Random(seed)
        self.time_s = 0.0

        # analog state
        self.vctrl = params.comp_lo
        self.running = False
        self.held = False

        # counter, latched at its wrap
        self.band = 0
        self.count = 8
        self.injecting = False
        self.mode_time = 0.0
        self.edges_left = 0
        self.slot_recorded = False
        self.late = 0
        self.carry = 0

        # detector: 0 idle, +1 up, -1 down
        self.pfd_state = 0
        self.pfd_since = 0.0
        self.pfd_begin = 0.0

        self._preset = False
        self._pump_on = False

    # ------------------------------------------------------------------------------
    # Environment
    # ------------------------------------------------------------------------------

    def retune(self, params):
        """New temperature or supply; vctrl, phases and counter state are kept."""
        self.params = params

    def nudge(self, fraction):
        """Shift every core by a fraction of a ring period (positive: later)."""
        if self.running and not self.held:
            self.mode_time += fraction * self.period()

    def period(self):
        return 1.0 / self.params.frequency(self.band, self.vctrl)

    def start_ring(self, band, count, vctrl, first_edge_s):
        """Ring already running, as a transistor deck starts it, with its next edge at first_edge_s."""
        _code("band", band, 0, 7)
        _code("count", count, 4, 8)
        self.running, self.held, self.injecting = True, False, False
        self.band, self.count, self.vctrl = band, count, vctrl
        self.mode_time = first_edge_s
        self.edges_left = count

    # ------------------------------------------------------------------------------
    # Pump and filter
    # ------------------------------------------------------------------------------

    def _currents(self):
        """Up and down currents, which fade outside the compliance range."""
        p = self.params
        up = min(1.0, max(0.0, (p.vdd - self.vctrl) / (p.vdd - p.comp_hi)))
        down = min(1.0, max(0.0, self.vctrl / p.comp_lo))
        return p.icp_up * up, p.icp_dn * down

    def _charge(self, charge):
        if self._preset:
            return
        self.vctrl = min(self.params.vdd, max(0.0, self.vctrl + charge / self.params.cf))

    def _pfd_flow(self, until):
        """Charge of an open up or down pulse from its start to `until`."""
        if self.pfd_state == 0 or until <= self.pfd_since:
            return
        up, down = self._currents()
        current = up if self.pfd_state > 0 else -down
        self._charge(current * (until - self.pfd_since))
        self.pfd_since = until

    def _pfd_edge(self, t, side):
        """Reference (side +1) or feedback (side -1) edge; returns the error or None."""
        if not self._pump_on:
            return None
        if self.pfd_state == 0:
            self.pfd_state, self.pfd_since, self.pfd_begin = side, t, t
            return None
        if self.pfd_state == side:
            return None

        # the lagging edge resets both after the reset pulse
        first = self.pfd_begin
        reset = self.params.reset_ps * PS
        self._pfd_flow(t)
        up, down = self._currents()
        self._charge((up - down) * reset)
        self.pfd_state = 0
        return (t - first) if side > 0 else (first - t)

    def _pfd_clear(self, t):
        self._pfd_flow(t)
        self.pfd_state = 0

    def _start_error(self, t_k):
        """In-phase mode's error at the first edge of a start (s, positive: ring late).

        A counter with a hold releases all four cores together, release_ps from
        the reference edge. Without one, the start realigns core 1 alone on the
        reference edge while cores 2 to 4 run on, so the in-phase mode keeps
        (1 - beta) of the ring's phase against that edge, wrapped to half a
        period.
        """
        p = self.params
        if p.hold:
            return p.release_ps * PS
        period = self.period()
        phase = ((self.mode_time - t_k) / period + 0.5) % 1.0 - 0.5
        return (1.0 - p.beta) * phase * period

    # ------------------------------------------------------------------------------
    # One reference cycle
    # ------------------------------------------------------------------------------

    def cycle(self, bias_en, preset, tap, band, nsel, inj_en, cp_en, trim, ref_on=True):
        """One reference cycle from reference edge t_k (absolute seconds).

        The logic changes its outputs on the reference's falling edge, so these
        inputs hold over [t_k - T_ref/2, t_k + T_ref/2), and every detector and
        counter event in that window is handled here. Ring edges are counted
        over [t_k, t_k + T_ref) as the Gray count sees them.
        """
        p = self.params
        bias_en = _code("bias_en", bias_en, 0, 1)
        preset = _code("preset", preset, 0, 1)
        tap = _code("tap", tap, 0, 63)
        band = _code("band", band, 0, 7)
        nsel = _code("nsel", nsel, 3, 7)
        inj_en = _code("inj_en", inj_en, 0, 1)
        cp_en = _code("cp_en", cp_en, 0, 1)
        trim = _code("trim", trim, 0, 31)

        t_ref = p.t_ref
        t_k = self.time_s
        t_next = t_k + t_ref
        start, end = t_k - t_ref / 2, t_k + t_ref / 2
        inputs = (band, nsel + 1, inj_en)

        # preset and enables
        self._preset = bool(preset)
        if preset:
            self.vctrl = p.tap_voltage(tap)
        pump_on = bool(cp_en and bias_en)
        if not pump_on and self.pfd_state:
            self._pfd_clear(start)
        self._pump_on = pump_on

        edges, divs = [], []
        error = None

        # bias on and off
        if not bias_en:
            self.running = self.held = False
            self.slot_recorded = False
        elif not self.running:
            self.running = True
            self.band, self.count, self.injecting = band, nsel + 1, False
            self.mode_time = t_k - self.random.random() * self.period()
            self.edges_left = self.count

        ref_pfd = t_k - (p.trim_offset_ps - p.trim_step_ps * (trim - 16)) * PS
        ref_pending = bool(ref_on)
        first_slot = True

        # in-phase release of a held array, which the counter takes as a wrap
        if self.running and self.held and ref_on:
            self.held = False
            self.mode_time = t_k + self._start_error(t_k)
            self.edges_left = self.count
            if ref_pfd <= self.mode_time:
                error = _first(error, self._pfd_edge(ref_pfd, +1))
                ref_pending = False
            error = _first(error, self._pfd_edge(self.mode_time, -1))
            edges.append(self.mode_time)
            divs.append(self.mode_time)
            first_slot = False

        while self.running and not self.held:
            period = self.period()
            following = self.mode_time + period

            # the reference goes first wherever it comes first
            if ref_pending and ref_pfd <= following:
                error = _first(error, self._pfd_edge(ref_pfd, +1))
                ref_pending = False
                continue

            # free-running edges before the slot
            if self.edges_left > 1:
                if following >= t_next:
                    break
                self.mode_time = following
                self.edges_left -= 1
                edges.append(following)
                continue

            slot = following
            if slot >= end:
                break

            paired = first_slot and ref_on
            first_slot = False
            early = t_k - slot
            edge_time, mode_time, slip = slot, slot, 0

            # injection window and slips
            if self.injecting and paired:
                if -p.capture_late * period <= early <= p.capture_early * period:
                    edge_time = t_k
                    mode_time = slot + p.beta * early
                    self.late = int(early > 0)
                else:
                    slip = 1 if early > 0 else -1
            error = _first(error, self._pfd_edge(slot, -1))

            # missed reference: the window times out one ring period later
            if not ref_on:
                self._pfd_clear(slot + period)

            if not self.slot_recorded:
                edges.append(edge_time)
                divs.append(edge_time)
            self.slot_recorded = False

            # wrap: latch band, N and inj_en
            rising = inputs[2] and not self.injecting
            self.band, self.count, self.injecting = inputs[0], inputs[1], bool(inputs[2])
            self.mode_time = mode_time
            self.edges_left = self.count + slip
            if rising:
                self.held = True

        if ref_pending:
            error = _first(error, self._pfd_edge(ref_pfd, +1))
        self._pfd_flow(end)
        if not self._preset:
            self._charge(p.leak * t_ref)

        # slot edge ahead of the next reference edge
        if self.running and not self.held and self.edges_left == 1:
            period = self.period()
            slot = self.mode_time + period
            early = t_next - slot
            captured = self.injecting and -p.capture_late * period <= early <= p.capture_early * period
            if slot < t_next and not captured:
                edges.append(slot)
                divs.append(slot)
                self.slot_recorded = True

        self.time_s = t_next

        def local(times):
            return sorted(min(max(t - t_k, 0.0), t_ref * (1 - 1e-9)) for t in times)

        # Edges are counted up to t_k + 0.47 T_ref, so an edge is never counted in
        # two cycles or none. In lock, edges sit at multiples of T_ref / N, and
        # 0.47 lies at least 0.04 T_ref from every one of them for N = 4 to 8.
        boundary = t_k + COUNT_PHASE * t_ref
        if bias_en:
            counted = self.carry + sum(1 for t in edges if t < boundary)
            self.carry = sum(1 for t in edges if t >= boundary)
        else:
            counted = self.carry = 0
        out = Cycle(ring_edges=counted, div_edges=local(divs), late=self.late, vctrl=self.vctrl)
        if error is not None:
            out.error_ps = error / PS
            out.inwin = int(abs(out.error_ps) <= p.window_ps)
        if self.running:
            out.f_ring = 1.0 / self.period()
        return out
