"""Feedback divider bench: every ratio at the ring's fastest setting, the calibration counter and the
divider delay."""

import sys

import numpy as np

from mahclk import blocks, measure, spice

# the two settings: vctrl at the VHI preset, and vctrl and vtrack at vdd
VHI_SHARE = 0.65
INTERVALS = 2
RELEASE_S = 0.3e-9

# every swallow count in turn in one deck a ring setting, INTERVALS frames each, so that the ring
# and prescaler start once. S = 8 comes first, right after the release, where a swallow counter
# that kept its count through the reset once miscounted.
SWALLOW_ORDER = (8, 7, 6, 5, 4, 3, 2, 1, 0)

# the first fb fall comes one to six ring cycles after the release (up to a prescaler cycle and
# the divider delay); S moves on halfway through the last frame of each count, and a reload
# closer than the guard to a change cannot be judged
FIRST_FALL_CYCLES = 3
CHANGE_GUARD_CYCLES = 2

# run length past the judged frames: a prescaler cycle before the first counted edge, 1 % on the
# probed period, and the divider delay with room for the slow corner
LEAD_CYCLES = 4
PERIOD_MARGIN = 1.01
DELAY_BOUND_S = 0.2e-9

# probe length, settle and a ring period shorter than any corner gives, at VHI and at the rail;
# the footer's ground settles within 4 ns at VHI (ss_hot) and 1 ns at the rail
PROBES = {VHI_SHARE: (6e-9, 4e-9, 80e-12), 1.0: (2.5e-9, 1.5e-9, 25e-12)}

# the kit's devices can stop a run with a time step too small; such a run is repeated once with
# the tighter charge tolerance, which doubles a run's CPU and so is kept off the first try
TOLERANCE = ".option chgtol=1e-17"

# counting window, fed from the ring through the prescaler at /2
CLEAR_S = 0.3e-9
WINDOW_START_S = 0.6e-9
WINDOW_S = 10e-9
READ_DELAY_S = 0.3e-9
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


def ring_section(setting, rail):
    """Ring at band 0 with vctrl and vtrack held by sources and its rail fed at the regulated level
    rail. Every run starts from zero (uic), because the divider's dynamic flops leave the operating
    point undecided. The ring starts one edge away from running, stages 1 and 3 at the footer's
    ground and stage 2 at the rail, so that it runs at its settled period from the first cycles
    (setting: vctrl, vtrack, ground). Where the setting also gives the mean levels of tap3 and
    lvlin, the level shifter's coupling capacitor starts charged to their difference and the output
    toggles from the first cycle; otherwise lvlin starts at mid-supply and settles within a few
    tenths of a nanosecond."""
    vctrl, vtrack, ground, *shifter = setting
    if shifter:
        tap3, lvlin = shifter
        shifter_start = f"v(xring.tap3)={tap3:.5f} v(xring.lvlin)={lvlin:.5f}"
    else:
        shifter_start = "v(xring.lvlin)={vdd/2}"
    return f"""
vddring vddring 0 {{vdd}}
vreg vreg 0 {rail:.6g}
vddin vddin 0 {{vdd}}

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
xring vddring 0 vreg vctrl vtrack band5 band4 band3 band2 band1 band0 ring ringb ring
cw_ring ring 0 {{1f*wire}}
cw_ringb ringb 0 {{1f*wire}}
Npostp postin ring vddring vddring pmos_lvt l=20n nfin=2 $ post-divider input gate
Npostn postin ring 0 0 nmos_lvt l=20n nfin=2 $ post-divider input gate
cw_postin postin 0 {{0.15f*wire}}
.ic v(xring.s1)={ground:.5f} v(xring.s2)={rail:.5f} v(xring.s3)={ground:.5f} v(xring.vgnd)={ground:.5f}
.ic {shifter_start} v(xring.lvl)={{vdd/2}}
"""


def swallow_inputs(order, changes):
    """The swallow count bits, each from its level in order[0] and toggled at every change where
    the next count differs in that bit."""
    lines = ""
    for bit in range(4):
        levels = [(swallow >> bit) & 1 for swallow in order]
        times = [time for time, before, after in zip(changes, levels, levels[1:]) if before != after]
        lines += step_input(f"s{bit}", times, levels[0]) if times else static_input(f"s{bit}", levels[0])
    return lines


def ratio_body(order, changes, setting, rail):
    bits = swallow_inputs(order, changes)
    return ring_section(setting, rail) + f"""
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


def count_body(setting, rail):
    en_fall = WINDOW_START_S + WINDOW_S
    outputs = " ".join(f"q{bit}" for bit in reversed(range(BITS)))
    loads = "".join(f"cw_q{bit} q{bit} 0 {{0.15f*wire}}\n" for bit in range(BITS))
    return ring_section(setting, rail) + f"""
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


def probe_body(setting, rail):
    return ring_section(setting, rail) + f"""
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


def ratio_length(order, freq):
    """Run length up to the fb fall that closes the last judged frame. The first count starts at the
    first pre edge after the release, which the program counter held at its end of count (fb high)."""
    cycles = LEAD_CYCLES + INTERVALS * sum(16 + swallow for swallow in order) * PERIOD_MARGIN
    return RELEASE_S + cycles / freq + DELAY_BOUND_S


def schedule(order, freq):
    """Times at which the swallow count moves on to the next of order, halfway through the last
    frame of each count as the probed frequency predicts it."""
    changes = []
    cycles = FIRST_FALL_CYCLES
    for swallow in order[:-1]:
        cycles += INTERVALS * (16 + swallow)
        changes.append(RELEASE_S + (cycles - (16 + swallow) / 2) / freq)
    return changes


class RatioRun:
    def __init__(self, order, share, freq, setting=None, rail=None):
        self.order = tuple(order)
        self.share = share
        self.freq = freq
        self.setting = setting
        self.rail = rail
        self.stretch = 1.0
        self.result = None

    def name(self):
        setting = "rail" if self.share == 1.0 else "vhi"
        name = f"s{self.order[0]}_{setting}" if len(self.order) == 1 else f"ratios_{setting}"
        return name if self.stretch == 1.0 else f"{name}_longer"

    def deck(self, corner):
        stop = ratio_length(self.order, self.freq) * self.stretch
        title = f"divider ratios, swallow {' '.join(map(str, self.order))}, vctrl {'at vdd' if self.share == 1.0 else 'at VHI'}"
        return spice.deck(title, corner, ratio_body(self.order, schedule(self.order, self.freq), self.setting, self.rail),
                          analysis=f"tran 1p {stop_time(stop)} 0 {spice.max_step(1 / self.freq)} uic",
                          vectors=["v(ring)", "v(pre)", "v(fb)", "v(xpre.q1)", "i(vdd)"])

    def frames(self, vdd, edge):
        """The ring edges, and after the release every fb edge of one direction (rise or fall)
        with the pre edge and the ring edge that launched it."""
        r = self.result
        level = vdd / 2
        ring = measure.crossings(r["time"], r["v(ring)"], level, "rise")
        fb = measure.crossings(r["time"], r["v(fb)"], level, edge, start=RELEASE_S)
        if fb.size == 0:
            return ring, fb, fb, fb
        pre = measure.latest_before(measure.crossings(r["time"], r["v(pre)"], level, "rise"), fb)
        flop = measure.latest_before(measure.crossings(r["time"], r["v(xpre.q1)"], level, "rise"), pre)
        launch = measure.latest_before(ring, flop)
        return ring, fb, pre, launch

    def falls_needed(self):
        return INTERVALS * len(self.order) + 1

    def short(self, vdd):
        return self.frames(vdd, "fall")[1].size < self.falls_needed()

    def swallow_at(self, times):
        """The scheduled swallow count at each reload time. A reload within the guard of a change
        could load either count, so it cannot be judged."""
        changes = np.array(schedule(self.order, self.freq))
        times = np.atleast_1d(np.asarray(times, dtype=float))
        if changes.size and times.size:
            nearest = np.min(np.abs(times[:, None] - changes[None, :]), axis=1)
            if np.any(nearest < CHANGE_GUARD_CYCLES / self.freq):
                raise measure.MeasureError(f"{self.name()}: a swallow count change lies within "
                                           f"{CHANGE_GUARD_CYCLES} ring cycles of a reload")
        return np.array(self.order)[np.searchsorted(changes, times)]

    def judged(self, vdd):
        """Judged frames as (swallow count loaded, ring cycles counted, edge) tuples, and the fb
        rises inside them with their launching ring edges. A fall frame runs from one fb fall to
        the next, with the count loaded at the pre edge that launched the first; the falls start
        with the first after the release, whose frame is the first whole count from the reset. A
        rise frame, from the rise before one fall to the rise before the next, is judged where the
        counts either side of its first rise load the same S, because the fb pulse is one pre
        cycle of the count that ends, two ring cycles long or three at S = 8."""
        ring, falls, reloads, fall_launch = self.frames(vdd, "fall")
        needed = self.falls_needed()
        falls, reloads, fall_launch = falls[:needed], reloads[:needed], fall_launch[:needed]
        loaded = self.swallow_at(reloads)
        frames = []
        if falls.size >= 2:
            counts = measure.cycles_between(ring, fall_launch)
            frames += [(int(swallow), int(count), "fall") for swallow, count in zip(loaded, counts)]

        _, rises, _, rise_launch = self.frames(vdd, "rise")
        inside = (rises > falls[0]) & (rises < falls[-1]) if falls.size else np.zeros(rises.size, bool)
        rises, rise_launch = rises[inside], rise_launch[inside]
        # the fall each rise comes before
        following = np.searchsorted(falls, rises)
        for first in range(rises.size - 1):
            index = following[first]
            if following[first + 1] == index + 1 and loaded[index - 1] == loaded[index]:
                count = measure.cycles_between(ring, rise_launch[first:first + 2])[0]
                frames.append((int(loaded[index]), int(count), "rise"))
        return frames, falls, rises, rise_launch


def tolerant(text):
    return spice.with_option(text, TOLERANCE)


def run_job(job):
    """One deck, and once more with the tighter charge tolerance if it stopped with a time step
    too small. The CPU of the stopped try is kept in the result."""
    text, name, folder = job
    return spice.run_or_repeat(text, name, folder, TOLERANCE, "divider")


def run_all(jobs):
    return spice.run_each(run_job, jobs)


def simulate_ratios(corner, runs):
    jobs = [(run.deck(corner), run.name(), corner.workdir / "runs") for run in runs]
    for run, result in zip(runs, run_all(jobs)):
        run.result = result


def ratio_errors(run, vdd):
    """Judged frames that miscount 16 + S ring cycles, and frames missing: INTERVALS between fb
    falls and one fewer between rises for every swallow count of the run."""
    frames, _, _, _ = run.judged(vdd)
    wrong = sum(count != 16 + swallow for swallow, count, _ in frames)
    missing = 0
    for swallow in run.order:
        falls = [count for loaded, count, edge in frames if loaded == swallow and edge == "fall"]
        rises = [count for loaded, count, edge in frames if loaded == swallow and edge == "rise"]
        missing += max(0, INTERVALS - len(falls)) + max(0, INTERVALS - 1 - len(rises))
        print(f"divider: {run.name()} S = {swallow} counts {falls} between fb falls, {rises} between rises",
              file=sys.stderr)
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


def shifter_levels(result, start):
    """Mean levels of tap3 and lvlin from start to the end of a probe."""
    t = result["time"]
    return tuple(measure.charge(t, result[name], start, t[-1]) / (t[-1] - start)
                 for name in ("v(xring.tap3)", "v(xring.lvlin)"))


def main():
    corner = spice.Corner.from_env()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    folder = corner.workdir / "runs"
    shares = (VHI_SHARE, 1.0)

    # vtrack at the tracker's preset for VHI, and at the rail with vctrl for the fastest setting
    taps = blocks.presets(corner)
    vtpre = taps["vtpre"]
    rail = spice.rail(corner, corner.workdir / "blocks")
    held = {VHI_SHARE: (taps["vhi"], vtpre), 1.0: (corner.vdd, corner.vdd)}

    # ring frequency and the footer's running ground at both settings, which size and start every run
    probes = []
    for share in shares:
        length, _, fastest = PROBES[share]
        probes.append((spice.deck(f"divider probe, vctrl {'at vdd' if share == 1.0 else 'at VHI'}", corner, probe_body((*held[share], 0.0), rail),
                                  analysis=f"tran 1p {stop_time(length)} 0 {spice.max_step(fastest)} uic",
                                  vectors=["v(ring)", "v(xring.vgnd)", "v(xring.tap3)", "v(xring.lvlin)"]),
                       f"probe_{'rail' if share == 1.0 else 'vhi'}", folder))
    probe_results = run_all(probes)
    freqs = {share: ring_frequency(result, corner.vdd, PROBES[share][1]) for share, result in zip(shares, probe_results)}
    settings = {share: (*held[share], float(result["v(xring.vgnd)"][-1]), *shifter_levels(result, PROBES[share][1]))
                for share, result in zip(shares, probe_results)}

    # every ratio, the counting window and the counter alone
    runs = [RatioRun(SWALLOW_ORDER, share, freqs[share], settings[share], rail) for share in shares]
    window = spice.deck("calibration counter window", corner, count_body(settings[VHI_SHARE], rail),
                        analysis=f"tran 1p {stop_time(WINDOW_START_S + WINDOW_S + READ_DELAY_S + TAIL_S)} 0 "
                                 f"{spice.max_step(1 / freqs[VHI_SHARE])} uic",
                        vectors=["v(pre)", "v(en)"] + [f"v(q{bit})" for bit in range(BITS)])
    jobs = [(run.deck(corner), run.name(), folder) for run in runs]
    jobs += [(window, "counter_window", folder)] + counter_runs(corner)
    results = run_all(jobs)
    for run, result in zip(runs, results):
        run.result = result
    window_result, wrap_result, hold_result = results[len(runs):]

    # a run that ran short of fb edges is repeated once, longer, with the same swallow count changes
    cpu = sum(result.cpu_s for result in probe_results + results)
    short = [run for run in runs if run.short(corner.vdd)]
    if short:
        for run in short:
            run.stretch = 1.2
        print(f"divider: {len(short)} runs repeated longer", file=sys.stderr)
        simulate_ratios(corner, short)
        cpu += sum(run.result.cpu_s for run in short)

    errors = {share: sum(ratio_errors(run, corner.vdd) for run in runs if run.share == share) for share in shares}

    # delay from the launching ring edge to the fb rise, every judged rise at VHI
    vhi = next(run for run in runs if run.share == VHI_SHARE)
    frames, falls, rises, launch = vhi.judged(corner.vdd)
    delays = rises - launch
    if delays.size == 0:
        raise measure.MeasureError("no fb edge to time")

    # divider supply over the judged frames of the longest ratio at VHI
    loaded = [swallow for swallow, _, edge in frames if edge == "fall"]
    longest = [index for index in range(len(loaded) - INTERVALS + 1)
               if loaded[index:index + INTERVALS] == [max(vhi.order)] * INTERVALS]
    if not longest:
        raise measure.MeasureError("no judged frames of the longest ratio for the power")
    power = measure.average_power(vhi.result["time"], vhi.result["i(vdd)"], corner.vdd,
                                  falls[longest[0]], falls[longest[0] + INTERVALS])

    window_errors, window_moved = count_window(corner, window_result)
    wrap_errors, hold_moved = counter_figures(corner, wrap_result, hold_result)

    print(f"divider: {len(probe_results) + len(results) + len(short)} runs", file=sys.stderr)

    values = {
        "ratio_errors": errors[VHI_SHARE],
        "ratio_errors_rail": errors[1.0],
        "count_errors": window_errors + wrap_errors,
        "count_hold_errors": window_moved + hold_moved,
        "divider_delay_ps": 1e12 * float(np.mean(delays)),
        "divider_power_uw": 1e6 * power,
        "ring_vhi_ghz": freqs[VHI_SHARE] / 1e9,
        "ring_rail_ghz": freqs[1.0] / 1e9,
        "cpu_s": float(cpu),
    }
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    spice.bench_main(main)
