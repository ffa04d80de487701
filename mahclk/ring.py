"""Ring oscillator bench: every band's frequency at the preset control voltages VLO, VMID and VHI."""

import argparse
import csv
import shutil
import sys
from pathlib import Path

import numpy as np

from mahclk import measure, png, spice

BANDS = range(64)
PRESET_SHARES = (0.35, 0.50, 0.65)
CYCLES = 20
SETTLE_CYCLES = 3
LOCK_LOW_HZ = 4.0e9
LOCK_HIGH_HZ = 6.0e9

# one count of the band search at 6 GHz: M = 24, 32 reference cycles, 8 prescaler pulses a fb cycle
SEARCH_COUNT_HZ = 23.4e6

# period guess for a run whose band has not been measured yet, rather long so most first tries suffice
GUESS_FASTEST_S = 150e-12
GUESS_STEP_S = 14e-12
RETRIES = 3


def ring_body(band, vctrl_volts):
    """Bias block and one ring for each control voltage, all at one band code. Ring k has its own
    control source (vctrl<k>), supply source (vddring<k>) and output (out<k>), so its frequency and
    power are read apart from the others and from the bias ladder."""
    bits = "\n".join(f"vband{bit} band{bit} 0 {{{'vdd' if (band >> bit) & 1 else 0}}}" for bit in range(6))
    rings = []
    for index, volts in enumerate(np.atleast_1d(np.asarray(vctrl_volts, dtype=float))):
        rings.append(f"""
vddring{index} vddring{index} 0 {{vdd}}
vctrl{index} vctrl{index} 0 {volts:.6g}
cw_vctrl{index} vctrl{index} 0 {{2f*wire}}
xring{index} vddring{index} 0 vctrl{index} vstarve band5 band4 band3 band2 band1 band0 out{index} outb{index} ring
cw_out{index} out{index} 0 {{1f*wire}}
cload_out{index} out{index} 0 {{3f*wire}}
cw_outb{index} outb{index} 0 {{1f*wire}}
.ic v(xring{index}.s1)=0""")
    return f"""
vdd vdd 0 {{vdd}}

* bias block, powered up, preset select idle
vpd pd 0 0
vsel1 vsel1 0 0
vsel0 vsel0 0 0
xbias vdd 0 pd ibias vstarve vpre vsel1 vsel0 bias
Npump ibias ibias 0 0 nmos_lvt l=80n nfin=8 $ stands in for the pump's mirror diode
cw_ibias ibias 0 {{2f*wire}}
cw_vstarve vstarve 0 {{2f*wire}}
cw_vpre vpre 0 {{2f*wire}}

* band code
{bits}

* rings, with prescaler and post-divider inputs on out and wire alone on outb
* one stage of each starts low, so the ring leaves its metastable point at once
{"".join(rings)}
"""


def picoseconds(seconds):
    return f"{round(seconds * 1e12)}p"


def transistor_count(text):
    """Transistors that a deck simulates, every subcircuit instance expanded."""
    own = {}
    calls = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            own[current], calls[current] = 0, []
        elif key == ".ends":
            current = None
        elif key[0] == "n":
            own[current] = own.get(current, 0) + 1
        elif key[0] == "x":
            names = []
            for word in words[1:]:
                if "=" in word or word.endswith(":"):
                    break
                names.append(word.lower())
            calls.setdefault(current, []).append(names[-1])

    def expand(name):
        return own.get(name, 0) + sum(expand(child) for child in calls.get(name, []))

    return expand(None)


class BandRun:
    """One band at several control voltages, a ring for each, in one transient."""

    def __init__(self, band, voltages, period):
        self.band = band
        self.voltages = list(voltages)
        self.period = period
        self.stop = None
        self.result = None

    def deck(self, corner, cycles):
        # whole picoseconds, because a stop time a hair past the last step ends in a time step too small
        self.stop = np.ceil((SETTLE_CYCLES + cycles + 1) * self.period * 1.08 * 1e12) * 1e-12

        # a ring has no stable operating point, so the transient starts from the initial
        # conditions (uic) and the bias block settles during the first cycles
        vectors = [f"v(out{index})" for index in range(len(self.voltages))]
        vectors += [f"i(vddring{index})" for index in range(len(self.voltages))]
        title = f"ring band {self.band} vctrl " + " ".join(f"{volts:.4f}" for volts in self.voltages)
        return spice.deck(title, corner, ring_body(self.band, self.voltages),
                          analysis=f"tran 1p {picoseconds(self.stop)} uic", vectors=vectors)

    def name(self):
        return f"band{self.band:02d}"

    def edges(self, vdd, cycles):
        """For every voltage the rising edges of cycles whole periods after start-up, or None
        where the run was too short; and the longest period seen in the run."""
        out = []
        longest = 0.0
        for index in range(len(self.voltages)):
            edges = measure.crossings(self.result["time"], self.result[f"v(out{index})"], vdd / 2, "rise")
            if edges.size >= 3:
                longest = max(longest, float(np.median(np.diff(edges))))
            edges = edges[SETTLE_CYCLES:]
            out.append(edges[:cycles + 1] if edges.size >= cycles + 1 else None)
        return out, longest or None


def simulate(corner, runs, cycles):
    """Runs every band, and reruns those that ran short with the period they showed."""
    pending = list(runs)
    for attempt in range(RETRIES):
        if not pending:
            return
        jobs = [(run.deck(corner, cycles), run.name(), corner.workdir / "bands") for run in pending]
        print(f"ring: {len(jobs)} runs, try {attempt + 1}", file=sys.stderr)
        for run, result in zip(pending, spice.run_many(jobs)):
            run.result = result
        short = []
        for run in pending:
            found, seen = run.edges(corner.vdd, cycles)
            if any(edges is None for edges in found):
                run.period = 1.2 * seen if seen and seen > run.period else 2.5 * run.period
                short.append(run)
        pending = short
    if pending:
        raise measure.MeasureError(f"bands {[run.band for run in pending]} ran short after {RETRIES} tries")


def run_bands(corner, bands, voltages, cycles=CYCLES):
    """Every band through every voltage. The fastest and slowest bands run first, so the others
    get their run length from the measured periods, the period being linear in the code."""
    bands = sorted(set(bands))
    voltages = sorted(set(voltages))
    runs = {band: BandRun(band, voltages, GUESS_FASTEST_S + band * GUESS_STEP_S) for band in bands}

    ends = sorted({bands[0], bands[-1]})
    simulate(corner, [runs[band] for band in ends], cycles)

    def slowest(band):
        found, _ = runs[band].edges(corner.vdd, cycles)
        return max(float(np.mean(np.diff(edges))) for edges in found)

    first, last = slowest(ends[0]), slowest(ends[-1])
    rest = [band for band in bands if band not in ends]
    for band in rest:
        share = (band - ends[0]) / (ends[-1] - ends[0])
        runs[band].period = first + share * (last - first)
    simulate(corner, [runs[band] for band in rest], cycles)
    return runs


def frequencies(run, vdd, cycles=CYCLES):
    found, _ = run.edges(vdd, cycles)
    return [(edges.size - 1) / (edges[-1] - edges[0]) for edges in found]


def measure_bands(corner, bands, voltages, cycles=CYCLES):
    """{(band, volts): frequency in Hz} at the given corner, from the ring bench's own deck."""
    runs = run_bands(corner, bands, voltages, cycles)
    table = {}
    for band, run in runs.items():
        for volts, freq in zip(run.voltages, frequencies(run, corner.vdd, cycles)):
            table[(band, volts)] = freq
    return table


def check_curves(curves):
    table = [curves[band] for band in curves]
    if not table or not all(len(freqs) == 3 and np.all(np.isfinite(freqs)) for freqs in table):
        raise measure.MeasureError("every band needs three finite frequencies")


def landing(curves, presets):
    """Bands that the search can land on (VMID frequency in the lock range, and their neighbours),
    the landing error, and the control range each of them leaves either side of VMID."""
    check_curves(curves)
    vlo, vmid, vhi = presets
    inside = [band for band in curves if LOCK_LOW_HZ <= curves[band][1] <= LOCK_HIGH_HZ]
    if not inside:
        raise measure.MeasureError("no band has its VMID frequency between 4.0 and 6.0 GHz")
    candidates = sorted({near for band in inside for near in (band - 1, band, band + 1) if near in curves})
    steps = [abs(curves[band][1] - curves[band + 1][1]) for band in candidates if band + 1 in candidates]
    if not steps:
        raise measure.MeasureError("no neighbouring bands to take a step from")
    error_hz = 0.5 * max(steps) + SEARCH_COUNT_HZ
    margins = []
    for band in candidates:
        volts = list(presets)
        freqs = list(curves[band])
        up = measure.tuning_shift(volts, freqs, vmid, error_hz)
        down = measure.tuning_shift(volts, freqs, vmid, -error_hz)
        margins.append(min(vhi - vmid - up, vmid - vlo + down))
    return candidates, error_hz, min(margins)


def figures(curves, presets):
    check_curves(curves)
    vlo, vmid, vhi = presets
    bands = sorted(curves)
    f_low = min(curves[band][0] for band in bands)
    f_high = max(curves[band][2] for band in bands)

    overlaps = []
    for fast, slow in zip(bands[:-1], bands[1:]):
        step = curves[fast][1] - curves[slow][1]
        if step <= 0:
            raise measure.MeasureError(f"band {slow} is not slower than band {fast} at VMID")
        overlaps.append((curves[slow][2] - curves[fast][0]) / step)

    candidates, error_hz, margin = landing(curves, presets)
    gains = [(curves[band][2] - curves[band][0]) / (vhi - vlo) for band in candidates]
    return {
        "f_low_ghz": f_low / 1e9,
        "f_high_ghz": f_high / 1e9,
        "overlap_pct": 100 * measure.worst(overlaps, "min"),
        "landing_margin_mv": 1e3 * margin,
        "kv_vmid_min_ghz_per_v": measure.worst(gains, "min") / 1e9,
        "kv_vmid_max_ghz_per_v": measure.worst(gains, "max") / 1e9,
    }, candidates, error_hz


def write_table(path, curves, presets):
    vlo, vmid, vhi = presets
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["band", "f_vlo_hz", "f_vmid_hz", "f_vhi_hz",
                        "kv_low_hz_per_v", "kv_vmid_hz_per_v", "kv_high_hz_per_v"])
        for band in sorted(curves):
            low, mid, high = curves[band]
            table.writerow([band, f"{low:.6e}", f"{mid:.6e}", f"{high:.6e}",
                            f"{(mid - low) / (vmid - vlo):.6e}", f"{(high - low) / (vhi - vlo):.6e}",
                            f"{(high - mid) / (vhi - vmid):.6e}"])


def plot(path, curves, presets, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 1, len(curves)))
    for colour, band in zip(colours, sorted(curves)):
        axes.plot(presets, np.array(curves[band]) / 1e9, color=colour, linewidth=0.8, marker=".", markersize=3)
    for edge in (LOCK_LOW_HZ, LOCK_HIGH_HZ):
        axes.axhline(edge / 1e9, color="red", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"ring tuning, bands 0 (top) to 63, {corner_name}")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    png.shrink(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", type=Path, help="copy the tuning plot here as well")
    args = parser.parse_args()

    corner = spice.Corner.from_env()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    presets = tuple(share * corner.vdd for share in PRESET_SHARES)

    runs = run_bands(corner, BANDS, presets)
    curves = {band: tuple(frequencies(run, corner.vdd)) for band, run in runs.items()}

    # ring power at the fastest setting, over the measured cycles
    fastest = runs[0]
    edges = fastest.edges(corner.vdd, CYCLES)[0][-1]
    power = measure.average_power(fastest.result["time"], fastest.result[f"i(vddring{len(presets) - 1})"],
                                  corner.vdd, edges[0], edges[-1])

    # simulator speed, from the longest run
    longest = max((run.result for run in runs.values()), key=lambda result: result.steps)
    devices = transistor_count((corner.workdir / "bands" / longest.name / "deck.sp").read_text())
    rate = longest.cpu_s / (devices * longest.steps) * 1e6
    total_cpu = sum(run.result.cpu_s for run in runs.values())

    values, candidates, error_hz = figures(curves, presets)
    values["ring_power_mw"] = 1e3 * power
    values["cpu_us_per_device_step"] = rate
    print(f"ring: landing bands {candidates[0]} to {candidates[-1]}, error {error_hz / 1e6:.1f} MHz, "
          f"cpu {total_cpu:.0f} s in {len(runs)} runs",
          file=sys.stderr)

    write_table(corner.workdir / "kv.csv", curves, presets)
    plot(corner.workdir / "tuning.png", curves, presets, corner.name)
    if args.plot:
        args.plot.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(corner.workdir / "tuning.png", args.plot)

    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    spice.bench_main(main)
