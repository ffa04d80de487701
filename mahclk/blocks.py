"""Block measurements behind the loop model's parameters, each on the corner's header and cells."""

import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mahclk import measure, spice

REF_HZ = 250e6

# filter of lf.sp, before the corner's scaling
R1 = 5e3
C1 = 17e-12
C2 = 0.85e-12

RING_SETTLE_CYCLES = 4
RING_CYCLES = 6
RING_RETRIES = 3
GUESS_HZ = 5e9

# the ring's regulated ground node, its seed before anything has run, and how still its period
# must hold across the counted cycles
GROUND_NODE = "vgnd"
LOAD_NETS = ("out", "outb", "pre", "post")
SEED_SHARE = 0.45
SETTLED_SHARE = 1e-3

# the capacitance step on vctrl, and the ring periods either side of it
CAP_STEP = 0.02
CAP_PERIODS = 4

# with the default charge tolerance a nearly starved ring's start can end in a time step too small;
# the tighter one doubles the run, so it is kept to the tracker sweep, the window run and a ring
# run that failed to start
TOLERANCES = ".option chgtol=1e-17"

DRIVER = """
.subckt blocks_driver vdd vss in out
Np out in vdd vdd pmos_lvt l=20n nfin=3 $ source impedance of a logic output
Nn out in vss vss nmos_lvt l=20n nfin=2 $ source impedance of a logic output
.ends blocks_driver
"""


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def band_pins(band):
    """Band inputs tied to the rails, most significant first."""
    return " ".join("vdd" if bit else "0" for bit in bits(band, 6))


def stop_time(seconds):
    """Whole picoseconds, since a stop time a hair past the last step ends in a time step too small."""
    return f"{np.ceil(seconds * 1e12):.0f}p"


# ring

class RingRun:
    """One ring for each (band, vctrl, vtrack) point, all in one transient, its regulated ground
    started at a seed and its rail fed at the regulated level rail. Each ring is read over its last
    cycles periods. The ring at step_index has its vctrl stepped by CAP_STEP after that, for its
    capacitance on vctrl."""

    def __init__(self, name, points, states, period, fastest, cycles, nodes, step_index=None, tolerant=False,
                 rail=None):
        self.rail = rail
        self.nodes = nodes
        self.label = name
        self.points = list(points)
        self.states = list(states)
        self.period = period
        self.fastest = fastest
        self.settle, self.cycles = cycles
        self.step_index = step_index
        self.tolerant = tolerant
        self.result = None

    def step_time(self):
        return (self.settle + self.cycles + 1.5) * self.period * 1.15

    def stop(self):
        stop = self.step_time()
        if self.step_index is not None:
            stop += (CAP_PERIODS + 1.5) * self.period * 1.15
        return stop

    def body(self):
        rings = []
        for index, ((band, vctrl, vtrack), state) in enumerate(zip(self.points, self.states)):
            source = f"{vctrl:.6g}"
            if index == self.step_index:
                at = self.step_time()
                source = f"pwl(0 {vctrl:.6g} {at:.6g} {vctrl:.6g} {at + 5e-12:.6g} {vctrl + CAP_STEP:.6g})"
            rings.append(f"""
vctrl{index} vctrl{index} 0 {source}
vtrack{index} vtrack{index} 0 {vtrack:.6g}
cw_vctrl{index} vctrl{index} 0 {{2f*wire}}
cw_vtrack{index} vtrack{index} 0 {{2f*wire}}
xring{index} vdd 0 vreg vctrl{index} vtrack{index} {band_pins(band)} out{index} outb{index} ring
cw_out{index} out{index} 0 {{1f*wire}}
cw_outb{index} outb{index} 0 {{1f*wire}}
Npre{index}p pre{index} out{index} vdd vdd pmos_lvt l=20n nfin=2 $ prescaler clock buffer
Npre{index}n pre{index} out{index} 0 0 nmos_lvt l=20n nfin=2 $ prescaler clock buffer
Npost{index}p post{index} out{index} vdd vdd pmos_lvt l=20n nfin=2 $ post-divider input gate
Npost{index}n post{index} out{index} 0 0 nmos_lvt l=20n nfin=2 $ post-divider input gate
cw_pre{index} pre{index} 0 {{0.15f*wire}}
cw_post{index} post{index} 0 {{0.15f*wire}}
{initial_state(index, state)}""")
        return f"""
{TOLERANCES if self.tolerant else ""}
vdd vdd 0 {{vdd}}
vreg vreg 0 {self.rail:.6g}

* one ring a point, band inputs tied to the rails, out loaded as the prescaler and post-divider
* load it; each starts from the state that a ring of the same band and vtrack reached, because
* its regulated ground takes nanoseconds to recover from any other start. The operating point
* holds those nodes (no uic), so that the devices' own nodes start consistent with them.
{"".join(rings)}
"""

    def deck(self, corner):
        if self.rail is None:
            raise measure.MeasureError(f"ring run {self.label} has no rail level")
        self.corner_vdd = corner.vdd
        vectors = [f"v({net}{index})" for net in LOAD_NETS for index in range(len(self.points))]
        vectors += [f"v(xring{index}.{node})" for index in range(len(self.points)) for node in self.nodes]
        if self.step_index is not None:
            vectors.append(f"i(vctrl{self.step_index})")
        step = spice.max_step(self.fastest)
        return spice.deck(f"model rings, {self.label}", corner, self.body(),
                          analysis=f"tran {step} {stop_time(self.stop())} 0 {step}", vectors=vectors)

    def edges(self, index, vdd):
        return measure.crossings(self.result["time"], self.result[f"v(out{index})"], vdd / 2, "rise")

    def readings(self, vdd):
        """For every ring (frequency over its last cycles periods before any step, mean regulated
        ground over them, settled), or None where the run was too short; and the longest period."""
        found = []
        longest = 0.0
        t = self.result["time"]
        for index in range(len(self.points)):
            edges = self.edges(index, vdd)
            if edges.size >= 3:
                longest = max(longest, float(np.median(np.diff(edges))))
            if index == self.step_index:
                edges = edges[edges < self.step_time()]
            if edges.size < self.cycles + 2:
                found.append(None)
                continue
            window = edges[-self.cycles - 1:]
            span = window[-1] - window[0]
            ground = measure.charge(t, self.result[f"v(xring{index}.{GROUND_NODE})"], window[0], window[-1]) / span
            found.append((self.cycles / span, ground, ring_settled(window)))
        return found, longest or None

    def final_state(self, index):
        """Every node of one ring, its outputs and their loads, a quarter period after its last
        rising edge, when out is high and no load is mid-swing."""
        t = self.result["time"]
        edges = self.edges(index, self.corner_vdd)
        at = t[-1]
        if edges.size >= 2:
            at = min(t[-1], edges[-1] + 0.25 * (edges[-1] - edges[-2]))
        names = {node: f"v(xring{index}.{node})" for node in self.nodes}
        names.update({net: f"v({net}{index})" for net in LOAD_NETS})
        return {node: float(np.interp(at, t, self.result[name])) for node, name in names.items()}

    def ring_charge(self, vdd):
        """The ring's mean current out of vctrl over whole periods before the step, and its
        capacitance on vctrl: the charge taken across the step, less that current, over the step."""
        if self.step_index is None:
            raise measure.MeasureError("no capacitance step in this run")
        t = self.result["time"]
        into_ring = -self.result[f"i(vctrl{self.step_index})"]
        edges = self.edges(self.step_index, vdd)
        at = self.step_time()
        before = edges[edges < at][-self.cycles - 1:]
        after = edges[edges > at]
        if before.size < self.cycles + 1 or after.size < CAP_PERIODS + 1:
            raise measure.MeasureError("too few ring periods around the capacitance step")
        leak = measure.charge(t, into_ring, before[0], before[-1]) / (before[-1] - before[0])
        start, stop = before[-1], after[CAP_PERIODS]
        step_charge = measure.charge(t, into_ring, start, stop) - leak * (stop - start)
        return leak, step_charge / CAP_STEP


def ring_nodes(netlist_text):
    """Internal nodes of the ring subcircuit (every device terminal that is not a port), from the
    corner's cell netlist."""
    lines = netlist_text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", "ring"])
    except StopIteration:
        raise measure.MeasureError("the cell netlist holds no ring subcircuit")
    ports = set(lines[start].split()[2:])
    nodes = []
    for line in lines[start + 1:]:
        words = line.split(" $")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        count = {"n": 4, "c": 2, "r": 2}.get(words[0][0].lower(), 0)
        for node in words[1:1 + count]:
            if node not in ports and node != "0" and node not in nodes:
                nodes.append(node)
    if GROUND_NODE not in nodes:
        raise measure.MeasureError(f"the ring has no {GROUND_NODE} node")
    return nodes


def initial_state(index, state):
    """.ic lines that start ring index in a saved state, or with one stage low and its regulated
    ground at a seed (a float)."""
    if isinstance(state, dict):
        values = [f"v({node + str(index) if node in LOAD_NETS else f'xring{index}.{node}'})={value:.5f}"
                  for node, value in state.items()]
        return "\n".join(".ic " + " ".join(values[first:first + 8]) for first in range(0, len(values), 8))
    return f".ic v(xring{index}.s1)=0 v(xring{index}.{GROUND_NODE})={state:.5f}"


def ring_settled(edges):
    """Whether the periods of a window of rising edges hold still: the mean period of its first half
    and of its second differ by less than SETTLED_SHARE."""
    periods = np.diff(np.asarray(edges, dtype=float))
    if periods.size < 2:
        raise measure.MeasureError("need two or more periods to judge settling")
    half = periods.size // 2
    first, second = np.mean(periods[:half]), np.mean(periods[-half:])
    return bool(abs(second - first) < SETTLED_SHARE * second)


def ring_groups(points, periods, size):
    """Points in runs of one band and at most size points, ordered by their expected period. Rings
    of one band at nearby voltages keep their edges close together for the few cycles of a run,
    while rings of other speeds would each force short time steps at their own edges."""
    groups = []
    for band in sorted({point[0] for point in points}):
        order = sorted((point for point in points if point[0] == band), key=lambda point: periods[point])
        groups += [order[first:first + size] for first in range(0, len(order), size)]
    return groups


class Rings:
    """Ring measurements of one bench at one corner. Every point measured is kept with its
    frequency and regulated ground, which seeds the next runs of nearby points. The runs of one
    measurement go side by side, and so may two measurements whose rings start from none of each
    other's states."""

    def __init__(self, corner):
        self.corner = corner
        self.found = {}
        self.states = {}
        self.cpu = 0.0
        self.runs = 0
        self.nodes = ring_nodes(corner.netlist.read_text())
        self.lock = threading.Lock()

    def seed(self, point):
        """Start of a ring: the saved state of the measured point nearest this one (same band and
        vtrack first, then same vtrack, then any), or a regulated ground at SEED_SHARE of the supply
        when nothing has run."""
        band, vctrl, vtrack = point
        if not self.states:
            return SEED_SHARE * self.corner.vdd

        def distance(other):
            b, v, t = other
            return (abs(t - vtrack) > 1e-9, abs(b - band), abs(t - vtrack), abs(v - vctrl))

        return self.states[min(self.states, key=distance)]

    def ground(self, point):
        """Mean regulated ground of a measured point."""
        if self.found.get(point) is None:
            raise measure.MeasureError(f"ring point {point} has not run")
        return self.found[point][1]

    def measure(self, points, guess_hz=None, cap_point=None, folder="rings", size=12,
                cycles=(RING_SETTLE_CYCLES, RING_CYCLES), allow_stopped=False):
        """Ring frequency at every (band, vctrl, vtrack) point, read over the last counted periods of
        cycles = (settle, counted). guess_hz gives each point's expected frequency, or its (lowest,
        highest) expected frequency: the run is made long enough for the lowest and its step short
        enough for the highest. cap_point, one of the points, also gives the ring's leakage and
        capacitance on vctrl. A run is repeated, from the regulated ground it reached, where a ring
        ran short or had not settled, or ran well above its expected speed with too few steps a
        cycle. With allow_stopped a ring still short after one repeat reads None (stopped) instead of
        failing the bench. Returns ({point: Hz or None}, (leak A, capacitance F) or None)."""
        points = sorted({(int(b), round(float(v), 5), round(float(t), 5)) for b, v, t in points})
        if not points:
            raise measure.MeasureError("no ring points to measure")
        if cap_point is not None and cap_point not in points:
            raise measure.MeasureError("the capacitance point is not among the ring points")
        guess_hz = guess_hz or {}
        ranges = {}
        for point in points:
            guess = guess_hz.get(point, GUESS_HZ)
            low, high = guess if isinstance(guess, tuple) else (guess, guess)
            if not 0 < low <= high:
                raise measure.MeasureError(f"bad frequency guess {guess} for {point}")
            ranges[point] = (1 / low, 1 / high)
        rail = spice.rail(self.corner, self.corner.workdir / "blocks")
        runs = []
        with self.lock:
            for number, group in enumerate(ring_groups(points, {point: ranges[point][0] for point in points}, size)):
                step_index = group.index(cap_point) if cap_point in group else None
                runs.append(RingRun(f"{folder} {number}", group, [self.seed(point) for point in group],
                                    max(ranges[point][0] for point in group), min(ranges[point][1] for point in group),
                                    cycles, self.nodes, step_index, tolerant=allow_stopped, rail=rail))

        # every run repeats on its own, as soon as it shows that it must
        tries = 2 if allow_stopped else RING_RETRIES
        print(f"model: {len(runs)} ring runs ({folder})", file=sys.stderr)
        with ThreadPoolExecutor(max_workers=min(spice.workers(), len(runs))) as pool:
            unfinished = list(pool.map(lambda run: self._tries(run, folder, tries), runs))
        pending = [run for run, short in zip(runs, unfinished) if short]
        if pending and not allow_stopped:
            raise measure.MeasureError(f"ring runs {[run.label for run in pending]} ran short or unsettled "
                                       f"after {tries} tries")

        table = {}
        charge = None
        with self.lock:
            for run in runs:
                found, _ = run.readings(self.corner.vdd)
                for index, (point, reading) in enumerate(zip(run.points, found)):
                    self.found[point] = reading if reading is None else reading[:2]
                    table[point] = None if reading is None else reading[0]
                    if reading is not None and index != run.step_index:
                        self.states[point] = run.final_state(index)
                if run.step_index is not None:
                    charge = run.ring_charge(self.corner.vdd)
        return table, charge

    def _tries(self, run, folder, tries):
        """Runs one ring run until it needs no repeat, at most tries times; whether it still needs one."""
        for attempt in range(tries):
            if attempt:
                print(f"model: {run.label} ({folder}), try {attempt + 1}", file=sys.stderr)
            name = run.label.replace(" ", "_") + f"_try{attempt + 1}"
            try:
                run.result = spice.run(run.deck(self.corner), name, self.corner.workdir / folder)
            except spice.SimulationError:
                # a bank switch node can end a run in a time step too small; run it again with
                # the tighter charge tolerance, and from a plain start if the saved one fails too
                run.tolerant = True
                try:
                    run.result = spice.run(run.deck(self.corner), name + "_tolerant", self.corner.workdir / folder)
                except spice.SimulationError:
                    run.states = [SEED_SHARE * self.corner.vdd] * len(run.points)
                    run.result = spice.run(run.deck(self.corner), name + "_plain", self.corner.workdir / folder)
            with self.lock:
                self.cpu += run.result.cpu_s
                self.runs += 1
            if not self._again(run):
                return False
        return True

    def _again(self, run):
        """Whether a run must be repeated, with its length, step and seeds set from what it showed."""
        found, seen = run.readings(self.corner.vdd)
        short = any(reading is None for reading in found)
        unsettled = any(reading is not None and not reading[2] for reading in found)
        fastest = min([1 / reading[0] for reading in found if reading], default=run.fastest)

        # a ring well above its expected speed had too few steps a cycle
        coarse = fastest < 0.8 * run.fastest
        run.fastest = min(run.fastest, fastest)
        if short:
            run.period = 1.3 * seen if seen and seen > run.period else 2.0 * run.period
        if short or unsettled or coarse:
            run.states = [state if index == run.step_index else run.final_state(index)
                          for index, state in enumerate(run.states)]
        return short or unsettled or coarse


# bias taps

def preset_body(vdd, codes=range(4)):
    """One bias block for each of the given preset codes, its ibias into the pump's mirror diode."""
    blocks = []
    for code in codes:
        sel1, sel0 = bits(code, 2)
        blocks.append(f"""
vsel1_{code} sel1_{code} 0 {vdd * sel1:.6g}
vsel0_{code} sel0_{code} 0 {vdd * sel0:.6g}
xbias{code} vdd 0 pd ibias{code} vpre{code} sel1_{code} sel0_{code} vmid{code} vtpre{code} vref{code} vbn{code} bias
Nbd{code} ibias{code} ibias{code} 0 0 nmos_lvt l=40n nfin=2 $ the pump's mirror diode
cw_ibias{code} ibias{code} 0 {{2f*wire}}
cw_vpre{code} vpre{code} 0 {{2f*wire}}
cw_vmid{code} vmid{code} 0 {{2f*wire}}
cw_vtpre{code} vtpre{code} 0 {{2f*wire}}""")
    return f"""
vdd vdd 0 {{vdd}}
vpd pd 0 0
{"".join(blocks)}
"""


def presets(corner):
    """Preset voltages of the four vsel codes and the static vmid and vtpre taps."""
    # one deck a code: at ff, -40 C with R +20 % the four blocks in one deck ran out of Newton
    # iterations in gmin stepping, while each block alone converged
    jobs = [(spice.op_deck(f"model bias preset {code}", corner, preset_body(corner.vdd, [code])),
             f"presets{code}", corner.workdir / "blocks") for code in range(4)]
    voltages = {}
    for found in spice.run_ops(jobs):
        voltages.update(found)
    try:
        vsel = [voltages[f"vpre{code}"] for code in range(4)]
        vmid, vtpre = voltages["vmid0"], voltages["vtpre0"]
    except KeyError as err:
        raise measure.MeasureError(f"bias operating point lacks {err}")
    return check_presets(vsel, vmid, vtpre, corner.vdd)


def check_presets(vsel, vmid, vtpre, vdd):
    values = list(vsel) + [vmid, vtpre]
    if not all(np.isfinite(values)) or not all(0 < value < vdd for value in values):
        raise measure.MeasureError(f"preset voltages {values} outside the supply")
    vlo, vpre_mid, vhi, four = vsel
    if not vlo < vpre_mid < vhi:
        raise measure.MeasureError(f"presets out of order: {vsel}")
    if abs(vpre_mid - vmid) > 0.02 * vdd:
        raise measure.MeasureError(f"the VMID preset {vpre_mid:.4f} V is not the vmid tap {vmid:.4f} V")
    return {"vlo": vlo, "vmid": vmid, "vhi": vhi, "vgain_lo": min(vpre_mid, four), "vgain_hi": max(vpre_mid, four),
            "vsel": [float(v) for v in vsel], "vtpre": vtpre}


# pump

def pump_body(vdd, vctrl):
    """Every trim code's pump, vctrl held by a source, up or down steered on together through
    drivers. One bias block feeds the first pump, and current-controlled sources copy its output
    into the others' mirror diodes, because sixteen bias blocks cost four times the run."""
    pumps = []
    for code in range(16):
        trims = " ".join("one" if bit else "zero" for bit in bits(code, 4))
        feed = "" if code == 0 else f"fcopy{code} 0 ibias{code} vbias 1\n"
        pumps.append(f"""
{feed}xcp{code} vdd 0 up upb dn dnb {trims} en ibias{code} vctrl{code} cp
vctrl{code} vctrl{code} 0 {vctrl:.6g}
cw_ibias{code} ibias{code} 0 {{2f*wire}}
cw_vctrl{code} vctrl{code} 0 {{2f*wire}}""")
    return f"""
{DRIVER}
vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias vdd 0 pd ibias vpre 0 vdd vmid vtpre vref vbn bias
vbias ibias ibias0 0
cw_vpre vpre 0 {{2f*wire}}
cw_vmid vmid 0 {{2f*wire}}
cw_vtpre vtpre 0 {{2f*wire}}

* vswitch low steers dn on, high steers up on
vswitch sws 0 0
xsw1 vdd 0 sws upb blocks_driver
xsw2 vdd 0 upb up blocks_driver
xsw3 vdd 0 sws dn blocks_driver
xsw4 vdd 0 dn dnb blocks_driver
vens ens 0 0
xen vdd 0 ens en blocks_driver
vones ones 0 0
xone vdd 0 ones one blocks_driver
vzeros zeros 0 {{vdd}}
xzero vdd 0 zeros zero blocks_driver
{"".join(pumps)}
"""


def pump_currents(corner, vctrl):
    """Up and down current of every trim code into vctrl held at vctrl."""
    vdd = corner.vdd
    text = spice.deck("model pump currents", corner, pump_body(vdd, vctrl),
                      analysis=f"dc vswitch 0 {vdd:.6g} {vdd:.6g}", vectors=[f"i(vctrl{code})" for code in range(16)])
    result = spice.run(text, "pump", corner.workdir / "blocks")
    return pump_figures(result, 16), result.cpu_s


def pump_figures(result, codes):
    """Currents from the two-point sweep: down at the first point (out of vctrl), up at the second."""
    up, down = [], []
    for code in range(codes):
        currents = result[f"i(vctrl{code})"]
        if currents.size != 2:
            raise measure.MeasureError(f"pump sweep gave {currents.size} points, not 2")
        down.append(-float(currents[0]))
        up.append(float(currents[1]))
    for name, values in (("up", up), ("down", down)):
        if not all(value > 0 for value in values):
            raise measure.MeasureError(f"pump {name} current has the wrong sign: {values}")
        if np.any(np.diff(values) <= 0):
            raise measure.MeasureError(f"pump {name} current does not rise with the trim code: {values}")
    return up, down


# tracker

TRACK_SPAN = 0.03
TRACK_FULL = 0.1


def track_body(vdd, vctrl_lines, holds):
    """Tracker instances, each with its bias block for vmid and vtpre, enabled and out of preset.
    vctrl_lines and holds give each instance's vctrl and vtrack sources."""
    parts = []
    for index, (vctrl_line, hold) in enumerate(zip(vctrl_lines, holds)):
        parts.append(f"""
xbias{index} vdd 0 pd ibias{index} vpre{index} 0 vdd vmid{index} vtpre{index} vref{index} vbn{index} bias
Nbd{index} ibias{index} ibias{index} 0 0 nmos_lvt l=40n nfin=2 $ the pump's mirror diode
{vctrl_line.format(index=index)}
{hold.format(index=index)}
xtrack{index} vdd 0 vctrl{index} vmid{index} vtpre{index} en pre vtrack{index} track
cw_vctrl{index} vctrl{index} 0 {{2f*wire}}
cw_vmid{index} vmid{index} 0 {{2f*wire}}
cw_vtpre{index} vtpre{index} 0 {{2f*wire}}
cw_vtrack{index} vtrack{index} 0 {{2f*wire}}
Ngate{index} 0 vtrack{index} 0 0 nmos_lvt l=40n nfin=400 $ the ring's footer gate""")
    return f"""
{DRIVER}
vdd vdd 0 {{vdd}}
vpd pd 0 0
vens ens 0 0
xen vdd 0 ens en blocks_driver
vpres pres 0 {{vdd}}
xpre vdd 0 pres pre blocks_driver
{"".join(parts)}
"""


def tracker(corner, vmid, vtpre):
    """gm and input offset from a sweep of vctrl with vtrack held at vtpre; the output's ends where
    its full current has fallen to half; and the capacitance on vtrack from a ramp."""
    vdd = corner.vdd
    folder = corner.workdir / "blocks"

    sweep = track_body(vdd, ["vctrl{index} vctrl{index} 0 " + f"{vmid:.6g}"],
                       ["vhold{index} vtrack{index} 0 " + f"{vtpre:.6g}"])
    step = TRACK_SPAN / 6
    gain = spice.run(spice.deck("model tracker gain", corner, sweep,
                                analysis=f"dc vctrl0 {vmid - TRACK_SPAN:.6g} {vmid + TRACK_SPAN + step / 10:.6g} {step:.6g}",
                                vectors=["v(vctrl0)", "i(vhold0)"]), "track_gain", folder)

    # full output current either way, both outputs on one swept level through ammeters
    ends = track_body(vdd, ["vctrl{index} vctrl{index} 0 " + f"{vmid + TRACK_FULL:.6g}",
                            "vctrl{index} vctrl{index} 0 " + f"{vmid - TRACK_FULL:.6g}"],
                      ["vamp{index} level vtrack{index} 0"] * 2) + "vlevel level 0 0\n"
    compliance = spice.run(spice.deck("model tracker ends", corner, ends,
                                      analysis=f"dc vlevel 0 {vdd:.6g} {vdd / 70:.6g}",
                                      vectors=["v(level)", "i(vamp0)", "i(vamp1)"]), "track_ends", folder)

    ramp = track_body(vdd, ["vctrl{index} vctrl{index} 0 " + f"{vmid:.6g}"],
                      ["vhold{index} vtrack{index} 0 " + f"pwl(0 {vtpre - 0.005:.6g} 1n {vtpre - 0.005:.6g} "
                       f"2n {vtpre + 0.005:.6g} 3n {vtpre + 0.005:.6g})"])
    charge = spice.run(spice.deck("model tracker capacitance", corner, ramp, analysis="tran 10p 3n 0 10p",
                                  vectors=["v(vtrack0)", "i(vhold0)"]), "track_cap", folder)

    figures = track_figures(gain["v(vctrl0)"] - vmid, gain["i(vhold0)"], compliance["v(level)"],
                            -compliance["i(vamp0)"], -compliance["i(vamp1)"], vtpre)
    figures["cap_f"] = ramp_capacitance(charge["time"], charge["v(vtrack0)"], charge["i(vhold0)"], 1e-9, 2e-9)
    return figures, gain.cpu_s + compliance.cpu_s + charge.cpu_s


def track_figures(offsets, currents, levels, source, sink, vtpre):
    """gm and input offset from the output current against vctrl - vmid (positive current raises
    vtrack); the ends of the output's range from the full source and sink currents against the
    vtrack level, each where it has fallen to half its value at vtpre."""
    offsets, currents = np.asarray(offsets, dtype=float), np.asarray(currents, dtype=float)
    if offsets.size < 3 or offsets.shape != currents.shape or not np.all(np.isfinite(currents)):
        raise measure.MeasureError("tracker sweep too short or not finite")
    gm, intercept = np.polyfit(offsets, currents, 1)
    if not gm > 0:
        raise measure.MeasureError(f"tracker gm {gm:.3g} S: a high vctrl must raise vtrack")
    levels = np.asarray(levels, dtype=float)
    ends = {}
    for name, current, sign in (("vtrack_max_v", source, 1), ("vtrack_min_v", sink, -1)):
        current = sign * np.asarray(current, dtype=float)
        if current.shape != levels.shape or not np.all(np.isfinite(current)):
            raise measure.MeasureError("tracker end sweep garbled")
        full = float(np.interp(vtpre, levels, current))
        if not full > 0:
            raise measure.MeasureError(f"tracker {name}: no output current at vtpre")
        side = levels >= vtpre if sign > 0 else levels <= vtpre
        weak = np.nonzero(side & (current < 0.5 * full))[0]
        if weak.size == 0:
            raise measure.MeasureError(f"tracker {name}: current never halves on the swept range")
        edge = weak[0] if sign > 0 else weak[-1]
        inner = edge - 1 if sign > 0 else edge + 1
        ends[name] = float(np.interp(0.5 * full, sorted([current[edge], current[inner]]),
                                     [levels[edge], levels[inner]] if current[edge] < current[inner]
                                     else [levels[inner], levels[edge]]))
    return {"gm_s": float(gm), "offset_v": float(-intercept / gm), "vtrack_pre_v": float(vtpre), **ends}


def ramp_capacitance(t, v, current, start, stop):
    """Capacitance charged by a source ramping from start to stop, less the current before it."""
    t, v, current = (np.asarray(x, dtype=float) for x in (t, v, current))
    before = measure.charge(t, current, 0.2 * start, start) / (0.8 * start)
    delivered = -(measure.charge(t, current, start, stop) - before * (stop - start))
    rise = float(np.interp(stop, t, v) - np.interp(start, t, v))
    if not rise > 0:
        raise measure.MeasureError("the ramp did not rise")
    capacitance = delivered / rise
    if not capacitance > 0:
        raise measure.MeasureError(f"capacitance {capacitance:.3g} F is not positive")
    return float(capacitance)


def driven(net, source):
    """A block input through a driver from an ideal source."""
    return f"v{net}_src {net}_src 0 {source}\nx{net}_drv vdd 0 {net}_src {net} blocks_driver\n"


def step_source(times, start_high):
    """Source ahead of a driver (which inverts), so the driven net starts as asked and toggles at
    each of times with 10 ps source edges."""
    level = 0 if start_high else 1
    points = [(0.0, level)]
    for time in times:
        points += [(time, level), (time + 10e-12, 1 - level)]
        level = 1 - level
    return "pwl(" + " ".join(f"{time:.6g} {{{value}*vdd}}" for time, value in points) + ")"


# lock window

WINDOW_OFFSET = 300e-12
WINDOW_FIRST = 0.3e-9


def window_body(vdd):
    """Two detectors, fb 300 ps late at the first and early at the second. Each output carries the
    pump's switch driver as its load."""
    lag, lead = WINDOW_FIRST + WINDOW_OFFSET, WINDOW_FIRST
    cases = []
    for name, ref_at, fb_at in (("late", lead, lag), ("early", lag, lead)):
        loads = "".join(f"""
Nload_{net}_{name}n load_{net}_{name} {net}_{name} 0 0 nmos_lvt l=20n nfin=4 $ the pump's switch driver
Nload_{net}_{name}p load_{net}_{name} {net}_{name} vdd vdd pmos_lvt l=20n nfin=6 $ the pump's switch driver
cw_load_{net}_{name} load_{net}_{name} 0 {{0.15f*wire}}""" for net in ("up", "upb", "dn", "dnb"))
        cases.append(f"""
{driven(f"ref_{name}", step_source([ref_at], False))}{driven(f"fb_{name}", step_source([fb_at], False))}
xpfd_{name} vdd 0 ref_{name} fb_{name} up_{name} upb_{name} dn_{name} dnb_{name} early_{name} late_{name} pfd
cw_ref_{name} ref_{name} 0 {{2f*wire}}
cw_fb_{name} fb_{name} 0 {{2f*wire}}
cw_up_{name} up_{name} 0 {{0.15f*wire}}
cw_upb_{name} upb_{name} 0 {{0.15f*wire}}
cw_dn_{name} dn_{name} 0 {{0.15f*wire}}
cw_dnb_{name} dnb_{name} 0 {{0.15f*wire}}
cw_early_{name} early_{name} 0 {{0.15f*wire}}
cw_late_{name} late_{name} 0 {{0.15f*wire}}{loads}
.ic v(xpfd_{name}.upl)={{vdd}} v(xpfd_{name}.dnl)={{vdd}}""")
    return f"""
{TOLERANCES}
{DRIVER}
vdd vdd 0 {{vdd}}
{"".join(cases)}
"""


WINDOW_VECTORS = ["v(ref_late)", "v(fb_late)", "v(up_late)", "v(xpfd_late.refd)",
                  "v(ref_early)", "v(fb_early)", "v(dn_early)", "v(xpfd_early.fbd)"]


def lock_window(corner):
    """Phase beyond which each window flag is set: the sampling delay of the delayed edge less the
    time that the leading input's pulse outlasts the lagging edge (the reset). Returns (late, early)."""
    stop = WINDOW_FIRST + WINDOW_OFFSET + 0.9e-9
    text = spice.deck("model lock window", corner, window_body(corner.vdd),
                      analysis=f"tran 5p {stop_time(stop)} 0 5p", vectors=WINDOW_VECTORS)
    result = spice.run(text, "window", corner.workdir / "blocks")
    return window_figures(result, corner.vdd), result.cpu_s


def first_edge(result, name, vdd, edge="rise"):
    found = measure.crossings(result["time"], result[f"v({name})"], vdd / 2, edge)
    if found.size == 0:
        raise measure.MeasureError(f"{name} has no {edge} edge")
    return float(found[0])


def window_figures(result, vdd):
    phases = []
    for leading, lagging, pulse, delayed in (("ref_late", "fb_late", "up_late", "xpfd_late.refd"),
                                             ("fb_early", "ref_early", "dn_early", "xpfd_early.fbd")):
        delay = first_edge(result, delayed, vdd) - first_edge(result, leading, vdd)
        outlasts = first_edge(result, pulse, vdd, "fall") - first_edge(result, lagging, vdd)
        phase = delay - outlasts
        if not 0 < phase < 1e-9:
            raise measure.MeasureError(f"lock window of {phase * 1e12:.1f} ps from {delayed}")
        phases.append(phase)
    return tuple(phases)


# filter preset

def force_body(vdd, switch_at):
    sel_points = step_source([switch_at], False)
    return f"""
{DRIVER}
vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias vdd 0 pd ibias vpre vsel1 0 vmid vtpre vref vbn bias
Nbd ibias ibias 0 0 nmos_lvt l=40n nfin=2 $ the pump's mirror diode
{driven("vsel1", sel_points)}
{driven("force", "0")}
xlf vdd 0 vctrl force vpre lf
cw_vctrl vctrl 0 {{2f*wire}}
cw_vpre vpre 0 {{2f*wire}}
cw_ibias ibias 0 {{2f*wire}}
cw_vmid vmid 0 {{2f*wire}}
cw_vtpre vtpre 0 {{2f*wire}}
"""


FORCE_SWITCH = 1e-9
FORCE_STOP = 200e-9


def force_time_constant(corner):
    """Time constant of C1 (xlf.mid) settling through the preset switch and ladder, from VLO to VHI:
    the time to 1 - 1/e of the step."""
    text = spice.deck("model filter preset", corner, force_body(corner.vdd, FORCE_SWITCH),
                      analysis=f"tran 50p {stop_time(FORCE_STOP)} 0 200p", vectors=["v(xlf.mid)", "v(vctrl)"])
    result = spice.run(text, "force", corner.workdir / "blocks")
    return settle_time_constant(result["time"], result["v(xlf.mid)"], FORCE_SWITCH), result.cpu_s


def settle_time_constant(t, v, start):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    first = float(np.interp(start, t, v))
    last = float(v[-1])
    if not abs(last - first) > 1e-3:
        raise measure.MeasureError("the preset did not move the filter")
    tail = v[t >= t[-1] - 0.1 * (t[-1] - start)]
    if np.ptp(tail) > 0.01 * abs(last - first):
        raise measure.MeasureError("the filter had not settled by the end of the run")
    level = first + (1 - np.exp(-1)) * (last - first)
    edge = "rise" if last > first else "fall"
    found = measure.crossings(t, v, level, edge, start=start)
    if found.size == 0:
        raise measure.MeasureError("the filter never crossed 1 - 1/e of its step")
    return float(found[0] - start)


# divider delay

DIVIDER_RELEASE = 0.3e-9
DIVIDER_EDGES = 1


def divider_body(band, vctrl, vtrack, swallow, ground, rail):
    swallow_pins = " ".join("vdd" if bit else "0" for bit in bits(swallow, 4))
    return f"""
{DRIVER}
vdd vdd 0 {{vdd}}
vreg vreg 0 {rail:.6g}
vctrl vctrl 0 {vctrl:.6g}
vtrack vtrack 0 {vtrack:.6g}
cw_vctrl vctrl 0 {{2f*wire}}
cw_vtrack vtrack 0 {{2f*wire}}
xring vdd 0 vreg vctrl vtrack {band_pins(band)} ring ringb ring
xpre vdd 0 ring mc pre prescaler
xswallow vdd 0 pre fb {swallow_pins} mc swallow
xprog vdd 0 pre rst fb progcnt
{driven("rst", step_source([DIVIDER_RELEASE], True))}
cw_ring ring 0 {{1f*wire}}
cw_ringb ringb 0 {{1f*wire}}
cw_pre pre 0 {{1f*wire}}
cw_fb fb 0 {{2f*wire}}
cw_mc mc 0 {{0.15f*wire}}

* post-divider input on the ring, calibration counter clock on pre, detector and controller on fb
Npostp post ring vdd vdd pmos_lvt l=20n nfin=2 $ post-divider input gate
Npostn post ring 0 0 nmos_lvt l=20n nfin=2 $ post-divider input gate
Ncalp cal pre vdd vdd pmos_lvt l=20n nfin=2 $ calibration counter clock buffer
Ncaln cal pre 0 0 nmos_lvt l=20n nfin=2 $ calibration counter clock buffer
Nfbp fbin fb vdd vdd pmos_lvt l=20n nfin=2 $ detector and controller inputs
Nfbn fbin fb 0 0 nmos_lvt l=20n nfin=2 $ detector and controller inputs
cw_post post 0 {{0.15f*wire}}
cw_cal cal 0 {{0.15f*wire}}
cw_fbin fbin 0 {{0.15f*wire}}
.ic v(xring.s1)=0 v(xring.{GROUND_NODE})={ground:.5f}
"""


def divider_delay(corner, band, vctrl, vtrack, swallow, ring_hz, ground):
    """Delay from the ring edge that ends a count to the fb edge, over the fb edges after release."""
    m = 16 + swallow
    stop = DIVIDER_RELEASE + (DIVIDER_EDGES + 0.3) * m / ring_hz
    step = spice.max_step(1 / ring_hz)
    text = spice.deck("model divider delay", corner, divider_body(band, vctrl, vtrack, swallow, ground, spice.rail(corner, corner.workdir / "blocks")),
                      analysis=f"tran {step} {stop_time(stop)} 0 {step} uic",
                      vectors=["v(ring)", "v(pre)", "v(fb)", "v(xpre.q1)"])
    # the ring with the divider can stop in a time step too small, as a ring alone can
    # (doc/failures/model-time-step.rst); it is run once more with the tighter tolerance
    result = spice.run_or_repeat(text, "divider", corner.workdir / "blocks", TOLERANCES, "blocks")
    return launch_delays(result, corner.vdd), result.cpu_s


def launch_delays(result, vdd):
    """fb edge less the ring edge that launched it, traced back through the prescaler's pre and
    first flop, for each fb rising edge after the release."""
    level = vdd / 2
    t = result["time"]
    ring = measure.crossings(t, result["v(ring)"], level, "rise")
    fb = measure.crossings(t, result["v(fb)"], level, "rise", start=DIVIDER_RELEASE)
    if fb.size < DIVIDER_EDGES:
        raise measure.MeasureError(f"{fb.size} fb edges after the release, need {DIVIDER_EDGES}")
    pre = measure.latest_before(measure.crossings(t, result["v(pre)"], level, "rise"), fb)
    flop = measure.latest_before(measure.crossings(t, result["v(xpre.q1)"], level, "rise"), pre)
    launch = measure.latest_before(ring, flop)
    delays = fb - launch
    if not np.all((delays > 0) & (delays < 1e-9)):
        raise measure.MeasureError(f"divider delays {delays} outside 0 to 1 ns")
    return [float(delay) for delay in delays]
