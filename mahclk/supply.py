"""Supply bench: the ring's regulated rail, its rejection of vdd, its loop, headroom, start-up and noise."""

import csv
import re
import sys
from pathlib import Path

import numpy as np

from mahclk import measure, spice
from mahclk.ring import REF_HZ, band_pins, lock_vctrl

DECK = Path(__file__).resolve().with_name("supply.sp")

# lock point of M = 20 and the supply steps either side of it
PUSH_RATIO = 20
PUSH_STEP_V = 0.01
RAIL_STEP_V = 0.01

# ring runs on an ideal rail: the scout of the end bands, the candidates about the target and the
# lock point's vctrl, with the time skipped and the step. The off bits' bank plates move the frequency
# by 1 % over the first 20 ns, so every run but the scout skips that
SCOUT_STOP_S = 6e-9
SCOUT_SKIP_S = 2e-9
SCOUT_STEP_S = 3e-12
NEAR_STOP_S = 25e-9
NEAR_SKIP_S = 15e-9
RING_STEP_S = 4e-12
VCTRL_STEPS_V = (-0.04, -0.02, 0.02, 0.04)
SEARCH_TRIES = 4

# rail sensitivity: the ring on an ideal rail either side of the regulated level
RAIL_STOP_S = 40e-9
RAIL_SKIP_S = 20e-9

# whole-chain runs: the 100 pF on vreg and the regulator's slow path settle before the count
CHAIN_STOP_S = 200e-9
CHAIN_SKIP_S = 100e-9

# regulator: loads, dc sweep and the frequencies read off
LOADS_A = (0.1e-3, 0.3e-3, 0.6e-3)
DC_STEP_V = 0.02
DC_POINT_V = 0.005
REJECTION_POINTS_HZ = (1e6, 10e6, 100e6)
NOISE_POINTS_HZ = (1e6, 10e6)

# start-up from power-down, against the controller's bias state. The step is held at 0.5 ns because
# with longer steps the power-down inverters' nodes ring under trapezoidal integration until the
# step collapses; pd falls over 10 ns, because at ff_cold a faster fall at this step does the same
PD_RELEASE_S = 20e-9
PD_FALL_S = 10e-9
STARTUP_STOP_S = 4e-6
STARTUP_STEP_S = 0.5e-9
STARTUP_LOAD_OHM = 1900
SETTLE_SHARE = 0.01
BIAS_STATE_S = 1.024e-6

# a path to ground from every node, as in the ring bench: 1 Tohm costs under a picoampere
SHUNT = ".option rshunt=1e12"

CORNER_PARAMS = ("vdd", "rscale", "cscale", "wire", "vth_sigma")
ANALYSES = re.compile(r"^\s*\.(tran|ac|dc|op|noise|meas|measure|print|plot|end|temp|option)\b", re.I)


# the deck

def deck_body(text):
    """The circuit of a hand-run deck without its title, includes, corner parameters, options,
    analyses and control block, so that a corner's header and cells can stand in for them."""
    lines = text.splitlines()[1:]
    body, control = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
            continue
        if word.startswith(".endc"):
            control = False
            continue
        if control or word.startswith((".include", ".lib")) or ANALYSES.match(line):
            continue
        if word.startswith(".param") and _param_names(line) & set(CORNER_PARAMS):
            continue
        body.append(line)
    if control:
        raise measure.MeasureError("the deck's control block has no end")
    return "\n".join(body) + "\n"


def _param_names(line):
    return {name.lower() for name in re.findall(r"(\w+)\s*=", line)}


def set_params(text, values):
    """The deck with each named .param line's value replaced. Every name must be defined once."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\s*\.param\s+{re.escape(name)}\s*=\s*)\S+\s*$", re.I | re.M)
        text, count = pattern.subn(lambda found: f"{found.group(1)}{value:.9g}", text)
        if count != 1:
            raise measure.MeasureError(f"the deck defines .param {name} {count} times, not once")
    return text


def chain_body(supply_v, band, vctrl, vtrack, vgnd, preload_a, load_a=0.0):
    """The whole chain from vdd to the ring, from supply.sp."""
    values = {"supply_v": supply_v, "vctrl_v": vctrl, "vtrack_v": vtrack, "vgnd_v": vgnd,
              "preload_a": preload_a, "load_a": load_a}
    for bit in range(6):
        values[f"band{bit}"] = (band >> bit) & 1
    return set_params(deck_body(DECK.read_text()), values)


# measurements

def ring_frequency(t, v, level, skip, min_cycles=5):
    """Mean frequency over the whole periods after skip, from rising crossings."""
    return measure.frequency(t, v, level, start=skip, min_cycles=min_cycles)


def frequency_slope(f_low, f_high, step):
    """Frequency change per volt from runs a step below and a step above a point."""
    if not (np.isfinite(f_low) and np.isfinite(f_high) and f_low > 0 and f_high > 0 and step > 0):
        raise measure.MeasureError("a slope needs two running frequencies and a positive step")
    return (f_high - f_low) / (2 * step)


def window_mean(t, v, start):
    """Time average of v from start to the end of the waveform."""
    t = np.asarray(t, dtype=float)
    return measure.charge(t, v, start, t[-1]) / (t[-1] - start)


def choose_band(freqs, target):
    """The band that the controller's search lands on, from VMID frequencies of a run of
    neighbouring codes: the last code still above the target, or its slower neighbour if that
    is nearer. Both codes must be among those measured."""
    code = last_above(freqs, target)
    if code is None or code + 1 not in freqs:
        raise measure.MeasureError(f"the measured bands do not bracket {target / 1e9:.3f} GHz")
    return min((code, code + 1), key=lambda c: abs(freqs[c] - target))


def last_above(freqs, target):
    """The last measured code above the target, or None while the measured codes lie all on one
    side of it. The frequency must fall with the code."""
    codes = sorted(freqs)
    if not codes or not all(np.isfinite(freqs[code]) and freqs[code] > 0 for code in codes):
        raise measure.MeasureError("band frequencies must be finite and positive")
    if any(freqs[low] <= freqs[high] for low, high in zip(codes[:-1], codes[1:])):
        raise measure.MeasureError("band frequencies do not fall with the code")
    above = [code for code in codes if freqs[code] > target]
    if not above or above[-1] == codes[-1]:
        return None
    return above[-1]


def band_estimate(freqs, target):
    """Code whose period matches the target, on a straight line of period against code through
    the measured codes (extended beyond them where needed)."""
    codes = sorted(freqs)
    if len(codes) < 2 or not all(np.isfinite(freqs[code]) and freqs[code] > 0 for code in codes):
        raise measure.MeasureError("an estimate needs two or more finite, positive frequencies")
    slope, offset = np.polyfit(codes, [1 / freqs[code] for code in codes], 1)
    if slope <= 0:
        raise measure.MeasureError("the period does not grow with the code")
    return float((1 / target - offset) / slope)


def at_frequency(freqs, values, f):
    """A positive quantity at f, interpolated on log scales."""
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(values, dtype=float)
    if freqs.ndim != 1 or freqs.shape != values.shape or freqs.size < 2:
        raise measure.MeasureError("need equal arrays of two or more points")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(values))) or np.any(values <= 0):
        raise measure.MeasureError("values must be finite and positive")
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise measure.MeasureError("frequencies must be positive and rise")
    if not freqs[0] <= f <= freqs[-1]:
        raise measure.MeasureError(f"{f:g} Hz lies outside the sweep")
    return float(np.exp(np.interp(np.log(f), np.log(freqs), np.log(values))))


def loop_figures(freqs, gain):
    """Gain at the lowest frequency, crossover and phase margin of a loop gain (complex, negative feedback
    read as a positive gain at low frequency). The gain must cross unity once, downwards."""
    freqs = np.asarray(freqs, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != gain.shape or freqs.size < 3:
        raise measure.MeasureError("need equal arrays of three or more points")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(gain))):
        raise measure.MeasureError("loop gain holds non-finite values")
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise measure.MeasureError("frequencies must be positive and rise")
    magnitude = np.abs(gain)
    if np.any(magnitude <= 0):
        raise measure.MeasureError("loop gain has a zero")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise measure.MeasureError(f"loop gain starts at {phase[0]:.0f} degrees, not as negative feedback")
    above = magnitude > 1
    if not above[0]:
        raise measure.MeasureError("loop gain is below unity at the lowest frequency")
    change = np.nonzero(above[1:] != above[:-1])[0]
    if change.size == 0:
        raise measure.MeasureError("loop gain does not reach unity inside the sweep")
    if change.size > 1:
        raise measure.MeasureError("loop gain crosses unity more than once")
    k = change[0]
    logs = np.log(freqs[k:k + 2])
    share = -np.log(magnitude[k]) / (np.log(magnitude[k + 1]) - np.log(magnitude[k]))
    crossover = float(np.exp(logs[0] + share * (logs[1] - logs[0])))
    margin = float(180 + phase[k] + share * (phase[k + 1] - phase[k]))
    return {"dc_gain": float(magnitude[0]), "crossover_hz": crossover, "margin_deg": margin}


def settling_time(t, v, start, final, share=SETTLE_SHARE, hold=0.2):
    """Time from start until v stays within share of final. The waveform must then stay inside for
    at least hold of the time after start, or it is taken as not settled."""
    t, v = measure._checked(t, v)
    if not (np.isfinite(final) and final != 0 and 0 < share < 1):
        raise measure.MeasureError("settling needs a finite, non-zero final value and a share under one")
    if not t[0] <= start < t[-1]:
        raise measure.MeasureError("start outside the waveform")
    band = share * abs(final)
    outside = np.abs(v - final) > band
    after = t >= start
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    k = late[-1]
    if k == t.size - 1:
        raise measure.MeasureError("the waveform ends outside the band")
    edge = final + np.sign(v[k] - final) * band
    settled = t[k] + (edge - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    if t[-1] - settled < hold * (t[-1] - start):
        raise measure.MeasureError("the waveform settles too late to tell that it stays")
    return float(settled - start)


def dc_slope(supply, vreg, centre, span=DC_STEP_V):
    """dvreg/dvdd from a sweep, a straight line through the points within span of centre."""
    supply = np.asarray(supply, dtype=float)
    vreg = np.asarray(vreg, dtype=float)
    if supply.ndim != 1 or supply.shape != vreg.shape:
        raise measure.MeasureError("sweep arrays differ")
    if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(vreg))):
        raise measure.MeasureError("sweep holds non-finite values")
    near = np.abs(supply - centre) <= span + 1e-9
    if np.count_nonzero(near) < 3:
        raise measure.MeasureError("too few sweep points about the supply")
    return float(np.polyfit(supply[near], vreg[near], 1)[0])


def open_loop_cell(netlist):
    """The ldo cell as ldo_open, with rfb1 fed from a new port top in place of vreg, so that the
    loop can be broken between vreg and the divider."""
    found = re.search(r"^\.subckt\s+ldo\s+(.*?)$(.*?)^\.ends\b.*?$", netlist, re.I | re.M | re.S)
    if not found:
        raise measure.MeasureError("the netlist holds no ldo cell")
    ports, inner = found.group(1).split(), found.group(2)
    if "vreg" not in [port.lower() for port in ports]:
        raise measure.MeasureError("the ldo cell has no vreg port")
    inner, count = re.subn(r"^(\s*rfb1\s+)vreg(\s)", r"\1top\2", inner, flags=re.I | re.M)
    if count != 1:
        raise measure.MeasureError("the ldo cell has no rfb1 from vreg")
    return f".subckt ldo_open {' '.join(ports)} top{inner}.ends ldo_open\n"


# decks

def ring_lines(index, rail, band, vctrl, vtrack, vgnd):
    return f"""
vrail{index} rail{index} 0 {rail:.6g}
vctrl{index} vctrl{index} 0 {vctrl:.6g}
vtrack{index} vtrack{index} 0 {vtrack:.6g}
cw_vctrl{index} vctrl{index} 0 {{2f*wire}}
cw_vtrack{index} vtrack{index} 0 {{2f*wire}}
xring{index} vdd 0 rail{index} vctrl{index} vtrack{index} {band_pins(band)} out{index} outb{index} ring
cw_out{index} out{index} 0 {{1f*wire}}
cload_out{index} out{index} 0 {{3f*wire}}
cw_outb{index} outb{index} 0 {{1f*wire}}
.ic v(xring{index}.s1)=0 v(xring{index}.vgnd)={vgnd:.4f}"""


def rings_deck(title, corner, rings, stop, step):
    """Rings on ideal rails in one transient; rings are (rail, band, vctrl, vtrack, vgnd)."""
    body = "\n".join(["vdd vdd 0 {vdd}", SHUNT] + [ring_lines(i, *ring) for i, ring in enumerate(rings)])
    vectors = [f"v(out{i})" for i in range(len(rings))] + [f"i(vrail{i})" for i in range(len(rings))]
    return spice.deck(title, corner, body, analysis=f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", vectors=vectors)


def rail_deck(title, corner, analysis, vectors, vdd=None, load_a=spice.RAIL_LOAD_A, pd="0", extra=""):
    supply = f"{corner.vdd:.6g}" if vdd is None else vdd
    body = SHUNT + "\n" + spice.rail_body(supply, load_a, pd) + extra
    return spice.deck(title, corner, body, analysis=analysis, vectors=vectors)


def loop_deck(corner, load_a):
    """The regulator with its loop broken at the divider: a large inductor carries the DC, and
    a large capacitor injects the ac source behind it."""
    body = spice.rail_body(f"{corner.vdd:.6g}", load_a).replace(" vreg ldo\n", " vreg top ldo_open\n")
    if " top ldo_open" not in body:
        raise measure.MeasureError("the rail's netlist has no ldo instance to open")
    text = f"""{SHUNT}
{open_loop_cell(corner.netlist.read_text())}
{body}
lbreak vreg top 1e6
cbreak top inject 1
vinject inject 0 dc 0 ac 1
"""
    return spice.deck(f"regulator loop at {1e3 * load_a:.1f} mA", corner, text,
                      analysis="ac dec 20 1k 10g", vectors=["vr(vreg)", "vi(vreg)", "vr(top)", "vi(top)"])


def noise_deck(corner):
    # KLU gives wrong .noise results, so this run uses the sparse solver as the tracker's does
    body = ".option sparse\n" + SHUNT + "\n" + spice.rail_body(f"dc {corner.vdd:.6g} ac 1")
    text = spice.deck("regulator noise", corner, body, analysis="noise v(vreg) vdd dec 10 1k 1g",
                      vectors=["onoise_spectrum"])
    return text.replace("wrdata data.txt onoise_spectrum", "setplot noise1\nwrdata data.txt onoise_spectrum")


def _job(job):
    kind, text, name, folder = job
    if kind == "op":
        return spice.run_op(text, name, folder)
    return spice.run(text, name, folder)


def run_jobs(jobs):
    """(kind, text, name, folder) jobs in parallel, kind op or run; any failure raises."""
    return spice.run_each(_job, jobs)


def rail_op_job(corner, folder, name="rail_op", load_a=spice.RAIL_LOAD_A, extra="", pd="0"):
    body = spice.rail_body(f"{corner.vdd:.6g}", load_a, pd) + extra
    return ("op", spice.op_deck(f"rail {name}", corner, body), name, folder)


def ring_rail(corner, folder, lock):
    """vreg with the ring's draw at the lock point as its load, the level of the ring's ideal rail.
    The regulator's load regulation is a few millivolts at the slow corner, so the level at the
    operating point's RAIL_LOAD_A would leave the ring off its own rail."""
    voltages, = run_jobs([rail_op_job(corner, folder, "ring_rail", load_a=lock["draw"])])
    return taps_of(voltages)["vreg"]


# lock point of M = 20

def lock_point(corner, folder, taps):
    """Band and vctrl at which the ring runs at M = 20 times the reference, with vtrack at its
    preset and the ring on an ideal rail at the regulated level: the end bands bound the code, the
    codes about the estimate give the search's band, and vctrl is interpolated on that band."""
    target = PUSH_RATIO * REF_HZ
    rail, vmid, vtpre = taps["vreg"], taps["vmid"], taps["vtpre"]
    vgnd = 0.45 * corner.vdd
    level = corner.vdd / 2
    cpu = 0.0

    # end bands
    result = spice.run(rings_deck("supply band scout", corner, [(rail, 0, vmid, vtpre, vgnd), (rail, 63, vmid, vtpre, vgnd)],
                                  SCOUT_STOP_S, SCOUT_STEP_S), "scout", folder)
    cpu += result.cpu_s
    ends = {code: ring_frequency(result["time"], result[f"v(out{i})"], level, SCOUT_SKIP_S) for i, code in enumerate((0, 63))}
    if not ends[0] > target > ends[63]:
        raise measure.MeasureError(f"bands 0 and 63 do not bracket {target / 1e9:.3f} GHz")
    guess = band_estimate(ends, target)

    # codes about the estimate, and about a new one from them until they bracket the target, because
    # the period is not linear in the code over the whole range
    freqs = {}
    for attempt in range(SEARCH_TRIES):
        codes = [c for c in range(int(np.floor(guess)) - 1, int(np.ceil(guess)) + 2) if 0 <= c < 64 and c not in freqs]
        if not codes:
            break
        result = spice.run(rings_deck("supply bands about the target", corner,
                                      [(rail, c, vmid, vtpre, vgnd) for c in codes], NEAR_STOP_S, RING_STEP_S),
                           f"near{attempt}", folder)
        cpu += result.cpu_s
        freqs.update({c: ring_frequency(result["time"], result[f"v(out{i})"], level, NEAR_SKIP_S)
                      for i, c in enumerate(codes)})
        if (code := last_above(freqs, target)) is not None and code + 1 in freqs:
            break
        guess = band_estimate(freqs, target)
    band = choose_band(freqs, target)

    # vctrl on that band
    result = spice.run(rings_deck("supply lock vctrl", corner,
                                  [(rail, band, vmid + step, vtpre, vgnd) for step in VCTRL_STEPS_V],
                                  NEAR_STOP_S, RING_STEP_S), "vctrl", folder)
    cpu += result.cpu_s
    points = [(vmid, freqs[band])] + [(vmid + step, ring_frequency(result["time"], result[f"v(out{i})"], level, NEAR_SKIP_S))
                                      for i, step in enumerate(VCTRL_STEPS_V)]
    vctrl = lock_vctrl(points, target)
    draw = -window_mean(result["time"], result["i(vrail1)"], NEAR_SKIP_S)
    print(f"supply: M = {PUSH_RATIO} lands on band {band} ({', '.join(f'{c}: {freqs[c] / 1e9:.3f}' for c in sorted(freqs))} GHz "
          f"at VMID), vctrl {vctrl:.4f} V", file=sys.stderr)
    return {"band": band, "vctrl": vctrl, "vtrack": vtpre, "vgnd": vgnd, "draw": draw, "cpu_s": cpu}


def taps_of(voltages):
    missing = [node for node in ("vreg", "vmid", "vtpre") if node not in voltages]
    if missing:
        raise measure.MeasureError(f"the rail's operating point lacks {', '.join(missing)}")
    return {node: voltages[node] for node in ("vreg", "vmid", "vtpre")}


# rejection: pushing, rail sensitivity and the ac path

def chain_job(corner, folder, lock, offset, name):
    body = SHUNT + "\n" + chain_body(corner.vdd + offset, lock["band"], lock["vctrl"], lock["vtrack"], lock["vgnd"],
                                       lock["draw"])
    text = spice.deck(f"supply chain {name}", corner, body,
                      analysis=f"tran {RING_STEP_S:.4g} {CHAIN_STOP_S:.4g} 0 {RING_STEP_S:.4g}",
                      vectors=["v(out)", "v(vreg)", "i(vsense)"])
    return ("run", text, name, folder)


def read_chain(result, supply_v):
    t = result["time"]
    return {"freq": ring_frequency(t, result["v(out)"], supply_v / 2, CHAIN_SKIP_S),
            "vreg": window_mean(t, result["v(vreg)"], CHAIN_SKIP_S),
            "draw": window_mean(t, result["i(vsense)"], CHAIN_SKIP_S)}


def sensitivity_job(corner, folder, lock, rail):
    rings = [(rail + side * RAIL_STEP_V, lock["band"], lock["vctrl"], lock["vtrack"], lock["vgnd"]) for side in (-1, 1)]
    return ("run", rings_deck("supply rail sensitivity", corner, rings, RAIL_STOP_S, RING_STEP_S), "rail", folder)


def read_sensitivity(result, vdd):
    low, high = (ring_frequency(result["time"], result[f"v(out{i})"], vdd / 2, RAIL_SKIP_S) for i in (0, 1))
    return frequency_slope(low, high, RAIL_STEP_V)


def ac_job(corner, folder, draw):
    if not (np.isfinite(draw) and draw > 0):
        raise measure.MeasureError("the ring's draw must be positive")
    text = rail_deck("supply rejection", corner, "ac dec 20 1k 1g", ["vr(vreg)", "vi(vreg)"],
                     vdd=f"dc {corner.vdd:.6g} ac 1", load_a=draw)
    return ("run", text, "rejection", folder)


def read_ac(result):
    return result["frequency"], np.hypot(result["vr(vreg)"], result["vi(vreg)"])


def rejection(corner, folder):
    """vreg over vdd against frequency with the ring's draw at the lock point of M = 20 as the
    load (the draw on its ideal rail, which the chain's own draw matches to a few microamperes), and the
    ring's frequency change per volt of its rail there."""
    folder = Path(folder)
    voltages, = run_jobs([rail_op_job(corner, folder)])
    taps = taps_of(voltages)
    lock = lock_point(corner, folder, taps)
    level = ring_rail(corner, folder, lock)
    rail_run, ac = run_jobs([sensitivity_job(corner, folder, lock, level), ac_job(corner, folder, lock["draw"])])
    freqs, ratio = read_ac(ac)
    return {"freq_hz": freqs, "vreg_per_vdd": ratio, "ring_hz_per_v": float(read_sensitivity(rail_run, corner.vdd)),
            "cpu_s": lock["cpu_s"] + rail_run.cpu_s + ac.cpu_s}


def regulator_noise(corner, folder):
    """Output noise density at vreg from bias and regulator at RAIL_LOAD_A, 1 kHz to 1 GHz."""
    result, = run_jobs([("run", noise_deck(corner), "noise", Path(folder))])
    density = result["onoise_spectrum"]
    if np.any(density <= 0):
        raise measure.MeasureError("the noise density is not positive")
    return {"freq_hz": result["frequency"], "v_per_rthz": density, "cpu_s": result.cpu_s}


# regulator alone

def regulator_jobs(corner, folder):
    """Loop gain at each load, dc sweeps at RAIL_LOAD_A and 0.6 mA, start-up and its final values."""
    vdd = corner.vdd
    jobs = [("run", loop_deck(corner, load), f"loop_{1e6 * load:.0f}ua", folder) for load in LOADS_A]
    sweep = f"dc vdd {vdd - DC_STEP_V:.6g} {vdd + DC_STEP_V:.6g} {DC_POINT_V:.6g}"
    for load, name in ((spice.RAIL_LOAD_A, "dc"), (LOADS_A[-1], "dc_heavy")):
        jobs.append(("run", rail_deck(f"supply {name}", corner, sweep, ["v(vreg)"], load_a=load), name, folder))

    # the ring's draw falls with its rail at start-up, so a resistor drawing 0.3 mA at the regulated
    # level stands in for it where an ideal current would pull an unpowered vreg below ground
    rload = f"rload vreg 0 {STARTUP_LOAD_OHM:g}\n"
    pd = f"pwl(0 {vdd:.6g} {PD_RELEASE_S:.4g} {vdd:.6g} {PD_RELEASE_S + PD_FALL_S:.4g} 0)"
    jobs.append(("run", rail_deck("supply start-up", corner,
                                  f"tran {STARTUP_STEP_S:.4g} {STARTUP_STOP_S:.4g} 0 {STARTUP_STEP_S:.4g}",
                                  ["v(vreg)", "v(vmid)"], load_a=0, pd=pd, extra=rload), "startup", folder))
    jobs.append(rail_op_job(corner, folder, "startup_final", load_a=0, extra=rload))
    return jobs


def read_regulator(results):
    loops = [loop_figures(r["frequency"], -(r["vr(vreg)"] + 1j * r["vi(vreg)"]) / (r["vr(top)"] + 1j * r["vi(top)"]))
             for r in results[:3]]
    return loops, results[3], results[4], results[5], results[6]


def main():
    corner = spice.Corner.from_env()
    folder = corner.workdir
    folder.mkdir(parents=True, exist_ok=True)
    cpu = 0.0
    vdd = corner.vdd

    # operating point, regulator alone and the noise run
    jobs = [rail_op_job(corner, folder)] + regulator_jobs(corner, folder) + [("run", noise_deck(corner), "noise", folder)]
    results = run_jobs(jobs)
    taps = taps_of(results[0])
    loops, dc, dc_heavy, startup, final = read_regulator(results[1:])
    noise = results[-1]
    cpu += sum(r.cpu_s for r in results[1:] if isinstance(r, spice.Result))

    # lock point, then the chain either side of vdd and the ring on its own rail
    lock = lock_point(corner, folder / "lock", taps)
    cpu += lock["cpu_s"]
    level = ring_rail(corner, folder, lock)
    offsets = {"low": -PUSH_STEP_V, "high": PUSH_STEP_V}
    jobs = [chain_job(corner, folder, lock, offset, f"chain_{name}") for name, offset in offsets.items()]
    jobs.append(sensitivity_job(corner, folder, lock, level))
    results = run_jobs(jobs)
    cpu += sum(r.cpu_s for r in results)
    chains = {name: read_chain(r, vdd + offsets[name]) for name, r in zip(offsets, results)}
    rail_hz_per_v = read_sensitivity(results[-1], vdd)
    pushing = frequency_slope(chains["low"]["freq"], chains["high"]["freq"], PUSH_STEP_V)
    chain_rejection = (chains["high"]["vreg"] - chains["low"]["vreg"]) / (2 * PUSH_STEP_V)

    # ac path with the ring's draw
    ac, = run_jobs([ac_job(corner, folder, lock["draw"])])
    cpu += ac.cpu_s
    freqs, ratio = read_ac(ac)

    # start-up from the release of pd
    t = startup["time"]
    startup_s = settling_time(t, startup["v(vreg)"], PD_RELEASE_S, final["vreg"])
    vmid_startup_s = settling_time(t, startup["v(vmid)"], PD_RELEASE_S, final["vmid"])

    headroom = vdd - float(np.interp(vdd, dc_heavy["v-sweep"], dc_heavy["v(vreg)"]))
    noise_freqs, density = noise["frequency"], noise["onoise_spectrum"]

    values = {
        "pushing_mhz_per_mv": pushing / 1e9,
        "pushing_abs_mhz_per_mv": abs(pushing) / 1e9,
        "rail_sensitivity_mhz_per_mv": rail_hz_per_v / 1e9,
        "pushing_through_rail_mhz_per_mv": chain_rejection * rail_hz_per_v / 1e9,
    }
    for f in REJECTION_POINTS_HZ:
        values[f"rejection_db_{f / 1e6:.0f}mhz"] = 20 * np.log10(at_frequency(freqs, ratio, f))
    values["loop_pm_min_deg"] = min(loop["margin_deg"] for loop in loops)
    values["loop_crossover_min_mhz"] = min(loop["crossover_hz"] for loop in loops) / 1e6
    values["loop_crossover_max_mhz"] = max(loop["crossover_hz"] for loop in loops) / 1e6
    values["loop_dc_gain_min"] = min(loop["dc_gain"] for loop in loops)
    values["headroom_mv"] = 1e3 * headroom
    values["dc_rejection"] = dc_slope(dc["v-sweep"], dc["v(vreg)"], vdd)
    values["dc_rejection_heavy"] = dc_slope(dc_heavy["v-sweep"], dc_heavy["v(vreg)"], vdd)
    values["startup_ns"] = startup_s * 1e9
    values["vmid_startup_ns"] = vmid_startup_s * 1e9
    for f in NOISE_POINTS_HZ:
        values[f"regulator_noise_nv_{f / 1e6:.0f}mhz"] = 1e9 * at_frequency(noise_freqs, density, f)
    values["cpu_s"] = cpu

    # tables
    with open(folder / "supply.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["frequency_hz", "vreg_per_vdd", "pushing_mhz_per_mv"])
        for f, r in zip(freqs, ratio):
            table.writerow([f"{f:.6e}", f"{r:.6e}", f"{r * rail_hz_per_v / 1e9:.6e}"])
    with open(folder / "regulator_noise.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["frequency_hz", "v_per_rthz"])
        for f, d in zip(noise_freqs, density):
            table.writerow([f"{f:.6e}", f"{d:.6e}"])

    for name, loop in zip(LOADS_A, loops):
        print(f"supply: loop at {1e3 * name:.1f} mA: gain {loop['dc_gain']:.1f} at 1 kHz, crossover "
              f"{loop['crossover_hz'] / 1e6:.1f} MHz, margin {loop['margin_deg']:.1f} degrees", file=sys.stderr)
    for name, chain in chains.items():
        print(f"supply: chain {name}: {chain['freq'] / 1e9:.5f} GHz, vreg {chain['vreg']:.5f} V, ring draw "
              f"{1e3 * chain['draw']:.4f} mA", file=sys.stderr)
    print(f"supply: vreg {taps['vreg']:.4f} V at {1e3 * spice.RAIL_LOAD_A:.2f} mA and {level:.4f} V at the ring's "
          f"{1e3 * lock['draw']:.4f} mA, band {lock['band']}, vctrl {lock['vctrl']:.4f} V, "
          f"vtrack {lock['vtrack']:.4f} V", file=sys.stderr)
    if startup_s + PD_RELEASE_S > BIAS_STATE_S:
        print(f"supply: vreg settles {startup_s * 1e9:.0f} ns after pd falls, later than the "
              f"{BIAS_STATE_S * 1e9:.0f} ns bias state", file=sys.stderr)

    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    spice.bench_main(main)
