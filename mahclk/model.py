"""Model bench: every block measurement of the loop model at one corner, its parameters, and the
crossover, phase margin and closed-loop response of every mode after trim."""

import contextlib
import json
import math
import multiprocessing
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

import numpy as np

from mahclk import blocks, jitter, logic, loop, measure, noise, spice, supply

BANK_BANDS = (0, 1, 2, 4, 8, 16, 32)
CURVE_STEP = 0.02
CURVE_POINTS = 5
TRACK_STEP = 0.02
TRACK_SHARES = (0.5, 1.0)

# settling and counted ring periods of the bank, search and tracker runs, where a few tenths of a
# per cent serve
FAST_CYCLES = (3, 4)

# the tracker sweep moves the regulated ground, so its first runs settle longer; the curves start
# from the settled state of their band at VMID
TRACK_CYCLES = (8, 4)
CURVE_CYCLES = (1, 5)

# the tracker's required reach about its preset, as ring frequency ratios
TRACK_RANGE = (0.58, 1.60)
SLOPE_MODE = 20
MODES = range(16, 25)
JITTER_MODES = (16, 24)

# the first rings run knowing nothing: long enough for 3 GHz, steps short enough for 20 GHz
PROBE_HZ = (3e9, 20e9)

# steps of the bench that may wait at once, each for its own runs' cores
STEPS = 16


def bank_guess(period, volts, vmid, vdd):
    """Range of ring frequency off VMID from its period there, wide enough for any varactor."""
    share = abs(volts - vmid) / vdd
    # vmid sits below half of vdd, so the rail lies up to 0.7 of vdd away; the low end stays positive
    return (max(0.25, 1 - 1.5 * share) / period, (1 + 1.2 * share) / period)


def search_band(freq, target):
    """The controller's band search on a frequency function of the code: a ring above the target
    keeps the bit under test, then the nearer of the final code and its slower neighbour. The
    bench runs the same steps on measured rings, a step for all modes at a time."""
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        if freq(trial) > target:
            code = trial
    candidates = [c for c in (code, code + 1) if c < 64]
    return min(candidates, key=lambda c: abs(freq(c) - target))


def bank_table(table, volts, vtrack):
    """period0 and each bit's added period at every voltage, from band 0 and the one-bit bands."""
    period0 = [1 / table[(0, v, vtrack)] for v in volts]
    period_bit = [[1 / table[(1 << bit, v, vtrack)] - 1 / table[(0, v, vtrack)] for v in volts] for bit in range(6)]
    for bit, row in enumerate(period_bit):
        if not all(step > 0 for step in row):
            raise measure.MeasureError(f"band bit {bit} does not slow the ring: {row}")
    return {"vctrl_v": list(volts), "period0_s": period0, "period_bit_s": period_bit}


def curve_volts(vmid, extra):
    volts = {round(vmid + CURVE_STEP * k, 5) for k in range(-CURVE_POINTS, CURVE_POINTS + 1)}
    for value in extra:
        if min(abs(value - v) for v in volts) > 1e-3:
            volts.add(round(value, 5))
    return sorted(volts)


def track_sweep(table, band, vmid, levels, vtpre):
    """At every vtrack level where the ring ran at VMID, its frequency over that at the preset
    (ratio); and at every level where it also ran 20 mV either side, its fine gain over its
    frequency, over the same at the preset (kv_ratio, at kv_vtrack_v)."""
    rows, gains = [], []
    for level in levels:
        low, mid, high = (table.get((band, round(vmid + d, 5), level)) for d in (-CURVE_STEP, 0.0, CURVE_STEP))
        if mid is None:
            continue
        rows.append((level, mid))
        if low is not None and high is not None:
            gains.append((level, (high - low) / (2 * CURVE_STEP) / mid))
    preset = [row for row in rows if row[0] == vtpre]
    preset_gain = [row for row in gains if row[0] == vtpre]
    if not preset or not preset_gain or len(rows) < 3 or len(gains) < 2:
        raise measure.MeasureError("the ring ran at too few tracker levels, or not about VMID at the preset")
    return {"vtrack_v": [row[0] for row in rows], "ratio": [row[1] / preset[0][1] for row in rows],
            "kv_vtrack_v": [row[0] for row in gains], "kv_ratio": [row[1] / preset_gain[0][1] for row in gains]}


def track_reach(sweep, preset, ends):
    """vtrack at which the ring reaches each end of TRACK_RANGE about its frequency at the preset,
    along the measured levels, held inside the tracker's own ends and the levels at which the ring
    ran; and the ratio reached there."""
    volts = np.asarray(sweep["vtrack_v"], dtype=float)
    ratio = np.asarray(sweep["ratio"], dtype=float)
    if np.any(np.diff(ratio) <= 0):
        raise measure.MeasureError(f"ring frequency does not rise with vtrack: {ratio}")
    reach = {}
    for name, wanted, limit in (("min", TRACK_RANGE[0], max(ends[0], volts[0])),
                                ("max", TRACK_RANGE[1], min(ends[1], volts[-1]))):
        at = float(np.interp(wanted, ratio, volts))
        at = max(at, limit) if name == "min" else min(at, limit)
        reach[name] = (at, float(np.interp(at, volts, ratio)))
    return reach


@contextlib.contextmanager
def side_by_side():
    """Threads for the bench's steps and worker processes for the jitter estimate's runs. A failed
    step cancels every step that has not started, so that the bench ends with the runs in hand."""
    threads = ThreadPoolExecutor(max_workers=STEPS)
    processes = ProcessPoolExecutor(max_workers=len(JITTER_MODES) + 2, mp_context=multiprocessing.get_context("spawn"))
    try:
        yield threads, processes
    except BaseException:
        for pool in (threads, processes):
            pool.shutdown(wait=False, cancel_futures=True)
        raise
    finally:
        threads.shutdown()
        processes.shutdown()


def track_sides(levels, vtpre):
    """The tracker sweep's steps as chains that run side by side: its low and its high levels apart,
    where each lies a tracker step or more beyond the preset, and otherwise all in one chain. Apart,
    no step of either side takes its guess or its rings' start from the other side, so each step runs
    exactly as in one chain."""
    low = [step for step, level in levels.items() if level < vtpre]
    high = [step for step, level in levels.items() if level >= vtpre]
    apart = all(levels[step] <= round(vtpre - TRACK_STEP, 5) for step in low) and \
        all(levels[step] >= round(vtpre + TRACK_STEP, 5) for step in high)
    return [low, high] if apart and low and high else [list(levels)]


def main():
    corner = spice.Corner.from_env()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd
    spent = {}

    # no bench waits on this one, so its runs take the cores that the others leave
    spice.yield_bench()

    with side_by_side() as (threads, processes):
        # the jitter estimate's CPU is that of the processes its worker ran, because the bench's other
        # runs share this process
        jitter_cpu = []

        def in_worker(function, *args, **options):
            result, cpu = processes.submit(noise.counted, function, *args, **options).result()
            jitter_cpu.append(cpu)
            return result

        noise_taps = threads.submit(in_worker, noise.bias_taps, corner)

        # the regulator's rejection from vdd and its own noise at vreg, for the supply and regulator lines
        supply_runs = {"rejection": threads.submit(in_worker, supply.rejection, corner, corner.workdir / "supply"),
                       "regulator": threads.submit(in_worker, supply.regulator_noise, corner,
                                                   corner.workdir / "supply")}

        # bias taps, then pump, tracker, lock window and filter preset beside the rings
        taps = blocks.presets(corner)
        vmid, vtpre = round(taps["vmid"], 5), round(taps["vtpre"], 5)
        block_runs = {"pump": threads.submit(blocks.pump_currents, corner, vmid),
                      "tracker": threads.submit(blocks.tracker, corner, vmid, vtpre),
                      "window": threads.submit(blocks.lock_window, corner),
                      "preset": threads.submit(blocks.force_time_constant, corner)}

        # bank: band 0 and each one-bit band at the presets and at both rails, sized from bands 0 and 32 at
        # VMID. Acquisition swings vctrl from rail to rail, so the loop model needs the ring's gain out there
        probes = [(0, vmid, vtpre), (32, vmid, vtpre)]
        rings = blocks.Rings(corner)
        probe, _ = rings.measure(probes, folder="probe", size=1, cycles=FAST_CYCLES,
                                 guess_hz={point: PROBE_HZ for point in probes})
        bank_volts = sorted({round(v, 5) for v in (0.0, taps["vlo"], vmid, taps["vhi"], vdd)})
        fast, slow = 1 / probe[(0, vmid, vtpre)], 1 / probe[(32, vmid, vtpre)]
        guesses = {(b, v, vtpre): bank_guess(fast + b / 32 * (slow - fast), v, vmid, vdd)
                   for b in BANK_BANDS for v in bank_volts}
        table, _ = rings.measure(list(guesses), guess_hz=guesses, folder="bank", size=len(bank_volts),
                                 cycles=FAST_CYCLES)
        bank = bank_table(table, bank_volts, vtpre)
        bank_model = loop.Bank.from_table(bank)

        # each mode's band: the controller's search run step by step on measured bands at VMID
        at_vmid = {band: table[(band, vmid, vtpre)] for band in BANK_BANDS}
        codes = {m: 0 for m in MODES}

        def measure_at_vmid(bands, label):
            missing = sorted({b for b in bands if b not in at_vmid})
            if not missing:
                return
            guesses = {(b, vmid, vtpre): (0.6 * float(bank_model.freq(b, vmid)),
                                          1.5 * float(bank_model.freq(b, vmid))) for b in missing}
            found, _ = rings.measure(list(guesses), guess_hz=guesses, folder=label, cycles=FAST_CYCLES)
            at_vmid.update({band: freq for (band, _, _), freq in found.items()})

        for bit in reversed(range(6)):
            trials = {m: codes[m] | (1 << bit) for m in MODES}
            measure_at_vmid(trials.values(), f"search{bit}")
            for m in MODES:
                if at_vmid[trials[m]] > m * blocks.REF_HZ:
                    codes[m] = trials[m]
        measure_at_vmid([codes[m] + 1 for m in MODES if codes[m] < 63], "search_last")
        mode_bands = {m: search_band(at_vmid.get, m * blocks.REF_HZ) for m in MODES}

        # random jitter, an estimate: ring impulse sensitivity and .noise, pump, bias, R1 and tracker
        # noise from .noise, shaped by the sampled loop at the lowest and highest M; the feedback divider
        # and the output path from .noise at their switching points, once at the lowest M. All but the
        # pump's noise, which waits for the trim, run from here beside the rest of the bench
        first = JITTER_MODES[0]
        settings_runs = {m: threads.submit(lambda m, band: in_worker(noise.lock_settings, corner, m, band=band,
                                                                     taps=noise_taps.result()), m, mode_bands[m])
                         for m in JITTER_MODES}
        path_run = threads.submit(lambda settings: in_worker(noise.measure_path, corner, settings.result(), first),
                                  settings_runs[first])
        source_runs = {m: threads.submit(lambda m, settings: in_worker(noise.sources_but_pump, corner, m,
                                                                       settings.result()), m, settings_runs[m])
                       for m in JITTER_MODES}

        # every mode's band about VMID with the tracker at its preset, and the ring's charge on vctrl in
        # the slope mode's band; beside them, the slope mode's ring at VMID 20 mV of vtrack either side
        # of the tracker preset. Neither takes its rings' start from the other: the curves start from
        # rings at the preset, and the tracker's rings from the slope band's ring at VMID, which ran
        # before the curves and which they leave as it was (their capacitance point)
        slope_band = mode_bands[SLOPE_MODE]
        expected = at_vmid[slope_band]
        centre = [round(vtpre + d, 5) for d in (-TRACK_STEP, TRACK_STEP)]
        points = [(slope_band, vmid, level) for level in centre]
        centre_run = threads.submit(rings.measure, points, folder="track", cycles=TRACK_CYCLES, allow_stopped=True,
                                    guess_hz={point: (0.7 * expected, 1.3 * expected) for point in points})
        curve_points = {m: curve_volts(vmid, [taps["vgain_lo"], taps["vgain_hi"]]) for m in mode_bands}
        points = {(band, v, vtpre) for m, band in mode_bands.items() for v in curve_points[m]}
        cap_point = (slope_band, vmid, vtpre)
        guesses = {point: (0.85 * at_vmid[point[0]], 1.15 * at_vmid[point[0]]) for point in points}
        found, charge = rings.measure(points, guess_hz=guesses, cap_point=cap_point, folder="curves",
                                      cycles=CURVE_CYCLES)
        ring_leak, ring_cap = charge

        # the divider delay at 6 GHz beside the tracker sweep
        band24 = mode_bands[24]
        divider_run = threads.submit(blocks.divider_delay, corner, band24, vmid, vtpre, 8,
                                     found[(band24, vmid, vtpre)], rings.ground((band24, vmid, vtpre)))

        (pump_up, pump_dn), spent["pump"] = block_runs["pump"].result()
        track, spent["tracker"] = block_runs["tracker"].result()
        (window_late, window_early), spent["window"] = block_runs["window"].result()
        force_tau, spent["preset"] = block_runs["preset"].result()

        # tracker: about VMID at levels of vtrack out to both ends of the tracker, for its slope, reach
        # and fine gain
        sweep, _ = centre_run.result()
        sweep.update({point: freq for point, freq in found.items() if point[0] == slope_band})
        centre.append(vtpre)
        sweep_freqs = {level: sweep[(slope_band, vmid, level)] for level in centre}
        if any(freq is None for freq in sweep_freqs.values()):
            raise measure.MeasureError("the ring stopped within 20 mV of the tracker preset")
        steps = {(share, end): round(vtpre + share * (end - vtpre), 5)
                 for share in TRACK_SHARES for end in (track["vtrack_min_v"], track["vtrack_max_v"])}

        def sweep_side(side):
            known, reached_all = dict(sweep_freqs), {}
            for share, end in side:
                level = steps[(share, end)]

                # from the two measured levels nearest this one, along their line, with a wide margin
                (_, a), (_, b) = sorted((abs(other - level), other) for other in known)[:2]
                expected = known[a] + (known[b] - known[a]) * (level - a) / (b - a)
                guess = (max(0.4 * expected, 0.3 * known[a]), max(1.4 * expected, 1.1 * known[a]))
                points = [(slope_band, round(vmid + d, 5), level) for d in (-CURVE_STEP, 0.0, CURVE_STEP)]
                reached, _ = rings.measure(points, folder=f"track_{share:.2f}_{'high' if end > vtpre else 'low'}",
                                           cycles=TRACK_CYCLES, allow_stopped=True,
                                           guess_hz={point: guess for point in points})
                reached_all.update(reached)
                if reached[points[1]] is not None:
                    known[level] = reached[points[1]]
            return reached_all

        for reached in threads.map(sweep_side, track_sides(steps, vtpre)):
            sweep.update(reached)
        levels = sorted(set(centre) | set(steps.values()))
        sweep_table = track_sweep(sweep, slope_band, vmid, levels, vtpre)
        reach = track_reach(sweep_table, vtpre, (track["vtrack_min_v"], track["vtrack_max_v"]))
        slope = (sweep[(slope_band, vmid, round(vtpre + TRACK_STEP, 5))]
                 - sweep[(slope_band, vmid, round(vtpre - TRACK_STEP, 5))]) / (2 * TRACK_STEP)

        delays, spent["divider"] = divider_run.result()
        spent["rings"] = rings.cpu
        print("model: cpu " + ", ".join(f"{name} {value:.0f} s" for name, value in spent.items())
              + f" in {rings.runs} ring runs", file=sys.stderr)

        modes = {}
        for m, band in sorted(mode_bands.items()):
            volts = curve_points[m]
            modes[str(m)] = {
                "band": band, "vctrl_v": volts, "freq_hz": [found[(band, v, vtpre)] for v in volts]}
        bands = {str(b): {"vctrl_v": bank_volts, "freq_hz": [table[(b, v, vtpre)] for v in bank_volts]}
                 for b in BANK_BANDS}
        params = {
            "corner": corner.name, "vdd": vdd, "temp": corner.temp, "ref_hz": blocks.REF_HZ,
            "source": f"model bench, schematic, corner {corner.name}",
            "presets_v": {key: taps[key] for key in ("vlo", "vmid", "vhi", "vgain_lo", "vgain_hi", "vsel")},
            "r1_ohm": blocks.R1 * corner.rscale, "c1_f": blocks.C1 * corner.cscale,
            "c2_f": blocks.C2 * corner.cscale + 2e-15 * corner.wire,
            "ring_cap_f": ring_cap, "ring_leak_a": ring_leak,
            "pump_up_a": pump_up, "pump_dn_a": pump_dn,
            "divider_delay_s": float(np.mean(delays)),
            "window_s": 0.5 * (window_late + window_early),
            "force_tau_s": force_tau,
            "track": {**{key: track[key] for key in ("gm_s", "cap_f", "vtrack_pre_v", "vtrack_min_v",
                                                     "vtrack_max_v", "offset_v")},
                      "slope_hz_per_v": slope, "freq_hz": sweep[(slope_band, vmid, vtpre)], "band": slope_band,
                      "curve": sweep_table, "reach_v": [reach["min"][0], reach["max"][0]]},
            "bands": bands, "bank": bank, "modes": modes,
        }
        (corner.workdir / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        model = loop.Params.from_dict(params)

        # crossover and margin of every mode after trim
        target = loop.trim_target()
        cases = {m: loop.mode_cases(model, m, target) for m in MODES}
        worst = loop.worst_cases([case for found in cases.values() for case in found])
        for m, found in cases.items():
            trims = sorted({case.trim for case in found})
            at_vmid_case = next(case for case in found if case.where == "vmid" and case.pump == "up")
            print(f"model: M {m} band {mode_bands[m]} trim {trims} Kv(vmid) {at_vmid_case.kv / 1e9:.3f} GHz/V "
                  f"crossover {min(c.crossover_hz for c in found) / 1e6:.2f} to "
                  f"{max(c.crossover_hz for c in found) / 1e6:.2f} MHz "
                  f"margin {min(c.margin_deg for c in found):.1f} deg, exact {min(c.sampled_margin_deg for c in found):.1f}",
                  file=sys.stderr)
        for name, case in worst.items():
            print(f"model: {name} from M {case.m}, trim {case.trim}, {case.where}, pump {case.pump}, "
                  f"vctrl {case.vctrl:.4f} V, Kv {case.kv / 1e9:.3f} GHz/V", file=sys.stderr)

        # the pump's noise at each jitter mode's trim, beside the cold start
        trims = {m: next(case.trim for case in cases[m] if case.where == "vmid" and case.pump == "up")
                 for m in JITTER_MODES}
        pump_runs = {m: threads.submit(lambda sources, trim: in_worker(noise.with_pump_noise, corner, sources.result(),
                                                                       trim), source_runs[m], trims[m])
                     for m in JITTER_MODES}

        # closed loop of every case, and what the reference's own noise adds through it
        closed = [case for m in MODES for case in loop.closed_loop_cases(model, m, target)]
        closed_worst = loop.worst_closed_cases(closed)
        for name, case in closed_worst.items():
            print(f"model: {name} from M {case.m}, trim {case.trim}, {case.where}, pump {case.pump}, "
                  f"bandwidth {case.bandwidth_hz / 1e6:.3f} MHz, peaking {case.peaking_db:.3f} dB, "
                  f"reference jitter {1e12 * case.reference_jitter_s:.4f} ps", file=sys.stderr)

        print("phase_margin_deg is the continuous loop with a Tref/2 sampling delay and the divider delay; "
              "phase_margin_exact_deg is the exact per-cycle loop")
        print("closed_loop_bw_min_mhz, closed_loop_bw_max_mhz and peaking_db are the -3 dB bandwidth and peaking "
              "of the exact per-cycle loop's reference-to-output phase transfer L(z)/(1 + L(z)) over every case "
              "of M 16 to 24 after trim; reference_jitter_ps is the jitter that a reference with a white floor of "
              "reference_floor_dbc (dBc/Hz, single sideband) adds at the output through it, worst case, "
              "10 kHz to 125 MHz")
        print(f"TARGET register {target}")
        values = {
            "crossover_min_mhz": worst["crossover_min"].crossover_hz / 1e6,
            "crossover_max_mhz": worst["crossover_max"].crossover_hz / 1e6,
            "phase_margin_deg": worst["margin"].margin_deg,
            "phase_margin_exact_deg": worst["sampled_margin"].sampled_margin_deg,
            "closed_loop_bw_min_mhz": closed_worst["bandwidth_min"].bandwidth_hz / 1e6,
            "closed_loop_bw_max_mhz": closed_worst["bandwidth_max"].bandwidth_hz / 1e6,
            "peaking_db": closed_worst["peaking"].peaking_db,
            "reference_floor_dbc": loop.REFERENCE_FLOOR_DBC,
            "reference_jitter_ps": 1e12 * closed_worst["reference_jitter"].reference_jitter_s,
        }
        for m, found in cases.items():
            vmid_case = next(case for case in found if case.where == "vmid" and case.pump == "up")
            values[f"m{m}_trim"] = vmid_case.trim
            values[f"m{m}_band"] = mode_bands[m]
            values[f"m{m}_crossover_mhz"] = vmid_case.crossover_hz / 1e6
            values[f"m{m}_kv_ghz_per_v"] = vmid_case.kv / 1e9
            values[f"m{m}_phase_margin_deg"] = min(case.margin_deg for case in found)
        values.update({
            "ilsb_ua": 1e6 * float(np.mean(np.diff(pump_up))),
            "pump_mismatch_pct": 100 * float(np.max(np.abs(np.array(pump_up) - pump_dn) / np.array(pump_up))),
            "ring_cap_ff": 1e15 * ring_cap,
            "ring_leak_na": 1e9 * ring_leak,
            "divider_delay_ps": 1e12 * params["divider_delay_s"],
            "window_ps": 1e12 * params["window_s"],
            "force_tau_ns": 1e9 * force_tau,
            "track_gm_us": 1e6 * track["gm_s"],
            "track_cap_pf": 1e12 * track["cap_f"],
            "track_offset_mv": 1e3 * track["offset_v"],
            "track_slope_ghz_per_v": slope / 1e9,
            "track_reach_low_pct": 100 * (reach["min"][1] - 1),
            "track_reach_high_pct": 100 * (reach["max"][1] - 1),
            "ring_runs": rings.runs,
            "cpu_s": sum(spent.values()),
        })

        # cold start: the controller's RTL closed around this corner's loop, every M
        cold_us, cold_m, cold_passed = logic.cold_start(corner.workdir / "params.json", corner.workdir / "logic")
        print("cold_start_us is the controller's RTL on Icarus closed around this corner's loop model, slowest M")
        values.update({"cold_start_us": cold_us, "cold_start_m": cold_m, "cold_start_cases_passed": int(cold_passed)})

        path = path_run.result()
        measured = {m: run.result() for m, run in pump_runs.items()}
        rejection, regulator = (noise.listed(run.result()) for run in supply_runs.values())
    print(f"jitter: divider and output path at M = {first}, /{path['ratio']}, band {path['band']}, "
          f"{path['output']['edge']} the noisier phi1d edge, cpu {path['cpu_s']:.0f} s", file=sys.stderr)
    worst_rejection = int(np.argmax(rejection["vreg_per_vdd"]))
    print(f"jitter: ring {rejection['ring_hz_per_v'] / 1e9:.3f} GHz per volt of vreg, vreg per volt of vdd "
          f"{rejection['vreg_per_vdd'][0]:.4f} at {rejection['freq_hz'][0]:.3g} Hz and at most "
          f"{rejection['vreg_per_vdd'][worst_rejection]:.4f} at {rejection['freq_hz'][worst_rejection]:.3g} Hz",
          file=sys.stderr)
    through = dict(rejection, ring_hz_per_vdd=[abs(rejection["ring_hz_per_v"]) * value
                                               for value in rejection["vreg_per_vdd"]])
    (corner.workdir / "supply_rejection.json").write_text(json.dumps(through, indent=1) + "\n")

    totals, supplied, results = {}, {}, {}
    for m in JITTER_MODES:
        sources = measured[m]
        sources.update(path=path, rejection=rejection, regulator=regulator)
        shaping, _, _ = noise.loop_for(sources, corner, params["divider_delay_s"])
        result = jitter.from_sources(shaping, sources, plot_path=corner.workdir / f"jitter_m{m}.png",
                                     title=f"phase noise estimate of phi1d, {corner.name}, M = {m}, "
                                           f"/{path['ratio']}, schematic")
        (corner.workdir / f"jitter_sources_m{m}.json").write_text(json.dumps(sources, indent=1, default=float))
        totals[m], supplied[m], results[m] = result.total_s, result.apart_s[jitter.supply_line()], result
        for line in result.lines(f"m{m}_"):
            print(line)
    worst_m = max(totals, key=totals.get)
    (corner.workdir / "jitter_worst.png").write_bytes((corner.workdir / f"jitter_m{worst_m}.png").read_bytes())
    print(f"jitter_ps is an estimate from .noise and the ring's impulse sensitivity of phi1d's "
          f"{path['output']['edge'].split()[-1]} edge, the whole path from the ring through the post-divider at "
          f"/{path['ratio']} and the feedback divider, worst of M = {', '.join(str(m) for m in JITTER_MODES)} "
          f"(M = {worst_m}, {results[worst_m].carrier / 1e9:.3f} GHz), 10 kHz to 125 MHz")
    values["jitter_ps"] = 1e12 * totals[worst_m]
    worst_supply = max(supplied, key=supplied.get)
    print(f"supply_jitter_ps is the jitter that {1e3 * jitter.SUPPLY_RMS:g} mV rms of white noise on vdd, 10 kHz to "
          f"125 MHz, adds to phi1d through the regulator's rejection (supply_rejection.json) and the ring's gain "
          f"from vreg, shaped as the ring's own noise, worst of M = {', '.join(str(m) for m in JITTER_MODES)} "
          f"(M = {worst_supply}); jitter_ps takes vdd as quiet and holds the regulator's own noise, and "
          f"jitter_with_supply_ps is the root-sum-square of the two")
    values["supply_jitter_ps"] = 1e12 * supplied[worst_supply]
    values["jitter_with_supply_ps"] = 1e12 * math.hypot(totals[worst_m], supplied[worst_supply])
    values["jitter_path_cpu_s"] = path["cpu_s"]
    values["jitter_cpu_s"] = sum(jitter_cpu)

    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    spice.bench_main(main)
