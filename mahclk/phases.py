"""Output path in the 3.0 GHz mode: post-divider, phase generator and buffer tree."""

import sys

import numpy as np

from mahclk import measure, spice

INPUT_HZ = 6.0e9
INPUT_PERIOD = 1 / INPUT_HZ
SEEDS = range(1, 21)
SELECT = {2: (0, 0), 3: (0, 1), 4: (1, 0)}

RAMP = 30e-12
ENABLE_AT = 0.1e-9
SETTLED = 1.0e-9
STOP = 2.4e-9

# en held low after power-up, then low in two windows that fall at different points of the
# output cycle; each enabled stretch outlasts the stop latency by over a nanosecond, so the
# /2 periods between them are checked too
GATE_ENABLE_AT = 1.5e-9
GATE_WINDOWS = [(3.85e-9, 5.45e-9), (8.0e-9, 9.6e-9)]
GATE_STOP = 11.9e-9
RATIO_STOP = 3.5e-9

# two synchroniser edges, at most four more for the post-divider's last pulse, then the phase
# generator and buffers
STOP_LATENCY = 6 * INPUT_PERIOD + 0.2e-9
RUNT_FRACTION = 0.8

PHASES = ["phi1", "phi2", "phi1d", "phi2d"]
PAIRS = [("phi1", "phi2"), ("phi1d", "phi2d"), ("phi1", "phi2d"), ("phi1d", "phi2")]
BLOCKS = ["postdiv", "nonoverlap", "clkbuf"]
VECTORS = ["v(in)", "v(fout)"] + [f"v({name})" for name in PHASES] + [f"i(v{block})" for block in BLOCKS]

BODY = """
.subckt phases_inverter vdd vss in out
Np out in vdd vdd pmos_lvt l=20n nfin=4
Nn out in vss vss nmos_lvt l=20n nfin=4
.ends phases_inverter

* supplies, one a block
* every rail ramps up from zero, so the operating point is trivial and every latch powers up
* in the transient, as it would on the chip
vpostdiv vddpost 0 pwl(0 0 {ramp:.6g} {{vdd}})
vnonoverlap vddphase 0 pwl(0 0 {ramp:.6g} {{vdd}})
vclkbuf vddbuf 0 pwl(0 0 {ramp:.6g} {{vdd}})
vdrv vdrv 0 pwl(0 0 {ramp:.6g} {{vdd}})

* drivers
vclk clk 0 pulse(0 {{vdd}} 20p 12p 12p {high:.6g} {period:.6g})
xclk vdrv 0 clk in phases_inverter
ven enb 0 pwl({enable})
xen vdrv 0 enb en phases_inverter
vsel1 sel1b 0 {sel1b}
xsel1 vdrv 0 sel1b sel1 phases_inverter
vsel0 sel0b 0 {sel0b}
xsel0 vdrv 0 sel0b sel0 phases_inverter

* output path
xpost vddpost 0 in sel1 sel0 en fout postdiv
xphase vddphase 0 fout en ph1 ph2 ph1d ph2d nonoverlap
xbuf vddbuf 0 ph1 ph2 ph1d ph2d phi1 phi2 phi1d phi2d clkbuf

* wires and loads
cwin in 0 {{1f*wire}}
cwen en 0 {{0.15f*wire}}
cwfout fout 0 {{0.15f*wire}}
cwph1 ph1 0 {{0.15f*wire}}
cwph2 ph2 0 {{0.15f*wire}}
cwph1d ph1d 0 {{0.15f*wire}}
cwph2d ph2d 0 {{0.15f*wire}}
cwphi1 phi1 0 {{5f*wire}}
cwphi2 phi2 0 {{5f*wire}}
cwphi1d phi1d 0 {{5f*wire}}
cwphi2d phi2d 0 {{5f*wire}}
cload1 phi1 0 {{100f*cscale}}
cload2 phi2 0 {{100f*cscale}}
cload1d phi1d 0 {{100f*cscale}}
cload2d phi2d 0 {{100f*cscale}}
"""


def enable_pwl(enable_at, windows, vdd):
    """The driver inverts, so enb is low while en is high."""
    points = [(0, vdd), (enable_at, vdd), (enable_at + 20e-12, 0)]
    for low, high in windows:
        points += [(low, 0), (low + 20e-12, vdd), (high, vdd), (high + 20e-12, 0)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def make_deck(corner, name, ratio=2, enable_at=ENABLE_AT, windows=(), stop=STOP, seed=None):
    sel1, sel0 = SELECT[ratio]
    body = BODY.format(
        ramp=RAMP,
        high=INPUT_PERIOD / 2 - 12e-12,
        period=INPUT_PERIOD,
        enable=enable_pwl(enable_at, windows, corner.vdd),
        sel1b=0 if sel1 else corner.vdd,
        sel0b=0 if sel0 else corner.vdd,
    )
    text = spice.deck(f"phases {name}", corner, body, analysis=f"tran 1p {stop:.6g} 0 {spice.max_step(INPUT_PERIOD)}",
                      vectors=VECTORS, seed=seed)
    return (text, name, corner.workdir)


def least_gap(result, level, start, stop):
    gaps = []
    for first, second in PAIRS:
        gaps.extend(measure.nonoverlap_gaps(result["time"], result[f"v({first})"], result[f"v({second})"],
                                            level, start, stop))
    return min(gaps)


def whole_cycles(result, level, start, stop):
    """A window from the first to the last rising edge of fout inside start..stop."""
    edges = measure.crossings(result["time"], result["v(fout)"], level, "rise", start, stop)
    if edges.size < 3:
        raise measure.MeasureError("too few output cycles for a whole-cycle window")
    return edges[0], edges[-1]


def nominal_widths(result, level, start, stop):
    widths = {}
    for name in PHASES:
        pulses = measure.pulses(result["time"], result[f"v({name})"], level, start, stop)
        if len(pulses) < 3:
            raise measure.MeasureError(f"{name}: too few pulses in the nominal run")
        widths[name] = float(np.median(pulses[:, 1] - pulses[:, 0]))
    return widths


def edge_figures(result, vdd, start, stop):
    """Medians over one run's edges inside the window, in seconds. rise_NAME and fall_NAME are the
    20 to 80 % transition times of each phase into its load. skew_EDGE_phi1 is the delay of phi1d
    behind phi1 at half vdd on that edge, and skew_EDGE_phi2 the same for phi2d behind phi2. The
    falling delay is the one that bottom-plate sampling relies on. skew_pairs is the falling delay of
    the phi2 pair less that of the phi1 pair."""
    t = result["time"]
    figures = {}
    for name in PHASES:
        for edge in ("rise", "fall"):
            times = measure.transition_times(t, result[f"v({name})"], 0.2 * vdd, 0.8 * vdd, edge, start, stop)
            figures[f"{edge}_{name}"] = float(np.median(times))
    for name in ("phi1", "phi2"):
        for edge in ("fall", "rise"):
            delays = measure.edge_delays(t, result[f"v({name})"], result[f"v({name}d)"], vdd / 2, edge, start, stop)
            figures[f"skew_{edge}_{name}"] = float(np.median(delays))
    figures["skew_pairs"] = figures["skew_fall_phi2"] - figures["skew_fall_phi1"]
    return figures


def edge_spread(runs):
    """Slowest transition of any phase, and the least and greatest pair delays, over the edge_figures
    of several runs."""
    spread = {}
    for edge in ("rise", "fall"):
        spread[f"{edge}_max"] = measure.worst([run[f"{edge}_{name}"] for run in runs for name in PHASES], "max")
    for edge in ("fall", "rise"):
        delays = [run[f"skew_{edge}_{name}"] for run in runs for name in ("phi1", "phi2")]
        spread[f"skew_{edge}_min"] = measure.worst(delays, "min")
        spread[f"skew_{edge}_max"] = measure.worst(delays, "max")
    pairs = [run["skew_pairs"] for run in runs]
    spread["skew_pairs_min"] = measure.worst(pairs, "min")
    spread["skew_pairs_max"] = measure.worst(pairs, "max")
    return spread


def enabled_stretches(enable_at, windows, stop):
    starts = [enable_at] + [high for _, high in windows]
    ends = [low for low, _ in windows] + [stop]
    return [(start + STOP_LATENCY, end) for start, end in zip(starts, ends)]


def gate_violations(result, level, enable_at, windows, widths, stop):
    """Phases above level while en is low after the stop latency (power-up included), runt
    pulses once power-up has settled, and a phase that fails to come back after en rises."""
    t = result["time"]
    errors = 0
    for name in PHASES:
        v = result[f"v({name})"]
        for low, high in [(0.0, enable_at)] + list(windows):
            if measure.any_above(t, v, level, low + STOP_LATENCY, high):
                print(f"{name} high while en is low ({low * 1e9:.2f} to {high * 1e9:.2f} ns)", file=sys.stderr)
                errors += 1
            if len(measure.pulses(t, v, level, high, stop)) == 0:
                print(f"{name} does not return after {high * 1e9:.2f} ns", file=sys.stderr)
                errors += 1
        pulses = measure.pulses(t, v, level, STOP_LATENCY, stop)
        runts = pulses[(pulses[:, 1] - pulses[:, 0]) < RUNT_FRACTION * widths[name]]
        for rise, fall in runts:
            print(f"{name} runt of {(fall - rise) * 1e12:.1f} ps at {rise * 1e9:.3f} ns", file=sys.stderr)
        errors += len(runts)
    return errors


def ratio_errors(result, level, ratio, enable_at, windows, stop):
    """Output periods and high times that are not the selected ratio of input periods, inside
    the enabled stretches, and periods missing from them. The /4 output is high for two input
    periods, /2 and /3 for one."""
    t = result["time"]
    fout = result["v(fout)"]
    high_periods = 2 if ratio == 4 else 1
    errors = 0
    for start, end in enabled_stretches(enable_at, windows, stop):
        pulses = measure.pulses(t, fout, level, start, end)
        periods = np.diff(pulses[:, 0]) / INPUT_PERIOD
        highs = (pulses[:, 1] - pulses[:, 0]) / INPUT_PERIOD
        # one pulse can be cut by the ends of the stretch, and n pulses make n - 1 periods
        expected = int((end - start) / (ratio * INPUT_PERIOD)) - 2
        errors += int(np.sum(np.abs(periods - ratio) > 0.25))
        errors += int(np.sum(np.abs(highs - high_periods) > 0.25))
        errors += max(0, expected - periods.size)
    return errors


def main():
    corner = spice.Corner.from_env()
    level = corner.vdd / 2

    jobs = [make_deck(corner, "nominal")]
    jobs += [make_deck(corner, f"seed{seed}", seed=seed) for seed in SEEDS]
    jobs.append(make_deck(corner, "gate", enable_at=GATE_ENABLE_AT, windows=GATE_WINDOWS, stop=GATE_STOP))
    jobs += [make_deck(corner, f"ratio{ratio}", ratio=ratio, stop=RATIO_STOP) for ratio in (3, 4)]
    results = {result.name: result for result in spice.run_many(jobs)}

    nominal = results["nominal"]
    start, stop = whole_cycles(nominal, level, SETTLED, STOP)
    gap_nominal = least_gap(nominal, level, start, stop)
    powers = {block: measure.average_power(nominal["time"], nominal[f"i(v{block})"], corner.vdd, start, stop)
              for block in BLOCKS}

    gaps = []
    duties = []
    for seed in SEEDS:
        result = results[f"seed{seed}"]
        gaps.append(least_gap(result, level, SETTLED, STOP))
        duties.append(100 * measure.duty(result["time"], result["v(fout)"], level, SETTLED, STOP))
    worst_duty = max(duties, key=lambda d: abs(d - 50))

    widths = nominal_widths(nominal, level, SETTLED, STOP)
    gate = gate_violations(results["gate"], level, GATE_ENABLE_AT, GATE_WINDOWS, widths, GATE_STOP)
    ratios = sum(ratio_errors(results[f"ratio{ratio}"], level, ratio, ENABLE_AT, [], RATIO_STOP)
                 for ratio in (3, 4))
    ratios += ratio_errors(results["gate"], level, 2, GATE_ENABLE_AT, GATE_WINDOWS, GATE_STOP)

    # output edges, per phase from the nominal run and as a spread over the seeds
    # At tt the nominal pair delays come out up to 0.5 ps longer than with a tenth of the bench's
    # time step, and the transition times 0.1 ps longer.
    edges_nominal = edge_figures(nominal, corner.vdd, SETTLED, STOP)
    edges_seeds = [edge_figures(results[f"seed{seed}"], corner.vdd, SETTLED, STOP) for seed in SEEDS]
    spread = edge_spread(edges_seeds)

    cpu = sum(result.cpu_s for result in results.values())
    print(f"corner {corner.name}: {len(results)} runs, {cpu:.0f} s of ngspice CPU", file=sys.stderr)
    print(f"gap by seed (ps): {' '.join(f'{g * 1e12:.1f}' for g in gaps)}", file=sys.stderr)
    print(f"duty by seed (%): {' '.join(f'{d:.2f}' for d in duties)}", file=sys.stderr)
    print(f"power by block (mW): {' '.join(f'{block} {p * 1e3:.3f}' for block, p in powers.items())}",
          file=sys.stderr)
    print("falling delay phi1 to phi1d / phi2 to phi2d by seed (ps): "
          + " ".join(f"{run['skew_fall_phi1'] * 1e12:.1f}/{run['skew_fall_phi2'] * 1e12:.1f}" for run in edges_seeds),
          file=sys.stderr)
    print("slowest rise / fall of the four phases by seed (ps): "
          + " ".join(f"{max(run[f'rise_{name}'] for name in PHASES) * 1e12:.1f}/"
                     f"{max(run[f'fall_{name}'] for name in PHASES) * 1e12:.1f}" for run in edges_seeds),
          file=sys.stderr)

    print(f"gap_ps = {min(gaps) * 1e12:.2f}")
    print(f"gap_nominal_ps = {gap_nominal * 1e12:.2f}")
    print(f"duty_pct = {worst_duty:.3f}")
    print(f"gate_errors = {gate}")
    print(f"ratio_errors_post = {ratios}")
    print(f"output_power_mw = {sum(powers.values()) * 1e3:.4f}")
    for name, value in edges_nominal.items():
        print(f"{name}_nominal_ps = {value * 1e12:.2f}")
    for name, value in spread.items():
        print(f"{name}_ps = {value * 1e12:.2f}")


if __name__ == "__main__":
    spice.bench_main(main)
