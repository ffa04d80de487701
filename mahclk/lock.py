"""Closed-loop lock in the 3.0 GHz mode: the settling run and the ten-cycle transistor run."""

import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from mahclk import measure, png, spice
from mahclk.ring import measure_bands

REF_HZ = 250e6
REF_PERIOD = 1 / REF_HZ
SWALLOW = 8
M = 16 + SWALLOW
CURVE_SHARES = (0.2, 0.35, 0.5, 0.65, 0.8)

# loop constant: Icp*R1*Kv/(2*pi*M) is held at 8.9 MHz, so 8 + trim = 2*pi*M*8.9 MHz / (ILSB*R1*Kv)
CROSSOVER_SET_HZ = 8.9e6
LSB_TIMES_R1_PER_VDD = 8e-6 * 5e3 / 0.7

SETTLE_CYCLES = 100
REF_START = 0.5e-9
CLOSE_AT = 5e-9
INITIAL_ERROR = 1e-9
SETTLED_WINDOW = 80e-12
HELD_CYCLES = 64
TRANSISTOR_CYCLES = 10
SMALL_OFFSET = 40e-12
START_RUN = 9e-9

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
TOLERANCES = ".option chgtol=1e-17"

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


def band_search(corner):
    """The band the controller's search lands on: a binary search at VMID in which a frequency
    above the target sets the bit under test, then the nearer of the final code and its slower
    neighbour."""
    vmid = 0.5 * corner.vdd
    target = M * REF_HZ
    code = 0
    measured = {}
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        measured.update(measure_bands(corner, [trial], [vmid]))
        if measured[(trial, vmid)] > target:
            code = trial
    neighbours = [c for c in (code, code + 1) if c < 64 and (c, vmid) not in measured]
    if neighbours:
        measured.update(measure_bands(corner, neighbours, [vmid]))
    candidates = [c for c in (code, code + 1) if c < 64]
    return min(candidates, key=lambda c: abs(measured[(c, vmid)] - target))


def preset(corner):
    """Band, trim and the band's tuning curve as the controller would set them: the trim from
    the band's VLO to VHI gain."""
    vdd = corner.vdd
    band = band_search(corner)
    points = [share * vdd for share in CURVE_SHARES]
    curve = measure_bands(corner, [band], points)
    freqs = [curve[(band, v)] for v in points]
    gain = (freqs[3] - freqs[1]) / (0.3 * vdd)
    lsb_r1 = LSB_TIMES_R1_PER_VDD * vdd
    steps = 2 * np.pi * M * CROSSOVER_SET_HZ / (lsb_r1 * gain)
    trim = int(np.clip(np.round(steps) - 8, 0, 15))
    return band, trim, points, freqs, gain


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


def settling_deck(corner, band_points, band_freqs, trim, delay):
    vdd = corner.vdd
    f_vmid = band_freqs[2]

    # fb starts low and its first edge follows ref's, so the detector pairs each fb edge
    # with the ref edge before it and sees the intended error at closing
    closing_edge = REF_START + np.ceil((CLOSE_AT - REF_START) / REF_PERIOD) * REF_PERIOD
    phase0 = -(f_vmid / M) * (closing_edge + INITIAL_ERROR - delay)
    pwl = " ".join(f"v{i + 1}={v:.6g} f{i + 1}={f / 1e9:.6g}" for i, (v, f) in enumerate(zip(band_points, band_freqs)))
    body = f"""
.include {spice.SPICE / 'behavioural' / 'ringdiv.sp'}
{TOLERANCES}
{DRIVER}
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vrefsrc refsrc 0 pulse(0 {{vdd}} {REF_START - 10e-12:.6g} 20p 20p {0.5 * REF_PERIOD - 20e-12:.6g} {REF_PERIOD:.6g})
xrefdrv vdrv 0 refsrc ref lock_driver
vforcesrc forcesrc 0 pwl(0 {{vdd}} {CLOSE_AT:.6g} {{vdd}} {CLOSE_AT + 20e-12:.6g} 0)
xforcedrv vdrv 0 forcesrc force lock_driver
venablesrc enablesrc 0 pwl(0 0 {CLOSE_AT:.6g} 0 {CLOSE_AT + 20e-12:.6g} {{vdd}})
xenabledrv vdrv 0 enablesrc pump_en lock_driver
vpd pd 0 0
{static_bits(["vsel1", "vsel0"], 1, vdd)}
{static_bits(["trim3", "trim2", "trim1", "trim0"], trim, vdd)}

xpfd vdd 0 ref fb up upb dn dnb early late pfd
xcp vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 pump_en ibias vctrl cp
xlf vdd 0 vctrl force vpre lf
xbias vdd 0 pd ibias vstarve vpre vsel1 vsel0 bias
xring vdd 0 vctrl fb ring_ghz ringdiv_behavioural params: m={M} delay={delay:.6g} phase0={phase0:.6g} {pwl}

cw_ref ref 0 {{2f*wire}}
cw_fb fb 0 {{2f*wire}}
cw_vctrl vctrl 0 {{2f*wire}}
cw_ibias ibias 0 {{2f*wire}}
cw_vstarve vstarve 0 {{2f*wire}}
cw_vpre vpre 0 {{2f*wire}}
cw_up up 0 {{0.15f*wire}}
cw_upb upb 0 {{0.15f*wire}}
cw_dn dn 0 {{0.15f*wire}}
cw_dnb dnb 0 {{0.15f*wire}}
cw_early early 0 {{0.15f*wire}}
cw_late late 0 {{0.15f*wire}}

* both detector flops start reset, since their keepers leave the operating point undecided
.ic v(xpfd.upl)={{vdd}} v(xpfd.dnl)={{vdd}}
"""
    stop = CLOSE_AT + SETTLE_CYCLES * REF_PERIOD
    return spice.deck("mahclk settling run", corner, body,
                      analysis=f"tran 1p {stop:.6g} 0 5p",
                      vectors=["v(ref)", "v(fb)", "v(vctrl)", "v(ring_ghz)", "i(vdd)"])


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


def bias_point(corner, trim, vlock):
    """The bias block and the pump at their operating point, with the pump enabled and idle and
    vctrl at the locking voltage. The whole loop has no operating point of its own, and from
    zero the bias reference takes about 50 ns to settle, so the transistor runs start here."""
    vdd = corner.vdd
    body = f"""
vdd vdd 0 {{vdd}}
vpd pd 0 0
{static_bits(["vsel1", "vsel0"], 1, vdd)}
{static_bits(["trim3", "trim2", "trim1", "trim0"], trim, vdd)}
vpump_en pump_en 0 {{vdd}}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vvctrl vctrl 0 {vlock:.6g}
xcp vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 pump_en ibias vctrl cp
xbias vdd 0 pd ibias vstarve vpre vsel1 vsel0 bias
cw_ibias ibias 0 {{2f*wire}}
cw_vstarve vstarve 0 {{2f*wire}}
cw_vpre vpre 0 {{2f*wire}}
"""
    voltages = spice.run_op(spice.op_deck("mahclk bias and pump operating point", corner, body),
                            "lock_bias_point", corner.workdir)
    wanted = {name: value for name, value in voltages.items()
              if name.startswith(("xbias.", "xcp.")) or name in ("ibias", "vstarve", "vpre")}
    if "xbias.vp" not in wanted or "ibias" not in wanted:
        raise measure.MeasureError("the bias operating point lacks the reference mirror")
    return wanted


def transistor_body(corner, band, trim, vlock, ref_first, bias):
    vdd = corner.vdd
    ref_line = "vrefsrc refsrc 0 0"
    if ref_first is not None:
        ref_line = (f"vrefsrc refsrc 0 pulse(0 {{vdd}} {ref_first - 10e-12:.6g} 20p 20p "
                    f"{0.5 * REF_PERIOD - 20e-12:.6g} {REF_PERIOD:.6g})")
    enable = "0" if ref_first is None else "{vdd}"
    cnt = " ".join(f"cnt{i}" for i in reversed(range(12)))
    statics = [(["band5", "band4", "band3", "band2", "band1", "band0"], band),
               (["trim3", "trim2", "trim1", "trim0"], trim), (["s3", "s2", "s1", "s0"], SWALLOW),
               (["post1", "post0"], 0), (["vsel1", "vsel0"], 1)]
    # every node held high by a source starts high too: under uic a node without .ic starts at
    # zero, and a capacitor to vdd would carry the step onto its other plate
    high = ["vdd", "vdrv", "cnt_clr", "out_en"] + (["pump_en"] if ref_first is not None else [])
    for names, value in statics:
        high += [name for name, bit in zip(names, bits(value, len(names))) if bit]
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

xpll vdd 0 ref fb early late phi1 phi2 phi1d phi2d {cnt}
+ band5 band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 s3 s2 s1 s0 post1 post0
+ pump_en force vsel1 vsel0 cnt_en cnt_clr out_en pd pll

cl_phi1 phi1 0 100f
cl_phi2 phi2 0 100f
cl_phi1d phi1d 0 100f
cl_phi2d phi2d 0 100f
cl_fb fb 0 0.5f
cl_early early 0 0.5f
cl_late late 0 0.5f
{chr(10).join(f"cl_cnt{i} cnt{i} 0 0.5f" for i in range(12))}

* the run starts from these nodes with every other node at zero (uic), because the dynamic
* flops of the divider leave the operating point undecided; the ring starts by itself
.ic v(xpll.vctrl)={vlock:.6g} v(xpll.xlf.mid)={vlock:.6g}
.ic v(xpll.xpfd.upl)={{vdd}} v(xpll.xpfd.dnl)={{vdd}}
.ic {" ".join(f"v({name})={{vdd}}" for name in high)}
* the bias block and the pump start at their own operating point
{chr(10).join(f".ic v(xpll.{name})={value:.6g}" for name, value in sorted(bias.items()))}
"""


def first_reference_edge(run, vdd):
    """The dividers start from an arbitrary count, so the first fb period is short. ref is
    placed on the second fb edge and starts one period before it, still ahead of the first
    fb edge, so that the detector pairs the edges as it does in lock."""
    fb_edges = measure.crossings(run["time"], run["v(fb)"], 0.5 * vdd, "rise", start=0.3e-9)
    if fb_edges.size < 2:
        raise measure.MeasureError("fb did not run in the transistor loop")
    first = fb_edges[1] - SMALL_OFFSET - REF_PERIOD
    if first >= fb_edges[0]:
        raise measure.MeasureError("the first fb period is longer than a reference period")
    return first


TRANSISTOR_VECTORS = ["v(ref)", "v(fb)", "v(xpll.ring)", "v(xpll.vctrl)", "i(vdd)"]


def transistor_start(corner, band, trim, vlock, bias):
    """Run A: the whole loop with the pump off and no reference, to find fb's edges."""
    text = spice.deck("mahclk transistor loop, pump off", corner,
                      transistor_body(corner, band, trim, vlock, None, bias), include_top=True,
                      analysis=f"tran 1p {START_RUN:.6g} 0 5p uic", vectors=TRANSISTOR_VECTORS)
    return spice.run(text, "lock_transistor_a", corner.workdir)


def transistor_locked(corner, band, trim, vlock, bias, run_a):
    """Run B: the same start with ref placed on fb's edges, a small offset early, so that fb
    lags and the pump must correct upwards."""
    ref_first = first_reference_edge(run_a, corner.vdd)
    stop = ref_first + (TRANSISTOR_CYCLES + 1.6) * REF_PERIOD
    text = spice.deck("mahclk transistor loop, ten reference cycles", corner,
                      transistor_body(corner, band, trim, vlock, ref_first, bias), include_top=True,
                      analysis=f"tran 1p {stop:.6g} 0 5p uic", vectors=TRANSISTOR_VECTORS)
    return spice.run(text, "lock_transistor_b", corner.workdir)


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
    fb_edges = measure.crossings(time, run["v(fb)"], half, "rise")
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
    power = measure.average_power(time, run["i(vdd)"], vdd, start=ref_edges[0], stop=ref_edges[-1])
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
    }


def plot(settle, result, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    time_ns = result["time"] * 1e9
    top.plot(time_ns, result["v(vctrl)"], lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"settling run, {corner.name}: transistor pfd, cp, lf, bias; behavioural ring and divider")
    bottom.plot(settle["ref_edges"] * 1e9, settle["offsets"] * 1e12, ".", ms=2)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylim(-300, 1200)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    png.shrink(path)


def divider_delay(run, vdd):
    """Delay from the last ring edge before each fb edge, taken from the transistor run."""
    time = run["time"]
    ring_edges = measure.crossings(time, run["v(xpll.ring)"], 0.5 * vdd, "rise")
    if ring_edges.size == 0:
        raise measure.MeasureError("the ring did not run")
    fb_edges = measure.crossings(time, run["v(fb)"], 0.5 * vdd, "rise", start=ring_edges[0])
    delays = [fb - ring_edges[ring_edges < fb][-1] for fb in fb_edges]
    if not delays:
        raise measure.MeasureError("no fb edge after the ring started")
    return float(np.median(delays))


def main():
    corner = spice.Corner.from_env()
    vdd = corner.vdd
    band, trim, points, freqs, gain = preset(corner)
    vlock = locking_voltage(points, freqs)
    print(f"preset band {band}, trim {trim}, ring gain {gain / 1e9:.3f} GHz/V at {corner.name}", file=sys.stderr)
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"ring_gain_ghz_per_v = {gain / 1e9:.3f}")

    # the first transistor run gives fb's timing and the divider delay; then the settling run
    # and the ten-cycle run are independent and run side by side where the bench has two cores
    bias = bias_point(corner, trim, vlock)
    run_a = transistor_start(corner, band, trim, vlock, bias)
    delay = divider_delay(run_a, vdd)
    settle_text = settling_deck(corner, points, freqs, trim, delay)
    if spice.workers() >= 2:
        with ProcessPoolExecutor(max_workers=1) as pool:
            settling = pool.submit(spice.run, settle_text, "lock_settling", corner.workdir)
            run_b = transistor_locked(corner, band, trim, vlock, bias, run_a)
            settle_run = settling.result()
    else:
        settle_run = spice.run(settle_text, "lock_settling", corner.workdir)
        run_b = transistor_locked(corner, band, trim, vlock, bias, run_a)

    settle = settle_figures(settle_run, vdd)
    plot(settle, settle_run, corner, corner.workdir / "lock.png")
    print("run settling: transistor pfd cp lf bias, behavioural ring and dividers fitted to the ring bench at this corner")
    print(f"settling_divider_delay_ps = {delay * 1e12:.1f}")
    print(f"settling_settle_ns = {settle['settle_ns']:.1f}")
    print(f"settling_held_cycles = {settle['held_cycles']}")
    print(f"settling_final_error_ps = {settle['final_error_ps']:.2f}")
    print(f"settling_vctrl_v = {settle['vctrl_locked_v']:.4f}")
    print(f"settling_cpu_s = {settle_run.cpu_s:.1f}")

    figures = transistor_figures(run_b, vdd)
    print("run transistor: every block as transistors, ten reference cycles started in lock")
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

    locked = int(settle["settled"] == 1 and figures["count_errors"] == 0 and figures["right_sign"])
    print(f"locked = {locked}")

    if "--plot" in sys.argv:
        Path(sys.argv[sys.argv.index("--plot") + 1]).write_bytes((corner.workdir / "lock.png").read_bytes())


if __name__ == "__main__":
    spice.bench_main(main)
