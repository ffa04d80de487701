"""cocotb cases of the controller closed around the plant, run by mahclk.logic."""

import json
import math
import os
import subprocess

import cocotb
from cocotb.triggers import Event, Timer
from cocotb.types import LogicArray

from mahclk import plant
from mahclk.plant import SWALLOW_MAX

REF_PS = 4000
HALF_PS = REF_PS // 2
REF_HZ = 1e12 / REF_PS

# the specification's cold-start limit, reset to lock asserted
COLD_START_LIMIT_US = 8.0
COLD_START_CYCLES = 3000

# the sequencer's bias-settle state (BIAS_CYCLES in rtl/mahclk_seq.sv), in reference cycles
BIAS_CYCLES = 256

# register addresses and bits
CTRL, MODE, STATUS = 0x00, 0x04, 0x10
ENABLE, RESTART, TRACKING = 1, 2, 16
LOCKED, CALIBRATED, SEARCH_FAIL, REF_LOST, UNLOCK, ACQUIRE_FAIL, EXCURSION = 1, 2, 4, 8, 16, 32, 64
STATE_PRESET, STATE_SEARCH, STATE_ACQUIRE, STATE_LOCKED, STATE_NO_LOCK = 2, 3, 12, 13, 16

# ACQUIRE's bound in the controller, and how long a relock must hold before another may follow
ACQUIRE_CYCLES = 4096
RELOCK_HOLD = 4096

# cycles that an APB transfer from the bring-up may take before the bridge answers with a time-out
BRIDGE_TIMEOUT_CYCLES = 8
BRIDGE_REQUESTS = 200000

# early seen to out_en low: two retiming flops, DRIFT_CYCLES outside the window, then the sequencer
LOCK_CYCLES = 64
DRIFT_CYCLES = 32
DRIFT_LATENCY = DRIFT_CYCLES + 2

# supply pushing of the ring on its regulated rail at the M = 20 lock point, MHz/mV, through bias,
# regulator and ring (supply bench by hand at each corner on the core with the triode share, schematic,
# 2026-12-23); the plant's ring moves by it times the step
PUSHING_MHZ_PER_MV = {"tt": -0.021, "ss_hot": -0.189, "ff_cold": -0.0032}

# supply steps and ripple inside the specification's +-5 %
STEP_MV = 35
RELEASE_CYCLES = 250
RIPPLE_HZ = 5e6
RIPPLE_MV = {"tt": 17, "ss_hot": 17, "ff_cold": 8}


CONTROLS = ["band", "trim", "s", "post", "pump_en", "force_en", "vsel", "track_en", "track_pre",
            "cnt_en", "cnt_clr", "out_en", "pd", "ref_lost"]
OUTPUTS = CONTROLS + ["prdata", "pready", "pslverr"]

# one count of the band search in ring frequency, per unit of M
SEARCH_COUNT_HZ = REF_HZ / 256


def record(case, passed, note="", **figures):
    line = json.dumps({"case": case, "passed": bool(passed), "note": note, "figures": figures})
    path = os.environ.get("MAHCLK_LOGIC_RESULTS")
    if path:
        with open(path, "a") as handle:
            handle.write(line + "\n")
    cocotb.log.info(line)


def bits(handle):
    """The value of a signal as a string of 0 and 1, or None when any bit is X or Z."""
    text = str(handle.value)
    return text if set(text) <= {"0", "1"} else None


class Transfer:
    def __init__(self, address, data, write):
        self.address = address
        self.data = data
        self.write = write
        self.phase = None
        self.rose = False
        self.done = False
        self.result = None
        self.error = False


class Bench:
    """Drives ref, fb, early, late, cnt and the APB port from one coroutine, one reference cycle
    at a time. A cycle starts at a rising edge of ref, and the controller's outputs are read a
    picosecond later, once they have taken their new values."""

    def __init__(self, dut, corner=None):
        self.dut = dut
        self.params = plant.load(corner or os.environ.get("MAHCLK_CORNER", "tt"))
        self.plant = plant.Plant(self.params)
        self.ref_running = True
        self.cycles = 0
        self.start_ps = 0
        self.release_ps = None
        self.hooks = []
        self.bus = []
        self.transfer = None
        self.tick = Event()
        self.values = {}
        self.controls = None
        self.rises = {}
        self.falls = {}
        self.task = None
        self.corner = corner or os.environ.get("MAHCLK_CORNER", "tt")
        self.supply_mv = 0.0
        self.flags = []

    def m(self):
        return 16 + self.values["s"]

    def target_hz(self):
        return self.m() * REF_HZ

    def ring(self, band, volts):
        return self.params.ring(band, volts)

    def supply(self, millivolts):
        """vdd moved by millivolts from the corner's own: every band of the ring moves by the
        corner's pushing times the change."""
        hertz_per_millivolt = PUSHING_MHZ_PER_MV[self.corner] * 1e6
        self.params.offset_hz += hertz_per_millivolt * (millivolts - self.supply_mv)
        self.supply_mv = millivolts

    # signals

    def read_outputs(self):
        values = {}
        for name in CONTROLS:
            text = bits(getattr(self.dut, name))
            if text is None:
                raise AssertionError(f"{name} is unknown in cycle {self.cycles}")
            values[name] = int(text, 2)
        if values["s"] > SWALLOW_MAX:
            raise AssertionError(f"s = {values['s']} is beyond the divider's range")
        return values

    def drive(self, name, value):
        dut = self.dut
        if name == "fb":
            dut.fbclk.value = value
        elif name == "ref":
            dut.refclk.value = value
        elif name == "cnt":
            dut.cnt.value = LogicArray("X" * 12) if value is None else value
        elif name in ("early", "late"):
            getattr(dut, name).value = value
        elif name == "bus":
            self.bus_phase(value)
        else:
            raise ValueError(f"no signal {name}")

    # reference cycles

    async def reset(self, cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("refclk", "fbclk", "early", "late", "cnt", "psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        await Timer(1, unit="ns")
        now = cocotb.simtime.get_sim_time("ps")
        self.start_ps = int(now // REF_PS + 1) * REF_PS
        await Timer(self.start_ps - now, unit="ps")
        self.plant.loop.time = self.start_ps * 1e-12
        self.task = cocotb.start_soon(self.analog())
        await self.wait_cycles(cycles)
        await Timer(HALF_PS // 2, unit="ps")
        dut.rst_n.value = 1
        self.release_ps = cocotb.simtime.get_sim_time("ps")

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    async def analog(self):
        start = self.start_ps
        while True:
            stop = start + REF_PS
            if self.ref_running:
                self.dut.refclk.value = 1
            await Timer(1, unit="ps")
            now = start + 1

            previous = self.values
            self.values = v = self.read_outputs()
            for name, value in v.items():
                if name in previous and value != previous[name]:
                    (self.rises if value > previous[name] else self.falls).setdefault(name, []).append(start)
            self.controls = plant.Controls(band=v["band"], trim=v["trim"], swallow=v["s"],
                                           pump_en=bool(v["pump_en"]), force=bool(v["force_en"]), vsel=v["vsel"],
                                           track_en=bool(v["track_en"]), track_pre=bool(v["track_pre"]))
            for hook in list(self.hooks):
                hook(self, start)

            driven = self.bus_step(start)
            if self.plant.last is not None:
                self.flags.append(self.plant.last.early or self.plant.last.late)
            events = self.plant.cycle(self.controls, ref=self.ref_running, cnt_en=bool(v["cnt_en"]),
                                      cnt_clr=bool(v["cnt_clr"]))
            driven += [(min(max(round(time * 1e12), now), stop - 1), name, value) for time, name, value in events]
            if self.ref_running:
                driven.append((start + HALF_PS, "ref", 0))
            driven.sort(key=lambda event: event[0])

            self.cycles += 1
            tick, self.tick = self.tick, Event()
            tick.set()

            for time, name, value in driven:
                if time > now:
                    await Timer(time - now, unit="ps")
                    now = time
                self.drive(name, value)
            await Timer(stop - now, unit="ps")
            start = stop

    async def wait_cycles(self, count):
        for _ in range(count):
            await self.tick.wait()

    async def skip_edge(self):
        """The next cycle runs without its reference edge."""
        self.ref_running = False
        await self.wait_cycles(1)
        self.ref_running = True

    async def until(self, condition, cycles):
        """Cycles waited until condition holds at the start of a cycle, or None after the bound."""
        for waited in range(cycles + 1):
            if condition():
                return waited
            await self.tick.wait()
        return None

    def next_cycle(self, action):
        """action(bench) at the start of the next cycle, before the plant steps."""
        def hook(bench, start):
            self.hooks.remove(hook)
            action(bench)
        self.hooks.append(hook)

    # APB: each phase is set up on the falling edge of ref, and read data is taken just before
    # the rising edge that ends the access

    def bus_step(self, start):
        transfer = self.transfer
        if transfer is not None and self.ref_running:
            transfer.rose = True
        if transfer is None:
            if not self.bus:
                return []
            self.transfer = self.bus.pop(0)
            return [(start + HALF_PS, "bus", "setup")]
        if transfer.phase == "setup" and transfer.rose:
            return [(start + HALF_PS, "bus", "access"), (start + REF_PS - 1, "bus", "sample")]
        if transfer.phase == "access" and transfer.rose:
            return [(start + HALF_PS, "bus", "idle")]
        return []

    def bus_phase(self, phase):
        dut = self.dut
        transfer = self.transfer
        if phase == "setup":
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = int(transfer.write)
            dut.paddr.value = transfer.address
            dut.pwdata.value = transfer.data
        elif phase == "access":
            dut.penable.value = 1
        elif phase == "sample":
            transfer.result = bits(dut.prdata)
            transfer.error = bits(dut.pslverr) != "0"
            return
        else:
            dut.psel.value = 0
            dut.penable.value = 0
            transfer.done = True
            self.transfer = None
        transfer.phase = phase
        transfer.rose = False

    async def access(self, address, data, write, cycles):
        transfer = Transfer(address, data, write)
        self.bus.append(transfer)
        if await self.until(lambda: transfer.done, cycles) is None:
            return None
        if transfer.error or transfer.result is None:
            raise AssertionError(f"APB access to {address} failed: {transfer.result}")
        return transfer

    async def write(self, address, data, cycles=8):
        transfer = await self.access(address, data, True, cycles)
        if transfer is None:
            raise AssertionError(f"APB write to {address} timed out")

    async def read(self, address, cycles=8):
        transfer = await self.access(address, 0, False, cycles)
        if transfer is None:
            raise AssertionError(f"APB read of {address} timed out")
        return int(transfer.result, 2)

    # checks

    def count_hz(self):
        return SEARCH_COUNT_HZ * self.m()

    def band_error(self):
        """Why the chosen band is not the search's answer on the plant's own ring, or empty: its
        VMID frequency must be the nearest to the target within two counts."""
        target = self.target_hz()
        errors = [abs(self.ring(band, self.params.presets["vmid"]) - target) for band in range(64)]
        nearest = min(range(64), key=errors.__getitem__)
        band = self.values["band"]
        if errors[band] - errors[nearest] > 2 * self.count_hz():
            return f"band {band} is {errors[band] / 1e6:.1f} MHz off, band {nearest} {errors[nearest] / 1e6:.1f} MHz"
        return ""

    def trim_error(self):
        """The trim must be within one code of the one the plant's own counts give, with the
        TARGET value the bench built the controller with."""
        if not os.environ.get("MAHCLK_TRIM_TARGET"):
            raise AssertionError("MAHCLK_TRIM_TARGET is not set")
        target = int(os.environ["MAHCLK_TRIM_TARGET"])
        presets = self.params.presets
        band = self.values["band"]
        difference = (self.ring(band, presets["vgain_hi"]) - self.ring(band, presets["vmid"])) / self.m()
        counts = 8 * 256 * difference / REF_HZ
        ideal = min(range(16), key=lambda trim: abs((8 + trim) * counts - target))
        if abs(self.values["trim"] - ideal) > 1:
            return f"trim {self.values['trim']} against {ideal} from {counts:.1f} counts"
        return ""

    def lock_delay_error(self):
        """Lock needs a whole block of LOCK_CYCLES after the loop closes, and the sequencer one more."""
        cycles = (self.rises["out_en"][-1] - self.rises["pump_en"][-1]) // REF_PS
        if cycles < LOCK_CYCLES + 1:
            return f"lock {cycles} cycles after closing"
        return ""


def at_closing(action):
    """A hook that acts once, in the first cycle in which the pump is enabled."""
    done = []

    def hook(bench, start):
        if not done and bench.controls.pump_en:
            done.append(start)
            action(bench)
    return hook


def state_of(status):
    return status >> 8 & 31


async def cold_start(bench, swallow=SWALLOW_MAX, cycles=COLD_START_CYCLES):
    """Reset to lock asserted (out_en), in microseconds, or None."""
    await bench.reset()
    if swallow != SWALLOW_MAX:
        await bench.write(MODE, swallow)
    if await bench.until(lambda: bench.values["out_en"], cycles) is None:
        return None
    return (bench.rises["out_en"][-1] - bench.release_ps) * 1e-6


async def hold_lock(bench, cycles=20):
    """Cold start, then the given cycles in lock."""
    if await cold_start(bench) is None:
        raise AssertionError("no lock")
    await bench.wait_cycles(cycles)


# cases

@cocotb.test()
async def reset_fb_stopped(dut):
    """Reset with fb stopped: every output bit must be known during and after reset."""
    unknown = set()

    def look():
        for name in OUTPUTS:
            text = str(getattr(dut, name).value)
            unknown.update((name, index) for index, bit in enumerate(text) if bit not in "01")

    dut.rst_n.value = 0
    for name in ("refclk", "fbclk", "early", "late", "cnt", "psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    await Timer(2, unit="ns")
    look()
    for cycle in range(300):
        if cycle == 8:
            dut.rst_n.value = 1
        dut.refclk.value = 1
        await Timer(HALF_PS, unit="ps")
        dut.refclk.value = 0
        await Timer(HALF_PS, unit="ps")
        look()
    names = sorted({name for name, _ in unknown})
    record("reset_fb_stopped", not unknown, f"unknown: {', '.join(names)}" if names else "",
           unknown_outputs=len(unknown))
    assert not unknown, f"unknown output bits after reset: {names}"


@cocotb.test()
async def cold_start_phases(dut):
    """Cold start at M = 24 with fb's first edge after closing placed across the reference
    period: lagging the reference edge, or leading the next one, by 0.5 to 3.5 ns."""
    errors_ns = [-3.5, -2.5, -1.5, -0.5, 0.5, 1.5, 2.5, 3.5]
    times = {}
    problems = []
    for error in errors_ns:
        bench = Bench(dut)
        bench.hooks.append(at_closing(lambda bench, error=error: bench.plant.place(bench.controls, error * 1e-9)))
        try:
            time = await cold_start(bench)
        finally:
            bench.stop()
        times[error] = time
        if time is None or time > COLD_START_LIMIT_US:
            problems.append(f"{error:+.1f} ns: lock at {time} us")
        cocotb.log.info(f"closing error {error:+.1f} ns: lock at {time} us")
    known = {error: time for error, time in times.items() if time is not None}
    slowest = max(known, key=known.get) if known else 0.0
    record("cold_start_phases", not problems, "; ".join(problems),
           slowest_us=known.get(slowest, -1), slowest_error_ns=slowest)
    assert not problems, problems


@cocotb.test()
async def cold_start_modes(dut):
    """Cold start at every M at tt, with the band and trim checked against the plant's ring."""
    times = {}
    problems = []
    for swallow in range(SWALLOW_MAX + 1):
        m = 16 + swallow
        bench = Bench(dut)
        try:
            time = await cold_start(bench, swallow)
            times[m] = time
            if time is None or time > COLD_START_LIMIT_US:
                problems.append(f"M = {m}: lock at {time} us")
            else:
                problems += [f"M = {m}: {check}" for check in
                             (bench.band_error(), bench.trim_error(), bench.lock_delay_error()) if check]
            cocotb.log.info(f"M = {m}: lock at {time} us, band {bench.values['band']}, trim {bench.values['trim']}")
        finally:
            bench.stop()
    known = {m: time for m, time in times.items() if time is not None}
    slowest = max(known, key=known.get) if known else 0
    record("cold_start_modes", not problems and len(known) == len(times), "; ".join(problems),
           cold_start_us=known.get(slowest, -1), cold_start_m=slowest)
    assert not problems, problems


@cocotb.test()
async def cycle_slip(dut):
    """fb drops one cycle during acquisition; lock must still be asserted afterwards."""
    bench = Bench(dut)
    slipped = []

    def slip(bench, start):
        closed = bench.rises.get("pump_en")
        if not slipped and closed and start - closed[-1] >= 24 * REF_PS:
            slipped.append(bench.values["out_en"])
            bench.plant.slip(bench.controls)

    bench.hooks.append(slip)
    try:
        time = await cold_start(bench)
    finally:
        bench.stop()
    problems = []
    if not slipped:
        problems.append("no slip was made")
    elif slipped[0]:
        problems.append("lock came before the slip")
    if time is None:
        problems.append("no lock after the slip")
    record("cycle_slip", not problems, "; ".join(problems), lock_us=time if time is not None else -1)
    assert not problems, problems


def lead(seconds, held):
    """A next-cycle action that moves fb by seconds, with vctrl held or released."""
    def action(bench):
        bench.plant.hold(held)
        bench.plant.advance(bench.controls, seconds)
    return action


@cocotb.test()
async def lead_after_lock(dut):
    """fb leading by 1 ns after lock: two cycles are an excursion that keeps lock, a held lead is
    a drift and unlocks DRIFT_CYCLES after the flag."""
    bench = Bench(dut)
    problems = []
    try:
        await hold_lock(bench)

        # a lead for two cycles, with vctrl held meanwhile so that the loop does not pull it in
        bench.next_cycle(lead(1e-9, True))
        await bench.wait_cycles(2)
        bench.next_cycle(lead(-1e-9, False))
        if await bench.until(lambda: not bench.values["out_en"], 60) is not None:
            problems.append("two cycles outside the window unlocked")
        status = await bench.read(STATUS)
        if status & UNLOCK or not status & EXCURSION:
            problems.append(f"STATUS {status:#x} after two cycles outside")
        await bench.write(STATUS, EXCURSION)

        # a held lead: early is retimed by two flops, DRIFT_CYCLES outside unlock, and out_en
        # follows the sequencer one cycle later
        bench.next_cycle(lead(1e-9, True))
        early = await bench.until(lambda: str(dut.early.value) == "1", 4)
        dropped = await bench.until(lambda: not bench.values["out_en"], DRIFT_LATENCY + 10)
        status = await bench.read(STATUS)
        if early is None:
            problems.append("early was not set")
        elif dropped is None:
            problems.append("a held lead did not unlock")
        elif dropped != DRIFT_LATENCY:
            problems.append(f"out_en fell {dropped} cycles after early, not {DRIFT_LATENCY}")
        if not status & UNLOCK:
            problems.append("STATUS does not show unlock")
        if bench.values["track_en"]:
            problems.append("track_en stayed high")
    finally:
        bench.stop()
    record("lead_after_lock", not problems, "; ".join(problems), drift_cycles=dropped if dropped is not None else -1)
    assert not problems, problems


def slip_held(bench):
    """fb drops a whole cycle with vctrl held from then on, so that the phase comes straight back
    inside the window; plant.hold(False) lets it go."""
    def action(bench):
        bench.plant.hold(True)
        bench.plant.slip(bench.controls)
    bench.next_cycle(action)


@cocotb.test()
async def slip_after_lock(dut):
    """fb drops a whole cycle after lock, its phase straight back inside the window: the slip alone
    unlocks, and the loop relocks on the kept band and trim without a search."""
    bench = Bench(dut)
    problems = []
    figures = {}
    try:
        await hold_lock(bench)
        kept = bench.values["band"], bench.values["trim"]
        windows = len(bench.rises.get("cnt_en", []))
        slipped = bench.cycles
        slip_held(bench)
        dropped = await bench.until(lambda: not bench.values["out_en"], 30)
        if dropped is None:
            problems.append("the slip did not unlock")
        else:
            figures["gated_after_cycles"] = bench.cycles - slipped
            if await bench.until(lambda: bench.values["out_en"], COLD_START_CYCLES) is None:
                problems.append("no relock after the slip")
            else:
                figures["relock_us"] = (bench.cycles - slipped) * REF_PS * 1e-6
        figures["flagged_cycles"] = sum(bench.flags[slipped:slipped + 30])
        status = await bench.read(STATUS)
        if not status & UNLOCK or state_of(status) != STATE_LOCKED:
            problems.append(f"STATUS {status:#x} after the slip")
        if (bench.values["band"], bench.values["trim"]) != kept or len(bench.rises.get("cnt_en", [])) != windows:
            problems.append("band and trim not kept, or the band searched again")
    finally:
        bench.stop()
    record("slip_after_lock", not problems, "; ".join(problems), **figures)
    assert not problems, problems


STICKY = REF_LOST | UNLOCK | ACQUIRE_FAIL | EXCURSION


def plants():
    """Each corner's plant at M = 16 and 24, as (corner, swallow, label of its figures)."""
    return [(corner, swallow, f"{corner}_m{16 + swallow}") for corner in plant.CORNERS
            for swallow in (0, SWALLOW_MAX)]


async def lock_at(bench, swallow, settle=200):
    """Cold start at M = 16 + swallow, then settle cycles in lock with STATUS's sticky bits cleared.
    Returns the band and trim in use and the times out_en has fallen so far."""
    if await cold_start(bench, swallow) is None:
        raise AssertionError(f"{bench.corner}, M = {16 + swallow}: no lock")
    await bench.wait_cycles(settle)
    await bench.write(STATUS, STICKY)
    return (bench.values["band"], bench.values["trim"]), len(bench.falls.get("out_en", []))


def worst_error_ps(bench, since_s):
    errors = [abs(error) for start, error in bench.plant.errors if start >= since_s and error is not None]
    return max(errors) * 1e12 if errors else -1


async def supply_step(bench, millivolts, cycles):
    """vdd stepped to millivolts from the corner's own, then cycles in that state: (cycles outside the
    window, worst phase error in ps, STATUS at the end, with excursion then cleared)."""
    begun = bench.cycles
    since = bench.plant.time
    bench.next_cycle(lambda bench: bench.supply(millivolts))
    await bench.wait_cycles(cycles)
    status = await bench.read(STATUS)
    await bench.write(STATUS, EXCURSION)
    return sum(bench.flags[begun:]), worst_error_ps(bench, since), status


def held_problems(bench, status, gates, kept):
    """Why the loop did not ride out a supply change: outputs gated, lock dropped, band or trim moved."""
    problems = []
    if len(bench.falls.get("out_en", [])) != gates:
        problems.append("out_en fell")
    if status & UNLOCK or state_of(status) != STATE_LOCKED:
        problems.append(f"STATUS {status:#x}")
    if (bench.values["band"], bench.values["trim"]) != kept:
        problems.append(f"band and trim {bench.values['band']}, {bench.values['trim']} after {kept}")
    return problems


@cocotb.test()
async def supply_step_locked(dut):
    """vdd stepped by +STEP_MV and -STEP_MV in lock at M = 16 and 24 on each corner's plant, each held
    400 cycles and released: a phase excursion, so out_en never falls, band and trim are kept, and the
    excursion bit is set exactly when a cycle lay outside the window."""
    problems = []
    figures = {}
    for corner, swallow, label in plants():
        bench = Bench(dut, corner)
        try:
            kept, gates = await lock_at(bench, swallow)
            for name, millivolts in (("up", STEP_MV), ("up_release", 0), ("down", -STEP_MV), ("down_release", 0)):
                flagged, worst, status = await supply_step(bench, millivolts, 400)
                figures[f"{label}_{name}_outside"] = flagged
                figures[f"{label}_{name}_error_ps"] = worst
                found = held_problems(bench, status, gates, kept)
                if bool(status & EXCURSION) != (flagged > 0):
                    found.append(f"excursion {'not ' if flagged else ''}set with {flagged} cycles outside")
                problems += [f"{label}, {name}: {problem}" for problem in found]
        finally:
            bench.stop()
    outside = [value for name, value in figures.items() if name.endswith("_outside")]
    record("supply_step_locked", not problems, "; ".join(problems), longest_outside=max(outside, default=-1),
           **figures)
    assert not problems, problems


@cocotb.test()
async def supply_step_release(dut):
    """vdd stepped by +STEP_MV and by -STEP_MV in lock and released RELEASE_CYCLES (1 us) later, at
    M = 16 and 24 on each corner's plant: no relock starts, so the release can't escalate to a
    calibration, and out_en never falls."""
    problems = []
    figures = {}
    for corner, swallow, label in plants():
        bench = Bench(dut, corner)
        try:
            kept, gates = await lock_at(bench, swallow)
            closings = len(bench.rises.get("pump_en", []))
            for name, millivolts in (("up", STEP_MV), ("down", -STEP_MV)):
                begun = bench.cycles
                bench.next_cycle(lambda bench, millivolts=millivolts: bench.supply(millivolts))
                await bench.wait_cycles(RELEASE_CYCLES)
                bench.next_cycle(lambda bench: bench.supply(0))
                await bench.wait_cycles(400)
                status = await bench.read(STATUS)
                figures[f"{label}_{name}_outside"] = sum(bench.flags[begun:])
                found = held_problems(bench, status, gates, kept)
                if len(bench.rises.get("pump_en", [])) != closings:
                    found.append("the loop was opened")
                problems += [f"{label}, {name}: {problem}" for problem in found]
        finally:
            bench.stop()
    record("supply_step_release", not problems, "; ".join(problems), **figures)
    assert not problems, problems


def ripple(millivolts, hertz):
    """A hook that holds vdd at millivolts of sine ripple about the corner's own, sampled at the
    middle of each reference cycle."""
    def hook(bench, start):
        middle = (start + HALF_PS) * 1e-12
        bench.supply(millivolts * math.sin(2 * math.pi * hertz * middle))
    return hook


@cocotb.test()
async def supply_ripple(dut):
    """vdd rippling at 5 MHz (RIPPLE_MV, the corner's) on each corner's plant at M = 16 and 24: applied
    in lock for 2500 cycles, and from reset through a cold start and 1500 cycles in lock. Lock is
    reached and held, and the controller never reaches NO_LOCK."""
    problems = []
    figures = {}
    for corner, swallow, plant_label in plants():
        for start in ("locked", "cold"):
            bench = Bench(dut, corner)
            label = f"{plant_label}_{start}"
            found = []
            try:
                if start == "locked":
                    await lock_at(bench, swallow)
                    begun = bench.cycles
                    bench.hooks.append(ripple(RIPPLE_MV[corner], RIPPLE_HZ))
                    await bench.wait_cycles(2500)
                else:
                    bench.hooks.append(ripple(RIPPLE_MV[corner], RIPPLE_HZ))
                    time = await cold_start(bench, swallow)
                    if time is None:
                        found.append("no lock")
                        figures[f"{label}_lock_us"] = -1
                    else:
                        figures[f"{label}_lock_us"] = time
                        begun = bench.cycles
                        await bench.wait_cycles(1500)
                status = await bench.read(STATUS)
                if not found:
                    since = bench.flags[begun:]
                    figures[f"{label}_outside_pct"] = 100 * sum(since) / max(1, len(since))
                    if bench.falls.get("out_en"):
                        found.append("out_en fell")
                    if status & (UNLOCK | ACQUIRE_FAIL) or state_of(status) != STATE_LOCKED:
                        found.append(f"STATUS {status:#x}")
            finally:
                bench.stop()
            problems += [f"{label}: {problem}" for problem in found]
    record("supply_ripple", not problems, "; ".join(problems), **figures)
    assert not problems, problems


@cocotb.test()
async def supply_margin(dut):
    """The largest supply step and 5 MHz ripple that keep the outputs running, on each corner's plant at
    M = 16 and 24: steps up and down of rising size, each held 400 cycles and released, and ripple of
    rising amplitude for 1000 cycles, each series ended by the first size that gates out_en. Every
    corner must hold at least the specification's range."""
    problems = []
    figures = {}
    steps = (35, 50, 70, 100, 140, 200)
    amplitudes = (17, 25, 35, 50, 70)
    for corner, swallow, label in plants():
        for sign, name in ((1, "up"), (-1, "down")):
            bench = Bench(dut, corner)
            largest = 0
            try:
                await lock_at(bench, swallow)
                for size in steps:
                    await supply_step(bench, sign * size, 400)
                    await supply_step(bench, 0, 400)
                    if bench.falls.get("out_en"):
                        break
                    largest = size
            finally:
                bench.stop()
            figures[f"{label}_step_{name}_mv"] = largest
        bench = Bench(dut, corner)
        largest = 0
        try:
            await lock_at(bench, swallow)
            for amplitude in amplitudes:
                hook = ripple(amplitude, RIPPLE_HZ)
                bench.hooks.append(hook)
                await bench.wait_cycles(1000)
                bench.hooks.remove(hook)
                bench.next_cycle(lambda bench: bench.supply(0))
                await bench.wait_cycles(200)
                if bench.falls.get("out_en"):
                    break
                largest = amplitude
        finally:
            bench.stop()
        figures[f"{label}_ripple_mv"] = largest
        if min(figures[f"{label}_step_up_mv"], figures[f"{label}_step_down_mv"]) < STEP_MV:
            problems.append(f"{label}: a step inside the range gated the outputs")
        if largest < RIPPLE_MV[corner]:
            problems.append(f"{label}: ripple inside the range gated the outputs")
    record("supply_margin", not problems, "; ".join(problems),
           least_step_mv=min((value for name, value in figures.items() if "_step_" in name), default=-1),
           least_ripple_mv=min((value for name, value in figures.items() if name.endswith("_ripple_mv")),
                               default=-1), **figures)
    assert not problems, problems


@cocotb.test()
async def stuck_control_drift(dut):
    """vctrl stuck in lock with fb 0.1 % and 1 % fast: the phase walks out of the window without a slip,
    and out_en must fall DRIFT_LATENCY cycles after the first flagged cycle reaches the pins. A walk
    slow enough to cross the whole window inside one lock block can be locked again while the fault
    lasts, so every later stretch of out_en high must end within LOCK_CYCLES + DRIFT_LATENCY cycles,
    and the second loss within RELOCK_HOLD calibrates from the start."""
    problems = []
    figures = {}
    for offset in (0.001, 0.01):
        bench = Bench(dut)
        label = f"fast_{offset * 100:g}_pct".replace(".", "_")

        def stick(bench, offset=offset):
            p = bench.params
            bench.plant.hold()
            p.offset_hz += (1 + offset) * bench.target_hz() - p.ring(bench.controls.band, bench.plant.vctrl)

        try:
            await lock_at(bench, SWALLOW_MAX)
            stuck = bench.cycles
            windows = len(bench.rises.get("cnt_en", []))
            bench.next_cycle(stick)
            flagged = await bench.until(lambda: str(dut.early.value) == "1" or str(dut.late.value) == "1", 400)
            dropped = None if flagged is None else await bench.until(lambda: not bench.values["out_en"],
                                                                      DRIFT_LATENCY + 10)
            if flagged is None or dropped is None:
                problems.append(f"{label}: {'no flag' if flagged is None else 'out_en stayed high'}")
                continue
            figures[f"{label}_flag_after_cycles"] = bench.cycles - stuck - dropped
            figures[f"{label}_gated_after_cycles"] = bench.cycles - stuck
            if dropped != DRIFT_LATENCY:
                problems.append(f"{label}: out_en fell {dropped} cycles after the flag, not {DRIFT_LATENCY}")
            status = await bench.read(STATUS)
            if not status & UNLOCK:
                problems.append(f"{label}: STATUS {status:#x} does not show unlock")

            gated_ps = bench.falls["out_en"][-1]
            await bench.wait_cycles(2 * ACQUIRE_CYCLES)
            rises = [rise for rise in bench.rises.get("out_en", []) if rise > gated_ps]
            falls = [fall for fall in bench.falls["out_en"] if fall > gated_ps]
            if bench.values["out_en"]:
                falls.append(bench.start_ps + bench.cycles * REF_PS)
            spans = [(fall - rise) // REF_PS for rise, fall in zip(rises, falls)]
            figures[f"{label}_enabled_again"] = len(rises)
            figures[f"{label}_longest_enabled_cycles"] = max(spans, default=0)
            if max(spans, default=0) > LOCK_CYCLES + DRIFT_LATENCY:
                problems.append(f"{label}: out_en high {max(spans)} cycles with vctrl stuck")
            if len(rises) > 1 and len(bench.rises.get("cnt_en", [])) == windows:
                problems.append(f"{label}: out_en rose {len(rises)} times without a calibration")
        finally:
            bench.stop()
    record("stuck_control_drift", not problems, "; ".join(problems), **figures)
    assert not problems, problems


@cocotb.test()
async def slip_then_step(dut):
    """A slip with fewer than four flagged cycles gates the outputs and relocks on the kept band and
    trim; 25 mV supply steps and then a lead of fb by 1 ns for two cycles after the relock are
    excursions at most, not slips, and out_en holds. On the regulated rail the steps leave every cycle
    inside the window, so the lead is the excursion that the case needs."""
    bench = Bench(dut)
    problems = []
    figures = {}
    try:
        kept, _ = await lock_at(bench, SWALLOW_MAX)
        slipped = bench.cycles
        slip_held(bench)
        if await bench.until(lambda: not bench.values["out_en"], 30) is None:
            raise AssertionError("the slip did not unlock")
        if await bench.until(lambda: bench.values["out_en"], COLD_START_CYCLES) is None:
            raise AssertionError("no relock after the slip")
        figures["slip_flagged_cycles"] = sum(bench.flags[slipped:bench.cycles])
        if figures["slip_flagged_cycles"] >= 4:
            problems.append(f"the slip flagged {figures['slip_flagged_cycles']} cycles")
        bench.next_cycle(lambda bench: bench.plant.hold(False))
        await bench.wait_cycles(200)
        await bench.write(STATUS, STICKY)
        gates = len(bench.falls.get("out_en", []))
        for name, millivolts in (("up", 25), ("release", 0), ("down", -25), ("down_release", 0)):
            flagged, worst, status = await supply_step(bench, millivolts, 400)
            figures[f"step_{name}_outside"] = flagged
            found = held_problems(bench, status, gates, kept)
            if bool(status & EXCURSION) != (flagged > 0):
                found.append(f"excursion {'not ' if flagged else ''}set with {flagged} cycles outside")
            problems += [f"{name}: {problem}" for problem in found]

        # a lead for two cycles, vctrl held meanwhile so that the loop does not pull it in
        begun = bench.cycles
        bench.next_cycle(lead(1e-9, True))
        await bench.wait_cycles(2)
        bench.next_cycle(lead(-1e-9, False))
        await bench.wait_cycles(200)
        status = await bench.read(STATUS)
        figures["lead_outside"] = sum(bench.flags[begun:bench.cycles])
        found = held_problems(bench, status, gates, kept)
        if not figures["lead_outside"]:
            found.append("the lead left every cycle inside the window")
        if not status & EXCURSION:
            found.append("excursion not set after the lead")
        problems += [f"lead: {problem}" for problem in found]
    finally:
        bench.stop()
    record("slip_then_step", not problems, "; ".join(problems), **figures)
    assert not problems, problems


async def miss_reference_edge(bench, quarter, problems, search=False):
    """One reference edge left out in lock, in the cycle after the marker's quarter count reads
    quarter. Lock must come back without a band search (with one when search is set). Returns the
    microseconds from the missing edge to lock again (0 when lock held) and those with out_en low."""
    if await bench.until(lambda: int(bench.dut.quarter.value) == quarter, 8) is None:
        problems.append(f"the quarter count never read {quarter}")
        return None, None
    kept = bench.values["band"], bench.values["trim"]
    windows = len(bench.rises.get("cnt_en", []))
    presets = len(bench.rises.get("track_pre", []))
    missed = bench.cycles
    await bench.skip_edge()

    if await bench.until(lambda: not bench.values["out_en"], 40) is None:
        if search:
            problems.append("lock held")
        return 0.0, 0.0
    gated = bench.cycles
    if await bench.until(lambda: bench.values["out_en"], COLD_START_CYCLES) is None:
        problems.append("no lock after the missing edge")
        return None, None
    searched = len(bench.rises.get("cnt_en", [])) != windows
    preset = len(bench.rises.get("track_pre", [])) != presets
    if searched != search:
        problems.append("the band was searched again" if searched else "the band was not searched again")
    if preset != search:
        problems.append("the tracker was preset" if preset else "the tracker was not preset")
    if not search and (bench.values["band"], bench.values["trim"]) != kept:
        problems.append(f"band and trim {bench.values['band']}, {bench.values['trim']} after {kept}")
    if bench.values["ref_lost"] or "ref_lost" in bench.rises:
        problems.append("ref_lost rose")
    return (bench.cycles - missed) * REF_PS * 1e-6, (bench.cycles - gated) * REF_PS * 1e-6


@cocotb.test()
async def reference_edge_missing(dut):
    """One reference edge missing in lock, at each phase of the watchdog's marker and on each
    corner's plant: lock comes back on the kept band and trim, without a search."""
    problems = []
    figures = {}
    for corner in plant.CORNERS:
        for quarter in range(4):
            bench = Bench(dut, corner)
            found = []
            try:
                if await cold_start(bench) is None:
                    raise AssertionError(f"{corner}: no lock")
                await bench.wait_cycles(200)
                relock, gated = await miss_reference_edge(bench, quarter, found)
                if relock is not None:
                    figures[f"relock_{corner}_{quarter}_us"] = relock
                    figures[f"gated_{corner}_{quarter}_us"] = gated
                    await bench.wait_cycles(20)
                    status = await bench.read(STATUS)
                    if state_of(status) != STATE_LOCKED or not status & UNLOCK:
                        found.append(f"STATUS {status:#x} after the relock")
            finally:
                bench.stop()
            problems += [f"{corner}, quarter {quarter}: {problem}" for problem in found]
    relocks = [value for name, value in figures.items() if name.startswith("relock_")]
    gates = [value for name, value in figures.items() if name.startswith("gated_")]
    record("reference_edge_missing", not problems and len(relocks) == 4 * len(plant.CORNERS),
           "; ".join(problems), slowest_relock_us=max(relocks, default=-1), longest_gated_us=max(gates, default=-1),
           **figures)
    assert not problems, problems


@cocotb.test()
async def reference_edges_repeated(dut):
    """Missing reference edges in lock: one relocks on the kept band and trim, another after the
    relock has held for RELOCK_HOLD cycles relocks again, a third soon after that relock calibrates
    from the start, and a fourth after the calibration relocks."""
    bench = Bench(dut)
    problems = []
    figures = {}
    steps = [("first", 200, False), ("after_hold", RELOCK_HOLD + 100, False), ("soon_after", 200, True),
             ("after_calibration", 200, False)]
    try:
        if await cold_start(bench) is None:
            raise AssertionError("no lock")
        for name, wait, search in steps:
            await bench.wait_cycles(wait)
            found = []
            relock, _ = await miss_reference_edge(bench, 0, found, search)
            problems += [f"{name}: {problem}" for problem in found]
            if relock is None:
                break
            figures[f"relock_{name}_us"] = relock
    finally:
        bench.stop()
    record("reference_edges_repeated", not problems and len(figures) == len(steps), "; ".join(problems), **figures)
    assert not problems, problems


@cocotb.test()
async def relock_bound(dut):
    """A reference edge missing in lock while the pump's currents are crossed: the relock on the
    kept band and trim ends at ACQUIRE's bound, the full calibration that follows misses too, and
    the controller stops in NO_LOCK with acquire_fail."""
    bench = Bench(dut)
    p = bench.params
    problems = []
    figures = {}
    try:
        if await cold_start(bench) is None:
            raise AssertionError("no lock")
        await bench.wait_cycles(200)
        windows = len(bench.rises["cnt_en"])
        p.pump_up, p.pump_dn = -p.pump_dn, -p.pump_up
        await bench.skip_edge()

        if await bench.until(lambda: not bench.values["out_en"], 40) is None:
            raise AssertionError("lock held")
        if await bench.until(lambda: not bench.values["pump_en"], ACQUIRE_CYCLES + 8) is None:
            raise AssertionError("the relock outlasted its bound")
        figures["relock_cycles"] = (bench.falls["pump_en"][-1] - bench.falls["out_en"][-1]) // REF_PS
        if figures["relock_cycles"] != ACQUIRE_CYCLES:
            problems.append(f"the relock held the loop closed {figures['relock_cycles']} cycles")
        if len(bench.rises["cnt_en"]) != windows:
            problems.append("the band was searched during the relock")
        status = await bench.read(STATUS)
        if (state_of(status), status & (ACQUIRE_FAIL | CALIBRATED)) != (STATE_PRESET, 0):
            problems.append(f"STATUS {status:#x} after the relock's miss")

        if await bench.until(lambda: bench.values["pump_en"], COLD_START_CYCLES) is None:
            raise AssertionError("the loop did not close after the calibration")
        if len(bench.rises["cnt_en"]) - windows < 8:
            problems.append(f"{len(bench.rises['cnt_en']) - windows} counting windows in the calibration")
        if await bench.until(lambda: not bench.values["pump_en"], ACQUIRE_CYCLES + 8) is None:
            raise AssertionError("ACQUIRE outlasted its bound after the calibration")
        status = await bench.read(STATUS)
        if (state_of(status), status & (ACQUIRE_FAIL | CALIBRATED)) != (STATE_NO_LOCK, ACQUIRE_FAIL | CALIBRATED):
            problems.append(f"STATUS {status:#x} after the second miss")
        figures["unlock_to_fail_us"] = (bench.falls["pump_en"][-1] - bench.falls["out_en"][-1]) * 1e-6
    finally:
        bench.stop()
    record("relock_bound", not problems, "; ".join(problems), **figures)
    assert not problems, problems


@cocotb.test()
async def fb_alias(dut):
    """ref_lost must stay low with the reference running, whatever fb's rate: 125 MHz, near it,
    half of it, and 250 MHz with fb's edges on the reference's."""
    problems = []
    for fb_hz, aligned in [(62.5e6, False), (125e6, False), (125.5e6, False), (250e6, True), (500e6, False)]:
        bench = Bench(dut)
        bench.params.fixed_hz = fb_hz * (16 + SWALLOW_MAX)
        if aligned:
            bench.next_cycle(lambda bench: bench.plant.place(bench.controls, 0.0))
        try:
            await bench.reset()
            lost = await bench.until(lambda: bench.values["ref_lost"], 400)
            rises = [error for _, error in bench.plant.errors[-100:] if error is not None]
        finally:
            bench.stop()
        if lost is not None:
            problems.append(f"ref_lost with fb at {fb_hz / 1e6:.1f} MHz")
        if aligned and (not rises or max(abs(error) for error in rises) > 1e-12):
            problems.append("fb was not on the reference's edges")
    record("fb_alias", not problems, "; ".join(problems))
    assert not problems, problems


async def stop_reference(bench, ring_hz, problems):
    """Stops the reference for 2 us and restores it; returns the relock time in microseconds."""
    bench.ref_running = False
    bench.params.fixed_hz = ring_hz
    lost = await bench.until(lambda: bench.values["ref_lost"], 40)
    if lost is None:
        problems.append("ref_lost did not rise")
        return None
    if any(bench.values[name] for name in ("pump_en", "out_en", "track_en")):
        problems.append("pump_en, out_en or track_en stayed high without the reference")
    try:
        await bench.read(STATUS)
        problems.append("a bus access completed without the reference")
    except AssertionError:
        pass
    await bench.wait_cycles(500 - lost - 8)
    if bench.values["pump_en"] or bench.values["out_en"]:
        problems.append("outputs rose while the reference was stopped")

    bench.ref_running = True
    restore = bench.cycles
    if await bench.until(lambda: not bench.values["ref_lost"], 40) is None:
        problems.append("ref_lost stayed high after the reference returned")
    bench.params.fixed_hz = None
    status = await bench.read(STATUS, 20)
    if not status & REF_LOST:
        problems.append(f"STATUS {status:#x} does not keep ref_lost")
    await bench.write(STATUS, REF_LOST)
    if await bench.until(lambda: bench.values["out_en"], COLD_START_CYCLES) is None:
        problems.append("no lock after the reference returned")
        return None
    relock = (bench.cycles - restore) * REF_PS * 1e-6
    status = await bench.read(STATUS)
    if status & REF_LOST or not status & LOCKED:
        problems.append(f"STATUS {status:#x} after relock")
    return relock


@cocotb.test()
async def reference_stop(dut):
    """The reference stops for 2 us in lock and returns, at each phase of the watchdog's marker,
    twice with the ring at its own rate and twice at 13.8 GHz (fb at 860 MHz, the fastest ring over
    16): ref_lost, the pump off, a sticky STATUS bit, restart and lock."""
    bench = Bench(dut)
    problems = []
    relocks = []
    try:
        if await cold_start(bench) is None:
            raise AssertionError("no lock")
        for phase, ring_hz in enumerate((None, None, 13.8e9, 13.8e9)):
            await bench.wait_cycles(50 + phase)
            found = []
            relocks.append(await stop_reference(bench, ring_hz, found))
            label = "its own rate" if ring_hz is None else f"{ring_hz / 1e9:.1f} GHz"
            problems += [f"ring at {label}, phase {phase}: {problem}" for problem in found]
            if relocks[-1] is None:
                raise AssertionError("; ".join(problems))
    finally:
        bench.stop()
    known = [time for time in relocks if time is not None]
    record("reference_stop", not problems, "; ".join(problems), slowest_relock_us=max(known) if known else -1)
    assert not problems, problems


@cocotb.test()
async def frequency_offset(dut):
    """fb 1 % fast with vctrl stuck, and 0.1 % fast, whose phase then stays inside the window for
    about 30 cycles after each slip: lock must never be asserted."""
    problems = []
    for offset, cycles in ((0.01, 500), (0.001, 2000)):
        bench = Bench(dut)

        def stick(bench, offset=offset):
            p = bench.params
            bench.plant.hold()
            p.offset_hz += (1 + offset) * bench.target_hz() - p.ring(bench.controls.band, bench.plant.vctrl)

        bench.hooks.append(at_closing(stick))
        try:
            await bench.reset()
            closed = await bench.until(lambda: bench.values["pump_en"], COLD_START_CYCLES)
            locked = None if closed is None else await bench.until(lambda: bench.values["out_en"], cycles)
        finally:
            bench.stop()
        if closed is None:
            problems.append(f"{offset:.2%}: the loop never closed")
        if locked is not None:
            problems.append(f"{offset:.2%}: lock asserted")
    record("frequency_offset", not problems, "; ".join(problems))
    assert not problems, problems


async def end_code(dut, case, band, share):
    """The ring scaled so that band's VMID frequency is share of the target at M = 24: the search
    ends there and must keep it, the target lying between its VLO and VHI counts."""
    bench = Bench(dut)
    presets = bench.params.presets
    target = (16 + SWALLOW_MAX) * REF_HZ
    bench.params.scale = share * target / bench.ring(band, presets["vmid"])
    problems = []
    if not bench.ring(band, presets["vlo"]) < target < bench.ring(band, presets["vhi"]):
        problems.append("the case does not put the target between VLO and VHI")
    try:
        time = await cold_start(bench)
        status = await bench.read(STATUS)
    finally:
        bench.stop()
    if time is None:
        problems.append("no lock")
    if bench.values["band"] != band:
        problems.append(f"band {bench.values['band']}")
    if status & SEARCH_FAIL:
        problems.append("search_fail set")
    record(case, not problems, "; ".join(problems), lock_us=time if time is not None else -1)
    assert not problems, problems


@cocotb.test()
async def end_code_0(dut):
    """Band 0 reaches the target only above VMID."""
    await end_code(dut, "end_code_0", 0, 0.98)


@cocotb.test()
async def end_code_63(dut):
    """Band 63 reaches the target only below VMID."""
    await end_code(dut, "end_code_63", 63, 1.015)


async def search_fail(dut, case, band, preset, share):
    """The ring scaled so that band's frequency at the named preset is share of the target, out of
    reach: search_fail set, outputs gated."""
    bench = Bench(dut)
    target = (16 + SWALLOW_MAX) * REF_HZ
    bench.params.scale = share * target / bench.ring(band, bench.params.presets[preset])
    problems = []
    try:
        await bench.reset()
        opened = await bench.until(lambda: bench.values["out_en"] or bench.values["pump_en"], 1000)
        status = await bench.read(STATUS)
    finally:
        bench.stop()
    if not status & SEARCH_FAIL:
        problems.append(f"search_fail not set (STATUS {status:#x})")
    if opened is not None:
        problems.append("outputs or pump enabled")
    if bench.values["band"] != band:
        problems.append(f"band {bench.values['band']}")
    record(case, not problems, "; ".join(problems))
    assert not problems, problems


@cocotb.test()
async def search_fail_slow(dut):
    """Even band 0 at VHI is below the target."""
    await search_fail(dut, "search_fail_slow", 0, "vhi", 0.95)


@cocotb.test()
async def search_fail_fast(dut):
    """Even band 63 at VLO is above the target."""
    await search_fail(dut, "search_fail_fast", 63, "vlo", 1.05)


@cocotb.test()
async def acquire_bound(dut):
    """The pump's up and down currents crossed, so that the loop runs vctrl to a rail and never
    locks: each ACQUIRE ends at its bound, the first miss calibrates again, the second sets
    acquire_fail with the pump off and the outputs gated. A restart with the pump mended locks."""
    bench = Bench(dut)
    p = bench.params
    up, down = p.pump_up, p.pump_dn

    # crossed rather than dead: with no pump a ring that closes near the target stays near it, or
    # drifts slowly through it on its leakage, and can meet the lock rule by chance
    p.pump_up, p.pump_dn = -down, -up
    problems = []
    figures = {}

    def watch(bench, start):
        if bench.values["pump_en"]:
            attempt = len(bench.rises["pump_en"])
            figures[f"vctrl_end_{attempt}_mv"] = (bench.plant.vctrl - p.presets["vmid"]) * 1e3

    bench.hooks.append(watch)
    try:
        await bench.reset()
        windows = []
        for attempt in (1, 2):
            counted = len(bench.rises.get("cnt_en", []))
            if await bench.until(lambda: bench.values["pump_en"], COLD_START_CYCLES) is None:
                raise AssertionError(f"the loop did not close for attempt {attempt}")
            windows.append(len(bench.rises["cnt_en"]) - counted)
            if await bench.until(lambda: not bench.values["pump_en"], ACQUIRE_CYCLES + 8) is None:
                raise AssertionError(f"ACQUIRE outlasted its bound in attempt {attempt}")
            held = (bench.falls["pump_en"][-1] - bench.rises["pump_en"][-1]) // REF_PS
            figures[f"acquire_cycles_{attempt}"] = held
            if held != ACQUIRE_CYCLES:
                problems.append(f"attempt {attempt}: ACQUIRE held {held} cycles")
            status = await bench.read(STATUS)
            expected = (STATE_PRESET, 0) if attempt == 1 else (STATE_NO_LOCK, ACQUIRE_FAIL | CALIBRATED)
            if (state_of(status), status & (ACQUIRE_FAIL | CALIBRATED)) != expected:
                problems.append(f"attempt {attempt}: STATUS {status:#x} after the miss")
        bench.hooks.remove(watch)
        figures["acquire_fail_us"] = (bench.falls["pump_en"][-1] - bench.release_ps) * 1e-6
        if windows[0] < 8 or windows[1] != windows[0]:
            problems.append(f"counting windows {windows[0]} in the calibration, {windows[1]} in the recalibration")

        # the failed state holds: no third closing, no counting, outputs gated, vctrl forced to VMID
        await bench.wait_cycles(600)
        if len(bench.rises["pump_en"]) != 2 or len(bench.rises["cnt_en"]) != sum(windows):
            problems.append("the controller left the failed state by itself")
        if "out_en" in bench.rises:
            problems.append("out_en rose")
        values = bench.values
        if (values["pump_en"] or values["out_en"] or values["track_en"] or not values["force_en"]
                or not values["track_pre"] or values["vsel"] != 1):
            problems.append("pump, tracker or outputs not in the safe state")
        figures["vctrl_held_mv"] = (bench.plant.vctrl - p.presets["vmid"]) * 1e3
        if abs(figures["vctrl_held_mv"]) > 5:
            problems.append(f"vctrl {figures['vctrl_held_mv']:.1f} mV from VMID in the failed state")

        # the bit cannot be cleared while the failure lasts, and stays after the restart until cleared
        await bench.write(STATUS, ACQUIRE_FAIL)
        if not await bench.read(STATUS) & ACQUIRE_FAIL:
            problems.append("acquire_fail cleared in the failed state")
        p.pump_up, p.pump_dn = up, down
        await bench.write(CTRL, ENABLE | RESTART | TRACKING)
        status = await bench.read(STATUS)
        if state_of(status) != STATE_PRESET or not status & ACQUIRE_FAIL:
            problems.append(f"STATUS {status:#x} after the restart")
        restart = bench.cycles
        if await bench.until(lambda: bench.values["out_en"], COLD_START_CYCLES) is None:
            problems.append("no lock after the restart")
        else:
            figures["relock_us"] = (bench.cycles - restart) * REF_PS * 1e-6
            await bench.write(STATUS, ACQUIRE_FAIL)
            status = await bench.read(STATUS)
            if status & ACQUIRE_FAIL or not status & LOCKED:
                problems.append(f"STATUS {status:#x} after the write-one")
    finally:
        bench.stop()
    record("acquire_bound", not problems, "; ".join(problems), **figures)
    assert not problems, problems


async def track_landing(dut, case, side):
    """ss_hot, M = 16, the band landing at the limit (0.15 vdd from VMID): after lock the tracker
    pulls vctrl back to VMID, and lock must hold for 20 us after tracking starts."""
    bench = Bench(dut, "ss_hot")
    p = bench.params
    vmid = p.presets["vmid"]
    landing = side * 0.15 * p.vdd

    def offset(bench):
        p.offset_hz += bench.target_hz() - p.ring(bench.controls.band, vmid + landing)

    bench.hooks.append(at_closing(offset))
    problems = []
    figures = {}
    try:
        if await cold_start(bench, 0) is None:
            raise AssertionError("no lock")
        figures["locked_vctrl_mv"] = (bench.plant.vctrl - vmid) * 1e3
        if await bench.until(lambda: bench.values["track_en"], 4) is None:
            raise AssertionError("track_en did not rise after lock")
        errors_from = len(bench.plant.errors)
        dropped = await bench.until(lambda: not bench.values["out_en"] or not bench.values["track_en"], 5000)
        status = await bench.read(STATUS)
        errors = [abs(error) for _, error in bench.plant.errors[errors_from:] if error is not None]
        figures["final_vctrl_mv"] = (bench.plant.vctrl - vmid) * 1e3
        figures["worst_error_ps"] = max(errors) * 1e12 if errors else -1
    finally:
        bench.stop()
    if dropped is not None:
        problems.append(f"lock lost {dropped} cycles after tracking started")
    if status & UNLOCK:
        problems.append("STATUS shows unlock")
    if abs(figures["final_vctrl_mv"]) >= abs(landing) * 1e3 * 0.5:
        problems.append(f"vctrl still {figures['final_vctrl_mv']:.1f} mV from VMID")
    record(case, not problems, "; ".join(problems), **figures)
    assert not problems, problems


@cocotb.test()
async def track_landing_low(dut):
    """Locked 0.15 vdd below VMID."""
    await track_landing(dut, "track_landing_low", -1)


@cocotb.test()
async def track_landing_high(dut):
    """Locked 0.15 vdd above VMID."""
    await track_landing(dut, "track_landing_high", 1)


@cocotb.test()
async def mode_write_locked(dut):
    """A MODE write in lock gates the outputs, presets the tracker and relocks at the new M."""
    bench = Bench(dut)
    problems = []
    relock_us = -1
    try:
        if await cold_start(bench) is None:
            raise AssertionError("no lock")
        await bench.wait_cycles(40)
        await bench.write(MODE, 0x10)
        gated = await bench.until(lambda: not bench.values["out_en"] and bench.values["track_pre"] and
                                  bench.values["force_en"] and not bench.values["pump_en"], 2)
        if gated is None:
            problems.append("outputs not gated after the write")
        start = bench.cycles
        if await bench.until(lambda: bench.values["out_en"], COLD_START_CYCLES) is None:
            problems.append("no lock at M = 16")
        elif bench.values["s"] != 0 or bench.values["post"] != 1:
            problems.append(f"s {bench.values['s']}, post {bench.values['post']}")
        else:
            problems += [check for check in (bench.band_error(), bench.trim_error()) if check]
            relock_us = (bench.cycles - start) * REF_PS * 1e-6
    finally:
        bench.stop()
    record("mode_write_locked", not problems, "; ".join(problems), relock_us=relock_us)
    assert not problems, problems


@cocotb.test()
async def restart_calibration(dut):
    """A restart during the band search presets again, searches from the top and locks."""
    bench = Bench(dut)
    problems = []
    try:
        await bench.reset()
        await bench.wait_cycles(BIAS_CYCLES + 86)
        state = state_of(await bench.read(STATUS))
        if state != STATE_SEARCH:
            problems.append(f"state {state} rather than the search before the restart")
        await bench.write(CTRL, ENABLE | RESTART | TRACKING)
        state = state_of(await bench.read(STATUS))
        if state != STATE_PRESET:
            problems.append(f"state {state} after the restart")
        if await bench.until(lambda: bench.values["cnt_en"], 24) is not None:
            problems.append("counting resumed without the preset time")
        if await bench.until(lambda: bench.values["cnt_en"], 40) is None:
            problems.append("the search did not start again")
        elif bench.values["band"] != 32:
            problems.append(f"the search restarted at band {bench.values['band']}")
        if await bench.until(lambda: bench.values["out_en"], COLD_START_CYCLES) is None:
            problems.append("no lock after the restart")
    finally:
        bench.stop()
    record("restart_calibration", not problems, "; ".join(problems))
    assert not problems, problems


class Bridge:
    """The bring-up program (MAHCLK_BRINGUP) on a pipe: each register access that it sends becomes
    an APB transfer, each wait reference cycles, and each of its results is handed to on_result
    while the simulation stands at that point."""

    def __init__(self, bench, actions, on_result=None):
        program = os.environ.get("MAHCLK_BRINGUP")
        if not program or not os.path.exists(program):
            raise AssertionError(f"no bring-up program at {program!r} (MAHCLK_BRINGUP)")
        self.bench = bench
        self.on_result = on_result
        self.results = []
        self.writes = []
        self.timeouts = 0
        self.process = subprocess.Popen([program, *map(str, actions)], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, text=True)

    async def access(self, address, data, write):
        bench = self.bench
        transfer = Transfer(address, data, write)
        bench.bus.append(transfer)
        if await bench.until(lambda: transfer.done, BRIDGE_TIMEOUT_CYCLES) is None:
            # a transfer already on the bus can't be taken back, and ends when ref returns
            if transfer in bench.bus:
                bench.bus.remove(transfer)
            self.timeouts += 1
            return "T"
        if transfer.error or transfer.result is None:
            return "E"
        return f"D {int(transfer.result, 2):08x}" if not write else "K"

    async def run(self):
        """The program's exit code, after every request has been served."""
        process = self.process
        try:
            for _ in range(BRIDGE_REQUESTS):
                line = process.stdout.readline()
                if not line:
                    raise AssertionError("the bring-up program ended without its Q line")
                kind, _, rest = line.rstrip("\n").partition(" ")
                if kind == "R":
                    reply = await self.access(int(rest, 16), 0, False)
                elif kind == "W":
                    address, data = (int(field, 16) for field in rest.split())
                    self.writes.append((self.bench.cycles, address, data))
                    reply = await self.access(address, data, True)
                elif kind == "C":
                    await self.bench.wait_cycles(int(rest))
                    reply = "K"
                elif kind == "M":
                    cocotb.log.info(f"bring-up: {rest}")
                    continue
                elif kind == "A":
                    action, result, *fields = rest.split()
                    found = {"action": action, "result": result, "cycle": self.bench.cycles}
                    found.update((key, int(value, 0)) for key, value in (field.split("=") for field in fields))
                    self.results.append(found)
                    cocotb.log.info(f"bring-up {action}: {result}, {fields}")
                    if self.on_result is not None:
                        self.on_result(len(self.results) - 1, found)
                    continue
                elif kind == "Q":
                    return process.wait()
                else:
                    raise AssertionError(f"the bring-up program sent {line!r}")
                process.stdin.write(reply + "\n")
                process.stdin.flush()
            raise AssertionError(f"the bring-up program made more than {BRIDGE_REQUESTS} requests")
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()

    def restarts(self):
        """Writes that restart calibration: CTRL with restart set."""
        return sum(1 for _, address, data in self.writes if address == CTRL and data & RESTART)


def mode_problems(bench, swallow, post):
    problems = []
    if bench.values["s"] != swallow or bench.values["post"] != post:
        problems.append(f"s {bench.values['s']}, post {bench.values['post']}")
    if not bench.values["out_en"]:
        problems.append("out_en low")
    problems += [check for check in (bench.band_error(), bench.trim_error()) if check]
    return problems


async def bringup_modes(dut, case, corner):
    """The bring-up started at every M and post-divider code in turn, each from the off state."""
    bench = Bench(dut, corner)
    modes = [(swallow, post) for swallow in range(SWALLOW_MAX + 1) for post in range(3)]
    actions = [item for swallow, post in modes for item in ("start", swallow, post)]
    problems = []
    times = []

    def on_result(index, found):
        swallow, post = modes[index]
        label = f"M = {16 + swallow}, post {post}"
        if found["result"] != "locked":
            problems.append(f"{label}: {found['result']}")
            return
        problems.extend(f"{label}: {problem}" for problem in mode_problems(bench, swallow, post))
        begun = bridge.results[index - 1]["cycle"] if index else start
        times.append((found["cycle"] - begun) * REF_PS * 1e-6)

    try:
        await bench.reset()
        start = bench.cycles
        bridge = Bridge(bench, actions, on_result)
        code = await bridge.run()
    finally:
        bench.stop()
    if code != 0 or len(bridge.results) != len(modes):
        problems.append(f"exit {code} after {len(bridge.results)} of {len(modes)} modes")
    record(case, not problems, "; ".join(problems), slowest_us=max(times) if times else -1,
           modes=len(times))
    assert not problems, problems


@cocotb.test()
async def bringup_modes_tt(dut):
    """Every mode at tt."""
    await bringup_modes(dut, "bringup_modes_tt", "tt")


@cocotb.test()
async def bringup_modes_ss_hot(dut):
    """Every mode on the ss_hot plant, the corner of least landing and drift margin."""
    await bringup_modes(dut, "bringup_modes_ss_hot", "ss_hot")


@cocotb.test()
async def bringup_search_fail(dut):
    """No band reaches the target: the bring-up reports search_fail, searches once more, and then
    gives up with the outputs gated."""
    bench = Bench(dut)
    target = (16 + SWALLOW_MAX) * REF_HZ
    bench.params.scale = 0.95 * target / bench.ring(0, bench.params.presets["vhi"])
    problems = []
    try:
        await bench.reset()
        bridge = Bridge(bench, ["start", SWALLOW_MAX, 0])
        code = await bridge.run()
        await bench.wait_cycles(200)
        status = await bench.read(STATUS)
    finally:
        bench.stop()
    found = bridge.results[-1] if bridge.results else {}
    if code != 1 or found.get("result") != "search_fail":
        problems.append(f"exit {code}, result {found.get('result')}")
    if found.get("retries") != 1 or bridge.restarts() != 1:
        problems.append(f"{found.get('retries')} retries reported, {bridge.restarts()} restarts written")
    if not status & SEARCH_FAIL or state_of(status) != 14:
        problems.append(f"STATUS {status:#x} after giving up")
    if "out_en" in bench.rises or "pump_en" in bench.rises:
        problems.append("pump or outputs enabled")
    record("bringup_search_fail", not problems, "; ".join(problems),
           searches=len(bench.rises.get("cnt_en", [])))
    assert not problems, problems


@cocotb.test()
async def bringup_acquire_fail(dut):
    """The pump's currents crossed: the controller's two attempts end in acquire_fail, which the
    bring-up reports without waiting out its own bound."""
    bench = Bench(dut)
    p = bench.params
    p.pump_up, p.pump_dn = -p.pump_dn, -p.pump_up
    problems = []
    try:
        await bench.reset()
        start = bench.cycles
        bridge = Bridge(bench, ["start", SWALLOW_MAX, 0])
        code = await bridge.run()
        reported = bench.cycles - start
    finally:
        bench.stop()
    found = bridge.results[-1] if bridge.results else {}
    if code != 1 or found.get("result") != "acquire_fail":
        problems.append(f"exit {code}, result {found.get('result')}")
    if len(bench.rises.get("pump_en", [])) != 2 or bridge.restarts():
        problems.append(f"{len(bench.rises.get('pump_en', []))} closings, {bridge.restarts()} restarts written")
    if bench.values["out_en"] or bench.values["pump_en"] or "out_en" in bench.rises:
        problems.append("pump or outputs enabled")
    record("bringup_acquire_fail", not problems, "; ".join(problems), reported_us=reported * REF_PS * 1e-6)
    assert not problems, problems


@cocotb.test()
async def bringup_reference_lost(dut):
    """The reference stops for 2 us while the bring-up watches lock: its accesses time out, it waits
    for the reference, clears ref_lost, restarts and reports lock again."""
    bench = Bench(dut)
    problems = []
    stopped = []

    async def stop_reference():
        await bench.wait_cycles(100)
        bench.ref_running = False
        stopped.append(bench.cycles)
        await bench.wait_cycles(500)
        bench.ref_running = True
        stopped.append(bench.cycles)

    def on_result(index, found):
        if index == 0:
            cocotb.start_soon(stop_reference())

    try:
        await bench.reset()
        bridge = Bridge(bench, ["start", SWALLOW_MAX, 0, "watch", 4000], on_result)
        code = await bridge.run()
    finally:
        bench.stop()
    watch = bridge.results[-1] if len(bridge.results) == 2 else {}
    if code != 0 or watch.get("result") != "locked":
        problems.append(f"exit {code}, results {[found['result'] for found in bridge.results]}")
    if len(stopped) != 2:
        problems.append("the reference was not stopped and restored")
    if not bridge.timeouts or watch.get("waits", 0) < 1 or watch.get("recoveries") != 1:
        problems.append(f"{bridge.timeouts} time-outs, {watch.get('waits')} waits, "
                        f"{watch.get('recoveries')} recoveries")
    if "ref_lost" not in bench.rises or bench.values["ref_lost"] or not bench.values["out_en"]:
        problems.append("ref_lost did not rise and fall, or out_en is low at the end")
    restored_ps = bench.start_ps + stopped[1] * REF_PS if len(stopped) == 2 else None
    relocks = [rise for rise in bench.rises.get("out_en", []) if restored_ps is not None and rise > restored_ps]
    record("bringup_reference_lost", not problems, "; ".join(problems), timeouts=bridge.timeouts,
           relock_us=(relocks[0] - restored_ps) * 1e-6 if relocks else -1)
    assert not problems, problems


@cocotb.test()
async def bringup_mode_change(dut):
    """MODE changed by the bring-up while locked, twice: outputs gated, calibration at the new M,
    lock again."""
    bench = Bench(dut)
    modes = [(SWALLOW_MAX, 0), (0, 1), (4, 2)]
    problems = []
    gates = []

    def on_result(index, found):
        if found["action"] == "watch":
            gates.append(len(bench.falls.get("out_en", [])))
            return
        swallow, post = modes[index // 2]
        if found["result"] != "locked":
            problems.append(f"{found['action']} {swallow} {post}: {found['result']}")
        else:
            problems.extend(f"{found['action']} {swallow} {post}: {problem}"
                            for problem in mode_problems(bench, swallow, post))

    actions = ["start", *modes[0], "watch", 200, "mode", *modes[1], "watch", 200, "mode", *modes[2], "watch", 200]
    try:
        await bench.reset()
        bridge = Bridge(bench, actions, on_result)
        code = await bridge.run()
    finally:
        bench.stop()
    if code != 0 or len(bridge.results) != 6:
        problems.append(f"exit {code} after {len(bridge.results)} results")
    if gates != [0, 1, 2]:
        problems.append(f"out_en fell {gates} times by each watch")
    record("bringup_mode_change", not problems, "; ".join(problems))
    assert not problems, problems
