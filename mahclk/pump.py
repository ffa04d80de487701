"""Detector and pump bench, with the filter, the bias block and the ring's load on vctrl."""

import sys

import numpy as np

from mahclk import blocks, measure, spice

REF_HZ = 250e6
PERIOD = 1 / REF_HZ

# the preset code that selects each control voltage
PRESETS = {"vlo": (0, 0), "vmid": (0, 1), "vhi": (1, 0)}
RESET_TRIM = 6

# filter values of lf.sp, scaled by the corner
R1 = 5e3
C1 = 17e-12
C2 = 0.85e-12
VCTRL_WIRE = 2e-15

# preset released, preset code returned to VMID as the controller leaves it, then one whole
# reference cycle is measured from the operating point
RELEASE = 0.1e-9
VMID_CODE = 0.15e-9
CYCLE_START = 0.8e-9
EDGE = 1.0e-9
STOP = CYCLE_START + PERIOD + 20e-12

# offsets around lock, in seconds of fb behind ref
SPAN = 50e-12

# lock window cases: offset of fb behind ref, and the expected (early, late)
WINDOW_CASES = {"lead1000": (-1000e-12, (1, 0)), "lead300": (-300e-12, (1, 0)),
                "lag300": (300e-12, (0, 1)), "lag1000": (1000e-12, (0, 1))}
WINDOW_EDGE = 1.2e-9
SAMPLE_WAIT = 0.6e-9

# ring gain: band 0, each control voltage +-20 mV
KV_STEP = 0.02
RING_SETTLE = 5e-9
RING_STEP_SETTLE = 1e-9
RING_MEASURE = 1.5e-9
RING_RAMP = 5e-12

# band 0 with the tracker at its preset is at most this period at any corner
FASTEST_RING_S = 100e-12

DRIVERS = """
.subckt pump_inverter vdd vss in out
Np out in vdd vdd pmos_lvt l=20n nfin=3 $ source impedance of a clock buffer
Nn out in vss vss nmos_lvt l=20n nfin=2 $ source impedance of a clock buffer
.ends pump_inverter
"""


def level(bit, vdd):
    """Source level ahead of a driver inverter, which inverts."""
    return 0 if bit else vdd


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def loop_body(corner, preset, offset, release=True):
    """Detector, pump, filter and bias with ref and fb through drivers. The preset holds the
    filter at the chosen voltage until RELEASE, and the preset code then goes to VMID.

    The ring is left out of these runs. Its varactors trade about 15 fC with vctrl every ring cycle
    and drift for nanoseconds after start-up, against 0.1 fC for a picosecond of phase error, so its
    settled current and capacitance come from ring runs at the same voltage instead."""
    vdd = corner.vdd
    sel1, sel0 = PRESETS[preset]
    edge = EDGE if release else WINDOW_EDGE
    high = PERIOD / 2 - 20e-12
    force = [(0, 0), (RELEASE, 0), (RELEASE + 20e-12, vdd)] if release else [(0, 0)]
    sel1_points = [(0, level(sel1, vdd))]
    sel0_points = [(0, level(sel0, vdd))]
    if release:
        sel1_points += [(VMID_CODE, level(sel1, vdd)), (VMID_CODE + 20e-12, level(0, vdd))]
        sel0_points += [(VMID_CODE, level(sel0, vdd)), (VMID_CODE + 20e-12, level(1, vdd))]
    trim = "\n".join(
        f"vtrim{bit} trim{bit}s 0 {level((RESET_TRIM >> bit) & 1, vdd):.6g}\n"
        f"xtrim{bit} vdd 0 trim{bit}s trim{bit} pump_inverter" for bit in range(4))
    return f"""
{DRIVERS}
vdd vdd 0 {{vdd}}

* reference and feedback
vref refs 0 pulse({vdd:.6g} 0 {edge:.6g} 20p 20p {high:.6g} {PERIOD:.6g})
xref vdd 0 refs ref pump_inverter
vfb fbs 0 pulse({vdd:.6g} 0 {edge + offset:.6g} 20p 20p {high:.6g} {PERIOD:.6g})
xfb vdd 0 fbs fb pump_inverter

* controls
vforce forces 0 {pwl(force)}
xforce vdd 0 forces force pump_inverter
vsel1 sel1s 0 {pwl(sel1_points)}
xsel1 vdd 0 sel1s vsel1 pump_inverter
vsel0 sel0s 0 {pwl(sel0_points)}
xsel0 vdd 0 sel0s vsel0 pump_inverter
ven ens 0 0
xen vdd 0 ens en pump_inverter
vpd pds 0 {vdd:.6g}
xpd vdd 0 pds pd pump_inverter
{trim}

* blocks, the pump's output through an ammeter
xpfd vdd 0 ref fb up upb dn dnb early late pfd
xcp vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 en ibias pumpout cp
vpump pumpout vctrl 0
xlf vdd 0 vctrl force vpre lf
xbias vdd 0 pd ibias vpre vsel1 vsel0 vmid vtpre vref vbn bias

* wires, and the controller and ring inputs as loads
cw_ref ref 0 {{2f*wire}}
cw_fb fb 0 {{2f*wire}}
cw_vctrl vctrl 0 {{2f*wire}}
cw_ibias ibias 0 {{2f*wire}}
cw_vpre vpre 0 {{2f*wire}}
cw_vmid vmid 0 {{2f*wire}}
cw_vtpre vtpre 0 {{2f*wire}}
cload_vmid vmid 0 1f
cload_vtpre vtpre 0 1f
cw_up up 0 {{0.15f*wire}}
cw_upb upb 0 {{0.15f*wire}}
cw_dn dn 0 {{0.15f*wire}}
cw_dnb dnb 0 {{0.15f*wire}}
cw_early early 0 {{0.15f*wire}}
cw_late late 0 {{0.15f*wire}}
cload_early early 0 1f
cload_late late 0 1f
cw_force force 0 {{0.15f*wire}}
cw_sel1 vsel1 0 {{0.15f*wire}}
cw_sel0 vsel0 0 {{0.15f*wire}}

* the detector starts idle, as between two locked cycles
.ic v(xpfd.upl)={vdd:.6g} v(xpfd.dnl)={vdd:.6g}
"""


# the loop runs' maximum step: the pump's edges are held to picoseconds by the truncation error,
# and between them the detector, pump and filter are still
LOOP_STEP = "2p"

LOOP_VECTORS = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "v(xlf.mid)", "i(vpump)", "v(early)",
                "v(late)", "v(xpfd.refd)", "v(xpfd.fbd)"]


def loop_job(corner, name, preset, offset, release=True, stop=STOP):
    title = f"pump {name}: {preset}, fb {offset * 1e12:+.1f} ps behind ref"
    text = spice.deck(title, corner, loop_body(corner, preset, offset, release),
                      analysis=f"tran 1p {stop:.6g} 0 {LOOP_STEP}", vectors=LOOP_VECTORS)
    return (text, name, corner.workdir / "runs")


_PRESETS_SEEN = {}


def preset_volts(corner):
    """The bias block's preset voltages at this corner, from its operating point, once a corner."""
    key = (corner.name, corner.vdd, corner.temp)
    if key not in _PRESETS_SEEN:
        _PRESETS_SEEN[key] = blocks.presets(corner)
    return _PRESETS_SEEN[key]


def ring_segments(corner, preset):
    """(label, volts, measure start, measure stop): the preset itself after the ring has settled,
    then 20 mV below and 20 mV above it."""
    volts = preset_volts(corner)[preset]
    low = RING_SETTLE + RING_MEASURE
    high = low + RING_STEP_SETTLE + RING_MEASURE
    return [("at", volts, RING_SETTLE, low),
            ("below", volts - KV_STEP, low + RING_STEP_SETTLE, high),
            ("above", volts + KV_STEP, high + RING_STEP_SETTLE, high + RING_STEP_SETTLE + RING_MEASURE)]


def ring_job(corner, preset, rail):
    """Band 0 swept over the preset's segments, its rail fed at the regulated level rail."""
    segments = ring_segments(corner, preset)
    points = [(0, segments[0][1])]
    for previous, segment in zip(segments[:-1], segments[1:]):
        points += [(previous[3], previous[1]), (previous[3] + RING_RAMP, segment[1])]
    stop = segments[-1][3] + 10e-12
    body = f"""
{DRIVERS}
vdd vdd 0 {{vdd}}
vpd pds 0 {corner.vdd:.6g}
xpd vdd 0 pds pd pump_inverter
xbias vdd 0 pd ibias vpre 0 0 vmid vtpre vref vbn bias
Nbd ibias ibias 0 0 nmos_lvt l=40n nfin=2 $ same as the pump's mirror diode
vctrl vctrl 0 {pwl(points)}
vreg vreg 0 {rail:.6g}
rtrack vtpre vtrack 1
xring vdd 0 vreg vctrl vtrack 0 0 0 0 0 0 out outb ring

cw_vctrl vctrl 0 {{2f*wire}}
cw_ibias ibias 0 {{2f*wire}}
cw_vtrack vtrack 0 {{2f*wire}}
cw_vpre vpre 0 {{2f*wire}}
cw_vmid vmid 0 {{2f*wire}}
cw_pd pd 0 {{0.15f*wire}}
cw_out out 0 {{1f*wire}}
cload_out out 0 {{3f*wire}}
cw_outb outb 0 {{1f*wire}}

* one stage starts low, so the ring leaves its metastable point at once
.ic v(xring.s1)=0
"""
    text = spice.deck(f"pump ring load and gain, band 0, {preset}", corner, body,
                      analysis=f"tran 1p {stop:.6g} 0 {spice.max_step(FASTEST_RING_S)}",
                      vectors=["v(out)", "i(vctrl)"])
    return (text, f"ring_{preset}", corner.workdir / "runs")


def current_job(corner):
    """Pump at the reset trim with up alone (vswitch high) or down alone (low), vctrl held by a source."""
    vdd = corner.vdd
    trim = "\n".join(
        f"vtrim{bit} trim{bit}s 0 {level((RESET_TRIM >> bit) & 1, vdd):.6g}\n"
        f"xtrim{bit} vdd 0 trim{bit}s trim{bit} pump_inverter" for bit in range(4))
    body = f"""
{DRIVERS}
vdd vdd 0 {{vdd}}
vswitch sws 0 0
xsw1 vdd 0 sws upb pump_inverter
xsw2 vdd 0 upb up pump_inverter
xsw3 vdd 0 sws dn pump_inverter
xsw4 vdd 0 dn dnb pump_inverter
ven ens 0 0
xen vdd 0 ens en pump_inverter
vpd pds 0 {vdd:.6g}
xpd vdd 0 pds pd pump_inverter
{trim}
xcp vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 en ibias vctrl cp
xbias vdd 0 pd ibias vpre 0 0 vmid vtpre vref vbn bias
vctrl vctrl 0 {preset_volts(corner)['vmid']:.6g}
cw_ibias ibias 0 {{2f*wire}}
cw_vpre vpre 0 {{2f*wire}}
cw_vmid vmid 0 {{2f*wire}}
cw_vtpre vtpre 0 {{2f*wire}}
"""
    low, high = (preset_volts(corner)["vlo"], preset_volts(corner)["vhi"])
    step = (high - low) / 2
    analysis = f"dc vctrl {low:.6g} {high + step / 10:.6g} {step:.6g} vswitch 0 {vdd:.6g} {vdd:.6g}"
    text = spice.deck("pump current at the reset trim", corner, body, analysis=analysis,
                      vectors=["i(vctrl)"])
    return (text, "current", corner.workdir / "runs")


def filter_charge(result, corner):
    """Charge held by the filter and the vctrl wire."""
    return (C1 * corner.cscale * result["v(xlf.mid)"]
            + (C2 * corner.cscale + VCTRL_WIRE * corner.wire) * result["v(vctrl)"])


def cycle_charge(result, corner):
    t = result["time"]
    charge = filter_charge(result, corner)
    first, last = np.interp([CYCLE_START, CYCLE_START + PERIOD], t, charge)
    return last - first


def ring_figures(result, corner, preset):
    """Ring gain in Hz/V, the ring's mean current out of vctrl, and its mean capacitance at vctrl,
    each over whole ring periods."""
    t = result["time"]
    into_ring = -result["i(vctrl)"]
    edges = measure.crossings(t, result["v(out)"], corner.vdd / 2, "rise")
    found = {}
    for label, volts, start, stop in ring_segments(corner, preset):
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 6:
            raise measure.MeasureError(f"ring ran {inside.size} cycles at {volts:.3f} V")
        span = inside[-1] - inside[0]
        found[label] = dict(volts=volts, freq=(inside.size - 1) / span,
                            current=measure.charge(t, into_ring, inside[0], inside[-1]) / span,
                            first=inside[0], last=inside[-1])
    low, high = found["below"], found["above"]
    kv = (high["freq"] - low["freq"]) / (high["volts"] - low["volts"])

    # charge taken at the step, less what the settled current carried over the same span
    leak = found["at"]["current"]
    step = measure.charge(t, into_ring, low["last"], high["first"]) - leak * (high["first"] - low["last"])
    capacitance = step / (high["volts"] - low["volts"])
    return dict(kv=abs(kv), leak=leak, capacitance=max(capacitance, 0.0), freq=found["at"]["freq"])


def load_admittance(corner, capacitance, omega):
    shunt = C2 * corner.cscale + VCTRL_WIRE * corner.wire + capacitance
    series = R1 * corner.rscale + 1 / (1j * omega * C1 * corner.cscale)
    return 1j * omega * shunt + 1 / series


def ripple(result, corner, capacitance):
    """First harmonic of vctrl in periodic steady state: the pump's current over one cycle,
    through the filter with the ring's capacitance beside C2."""
    t = result["time"]
    current = measure.harmonic(t, result["i(vpump)"], PERIOD, 1, start=CYCLE_START)
    return current / abs(load_admittance(corner, capacitance, 2 * np.pi * REF_HZ))


def lock_offset(points, leak_charge):
    """Offset at which the net charge per cycle (pump and filter, less the ring's) is zero. Where
    the samples do not bracket it, the line through the two samples nearest zero is extended."""
    net = np.array([(offset, charge - leak_charge) for offset, charge in points], dtype=float).reshape(-1, 2)
    if net.shape[0] < 2 or not np.all(np.isfinite(net)):
        raise measure.MeasureError("need two or more finite samples of the cycle charge")
    if np.unique(net[:, 0]).size != net.shape[0]:
        raise measure.MeasureError("repeated offset")

    # only samples all on one side of zero are extended, so that one crossing too many still fails
    if not (np.all(net[:, 1] > 0) or np.all(net[:, 1] <= 0)):
        return measure.zero_crossing(net)
    (x0, q0), (x1, q1) = sorted(net.tolist(), key=lambda point: abs(point[1]))[:2]
    if q1 == q0:
        raise measure.MeasureError("the cycle charge does not change with the offset")
    return x0 - q0 * (x1 - x0) / (q1 - q0)


def flag(result, name, when, vdd):
    return int(np.interp(when, result["time"], result[f"v({name})"]) > vdd / 2)


def first_edge(result, name, vdd, edge="rise"):
    found = measure.crossings(result["time"], result[f"v({name})"], vdd / 2, edge)
    if found.size == 0:
        raise measure.MeasureError(f"{name} has no {edge} edge")
    return found[0]


def window(result, vdd, leading, lagging, pulse, delayed):
    """Sampling delay of one lock-window flag, and the phase at which the flag starts to be set:
    the delay less the time that the pulse of the leading input outlasts the lagging edge."""
    delay = first_edge(result, delayed, vdd) - first_edge(result, leading, vdd)
    outlasts = first_edge(result, pulse, vdd, "fall") - first_edge(result, lagging, vdd)
    return delay, delay - outlasts


def main():
    corner = spice.Corner.from_env()
    vdd = corner.vdd
    cpu = 0.0

    # first round: ring, pump current, offsets either side of lock, lock-window cases
    rail = spice.rail(corner, corner.workdir)
    jobs = [ring_job(corner, preset, rail) for preset in PRESETS] + [current_job(corner)]
    for preset in PRESETS:
        for sign, tag in ((-1, "lead"), (1, "lag")):
            jobs.append(loop_job(corner, f"{preset}_{tag}{SPAN * 1e12:.0f}", preset, sign * SPAN))
    for case, (offset, _) in WINDOW_CASES.items():
        stop = WINDOW_EDGE + max(offset, 0) + SAMPLE_WAIT + 20e-12
        jobs.append(loop_job(corner, f"window_{case}", "vmid", offset, release=False, stop=stop))
    print(f"pump: {len(jobs)} runs", file=sys.stderr)
    results = {job[1]: result for job, result in zip(jobs, spice.run_many(jobs))}
    cpu += sum(result.cpu_s for result in results.values())

    ring = {preset: ring_figures(results[f"ring_{preset}"], corner, preset) for preset in PRESETS}

    # pump current at VMID, reset trim
    sweep = results["current"]
    currents = sweep["i(vctrl)"]
    if currents.size != 6:
        raise measure.MeasureError(f"current sweep gave {currents.size} points, not 6")
    down = -currents[[0, 1, 2]]
    up = currents[[3, 4, 5]]
    pump_up, pump_down = up[1], down[1]
    if pump_up <= 0 or pump_down <= 0:
        raise measure.MeasureError("pump current has the wrong sign")
    mismatch = 100 * (up - down) / (0.5 * (up + down))

    # static phase error: secant from the two offsets, then a run at that estimate refines it
    leak_charge = {preset: ring[preset]["leak"] * PERIOD for preset in PRESETS}
    estimates = {}
    samples = {}
    for preset in PRESETS:
        samples[preset] = [(sign * SPAN, cycle_charge(results[f"{preset}_{tag}{SPAN * 1e12:.0f}"], corner))
                           for sign, tag in ((-1, "lead"), (1, "lag"))]
        estimates[preset] = lock_offset(samples[preset], leak_charge[preset])
    jobs = [loop_job(corner, f"{preset}_lock", preset, estimates[preset]) for preset in PRESETS]
    locked = {job[1]: result for job, result in zip(jobs, spice.run_many(jobs))}
    cpu += sum(result.cpu_s for result in locked.values())

    errors = {}
    spurs = {}
    ripples = {}
    for preset in PRESETS:
        result = locked[f"{preset}_lock"]
        samples[preset].append((estimates[preset], cycle_charge(result, corner)))
        errors[preset] = lock_offset(samples[preset], leak_charge[preset])
        ripples[preset] = ripple(result, corner, ring[preset]["capacitance"])
        spurs[preset] = measure.spur_dbc(ripples[preset], ring[preset]["kv"], REF_HZ)

    # lock window: both flags read after both sampling edges of the first cycle
    window_errors = 0
    for case, (offset, expected) in WINDOW_CASES.items():
        result = results[f"window_{case}"]
        when = WINDOW_EDGE + max(offset, 0) + SAMPLE_WAIT
        seen = (flag(result, "early", when, vdd), flag(result, "late", when, vdd))
        if seen != expected:
            window_errors += 1
            print(f"pump: window case {case} gave early, late = {seen}, expected {expected}", file=sys.stderr)
    for preset in PRESETS:
        for sign, tag in ((-1, "lead"), (1, "lag")):
            result = results[f"{preset}_{tag}{SPAN * 1e12:.0f}"]
            when = EDGE + max(sign * SPAN, 0) + SAMPLE_WAIT
            seen = (flag(result, "early", when, vdd), flag(result, "late", when, vdd))
            if seen != (0, 0):
                window_errors += 1
                print(f"pump: {preset} {tag} {SPAN * 1e12:.0f} ps gave early, late = {seen}", file=sys.stderr)
    late_delay, late_phase = window(results[f"vmid_lag{SPAN * 1e12:.0f}"], vdd, "ref", "fb", "up", "xpfd.refd")
    early_delay, early_phase = window(results[f"vmid_lead{SPAN * 1e12:.0f}"], vdd, "fb", "ref", "dn", "xpfd.fbd")

    for preset in PRESETS:
        print(f"phase_error_{preset}_ps = {errors[preset] * 1e12:.2f}")
    print(f"phase_error_ps = {measure.worst([abs(e) * 1e12 for e in errors.values()], 'max'):.2f}")
    for preset in PRESETS:
        print(f"spur_{preset}_dbc = {spurs[preset]:.2f}")
    print(f"spur_dbc = {measure.worst(spurs.values(), 'max'):.2f}")
    for preset in PRESETS:
        print(f"ripple_{preset}_uv = {ripples[preset] * 1e6:.2f}")
    for preset in PRESETS:
        print(f"kv_{preset}_ghz_per_v = {ring[preset]['kv'] / 1e9:.3f}")
    for preset in PRESETS:
        print(f"ring_leak_{preset}_na = {ring[preset]['leak'] * 1e9:.1f}")
    for preset in PRESETS:
        print(f"ring_cap_{preset}_ff = {ring[preset]['capacitance'] * 1e15:.1f}")
    print(f"window_early_ps = {early_delay * 1e12:.1f}")
    print(f"window_late_ps = {late_delay * 1e12:.1f}")
    print(f"window_early_phase_ps = {early_phase * 1e12:.1f}")
    print(f"window_late_phase_ps = {late_phase * 1e12:.1f}")
    print(f"window_errors = {window_errors}")
    print(f"pump_up_ua = {pump_up * 1e6:.2f}")
    print(f"pump_down_ua = {pump_down * 1e6:.2f}")
    print(f"pump_current_ua = {0.5 * (pump_up + pump_down) * 1e6:.2f}")
    print(f"pump_mismatch_pct = {mismatch[1]:.2f}")
    print(f"pump_mismatch_vlo_pct = {mismatch[0]:.2f}")
    print(f"pump_mismatch_vhi_pct = {mismatch[2]:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    spice.bench_main(main)
