"""Closed-loop lock in the 3.0 GHz mode: the settling runs, the ten-cycle transistor run, and the loop
model's phase step against both."""

import json
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from mahclk import blocks, loop, measure, model, png, spice

REF_HZ = 250e6
REF_PERIOD = 1 / REF_HZ
SWALLOW = 8
M = 16 + SWALLOW

# the behavioural ring follows the band's curve at these points about VMID
CURVE_OFFSETS = [model.CURVE_STEP * k for k in range(-model.CURVE_POINTS, model.CURVE_POINTS + 1)]

SETTLE_CYCLES = 130
REF_START = 0.5e-9
CLOSE_AT = 5e-9
INITIAL_ERROR = 1e-9

# the second settling run, a smaller step of the other sign
# its reference starts late, so that fb's first edge comes 2.75 ns after time zero and before any
# reference edge: the run starts with fb far from an edge, and the detector pairs fb with the
# reference edge after it, as it does when fb leads
SECOND_ERROR = -0.75e-9
SECOND_CYCLES = 40
SECOND_REF_START = 3.5e-9

# the model's start is placed so that its first error equals the run's within this
PLACE_TOLERANCE = 0.01e-12
PLACE_TRIES = 8

SETTLED_WINDOW = 80e-12
HELD_CYCLES = 64
TRANSISTOR_CYCLES = 10
SMALL_OFFSET = 80e-12

# fb edges of the transistor runs are taken from here on: an edge before it comes from the divider
# flops settling out of the start at 0 V (a set flop may start fb high), not from a count
FB_EDGES_FROM_S = 0.3e-9
START_RUN = 9e-9

# runs A and B leave out the calibration counter's ripple chain, which a low en holds still
IDLE_FLOP = "calcnt_flop"
IDLE_TIE = "1g"
TOP = spice.SPICE / "pll.sp"

# supply current by block in the transistor run, each block's vdd pin on a source of its own; the
# ring's stages draw from vreg, so the regulator's share holds the stages' current and the ring's
# share its level shift and drivers
BLOCKS = (("detector", ("xpfd",)), ("pump", ("xcp",)), ("loop_filter", ("xlf",)), ("bias", ("xbias",)),
          ("regulator", ("xldo",)), ("tracker", ("xtrack",)), ("ring", ("xring",)),
          ("feedback_divider", ("xpre", "xswallow", "xprog", "xcal")), ("post_divider", ("xpost",)),
          ("phase_generator", ("xphase",)), ("buffers", ("xbuf",)))
INSTANCES = [instance for _, instances in BLOCKS for instance in instances]
POWER_TOLERANCE = 0.01

# charge tolerance and maximum step, the first pair tried first; the kit's devices can fail Newton
# under a looser tolerance or a longer step and not under the next. The whole loop gets past its
# failures at ff_cold with the smaller step, the settling run, five times longer, with the tighter
# tolerance
TRANSISTOR_RUNGS = (("1e-16", "5p"), ("1e-16", "2p"), ("1e-17", "2p"), ("1e-17", "1p"))
RUNGS = TRANSISTOR_RUNGS

# the settling runs' detector and pump are still for most of each reference cycle, and their steps
# there are set by the maximum step; with the truncation error held seven times tighter (trtol = 1,
# the third item of a settling rung, against ngspice's 7) the step shrinks ahead of each edge, so a
# 20 ps maximum serves where alone it stops Newton at the first fb edge; at 5 ps the tighter
# truncation error only adds steps (doc/failures/lock-settling-step.rst)
SETTLING_TRTOL = ".option trtol=1"
SETTLING_RUNGS = (("1e-16", "20p", "1"), ("1e-16", "5p", "7"), ("1e-17", "5p", "7"), ("1e-17", "2p", "7"),
                  ("1e-17", "1p", "7"))

# at ff_cold both settling runs, started from given voltages where the operating point fails, stopped
# at 1e-16, so such a start takes the tighter tolerance at once; there the 20 ps step saved nothing
# and at the ss, -40 C crossing it stopped, so such a start takes 5 ps
UIC_RUNGS = SETTLING_RUNGS[2:]

# the pump's step on vctrl: ring periods averaged before and after each pulse, and the guards
# that keep the pulse (detector reset and pump switching) out of both
TREND_PERIODS = 6
STEP_PERIODS = 4
PULSE_GUARD_BEFORE = 50e-12
PULSE_GUARD_AFTER = 300e-12
MIN_OFFSET_SPREAD = 20.0
MIN_FIT_R2 = 0.7

# with the default charge tolerance a step can straddle a detector or ring edge, and Newton
# then fails at any step size
TOLERANCES = f".option chgtol={RUNGS[0][0]}"

DRIVER = """
.subckt lock_driver vdd vss in out
np1 mid in vdd vdd pmos_lvt l=20n nfin=2
nn1 mid in vss vss nmos_lvt l=20n nfin=2
np2 out mid vdd vdd pmos_lvt l=20n nfin=4
nn2 out mid vss vss nmos_lvt l=20n nfin=4
.ends lock_driver
"""


def bits(value, width):
    return [(value >> i) & 1 for i in reversed(range(width))]


def static_bits(names, value, vdd):
    return "\n".join(f"v{name} {name} 0 {vdd if bit else 0}" for name, bit in zip(names, bits(value, len(names))))


def band_guess(fast, slow, band):
    """Range of a band's frequency at VMID from bands 0 and 32 there: the bank adds period in
    proportion to its code, and the range is wide for any bit's error."""
    period = 1 / fast + band / 32 * (1 / slow - 1 / fast)
    return (0.6 / period, 1.5 / period)


def lazy_search(frequency, target):
    """The controller's band search, each band's frequency asked for once, when the search first
    needs it. Returns the band and the frequencies asked for."""
    found = {}

    def once(band):
        if band not in found:
            found[band] = frequency(band)
        return found[band]

    return model.search_band(once, target), found


def controller_trim(freq_low, freq_high, target, ref_hz=REF_HZ):
    """The trim as the controller computes it from its two gain counts. Each window opens on a
    reference edge, so it reads the whole prescaler pulses of its exact count (the floor)."""
    low = loop.count(freq_low, M, loop.GAIN_WINDOW, ref_hz)
    high = loop.count(freq_high, M, loop.GAIN_WINDOW, ref_hz)
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise measure.MeasureError(f"gain counts {low:.2f} and {high:.2f} do not rise with vctrl")
    return loop.trim_code(math.floor(high) - math.floor(low), target)


def loop_parameters(corner):
    """Every block measurement that the settling run and the model need for M = 24, made by the
    model bench's own functions: bias taps, pump currents, tracker, lock window, the controller's
    band search on measured rings, the band's curve about VMID with the ring's charge on vctrl,
    the tracker's slope in that band, the divider delay, and the trim from the gain counts."""
    spent = {}
    taps = blocks.presets(corner)
    vmid, vtpre = round(taps["vmid"], 5), round(taps["vtpre"], 5)
    (pump_up, pump_dn), spent["pump"] = blocks.pump_currents(corner, vmid)
    track, spent["tracker"] = blocks.tracker(corner, vmid, vtpre)
    (window_late, window_early), spent["window"] = blocks.lock_window(corner)

    # band search, one ring a step, sized from bands 0 and 32
    rings = blocks.Rings(corner)
    probes = [(0, vmid, vtpre), (32, vmid, vtpre)]
    probe, _ = rings.measure(probes, folder="probe", size=1, cycles=model.FAST_CYCLES,
                             guess_hz={point: model.PROBE_HZ for point in probes})
    at_vmid = {band: probe[(band, vmid, vtpre)] for band in (0, 32)}

    def frequency(band):
        if band in at_vmid:
            return at_vmid[band]
        point = (band, vmid, vtpre)
        found, _ = rings.measure([point], folder=f"search_{band}", cycles=model.FAST_CYCLES,
                                 guess_hz={point: band_guess(at_vmid[0], at_vmid[32], band)})
        return found[point]

    band, searched = lazy_search(frequency, M * REF_HZ)
    at_vmid.update(searched)

    # the band's curve about VMID and at the gain presets, with the ring's charge on vctrl at VMID
    volts = model.curve_volts(vmid, [taps["vgain_lo"], taps["vgain_hi"]])
    points = [(band, v, vtpre) for v in volts]
    centre = (band, vmid, vtpre)
    guesses = {point: (0.85 * at_vmid[band], 1.15 * at_vmid[band]) for point in points}
    found, charge = rings.measure(points, guess_hz=guesses, cap_point=centre, folder="curve",
                                  cycles=model.CURVE_CYCLES)
    ring_leak, ring_cap = charge

    # tracker slope at VMID, 20 mV of vtrack either side of its preset
    levels = [round(vtpre + d, 5) for d in (-model.TRACK_STEP, model.TRACK_STEP)]
    points = [(band, vmid, level) for level in levels]
    sweep, _ = rings.measure(points, folder="track", cycles=model.TRACK_CYCLES,
                             guess_hz={point: (0.7 * found[centre], 1.3 * found[centre]) for point in points})
    slope = (sweep[points[1]] - sweep[points[0]]) / (levels[1] - levels[0])

    delays, spent["divider"] = blocks.divider_delay(corner, band, vmid, vtpre, SWALLOW, found[centre],
                                                    rings.ground(centre))
    spent["rings"] = rings.cpu

    grid = [round(vmid + offset, 5) for offset in CURVE_OFFSETS]
    measured = sorted((v, found[(band, v, vtpre)]) for v in volts)
    measured_volts, measured_freqs = zip(*measured)
    freq_low, freq_high = (float(np.interp(taps[key], measured_volts, measured_freqs))
                           for key in ("vgain_lo", "vgain_hi"))
    target = loop.trim_target()
    return {
        "taps": taps, "vmid": vmid, "vtpre": vtpre, "band": band,
        "curve_v": grid, "curve_hz": [found[(band, v, vtpre)] for v in grid],
        "gain_hz": (freq_low, freq_high), "target": target,
        "trim": controller_trim(freq_low, freq_high, target),
        "trims": sorted(set(loop.trims_from_counts(freq_low, freq_high, M, target, REF_HZ).values())),
        "pump_up": pump_up, "pump_dn": pump_dn, "track": track, "slope": slope,
        "window": 0.5 * (window_late + window_early),
        "ring_cap": ring_cap, "ring_leak": ring_leak, "delay": float(np.mean(delays)),
        "ring_state": rings.states[centre], "cpu_s": sum(spent.values()),
    }


def extended_curve(volts, freqs, vdd):
    """The curve carried on its end segments to 0 V and the supply, as the behavioural ring's
    pwl source extrapolates it."""
    volts, freqs = list(map(float, volts)), list(map(float, freqs))
    low = freqs[0] - volts[0] * (freqs[1] - freqs[0]) / (volts[1] - volts[0])
    high = freqs[-1] + (vdd - volts[-1]) * (freqs[-1] - freqs[-2]) / (volts[-1] - volts[-2])
    return [0.0] + volts + [vdd], [low] + freqs + [high]


def model_table(corner, setup):
    """Loop model parameters of this corner from the lock bench's own measurements. One band is
    measured, so the bank holds that band alone; its curve spans the supply and the bank is never
    read. The tracker's slope is additive in Hz per volt, as in the behavioural ring."""
    volts, freqs = extended_curve(setup["curve_v"], setup["curve_hz"], corner.vdd)
    taps = setup["taps"]
    curve = {"vctrl_v": volts, "freq_hz": freqs}
    return {
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "ref_hz": REF_HZ,
        "presets_v": {key: taps[key] for key in ("vlo", "vmid", "vhi", "vgain_lo", "vgain_hi", "vsel")},
        "r1_ohm": blocks.R1 * corner.rscale, "c1_f": blocks.C1 * corner.cscale,
        "c2_f": blocks.C2 * corner.cscale + 2e-15 * corner.wire,
        "ring_cap_f": setup["ring_cap"], "ring_leak_a": setup["ring_leak"],
        "pump_up_a": list(setup["pump_up"]), "pump_dn_a": list(setup["pump_dn"]),
        "divider_delay_s": setup["delay"], "window_s": setup["window"],
        "track": {**{key: setup["track"][key] for key in ("gm_s", "cap_f", "vtrack_pre_v", "vtrack_min_v",
                                                           "vtrack_max_v", "offset_v")},
                  "slope_hz_per_v": setup["slope"]},
        "bands": {str(setup["band"]): curve},
        "bank": {"vctrl_v": volts, "period0_s": [1 / f for f in freqs],
                 "period_bit_s": [[0.0] * len(volts) for _ in range(6)]},
        "modes": {str(M): {"band": setup["band"], **curve}},
    }


def locking_voltage(points, freqs):
    """Control voltage at which the fitted curve gives M*fref."""
    target = M * REF_HZ
    points = np.asarray(points, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if points.ndim != 1 or points.shape != freqs.shape or points.size < 2:
        raise measure.MeasureError("need two or more points of the preset curve")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(freqs))):
        raise measure.MeasureError("the preset curve holds non-finite values")

    # np.interp needs rising frequencies and gives nonsense without them
    if np.any(np.diff(points) <= 0) or np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError("the preset curve does not rise with the control voltage")
    if not freqs[0] <= target <= freqs[-1]:
        raise measure.MeasureError(f"the preset band does not reach {target / 1e9:.2f} GHz")
    return float(np.interp(target, freqs, points))


def closing_edge(ref_start=REF_START):
    """The first reference edge at or after the loop closes."""
    return ref_start + np.ceil((CLOSE_AT - ref_start) / REF_PERIOD) * REF_PERIOD


def settling_deck(corner, setup, error, cycles, ref_start=REF_START):
    vdd = corner.vdd
    volts, freqs = setup["curve_v"], setup["curve_hz"]
    if len(volts) != len(CURVE_OFFSETS):
        raise measure.MeasureError(f"the behavioural ring takes {len(CURVE_OFFSETS)} curve points, not {len(volts)}")
    f_vmid = freqs[len(freqs) // 2]
    delay = setup["delay"]

    # fb's first edge after closing lies error after the closing reference edge; with fb leading,
    # its edge one period before that leads the reference edge it meets too, so the detector pairs
    # the edges as intended on either sign
    phase0 = -(f_vmid / M) * (closing_edge(ref_start) + error - delay)
    pwl = " ".join(f"v{i + 1}={v:.6g} f{i + 1}={f / 1e9:.6g}" for i, (v, f) in enumerate(zip(volts, freqs)))
    ring = (f"m={M} delay={delay:.6g} phase0={phase0:.6g} vtpre={setup['vtpre']:.6g} kt={setup['slope'] / 1e9:.6g} "
            f"cring={setup['ring_cap']:.6g} ileak={setup['ring_leak']:.6g}")
    body = f"""
.include {spice.SPICE / 'behavioural' / 'ringdiv.sp'}
{TOLERANCES}
{SETTLING_TRTOL}
{DRIVER}
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vrefsrc refsrc 0 pulse(0 {{vdd}} {ref_start - 10e-12:.6g} 20p 20p {0.5 * REF_PERIOD - 20e-12:.6g} {REF_PERIOD:.6g})
xrefdrv vdrv 0 refsrc ref lock_driver
vforcesrc forcesrc 0 pwl(0 {{vdd}} {CLOSE_AT:.6g} {{vdd}} {CLOSE_AT + 20e-12:.6g} 0)
xforcedrv vdrv 0 forcesrc force lock_driver
venablesrc enablesrc 0 pwl(0 0 {CLOSE_AT:.6g} 0 {CLOSE_AT + 20e-12:.6g} {{vdd}})
xenabledrv vdrv 0 enablesrc pump_en lock_driver
xtrackendrv vdrv 0 enablesrc track_en lock_driver
xtrackpredrv vdrv 0 forcesrc track_pre lock_driver
vpd pd 0 0
{static_bits(["vsel1", "vsel0"], 1, vdd)}
{static_bits(["trim3", "trim2", "trim1", "trim0"], setup["trim"], vdd)}

xpfd vdd 0 ref fb up upb dn dnb early late pfd
xcp vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 pump_en ibias vctrl cp
xlf vdd 0 vctrl force vpre lf
xbias vdd 0 pd ibias vpre vsel1 vsel0 vmid vtpre vref vbn bias
xtrack vdd 0 vctrl vmid vtpre track_en track_pre vtrack track
xring vdd 0 vctrl vtrack fb ring_ghz ringdiv_behavioural params: {ring}
+ {pwl}

cw_ref ref 0 {{2f*wire}}
cw_fb fb 0 {{2f*wire}}
cw_vctrl vctrl 0 {{2f*wire}}
cw_ibias ibias 0 {{2f*wire}}
cw_vpre vpre 0 {{2f*wire}}
cw_vmid vmid 0 {{2f*wire}}
cw_vtpre vtpre 0 {{2f*wire}}
cw_vtrack vtrack 0 {{2f*wire}}
cw_up up 0 {{0.15f*wire}}
cw_upb upb 0 {{0.15f*wire}}
cw_dn dn 0 {{0.15f*wire}}
cw_dnb dnb 0 {{0.15f*wire}}
cw_early early 0 {{0.15f*wire}}
cw_late late 0 {{0.15f*wire}}
cw_track_en track_en 0 {{0.15f*wire}}
cw_track_pre track_pre 0 {{0.15f*wire}}

* both detector flops start reset, since their keepers leave the operating point undecided
.ic v(xpfd.upl)={{vdd}} v(xpfd.dnl)={{vdd}}
"""
    stop = CLOSE_AT + cycles * REF_PERIOD
    return spice.deck(f"mahclk settling run, fb {error * 1e9:+.2f} ns", corner, body,
                      analysis=f"tran 1p {stop:.6g} 0 {RUNGS[0][1]}",
                      vectors=["v(ref)", "v(fb)", "v(vctrl)", "v(xlf.mid)", "v(vtrack)", "v(ring_ghz)", "i(vdd)"])


def settle_figures(result, vdd):
    time = result["time"]
    ref_edges = measure.crossings(time, result["v(ref)"], 0.5 * vdd, "rise", start=CLOSE_AT)
    fb_edges = measure.crossings(time, result["v(fb)"], 0.5 * vdd, "rise", start=CLOSE_AT)
    offsets = measure.edge_offsets(ref_edges, fb_edges)
    outside = np.nonzero(np.abs(offsets) > SETTLED_WINDOW)[0]
    settled_index = outside[-1] + 1 if outside.size else 0
    held = ref_edges.size - settled_index
    settle_time = ref_edges[min(settled_index, ref_edges.size - 1)] - CLOSE_AT
    tail = time >= ref_edges[-min(HELD_CYCLES, ref_edges.size)]
    vctrl_tail = result["v(vctrl)"][tail]
    if not np.all(np.isfinite(vctrl_tail)):
        raise measure.MeasureError("vctrl holds non-finite values")
    return {
        "settle_ns": settle_time * 1e9,
        "held_cycles": held,
        "settled": int(held >= HELD_CYCLES),
        "vctrl_locked_v": float(np.mean(vctrl_tail)),
        "final_error_ps": float(np.mean(offsets[-HELD_CYCLES:])) * 1e12,
        "offsets": offsets,
        "ref_edges": ref_edges,
    }


def start_state(result, at):
    """vctrl, the C1 voltage and vtrack of a settling run at time at."""
    state = {}
    for key, name in (("vctrl", "v(vctrl)"), ("v1", "v(xlf.mid)"), ("vtrack", "v(vtrack)")):
        value = float(np.interp(at, result["time"], result[name]))
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite at {at * 1e9:.2f} ns")
        state[key] = value
    return state


def model_start(error):
    """Time of the model's start against the closing reference edge: the closing edge itself, or
    one period before it when fb leads, so that the model meets fb's edge before the reference's."""
    return 0.0 if error >= 0 else -REF_PERIOD


def model_response(params, band, trim, state, error, cycles):
    """fb minus ref at each reference edge of the per-cycle loop, closed with the tracker released,
    from a state of vctrl, C1 and vtrack. The ring's count is placed so that the first error equals
    error; when fb leads, a period without a reference edge comes first, in which fb's edge sets
    the detector's down state."""
    lead = error < 0
    ring_hz = float(params.ring_hz(band, state["vctrl"], state["vtrack"]))
    first = error + (REF_PERIOD if lead else 0.0)

    def run(phase):
        cycle_loop = loop.CycleLoop(params, vctrl=state["vctrl"], v1=state["v1"], vtrack=state["vtrack"],
                                    ring_phase=phase)
        errors = []
        if lead:
            cycle_loop.step(band, trim, SWALLOW, True, False, 1, True, False, ref=False)
        for _ in range(cycles):
            found = cycle_loop.step(band, trim, SWALLOW, True, False, 1, True, False).error_s
            if found is None:
                raise measure.MeasureError("the model's fb has no edge near the reference")
            errors.append(found)
        return np.array(errors)

    # the pump moves vctrl before the first fb edge, so the count is found by the secant method
    phases = [M - ring_hz * (first - params.divider_delay)]
    phases.append(phases[0] + 0.01 * ring_hz * REF_PERIOD / M)
    misses = []
    for phase in phases:
        misses.append(run(phase)[0] - error)
    for _ in range(PLACE_TRIES):
        if abs(misses[-1]) <= PLACE_TOLERANCE:
            return run(phases[-1])
        if misses[-1] == misses[-2]:
            break
        phases.append(phases[-1] - misses[-1] * (phases[-1] - phases[-2]) / (misses[-1] - misses[-2]))
        misses.append(run(phases[-1])[0] - error)
    if abs(misses[-1]) > PLACE_TOLERANCE:
        raise measure.MeasureError(f"the model's first error stays {misses[-1] * 1e12:.3f} ps off the run's")
    return run(phases[-1])


def settled_index(errors, window=SETTLED_WINDOW):
    """First cycle from which every error lies inside the window; the length when the last does not."""
    outside = np.nonzero(np.abs(errors) > window)[0]
    return int(outside[-1] + 1) if outside.size else 0


def response_error_pct(run, model_errors, window=SETTLED_WINDOW):
    """Largest difference between the run's and the model's fb-minus-ref errors, cycle by cycle,
    over the cycles until both lie inside the window for good (all of them when either never does),
    as a share of the step, the run's first error. In per cent."""
    run = np.asarray(run, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    if run.ndim != 1 or run.shape != model_errors.shape or run.size < 2:
        raise measure.MeasureError("need two equal sequences of two or more errors")
    if not (np.all(np.isfinite(run)) and np.all(np.isfinite(model_errors))):
        raise measure.MeasureError("the errors hold non-finite values")
    step = run[0]
    if not abs(step) > window:
        raise measure.MeasureError(f"a step of {step * 1e12:.1f} ps lies inside the {window * 1e12:.0f} ps window")
    span = max(settled_index(run, window), settled_index(model_errors, window))
    return float(100 * np.max(np.abs(run[:span] - model_errors[:span])) / abs(step))


def model_step_slope(icp, r1, c1, c2, start, stop):
    """vctrl step per second of fb's lag, read as run B reads it: the pump's charge lands on C2
    (the ring's capacitance included) and shares with C1 through R1, and the step is the mean of
    vctrl from start to stop after the pulse over its level before."""
    if not (0 <= start < stop) or not all(value > 0 for value in (icp, r1, c1, c2)):
        raise measure.MeasureError("bad pump, filter or window for the model's step")
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    mean_decay = tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)
    return icp / total * (1 + c1 / c2 * mean_decay)


def slope_error_pct(run_slope, model_slope):
    """The model's vctrl step per ps of lag against run B's fitted slope, in per cent of the run's."""
    values = (run_slope, model_slope)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise measure.MeasureError(f"slopes {values} are not finite numbers")
    if run_slope == 0:
        raise measure.MeasureError("run B's slope is zero")
    return float(100 * abs(model_slope - run_slope) / abs(run_slope))


def worst_error_pct(parts):
    """The worst of the comparison's parts, by name."""
    if not parts:
        raise measure.MeasureError("no parts of the comparison")
    return measure.worst(list(parts.values()), "max")


def bias_point(corner, trim, vlock):
    """The bias block, the ring's regulator, the pump and the tracker at their operating point, with
    the pump enabled and idle, vctrl at the locking voltage, the tracker enabled and held at its
    preset and the ring's typical draw on vreg. The whole loop has no operating point of its own,
    and from zero the bias reference takes about 50 ns to settle and the regulator's output
    capacitor longer, so the transistor runs start here."""
    vdd = corner.vdd
    body = f"""
vdd vdd 0 {{vdd}}
vpd pd 0 0
{static_bits(["vsel1", "vsel0"], 1, vdd)}
{static_bits(["trim3", "trim2", "trim1", "trim0"], trim, vdd)}
vpump_en pump_en 0 {{vdd}}
vtrack_en track_en 0 {{vdd}}
vtrack_pre track_pre 0 {{vdd}}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vvctrl vctrl 0 {vlock:.6g}
xcp vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 pump_en ibias vctrl cp
xbias vdd 0 pd ibias vpre vsel1 vsel0 vmid vtpre vref vbn bias
xldo vdd 0 pd vref vmid vbn vreg ldo
iring vreg 0 {spice.RAIL_LOAD_A:.6g}
xtrack vdd 0 vctrl vmid vtpre track_en track_pre vtrack track
cw_ibias ibias 0 {{2f*wire}}
cw_vpre vpre 0 {{2f*wire}}
cw_vmid vmid 0 {{2f*wire}}
cw_vtpre vtpre 0 {{2f*wire}}
cw_vtrack vtrack 0 {{2f*wire}}
cw_vref vref 0 {{2f*wire}}
cw_vbn vbn 0 {{2f*wire}}
cw_vreg vreg 0 {{2f*wire}}
"""
    voltages = spice.run_op(spice.op_deck("mahclk bias, regulator, pump and tracker operating point", corner, body),
                            "lock_bias_point", corner.workdir)

    # the preset gate's inverter is left out, since pre falls as the run starts
    wanted = {name: value for name, value in voltages.items()
              if (name.startswith(("xbias.", "xcp.", "xtrack.", "xldo.")) and name != "xtrack.preb")
              or name in ("ibias", "vpre", "vmid", "vtpre", "vtrack", "vref", "vbn", "vreg")}
    if not all(name in wanted for name in ("xbias.vp", "ibias", "vtrack", "vreg")):
        raise measure.MeasureError("the bias operating point lacks the reference mirror, vtrack or vreg")
    return wanted


def without_regulator(bias):
    """The bias point less the regulator and its output, which the settling deck leaves out."""
    return {name: value for name, value in bias.items() if not name.startswith("xldo.") and name != "vreg"}


def ring_start(state):
    """.ic values that start the loop's ring in a state it reached in a ring run, because its
    regulated ground takes nanoseconds to recover from a start at zero."""
    names = {"out": "ring", "outb": "ringb"}
    return {names.get(node, f"xring.{node}"): value for node, value in state.items()
            if node in names or node not in blocks.LOAD_NETS}


def transistor_body(corner, band, trim, vlock, ref_first, bias, ring=None, enable_at=None):
    vdd = corner.vdd
    ref_line = "vrefsrc refsrc 0 0"
    if ref_first is not None:
        ref_line = (f"vrefsrc refsrc 0 pulse(0 {{vdd}} {ref_first - 10e-12:.6g} 20p 20p "
                    f"{0.5 * REF_PERIOD - 20e-12:.6g} {REF_PERIOD:.6g})")
    enable = "0" if ref_first is None else "{vdd}"
    if ref_first is not None and enable_at is not None:
        enable = f"pwl(0 0 {enable_at:.6g} 0 {enable_at + 20e-12:.6g} {{vdd}})"
    cnt = " ".join(f"cnt{i}" for i in reversed(range(12)))
    statics = [(["band5", "band4", "band3", "band2", "band1", "band0"], band),
               (["trim3", "trim2", "trim1", "trim0"], trim), (["s3", "s2", "s1", "s0"], SWALLOW),
               (["post1", "post0"], 0), (["vsel1", "vsel0"], 1)]
    # every node held high by a source starts high too: under uic a node without .ic starts at
    # zero, and a capacitor to vdd would carry the step onto its other plate
    high = ["vdd", "vdrv", "cnt_clr", "out_en", "track_en"] + (["pump_en"] if enable == "{vdd}" else [])
    for names, value in statics:
        high += [name for name, bit in zip(names, bits(value, len(names))) if bit]
    starts = dict(bias)
    starts.update(ring or {})
    return f"""
{TOLERANCES}
{DRIVER}
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
{ref_line}
xrefdrv vdrv 0 refsrc ref lock_driver
{chr(10).join(static_bits(names, value, vdd) for names, value in statics)}
vpump_en pump_en 0 {enable}
vforce force 0 0
vcnt_en cnt_en 0 0
vcnt_clr cnt_clr 0 {{vdd}}
vout_en out_en 0 {{vdd}}
vpd pd 0 0
vtrack_en track_en 0 {{vdd}}
vtrack_pre track_pre 0 0

xpll vdd 0 ref fb early late phi1 phi2 phi1d phi2d {cnt}
+ band5 band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 s3 s2 s1 s0 post1 post0
+ pump_en force vsel1 vsel0 cnt_en cnt_clr out_en pd track_en track_pre pll_locked

cl_phi1 phi1 0 100f
cl_phi2 phi2 0 100f
cl_phi1d phi1d 0 100f
cl_phi2d phi2d 0 100f
cl_fb fb 0 0.5f
cl_early early 0 0.5f
cl_late late 0 0.5f
{chr(10).join(f"cl_cnt{i} cnt{i} 0 0.5f" for i in range(12))}

* the run starts from these nodes with every other node at zero (uic), because the dynamic
* flops of the divider leave the operating point undecided
.ic v(xpll.vctrl)={vlock:.6g} v(xpll.xlf.mid)={vlock:.6g}
.ic v(xpll.xpfd.upl)={{vdd}} v(xpll.xpfd.dnl)={{vdd}}
.ic {" ".join(f"v({name})={{vdd}}" for name in high)}
.ic {" ".join(f"v(xpll.vdd_{name})={{vdd}}" for name in INSTANCES)}
* the bias block, the regulator, the pump and the tracker start at their own operating point, the
* ring where a ring run of its band left it
{chr(10).join(f".ic v(xpll.{name})={value:.6g}" for name, value in sorted(starts.items()))}
"""


def first_reference_edge(run, vdd):
    """The dividers start from an arbitrary count, so the first fb period is short, and the next is
    not always M ring periods either. ref is placed on the second fb edge and starts one period
    before it, still ahead of the first fb edge, so that the detector pairs the edges as it does
    in lock."""
    fb_edges = measure.crossings(run["time"], run["v(fb)"], 0.5 * vdd, "rise", start=FB_EDGES_FROM_S)
    if fb_edges.size < 2:
        raise measure.MeasureError("fb did not run in the transistor loop")
    first = fb_edges[1] - SMALL_OFFSET - REF_PERIOD
    if first >= fb_edges[0]:
        raise measure.MeasureError("the first fb period is longer than a reference period")
    return first


def supply_vector(instance):
    return f"i(v.xpll.vsup_{instance})"


TRANSISTOR_VECTORS = ["v(ref)", "v(fb)", "v(xpll.ring)", "v(xpll.vctrl)", "i(vdd)"] + [
    supply_vector(instance) for instance in INSTANCES]


def subckt_text(text, name):
    """One subcircuit of a netlist, from its .subckt line to its .ends line."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text, re.I | re.M | re.S)
    if not found:
        raise measure.MeasureError(f"the netlist has no subcircuit {name}")
    return found.group(0)


def split_supply(pll):
    """The top level with each instance on a supply node of its own (vdd_xpfd for xpfd), joined to
    vdd through a zero-volt source (vsup_xpfd). The source's positive node is on the instance's
    side, so its current has the sign of i(vdd)."""
    found = sorted(name.lower() for name in re.findall(r"^(x\S+)\s", pll, re.I | re.M))
    if found != sorted(INSTANCES):
        raise measure.MeasureError(f"the top level's instances {' '.join(found)} are not those of the blocks")
    split, count = re.subn(r"^(x\S+)(\s+)vdd(?=\s)", lambda m: f"{m[1]}{m[2]}vdd_{m[1].lower()}", pll,
                           flags=re.I | re.M)
    if count != len(INSTANCES):
        raise measure.MeasureError(f"{len(INSTANCES) - count} instances of the top level lack vdd as their first node")

    # whatever else still reaches vdd would draw outside every block
    body = re.sub(r"^\.subckt\b.*\n(?:\+.*\n)*", "", split, flags=re.I | re.M)
    if any("vdd" in line.lower().split() for line in body.splitlines() if not line.startswith("*")):
        raise measure.MeasureError("the top level joins vdd other than through its instances' supply nodes")

    sources = "\n".join(f"vsup_{name} vdd_{name} vdd 0" for name in INSTANCES)
    return re.sub(r"^(\.ends\b)", f"\n* supply by instance\n{sources}\n\\g<1>", split, count=1, flags=re.I | re.M)


def locked_top(netlist, top):
    """The top level as it stands in lock, for runs A and B: the calibration counter keeps its clock
    gate and clear buffer, whose inputs are pre, en and clr, and its ripple chain, which the low en
    holds still, is left out, each output it leaves undriven tied low through IDLE_TIE. Every
    instance draws from its own supply node (split_supply)."""
    counter = subckt_text(netlist, "calcnt")
    ports = counter.splitlines()[0].split()[2:]
    chain = re.findall(rf"^x\S+\s.*\s{IDLE_FLOP}\s*$", counter, re.I | re.M)
    if len(chain) != 12:
        raise measure.MeasureError(f"the calibration counter has {len(chain)} flops, not 12")
    idle = re.sub(rf"^x\S+\s.*\s{IDLE_FLOP}\s*\n", "", counter, flags=re.I | re.M)
    idle = re.sub(r"^(\.subckt\s+)calcnt\b", r"\g<1>calcnt_idle", idle, flags=re.I | re.M)
    ties = "\n".join(f"rtie_{port} {port} {ports[1]} {IDLE_TIE}" for port in ports if re.fullmatch(r"q\d+", port))
    idle = re.sub(r"^\.ends\b[^\n]*$", ties + "\n.ends calcnt_idle", idle, flags=re.I | re.M)

    pll = subckt_text(top, "pll")
    counters = re.findall(r"^(x\S+\s.*\s)calcnt\s*$", pll, re.I | re.M)
    if len(counters) != 1:
        raise measure.MeasureError(f"the top level has {len(counters)} calibration counters, not one")
    pll = re.sub(r"^(x\S+\s.*\s)calcnt\s*$", r"\g<1>calcnt_idle", pll, flags=re.I | re.M)
    pll = split_supply(pll)
    pll = re.sub(r"^(\.subckt\s+)pll\b", r"\g<1>pll_locked", pll, flags=re.I | re.M)
    pll = re.sub(r"^\.ends\b[^\n]*$", ".ends pll_locked", pll, flags=re.I | re.M)
    return idle + "\n\n" + pll + "\n"


def transistor_deck(title, corner, body, stop):
    """A deck of the whole loop on the top level as it stands in lock, from given voltages (uic)."""
    return spice.deck(title, corner, locked_top(corner.netlist.read_text(), TOP.read_text()) + body,
                      analysis=f"tran 1p {stop:.6g} 0 {RUNGS[0][1]} uic", vectors=TRANSISTOR_VECTORS)


def transistor_start(corner, band, trim, vlock, bias, ring=None):
    """Run A: the whole loop with the pump off and no reference, to find fb's edges."""
    text = transistor_deck("mahclk transistor loop, pump off", corner,
                           transistor_body(corner, band, trim, vlock, None, bias, ring), START_RUN)
    return run_stepped(text, "lock_transistor_a", corner.workdir)


def later_rungs(rung, rungs=TRANSISTOR_RUNGS):
    """The rungs from the one that served a run on, for the next run of the same circuit."""
    if rung not in rungs:
        raise measure.MeasureError(f"{rung} is not a rung of {rungs}")
    return rungs[rungs.index(rung):]


def run_stepped(text, name, workdir, rungs=None):
    """Runs a transistor-loop deck, and where Newton fails with a time step too small, runs it again
    at the next rung of rungs, a tighter charge tolerance or a smaller maximum step, and for a
    settling deck the truncation error of the rung. Returns the result and the rung that served;
    each retry is printed."""
    rungs = rungs or RUNGS
    for index, rung in enumerate(rungs):
        tolerance, step = rung[:2]
        stepped = re.sub(rf"^(tran \S+ \S+ 0 ){RUNGS[0][1]}( uic)?$", rf"\g<1>{step}\g<2>", text, flags=re.M)
        if stepped == text and step != RUNGS[0][1]:
            raise measure.MeasureError(f"{name}: the deck has no tran line with a {RUNGS[0][1]} maximum step")
        tolerant = re.sub(rf"^\.option chgtol={RUNGS[0][0]}$", f".option chgtol={tolerance}", stepped, flags=re.M)
        if tolerant == stepped and tolerance != RUNGS[0][0]:
            raise measure.MeasureError(f"{name}: the deck has no charge tolerance of {RUNGS[0][0]}")
        if len(rung) > 2:
            timed = re.sub(rf"^{re.escape(SETTLING_TRTOL)}$", f".option trtol={rung[2]}", tolerant, flags=re.M)
            if timed == tolerant and f".option trtol={rung[2]}" != SETTLING_TRTOL:
                raise measure.MeasureError(f"{name}: the deck has no line {SETTLING_TRTOL!r}")
            tolerant = timed
        try:
            return spice.run(tolerant, name, workdir), rung
        except spice.SimulationError as err:
            # a failed operating point is no matter of the time step
            message = str(err).lower()
            if "timestep too small" not in message or "op failed" in message or index == len(rungs) - 1:
                raise
            print(f"lock: {name} stopped with a time step too small at chgtol {tolerance} and a {step} maximum "
                  f"step, run again at chgtol {rungs[index + 1][0]} and {rungs[index + 1][1]}", file=sys.stderr)


def pump_enable_time(run, vdd, ref_first):
    """Midway between fb's first edge and ref's second. The detector pairs ref's first edge with
    fb's first, whose gap belongs to the dividers' start, and that pulse would move vctrl by as
    much as the offset that run B sets, so the pump is enabled only after it."""
    fb_edges = measure.crossings(run["time"], run["v(fb)"], 0.5 * vdd, "rise", start=FB_EDGES_FROM_S)
    if fb_edges.size == 0:
        raise measure.MeasureError("fb did not run in the transistor loop")
    start, stop = fb_edges[0], ref_first + REF_PERIOD
    if not ref_first < start < stop:
        raise measure.MeasureError("fb's first edge does not lie between ref's first two")
    return 0.5 * (start + stop)


def transistor_locked(corner, band, trim, vlock, bias, run_a, ring=None, rungs=TRANSISTOR_RUNGS):
    """Run B: the same start with ref placed on fb's edges, a small offset early, so that fb
    lags and the pump must correct upwards. It starts from the rung that served run A."""
    ref_first = first_reference_edge(run_a, corner.vdd)
    enable_at = pump_enable_time(run_a, corner.vdd, ref_first)
    stop = ref_first + (TRANSISTOR_CYCLES + 1.6) * REF_PERIOD
    text = transistor_deck("mahclk transistor loop, ten reference cycles", corner,
                           transistor_body(corner, band, trim, vlock, ref_first, bias, ring, enable_at), stop)
    return run_stepped(text, "lock_transistor_b", corner.workdir, rungs)[0]


def window_mean(time, values, start, stop):
    """Mean of values over [start, stop]: their integral there (measure.charge) over the span."""
    return measure.charge(time, values, start, stop) / (stop - start)


def pump_steps(time, vctrl, ring_edges, ref_edges, offsets, cycles):
    """The step of vctrl across each cycle's pump pulse. vctrl carries the ring's ripple, so it
    is averaged over whole ring periods: a line through the last TREND_PERIODS period means before
    the pulse, extrapolated to the mean of the STEP_PERIODS periods after it. The step has the
    sign of the pump's charge whatever the capacitance on vctrl, the ring's varactors included."""
    steps = []
    for k in cycles:
        ref, fb = ref_edges[k], ref_edges[k] + offsets[k]
        before = np.nonzero(ring_edges <= min(ref, fb) - PULSE_GUARD_BEFORE)[0]
        after = np.nonzero(ring_edges >= max(ref, fb) + PULSE_GUARD_AFTER)[0]
        if before.size < TREND_PERIODS + 1 or after.size < STEP_PERIODS + 1:
            raise measure.MeasureError(f"too few ring periods around the pump pulse of cycle {k}")
        edges = ring_edges[before[-TREND_PERIODS - 1:]]
        centres = 0.5 * (edges[:-1] + edges[1:])
        means = [window_mean(time, vctrl, a, b) for a, b in zip(edges[:-1], edges[1:])]
        slope, level = np.polyfit(centres - centres[-1], means, 1)
        a, b = ring_edges[after[0]], ring_edges[after[STEP_PERIODS]]
        steps.append(window_mean(time, vctrl, a, b) - (level + slope * (0.5 * (a + b) - centres[-1])))
    return np.array(steps)


def correction_fit(offsets, steps):
    """Least-squares line of the pump step against the phase offset. The correction has the
    right sign when the step rises with fb's lag and the line explains the steps; it is
    undecided, and so not right, with fewer than three cycles or too little spread of offset."""
    offsets, steps = np.asarray(offsets, dtype=float), np.asarray(steps, dtype=float)
    decided = offsets.size >= 3 and np.ptp(offsets) >= MIN_OFFSET_SPREAD
    if not decided:
        return {"decided": False, "slope": float("nan"), "r2": float("nan"),
                "balance": float("nan"), "right": False}
    slope, intercept = np.polyfit(offsets, steps, 1)
    residual = steps - (slope * offsets + intercept)
    spread = np.sum((steps - np.mean(steps)) ** 2)
    r2 = 1.0 - np.sum(residual ** 2) / spread if spread > 0 else 0.0
    return {"decided": True, "slope": float(slope), "r2": float(r2),
            "balance": float(-intercept / slope) if slope != 0 else float("nan"),
            "right": bool(slope > 0 and r2 >= MIN_FIT_R2)}


def transistor_figures(run, vdd):
    """Ring cycles per fb cycle, and the pump's correction against the phase offset. The first
    reference cycle belongs to the start-up, in which the dividers count from an arbitrary
    state, so both are judged from the second fb edge on."""
    time = run["time"]
    half = 0.5 * vdd
    ref_edges = measure.crossings(time, run["v(ref)"], half, "rise")
    fb_edges = measure.crossings(time, run["v(fb)"], half, "rise", start=FB_EDGES_FROM_S)
    ring_edges = measure.crossings(time, run["v(xpll.ring)"], half, "rise")
    if ref_edges.size < TRANSISTOR_CYCLES + 2:
        raise measure.MeasureError(f"{ref_edges.size} reference edges in the transistor run")
    judged_fb = fb_edges[1:]
    counts = [int(np.count_nonzero((ring_edges >= a) & (ring_edges < b))) for a, b in zip(judged_fb[:-1], judged_fb[1:])]
    offsets = measure.edge_offsets(ref_edges, fb_edges)

    vctrl = run["v(xpll.vctrl)"]
    if not np.all(np.isfinite(vctrl)):
        raise measure.MeasureError("vctrl holds non-finite values")
    cycles = np.arange(1, ref_edges.size)
    steps = pump_steps(time, vctrl, ring_edges, ref_edges, offsets, cycles)
    fit = correction_fit(offsets[cycles] * 1e12, steps * 1e3)
    window = (ref_edges[0], ref_edges[-1])
    power = measure.average_power(time, run["i(vdd)"], vdd, *window)
    return {
        "ring_cycles": counts,
        "count_errors": sum(1 for c in counts[:TRANSISTOR_CYCLES] if c != M) + max(0, TRANSISTOR_CYCLES - len(counts)),
        "offsets_ps": offsets * 1e12,
        "steps_mv": steps * 1e3,
        "judged_cycles": int(cycles.size),
        "step_slope_uv_per_ps": fit["slope"] * 1e3,
        "step_fit_r2": fit["r2"],
        "balance_offset_ps": fit["balance"],
        "right_sign": fit["right"],
        "power_mw": power * 1e3,
        "power_window": window,
    }


def block_power(run, vdd, window, total_mw):
    """Supply power of each block in mW over the window of the total, from its instances' supply
    sources. The blocks together must come within POWER_TOLERANCE of the total."""
    shares = {}
    for block, instances in BLOCKS:
        power = 0.0
        for instance in instances:
            name = supply_vector(instance)
            try:
                current = run[name]
            except KeyError:
                raise measure.MeasureError(f"the transistor run has no supply current {name}")
            if not np.all(np.isfinite(current)):
                raise measure.MeasureError(f"the supply current {name} holds non-finite values")
            power += measure.average_power(run["time"], current, vdd, *window)
        shares[block] = power * 1e3
    total = sum(shares.values())
    if not abs(total - total_mw) <= POWER_TOLERANCE * abs(total_mw):
        raise measure.MeasureError(f"the blocks draw {total:.4f} mW together, {total_mw:.4f} mW from vdd")
    return shares


def plot(settle, result, corner, path, model_errors=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    time_ns = result["time"] * 1e9
    top.plot(time_ns, result["v(vctrl)"], lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"settling run, {corner.name}: transistor pfd, cp, lf, bias, track; behavioural ring and divider")
    bottom.plot(settle["ref_edges"] * 1e9, settle["offsets"] * 1e12, ".", ms=2, label="settling run")
    if model_errors is not None:
        edges = settle["ref_edges"][:len(model_errors)]
        bottom.plot(edges * 1e9, np.asarray(model_errors)[:edges.size] * 1e12, "-", lw=0.8, label="model")
        bottom.legend(loc="upper right")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylim(-300, 1200)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    png.shrink(path)


def divider_delay(run, vdd, expected=None):
    """Delay from the launching ring edge to each fb edge, taken from the transistor run. The
    launching edge is the last ring edge before fb, or, given the expected delay, the ring edge
    whose delay lies nearest it, because a delay longer than a ring period would otherwise wrap."""
    time = run["time"]
    ring_edges = measure.crossings(time, run["v(xpll.ring)"], 0.5 * vdd, "rise")
    if ring_edges.size == 0:
        raise measure.MeasureError("the ring did not run")
    fb_edges = measure.crossings(time, run["v(fb)"], 0.5 * vdd, "rise", start=ring_edges[0])
    delays = []
    for fb in fb_edges:
        before = fb - ring_edges[ring_edges < fb]
        delays.append(before[-1] if expected is None else before[np.argmin(np.abs(before - expected))])
    if not delays:
        raise measure.MeasureError("no fb edge after the ring started")
    return float(np.median(delays))


SOURCE_LINE = re.compile(r"^v\S*\s+(\S+)\s+0\s+(.+)$", re.I | re.M)
DRIVER_LINE = re.compile(r"^(x\S+)\s+vdrv\s+0\s+(\S+)\s+(\S+)\s+lock_driver$", re.I | re.M)


def start_level(value, vdd):
    """A source's value at time zero: a number, {vdd}, or the first level of a pwl or pulse."""
    found = re.match(r"^(?:pwl\(\s*0\s+|pulse\(\s*)?(\{vdd\}|[-+0-9.eE]+)", value.strip(), re.I)
    if not found:
        raise measure.MeasureError(f"no level at time zero in source value {value!r}")
    return vdd if found.group(1).lower() == "{vdd}" else float(found.group(1))


def settling_start(text, vdd, bias):
    """The settling deck started from given node voltages (uic) where its operating point does not
    converge: every source node at its level at time zero, each driver's output and inner node after
    its input, the bias block, pump and tracker at their own operating point, and vctrl and C1 at
    the preset that force holds."""
    levels = {node.lower(): start_level(value, vdd) for node, value in SOURCE_LINE.findall(text)}
    for name, source, out in DRIVER_LINE.findall(text):
        levels[out.lower()] = levels[source.lower()]
        levels[f"{name.lower()}.mid"] = vdd - levels[source.lower()]
    levels.update(without_regulator(bias))
    levels["vctrl"] = levels["xlf.mid"] = bias["vpre"]
    values = [f"v({node})={value:.6g}" for node, value in sorted(levels.items())]
    lines = [".ic " + " ".join(values[first:first + 8]) for first in range(0, len(values), 8)]
    stepped = re.sub(r"^(tran \S+ \S+ 0 \S+)$", r"\g<1> uic", text, flags=re.M)
    if stepped == text:
        raise measure.MeasureError("the settling deck has no tran line to start from given voltages")
    return stepped.replace("\n.control\n", "\n" + "\n".join(lines) + "\n.control\n", 1)


def run_settling(text, name, workdir, vdd, bias, needed=True):
    """A settling run, started from its operating point, or from given voltages where that point
    does not converge (printed). A run that is not needed for lock gives None where it fails, so only
    the comparison that uses it is lost."""
    try:
        try:
            return run_stepped(text, name, workdir, SETTLING_RUNGS)[0]
        except spice.SimulationError as err:
            if "op failed" not in str(err).lower():
                raise
            print(f"lock: {name} has no operating point, run from the bias point and the preset instead",
                  file=sys.stderr)
            return run_stepped(settling_start(text, vdd, bias), name, workdir, UIC_RUNGS)[0]
    except (spice.SimulationError, measure.MeasureError) as err:
        if needed:
            raise
        print(f"lock: {name} failed and its comparison is left out: {err}", file=sys.stderr)
        return None


def settling_decks(corner, setup):
    """Both settling runs' decks, each with its run name."""
    return [(settling_deck(corner, setup, error, cycles, ref_start), name)
            for name, error, cycles, ref_start in (
                ("lock_settling", INITIAL_ERROR, SETTLE_CYCLES, REF_START),
                ("lock_settling_second", SECOND_ERROR, SECOND_CYCLES, SECOND_REF_START))]


def compared(params, setup, result, error, cycles, vdd):
    """The settling run's errors per reference cycle, the model's from the same start, and the
    difference as a share of the step."""
    figures = settle_figures(result, vdd)
    run_errors = figures["offsets"][:cycles]
    if run_errors.size < cycles:
        raise measure.MeasureError(f"{run_errors.size} reference cycles in the settling run, need {cycles}")
    start = figures["ref_edges"][0] + model_start(error)
    state = start_state(result, start)
    model_errors = model_response(params, setup["band"], setup["trim"], state, run_errors[0], cycles)
    return figures, run_errors, model_errors, response_error_pct(run_errors, model_errors)


def main():
    corner = spice.Corner.from_env()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd

    # parameters from the block measurements, as the model bench makes them
    setup = loop_parameters(corner)
    table = model_table(corner, setup)
    (corner.workdir / "params.json").write_text(json.dumps({**table, "trim": setup["trim"]}, indent=1) + "\n")
    params = loop.Params.from_dict(table)
    band, trim = setup["band"], setup["trim"]
    vlock = locking_voltage(setup["curve_v"], setup["curve_hz"])
    kv = params.band_curve(band).gain(vlock)
    print(f"lock: band {band}, trim {trim} (the counts allow {setup['trims']}), Kv {kv / 1e9:.3f} GHz/V at "
          f"{vlock:.4f} V, {corner.name}", file=sys.stderr)
    print("run blocks: block measurements of the model bench at this corner, schematic")
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"ring_gain_ghz_per_v = {kv / 1e9:.3f}")
    print(f"track_slope_ghz_per_v = {setup['slope'] / 1e9:.3f}")
    print(f"divider_delay_ps = {setup['delay'] * 1e12:.1f}")
    print(f"ring_cap_ff = {setup['ring_cap'] * 1e15:.2f}")
    print(f"blocks_cpu_s = {setup['cpu_s']:.1f}")

    # the settling runs go beside runs A and B; run B needs fb's timing from run A
    bias = bias_point(corner, trim, vlock)
    ring = ring_start(setup["ring_state"])
    texts = settling_decks(corner, setup)
    extra = min(len(texts), spice.workers() - 1)
    if extra >= 1:
        with ProcessPoolExecutor(max_workers=extra) as pool:
            pending = [pool.submit(run_settling, text, name, corner.workdir, vdd, bias, index == 0)
                       for index, (text, name) in enumerate(texts)]
            run_a, rung = transistor_start(corner, band, trim, vlock, bias, ring)
            run_b = transistor_locked(corner, band, trim, vlock, bias, run_a, ring, later_rungs(rung))
            settle_runs = [job.result() for job in pending]
    else:
        run_a, rung = transistor_start(corner, band, trim, vlock, bias, ring)
        settle_runs = [run_settling(text, name, corner.workdir, vdd, bias, index == 0)
                       for index, (text, name) in enumerate(texts)]
        run_b = transistor_locked(corner, band, trim, vlock, bias, run_a, ring, later_rungs(rung))

    # lock is judged on the runs alone; a comparison that cannot be made leaves model_error_pct unprinted
    first = settle_figures(settle_runs[0], vdd)
    second = None
    try:
        _, first_run, first_model, first_pct = compared(params, setup, settle_runs[0], INITIAL_ERROR,
                                                        SETTLE_CYCLES, vdd)
        if settle_runs[1] is None:
            raise measure.MeasureError("the second settling run gave no result")
        second, second_run, second_model, second_pct = compared(params, setup, settle_runs[1], SECOND_ERROR,
                                                                SECOND_CYCLES, vdd)
    except (measure.MeasureError, ValueError, ArithmeticError, IndexError) as err:
        # the model and the second run serve only model_error_pct, which is then left unprinted
        print(f"model: no comparison with the settling runs: {err}", file=sys.stderr)
        first_model = None
    plot(first, settle_runs[0], corner, corner.workdir / "lock.png", first_model)
    print("run settling: transistor pfd cp lf bias track, behavioural ring and dividers fitted to this corner's "
          "block measurements, closed with fb 1 ns late")
    print(f"settling_divider_delay_ps = {divider_delay(run_a, vdd, setup['delay']) * 1e12:.1f}")
    print(f"settling_settle_ns = {first['settle_ns']:.1f}")
    print(f"settling_held_cycles = {first['held_cycles']}")
    print(f"settling_final_error_ps = {first['final_error_ps']:.2f}")
    print(f"settling_vctrl_v = {first['vctrl_locked_v']:.4f}")
    print(f"settling_cpu_s = {settle_runs[0].cpu_s:.1f}")
    if second is not None:
        print("run settling, second: the same deck closed with fb 0.75 ns early")
        print(f"settling_second_settle_ns = {second['settle_ns']:.1f}")
        print(f"settling_second_cpu_s = {settle_runs[1].cpu_s:.1f}")

    figures = transistor_figures(run_b, vdd)
    shares = block_power(run_b, vdd, figures["power_window"], figures["power_mw"])
    print("run transistor: every block as transistors, the tracker enabled, ten reference cycles started in lock")
    print("ring cycles per reference cycle: " + " ".join(str(c) for c in figures["ring_cycles"]), file=sys.stderr)
    print("fb - ref (ps): " + " ".join(f"{x:.1f}" for x in figures["offsets_ps"]), file=sys.stderr)
    print("vctrl step per pump pulse, cycles 1 on (mV): " + " ".join(f"{x:.3f}" for x in figures["steps_mv"]), file=sys.stderr)
    print(f"transistor_vctrl_start_v = {vlock:.4f}")
    print(f"transistor_count_errors = {figures['count_errors']}")
    print(f"transistor_correction_right = {int(figures['right_sign'])}")
    print(f"transistor_judged_cycles = {figures['judged_cycles']}")
    if np.isfinite(figures["step_fit_r2"]):
        print(f"transistor_step_slope_uv_per_ps = {figures['step_slope_uv_per_ps']:.3f}")
        print(f"transistor_step_fit_r2 = {figures['step_fit_r2']:.3f}")
        print(f"transistor_balance_offset_ps = {figures['balance_offset_ps']:.1f}")
    else:
        print("the correction is undecided: too few cycles or too little spread of phase offset", file=sys.stderr)
    print(f"transistor_cpu_s = {run_a.cpu_s + run_b.cpu_s:.1f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    for block, power in shares.items():
        print(f"power_{block}_mw = {power:.3f}")

    locked = int(first["settled"] == 1 and figures["count_errors"] == 0 and figures["right_sign"])
    print(f"locked = {locked}")

    # the model against both settling runs and run B's correction
    cpu = setup["cpu_s"] + run_a.cpu_s + run_b.cpu_s + sum(run.cpu_s for run in settle_runs if run is not None)
    print(f"cpu_s = {cpu:.1f}")
    if first_model is None or not np.isfinite(figures["step_slope_uv_per_ps"]):
        print("model: no comparison, since a settling run or run B gave no figure to compare", file=sys.stderr)
        return
    print("model: fb - ref, settling run, fb 1 ns late (ps): "
          + " ".join(f"{x * 1e12:.1f}" for x in first_run[:40]), file=sys.stderr)
    print("model: fb - ref, model, fb 1 ns late (ps): "
          + " ".join(f"{x * 1e12:.1f}" for x in first_model[:40]), file=sys.stderr)
    print("model: fb - ref, settling run, fb 0.75 ns early (ps): "
          + " ".join(f"{x * 1e12:.1f}" for x in second_run), file=sys.stderr)
    print("model: fb - ref, model, fb 0.75 ns early (ps): "
          + " ".join(f"{x * 1e12:.1f}" for x in second_model), file=sys.stderr)
    ring_period = 1 / (M * REF_HZ)
    icp = 0.5 * float(params.pump_up[trim] + params.pump_dn[trim])
    after = PULSE_GUARD_AFTER + 0.5 * ring_period
    slope = model_step_slope(icp, params.r1, params.c1, params.c2 + params.ring_cap,
                             after, after + STEP_PERIODS * ring_period) * 1e-6
    print(f"model: vctrl step {slope:.3f} uV/ps read as run B reads it, "
          f"{icp / (params.c2 + params.ring_cap) * 1e-6:.3f} uV/ps on C2 and the ring alone", file=sys.stderr)
    parts = {"model_error_step1_pct": first_pct, "model_error_step2_pct": second_pct,
             "model_error_slope_pct": slope_error_pct(figures["step_slope_uv_per_ps"], slope)}
    print("model against the settling run, fb 1 ns late, over the cycles until both are inside 80 ps")
    print(f"model_error_step1_pct = {first_pct:.2f}")
    print("model against the second settling run, fb 0.75 ns early")
    print(f"model_error_step2_pct = {second_pct:.2f}")
    print("model against the transistor run (run B): vctrl step per ps of lag, Icp over the capacitance on vctrl")
    print(f"model_vctrl_step_uv_per_ps = {slope:.3f}")
    print(f"model_error_slope_pct = {parts['model_error_slope_pct']:.2f}")
    print("model_error_pct: the worst of the three, model against the settling runs and the transistor run")
    print(f"model_error_pct = {worst_error_pct(parts):.2f}")

    if "--plot" in sys.argv:
        Path(sys.argv[sys.argv.index("--plot") + 1]).write_bytes((corner.workdir / "lock.png").read_bytes())


if __name__ == "__main__":
    spice.bench_main(main)
