"""Random-jitter estimate from simulated device noise and sensitivities, shaped by the closed loop."""

import re
from dataclasses import dataclass, field

import numpy as np

F_LOW = 10e3
F_HIGH = 125e6
POINTS_PER_DECADE = 100

# white noise on vdd over the integration band, whose jitter is a line of the estimate kept out of its
# total
SUPPLY_RMS = 1e-3

class JitterError(ValueError):
    pass


@dataclass(frozen=True)
class Spectrum:
    """A one-sided noise density (units²/Hz) at rising frequencies, read between them on log axes."""
    freq: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        freq = np.asarray(self.freq, dtype=float)
        values = np.asarray(self.density, dtype=float)
        if freq.ndim != 1 or freq.size < 2 or values.shape != freq.shape:
            raise JitterError("a spectrum needs two or more frequencies and one density each")
        if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
            raise JitterError("spectrum holds non-finite values")
        if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
            raise JitterError("spectrum frequencies must be positive and rising")
        if np.any(values < 0):
            raise JitterError("a noise density cannot be negative")
        object.__setattr__(self, "freq", freq)
        object.__setattr__(self, "density", values)

    @classmethod
    def from_root(cls, freq, per_root_hz):
        """From a density per root hertz, as ngspice and the supply bench give it."""
        values = np.asarray(per_root_hz, dtype=float)
        if np.any(values < 0):
            raise JitterError("a density per root hertz cannot be negative")
        return cls(freq, values ** 2)

    def at(self, freq):
        freq = np.asarray(freq, dtype=float)
        if np.any(freq < self.freq[0] * (1 - 1e-9)) or np.any(freq > self.freq[-1] * (1 + 1e-9)):
            raise JitterError(f"spectrum covers {self.freq[0]:.3g} to {self.freq[-1]:.3g} Hz only")
        floor = np.maximum(self.density, 1e-300)
        return np.exp(np.interp(np.log(freq), np.log(self.freq), np.log(floor)))


def grid(f_low=F_LOW, f_high=F_HIGH, per_decade=POINTS_PER_DECADE):
    if not 0 < f_low < f_high:
        raise JitterError("need 0 < f_low < f_high")
    count = int(np.ceil(per_decade * np.log10(f_high / f_low))) + 1
    return np.geomspace(f_low, f_high, count)


def integrate(freq, density, f_low=F_LOW, f_high=F_HIGH):
    """Integral of a density over [f_low, f_high], exact for a power law between neighbouring points."""
    spectrum = Spectrum(freq, density)
    inner = spectrum.freq[(spectrum.freq > f_low) & (spectrum.freq < f_high)]
    points = np.concatenate(([f_low], inner, [f_high]))
    values = spectrum.at(points)
    if np.any(values <= 0):
        return float(_trapezoid(points, values))
    f0, f1, s0, s1 = points[:-1], points[1:], values[:-1], values[1:]
    ratio = f1 / f0
    power = np.log(s1 / s0) / np.log(ratio)
    near = np.abs(power + 1) < 1e-9
    exponent = np.where(near, 1.0, power + 1)
    general = s0 * f0 / exponent * (ratio ** exponent - 1)
    return float(np.sum(np.where(near, s0 * f0 * np.log(ratio), general)))


def _trapezoid(x, y):
    return np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x))


def rms_jitter(phase_density, freq, f_carrier, f_low=F_LOW, f_high=F_HIGH):
    """Rms time jitter (s) of a carrier from its one-sided phase noise density (rad²/Hz)."""
    if not (np.isfinite(f_carrier) and f_carrier > 0):
        raise JitterError("carrier frequency must be positive")
    return float(np.sqrt(integrate(freq, phase_density, f_low, f_high)) / (2 * np.pi * f_carrier))


def white_supply(rms=SUPPLY_RMS, f_low=F_LOW, f_high=F_HIGH):
    """White noise of rms volts spread evenly over [f_low, f_high], as a density (V²/Hz)."""
    if not (np.isfinite(rms) and rms > 0):
        raise JitterError("the supply noise needs a positive rms")
    if not 0 < f_low < f_high:
        raise JitterError("need 0 < f_low < f_high")
    level = rms ** 2 / (f_high - f_low)
    return Spectrum([f_low, f_high], [level, level])


def supply_line(rms=SUPPLY_RMS):
    return f"supply, {rms * 1e3:g} mV rms"


def rejection(freq, vreg_per_vdd):
    """The regulator's rejection, the magnitude of vreg per volt of vdd at rising frequencies, as a
    Spectrum of its square, which carries a density on vdd to vreg."""
    magnitude = np.asarray(vreg_per_vdd, dtype=float)
    if magnitude.shape != np.shape(freq):
        raise JitterError("the rejection needs one magnitude at each frequency")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude < 0):
        raise JitterError("the rejection's magnitudes must be finite and not negative")
    return Spectrum(freq, magnitude ** 2)


def dbc_per_hz(phase_density):
    """Single-sideband phase noise L(f) in dBc/Hz from the one-sided phase density."""
    return 10 * np.log10(np.asarray(phase_density, dtype=float) / 2)


# free-running ring

def ring_coefficients(sensitivity, white, flicker, stages, offsets=None):
    """a2 and a3 of the ring's phase noise a2/f² + a3/f³ (rad²/Hz) from the impulse sensitivity h of
    a stage node (rad/C), sampled at equally spaced points of the cycle, and the noise current that
    each device drives into that node at the same points: its white level (A²/Hz) and flicker
    coefficient (A², density K/f), a row a device. A device's current leaves for the far end of its
    channel, whose own sensitivity (offsets, rad/C, one a device; zero for a held node) counts against
    h. Each of the equal stages adds the same.

    White noise passes through the whole sensitivity: a2 = stages·Σ mean((h - o)²·W)/(4π²). Flicker
    is slow, so a device's flicker current, scaled along the cycle by the root of its coefficient,
    reaches the phase through the cycle mean of (h - o)·√K only, and devices add in power, since their
    noise is independent: a3 = stages·Σ mean((h - o)·√K)²/(4π²)."""
    h = np.asarray(sensitivity, dtype=float)
    white = np.atleast_2d(np.asarray(white, dtype=float))
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    offsets = np.zeros(white.shape[0]) if offsets is None else np.asarray(offsets, dtype=float)
    if h.ndim != 1 or h.size < 2 or white.shape[1] != h.size or flicker.shape != white.shape \
            or offsets.shape != (white.shape[0],):
        raise JitterError("sensitivity and each device's white and flicker rows need one value per cycle point")
    if not all(np.all(np.isfinite(values)) for values in (h, white, flicker, offsets)):
        raise JitterError("ring inputs hold non-finite values")
    if np.any(white < 0) or np.any(flicker < 0):
        raise JitterError("noise levels cannot be negative")
    if not (isinstance(stages, (int, np.integer)) and stages >= 1):
        raise JitterError("stages must be a whole number of one or more")
    effective = h[None, :] - offsets[:, None]
    a2 = stages * np.sum(np.mean(effective ** 2 * white, axis=1)) / (4 * np.pi ** 2)
    a3 = stages * np.sum(np.mean(effective * np.sqrt(flicker), axis=1) ** 2) / (4 * np.pi ** 2)
    return float(a2), float(a3)


def ring_spectrum(freq, a2, a3):
    freq = np.asarray(freq, dtype=float)
    return a2 / freq ** 2 + a3 / freq ** 3


# edge timing

def edge_timing(times, white, flicker, start, stop, current):
    """Timing noise of one edge from the noise current into its node at points of its transition
    (times): its white level W (A²/Hz, one-sided) and flicker coefficient K (A², density K/f). A
    charge q put on the node before its mid crossing moves that crossing by -q/I, I being the net
    current that the devices drive into the node there (the node's capacitance times its slew), and
    the node gathers noise from start to stop (its mid crossing). W and √K are taken as linear
    between the points and level beyond them. Returns the white variance ∫(W/2)dt/I² (s²) and the
    flicker coefficient (∫√K dt)²/I² (s², timing density F/f)."""
    times = np.asarray(times, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if times.ndim != 1 or times.size == 0 or white.shape != times.shape or flicker.shape != times.shape:
        raise JitterError("an edge needs one white level and one flicker coefficient at each point")
    if not all(np.all(np.isfinite(values)) for values in (times, white, flicker, [start, stop, current])):
        raise JitterError("edge inputs hold non-finite values")
    if np.any(np.diff(times) <= 0) or not stop > start:
        raise JitterError("edge points must rise in time and the window must be positive")
    if np.any(white < 0) or np.any(flicker < 0):
        raise JitterError("noise levels cannot be negative")
    if current == 0:
        raise JitterError("an edge needs a drive current")
    span = np.unique(np.concatenate(([start, stop], times[(times > start) & (times < stop)])))
    white_charge = _trapezoid(span, np.interp(span, times, white)) / 2
    flicker_charge = _trapezoid(span, np.interp(span, times, np.sqrt(flicker)))
    return float(white_charge / current ** 2), float(flicker_charge ** 2 / current ** 2)


def timing_per_charge(current):
    """Shift of an edge's mid crossing (s) per coulomb put on its node: a charge in the direction of
    the edge (positive on a rising node, whose devices drive a positive current) brings it earlier."""
    if not (np.isfinite(current) and current != 0):
        raise JitterError("an edge needs a finite, non-zero drive current")
    return -1 / current


@dataclass(frozen=True)
class EdgeNoise:
    """Timing noise of one edge in each cycle of a clock of rate (Hz): the white variance of an edge
    (s²), independent from edge to edge, and the flicker coefficient (s², timing density F/f)."""
    rate: float
    white_s2: float
    flicker_s2: float = 0.0

    def __post_init__(self):
        if not (np.isfinite(self.rate) and self.rate > 0):
            raise JitterError("an edge rate must be positive")
        for value in (self.white_s2, self.flicker_s2):
            if not (np.isfinite(value) and value >= 0):
                raise JitterError("edge timing noise must be finite and not negative")

    def timing(self, freq):
        """One-sided timing density (s²/Hz) of the sampled edges below half their rate: the white
        variance spreads evenly over 0 to rate/2."""
        freq = np.asarray(freq, dtype=float)
        if np.any(freq <= 0) or np.any(freq > self.rate / 2 * (1 + 1e-9)):
            raise JitterError(f"edges at {self.rate:.4g} Hz carry timing noise up to {self.rate / 2:.4g} Hz only")
        return 2 * self.white_s2 / self.rate + self.flicker_s2 / freq

    def phase(self, freq, carrier):
        """Phase density (rad²/Hz) of the timing noise on a carrier."""
        return (2 * np.pi * carrier) ** 2 * self.timing(freq)


# loop shaping

def filter_impedance(freq, r1, c1, c2):
    """Impedance from vctrl to ground: R1 and C1 in series, in parallel with C2."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    series = r1 + 1 / (s * c1)
    return series / (1 + s * c2 * series)


def filter_transfer(freq, r1, c1, c2):
    """From a noise voltage in series with R1 to vctrl, with the pump open."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return (1 / (s * c2)) / (r1 + 1 / (s * c1) + 1 / (s * c2))


def gated_pump(on, off, on_time, period):
    """Pump noise in lock: the legs reach vctrl for on_time each reference period, so the on noise
    counts by that fraction and the off noise for the rest. Taking the fraction for the flicker part
    as well overstates it, since a slow current gated so passes only the square of the fraction."""
    if not (np.isfinite(on_time) and np.isfinite(period) and 0 < on_time < period):
        raise JitterError("on-time must lie between zero and the reference period")
    if not np.array_equal(on.freq, off.freq):
        raise JitterError("on and off noise need the same frequencies")
    share = on_time / period
    return Spectrum(on.freq, share * on.density + (1 - share) * off.density)


@dataclass
class Loop:
    """Small-signal constants that shape the sources: ratio, pump current (A), fine gain (Hz/V),
    filter (c2 with the ring's capacitance on vctrl), tracker gain (ring Hz per volt of vtrack) and
    hold capacitance, the ring's gain from its top rail (Hz per volt of vreg) and the regulator's
    rejection from vdd (as rejection() gives it), and the open-loop gain L(f) as a callable of
    frequency in Hz."""
    open_loop: object
    m: int
    icp: float
    kv: float
    r1: float
    c1: float
    c2: float
    kt: float = 0.0
    track_cap: float = 0.0
    kreg: float = 0.0
    rejection: Spectrum = None

    def __post_init__(self):
        if not callable(self.open_loop):
            raise JitterError("the open-loop gain must be a callable of frequency")
        for name in ("icp", "kv", "r1", "c1"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise JitterError(f"{name} must be positive")
        if not (np.isfinite(self.c2) and self.c2 >= 0):
            raise JitterError("c2 must not be negative")
        if not (isinstance(self.m, (int, np.integer)) and self.m >= 1):
            raise JitterError("m must be a whole number of one or more")

    def gain(self, freq):
        value = np.asarray(self.open_loop(freq), dtype=complex)
        if value.shape != np.shape(freq) or not np.all(np.isfinite(value)):
            raise JitterError("the open-loop gain gave no finite value at every frequency")
        return value


def shaped(loop, freq, ring=None, supply=None, pump=None, r1=None, tracker=None, divider=None, regulator=None,
           vdd=None):
    """Output phase noise (rad²/Hz at the ring) of each source given, on the frequency grid.
    ring: (a2, a3); supply: gate noise of the ring's vtrack devices (V²/Hz); pump: current noise
    into vctrl (A²/Hz); r1: voltage noise in series with R1 (V²/Hz); tracker: current noise into its
    hold capacitor (A²/Hz); divider: the timing noise of fb's edges (EdgeNoise at the fb rate), which
    the loop takes for the ring's own, M times its phase at fb; regulator: the regulator's own noise
    at vreg (V²/Hz); vdd: noise on vdd (V²/Hz), which reaches vreg through the rejection."""
    freq = np.asarray(freq, dtype=float)
    gain = loop.gain(freq)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    vco = (loop.kv / freq) ** 2
    out = {}
    if ring is not None:
        out["ring"] = ring_spectrum(freq, *ring) * high_pass
    if divider is not None:
        carrier = loop.m * divider.rate
        out["feedback divider"] = divider.phase(freq, carrier) * np.abs(gain / (1 + gain)) ** 2
    if pump is not None:
        out["pump and bias"] = pump.at(freq) * np.abs(2 * np.pi * loop.m / loop.icp * gain / (1 + gain)) ** 2
    if r1 is not None:
        transfer = np.abs(filter_transfer(freq, loop.r1, loop.c1, loop.c2)) ** 2
        out["filter R1"] = r1.at(freq) * transfer * vco * high_pass
    if supply is not None or tracker is not None:
        if not (np.isfinite(loop.kt) and loop.kt != 0):
            raise JitterError("the ring supply and tracker need the tracker gain kt")
        vtrack = (loop.kt / freq) ** 2
        if supply is not None:
            out["ring supply"] = supply.at(freq) * vtrack * high_pass
        if tracker is not None:
            if not (np.isfinite(loop.track_cap) and loop.track_cap > 0):
                raise JitterError("the tracker needs its hold capacitance")
            out["tracker"] = tracker.at(freq) / (2 * np.pi * freq * loop.track_cap) ** 2 * vtrack * high_pass
    if regulator is not None or vdd is not None:
        if not (np.isfinite(loop.kreg) and loop.kreg != 0):
            raise JitterError("the regulator and the supply need the ring's gain from vreg, kreg")
        vreg = (loop.kreg / freq) ** 2
        if regulator is not None:
            out["ring regulator"] = regulator.at(freq) * vreg * high_pass
        if vdd is not None:
            if not isinstance(loop.rejection, Spectrum):
                raise JitterError("the supply needs the regulator's rejection from vdd")
            out["supply"] = vdd.at(freq) * loop.rejection.at(freq) * vreg * high_pass
    return out


@dataclass
class Estimate:
    """The sources' phase noise and jitter, and their total; apart, lines that the total leaves out."""
    f_ring: float
    freq: np.ndarray
    spectra: dict
    jitter_s: dict = field(default_factory=dict)
    total_s: float = 0.0
    ratio: int = 1
    apart: dict = field(default_factory=dict)
    apart_s: dict = field(default_factory=dict)

    @property
    def carrier(self):
        return self.f_ring / self.ratio

    def lines(self, prefix=""):
        def row(name, value):
            return f"{prefix}jitter_estimate_{re.sub(r'[^0-9A-Za-z]+', '_', name)}_ps = {value * 1e12:.3f}"

        rows = [row(name, value) for name, value in self.jitter_s.items()]
        rows.append(row("total", self.total_s))
        rows += [row(name, value) for name, value in self.apart_s.items()]
        return rows


def estimate(loop, f_ring, f_low=F_LOW, f_high=F_HIGH, plot_path=None, title="", output=None, ratio=1,
             supply_rms=None, **sources):
    """Rms jitter (s) of each source and of their sum over [f_low, f_high], as an Estimate. sources
    as for shaped() but vdd; the ring's must be given. With output (a part name to the EdgeNoise of
    its edges at the output rate) the estimate is of the clock after the post-divider's ratio: the loop's
    phase noise, which an ideal divider passes with its timing, is divided by ratio², and the output
    path's timing noise, which no loop corrects, is added at the output carrier. With supply_rms,
    white noise of that rms on vdd over the band gives a line of its own, kept out of the total."""
    if sources.get("ring") is None:
        raise JitterError("the ring's phase noise must be given")
    if "vdd" in sources:
        raise JitterError("noise on vdd is given by its rms, supply_rms")
    if not (isinstance(ratio, (int, np.integer)) and ratio >= 1):
        raise JitterError("the post-divider ratio must be a whole number of one or more")
    freq = grid(f_low, f_high)
    if supply_rms is not None:
        sources["vdd"] = white_supply(supply_rms, f_low, f_high)
    spectra = {name: density / ratio ** 2 for name, density in shaped(loop, freq, **sources).items()}
    apart = {supply_line(supply_rms): spectra.pop("supply")} if supply_rms is not None else {}
    carrier = f_ring / ratio
    for name, edges in (output or {}).items():
        if abs(edges.rate / carrier - 1) > 1e-6:
            raise JitterError(f"{name}: edges at {edges.rate:.6g} Hz on a {carrier:.6g} Hz output")
        spectra[name] = edges.phase(freq, carrier)
    result = Estimate(f_ring, freq, spectra, ratio=ratio, apart=apart)
    for name, density in spectra.items():
        result.jitter_s[name] = rms_jitter(density, freq, carrier, f_low, f_high)
    for name, density in apart.items():
        result.apart_s[name] = rms_jitter(density, freq, carrier, f_low, f_high)
    result.total_s = rms_jitter(sum(spectra.values()), freq, carrier, f_low, f_high)
    if plot_path is not None:
        plot(result, plot_path, title)
    return result


def plot(result, path, title=""):
    """Phase noise by source and in total against offset, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from mahclk import png

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, density in result.spectra.items():
        axes.semilogx(result.freq, dbc_per_hz(density), label=f"{name}, {result.jitter_s[name] * 1e12:.2f} ps")
    axes.semilogx(result.freq, dbc_per_hz(sum(result.spectra.values())), "k", linewidth=2,
                  label=f"total, {result.total_s * 1e12:.2f} ps rms")
    for name, density in result.apart.items():
        label = f"{name}, {result.apart_s[name] * 1e12:.2f} ps, not in the total"
        axes.semilogx(result.freq, dbc_per_hz(density), "--", label=label)
    axes.set_xlabel("offset from the ring frequency (Hz)" if result.ratio == 1 else
                    f"offset from the {result.carrier / 1e9:.3g} GHz output, ring /{result.ratio} (Hz)")
    axes.set_ylabel("phase noise estimate (dBc/Hz)")
    axes.set_title(title or f"closed-loop phase noise estimate at {result.carrier / 1e9:.2f} GHz")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    png.shrink(path)
    return path


def from_sources(loop, sources, plot_path=None, title="", f_low=F_LOW, f_high=F_HIGH):
    """The estimate from a set of measured sources, as noise.measure_sources gives them, with the
    regulator's own noise (regulator, V per root hertz at vreg) in the total and the line of
    SUPPLY_RMS on vdd apart. loop must hold the pump current of the trim that the pump's noise was
    taken at, and the ring's gain from vreg and the rejection that the supply line passes through.
    Where the sources hold the divider and output path (path, as noise.measure_path gives it), the
    estimate is of phi1d at the post-divider's ratio."""
    try:
        pump = sources["pump"]
        on = Spectrum(pump["freq_hz"], pump["on_a2_per_hz"])
        off = Spectrum(pump["freq_hz"], pump["off_a2_per_hz"])
        gated = gated_pump(on, off, pump["on_time_s"], 1 / sources["ref_hz"])
        ring = (sources["ring"]["a2_rad2_hz"], sources["ring"]["a3_rad2_hz2"])
        r1 = Spectrum(sources["filter"]["freq_hz"], sources["filter"]["r1_v2_per_hz"])
        supply = Spectrum(sources["supply"]["freq_hz"], sources["supply"]["v2_per_hz"])
        regulator = Spectrum.from_root(sources["regulator"]["freq_hz"], sources["regulator"]["v_per_rthz"])
        tracker = None
        if sources.get("tracker"):
            tracker = Spectrum(sources["tracker"]["freq_hz"], sources["tracker"]["a2_per_hz"])
        f_ring = sources["f_ring_hz"]
        divider, output, ratio = None, None, 1
        if sources.get("path"):
            path = sources["path"]
            ratio = path["ratio"]
            divider = EdgeNoise(sources["ref_hz"], path["divider"]["white_s2"], path["divider"]["flicker_s2"])
            output = {name: EdgeNoise(f_ring / ratio, part["white_s2"], part["flicker_s2"])
                      for name, part in path["output"]["parts"].items()}
    except (KeyError, IndexError, TypeError) as err:
        raise JitterError(f"noise sources incomplete: {err!r}")
    return estimate(loop, f_ring, f_low, f_high, plot_path, title, output=output, ratio=ratio,
                    supply_rms=SUPPLY_RMS, ring=ring, supply=supply, pump=gated, r1=r1, tracker=tracker,
                    divider=divider, regulator=regulator)
