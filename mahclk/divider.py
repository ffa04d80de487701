"""Feedback divider bench: every ratio at the ring's fastest setting, the calibration counter and the
divider delay."""

import sys

import numpy as np

from mahclk import blocks, measure, spice

SWALLOW_COUNTS = range(9)
VHI_SHARE = 0.65
INTERVALS = 2
RELEASE_S = 0.3e-9
PROBE_S = 6e-9
PROBE_SETTLE_S = 4e-9

# the probes' step is sized for a ring faster than any corner gives
FASTEST_GUESS_S = 100e-12

# counting window, fed from the ring through the prescaler at /2
CLEAR_S = 0.3e-9
WINDOW_START_S = 0.6e-9
WINDOW_S = 10e-9
READ_DELAY_S = 1e-9
TAIL_S = 1.5e-9
GUARD_S = 20e-12

# counter alone: wrap through every bit from a preset, then a hold with the clock stopped
WRAP_PRESET = 4088
WRAP_PULSES = 12
WRAP_PERIOD_S = 250e-12
HOLD_PRESET = 0xA5A
HOLD_S = 1e-6
BITS = 12


def inverter_input(net, source):
    """A block input driven through one inverter on the driver supply, from an ideal source."""
    return (f"v{net}_in {net}_in 0 {source}\n"
            f"N{net}_p {net} {net}_in vddin vddin pmos_lvt l=20n nfin=2 $ input driver\n"
            f"N{net}_n {net} {net}_in 0 0 nmos_lvt l=20n nfin=2 $ input driver\n")


def static_input(net, high):
    return inverter_input(net, "0" if high else "{vdd}")


def step_input(net, times, start_high):
    """Input that starts at one level and toggles at each of times, with 10 ps source edges."""
    level = 0 if start_high else 1
    points = [(0, level)]
    for time in times:
        points += [(time, level), (time + 10e-12, 1 - level)]
        level = 1 - level
    return inverter_input(net, "pwl(" + " ".join(f"{time:.6g} {{{value}*vdd}}" for time, value in points) + ")")


def ring_section(setting):
    """Ring at band 0 with vctrl and vtrack held by sources. Every run starts from zero (uic),
    because the divider's dynamic flops leave the operating point undecided, with one stage low
    and the footer's ground at its running level (setting: vctrl, vtrack, ground)."""
    vctrl, vtrack, ground = setting
    return f"""
vddring vddring 0 {{vdd}}
vddin vddin 0 {{vdd}}
.option chgtol=1e-17

* ring at band 0
vctrl vctrl 0 {vctrl:.6g}
vtrack vtrack 0 {vtrack:.6g}
cw_vctrl vctrl 0 {{2f*wire}}
cw_vtrack vtrack 0 {{2f*wire}}
vband5 band5 0 0
vband4 band4 0 0
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
xring vddring 0 vctrl vtrack band5 band4 band3 band2 band1 band0 ring ringb ring
cw_ring ring 0 {{1f*wire}}
cw_ringb ringb 0 {{1f*wire}}
Npostp postin ring vddring vddring pmos_lvt l=20n nfin=2 $ post-divider input gate
Npostn postin ring 0 0 nmos_lvt l=20n nfin=2 $ post-divider input gate
cw_postin postin 0 {{0.15f*wire}}
.ic v(xring.s1)=0 v(xring.vgnd)={ground:.5f}
"""


def ratio_body(swallow, setting):
    bits = "".join(static_input(f"s{bit}", (swallow >> bit) & 1) for bit in range(4))
    return ring_section(setting) + f"""
* divider on its own supply
vdd vdd 0 {{vdd}}
xpre vdd 0 ring mc pre prescaler
xswallow vdd 0 pre fb s3 s2 s1 s0 mc swallow
xprog vdd 0 pre rst fb progcnt
cw_pre pre 0 {{1f*wire}}
cw_fb fb 0 {{2f*wire}}
cw_mc mc 0 {{0.15f*wire}}

* calibration counter clock input, detector and controller fb inputs
cload_cal pre 0 {{0.3f*wire}}
cload_fb fb 0 {{0.8f*wire}}

* swallow count and power-down release
{bits}{step_input("rst", [RELEASE_S], True)}"""


def count_body(setting):
    en_fall = WINDOW_START_S + WINDOW_S
    outputs = " ".join(f"q{bit}" for bit in reversed(range(BITS)))
    loads = "".join(f"cw_q{bit} q{bit} 0 {{0.15f*wire}}\n" for bit in range(BITS))
    return ring_section(setting) + f"""
* prescaler held at /2, counter on the divider supply
vdd vdd 0 {{vdd}}
xpre vdd 0 ring mc pre prescaler
xcal vdd 0 pre en clr {outputs} calcnt
cw_pre pre 0 {{1f*wire}}
cw_mc mc 0 {{0.15f*wire}}

* swallow and program counter clock inputs
cload_counters pre 0 {{0.5f*wire}}
{loads}
{static_input("mc", 0)}{step_input("clr", [CLEAR_S], True)}{step_input("en", [WINDOW_START_S, en_fall], False)}"""


def probe_body(setting):
    return ring_section(setting) + f"""
* prescaler held at /2
vdd vdd 0 {{vdd}}
xpre vdd 0 ring mc pre prescaler
cw_pre pre 0 {{1f*wire}}
cw_mc mc 0 {{0.15f*wire}}
cload_counters pre 0 {{0.8f*wire}}
{static_input("mc", 0)}"""


def preset(word):
    """Initial conditions that put the counter at word with pre, en and clr low."""
    lines = [".ic v(xcal.preb)={vdd} v(xcal.lat)=0 v(xcal.latb)={vdd} v(xcal.gck)=0 v(xcal.clrb)={vdd}"]
    clock = 0
    for bit in range(BITS):
        value = (word >> bit) & 1
        if clock:
            master, master_bar = 1 - value, value
        else:
            master, master_bar = value, 1 - value
        levels = {"s": 1 - value, "m": master, "mb": master_bar, "cb": 1 - clock, "ci": clock}
        lines.append(".ic " + " ".join(f"v(xcal.xbit{bit}.{node})={{{level}*vdd}}" for node, level in levels.items()))
        clock = value
    lines.append(".ic " + " ".join(f"v(q{bit})={{{(word >> bit) & 1}*vdd}}" for bit in range(BITS)))
    return "\n".join(lines) + "\n"


def counter_body(word, pulses):
    """Counter alone from a preset, en high for a train of pulses on pre (none for a hold)."""
    outputs = " ".join(f"q{bit}" for bit in reversed(range(BITS)))
    loads = "".join(f"cw_q{bit} q{bit} 0 {{0.15f*wire}}\n" for bit in range(BITS))
    if pulses:
        start = 0.5e-9
        clock = (f"pulse(0 {{vdd}} {start:.6g} 20p 20p {WRAP_PERIOD_S / 2 - 20e-12:.6g} "
                 f"{WRAP_PERIOD_S:.6g} {pulses})")
        enable = step_input("en", [0.2e-9, start + (pulses + 0.5) * WRAP_PERIOD_S], False)
    else:
        clock = "0"
        enable = static_input("en", 0)
    return f"""
vdd vdd 0 {{vdd}}
vddin vddin 0 {{vdd}}
xcal vdd 0 pre en clr {outputs} calcnt
cw_pre pre 0 {{1f*wire}}
{loads}
* pre through two inverters, as from the prescaler
vpre_in pre_in 0 {clock}
Npre1p pre_mid pre_in vddin vddin pmos_lvt l=20n nfin=2 $ input driver
Npre1n pre_mid pre_in 0 0 nmos_lvt l=20n nfin=2 $ input driver
Npre2p pre pre_mid vddin vddin pmos_lvt l=20n nfin=4 $ prescaler output strength
Npre2n pre pre_mid 0 0 nmos_lvt l=20n nfin=4 $ prescaler output strength
cw_pre_mid pre_mid 0 {{0.15f*wire}}
{static_input("clr", 0)}{enable}{preset(word)}"""


def stop_time(seconds):
    """Whole tens of picoseconds, since a stop time off the step grid can end a run in a step too small."""
    return f"{np.ceil(seconds / 10e-12) * 10:.0f}p"


def ratio_length(swallow, freq):
    """Run length for the fb edges that bound the judged intervals, the first one a whole count
    after the release."""
    return RELEASE_S + (INTERVALS + 1.15) * (16 + swallow) / freq + 0.2e-9


class RatioRun:
    def __init__(self, swallow, share, freq, setting=None):
        self.swallow = swallow
        self.share = share
        self.freq = freq
        self.setting = setting
        self.result = None

    def name(self):
        return f"s{self.swallow}_{'rail' if self.share == 1.0 else 'vhi'}"

    def deck(self, corner):
        stop = ratio_length(self.swallow, self.freq)
        title = f"divider ratio, swallow {self.swallow}, vctrl {self.share:.2f} vdd"
        return spice.deck(title, corner, ratio_body(self.swallow, self.setting),
                          analysis=f"tran 1p {stop_time(stop)} 0 {spice.max_step(1 / self.freq)} uic",
                          vectors=["v(ring)", "v(pre)", "v(fb)", "v(xpre.q1)", "i(vdd)"])

    def frames(self, vdd):
        """The ring edges, and after the release every fb rising edge with the ring edge that launched it."""
        r = self.result
        level = vdd / 2
        ring = measure.crossings(r["time"], r["v(ring)"], level, "rise")
        fb = measure.crossings(r["time"], r["v(fb)"], level, "rise", start=RELEASE_S)
        if fb.size == 0:
            return ring, fb, fb
        pre = measure.latest_before(measure.crossings(r["time"], r["v(pre)"], level, "rise"), fb)
        flop = measure.latest_before(measure.crossings(r["time"], r["v(xpre.q1)"], level, "rise"), pre)
        launch = measure.latest_before(ring, flop)
        return ring, fb, launch


def simulate_ratios(corner, runs):
    jobs = [(run.deck(corner), run.name(), corner.workdir / "runs") for run in runs]
    for run, result in zip(runs, spice.run_many(jobs)):
        run.result = result


def ratio_errors(run, vdd):
    ring, fb, launch = run.frames(vdd)
    counts = measure.cycles_between(ring, launch[:INTERVALS + 1]) if launch.size >= 2 else np.array([], int)
    wrong = int(np.sum(counts != 16 + run.swallow))
    missing = INTERVALS - counts.size
    print(f"divider: {run.name()} counts {counts.tolist()}", file=sys.stderr)
    return wrong + missing


def count_window(corner, result):
    """Miscount of the window against the pre pulses that rose while en was high, and bits that
    moved while pre ran on with en low."""
    level = corner.vdd / 2
    t = result["time"]
    en_rise = measure.crossings(t, result["v(en)"], level, "rise", start=CLEAR_S)
    en_fall = measure.crossings(t, result["v(en)"], level, "fall", start=CLEAR_S)
    if en_rise.size != 1 or en_fall.size != 1:
        raise measure.MeasureError("en did not rise and fall once")
    pre = measure.crossings(t, result["v(pre)"], level, "rise")
    expected = int(np.sum((pre > en_rise[0]) & (pre < en_fall[0])))

    # a pre edge close to an en edge may fall either side of the latch
    shifts = []
    for edge, sign in ((en_rise[0], 1), (en_fall[0], -1)):
        near = pre[np.abs(pre - edge) < GUARD_S]
        shifts.append({0} | {sign if time < edge else -sign for time in near})
    accepted = {expected + first + second for first in shifts[0] for second in shifts[1]}
    read_at = en_fall[0] + READ_DELAY_S
    read = read_counter(result, level, read_at)
    last = read_counter(result, level, t[-1])
    print(f"divider: window counted {read}, pre pulses {expected}, accepted {sorted(accepted)}, "
          f"after {1e9 * (t[-1] - read_at):.1f} ns {last}", file=sys.stderr)
    return min(abs(read - value) for value in accepted), bin(read ^ last).count("1")


def counter_runs(corner):
    wrap_stop = 0.5e-9 + (WRAP_PULSES + 1) * WRAP_PERIOD_S + READ_DELAY_S
    wrap = spice.deck("calibration counter wrap", corner, counter_body(WRAP_PRESET, WRAP_PULSES),
                      analysis=f"tran 1p {stop_time(wrap_stop)} 0 {spice.max_step(WRAP_PERIOD_S)} uic",
                      vectors=[f"v(q{bit})" for bit in range(BITS)])

    # nothing switches during the hold, so the step may grow to a nanosecond
    hold = spice.deck("calibration counter hold", corner, counter_body(HOLD_PRESET, 0),
                      analysis=f"tran 1p {stop_time(HOLD_S + 0.5e-9)} 0 1n uic",
                      vectors=[f"v(q{bit})" for bit in range(BITS)])
    return [(wrap, "counter_wrap", corner.workdir / "runs"), (hold, "counter_hold", corner.workdir / "runs")]


def read_counter(result, level, at):
    return measure.sample_word(result["time"], [result[f"v(q{bit})"] for bit in reversed(range(BITS))], level, at)


def counter_figures(corner, wrap, hold):
    level = corner.vdd / 2
    start = read_counter(wrap, level, 0.4e-9)
    if start != WRAP_PRESET:
        raise measure.MeasureError(f"counter preset read {start}, not {WRAP_PRESET}")
    wrapped = read_counter(wrap, level, wrap["time"][-1])
    expected = (WRAP_PRESET + WRAP_PULSES) % (1 << BITS)

    t = hold["time"]
    held = read_counter(hold, level, 0.5e-9)
    if held != HOLD_PRESET:
        raise measure.MeasureError(f"counter preset read {held}, not {HOLD_PRESET}")
    # a bit has moved once it leaves the outer fifth of the supply on its side
    moved = 0
    for bit in range(BITS):
        wave = hold[f"v(q{bit})"][t >= 0.5e-9]
        if (HOLD_PRESET >> bit) & 1:
            moved += int(np.any(wave < 0.8 * corner.vdd))
        else:
            moved += int(np.any(wave > 0.2 * corner.vdd))
    print(f"divider: wrap from {WRAP_PRESET} by {WRAP_PULSES} read {wrapped}, hold moved {moved} bits "
          f"in {1e6 * HOLD_S:.1f} us", file=sys.stderr)
    return abs(wrapped - expected), moved


def ring_frequency(result, vdd, start):
    edges = measure.crossings(result["time"], result["v(ring)"], vdd / 2, "rise", start=start)
    if edges.size < 4:
        raise measure.MeasureError("the ring did not start")
    return (edges.size - 1) / (edges[-1] - edges[0])


def main():
    corner = spice.Corner.from_env()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    folder = corner.workdir / "runs"
    shares = (VHI_SHARE, 1.0)

    # vtrack at the tracker's preset for VHI, and at the rail with vctrl for the fastest setting
    vtpre = blocks.presets(corner)["vtpre"]
    held = {VHI_SHARE: (VHI_SHARE * corner.vdd, vtpre), 1.0: (corner.vdd, corner.vdd)}

    # ring frequency and the footer's running ground at both settings, which size and start every run
    probes = [(spice.deck(f"divider probe, vctrl {share:.2f} vdd", corner, probe_body((*held[share], 0.0)),
                          analysis=f"tran 1p {stop_time(PROBE_S)} 0 {spice.max_step(FASTEST_GUESS_S)} uic",
                          vectors=["v(ring)", "v(xring.vgnd)"]),
               f"probe_{'rail' if share == 1.0 else 'vhi'}", folder) for share in shares]
    probe_results = spice.run_many(probes)
    freqs = {share: ring_frequency(result, corner.vdd, PROBE_SETTLE_S) for share, result in zip(shares, probe_results)}
    settings = {share: (*held[share], float(result["v(xring.vgnd)"][-1]))
                for share, result in zip(shares, probe_results)}

    # every ratio, the counting window and the counter alone
    runs = [RatioRun(swallow, share, freqs[share] / 1.03, settings[share])
            for share in shares for swallow in SWALLOW_COUNTS]
    window = spice.deck("calibration counter window", corner, count_body(settings[VHI_SHARE]),
                        analysis=f"tran 1p {stop_time(WINDOW_START_S + WINDOW_S + READ_DELAY_S + TAIL_S)} 0 "
                                 f"{spice.max_step(1 / freqs[VHI_SHARE])} uic",
                        vectors=["v(pre)", "v(en)"] + [f"v(q{bit})" for bit in range(BITS)])
    jobs = [(run.deck(corner), run.name(), folder) for run in runs]
    jobs += [(window, "counter_window", folder)] + counter_runs(corner)
    results = spice.run_many(jobs)
    for run, result in zip(runs, results):
        run.result = result
    window_result, wrap_result, hold_result = results[len(runs):]

    # a run that ran short of fb edges is repeated once at the frequency it showed
    cpu = sum(result.cpu_s for result in probe_results + results)
    short = [run for run in runs if run.frames(corner.vdd)[2].size < INTERVALS + 1]
    if short:
        for run in short:
            run.freq = ring_frequency(run.result, corner.vdd, RELEASE_S) / 1.2
        print(f"divider: {len(short)} runs repeated longer", file=sys.stderr)
        simulate_ratios(corner, short)
        cpu += sum(run.result.cpu_s for run in short)

    errors = {share: sum(ratio_errors(run, corner.vdd) for run in runs if run.share == share) for share in shares}

    # delay from the launching ring edge to fb, every judged frame at VHI
    delays = []
    for run in runs:
        if run.share == VHI_SHARE:
            _, fb, launch = run.frames(corner.vdd)
            delays += list((fb - launch)[:INTERVALS + 1])
    if not delays:
        raise measure.MeasureError("no fb edge to time")

    # divider supply over the judged frames of the longest ratio at VHI
    longest = next(run for run in runs if run.share == VHI_SHARE and run.swallow == max(SWALLOW_COUNTS))
    _, fb, _ = longest.frames(corner.vdd)
    if fb.size < INTERVALS + 1:
        raise measure.MeasureError("too few fb edges for the power")
    power = measure.average_power(longest.result["time"], longest.result["i(vdd)"], corner.vdd, fb[0], fb[INTERVALS])

    window_errors, window_moved = count_window(corner, window_result)
    wrap_errors, hold_moved = counter_figures(corner, wrap_result, hold_result)

    print(f"divider: {len(probe_results) + len(results) + len(short)} runs, cpu {cpu:.0f} s", file=sys.stderr)

    values = {
        "ratio_errors": errors[VHI_SHARE],
        "ratio_errors_rail": errors[1.0],
        "count_errors": window_errors + wrap_errors,
        "count_hold_errors": window_moved + hold_moved,
        "divider_delay_ps": 1e12 * float(np.mean(delays)),
        "divider_power_uw": 1e6 * power,
        "ring_vhi_ghz": freqs[VHI_SHARE] / 1e9,
        "ring_rail_ghz": freqs[1.0] / 1e9,
    }
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    spice.bench_main(main)
