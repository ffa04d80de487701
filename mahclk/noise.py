"""Noise sources behind the random-jitter estimate: the ring's impulse sensitivity and device noise
along its cycle, the .noise of the ring supply, pump, bias, filter and tracker, and the .noise of the
feedback divider and the output path at their switching points."""

import argparse
import json
import os
import re
import resource
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.optimize

from mahclk import jitter, measure, spice

REF_HZ = 250e6
BOLTZMANN = 1.380649e-23

# filter of lf.sp, before the corner's scaling
R1 = 5e3
C1 = 17e-12
C2 = 0.85e-12

STAGE_NODES = ("s1", "s2", "s3")

# ring ports that the decks hold
HELD = ("vdd", "vss", "vreg", "vctrl", "vtrack")
KICK_NODE = "s1"

# impulse sensitivity run: kicks on a stage node sweeping the cycle, then a few on the ring supply
KICKS = 32
KICK_CHARGE = 0.5e-15
KICK_SWEEP = 2.0
MAX_PHASE_GAP = 0.1
SUPPLY_KICKS = 4
SUPPLY_CHARGE = 4e-15
KICK_WIDTH = 2e-12
KICK_EDGE = 0.5e-12
KICK_SPACING = 16
SETTLE_CYCLES = 40
KICK_SETTLE = 2.0
KICK_GUARD = 0.5
TAILS = np.geomspace(0.2, 10.0, 60)
ISF_STEPS = 200

# bias points along the cycle, and the .noise sweep at each
BIAS_POINTS = 48
NOISE_SWEEP = "dec 5 1e3 1e10"
FLICKER_AT = 1e6

# frequency runs
FREQ_STEPS = 50
FREQ_SETTLE = 6
FREQ_CYCLES = 10
SEARCH_CYCLES = 5
SETTLED = 1e-3
SETTLE_TRIES = 4
SEARCH_SLOWEST = 0.4
SEARCH_FASTEST = 2.5
GAIN_STEP = 0.02
TRACK_STEP = 0.01
LOCK_TRIES = 4
LOCK_TOLERANCE = 2e-3

# pump in lock: ref and fb aligned at a short period, the last cycle measured
ON_TIME_CYCLES = 2
ON_TIME_PERIOD = 1e-9
ON_TIME_STEP = "2p"
ON_TIME_TRIM = 8
TRIM_CODES = 16

# Icp·R1·Kv/(2π·M) of the trimmed loop
CROSSOVER_SET_HZ = 8.9e6

LIMITS = spice.ROOT / "signoff" / "mahclk.limits.toml"
CELLS = ("pfd", "cp", "lf", "bias", "ldo", "ring", "track", "prescaler", "swallow", "progcnt", "calcnt", "postdiv",
         "nonoverlap", "clkbuf")
DRIVER = """
.subckt noise_driver vdd vss in out
Np out in vdd vdd pmos_lvt l=20n nfin=3 $ source impedance of a clock buffer
Nn out in vss vss nmos_lvt l=20n nfin=2 $ source impedance of a clock buffer
.ends noise_driver
"""


def scratch_corner(name, folder, **changes):
    """A corner of the locked limits written out as signoff writes it, for runs outside sign-off.
    changes sets vdd, temp or a corner parameter, for a crossing."""
    with open(LIMITS, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    if name not in corners:
        raise spice.SimulationError(f"no corner {name!r} in {LIMITS}")
    entry = corners[name]
    params = dict(entry["params"])
    params.update({key: value for key, value in changes.items() if key not in ("vdd", "temp")})
    vdd = float(changes.get("vdd", entry["vdd"]))
    temp = float(changes.get("temp", entry["temp"]))
    label = name + "".join(f"_{key}{value:g}" for key, value in sorted(changes.items()))
    workdir = Path(folder) / label
    workdir.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / f"asap7/models/ngspice/7nm_{entry['process'].upper()}.pm"
    header = workdir / "header.spice"
    header.write_text(f"* {label}\n.include {models}\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n"
                      + "".join(f".param {key}={value}\n" for key, value in params.items()))
    netlist = workdir / "cells.spice"
    netlist.write_text("".join((spice.SPICE / f"{cell}.sp").read_text() for cell in CELLS
                               if (spice.SPICE / f"{cell}.sp").exists()))
    return spice.Corner(label, entry["process"], vdd, temp, params["rscale"], params["cscale"], params["wire"],
                        params["vth_sigma"], header, netlist, workdir)


# netlist reading

def subckt_lines(text, name):
    """Element lines of one subcircuit, with comments dropped and continuations joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = spice.END_COMMENT.split(raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and key == ".ends":
            return lines
        elif inside and key.startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif inside:
            lines.append(line.strip())
    raise spice.SimulationError(f"no subcircuit {name!r} in the netlist")


def has_subckt(text, name):
    return re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s", text, re.I | re.M) is not None


@dataclass
class RingLayout:
    """The ring's ports, its transistors with their drain, gate, source and bulk, its devices on
    vtrack, the ring-supply node that those set, and the nodes that its devices drive. The ring-supply
    node is the footer's, vgnd; the stages' top rail vreg is held, as vdd, vctrl and vtrack are."""
    ports: list
    devices: dict
    vtrack_devices: list
    supply: str
    driven: list


def ring_layout(text):
    header = next((line.split() for line in text.splitlines()
                   if line.lower().split()[:2] == [".subckt", "ring"]), None)
    lines = [line.split() for line in subckt_lines(text, "ring") if line[0] in "Nn"]
    devices = {words[0].lower(): tuple(word.lower() for word in words[1:5]) for words in lines}
    nodes = {node for terminals in devices.values() for node in terminals}
    missing = [node for node in STAGE_NODES if node not in nodes]
    if missing:
        raise spice.SimulationError(f"ring has no stage node {', '.join(missing)}")
    vtrack_devices = [words for words in lines if words[2].lower() == "vtrack"]
    if not vtrack_devices:
        raise spice.SimulationError("ring has no device on vtrack")
    inner = {word.lower() for words in vtrack_devices for word in words[1:5]} - set(HELD)
    if len(inner) != 1:
        raise spice.SimulationError(f"the vtrack devices reach {sorted(inner)}, not one ring supply node")

    # driven nodes: every drain or source but the rails, the controls and the bank's switched plates
    switched = {node for drain, gate, source, _ in devices.values() if gate.startswith("band")
                for node in (drain, source)}
    driven = []
    for drain, _, source, _ in devices.values():
        for node in (drain, source):
            if node not in driven and node not in switched and node not in HELD:
                driven.append(node)
    return RingLayout([word.lower() for word in header[2:]], devices, vtrack_devices, inner.pop(), driven)


def far_ends(layout, node):
    """For each device with a channel terminal on node, the channel's other terminal; for a device
    that meets node at its gate or bulk only, None."""
    ends = {}
    for name, (drain, gate, source, bulk) in layout.devices.items():
        if drain == node and source != node:
            ends[name] = source
        elif source == node and drain != node:
            ends[name] = drain
        elif node in (gate, bulk):
            ends[name] = None
    return ends


def read_point(path):
    """The single row of a wrdata file of one complex vector: frequency, real, imaginary."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise spice.SimulationError(f"{path}: expected a header and one row")
    try:
        values = [float(x) for x in lines[1].split()]
    except ValueError as err:
        raise spice.SimulationError(f"{path}: unreadable number ({err})")
    if len(values) == 2:
        values.append(0.0)
    if len(values) != 3 or not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"{path}: expected frequency, real and imaginary parts")
    return values[0], complex(values[1], values[2])


def density(columns, name):
    """A noise density as ngspice writes it (per root hertz), squared."""
    if name not in columns:
        raise spice.SimulationError(f"no vector {name} in the noise output")
    return columns[name] ** 2


# ring frequency runs

def band_sources(band, vdd, prefix="band"):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd if (band >> bit) & 1 else 0}" for bit in range(6))


def ring_instance(name, vctrl, vtrack, vreg, bands="band", supply=None):
    """One ring with its own control sources and top rail, loaded as the prescaler and post-divider
    load it. One stage starts low, so the ring leaves its metastable point at once; supply is (node,
    volts) to start the ring-supply node near where it settles."""
    band_nets = " ".join(f"{bands}{bit}" for bit in reversed(range(6)))
    return f"""
vctrl_{name} vctrl_{name} 0 {vctrl:.6g}
vtrack_{name} vtrack_{name} 0 {vtrack:.6g}
vreg_{name} vreg_{name} 0 {vreg:.6g}
x{name} vdd 0 vreg_{name} vctrl_{name} vtrack_{name} {band_nets} out_{name} outb_{name} ring
cw_out_{name} out_{name} 0 {{1f*wire}}
cw_outb_{name} outb_{name} 0 {{1f*wire}}
Npre_{name}p pre_{name} out_{name} vdd vdd pmos_lvt l=20n nfin=2 $ prescaler clock buffer
Npre_{name}n pre_{name} out_{name} 0 0 nmos_lvt l=20n nfin=2 $ prescaler clock buffer
Npost_{name}p post_{name} out_{name} vdd vdd pmos_lvt l=20n nfin=2 $ post-divider input gate
Npost_{name}n post_{name} out_{name} 0 0 nmos_lvt l=20n nfin=2 $ post-divider input gate
cw_pre_{name} pre_{name} 0 {{0.15f*wire}}
cw_post_{name} post_{name} 0 {{0.15f*wire}}
.ic v(x{name}.{KICK_NODE})=0{f" v(x{name}.{supply[0]})={supply[1]:.6g}" if supply else ""}
"""


def ring_frequencies(corner, bands, points, slowest_hz, fastest_hz, name, vreg, cycles=FREQ_CYCLES, starts=None,
                     folder=None):
    """Frequency of one ring for each (band, (vctrl, vtrack)), all in one transient with the top rail
    at vreg, over its last cycles, and the ring-supply voltage at the end. After start-up the
    ring-supply node and the floating plates of the bank take many cycles to settle, so a ring whose
    last cycles still drift is run again, twice as long, from the supply voltage it reached."""
    supply = ring_layout(corner.netlist.read_text()).supply
    starts = list(starts) if starts is not None else [None] * len(bands)
    folder = corner.workdir if folder is None else folder
    for attempt in range(SETTLE_TRIES):
        rings = []
        for index, (band, (vctrl, vtrack)) in enumerate(zip(bands, points)):
            start = (supply, starts[index]) if starts[index] is not None else None
            rings.append(band_sources(band, corner.vdd, f"b{index}_")
                         + ring_instance(f"r{index}", vctrl, vtrack, vreg, f"b{index}_", start))
        body = "vdd vdd 0 {vdd}\n" + "\n".join(rings)
        step = spice.max_step(1 / fastest_hz, FREQ_STEPS)
        stop = (FREQ_SETTLE * 2 ** attempt + 2 * cycles + 1) / slowest_hz
        vectors = [f"v(out_r{index})" for index in range(len(bands))] + \
            [f"v(xr{index}.{supply})" for index in range(len(bands))]
        text = spice.deck(f"ring frequencies, {name}", corner, body,
                          analysis=f"tran {step} {stop:.6g} 0 {step} uic", vectors=vectors)
        result = spice.run(text, f"{name}_{attempt}", folder)
        freqs, drifting = [], False
        for index in range(len(bands)):
            edges = measure.crossings(result["time"], result[f"v(out_r{index})"], corner.vdd / 2, "rise")
            if edges.size < 2 * cycles + 2:
                raise measure.MeasureError(f"{name}: ring {index} gave only {edges.size} edges")
            earlier, last = edges[-2 * cycles - 1:-cycles], edges[-cycles - 1:]
            freqs.append(cycles / (last[-1] - last[0]))
            drifting |= abs((earlier[-1] - earlier[0]) / (last[-1] - last[0]) - 1) > SETTLED
        starts = [float(result[f"v(xr{index}.{supply})"][-1]) for index in range(len(bands))]
        if not drifting:
            return np.array(freqs), starts
    raise measure.MeasureError(f"{name}: the ring frequency still drifts after {SETTLE_TRIES} runs")


def bias_taps(corner):
    """VMID and the tracker preset at the bias block's operating point, and the ring's top rail that
    the regulator sets from them."""
    body = """
vdd vdd 0 {vdd}
vpd pd 0 0
vsel1 vsel1 0 0
vsel0 vsel0 0 {vdd}
xbias vdd 0 pd ibias vpre vsel1 vsel0 vmid vtpre vref vbn bias
Nload ibias ibias 0 0 nmos_lvt l=40n nfin=2 $ stands in for the pump's mirror diode
"""
    voltages = spice.run_op(spice.op_deck("noise, bias taps", corner, body), "bias_taps", corner.workdir)
    return voltages["vmid"], voltages["vtpre"], spice.rail(corner, corner.workdir)


def search_band(corner, target, vctrl, vtrack, vreg, folder=None):
    """The band that the controller's search lands on: a binary search in which a ring above the
    target sets the bit under test, then the nearer of the final code and its slower neighbour.
    Returns the band and its ring-supply voltage."""
    measured = {}
    start = None

    def freq(code):
        nonlocal start
        if code not in measured:
            found, ends = ring_frequencies(corner, [code], [(vctrl, vtrack)], SEARCH_SLOWEST * target,
                                                  SEARCH_FASTEST * target, f"search_band{code:02d}", vreg,
                                                  SEARCH_CYCLES, [start], folder)
            measured[code], start = (float(found[0]), ends[0]), ends[0]
        return measured[code][0]

    code = 0
    for bit in reversed(range(6)):
        if freq(code | (1 << bit)) > target:
            code |= 1 << bit
    candidates = [c for c in (code, code + 1) if c < 64]
    band = min(candidates, key=lambda c: abs(freq(c) - target))
    return band, measured[band][1]


def lock_point(corner, band, target, vctrl, vtrack, vreg, supply_volts, folder=None):
    """The tracked lock point: vctrl held at VMID (vctrl here) and vtrack moved from its preset until
    the band meets the target, by Newton steps on the measured slope. Returns vtrack, the ring
    frequency and ring-supply voltage there, the local fine gain (Hz/V) and the ring frequency per
    volt of vtrack."""
    for attempt in range(LOCK_TRIES):
        points = [(vctrl, vtrack), (vctrl - GAIN_STEP, vtrack), (vctrl + GAIN_STEP, vtrack),
                  (vctrl, vtrack - TRACK_STEP), (vctrl, vtrack + TRACK_STEP)]
        freqs, ends = ring_frequencies(corner, [band] * len(points), points, 0.6 * target, 1.6 * target,
                                       f"lock_point{attempt}", vreg, starts=[supply_volts] * len(points),
                                       folder=folder)
        supply_volts = ends[0]
        kv = float((freqs[2] - freqs[1]) / (2 * GAIN_STEP))
        slope = float((freqs[4] - freqs[3]) / (2 * TRACK_STEP))
        if kv <= 0 or slope == 0:
            raise measure.MeasureError(f"band {band}: fine gain {kv:.3g} Hz/V, tracker slope {slope:.3g} Hz/V")
        if abs(freqs[0] - target) <= LOCK_TOLERANCE * target:
            return {"vtrack_v": vtrack, "ring_hz": float(freqs[0]), "supply_v": supply_volts, "kv_hz_per_v": kv,
                    "slope_hz_per_v": slope}
        vtrack += (target - freqs[0]) / slope
        if not 0 < vtrack < corner.vdd:
            raise measure.MeasureError(f"band {band} needs vtrack outside the supply to reach {target / 1e9:.3f} GHz")
    raise measure.MeasureError(f"band {band} did not reach {target / 1e9:.3f} GHz in {LOCK_TRIES} steps of vtrack")


# impulse sensitivity

def kick_signs(kicks):
    """Supply kicks alternate in sign, so that their shifts do not pile up."""
    return np.where(np.arange(kicks) % 2 == 0, 1.0, -1.0)


def kick_times(period, kicks=KICKS, first=SETTLE_CYCLES, sweep=KICK_SWEEP):
    """Kick centres, KICK_SPACING cycles apart from the cycle first on, each sweep/kicks of a cycle
    later in phase than the last."""
    index = np.arange(kicks)
    return first * period + index * KICK_SPACING * period + (index + 0.5) * sweep / kicks * period


def kick_plan(period):
    """Times and charges of every kick: the stage-node kicks, then the supply kicks. The stage-node
    kicks share one sign and sweep the cycle twice over, because every kick also shifts the phase
    at which the later ones land, by up to half the step between kicks at the ring's sensitivity."""
    node = kick_times(period)
    supply = kick_times(period, SUPPLY_KICKS, SETTLE_CYCLES + KICKS * KICK_SPACING + 1, 1.0)
    return (node, np.full(KICKS, KICK_CHARGE)), (supply, SUPPLY_CHARGE * kick_signs(SUPPLY_KICKS))


def phase_gap(phases):
    """The widest stretch of the cycle (in cycles) that holds no kick."""
    phases = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if phases.size == 0 or not np.all(np.isfinite(phases)):
        raise measure.MeasureError("no kick phases")
    return float(np.max(np.diff(np.concatenate((phases, [phases[0] + 1.0])))))


def pwl_kicks(times, charges):
    """Trapezoids of current, KICK_WIDTH flat with edges of KICK_EDGE, each holding its charge."""
    points = ["0 0"]
    for centre, charge in zip(times, charges):
        amplitude = charge / (KICK_WIDTH + KICK_EDGE)
        start, stop = centre - KICK_WIDTH / 2, centre + KICK_WIDTH / 2
        points += [f"{start - KICK_EDGE:.12g} 0", f"{start:.12g} {amplitude:.6g}",
                   f"{stop:.12g} {amplitude:.6g}", f"{stop + KICK_EDGE:.12g} 0"]
    return f"pwl({' '.join(points)})"


def ring_vector(name, node, layout):
    """A ring node's voltage in a deck whose ring instance is x<name>, its ports on <port>_<name>."""
    return f"v({node}_{name})" if node in layout.ports else f"v(x{name}.{node})"


def isf_deck(corner, band, vctrl, vtrack, vreg, period, supply_volts=None):
    (node_times, node_charges), (supply_times, supply_charges) = kick_plan(period)
    stop = supply_times[-1] + (KICK_SPACING + 1) * period
    step = spice.max_step(period, ISF_STEPS)
    layout = ring_layout(corner.netlist.read_text())
    supply = layout.supply
    start = (supply, supply_volts) if supply_volts is not None else None
    body = f"""
vdd vdd 0 {{vdd}}
{band_sources(band, corner.vdd)}
{ring_instance("kicked", vctrl, vtrack, vreg, supply=start)}

* charge kicks, first into a stage node, then into the ring supply
ikick 0 xkicked.{KICK_NODE} {pwl_kicks(node_times, node_charges)}
ikick_supply 0 xkicked.{supply} {pwl_kicks(supply_times, supply_charges)}
"""
    vectors = ["v(out_kicked)"] + [ring_vector("kicked", node, layout) for node in layout.driven]
    return spice.deck(f"ring impulse sensitivity, band {band}", corner, body,
                      analysis=f"tran {step} {stop:.6g} 0 {step} uic", vectors=vectors)


def cycle_phase(rises, times, period):
    """Position of each time within its cycle: the time since the latest rising edge, in periods."""
    rises = np.asarray(rises, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if not (np.isfinite(period) and period > 0):
        raise measure.MeasureError("period must be positive")
    latest = measure.latest_before(rises, times)
    if np.any(times - latest > 1.5 * period):
        raise measure.MeasureError("a time lies more than a period after the latest edge")
    return np.mod((times - latest) / period, 1.0)


def kick_shifts(edges, times, period, settle=KICK_SETTLE, guard=KICK_GUARD, start=None, tails=TAILS):
    """Lasting delay (s) that each kick adds to a ring's edges. After a kick the ring's supply node
    relaxes for several cycles, so the edges move on after the first ones. The edges from start on,
    counted from the first of them and leaving out those within settle periods after a kick, are
    fitted as t0 + n·T plus, for each kick, a step and an exponential tail that dies with a time
    constant common to every kick; the constant is the one of tails (in periods) that fits best.
    A kick's lasting shift is its step. period is a first guess of T. Returns the shifts, the fitted
    period, the tail's time constant (s) and the largest residual of the fit."""
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    for values in (edges, times):
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise measure.MeasureError("edges and kick times must be finite and in order")
    if not (np.isfinite(period) and period > 0):
        raise measure.MeasureError("period must be positive")
    start = (SETTLE_CYCLES - 4) * period if start is None else start
    edges = edges[edges >= start]
    gaps = np.diff(edges)
    if edges.size < 2 or np.any(gaps < 0.5 * period) or np.any(gaps > 1.5 * period):
        raise measure.MeasureError("edge spacing strays from the period: an edge was lost or a kick is too large")
    if times[0] - guard * period < edges[0] or times[-1] > edges[-1]:
        raise measure.MeasureError("the edges do not cover the kicks")

    count = np.arange(edges.size)
    since = edges[:, None] - times[None, :]
    keep = ~np.any((since > -guard * period) & (since < settle * period), axis=1)
    after = (since > 0).astype(float)
    for index in range(times.size):
        stretch_end = times[index + 1] - guard * period if index + 1 < times.size else np.inf
        if not np.any(keep & (edges > times[index]) & (edges < stretch_end)):
            raise measure.MeasureError(f"no settled edge after the kick at {times[index] * 1e9:.3f} ns")
    if np.sum(keep) < 2 * times.size + 4:
        raise measure.MeasureError("too few edges to fit the kicks")

    # in periods from the first edge, so that the columns of the fit share one scale
    target = (edges[keep] - edges[0]) / period

    def fit(tail):
        decay = after * np.exp(-np.clip(since, 0, None) / (tail * period))
        design = np.column_stack([np.ones(edges.size), count, after, decay])[keep]
        solution, *_ = np.linalg.lstsq(design, target, rcond=None)
        return solution * period, (design @ solution - target) * period

    # a coarse scan of the tail's time constant, then a fine search about the best point
    errors = [float(np.sum(fit(tail)[1] ** 2)) for tail in tails]
    best = int(np.argmin(errors))
    low, high = tails[max(best - 1, 0)], tails[min(best + 1, len(tails) - 1)]
    found = scipy.optimize.minimize_scalar(lambda tail: float(np.sum(fit(tail)[1] ** 2)), bounds=(low, high),
                                           method="bounded", options={"xatol": 1e-4 * low})
    tail = float(found.x) if found.fun <= errors[best] else float(tails[best])
    solution, residuals = fit(tail)
    residual = float(np.max(np.abs(residuals)))
    return solution[2:2 + times.size], float(solution[1]), tail * period, residual


def phase_per_charge(shifts, period, charges):
    """Phase step (rad) per coulomb of kick: a kick that delays the edges retards the phase."""
    shifts = np.asarray(shifts, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if shifts.shape != charges.shape or not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("need one finite charge for each shift")
    if np.any(charges == 0) or not (np.isfinite(period) and period > 0):
        raise measure.MeasureError("charges must be non-zero and the period positive")
    return -2 * np.pi * shifts / period / charges


def periodic_interp(phase, x, y):
    """Linear interpolation of samples y at phases x (cycles, any order) around a periodic cycle."""
    x = np.mod(np.asarray(x, dtype=float), 1.0)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if x.size < 2 or np.any(np.diff(x) <= 0) or x.shape != y.shape:
        raise measure.MeasureError("need two or more distinct phases, one value each")
    return np.interp(np.mod(phase, 1.0), x, y, period=1.0)


def isf_figures(result, period_guess, vdd, layout):
    """Stage-node kick phases and phase step per coulomb (rad/C), the supply node's phase step per
    coulomb, the ring's node voltages at the bias points over its last whole cycle before the first
    kick, and the run's quality figures."""
    (node_times, node_charges), (supply_times, supply_charges) = kick_plan(period_guess)
    t = result["time"]
    edges = measure.crossings(t, result["v(out_kicked)"], vdd / 2, "rise")

    # the stage nodes swing between the ring supply and vreg, so their phase is read at mid-swing
    node = result[f"v(xkicked.{KICK_NODE})"]
    settled = (t > node_times[0] - 4 * period_guess) & (t < node_times[0] - KICK_GUARD * period_guess)
    if not np.any(settled):
        raise measure.MeasureError("no settled cycle before the first kick")
    middle = 0.5 * (np.max(node[settled]) + np.min(node[settled]))
    node_rises = measure.crossings(t, node, middle, "rise")
    before = node_rises[node_rises < node_times[0] - KICK_GUARD * period_guess]
    if before.size < SETTLE_CYCLES // 2:
        raise measure.MeasureError("the ring did not run before the first kick")
    times = np.concatenate((node_times, supply_times))
    shifts, period, tail, residual = kick_shifts(edges, times, float(np.median(np.diff(before[-8:]))))
    if residual > 0.02 * np.max(np.abs(shifts)):
        raise measure.MeasureError(f"edges stray by {residual * 1e15:.1f} fs from the fit of the kicks")
    on_node = phase_per_charge(shifts[:KICKS], period, node_charges)
    on_supply = phase_per_charge(shifts[KICKS:], period, supply_charges)

    start, stop = before[-2], before[-1]
    grid = start + (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS * (stop - start)
    waveform = {name: np.interp(grid, t, result[ring_vector("kicked", name, layout)]) for name in layout.driven}
    inside = (t >= start) & (t <= stop)
    phases = cycle_phase(node_rises, node_times, period)
    if phase_gap(phases) > MAX_PHASE_GAP:
        raise measure.MeasureError(f"the kicks leave {phase_gap(phases):.3f} of the cycle unsampled")
    return {"period": period, "phases": phases, "sensitivity": on_node,
            "supply_sensitivity": float(np.mean(on_supply)), "supply_spread": float(np.ptp(on_supply)),
            "tail": tail, "residual": residual, "bias_phases": (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS,
            "waveform": waveform, "swing": float(np.ptp(node[inside])),
            "supply_mean": float(np.mean(result[ring_vector("kicked", layout.supply, layout)][inside]))}


# ring device noise along the cycle

# the shunts from every node to ground of the ring's noise deck: 1e12 ohm, and 1e11 ohm for the one
# repeat of a deck in which a bias point found a false operating point (both a noise current orders
# under the devices'; doc/failures/noise-false-operating-point.rst)
RING_NOISE_SHUNTS = (1e12, 1e11)


def ring_noise_deck(corner, band, vctrl, vtrack, vreg, waveform, f_ring, shunt=RING_NOISE_SHUNTS[0]):
    """The ring with every node that its devices drive held at each bias point in turn: every
    device's noise current into the kick node, whole and its flicker part, the operating point, and
    the capacitance of the kick node and of vctrl at the ring frequency. The top rail is an ideal
    source, since the regulator's noise is a source of the estimate of its own."""
    layout = ring_layout(corner.netlist.read_text())
    sources = []
    for node in layout.driven:
        net = node if node in layout.ports else f"xnoise.{node}"
        if node == KICK_NODE:
            sources.append(f"vhold_{node} hold_{node} 0 dc {waveform[node][0]:.6g} ac 1\n"
                           f"vsense hold_{node} {net} 0\nhsense sense 0 vsense 1")
        else:
            sources.append(f"vhold_{node} {net} 0 dc {waveform[node][0]:.6g}")
    body = f"""
vdd vdd 0 {{vdd}}
{band_sources(band, corner.vdd)}
vctrl vctrl 0 dc {vctrl:.6g} ac 0
vtrack vtrack 0 {vtrack:.6g}
vreg vreg 0 {vreg:.6g}
xnoise vdd 0 vreg vctrl vtrack band5 band4 band3 band2 band1 band0 out outb ring
cw_out out 0 {{1f*wire}}
cw_outb outb 0 {{1f*wire}}
{chr(10).join(sources)}
"""
    vectors = ["onoise_spectrum"] + [f"onoise_n.xnoise.{name}{part}" for name in layout.devices
                                     for part in ("", "_1overf")]
    # the shunts keep the operating point off a false solution
    commands = ["option klu=0", f"option rshunt={shunt:g}"]
    for j in range(BIAS_POINTS):
        commands += [f"alter vhold_{node} dc = {waveform[node][j]:.6g}" for node in layout.driven]
        commands += ["op", f"print all > op{j}.txt",
                     f"ac lin 1 {f_ring:.6g} {f_ring:.6g}", f"wrdata node{j}.txt i(vsense)",
                     f"alter vhold_{KICK_NODE} ac = 0", "alter vctrl ac = 1",
                     f"ac lin 1 {f_ring:.6g} {f_ring:.6g}", f"wrdata vctrl{j}.txt i(vctrl)",
                     "alter vctrl ac = 0", f"alter vhold_{KICK_NODE} ac = 1",
                     f"noise v(sense) vhold_{KICK_NODE} {NOISE_SWEEP} 1", "setplot previous",
                     f"wrdata noise{j}.txt {' '.join(vectors)}"]
    return spice.deck(f"ring noise at {BIAS_POINTS} bias points, band {band}", corner, body,
                      analysis="\n".join(commands), vectors=["onoise_spectrum"])


class FalseOperatingPoint(measure.MeasureError):
    """An operating point outside the supplies."""


def check_operating_point(path, vdd, rail=0.5, current=0.1):
    """The operating point printed to path, every value finite, node voltages (the models' inner
    nodes too) within rail of the supplies and branch currents under current (A). The kit's model
    can converge on a point far outside them with no warning."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        found = spice.NODE_LINE.match(line)
        if not found:
            raise spice.SimulationError(f"{path}: unreadable line {line!r}")
        name, value = found.groups()
        try:
            number = float(value)
        except ValueError:
            raise spice.SimulationError(f"{path}: unreadable number in {line!r}")
        if name.endswith("#branch"):
            bad = not abs(number) < current
        else:
            bad = not -rail <= number <= vdd + rail
        if bad:
            raise FalseOperatingPoint(f"{path}: operating point outside the supplies, {name} = {number:.4g}")


def split_noise(freq, whole, flicker, f_white, f_flicker=FLICKER_AT):
    """White level at f_white of a noise density that is white plus flicker, and the flicker
    coefficient K (density K/f) read at f_flicker, from the whole density and its flicker part
    (units²/Hz)."""
    freq = np.asarray(freq, dtype=float)
    arrays = [np.asarray(whole, dtype=float), np.asarray(flicker, dtype=float)]
    if freq.ndim != 1 or freq.size < 2 or np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(freq)):
        raise measure.MeasureError("noise densities need a rising frequency axis")
    if any(part.shape != freq.shape or not np.all(np.isfinite(part)) or np.any(part < 0) for part in arrays):
        raise measure.MeasureError("noise densities must be finite, not negative, one per frequency")
    if not (freq[0] <= f_white <= freq[-1] and freq[0] <= f_flicker <= freq[-1]):
        raise measure.MeasureError("the white or flicker frequency lies outside the sweep")

    def at(values, f):
        return float(np.exp(np.interp(np.log(f), np.log(freq), np.log(np.maximum(values, 1e-300)))))

    whole, flicker = arrays
    white = at(whole, f_white) - at(flicker, f_white)
    if white < -1e-6 * at(whole, f_white):
        raise measure.MeasureError("the flicker part exceeds the whole density at the white frequency")
    return max(white, 0.0), at(flicker, f_flicker) * f_flicker


def ring_noise_figures(folder, devices, f_ring, vdd):
    """Every device's white level (A²/Hz) and flicker coefficient (A²) of the noise current into the
    kick node at every bias point (a row a device), and the kick node's and vctrl's capacitance."""
    white = np.zeros((len(devices), BIAS_POINTS))
    flicker = np.zeros((len(devices), BIAS_POINTS))
    node_cap, vctrl_cap = [], []
    omega = 2 * np.pi * f_ring
    for j in range(BIAS_POINTS):
        check_operating_point(Path(folder) / f"op{j}.txt", vdd)
        columns = spice.read_columns(Path(folder) / f"noise{j}.txt")
        freq = columns["frequency"]
        parts = 0.0
        for index, name in enumerate(devices):
            whole = density(columns, f"onoise_n.xnoise.{name}")
            white[index, j], flicker[index, j] = split_noise(freq, whole, density(
                columns, f"onoise_n.xnoise.{name}_1overf"), f_ring)
            parts = parts + whole
        total = density(columns, "onoise_spectrum")
        if np.max(np.abs(parts - total) / total) > 0.01:
            raise measure.MeasureError(f"bias point {j}: the devices' noise does not add up to the node's")
        node_cap.append(read_point(Path(folder) / f"node{j}.txt")[1].imag / omega)
        vctrl_cap.append(-read_point(Path(folder) / f"vctrl{j}.txt")[1].imag / omega)
    return white, flicker, np.array(node_cap), np.array(vctrl_cap)


def supply_deck(corner, vtrack, supply_volts):
    """The ring's vtrack devices alone, the supply node held at its mean through a sense: their noise
    current referred to the vtrack gate (V²/Hz)."""
    layout = ring_layout(corner.netlist.read_text())
    names = {"vdd": "vdd", "vss": "0", "vtrack": "vtrack", layout.supply: "held"}
    copies = [" ".join([f"{words[0]}_copy"] + [names[word.lower()] for word in words[1:5]] + words[5:])
              for words in layout.vtrack_devices]
    body = f"""
vdd vdd 0 {{vdd}}
vtrack vtrack 0 dc {vtrack:.6g} ac 1
vhold hold 0 {supply_volts:.6g}
vsense hold held 0
hsense sense 0 vsense 1
* the ring's own vtrack devices, copied
{chr(10).join(copies)}
"""
    return spice.deck("ring supply noise", corner, body,
                      analysis=f"option klu=0\nnoise v(sense) vtrack {NOISE_SWEEP}\nsetplot previous",
                      vectors=["inoise_spectrum", "onoise_spectrum"])


# pump, bias, filter and tracker

PUMP_STATES = {"up": (1, 0), "dn": (0, 1), "on": (1, 1), "off": (0, 0)}


def pump_body(corner, vctrl):
    """Bias block and pump with static controls, vctrl held at the lock point through a sense."""
    return f"""
vdd vdd 0 {{vdd}}
vpd pd 0 0
vsel1 vsel1 0 0
vsel0 vsel0 0 {{vdd}}
ven en 0 {{vdd}}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
xbias vdd 0 pd ibias vpre vsel1 vsel0 vmid vtpre vref vbn bias
xcp vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 en ibias pumpout cp
vhold hold 0 dc {vctrl:.6g} ac 1
vsense hold pumpout 0
hsense sense 0 vsense 1
cw_ibias ibias 0 {{2f*wire}}
cw_vpre vpre 0 {{2f*wire}}
cw_vmid vmid 0 {{2f*wire}}
cw_vtpre vtpre 0 {{2f*wire}}
cw_vref vref 0 {{2f*wire}}
cw_vbn vbn 0 {{2f*wire}}
"""


def pump_state(code, state, vdd):
    up, dn = PUMP_STATES[state]
    return [f"alter vtrim{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(4)] + \
        [f"alter vup dc = {vdd * up}", f"alter vupb dc = {vdd * (1 - up)}",
         f"alter vdn dc = {vdd * dn}", f"alter vdnb dc = {vdd * (1 - dn)}"]


def pump_current_deck(corner, vctrl):
    """Up and down currents alone at every trim code."""
    commands = []
    for code in range(TRIM_CODES):
        for state in ("up", "dn"):
            commands += pump_state(code, state, corner.vdd) + ["op", f"wrdata {state}{code}.txt i(vsense)"]

    # a run's data file needs two rows or more, which no op gives
    commands += ["ac dec 2 1e3 1e4"]
    return spice.deck("pump currents at every trim code", corner, pump_body(corner, vctrl),
                      analysis="\n".join(commands), vectors=["v(sense)"])


def pump_currents(folder):
    """Up and down currents (A) into vctrl at every trim code."""
    folder = Path(folder)
    # the sense carries current from the hold source into the pump, so up reads negative
    up = np.array([-read_point(folder / f"up{code}.txt")[1].real for code in range(TRIM_CODES)])
    dn = np.array([read_point(folder / f"dn{code}.txt")[1].real for code in range(TRIM_CODES)])
    if min(up) <= 0 or min(dn) <= 0:
        raise measure.MeasureError("a pump leg gave no current into vctrl")
    return up, dn


def pump_noise_deck(corner, vctrl, trim):
    """The noise current into vctrl at one trim code, with both legs on and with both off."""
    commands = ["option klu=0"]
    for state in ("on", "off"):
        commands += pump_state(trim, state, corner.vdd)
        commands += [f"noise v(sense) vhold {NOISE_SWEEP}", "setplot previous", f"wrdata {state}.txt onoise_spectrum"]
    return spice.deck(f"pump noise at trim {trim}", corner, pump_body(corner, vctrl), analysis="\n".join(commands),
                      vectors=["onoise_spectrum"])


def pump_noise(folder):
    """On and off noise densities (A²/Hz) at one trim code."""
    on = spice.read_columns(Path(folder) / "on.txt")
    off = spice.read_columns(Path(folder) / "off.txt")
    if not np.array_equal(on["frequency"], off["frequency"]):
        raise spice.SimulationError("the on and off noise sweeps differ")
    return on["frequency"], density(on, "onoise_spectrum"), density(off, "onoise_spectrum")


def on_time_deck(corner, vctrl):
    """Detector and pump with ref and fb through drivers, their edges aligned as in lock, and vctrl
    held. The run uses a short period, since the up and down pulses end within the reset delay."""
    period = ON_TIME_PERIOD
    high = period / 2 - 20e-12
    stop = (ON_TIME_CYCLES + 0.5) * period
    trim = "\n".join(f"vtrim{bit} trim{bit} 0 {{{'vdd' if (ON_TIME_TRIM >> bit) & 1 else 0}}}" for bit in range(4))
    body = f"""
{DRIVER}
vdd vdd 0 {{vdd}}
vref refs 0 pulse({{vdd}} 0 0.3n 20p 20p {high:.6g} {period:.6g})
xref vdd 0 refs ref noise_driver
vfb fbs 0 pulse({{vdd}} 0 0.3n 20p 20p {high:.6g} {period:.6g})
xfb vdd 0 fbs fb noise_driver
vpd pd 0 0
vsel1 vsel1 0 0
vsel0 vsel0 0 {{vdd}}
ven en 0 {{vdd}}
{trim}
xpfd vdd 0 ref fb up upb dn dnb early late pfd
xcp vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 en ibias vctrl cp
xbias vdd 0 pd ibias vpre vsel1 vsel0 vmid vtpre vref vbn bias
vctrl vctrl 0 {vctrl:.6g}
cw_ref ref 0 {{2f*wire}}
cw_fb fb 0 {{2f*wire}}
cw_ibias ibias 0 {{2f*wire}}
cw_vpre vpre 0 {{2f*wire}}
cw_vmid vmid 0 {{2f*wire}}
cw_vtpre vtpre 0 {{2f*wire}}
cw_vref vref 0 {{2f*wire}}
cw_vbn vbn 0 {{2f*wire}}
cw_early early 0 {{0.15f*wire}}
cw_late late 0 {{0.15f*wire}}

* the detector starts idle, as between two locked cycles
.ic v(xpfd.upl)={corner.vdd:.6g} v(xpfd.dnl)={corner.vdd:.6g}
"""
    return spice.deck("pump on-time in lock", corner, body,
                      analysis=f"tran {ON_TIME_STEP} {stop:.6g} 0 {ON_TIME_STEP}", vectors=["v(up)", "v(dn)"])


def on_time(result, vdd):
    """Up and down pulse widths in the last cycle of the run."""
    t = result["time"]
    start = t[-1] - ON_TIME_PERIOD
    widths = []
    for name in ("v(up)", "v(dn)"):
        rows = measure.pulses(t, result[name], vdd / 2, start=start)
        if rows.shape[0] != 1:
            raise measure.MeasureError(f"{name} gave {rows.shape[0]} pulses in the last reference cycle")
        widths.append(float(rows[0, 1] - rows[0, 0]))
    return widths


def filter_deck(corner, vmid):
    """The filter alone with its preset switches open: the open-circuit noise voltage at vctrl."""
    body = f"""
vdd vdd 0 {{vdd}}
vforce force 0 0
vpre vpre 0 {vmid:.6g}
vdrive drive 0 dc {vmid:.6g} ac 1
rdrive drive vctrl 1e15
xlf vdd 0 vctrl force vpre lf
.nodeset v(vctrl)={vmid:.6g} v(xlf.mid)={vmid:.6g}
"""
    # with the switches open, vctrl and mid are held only by leakage, and at ff_cold the operating
    # point was not found from zero (doc/failures/noise-filter-operating-point.rst)
    return spice.deck("filter noise", corner, body,
                      analysis=f"option klu=0\nnoise v(vctrl) vdrive {NOISE_SWEEP}\nsetplot previous",
                      vectors=["onoise_spectrum"])


def filter_figures(result, corner):
    """The filter's noise at vctrl referred to R1 in series with C1, and its ratio to 4kT·R1."""
    r1, c1, c2 = R1 * corner.rscale, C1 * corner.cscale, C2 * corner.cscale
    freq = result["frequency"]
    transfer = jitter.filter_transfer(freq, r1, c1, c2)
    referred = density(result.data, "onoise_spectrum") / np.abs(transfer) ** 2
    thermal = 4 * BOLTZMANN * (corner.temp + 273.15) * r1
    return {"freq_hz": freq, "r1_v2_per_hz": referred, "ratio_to_4ktr": referred / thermal}


def tracker_deck(corner, vmid, vtrack):
    """Bias block and tracker integrating, vctrl held at VMID and vtrack at the lock point through a
    sense: the noise current into the hold capacitor, the transconductance, and the capacitance on
    vtrack."""
    body = f"""
vdd vdd 0 {{vdd}}
vpd pd 0 0
vsel1 vsel1 0 0
vsel0 vsel0 0 {{vdd}}
xbias vdd 0 pd ibias vpre vsel1 vsel0 vmid vtpre vref vbn bias
Nload ibias ibias 0 0 nmos_lvt l=40n nfin=2 $ stands in for the pump's mirror diode
ven en 0 {{vdd}}
vpre pre 0 0
vctrl vctrl 0 dc {vmid:.6g} ac 1
xtrack vdd 0 vctrl vmid vtpre en pre held track
vhold hold 0 dc {vtrack:.6g} ac 0
vsense hold held 0
hsense sense 0 vsense 1
cw_vmid vmid 0 {{2f*wire}}
cw_vtpre vtpre 0 {{2f*wire}}
cw_vpre vpre 0 {{2f*wire}}
cw_vref vref 0 {{2f*wire}}
cw_vbn vbn 0 {{2f*wire}}
"""
    commands = ["option klu=0", "ac lin 1 1e3 1e3", "wrdata gm.txt i(vsense)",
                "alter vctrl ac = 0", "alter vhold ac = 1", "ac lin 1 1e6 1e6", "wrdata cap.txt i(vsense)",
                "alter vhold ac = 0", "alter vctrl ac = 1",
                f"noise v(sense) vctrl {NOISE_SWEEP}", "setplot previous"]
    return spice.deck("tracker noise", corner, body, analysis="\n".join(commands), vectors=["onoise_spectrum"])


def tracker_figures(result, folder):
    gm = abs(read_point(Path(folder) / "gm.txt")[1])
    f, admittance = read_point(Path(folder) / "cap.txt")
    return {"freq_hz": result["frequency"], "a2_per_hz": density(result.data, "onoise_spectrum"),
            "gm_s": gm, "cap_f": abs(admittance.imag) / (2 * np.pi * f)}


# feedback divider and output path

PATH_CELLS = ("prescaler", "swallow", "progcnt", "calcnt", "postdiv", "nonoverlap", "clkbuf")
POST_SELECT = {2: (0, 0), 3: (0, 1), 4: (1, 0)}

# the post-divider setting of the estimate: every output edge is retimed by the same gates whatever
# the ratio, and the white floor integrated to 125 MHz is the larger share of it the lower the output
# rate, so /4 is the worst of each mode
POST_RATIO = 4

# which instance each flattened node belongs to, and the part of the estimate that it counts in
PATH_PARTS = {"ring": "ring driver", "pre": "feedback divider", "sw": "feedback divider",
              "prog": "feedback divider", "cal": "feedback divider", "post": "post-divider",
              "phase": "phase generator", "buf": "buffers"}
DIVIDER_PART = "feedback divider"

PATH_RELEASE = 0.3e-9
PATH_ENABLE = 0.1e-9
PATH_STEPS = 100
PATH_LOAD = "100f"

# edges of one chain lie within this of each other, and an edge's levels within this share of the
# ring period of its mid crossing
TRACE_LONGEST = 150e-12
EDGE_SPAN = 0.3
EDGE_LEVELS = (0.1, 0.3, 0.5, 0.7)
NOISE_LEVELS = (0.1, 0.3, 0.5)
PATH_SWEEP = "dec 1 1e5 1e10"
PATH_FLICKER_AT = 1e6
PATH_WHITE_AT = 1e9


def subckt_ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise spice.SimulationError(f"no subcircuit {name!r} in the netlist")


def flatten(text, cell, prefix, nodes):
    """Element lines of one instance of cell, its subcircuits expanded, with its ports on nodes and
    every inner node and element named under prefix, so that a deck can reach each node by name."""
    ports = subckt_ports(text, cell)
    if len(ports) != len(nodes):
        raise spice.SimulationError(f"{cell} has {len(ports)} ports, {len(nodes)} given")
    mapping = dict(zip(ports, nodes))

    def node(word):
        word = word.lower()
        if word in mapping:
            return mapping[word]
        return "0" if word in ("0", "gnd") else f"{prefix}_{word}"

    lines = []
    for line in subckt_lines(text, cell):
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            lines += flatten(text, words[-1].lower(), f"{prefix}_{words[0][1:].lower()}",
                             [node(word) for word in words[1:-1]])
            continue
        count = {"n": 4, "c": 2, "r": 2}.get(kind)
        if count is None or len(words) < count + 2:
            raise spice.SimulationError(f"{cell}: cannot copy the element line {line!r}")
        lines.append(" ".join([f"{words[0][0]}{prefix}_{words[0][1:].lower()}"]
                              + [node(word) for word in words[1:1 + count]] + words[1 + count:]))
    return lines


def channel_graph(lines, fixed=("vdd", "0")):
    """For every node that a transistor's channel touches, the nodes that can set its edges: the
    gates of those transistors and the far ends of their channels."""
    graph = {}
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "n":
            continue
        drain, gate, source = words[1:4]
        for near, far in ((drain, source), (source, drain)):
            if near in fixed:
                continue
            graph.setdefault(near, set()).update(other for other in (gate, far) if other not in fixed)
    return graph


def touching(lines, node):
    """Transistor lines with any terminal on node."""
    return [line for line in lines if line.split()[0][0].lower() == "n" and node in line.split()[1:5]]


@dataclass
class PathDesign:
    """The ring and the blocks it clocks, as the top level wires them: every element of the
    flattened blocks, the ring's own devices on its output, and the ring's lock point."""
    lines: list
    ring_lines: list
    ring_gate: str
    ring_supply: str
    band: int
    swallow: int
    ratio: int
    settings: dict


def path_design(corner, settings, m, ratio=POST_RATIO):
    text = corner.netlist.read_text()
    missing = [cell for cell in PATH_CELLS + ("ring",) if not has_subckt(text, cell)]
    if missing:
        raise spice.SimulationError(f"the netlist lacks {', '.join(missing)}")
    swallow = m - 16
    if not 0 <= swallow <= 8 or ratio not in POST_SELECT:
        raise spice.SimulationError(f"no divider setting for M = {m}, /{ratio}")
    sel1, sel0 = POST_SELECT[ratio]
    swallow_pins = ["vdd" if (swallow >> bit) & 1 else "0" for bit in reversed(range(4))]
    counts = [f"cnt{bit}" for bit in reversed(range(12))]
    lines = (flatten(text, "prescaler", "pre", ["vdd", "0", "ring", "mc", "pre"])
             + flatten(text, "swallow", "sw", ["vdd", "0", "pre", "fb"] + swallow_pins + ["mc"])
             + flatten(text, "progcnt", "prog", ["vdd", "0", "pre", "rst", "fb"])
             + flatten(text, "calcnt", "cal", ["vdd", "0", "pre", "0", "0"] + counts)
             + flatten(text, "postdiv", "post", ["vdd", "0", "ring", "vdd" if sel1 else "0", "vdd" if sel0 else "0",
                                                 "out_en", "fout"])
             + flatten(text, "nonoverlap", "phase", ["vdd", "0", "fout", "out_en", "ph1", "ph2", "ph1d", "ph2d"])
             + flatten(text, "clkbuf", "buf", ["vdd", "0", "ph1", "ph2", "ph1d", "ph2d", "phi1", "phi2", "phi1d",
                                               "phi2d"]))

    # the ring's devices on its output, with their gate under its instance name
    layout = ring_layout(text)
    out = layout.ports[-2]
    names = {port: node for port, node in zip(layout.ports, ["vdd", "0"])}
    ring_lines, gates = [], set()
    for line in subckt_lines(text, "ring"):
        words = line.split()
        if words[0][0].lower() != "n" or out not in [word.lower() for word in (words[1], words[3])]:
            continue
        terminals = []
        for word in words[1:5]:
            word = word.lower()
            terminals.append("ring" if word == out else names.get(word, f"xring.{word}"))
        gates.add(terminals[1])
        ring_lines.append(" ".join([f"{words[0][0]}ring_{words[0][1:].lower()}"] + terminals + words[5:]))
    if len(gates) != 1 or not ring_lines:
        raise spice.SimulationError(f"the ring's output is not driven by one inverter: gates {sorted(gates)}")
    return PathDesign(lines, ring_lines, gates.pop(), layout.supply, settings["band"], swallow, ratio, settings)


PATH_WIRES = """
cw_vctrl vctrl 0 {2f*wire}
cw_vtrack vtrack 0 {2f*wire}
cw_ring ring 0 {1f*wire}
cw_ringb ringb 0 {1f*wire}
cw_pre pre 0 {1f*wire}
cw_fb fb 0 {2f*wire}
cw_mc mc 0 {0.15f*wire}
cw_fout fout 0 {0.15f*wire}
cw_ph1 ph1 0 {0.15f*wire}
cw_ph2 ph2 0 {0.15f*wire}
cw_ph1d ph1d 0 {0.15f*wire}
cw_ph2d ph2d 0 {0.15f*wire}
cw_phi1 phi1 0 {5f*wire}
cw_phi2 phi2 0 {5f*wire}
cw_phi1d phi1d 0 {5f*wire}
cw_phi2d phi2d 0 {5f*wire}
"""


def path_nodes(design):
    nodes = []
    for line in design.lines:
        for word in line.split()[1:5 if line[0].lower() == "n" else 3]:
            if word not in ("vdd", "0") and word not in nodes and not re.match(r"cal_xbit\d", word):
                nodes.append(word)
    return ["ring", design.ring_gate] + [node for node in nodes if node != "ring"]


def path_deck(corner, design):
    """The ring at the mode's lock point clocking the feedback divider (the calibration counter as a
    load, its count held) and the output path into 100 fF a phase, as the top level wires them. The
    program counter's reset is released after a few ring cycles and the output enable raised at once."""
    from mahclk import blocks

    settings = design.settings
    period = 1 / settings["ring_hz"]
    m = 16 + design.swallow
    stop = PATH_RELEASE + 1.4 * m * period
    step = spice.max_step(period, PATH_STEPS)
    loads = "\n".join(f"cload_{phase} {phase} 0 {{{PATH_LOAD}*cscale}}" for phase in ("phi1", "phi2", "phi1d", "phi2d"))
    body = f"""
{blocks.DRIVER}
vdd vdd 0 {{vdd}}
{band_sources(design.band, corner.vdd)}
vctrl vctrl 0 {settings['vctrl_v']:.6g}
vtrack vtrack 0 {settings['vtrack_v']:.6g}
vreg vreg 0 {settings['vreg_v']:.6g}
xring vdd 0 vreg vctrl vtrack band5 band4 band3 band2 band1 band0 ring ringb ring
{blocks.driven("rst", blocks.step_source([PATH_RELEASE], True))}
{blocks.driven("out_en", blocks.step_source([PATH_ENABLE], False))}

* feedback divider, calibration counter and output path, flattened so that every node has a name
{chr(10).join(design.lines)}
{PATH_WIRES}
{loads}
.ic v(xring.{KICK_NODE})=0 v(xring.{design.ring_supply})={settings['supply_v']:.6g}
"""
    vectors = [f"v({node})" for node in path_nodes(design)]
    return spice.deck(f"divider and output path at band {design.band}, M = {m}, /{design.ratio}", corner, body,
                      analysis=f"tran {step} {blocks.stop_time(stop)} 0 {step} uic", vectors=vectors)


def trace(t, waves, graph, node, time, source, vdd, longest=TRACE_LONGEST):
    """The edges that set one edge of node at time, back to an edge of source: at each node, of the
    nodes that can set its edges, the one that crossed mid-supply last before it, within longest.
    Returns (node, time) pairs from source on."""
    chain = [(node, time)]
    while node != source:
        best = None
        for other in sorted(graph.get(node, ())):
            if other not in waves or other in {step[0] for step in chain}:
                continue
            edges = measure.crossings(t, waves[other], vdd / 2, "both", stop=time)
            if edges.size and time - edges[-1] < longest and (best is None or edges[-1] > best[1]):
                best = (other, float(edges[-1]))
        if best is None:
            raise measure.MeasureError(f"no edge within {longest * 1e12:.0f} ps sets {node} at {time * 1e9:.4f} ns")
        node, time = best
        chain.append(best)
    return chain[::-1]


def edge_points(t, v, time, span, levels=EDGE_LEVELS):
    """An edge's swing, direction (+1 rising), the times at which it crosses each share of its swing
    (levels) and its slew between 30 and 70 %."""
    inside = (t >= time - span) & (t <= time + span)
    low, high = float(np.min(v[inside])), float(np.max(v[inside]))
    direction = 1.0 if np.interp(time + 1e-12, t, v) > np.interp(time - 1e-12, t, v) else -1.0
    start, end = (low, high) if direction > 0 else (high, low)
    times = []
    for share in levels:
        found = measure.crossings(t, v, start + share * (end - start), "rise" if direction > 0 else "fall",
                                  time - span, time + span)
        if found.size == 0:
            raise measure.MeasureError(f"the edge at {time * 1e9:.4f} ns never crosses {share:.0%} of its swing")
        times.append(float(found[np.argmin(np.abs(found - time))]))
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise measure.MeasureError(f"the edge at {time * 1e9:.4f} ns is not monotonic")
    slew = direction * (levels[-1] - levels[1]) * (high - low) / (times[-1] - times[1])
    return high - low, direction, times, slew


def path_holds(t, waves, node, times, lines):
    """The nodes of the transistors on node, and their voltages at each of times."""
    near = sorted({word for line in touching(lines, node) for word in line.split()[1:5]} - {"vdd", "0"})
    missing = [word for word in near if word not in waves]
    if missing:
        raise measure.MeasureError(f"{node}: no waveform of {', '.join(missing)}")
    return near, [{word: float(np.interp(time, t, waves[word])) for word in near} for time in times]


def path_noise_deck(corner, design, edges, title):
    """For each edge, the transistors on its node copied with every other terminal held by a source
    and the node held through a sense, all in one deck. At each of the edge's points, with the nodes
    at their voltages there: the operating point, the devices' current into the node and its noise
    current."""
    lines = design.lines + design.ring_lines
    body, commands = [], ["option klu=0"]
    for index, edge in enumerate(edges):
        tag = f"k{index}"

        def name(word):
            return word if word in ("vdd", "0") else f"{tag}_{word.replace('.', '_')}"

        for line in touching(lines, edge["node"]):
            words = line.split()
            body.append(" ".join([f"{words[0]}_{tag}"] + [name(word) for word in words[1:5]] + words[5:]))
        body += [f"vhold_{tag} hold_{tag} 0 dc 0 ac 1", f"vsense_{tag} hold_{tag} {name(edge['node'])} 0",
                 f"hsense_{tag} sense_{tag} 0 vsense_{tag} 1"]
        body += [f"vhold_{name(word)} {name(word)} 0 dc 0" for word in edge["near"] if word != edge["node"]]
        for j, hold in enumerate(edge["holds"]):
            commands += [f"alter vhold_{tag} dc = {hold[edge['node']]:.6g}"]
            commands += [f"alter vhold_{name(word)} dc = {hold[word]:.6g}" for word in edge["near"]
                         if word != edge["node"]]
            commands += ["op", f"print all > op_{tag}_{j}.txt", f"wrdata current_{tag}_{j}.txt i(vsense_{tag})",
                         f"noise v(sense_{tag}) vhold_{tag} {PATH_SWEEP}", "setplot previous",
                         f"wrdata noise_{tag}_{j}.txt onoise_spectrum"]
    return spice.deck(title, corner, "vdd vdd 0 {vdd}\n" + "\n".join(body), analysis="\n".join(commands),
                      vectors=["onoise_spectrum"])


def white_and_flicker(freq, whole, f_flicker=PATH_FLICKER_AT, f_white=PATH_WHITE_AT):
    """White level W and flicker coefficient K of a density W + K/f (units²/Hz), from its values at
    f_flicker and f_white."""
    freq = np.asarray(freq, dtype=float)
    whole = np.asarray(whole, dtype=float)
    if freq.ndim != 1 or freq.shape != whole.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise measure.MeasureError("a noise density needs a rising frequency axis and one value a frequency")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(whole))) or np.any(whole < 0):
        raise measure.MeasureError("noise densities must be finite and not negative")
    if not (freq[0] <= f_flicker < f_white <= freq[-1]):
        raise measure.MeasureError("the white or flicker frequency lies outside the sweep")
    low, high = (float(np.exp(np.interp(np.log(f), np.log(freq), np.log(np.maximum(whole, 1e-300)))))
                 for f in (f_flicker, f_white))
    flicker = (low - high) / (1 / f_flicker - 1 / f_white)
    white = high - flicker / f_white
    if flicker < -1e-6 * low or white < -1e-6 * high:
        raise measure.MeasureError("the density falls faster or rises with frequency, not white plus flicker")
    return max(white, 0.0), max(flicker, 0.0)


def part_of(node, lines):
    """The instance whose transistors drive node, as a part of the estimate."""
    owners = set()
    for line in touching(lines, node):
        words = line.split()
        if node in (words[1], words[3]):
            owners.add(words[0][1:].split("_")[0])
    parts = {PATH_PARTS.get(owner) for owner in owners}
    if len(parts) != 1 or None in parts:
        raise measure.MeasureError(f"{node} is driven by {sorted(owners)}, not one part")
    return parts.pop()


def path_edges(t, waves, design, node, time, span, vdd):
    lines = design.lines + design.ring_lines
    edges = []
    for name, at in trace(t, waves, channel_graph(lines), node, time, "ring", vdd):
        swing, direction, times, slew = edge_points(t, waves[name], at, span)
        points = times[:len(NOISE_LEVELS)]
        near, holds = path_holds(t, waves, name, points, lines)
        edges.append({"node": name, "time_s": at, "part": part_of(name, lines), "direction": direction,
                      "swing_v": swing, "slew_v_per_s": slew, "point_s": points.tolist(),
                      "window_s": [float(points[-1] - 0.5 * swing / abs(slew)), float(points[-1])],
                      "near": near, "holds": holds})
    return edges


def path_edge_figures(folder, edges, vdd):
    """Each edge's drive current, its noise at its points, and its timing noise."""
    for index, edge in enumerate(edges):
        tag = f"k{index}"
        white, flicker = [], []
        for j in range(len(edge["holds"])):
            check_operating_point(Path(folder) / f"op_{tag}_{j}.txt", vdd)
            columns = spice.read_columns(Path(folder) / f"noise_{tag}_{j}.txt")
            level, coefficient = white_and_flicker(columns["frequency"], density(columns, "onoise_spectrum"))
            white.append(level)
            flicker.append(coefficient)

        # the sense carries current from the hold into the node, against the devices' current
        current = -read_point(Path(folder) / f"current_{tag}_{len(edge['holds']) - 1}.txt")[1].real
        if current * edge["direction"] <= 0:
            raise measure.MeasureError(f"{edge['node']}: its devices drive {current:.3g} A at the mid crossing of a "
                                       f"{'rising' if edge['direction'] > 0 else 'falling'} edge")
        variance, flicker_s2 = jitter.edge_timing(edge["point_s"], white, flicker, *edge["window_s"], current)
        edge.update({"current_a": current, "cap_f": current / edge["slew_v_per_s"], "white_a2_per_hz": white,
                     "flicker_a2": flicker, "white_s2": variance, "flicker_s2": flicker_s2})
        for key in ("near", "holds"):
            edge.pop(key)
    return edges


def part_sums(edges):
    parts = {}
    for edge in edges:
        white, flicker = parts.get(edge["part"], (0.0, 0.0))
        parts[edge["part"]] = (white + edge["white_s2"], flicker + edge["flicker_s2"])
    return {name: {"white_s2": white, "flicker_s2": flicker} for name, (white, flicker) in parts.items()}


def noisier(chains):
    """The name of the chain of edges whose white timing variances add up to the most."""
    if not chains or any(not edges for edges in chains.values()):
        raise measure.MeasureError("no edges to compare")
    return max(chains, key=lambda name: sum(edge["white_s2"] for edge in chains[name]))


def measure_path(corner, settings, m, ratio=POST_RATIO):
    """Timing noise of the feedback divider's fb edge and of phi1d's edges, the ring at the lock point
    of mode m (settings as lock_settings gives them) and the post-divider at ratio. The divider counts
    the edges from the prescaler's clock to fb; the output path those from the ring's output to phi1d,
    of whichever phi1d edge is the noisier."""
    design = path_design(corner, settings, m, ratio)
    folder = corner.workdir / "path"
    result = spice.run(path_deck(corner, design), "path", folder)
    t = result["time"]
    waves = {node: result[f"v({node})"] for node in path_nodes(design)}
    vdd = corner.vdd
    span = EDGE_SPAN / settings["ring_hz"]
    last = t[-1] - 2 * span

    chains = {}
    fb = measure.crossings(t, waves["fb"], vdd / 2, "rise", PATH_RELEASE, last)
    if fb.size == 0:
        raise measure.MeasureError("fb did not rise after the counter's release")
    chains["fb rise"] = path_edges(t, waves, design, "fb", float(fb[-1]), span, vdd)
    for direction in ("rise", "fall"):
        found = measure.crossings(t, waves["phi1d"], vdd / 2, direction, stop=last)
        if found.size < 2:
            raise measure.MeasureError(f"phi1d gave {found.size} {direction} edges, need two")
        chains[f"phi1d {direction}"] = path_edges(t, waves, design, "phi1d", float(found[-1]), span, vdd)
    divider = [edge for edge in chains["fb rise"] if edge["part"] == DIVIDER_PART]

    jobs = [(path_noise_deck(corner, design, edges, f"noise of the {name} edges"), name.replace(" ", "_"), folder)
            for name, edges in (("divider", divider), ("phi1d rise", chains["phi1d rise"]),
                                ("phi1d fall", chains["phi1d fall"]))]
    noise_runs = spice.run_many(jobs)
    divider = path_edge_figures(folder / "divider", divider, vdd)
    outputs = {direction: path_edge_figures(folder / f"phi1d_{direction}", chains[f"phi1d {direction}"], vdd)
               for direction in ("rise", "fall")}
    if any(edge["part"] != DIVIDER_PART for edge in chains["fb rise"][1:]) or \
            any(edge["part"] == DIVIDER_PART for edges in outputs.values() for edge in edges):
        raise measure.MeasureError("the traced fb and phi1d edges cross between the divider and the output path")
    worst = noisier(outputs)
    return {"m": m, "ratio": ratio, "band": design.band, "ring_hz": settings["ring_hz"],
            "divider": dict(part_sums(divider)[DIVIDER_PART], edges=divider),
            "output": {"edge": f"phi1d {worst}", "parts": part_sums(outputs[worst]), "edges": outputs[worst],
                       "other_edges": outputs["fall" if worst == "rise" else "rise"]},
            "cpu_s": result.cpu_s + sum(run.cpu_s for run in noise_runs)}


# the whole set of sources at one corner and mode

def lock_settings(corner, m, band=None, taps=None):
    """Band and lock point of a mode: the band from the controller's search with the tracker at its
    preset, then vctrl at VMID and vtrack where the tracker leaves it once locked, the ring's top rail
    held where the regulator sets it. Where band is given (the model bench's search on the bank it
    measured at the same corner), the ring runs once in that band, for the ring-supply voltage that
    the lock point starts from. taps, VMID, the tracker preset and the top rail as bias_taps gives
    them, lets modes run side by side without sharing its runs."""
    vmid, vtpre, vreg = bias_taps(corner) if taps is None else taps
    target = m * REF_HZ
    folder = corner.workdir / f"m{m}"
    if band is None:
        band, supply_volts = search_band(corner, target, vmid, vtpre, vreg, folder)
    else:
        _, ends = ring_frequencies(corner, [band], [(vmid, vtpre)], SEARCH_SLOWEST * target, SEARCH_FASTEST * target,
                                   f"search_band{band:02d}", vreg, SEARCH_CYCLES, None, folder)
        supply_volts = ends[0]
    point = lock_point(corner, band, target, vmid, vtpre, vreg, supply_volts, folder)
    return {"band": band, "vctrl_v": vmid, "vmid_v": vmid, "vtpre_v": vtpre, "vreg_v": vreg, **point}


def measure_sources(corner, m, settings, trim=None):
    """Every noise source of the estimate at one corner and mode. settings: band, vctrl_v, vtrack_v,
    vmid_v, vreg_v, kv_hz_per_v and slope_hz_per_v, and the ring frequency ring_hz and ring-supply
    voltage supply_v where known, as lock_settings gives them. The pump's noise is taken at trim, or
    where none is given, at the code that the crossover setting asks for."""
    return with_pump_noise(corner, sources_but_pump(corner, m, settings), trim)


def sources_but_pump(corner, m, settings):
    """Every source of measure_sources but the pump's noise, which needs the trim. The model bench
    runs these while it still measures the blocks of its loop model."""
    text = corner.netlist.read_text()
    band, vctrl, vtrack, vmid, vreg = (settings[key] for key in
                                       ("band", "vctrl_v", "vtrack_v", "vmid_v", "vreg_v"))
    layout = ring_layout(text)
    tracked = has_subckt(text, "track")
    folder = corner.workdir / f"m{m}"

    if "supply_v" not in settings or "ring_hz" not in settings:
        freqs, ends = ring_frequencies(corner, [band], [(vctrl, vtrack)], 0.6 * m * REF_HZ, 1.6 * m * REF_HZ,
                                       "lock_run", vreg, folder=folder)
        settings = dict(settings, ring_hz=float(freqs[0]), supply_v=ends[0])
    period = 1 / settings["ring_hz"]
    jobs = [(isf_deck(corner, band, vctrl, vtrack, vreg, period, settings["supply_v"]), "isf", folder),
            (pump_current_deck(corner, vctrl), "pump_currents", folder),
            (on_time_deck(corner, vctrl), "on_time", folder), (filter_deck(corner, vmid), "filter", folder)]
    if tracked:
        jobs.append((tracker_deck(corner, vmid, vtrack), "tracker", folder))
    results = spice.run_many(jobs)
    isf_run, _, on_run, filter_run = results[:4]
    up, dn = pump_currents(folder / "pump_currents")

    isf = isf_figures(isf_run, period, corner.vdd, layout)
    f_ring = 1 / isf["period"]
    devices = list(layout.devices)
    _, supply_run = spice.run_many([
        (ring_noise_deck(corner, band, vctrl, vtrack, vreg, isf["waveform"], f_ring), "ring_noise", folder),
        (supply_deck(corner, vtrack, isf["supply_mean"]), "supply", folder)])
    try:
        white, flicker, node_cap, vctrl_cap = ring_noise_figures(folder / "ring_noise", devices, f_ring,
                                                                 corner.vdd)
    except FalseOperatingPoint as error:
        # once more with the coarser shunt; a second false point stops the bench
        shunt = RING_NOISE_SHUNTS[1]
        print(f"noise: {error}; the ring's noise deck repeated with rshunt={shunt:g} as ring_noise_shunt",
              file=sys.stderr)
        spice.run(ring_noise_deck(corner, band, vctrl, vtrack, vreg, isf["waveform"], f_ring, shunt),
                  "ring_noise_shunt", folder)
        white, flicker, node_cap, vctrl_cap = ring_noise_figures(folder / "ring_noise_shunt", devices,
                                                                 f_ring, corner.vdd)

    # a device's noise leaves the kick node for its channel's far end, whose own sensitivity counts
    # against the kick node's; only the ring supply has one, the rails and vctrl being held
    ends = far_ends(layout, KICK_NODE)
    offsets = [isf["supply_sensitivity"] if ends.get(name) == layout.supply else 0.0 for name in devices]
    sensitivity = periodic_interp(isf["bias_phases"], isf["phases"], isf["sensitivity"])
    a2, a3 = jitter.ring_coefficients(sensitivity, white, flicker, len(STAGE_NODES), offsets)
    q_max = float(np.mean(node_cap)) * isf["swing"]
    widths = on_time(on_run, corner.vdd)
    supply_out = density(supply_run.data, "onoise_spectrum")
    supply_in = density(supply_run.data, "inoise_spectrum")
    sources = {
        "corner": corner.name, "m": m, "ref_hz": REF_HZ,
        **settings,
        "f_ring_hz": f_ring,
        "ring": {"a2_rad2_hz": a2, "a3_rad2_hz2": a3, "kick_phase": isf["phases"].tolist(),
                 "gamma": (isf["sensitivity"] * q_max).tolist(),
                 "gamma_rms": float(np.sqrt(np.mean(sensitivity ** 2)) * q_max),
                 "gamma_dc": float(np.mean(sensitivity) * q_max), "q_max_c": q_max,
                 "node_cap_f": float(np.mean(node_cap)), "swing_v": isf["swing"],
                 "supply_rad_per_c": isf["supply_sensitivity"], "supply_spread_rad_per_c": isf["supply_spread"],
                 "tail_s": isf["tail"], "fit_residual_s": isf["residual"], "kicks": KICKS,
                 "kick_charge_c": KICK_CHARGE, "devices": devices, "far_end_offsets_rad_per_c": offsets,
                 "white_a2_per_hz": white.tolist(), "flicker_a2": flicker.tolist()},
        "ring_cap_f": float(np.mean(vctrl_cap)),
        "supply": {"freq_hz": supply_run["frequency"].tolist(), "v2_per_hz": supply_in.tolist(),
                   "gm_s": float(np.sqrt(supply_out[0] / supply_in[0]))},
        "pump": {"up_a": up.tolist(), "dn_a": dn.tolist(), "on_time_s": max(widths),
                 "up_width_s": widths[0], "dn_width_s": widths[1]},
        "filter": {key: value.tolist() for key, value in filter_figures(filter_run, corner).items()},
        "tracker": None,
    }
    if tracked:
        sources["tracker"] = {key: (value.tolist() if isinstance(value, np.ndarray) else value)
                              for key, value in tracker_figures(results[4], folder / "tracker").items()}
    return sources


def with_pump_noise(corner, sources, trim=None):
    """sources as sources_but_pump gives them, with the pump's noise at trim, or where none is given,
    at the code that the crossover setting asks for."""
    m, pump = sources["m"], sources["pump"]
    if trim is None:
        trim, _ = choose_trim(pump["up_a"], pump["dn_a"], sources["kv_hz_per_v"], m, R1 * corner.rscale,
                              CROSSOVER_SET_HZ)
    folder = corner.workdir / f"m{m}"
    spice.run(pump_noise_deck(corner, sources["vctrl_v"], trim), "pump", folder)
    freq, on, off = pump_noise(folder / "pump")
    pump = {"trim": trim, "up_a": pump["up_a"], "dn_a": pump["dn_a"], "freq_hz": freq.tolist(),
            "on_a2_per_hz": on.tolist(), "off_a2_per_hz": off.tolist(),
            **{key: pump[key] for key in ("on_time_s", "up_width_s", "dn_width_s")}}
    return dict(sources, pump=pump)


def counted(function, *args, **options):
    """function's result and the CPU of the processes that it ran and waited for, in the process that
    calls it. The model bench runs each part of its jitter estimate so in a worker process of its own,
    because its other runs go on beside them."""
    before = children_cpu()
    result = function(*args, **options)
    return result, children_cpu() - before


# the estimate outside the model bench

def choose_trim(up, dn, kv, m, r1, crossover_hz):
    """The trim code whose mean pump current puts Icp·R1·Kv/(2π·M) nearest the crossover setting."""
    icp = 0.5 * (np.asarray(up) + np.asarray(dn))
    code = int(np.argmin(np.abs(icp * r1 * kv / (2 * np.pi * m) - crossover_hz)))
    return code, float(icp[code])


def loop_for(sources, corner, divider_delay):
    """The sampled loop at the mode's lock point with the pump at the trim of the noise run: its
    shaping constants, crossover (Hz) and phase margin (degrees). The ring's gain from vreg and the
    regulator's rejection come from the sources' rejection, as supply.rejection gives it."""
    from mahclk import loop

    r1, c1 = R1 * corner.rscale, C1 * corner.cscale
    c2 = C2 * corner.cscale + sources["ring_cap_f"]
    m, kv, kt = sources["m"], sources["kv_hz_per_v"], sources["slope_hz_per_v"]
    pump = sources["pump"]
    icp = 0.5 * (pump["up_a"][pump["trim"]] + pump["dn_a"][pump["trim"]])
    tracker = sources.get("tracker")
    rate = abs(kt) * tracker["gm_s"] / (kv * tracker["cap_f"]) if tracker else 0.0
    gain = loop.LoopGain(icp=icp, kv=kv, m=m, r1=r1, c1=c1, c2=c2, ref_hz=REF_HZ, divider_delay=divider_delay,
                         track_rate=rate)
    sampled = loop.SampledLoop.from_gain(gain)
    crossover, margin = loop.margin(sampled.response, REF_HZ)
    try:
        rejection = sources["rejection"]
        kreg = rejection["ring_hz_per_v"]
        through = jitter.rejection(rejection["freq_hz"], rejection["vreg_per_vdd"])
    except (KeyError, TypeError) as err:
        raise jitter.JitterError(f"the sources lack the regulator's rejection: {err!r}")
    shaping = jitter.Loop(sampled.response, m=m, icp=icp, kv=kv, r1=r1, c1=c1, c2=c2, kt=kt,
                          track_cap=tracker["cap_f"] if tracker else 0.0, kreg=kreg, rejection=through)
    return shaping, crossover, margin


def main():
    parser = argparse.ArgumentParser(description="random-jitter estimate from .noise and impulse sensitivity")
    parser.add_argument("--corner", action="append", help="corner of the locked limits (default tt)")
    parser.add_argument("--mode", type=int, action="append", help="ratio M (default 24)")
    parser.add_argument("--divider-delay", type=float, default=0.0, help="divider delay (s) in the loop gain")
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "work" / "noise" / "runs"))
    parser.add_argument("--ring-only", action="store_true",
                        help="the ring's output, without the feedback divider and output path")
    args = parser.parse_args()

    from mahclk import supply

    for name in args.corner or ["tt"]:
        corner = scratch_corner(name, args.folder)
        path = None
        rejection = listed(supply.rejection(corner, corner.workdir / "supply"))
        regulator = listed(supply.regulator_noise(corner, corner.workdir / "supply"))
        for m in sorted(args.mode or [24]):
            # the simulators' own analysis times miss every analysis but the last of a deck, so the
            # cost is taken from the finished child processes instead
            before = children_cpu()
            settings = lock_settings(corner, m)
            if not args.ring_only and path is None:
                path = measure_path(corner, settings, m)
            sources = measure_sources(corner, m, settings)
            sources["cpu_s"] = children_cpu() - before
            sources.update(path=path, rejection=rejection, regulator=regulator)
            shaping, crossover, margin = loop_for(sources, corner, args.divider_delay)
            sources.update({"crossover_hz": crossover, "phase_margin_deg": margin})
            label = f"{name}_m{m}"
            result = jitter.from_sources(shaping, sources, plot_path=corner.workdir / f"jitter_{label}.png",
                                         title=f"phase noise estimate, {name}, M = {m}"
                                               + (f", /{path['ratio']}" if path else "") + ", schematic")
            sources["jitter_estimate_s"] = dict(result.jitter_s, total=result.total_s, **result.apart_s)
            (corner.workdir / f"sources_{label}.json").write_text(json.dumps(sources, indent=1, default=float))
            print(f"estimate at {name}, M = {m}: band {settings['band']}, vtrack {settings['vtrack_v']:.4f} V, "
                  f"ring {sources['f_ring_hz'] / 1e9:.4f} GHz, Kv {settings['kv_hz_per_v'] / 1e9:.3f} GHz/V, "
                  f"trim {sources['pump']['trim']}, crossover {crossover / 1e6:.2f} MHz, margin {margin:.1f} deg "
                  f"(sampled loop), cpu {sources['cpu_s']:.0f} s")
            for line in result.lines(f"{label}_"):
                print(line, flush=True)


def listed(values):
    """A dict with its arrays as lists, for JSON."""
    return {key: (value.tolist() if isinstance(value, np.ndarray) else value) for key, value in values.items()}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    spice.bench_main(main)
