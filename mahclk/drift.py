"""Drift after calibration: the band is chosen at one end of supply and temperature with the worst
landing, and the tracker must bring the ring back to M times the reference at the opposite end."""

import re
from dataclasses import replace

import numpy as np

from mahclk import measure
from mahclk.ring import (FLAT_LIMIT, GAIN_STEP_V, LOCK_HIGH_HZ, LOCK_LOW_HZ, REF_HZ, Ring, Run, Simulator,
                         local_gain, search_band, search_count_hz, tracker_presets_and_gain, tracker_swing)

# supply and temperature ends, ratios, and the codes that give the bank's period per bit
ENDS = ((0.665, -40.0), (0.665, 125.0), (0.735, -40.0), (0.735, 125.0))
DRIFT_MODES = (16, 24)
BIT_BANDS = (0, 1, 2, 4, 8, 16, 32)

# first step of the vtrack search, in log frequency per volt, and the cycles skipped
LOG_SLOPE_GUESS = 10.0
SETTLE = 6


def end_name(end):
    vdd, temp = end
    return f"{vdd:.3f}V_{temp:+.0f}C"


def opposite(end):
    vdd, temp = end
    others = [e for e in ENDS if e[0] != vdd and e[1] != temp]
    if len(others) != 1:
        raise measure.MeasureError(f"{end} is not one of the four supply and temperature ends")
    return others[0]


def end_corner(corner, end, folder):
    """The corner's process and passives at another supply and temperature."""
    vdd, temp = end
    header = corner.header.read_text()
    header, temps = re.subn(r"^\s*\.temp\s+\S+", f".temp {temp:g}", header, flags=re.M | re.I)
    header, vdds = re.subn(r"^\s*\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", header, flags=re.M | re.I)
    if temps != 1 or vdds != 1:
        raise measure.MeasureError("the corner header must set .temp and vdd once each")
    workdir = folder / end_name(end)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "header.spice"
    path.write_text(header)
    return replace(corner, name=f"{corner.name}_{end_name(end)}", vdd=vdd, temp=temp, header=path, workdir=workdir)


def bank_frequencies(period0, period_bits):
    """VMID frequency of every code from the bank's near-linear period: period0 plus the added
    period of each set bit (bit 0 first)."""
    period_bits = list(period_bits)
    if len(period_bits) != 6 or not np.isfinite(period0) or period0 <= 0:
        raise measure.MeasureError("the bank needs a positive period0 and six bit periods")
    if not all(np.isfinite(p) and p > 0 for p in period_bits):
        raise measure.MeasureError("every bank bit must add a positive period")
    return {code: 1 / (period0 + sum(p for bit, p in enumerate(period_bits) if (code >> bit) & 1))
            for code in range(64)}


def landing_error_hz(freqs, m):
    """Half the largest VMID step among the bands that can land in the lock range, plus one count
    of the search at ratio m."""
    inside = [code for code, f in freqs.items() if LOCK_LOW_HZ <= f <= LOCK_HIGH_HZ]
    if not inside:
        raise measure.MeasureError("no code has its VMID frequency between 4.0 and 6.0 GHz")
    candidates = sorted({near for code in inside for near in (code - 1, code, code + 1) if near in freqs})
    steps = [abs(freqs[code] - freqs[code + 1]) for code in candidates if code + 1 in candidates]
    if not steps:
        raise measure.MeasureError("no neighbouring codes to take a step from")
    return 0.5 * max(steps) + search_count_hz(m)


def range_share(needed, preset, low, high):
    """Tracker range left at the needed vtrack, as a share of the range from the preset to the
    end it moves towards; negative beyond the end."""
    if not (np.isfinite(needed) and low < preset < high):
        raise measure.MeasureError("tracker range needs a finite vtrack and low < preset < high")
    if needed >= preset:
        return (high - needed) / (high - preset)
    return (needed - low) / (preset - low)


def gain_share(kv_calibrated, kv_running, limit=FLAT_LIMIT):
    """How far the gain at the opposite end stays inside +-limit of its calibration value, as a
    share of limit; negative outside."""
    if not (kv_calibrated > 0 and kv_running > 0):
        raise measure.MeasureError("gain share needs two positive gains")
    return (limit - abs(kv_running / kv_calibrated - 1)) / limit


def next_vtrack(points, target, swing, log_slope):
    """The next vtrack to try for target: a secant in log frequency through the last two running
    points, or a step of the assumed log slope from the one running point. A stopped ring (zero
    frequency) is stepped up by a tenth of the swing. Returns the vtrack, held inside the swing,
    and the footer start level of the nearest point."""
    running = [(v, f, g) for v, f, g in points if f > 0]
    low, high = swing
    if not running:
        v = max(v for v, _, _ in points) + 0.1 * (high - low)
        return min(v, high), points[-1][2]
    if len(running) == 1:
        v, f, g = running[0]
        step = np.log(target / f) / log_slope
    else:
        (v0, f0, _), (v, f, g) = running[-2], running[-1]
        if f == f0 or v == v0:
            raise measure.MeasureError("secant through two equal points")
        step = np.log(target / f) * (v - v0) / np.log(f / f0)
    return float(np.clip(v + step, low, high)), g


def interpolate_vtrack(points, target):
    """vtrack for target, interpolated in log frequency between the two running points nearest it."""
    running = sorted((v, f) for v, f, _ in points if f > 0)
    if len(running) < 2:
        raise measure.MeasureError("two running points are needed to interpolate vtrack")
    nearest = sorted(running, key=lambda point: abs(np.log(point[1] / target)))[:2]
    (v0, f0), (v1, f1) = sorted(nearest)
    if f1 <= f0:
        raise measure.MeasureError("frequency must rise with vtrack")
    return float(v0 + (v1 - v0) * np.log(target / f0) / np.log(f1 / f0))


def worst_case(cases):
    """The case with the least margin, each case a dict with name, range and gain shares."""
    if not cases:
        raise measure.MeasureError("no drift cases")
    for case in cases:
        if not (np.isfinite(case["range_share"]) and np.isfinite(case["gain_share"])):
            raise measure.MeasureError(f"drift case {case.get('name')} has a non-finite share")
    return min(cases, key=lambda case: min(case["range_share"], case["gain_share"]))


def run(corner, folder):
    """Every drift case of the corner's process; returns the margin, its two parts, the worst
    case's name and the ngspice CPU."""
    folder.mkdir(parents=True, exist_ok=True)
    ends = {end: end_corner(corner, end, folder) for end in ENDS}
    cpu = 0.0

    # taps and tracker swing at every end
    taps, swing = {}, {}
    for end, at in ends.items():
        taps[end], _, used = tracker_presets_and_gain(at, at.workdir)
        cpu += used
        swing[end], used = tracker_swing(at, at.workdir)
        cpu += used

    # the bank at every end, at VMID with the tracker at its preset
    sims = {end: Simulator(at, at.workdir / "rings") for end, at in ends.items()}
    vgnd0 = {end: 0.45 * end[0] for end in ENDS}
    bank_runs = {}
    for end in ENDS:
        fast = [Ring(band, taps[end]["vmid"], taps[end]["vtpre"], 120e-12, vgnd0[end]) for band in BIT_BANDS[:5]]
        slow = [Ring(band, taps[end]["vmid"], taps[end]["vtpre"], 200e-12, vgnd0[end]) for band in BIT_BANDS[5:]]
        bank_runs[end] = [Run("bank_fast", fast, settle=2 * SETTLE), Run("bank_slow", slow, settle=2 * SETTLE)]
    for end in ENDS:
        sims[end].run(bank_runs[end])
    banks, vgnd = {}, {}
    for end in ENDS:
        rings = {ring.band: ring for run in bank_runs[end] for ring in run.rings}
        period0 = 1 / rings[0].freq
        banks[end] = bank_frequencies(period0, [1 / rings[1 << bit].freq - period0 for bit in range(6)])
        vgnd[end] = {band: ring.vgnd_seen for band, ring in rings.items()}

    # calibration: band, landing error and gain at VMID with the tracker at its preset
    calibrations = {}
    for end in ENDS:
        for m in DRIFT_MODES:
            band = search_band(lambda code: banks[end][code], m * REF_HZ)
            calibrations[(end, m)] = {"band": band, "error_hz": landing_error_hz(banks[end], m)}

    def nearest_vgnd(end, band):
        known = sorted(vgnd[end])
        return vgnd[end][min(known, key=lambda b: abs(b - band))]

    # calibration gain, and the ring at the opposite end with vtrack left at the calibration preset
    first = {}
    for (end, m), cal in calibrations.items():
        band, far = cal["band"], opposite(end)
        vmid, vtpre = taps[end]["vmid"], taps[end]["vtpre"]
        period = 1 / banks[end][band]
        at_cal = Run(f"cal_{m}", [Ring(band, vmid + side * GAIN_STEP_V, vtpre, period, nearest_vgnd(end, band))
                                  for side in (-1, 0, 1)], settle=SETTLE)
        held = Run(f"held_{end_name(end)}_{m}", [Ring(band, taps[far]["vmid"], vtpre, period, nearest_vgnd(far, band))],
                   settle=2 * SETTLE, may_stop=True)
        first[(end, m)] = (at_cal, held)
    for end in ENDS:
        sims[end].run([first[(end, m)][0] for m in DRIFT_MODES])
        sims[end].run([first[(e, m)][1] for e in ENDS for m in DRIFT_MODES if opposite(e) == end])

    # then two secant steps towards the calibration frequency, the last with the gain either side
    points = {}
    for (end, m), cal in calibrations.items():
        at_cal, held = first[(end, m)]
        low, mid, high = (ring.freq for ring in at_cal.rings)
        cal["kv_cal"] = local_gain(low, high)
        error = cal["error_hz"] / (m * REF_HZ)
        cal["targets"] = {sign: mid / (1 + sign * error) for sign in (-1, 1)}
        cal["target"] = mid
        ring = held.rings[0]
        points[(end, m)] = [(ring.vtrack, ring.freq, ring.vgnd_seen if ring.freq else nearest_vgnd(opposite(end), cal["band"]))]
    for attempt, sides in enumerate(((0,), (-1, 0, 1))):
        runs = {}
        for (end, m), cal in calibrations.items():
            far = opposite(end)
            vtrack, vgnd = next_vtrack(points[(end, m)], cal["target"], swing[far], LOG_SLOPE_GUESS)
            runs[(end, m)] = Run(f"step{attempt + 1}_{end_name(end)}_{m}", [
                Ring(cal["band"], taps[far]["vmid"] + side * GAIN_STEP_V, vtrack, 1 / cal["target"], vgnd)
                for side in sides], settle=2 * SETTLE)
        for end in ENDS:
            sims[end].run([runs[(e, m)] for e in ENDS for m in DRIFT_MODES if opposite(e) == end])
        for key, run_ in runs.items():
            ring = run_.rings[len(sides) // 2]
            points[key].append((ring.vtrack, ring.freq, ring.vgnd_seen))
    cpu += sum(sim.cpu_s for sim in sims.values())

    cases = []
    for (end, m), cal in calibrations.items():
        far = opposite(end)
        rings = runs[(end, m)].rings
        kv_far = local_gain(rings[0].freq, rings[2].freq)
        low, high = swing[far]
        for sign, target in cal["targets"].items():
            needed = interpolate_vtrack(points[(end, m)], target)
            cases.append({
                "name": f"band {cal['band']} for M = {m} at {end_name(end)}, landed {'fast' if sign > 0 else 'slow'}, "
                        f"run at {end_name(far)}",
                "range_share": range_share(needed, taps[end]["vtpre"], low, high),
                "gain_share": gain_share(cal["kv_cal"], kv_far),
                "needed_v": needed,
            })
    worst = worst_case(cases)
    return {
        "margin": min(worst["range_share"], worst["gain_share"]),
        "range_share": min(case["range_share"] for case in cases),
        "gain_share": min(case["gain_share"] for case in cases),
        "worst": worst["name"],
        "cases": cases,
        "cpu_s": cpu,
    }
