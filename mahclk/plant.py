"""The analog side of the loop as the controller sees it, stepped one reference cycle at a time."""

import heapq
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mahclk import loop

PARAMS = Path(__file__).resolve().parent / "params"
CORNERS = ("tt", "ss_hot", "ff_cold")

SWALLOW_MAX = loop.SWALLOW_MAX
PULSES_PER_FB = loop.PRESCALER_PULSES
COUNTER_MASK = (1 << 12) - 1

# the ripple counter's last stage settles well inside this after en falls
COUNTER_SETTLE_S = 1e-9


class BenchParams(loop.Params):
    """The loop model's parameters with the bench's hold on the ring: a scale and an offset on
    every band, or one fixed ring frequency whatever the band and vctrl."""
    scale = 1.0
    offset_hz = 0.0
    fixed_hz = None

    def band_table(self, band):
        grid, table = super().band_table(band)
        if self.fixed_hz is not None:
            return grid, np.full_like(table, self.fixed_hz)
        return grid, table * self.scale + self.offset_hz

    def ring(self, band, vctrl, vtrack=None):
        """Ring frequency as the per-cycle loop sees it."""
        grid, table = self.band_table(band)
        vtrack = self.track.preset if vtrack is None else vtrack
        return float(self.track.scale(vtrack, np.interp(vctrl, grid, table)))


def load(corner, folder=None):
    """One corner's parameters, from the committed set or from the folder that MAHCLK_PARAMS_DIR
    names (a model bench run's own); a missing, unreadable or mislabelled file raises."""
    folder = folder or os.environ.get("MAHCLK_PARAMS_DIR") or PARAMS
    path = Path(folder) / f"{corner}.json"
    if not path.exists():
        raise loop.ParamError(f"{path} does not exist")
    params = BenchParams.load(path)
    if params.corner != corner:
        raise loop.ParamError(f"{path} holds corner {params.corner}")
    return params


@dataclass
class Controls:
    band: int = 32
    trim: int = 8
    swallow: int = SWALLOW_MAX
    pump_en: bool = False
    force: bool = True
    vsel: int = 1
    track_en: bool = False
    track_pre: bool = True

    @property
    def m(self):
        return 16 + self.swallow


class Plant:
    """The per-cycle loop model plus what it leaves out: fb as a clock of the divided ring's own
    period, the lock-window flags as pins, and the calibration counter of prescaler pulses.
    Every cycle starts at a reference edge (or where one would be, while the reference is lost)."""

    def __init__(self, params):
        self.params = params
        self.loop = loop.CycleLoop(params)
        self.counting = False
        self.count_start = 0.0
        self.count = 0
        self.falls = []
        self.fb_high = False
        self.errors = []
        self.held = None
        self.last = None

    @property
    def time(self):
        return self.loop.time

    @property
    def vctrl(self):
        return self.loop.vctrl

    @property
    def vtrack(self):
        return self.loop.vtrack

    def counter(self, enable, clear):
        """The counter at a reference edge: cleared while clr is high, unknown while it counts, and
        the prescaler pulses between en's edges once en has fallen."""
        time = self.loop.time
        cycles = self.loop.fb_cycles
        if clear:
            self.counting = False
            self.count = 0
            return [(time, "cnt", 0)]
        if enable and not self.counting:
            self.counting = True
            self.count_start = cycles
            return [(time, "cnt", None)]
        if not enable and self.counting:
            self.counting = False
            pulses = math.floor(PULSES_PER_FB * cycles) - math.floor(PULSES_PER_FB * self.count_start)
            self.count = pulses & COUNTER_MASK
            return [(time + COUNTER_SETTLE_S, "cnt", self.count)]
        return []

    def cycle(self, controls, ref=True, cnt_en=False, cnt_clr=False):
        """One reference cycle; returns the (time, signal, value) events to drive inside it."""
        start = self.loop.time
        stop = start + self.params.ref_period
        events = self.counter(cnt_en, cnt_clr)
        if self.held is not None:
            self.loop.vctrl, self.loop.v1 = self.held
        cycle = self.loop.step(controls.band, controls.trim, controls.swallow,
                               controls.pump_en and self.held is None, controls.force and self.held is None,
                               controls.vsel, controls.track_en, controls.track_pre, ref=ref)
        if self.held is not None:
            self.loop.vctrl, self.loop.v1 = self.held
        self.last = cycle

        # fb falls half its period after each rise; a fall beyond this cycle waits for the next
        half = 0.5 * controls.m / cycle.ring_hz if cycle.ring_hz > 0 else 0.5 * self.params.ref_period
        for rise in cycle.fb_edges_s:
            heapq.heappush(self.falls, rise + half)
            events.append((rise, "fb", 1))
        while self.falls and self.falls[0] < stop:
            events.append((heapq.heappop(self.falls), "fb", 0))

        for time, name, value in sorted(events, key=lambda event: event[0]):
            if name == "fb":
                self.fb_high = bool(value)

        # the flags hold from their samples to the next, so they are set by the middle of the
        # cycle, ahead of the reference edge that retimes them
        middle = start + 0.5 * self.params.ref_period
        events += [(middle, "early", int(cycle.early)), (middle, "late", int(cycle.late))]
        if ref:
            self.errors.append((start, cycle.error_s))
        return sorted(events, key=lambda event: event[0])

    # bench actions, each taken at the start of a cycle

    def hold(self, held=True):
        """vctrl and C1 stay where they are: the pump and the presets no longer reach them."""
        self.held = (self.loop.vctrl, self.loop.v1) if held else None

    def fb_period(self, controls):
        return controls.m / self.params.ring(controls.band, self.loop.vctrl, self.loop.vtrack)

    def place(self, controls, error):
        """fb's next edge error after this cycle's reference edge or, for an error of zero or less,
        that much ahead of the next one. The detector is cleared so that it pairs the edges that way."""
        p = self.params
        period = p.ref_period
        after = error if error > 0 else period + error
        ring_hz = p.ring(controls.band, self.loop.vctrl, self.loop.vtrack)
        cycles = (after - p.divider_delay) * ring_hz
        m = self.loop.m_active or controls.m
        if not 0 < cycles < m:
            raise ValueError(f"fb cannot be placed {error * 1e9:.2f} ns from the reference")
        self.loop.pending = [event for event in self.loop.pending if event[2] != "fb"]
        heapq.heapify(self.loop.pending)

        # a high fb falls at once, so that the placed edge is a rising one
        self.falls = [self.loop.time] if self.fb_high else []
        self.loop.ring_phase = m - cycles
        self.loop.state = 0 if error > 0 else -1

    def advance(self, controls, seconds):
        """fb's coming edges move earlier by seconds (later when negative), without passing the
        divider's count."""
        ring_hz = self.params.ring(controls.band, self.loop.vctrl, self.loop.vtrack)
        m = self.loop.m_active or controls.m
        if self.loop.ring_phase + seconds * ring_hz >= m:
            raise ValueError(f"fb cannot move past its next edge ({self.loop.ring_phase:.2f} of {m} ring cycles)")
        self.loop.delay_fb(-seconds, ring_hz)

    def slip(self, controls):
        """fb drops one whole cycle."""
        self.advance(controls, -self.fb_period(controls))
