"""Ring oscillator bench, with the tracker and the drift after calibration."""

import argparse
import csv
import shutil
import sys
from pathlib import Path

import numpy as np

from mahclk import measure, png, spice

BANDS = range(64)
PRESET_SHARES = (0.35, 0.50, 0.65)
LOCK_LOW_HZ = 4.0e9
LOCK_HIGH_HZ = 6.0e9
REF_HZ = 250e6
MODES = range(16, 25)

# one count of the band search at 6 GHz: M = 24, 32 reference cycles, 8 prescaler pulses a fb cycle
SEARCH_WINDOW = 32
PRESCALER_PULSES = 8
SEARCH_COUNT_HZ = 23.4e6

# transient runs: steps a period, cycles skipped and counted
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 3
CYCLES = 3
LONG_SETTLE_CYCLES = 14
LEAK_CYCLES = 8
RETRIES = 3

# local gain: vctrl either side of the point, and the landing span checked for flatness
GAIN_STEP_V = 0.02
FLAT_LIMIT = 0.15

# tracker: vctrl sweep about VMID, swing drive, noise frequencies
TRACK_SWEEP_SHARES = (0.15, 0.55)
TRACK_DRIVE_V = 0.1
SLOPE_STEP_V = 0.01
NOISE_POINTS_HZ = (1e4, 1e6)
TRACK_CAP_F = 40e-12

# rail sensitivity: vreg either side of the regulated level with vdd held, at the lock point of M = 20.
# The off bits' bank plates float and keep moving for twenty cycles and more, so these runs settle
# longer than the leak run
RAIL_STEP_V = 0.01
RAIL_RATIO = 20
RAIL_SETTLE_CYCLES = 30
RAIL_CYCLES = 8

# period guesses of the first runs, short so that the first try never steps too coarsely
GUESS_FAST_S = 100e-12
GUESS_SLOW_S = 250e-12


def search_count_hz(m):
    """Ring frequency of one count of the band search at ratio m."""
    return m * REF_HZ / (PRESCALER_PULSES * SEARCH_WINDOW)


def band_pins(band):
    return " ".join("vdd" if (band >> bit) & 1 else "0" for bit in reversed(range(6)))


class Ring:
    """One ring oscillator of a run, at its band, vctrl and vtrack, with the period expected of it,
    the footer node's start value and its rail's offset from the regulated level."""

    def __init__(self, band, vctrl, vtrack, period, vgnd, rail_offset=0.0):
        self.band = int(band)
        self.vctrl = float(vctrl)
        self.vtrack = float(vtrack)
        self.period = float(period)
        self.vgnd = float(vgnd)
        self.rail_offset = float(rail_offset)
        self.freq = None
        self.vgnd_seen = None
        self.leak = None
        self.power = None

    def key(self):
        return (self.band, round(self.vctrl, 6), round(self.vtrack, 6))

    def rail(self, level):
        """The ring's rail in volts, from the regulated level."""
        return level + self.rail_offset


class Run:
    """Rings simulated together in one transient."""

    def __init__(self, name, rings, settle=SETTLE_CYCLES, cycles=CYCLES, may_stop=False):
        self.name = name
        self.rings = list(rings)
        self.settle = settle
        self.cycles = cycles
        self.may_stop = may_stop
        self.uic = False
        self.steps_per_cycle = STEPS_PER_CYCLE
        self.stretch = 1.0
        self.result = None
        self.tmax = None

    def deck(self, corner, rail):
        fastest = min(ring.period for ring in self.rings)
        slowest = max(ring.period for ring in self.rings)
        # whole picoseconds, because a stop time a hair past the last step ends in a time step too small
        stop = np.ceil((self.settle + self.cycles + 1.5) * slowest * 1.1 * self.stretch * 1e12) * 1e-12
        self.tmax = fastest / self.steps_per_cycle
        step = spice.max_step(fastest, self.steps_per_cycle)
        # without a path to ground, the varactors' internal nodes can leave the held operating
        # point singular at -40 C; 1 Tohm on every node costs under a picoampere
        lines = ["vdd vdd 0 {vdd}", ".option rshunt=1e12"]
        for index, ring in enumerate(self.rings):
            lines.append(f"""
vddring{index} vddring{index} 0 {{vdd}}
vreg{index} vreg{index} 0 {ring.rail(rail):.6g}
vctrl{index} vctrl{index} 0 {ring.vctrl:.6g}
vtrack{index} vtrack{index} 0 {ring.vtrack:.6g}
cw_vctrl{index} vctrl{index} 0 {{2f*wire}}
cw_vtrack{index} vtrack{index} 0 {{2f*wire}}
xring{index} vddring{index} 0 vreg{index} vctrl{index} vtrack{index} {band_pins(ring.band)} out{index} outb{index} ring
cw_out{index} out{index} 0 {{1f*wire}}
cload_out{index} out{index} 0 {{3f*wire}}
cw_outb{index} outb{index} 0 {{1f*wire}}
.ic v(xring{index}.s1)=0 v(xring{index}.vgnd)={ring.vgnd:.4f}""")
        vectors = [f"v(out{index})" for index in range(len(self.rings))]
        vectors += [f"i(vctrl{index})" for index in range(len(self.rings))]
        vectors += [f"i(vddring{index})" for index in range(len(self.rings))]
        vectors += [f"i(vreg{index})" for index in range(len(self.rings))]
        vectors += [f"v(xring{index}.vgnd)" for index in range(len(self.rings))]
        # one stage of each ring is held low for the operating point, so every ring starts at once
        # from a footer node near its running level
        start = " uic" if self.uic else ""
        return spice.deck(f"ring {self.name}", corner, "\n".join(lines),
                          analysis=f"tran {step} {stop * 1e12:.0f}p 0 {step}{start}", vectors=vectors)

    def read(self, vdd, rail):
        """Frequency, footer level, leakage and power of every ring over its counted cycles, the power
        taken from vdd and from the ring's rail, which is the regulated level rail plus its offset.
        Returns the rings that ran short, with the period they showed (or None), and those that
        ran faster than their step allows."""
        t = self.result["time"]
        short, coarse = [], []
        for index, ring in enumerate(self.rings):
            edges = measure.crossings(t, self.result[f"v(out{index})"], vdd / 2, "rise")
            seen = float(np.median(np.diff(edges))) if edges.size >= 3 else None
            # a ring that may stop counts as stopped when no two edges fall in the second half of its
            # run, which is long enough for a tenth of its expected frequency
            if self.may_stop and np.count_nonzero(edges > 0.5 * t[-1]) < 2:
                ring.freq = 0.0
                continue
            if edges.size < self.settle + self.cycles + 1:
                short.append((ring, seen))
                continue
            window = edges[self.settle:self.settle + self.cycles + 1]
            span = window[-1] - window[0]
            if span / self.cycles < 0.8 * self.steps_per_cycle * self.tmax:
                coarse.append((ring, span / self.cycles))
                continue
            ring.freq = self.cycles / span
            ring.vgnd_seen = measure.charge(t, self.result[f"v(xring{index}.vgnd)"], window[0], window[-1]) / span
            ring.leak = -measure.charge(t, self.result[f"i(vctrl{index})"], window[0], window[-1]) / span
            drawn = (vdd * measure.charge(t, self.result[f"i(vddring{index})"], window[0], window[-1])
                     + ring.rail(rail) * measure.charge(t, self.result[f"i(vreg{index})"], window[0], window[-1]))
            ring.power = -drawn / span
        return short, coarse


def _run_or_error(job):
    try:
        return spice.run(*job)
    except spice.SimulationError as error:
        return error


def run_all(jobs):
    """Like spice.run_many, but a failed simulation comes back as its error."""
    return spice.run_each(_run_or_error, jobs)


class Simulator:
    """Runs rings at one corner, repeats those that ran short or coarse, and keeps the CPU time.
    Every ring's rail is fed at the regulated level of the corner."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.cpu_s = 0.0
        self.count = 0

    def rail(self):
        return spice.rail(self.corner, self.corner.workdir)

    def run(self, runs):
        pending = list(runs)
        rail = self.rail() if pending else None
        for attempt in range(RETRIES):
            if not pending:
                return
            jobs = [(run.deck(self.corner, rail), run.name, self.folder) for run in pending]
            print(f"ring: {len(jobs)} runs at {self.corner.name}, try {attempt + 1}", file=sys.stderr)
            again = []
            for run, result in zip(pending, run_all(jobs)):
                if isinstance(result, spice.SimulationError):
                    self.recover(run, result)
                    again.append(run)
                    continue
                run.result = result
                self.cpu_s += result.cpu_s
                self.count += 1
                short, coarse = run.read(self.corner.vdd, rail)
                # a short ring that showed its period keeps it and the run grows, so that its step
                # stays fine; one that showed none is assumed slower
                for ring, seen in short:
                    if seen:
                        ring.period = seen
                        run.stretch *= 1.5
                    else:
                        ring.period *= 2.5
                for ring, seen in coarse:
                    ring.period = seen
                if short or coarse:
                    run.name = f"{run.name}_retry"
                    again.append(run)
            pending = again
        if pending:
            raise measure.MeasureError(f"runs {[run.name for run in pending]} ran short after {RETRIES} tries")

    @staticmethod
    def recover(run, error):
        """A failed ring run is repeated once in another way. The held operating point can fail to
        converge (most often cold), and the run then starts from its initial conditions alone, with
        a longer settle. A time step too small during the run, which the kit's devices give at some
        bias points at 50 steps a cycle, is repeated at 100 steps a cycle."""
        text = str(error)
        failed = run.name
        if "initial timepoint" in text or "could not be simulated" in text:
            if run.uic:
                raise error
            run.uic = True
            run.settle = max(run.settle, LONG_SETTLE_CYCLES)
            how = "from its initial conditions"
            run.name = f"{run.name}_uic"
        elif "timestep too small" in text.lower():
            if run.steps_per_cycle > STEPS_PER_CYCLE:
                raise error
            run.steps_per_cycle = 2 * STEPS_PER_CYCLE
            how = f"at {run.steps_per_cycle} steps a cycle"
            run.name = f"{run.name}_fine"
        else:
            raise error

        # the notice leaves out the log's own words, because a printed ngspice failure voids the
        # whole run; the failed run's log stays in its folder
        print(f"ring: {run.name} repeated {how}, the first try's log in {failed}", file=sys.stderr)


# operating point of the bias block and the tracker

def track_lines(index, vctrl, hold):
    """A bias block and an enabled tracker; vctrl and hold name the nodes that drive vctrl and
    that vtrack is held at through a zero-volt source."""
    return f"""
xbias{index} vdd 0 0 ibias{index} vpre{index} 0 0 vmid{index} vtpre{index} vref{index} vbn{index} bias
vib{index} ibias{index} ibd{index} 0
Npump{index} ibd{index} ibd{index} 0 0 nmos_lvt l=80n nfin=8 $ stands in for the pump's mirror diode
cw_ibias{index} ibias{index} 0 {{2f*wire}}
cw_vmid{index} vmid{index} 0 {{2f*wire}}
cw_vtpre{index} vtpre{index} 0 {{2f*wire}}
xtrack{index} vdd 0 {vctrl} vmid{index} vtpre{index} vdd 0 vtrack{index} track
vhold{index} vtrack{index} {hold} 0
Nfoot{index} 0 vtrack{index} 0 0 nmos_lvt l=80n nfin=64 $ the ring footer's gate on vtrack"""


def tracker_presets_and_gain(corner, folder):
    """Presets, the tracker preset and the tracker's output current against vctrl with vtrack held
    at vtpre, from one sweep."""
    low, high = (share * corner.vdd for share in TRACK_SWEEP_SHARES)
    body = spice.OP_SHUNT + "\nvdd vdd 0 {vdd}\nvctrl vctrl 0 0\n" + track_lines(0, "vctrl", "vtpre0")
    vectors = ["v(vmid0)", "v(vtpre0)", "v(xbias0.vlo)", "v(xbias0.vhi)", "v(xbias0.vfour)", "i(vhold0)", "i(vib0)"]
    result = spice.run(spice.deck("tracker gain and presets", corner, body,
                                  analysis=f"dc vctrl {low:.4f} {high:.4f} 0.002", vectors=vectors),
                       "track_gain", folder)
    presets = {name: float(np.median(result[f"v({node})"]))
               for name, node in (("vlo", "xbias0.vlo"), ("vmid", "vmid0"), ("vhi", "xbias0.vhi"),
                                  ("vfour", "xbias0.vfour"), ("vtpre", "vtpre0"))}
    presets["ibias"] = float(np.median(result["i(vib0)"]))
    # current out of the tracker into vtrack: the hold source carries it from vtrack to vtpre
    gain = tracker_gain(result["v-sweep"], result["i(vhold0)"], presets["vmid"])
    return presets, gain, result.cpu_s


def tracker_gain(vctrl, current, vmid, span=0.01):
    """gm at the zero of the output current and the input offset (vctrl - vmid there), from a
    sweep of vctrl. The current must rise with vctrl and cross zero inside the sweep."""
    vctrl = np.asarray(vctrl, dtype=float)
    current = np.asarray(current, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != current.shape or vctrl.size < 5:
        raise measure.MeasureError("tracker sweep needs five or more points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(current)) and np.isfinite(vmid)):
        raise measure.MeasureError("tracker sweep holds non-finite values")
    if np.any(np.diff(vctrl) <= 0):
        raise measure.MeasureError("tracker sweep is not in rising vctrl")
    signs = np.nonzero((current[:-1] < 0) & (current[1:] >= 0))[0]
    if signs.size != 1:
        raise measure.MeasureError(f"tracker current crosses zero upward {signs.size} times")
    k = signs[0]
    zero = vctrl[k] - current[k] * (vctrl[k + 1] - vctrl[k]) / (current[k + 1] - current[k])
    near = np.abs(vctrl - zero) <= span
    if np.count_nonzero(near) < 3:
        raise measure.MeasureError("too few sweep points about the tracker's zero")
    gm = float(np.polyfit(vctrl[near], current[near], 1)[0])
    if gm <= 0:
        raise measure.MeasureError("tracker current falls with vctrl")
    return {"gm_s": gm, "offset_v": float(zero - vmid)}


def tracker_swing(corner, folder):
    """The tracker's output swing: vtrack swept with vctrl held TRACK_DRIVE_V above and below VMID.
    Each end is where the output current has fallen to half its value at vtpre."""
    body = f"""{spice.OP_SHUNT}
vdd vdd 0 {{vdd}}
vsweep vforce 0 0
eup vctrlup mid0 vmid0 0 1
vup mid0 0 {TRACK_DRIVE_V}
edown vctrldown mid1 vmid1 0 1
vdown mid1 0 {-TRACK_DRIVE_V}
{track_lines(0, "vctrlup", "vforce")}
{track_lines(1, "vctrldown", "vforce")}
"""
    result = spice.run(spice.deck("tracker swing", corner, body,
                                  analysis=f"dc vsweep 0 {corner.vdd:.4f} 0.005",
                                  vectors=["v(vtpre0)", "i(vhold0)", "i(vhold1)"]),
                       "track_swing", folder)
    ends = swing_ends(result["v-sweep"], result["i(vhold0)"], result["i(vhold1)"],
                      float(np.median(result["v(vtpre0)"])))
    return ends, result.cpu_s


def swing_ends(vtrack, sourced, sunk, vtpre):
    """Lowest and highest vtrack at which the tracker still drives half the current it drives at
    vtpre: sourced with vctrl high (positive), sunk with vctrl low (negative)."""
    vtrack = np.asarray(vtrack, dtype=float)
    sourced = np.asarray(sourced, dtype=float)
    sunk = np.asarray(sunk, dtype=float)
    if vtrack.ndim != 1 or vtrack.shape != sourced.shape or vtrack.shape != sunk.shape or vtrack.size < 3:
        raise measure.MeasureError("swing sweep needs equal arrays of three or more points")
    if not (np.all(np.isfinite(vtrack)) and np.all(np.isfinite(sourced)) and np.all(np.isfinite(sunk))):
        raise measure.MeasureError("swing sweep holds non-finite values")
    if np.any(np.diff(vtrack) <= 0) or not vtrack[0] < vtpre < vtrack[-1]:
        raise measure.MeasureError("swing sweep must rise through vtpre")
    up_at = float(np.interp(vtpre, vtrack, sourced))
    down_at = float(np.interp(vtpre, vtrack, sunk))
    if up_at <= 0 or down_at >= 0:
        raise measure.MeasureError("tracker does not source with vctrl high and sink with vctrl low at vtpre")
    above = vtrack >= vtpre
    weak_up = np.nonzero(above & (sourced < 0.5 * up_at))[0]
    weak_down = np.nonzero(~above & (sunk > 0.5 * down_at))[0]
    if weak_up.size == 0 or weak_down.size == 0:
        raise measure.MeasureError("tracker output does not fall to half inside the sweep")
    high = weak_up[0]
    low = weak_down[-1]
    top = np.interp(0.5 * up_at, [sourced[high], sourced[high - 1]], [vtrack[high], vtrack[high - 1]])
    bottom = np.interp(0.5 * down_at, [sunk[low + 1], sunk[low]], [vtrack[low + 1], vtrack[low]])
    return float(bottom), float(top)


def tracker_noise(corner, folder, vmid, vtpre):
    """Output noise current density of the tracker with vtrack held at vtpre by a source, from
    .noise. A current-controlled voltage source turns the held output's current into a noiseless
    voltage."""
    body = f"""{spice.OP_SHUNT}
vdd vdd 0 {{vdd}}
vctrl vctrl 0 dc {vmid:.6g} ac 1
vheld held 0 {vtpre:.6g}
{track_lines(0, "vctrl", "held")}
hsense nsense 0 vhold0 1
rsense nsense 0 1meg
"""
    # KLU gives wrong .noise results, so this run uses the sparse solver
    text = spice.deck("tracker noise", corner, ".option sparse\n" + body,
                      analysis="noise v(nsense) vctrl dec 10 100 100meg", vectors=["onoise_spectrum"],
                      extra_control="")
    text = text.replace("wrdata data.txt onoise_spectrum", "setplot noise1\nwrdata data.txt onoise_spectrum")
    result = spice.run(text, "track_noise", folder)
    freqs = result["frequency"] if "frequency" in result.data else None
    if freqs is None:
        raise measure.MeasureError("noise run gave no frequency column")
    density = result["onoise_spectrum"]
    return {f: float(np.exp(np.interp(np.log(f), np.log(freqs), np.log(density)))) for f in NOISE_POINTS_HZ}, \
        (freqs, density), result.cpu_s


# band table

def presets_of(taps):
    return (taps["vlo"], taps["vmid"], taps["vhi"])


def measure_table(sim, presets, vtrack, bands=BANDS):
    """Every band at every preset with vtrack held. The end bands run first with a long settle,
    and their footer levels and periods start the others, the period being near linear in the code."""
    bands = sorted(set(bands))
    ends = sorted({bands[0], bands[-1]})
    guess = {bands[0]: GUESS_FAST_S, bands[-1]: GUESS_SLOW_S}
    vgnd0 = 0.45 * sim.corner.vdd
    scout = [Run(f"band{band:02d}", [Ring(band, v, vtrack, guess[band], vgnd0) for v in presets],
                 settle=LONG_SETTLE_CYCLES) for band in ends]
    sim.run(scout)
    found = {ring.key(): ring for run in scout for ring in run.rings}

    rest = [band for band in bands if band not in ends]
    runs = []
    for band in rest:
        share = (band - ends[0]) / (ends[-1] - ends[0])
        rings = []
        for v in presets:
            first, last = found[(ends[0], round(v, 6), round(vtrack, 6))], found[(ends[-1], round(v, 6), round(vtrack, 6))]
            period = 1 / first.freq + share * (1 / last.freq - 1 / first.freq)
            vgnd = first.vgnd_seen + share * (last.vgnd_seen - first.vgnd_seen)
            rings.append(Ring(band, v, vtrack, period, vgnd))
        runs.append(Run(f"band{band:02d}", rings))
    sim.run(runs)
    for run in runs:
        for ring in run.rings:
            found[ring.key()] = ring
    return {band: tuple(found[(band, round(v, 6), round(vtrack, 6))].freq for v in presets) for band in bands}, found


def measure_bands(corner, bands, voltages, vtrack=None):
    """{(band, volts): frequency in Hz} at the given corner with vtrack held (at the tracker's
    preset when not given)."""
    folder = corner.workdir / "bands"
    if vtrack is None:
        taps, _, _ = tracker_presets_and_gain(corner, folder)
        vtrack = taps["vtpre"]
    sim = Simulator(corner, folder)
    table, _ = measure_table(sim, sorted(set(voltages)), vtrack, bands)
    return {(band, volts): freq for band in table for volts, freq in zip(sorted(set(voltages)), table[band])}


def check_curves(curves):
    table = [curves[band] for band in curves]
    if not table or not all(len(freqs) == 3 and np.all(np.isfinite(freqs)) for freqs in table):
        raise measure.MeasureError("every band needs three finite frequencies")


def landing(curves, presets):
    """Bands that the search can land on (VMID frequency in the lock range, and their neighbours),
    the landing error, and the control range each of them leaves either side of VMID."""
    check_curves(curves)
    vlo, vmid, vhi = presets
    inside = [band for band in curves if LOCK_LOW_HZ <= curves[band][1] <= LOCK_HIGH_HZ]
    if not inside:
        raise measure.MeasureError("no band has its VMID frequency between 4.0 and 6.0 GHz")
    candidates = sorted({near for band in inside for near in (band - 1, band, band + 1) if near in curves})
    steps = [abs(curves[band][1] - curves[band + 1][1]) for band in candidates if band + 1 in candidates]
    if not steps:
        raise measure.MeasureError("no neighbouring bands to take a step from")
    error_hz = 0.5 * max(steps) + SEARCH_COUNT_HZ
    margins = []
    for band in candidates:
        volts = list(presets)
        freqs = list(curves[band])
        up = measure.tuning_shift(volts, freqs, vmid, error_hz)
        down = measure.tuning_shift(volts, freqs, vmid, -error_hz)
        margins.append(min(vhi - vmid - up, vmid - vlo + down))
    return candidates, error_hz, min(margins)


def figures(curves, presets):
    check_curves(curves)
    vlo, vmid, vhi = presets
    bands = sorted(curves)
    f_low = min(curves[band][0] for band in bands)
    f_high = max(curves[band][2] for band in bands)

    overlaps = []
    for fast, slow in zip(bands[:-1], bands[1:]):
        step = curves[fast][1] - curves[slow][1]
        if step <= 0:
            raise measure.MeasureError(f"band {slow} is not slower than band {fast} at VMID")
        overlaps.append((curves[slow][2] - curves[fast][0]) / step)

    candidates, error_hz, margin = landing(curves, presets)
    gains = [(curves[band][2] - curves[band][0]) / (vhi - vlo) for band in candidates]
    return {
        "f_low_ghz": f_low / 1e9,
        "f_high_ghz": f_high / 1e9,
        "overlap_pct": 100 * measure.worst(overlaps, "min"),
        "landing_margin_mv": 1e3 * margin,
        "kv_avg_min_ghz_per_v": measure.worst(gains, "min") / 1e9,
        "kv_avg_max_ghz_per_v": measure.worst(gains, "max") / 1e9,
    }, candidates, error_hz


def search_band(freq_of, target):
    """The controller's band search: six steps from the top bit, a ring above the target keeps the
    bit, then the nearer of the final code and its slower neighbour. freq_of maps a code to its
    VMID frequency."""
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        if freq_of(trial) > target:
            code = trial
    candidates = [c for c in (code, code + 1) if c < 64]
    return min(candidates, key=lambda c: abs(freq_of(c) - target))


def local_gain(low, high, step=GAIN_STEP_V):
    """Gain from the frequencies a step either side of a point."""
    if not (np.isfinite(low) and np.isfinite(high)) or step <= 0:
        raise measure.MeasureError("local gain needs two finite frequencies and a positive step")
    gain = (high - low) / (2 * step)
    if gain <= 0:
        raise measure.MeasureError("frequency does not rise with vctrl")
    return gain


def lock_vctrl(points, target):
    """vctrl at which a band runs at target, interpolated linearly between the two measured points
    that bracket it. points are (vctrl, frequency) pairs in any order, and the frequency must rise
    with vctrl."""
    points = sorted((float(v), float(f)) for v, f in points)
    if len(points) < 2 or not all(np.isfinite(v) and np.isfinite(f) for v, f in points) or not np.isfinite(target):
        raise measure.MeasureError("lock point needs two or more finite points and a finite target")
    volts, freqs = np.array(points).T
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError("band curve must rise with vctrl, one point a voltage")
    if not freqs[0] <= target <= freqs[-1]:
        raise measure.MeasureError(f"{target / 1e9:.3f} GHz lies outside the band's measured curve")
    return float(np.interp(target, freqs, volts))


def rail_sensitivity(f_low, f_high, step=RAIL_STEP_V):
    """Frequency change per volt of the ring's rail, from the ring run at vreg - step and at vreg + step."""
    if f_low is None or f_high is None:
        raise measure.MeasureError("rail sensitivity needs a frequency at each rail")
    if not (np.isfinite(f_low) and np.isfinite(f_high) and f_low > 0 and f_high > 0) or not step > 0:
        raise measure.MeasureError("rail sensitivity needs two running frequencies and a positive step")
    return (f_high - f_low) / (2 * step)


def flatness(gain_mid, gains_apart):
    """Largest share by which the gains away from the point differ from the gain at it."""
    if not gains_apart or gain_mid <= 0 or not np.isfinite(gain_mid):
        raise measure.MeasureError("flatness needs a positive gain at the point and gains apart")
    return measure.worst([abs(gain / gain_mid - 1) for gain in gains_apart], "max")


def tracked_unity_hz(gm, slope_hz_per_v, kv_hz_per_v, cap):
    """Unity gain of the tracked loop: gm times the ring's Hz per V of vtrack over the hold
    capacitance times the ring's Hz per V of vctrl, in Hz."""
    if min(gm, slope_hz_per_v, kv_hz_per_v, cap) <= 0:
        raise measure.MeasureError("tracked unity gain needs positive gm, slopes and capacitance")
    return gm * slope_hz_per_v / (cap * kv_hz_per_v) / (2 * np.pi)


def write_table(path, curves, presets):
    vlo, vmid, vhi = presets
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["band", "f_vlo_hz", "f_vmid_hz", "f_vhi_hz",
                        "kv_low_hz_per_v", "kv_avg_hz_per_v", "kv_high_hz_per_v"])
        for band in sorted(curves):
            low, mid, high = curves[band]
            table.writerow([band, f"{low:.6e}", f"{mid:.6e}", f"{high:.6e}",
                            f"{(mid - low) / (vmid - vlo):.6e}", f"{(high - low) / (vhi - vlo):.6e}",
                            f"{(high - mid) / (vhi - vmid):.6e}"])


def plot(path, curves, presets, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 1, len(curves)))
    for colour, band in zip(colours, sorted(curves)):
        axes.plot(presets, np.array(curves[band]) / 1e9, color=colour, linewidth=0.8, marker=".", markersize=3)
    for edge in (LOCK_LOW_HZ, LOCK_HIGH_HZ):
        axes.axhline(edge / 1e9, color="red", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"ring tuning with the tracker at its preset, bands 0 (top) to 63, {corner_name}")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    png.shrink(path)


def locking_bands(curves):
    """The band the search lands on for every ratio M, from the VMID column."""
    return {m: search_band(lambda code: curves[code][1], m * REF_HZ) for m in MODES}


def gain_runs(bands, vmid, vtrack, found, spread_v):
    """Rings either side of VMID for each band, and either side of VMID +- spread_v for the bands
    given a spread."""
    runs = []
    for band in sorted(bands):
        mid = found[(band, round(vmid, 6), round(vtrack, 6))]
        centres = [vmid] + ([vmid - spread_v[band], vmid + spread_v[band]] if band in spread_v else [])
        rings = [Ring(band, centre + side * GAIN_STEP_V, vtrack, 1 / mid.freq, mid.vgnd_seen)
                 for centre in centres for side in (-1, 1)]
        runs.append(Run(f"gain{band:02d}", rings, settle=2 * SETTLE_CYCLES))
    return runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", type=Path, help="copy the tuning plot here as well")
    parser.add_argument("--no-drift", action="store_true", help="leave out the drift cases")
    args = parser.parse_args()

    corner = spice.Corner.from_env()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    folder = corner.workdir / "bands"
    sim = Simulator(corner, folder)

    # bias taps and tracker gain, swing and noise
    taps, gain, cpu = tracker_presets_and_gain(corner, folder)
    sim.cpu_s += cpu
    (vtrack_min, vtrack_max), cpu = tracker_swing(corner, folder)
    sim.cpu_s += cpu
    noise, spectrum, cpu = tracker_noise(corner, folder, taps["vmid"], taps["vtpre"])
    sim.cpu_s += cpu
    presets = presets_of(taps)
    vlo, vmid, vhi = presets
    vtpre = taps["vtpre"]

    # every band at the presets
    curves, found = measure_table(sim, presets, vtpre)
    values, candidates, error_hz = figures(curves, presets)
    modes = locking_bands(curves)

    # local gain at VMID of every locking band, and its flatness over VMID +- the landing
    mode_bands = sorted(set(modes.values()))
    rough = {band: (curves[band][2] - curves[band][0]) / (vhi - vlo) for band in mode_bands}
    spread_v = {modes[m]: error_hz / rough[modes[m]] for m in (MODES[0], 20, MODES[-1])}
    runs = gain_runs(mode_bands, vmid, vtpre, found, spread_v)
    sim.run(runs)
    local = {}
    apart = {}
    for run in runs:
        freqs = [ring.freq for ring in run.rings]
        local[run.rings[0].band] = local_gain(freqs[0], freqs[1])
        if len(freqs) == 6:
            apart[run.rings[0].band] = [local_gain(freqs[2], freqs[3]), local_gain(freqs[4], freqs[5])]
    kv_modes = {m: local[band] for m, band in modes.items()}

    # tracker slope and range at the bands of M = 16 and 24
    track_rings = []
    for m in (MODES[0], MODES[-1]):
        band = modes[m]
        mid = found[(band, round(vmid, 6), round(vtpre, 6))]
        period = 1 / mid.freq
        track_rings.append(Run(f"slope{band:02d}", [
            Ring(band, vmid, vtpre - SLOPE_STEP_V, period, mid.vgnd_seen),
            Ring(band, vmid, vtpre + SLOPE_STEP_V, period, mid.vgnd_seen)], settle=2 * SETTLE_CYCLES))
        track_rings.append(Run(f"top{band:02d}", [Ring(band, vmid, vtrack_max, 0.3 * period, 0.5 * mid.vgnd_seen)],
                               settle=LONG_SETTLE_CYCLES))
        # the footer is nearly off at the bottom of the swing, so the ring may stop there (no
        # edge at all in a run long enough for a tenth of its preset frequency)
        track_rings.append(Run(f"bottom{band:02d}", [Ring(band, vmid, vtrack_min, 10 * period, 0.7 * corner.vdd)],
                               settle=SETTLE_CYCLES, may_stop=True))
    sim.run(track_rings)
    slopes, ups, downs = {}, {}, {}
    for m, index in zip((MODES[0], MODES[-1]), (0, 3)):
        band = modes[m]
        f_pre = curves[band][1]
        low, high = track_rings[index].rings
        slopes[m] = (high.freq - low.freq) / (2 * SLOPE_STEP_V)
        ups[m] = track_rings[index + 1].rings[0].freq / f_pre - 1
        downs[m] = 1 - track_rings[index + 2].rings[0].freq / f_pre

    # leakage from vctrl at the presets, band of M = 20, with a long settle and an even count of
    # cycles, because trapezoidal integration leaves the varactor current ringing from cycle to cycle
    band20 = modes[20]
    leak_run = Run("leak", [Ring(band20, v, vtpre, 1 / curves[band20][i], found[(band20, round(v, 6), round(vtpre, 6))].vgnd_seen)
                            for i, v in enumerate(presets)], settle=LONG_SETTLE_CYCLES, cycles=LEAK_CYCLES)

    # rail sensitivity at the lock point of M = 20, vdd fixed, vctrl and vtrack held as the filter
    # and the hold capacitor hold them over a rail step, beside the leakage run
    gain20 = next(run for run in runs if run.rings[0].band == band20)
    points = list(zip(presets, curves[band20])) + [(ring.vctrl, ring.freq) for ring in gain20.rings[:2]]
    vlock = lock_vctrl(points, RAIL_RATIO * REF_HZ)
    vgnd20 = found[(band20, round(vmid, 6), round(vtpre, 6))].vgnd_seen
    rail_runs = [Run(f"rail{name}", [Ring(band20, vlock, vtpre, 1 / (RAIL_RATIO * REF_HZ), vgnd20, offset)],
                     settle=RAIL_SETTLE_CYCLES, cycles=RAIL_CYCLES)
                 for name, offset in (("low", -RAIL_STEP_V), ("mid", 0.0), ("high", RAIL_STEP_V))]
    sim.run([leak_run] + rail_runs)
    leaks = [ring.leak for ring in leak_run.rings]
    f_low, f_lock, f_high = (run.rings[0].freq for run in rail_runs)
    rail = sim.rail()

    cap = TRACK_CAP_F * corner.cscale
    unity = [tracked_unity_hz(gain["gm_s"], slopes[m], kv_modes[m], cap) for m in slopes]

    values["kv_vmid_min_ghz_per_v"] = min(local.values()) / 1e9
    values["kv_vmid_max_ghz_per_v"] = max(local.values()) / 1e9
    values["kv_flat_pct"] = 100 * measure.worst([flatness(local[band], apart[band]) for band in apart], "max")
    values["track_gm_ns"] = gain["gm_s"] * 1e9
    values["track_offset_mv"] = gain["offset_v"] * 1e3
    values["track_slope_ghz_per_v"] = min(slopes.values()) / 1e9
    values["track_range_up_pct"] = 100 * min(ups.values())
    values["track_range_down_pct"] = 100 * min(downs.values())
    values["track_unity_khz"] = max(unity) / 1e3
    values["track_noise_fa_rthz_10k"] = noise[1e4] * 1e15
    values["track_noise_fa_rthz_1m"] = noise[1e6] * 1e15
    values["ring_leak_vlo_na"] = leaks[0] * 1e9
    values["ring_leak_vmid_na"] = leaks[1] * 1e9
    values["ring_leak_vhi_na"] = leaks[2] * 1e9
    values["ring_power_mw"] = 1e3 * found[(0, round(vhi, 6), round(vtpre, 6))].power
    values["ilsb_ua"] = taps["ibias"] * 1e6
    values["rail_v"] = rail
    values["rail_sensitivity_mhz_per_mv"] = rail_sensitivity(f_low, f_high) / 1e9
    values["rail_band"] = band20
    values["rail_vctrl_v"] = vlock

    # drift after calibration at the four supply and temperature ends
    if not args.no_drift:
        from mahclk import drift
        result = drift.run(corner, corner.workdir / "drift")
        sim.cpu_s += result["cpu_s"]
        values["drift_margin"] = result["margin"]
        values["drift_range_share"] = result["range_share"]
        values["drift_gain_share"] = result["gain_share"]
        for case in result["cases"]:
            print(f"ring: drift {case['name']}: vtrack {case['needed_v']:.4f} V, range share "
                  f"{case['range_share']:.3f}, gain share {case['gain_share']:.3f}", file=sys.stderr)
        print(f"ring: worst drift case {result['worst']}", file=sys.stderr)

    values["cpu_s"] = sim.cpu_s

    print(f"ring: presets {vlo:.4f} {vmid:.4f} {vhi:.4f} V, vtpre {vtpre:.4f} V, "
          f"tracker swing {vtrack_min:.3f} to {vtrack_max:.3f} V; landing bands {candidates[0]} to "
          f"{candidates[-1]}, error {error_hz / 1e6:.1f} MHz", file=sys.stderr)
    for m in MODES:
        print(f"ring: M = {m} lands on band {modes[m]}, local gain {kv_modes[m] / 1e9:.3f} GHz/V", file=sys.stderr)
    print(f"ring: M = {RAIL_RATIO} locks on band {band20} at vctrl {vlock:.4f} V (interpolated), "
          f"{f_lock / 1e9:.4f} GHz there on a {rail:.4f} V rail, {f_low / 1e9:.4f} and {f_high / 1e9:.4f} GHz "
          f"at -{1e3 * RAIL_STEP_V:.0f} and +{1e3 * RAIL_STEP_V:.0f} mV", file=sys.stderr)
    for m in slopes:
        print(f"ring: band {modes[m]} (M = {m}) tracker slope {slopes[m] / 1e9:.2f} GHz/V, range "
              f"+{100 * ups[m]:.1f} % / -{100 * downs[m]:.1f} %", file=sys.stderr)

    write_table(corner.workdir / "kv.csv", curves, presets)
    with open(corner.workdir / "track_noise.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["frequency_hz", "noise_a_per_rthz"])
        for f, density in zip(*spectrum):
            table.writerow([f"{f:.6e}", f"{density:.6e}"])
    plot(corner.workdir / "tuning.png", curves, presets, corner.name)
    if args.plot:
        args.plot.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(corner.workdir / "tuning.png", args.plot)

    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    spice.bench_main(main)
