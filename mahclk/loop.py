"""Sampled model of the charge-pump loop: parameters of one corner, open-loop gain, margins,
closed-loop response, trim, phase-step response, and a per-reference-cycle time-domain loop."""

import heapq
import json
import math
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import control
import numpy as np
import scipy.linalg
import scipy.optimize

from mahclk import jitter, measure

SWALLOW_MAX = 8
TRIM_CODES = 16
BAND_CODES = 64
BAND_BITS = 6
PRESCALER_PULSES = 8

# crossover set point at the design nominal, with the full filter impedance (|Z| = 0.955·R1 there)
CROSSOVER_SET_HZ = 8.9e6

# calibration windows of the controller, in reference cycles
SEARCH_WINDOW = 32
GAIN_WINDOW = 256

# design nominal behind the TARGET register: ILSB·R1 is the 0.15 vdd tap times R1 (5 kohm) over
# rref (19.5 kohm), and the gain presets are VMID and the ladder's fourth tap 0.05 vdd above it; the
# ladder's header drop scales both alike
NOMINAL_LSB_R1_PER_VDD = 0.15 * 5e3 / 19.5e3
NOMINAL_GAIN_STEP_PER_VDD = 0.05
NOMINAL_REF_HZ = 250e6

# substep of the phase integral inside a reference cycle
SUBSTEP_S = 25e-12

# response data for the margins, from 1 kHz to half the reference
MARGIN_LOW_HZ = 1e3
MARGIN_POINTS_PER_DECADE = 100

# white phase noise floor of the reference for the reference_jitter row, single sideband
REFERENCE_FLOOR_DBC = -150.0


class ParamError(ValueError):
    pass


# parameters

def _number(table, key, where, positive=False, allow_zero=False):
    if key not in table:
        raise ParamError(f"{where}: missing {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamError(f"{where}.{key}: not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise ParamError(f"{where}.{key}: not finite")
    if positive and not (value > 0 or (allow_zero and value == 0)):
        raise ParamError(f"{where}.{key}: must be {'non-negative' if allow_zero else 'positive'}, is {value}")
    return value


def _vector(table, key, where, length=None, positive=False):
    if key not in table:
        raise ParamError(f"{where}: missing {key}")
    values = table[key]
    if not isinstance(values, (list, tuple)) or any(isinstance(v, bool) or not isinstance(v, (int, float))
                                                    for v in values):
        raise ParamError(f"{where}.{key}: not a list of numbers")
    values = np.asarray(values, dtype=float)
    if length is not None and values.size != length:
        raise ParamError(f"{where}.{key}: {values.size} values, need {length}")
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ParamError(f"{where}.{key}: empty or not finite")
    if positive and np.any(values <= 0):
        raise ParamError(f"{where}.{key}: must be positive")
    return values


def _table(parent, key, where):
    if key not in parent:
        raise ParamError(f"{where}: missing {key}")
    if not isinstance(parent[key], dict):
        raise ParamError(f"{where}.{key}: not an object")
    return parent[key]


@dataclass(frozen=True)
class Curve:
    """Ring frequency against vctrl, piecewise linear through measured points."""
    vctrl: np.ndarray
    freq: np.ndarray

    @classmethod
    def from_table(cls, table, where):
        vctrl = _vector(table, "vctrl_v", where)
        freq = _vector(table, "freq_hz", where, length=vctrl.size, positive=True)
        return cls.checked(vctrl, freq, where)

    @classmethod
    def checked(cls, vctrl, freq, where="curve"):
        vctrl = np.asarray(vctrl, dtype=float)
        freq = np.asarray(freq, dtype=float)
        if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < 2:
            raise ParamError(f"{where}: need two or more points")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq)) and np.all(freq > 0)):
            raise ParamError(f"{where}: points must be finite and frequencies positive")
        order = np.argsort(vctrl)
        vctrl, freq = vctrl[order], freq[order]
        if np.any(np.diff(vctrl) <= 0):
            raise ParamError(f"{where}: repeated control voltage")
        return cls(vctrl, freq)

    def at(self, volts):
        return np.interp(volts, self.vctrl, self.freq)

    def gain(self, volts):
        """Local gain in Hz/V: the slope over one point spacing either side, as np.gradient takes it."""
        return float(np.interp(volts, self.vctrl, np.gradient(self.freq, self.vctrl)))

    def covers(self, volts):
        return self.vctrl[0] <= volts <= self.vctrl[-1]


@dataclass(frozen=True)
class Bank:
    """Ring period as period0 plus the added period of each set band bit, against vctrl."""
    vctrl: np.ndarray
    period0: np.ndarray
    period_bit: np.ndarray

    @classmethod
    def from_table(cls, table, where="bank"):
        vctrl = _vector(table, "vctrl_v", where)
        period0 = _vector(table, "period0_s", where, length=vctrl.size, positive=True)
        if "period_bit_s" not in table or not isinstance(table["period_bit_s"], list) \
                or len(table["period_bit_s"]) != BAND_BITS:
            raise ParamError(f"{where}.period_bit_s: need {BAND_BITS} lists")
        bits = np.array([_vector({"bit": row}, "bit", f"{where}.period_bit_s[{k}]", length=vctrl.size)
                         for k, row in enumerate(table["period_bit_s"])])
        order = np.argsort(vctrl)
        if np.any(np.diff(vctrl[order]) <= 0):
            raise ParamError(f"{where}: repeated control voltage")
        return cls(vctrl[order], period0[order], bits[:, order])

    def period(self, band, volts):
        total = np.interp(volts, self.vctrl, self.period0)
        for bit in range(BAND_BITS):
            if (band >> bit) & 1:
                total = total + np.interp(volts, self.vctrl, self.period_bit[bit])
        return total

    def freq(self, band, volts):
        return 1.0 / self.period(band, volts)


@dataclass(frozen=True)
class Tracker:
    gm: float
    cap: float
    preset: float
    low: float
    high: float
    slope: float
    slope_freq: float | None = None
    offset: float = 0.0
    curve: Curve | None = None
    gain_curve: Curve | None = None
    reach: tuple | None = None

    def scale(self, vtrack, freq):
        """Ring frequency with the tracker at vtrack, from its frequency at the preset: along the
        measured ratio curve where there is one, else by the slope, relative to the ring frequency it
        was measured at where that is given, since the regulated supply speeds every band alike."""
        if self.curve is not None:
            return freq * np.interp(vtrack, self.curve.vctrl, self.curve.freq)
        if self.slope_freq:
            return freq * (1.0 + self.slope / self.slope_freq * (vtrack - self.preset))
        return freq + self.slope * (vtrack - self.preset)

    def rate(self, kv, freq):
        """Unity-gain angular rate of the tracking path against the fine path, rad/s."""
        kt = self.slope * freq / self.slope_freq if self.slope_freq else self.slope
        return kt * self.gm / (kv * self.cap)


@dataclass
class Mode:
    band: int
    curve: Curve


@dataclass
class Params:
    corner: str
    vdd: float
    temp: float
    ref_hz: float
    presets: dict
    vsel: tuple
    r1: float
    c1: float
    c2: float
    ring_cap: float
    ring_leak: float
    pump_up: np.ndarray
    pump_dn: np.ndarray
    divider_delay: float
    window: float
    track: Tracker
    bands: dict
    bank: Bank
    modes: dict
    force_tau: float = 0.0
    _band_curves: dict = field(default_factory=dict, repr=False)
    _band_tables: dict = field(default_factory=dict, repr=False)

    @property
    def ref_period(self):
        return 1.0 / self.ref_hz

    @classmethod
    def load(cls, path):
        try:
            table = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as err:
            raise ParamError(f"{path}: {err}")
        return cls.from_dict(table)

    @classmethod
    def from_dict(cls, table):
        if not isinstance(table, dict):
            raise ParamError("parameters must be an object")
        if not isinstance(table.get("corner"), str):
            raise ParamError("missing corner name")
        presets_table = _table(table, "presets_v", "params")
        presets = {key: _number(presets_table, key, "presets_v", positive=True)
                   for key in ("vlo", "vmid", "vhi", "vgain_lo", "vgain_hi")}
        if not presets["vlo"] < presets["vmid"] < presets["vhi"]:
            raise ParamError("presets_v: need vlo < vmid < vhi")
        if not presets["vgain_lo"] < presets["vgain_hi"]:
            raise ParamError("presets_v: need vgain_lo < vgain_hi")
        if "vsel" in presets_table:
            vsel = tuple(_vector(presets_table, "vsel", "presets_v", length=4, positive=True))
        else:
            vsel = (presets["vlo"], presets["vmid"], presets["vhi"], presets["vgain_hi"])

        track_table = _table(table, "track", "params")
        track = Tracker(
            gm=_number(track_table, "gm_s", "track", positive=True),
            cap=_number(track_table, "cap_f", "track", positive=True),
            preset=_number(track_table, "vtrack_pre_v", "track"),
            low=_number(track_table, "vtrack_min_v", "track"),
            high=_number(track_table, "vtrack_max_v", "track"),
            slope=_number(track_table, "slope_hz_per_v", "track"),
            slope_freq=_number(track_table, "freq_hz", "track", positive=True) if "freq_hz" in track_table else None,
            offset=_number(track_table, "offset_v", "track") if "offset_v" in track_table else 0.0,
            curve=_track_curve(track_table["curve"], "ratio") if "curve" in track_table else None,
            gain_curve=_track_curve(track_table["curve"], "kv_ratio") if "curve" in track_table else None,
            reach=tuple(_vector(track_table, "reach_v", "track", length=2)) if "reach_v" in track_table else None,
        )
        if not track.low <= track.preset <= track.high or track.low == track.high:
            raise ParamError("track: need vtrack_min_v <= vtrack_pre_v <= vtrack_max_v")
        if track.slope == 0:
            raise ParamError("track.slope_hz_per_v: zero")

        bands = {}
        for code, entry in _table(table, "bands", "params").items():
            band = _band_code(code, "bands")
            if not isinstance(entry, dict):
                raise ParamError(f"bands.{code}: not an object")
            bands[band] = Curve.from_table(entry, f"bands.{code}")

        modes = {}
        for key, entry in _table(table, "modes", "params").items():
            try:
                m = int(key)
            except ValueError:
                raise ParamError(f"modes: key {key!r} is not a ratio")
            if not 16 <= m <= 16 + SWALLOW_MAX or str(m) != str(key).strip():
                raise ParamError(f"modes: ratio {key!r} outside 16 to 24")
            if not isinstance(entry, dict):
                raise ParamError(f"modes.{key}: not an object")
            if "band" not in entry:
                raise ParamError(f"modes.{key}: missing band")
            modes[m] = Mode(_band_code(entry["band"], f"modes.{key}.band"), Curve.from_table(entry, f"modes.{key}"))

        params = cls(
            corner=table["corner"],
            vdd=_number(table, "vdd", "params", positive=True),
            temp=_number(table, "temp", "params"),
            ref_hz=_number(table, "ref_hz", "params", positive=True),
            presets=presets,
            vsel=vsel,
            r1=_number(table, "r1_ohm", "params", positive=True),
            c1=_number(table, "c1_f", "params", positive=True),
            c2=_number(table, "c2_f", "params", positive=True, allow_zero=True),
            ring_cap=_number(table, "ring_cap_f", "params", positive=True, allow_zero=True),
            ring_leak=_number(table, "ring_leak_a", "params"),
            pump_up=_vector(table, "pump_up_a", "params", length=TRIM_CODES, positive=True),
            pump_dn=_vector(table, "pump_dn_a", "params", length=TRIM_CODES, positive=True),
            divider_delay=_number(table, "divider_delay_s", "params", positive=True, allow_zero=True),
            window=_number(table, "window_s", "params", positive=True),
            track=track,
            bands=bands,
            bank=Bank.from_table(_table(table, "bank", "params")),
            modes=modes,
            force_tau=_number(table, "force_tau_s", "params", positive=True, allow_zero=True)
            if "force_tau_s" in table else 0.0,
        )
        if params.divider_delay >= params.ref_period:
            raise ParamError("divider_delay_s: not shorter than a reference period")
        return params

    def band_curve(self, band):
        """Every measured point of a band (its own entry and the modes that use it) as one curve,
        or None when the band was not measured."""
        if band not in self._band_curves:
            points = {}
            sources = ([self.bands[band]] if band in self.bands else []) + \
                      [mode.curve for mode in self.modes.values() if mode.band == band]
            for curve in sources:
                for volts, freq in zip(curve.vctrl, curve.freq):
                    points.setdefault(round(float(volts), 6), []).append(freq)
            if len(points) >= 2:
                volts = sorted(points)
                self._band_curves[band] = Curve.checked(volts, [np.mean(points[v]) for v in volts])
            else:
                self._band_curves[band] = None
        return self._band_curves[band]

    def band_hz(self, band, vctrl):
        """Ring frequency of a band with the tracker at its preset. A measured band follows its points
        and, beyond them, the bank's shape scaled to meet the last point. Any other band takes the
        bank's sum of bits plus the period by which the measured bands nearest in code, below and
        above, miss that sum, interpolated in code: the bits do not add exactly, and a bare sum beside
        measured neighbours can make the bank run backwards between two codes."""
        band = _band_code(band, "band")
        curve = self.band_curve(band)
        vctrl = np.asarray(vctrl, dtype=float)
        if curve is None:
            return 1.0 / (self.bank.period(band, vctrl) + self._bank_miss(band, vctrl))
        return self._measured_hz(band, curve, vctrl)

    def _bank_miss(self, band, vctrl):
        measured = [code for code in range(1 << BAND_BITS) if self.band_curve(code) is not None]
        below = max((code for code in measured if code < band), default=None)
        above = min((code for code in measured if code > band), default=None)

        def miss(code):
            return 1.0 / self._measured_hz(code, self.band_curve(code), vctrl) - self.bank.period(code, vctrl)

        if below is None and above is None:
            return np.zeros_like(vctrl)
        if below is None or above is None:
            return miss(above if below is None else below)
        share = (band - below) / (above - below)
        return (1 - share) * miss(below) + share * miss(above)

    def _measured_hz(self, band, curve, vctrl):
        bank = self.bank.freq(band, vctrl)
        low, high = curve.vctrl[0], curve.vctrl[-1]
        below = bank * (curve.freq[0] / self.bank.freq(band, low))
        above = bank * (curve.freq[-1] / self.bank.freq(band, high))
        return np.where(vctrl < low, below, np.where(vctrl > high, above, curve.at(vctrl)))

    def ring_hz(self, band, vctrl, vtrack):
        return self.track.scale(vtrack, self.band_hz(band, vctrl))

    def band_table(self, band):
        """band_hz on a 1 mV grid from 0 to vdd, for fast lookup in the per-cycle loop."""
        if band not in self._band_tables:
            grid = np.linspace(0.0, self.vdd, int(round(self.vdd / 1e-3)) + 1)
            self._band_tables[band] = (grid, self.band_hz(band, grid))
        return self._band_tables[band]


def _track_curve(table, key):
    """One column of the tracker's sweep against vtrack, kept as a Curve: ratio is the ring's
    frequency (at vtrack_v) and kv_ratio its fine gain over frequency (at kv_vtrack_v), each
    relative to the preset."""
    if not isinstance(table, dict):
        raise ParamError("track.curve: not an object")
    volts = _vector(table, "vtrack_v" if key == "ratio" else "kv_vtrack_v", "track.curve")
    values = _vector(table, key, "track.curve", length=volts.size, positive=True)
    curve = Curve.checked(volts, values, f"track.curve.{key}")
    if key == "ratio" and np.any(np.diff(curve.freq) <= 0):
        raise ParamError("track.curve: the ring must speed up with vtrack")
    return curve


def _band_code(value, where):
    if type(value) is int and 0 <= value < BAND_CODES:
        return value
    try:
        code = int(value)
    except (TypeError, ValueError):
        raise ParamError(f"{where}: band code {value!r} is not an integer")
    if not 0 <= code < BAND_CODES or str(code) != str(value).strip():
        raise ParamError(f"{where}: band code {value!r} outside 0 to 63")
    return code


# open-loop gain

@dataclass(frozen=True)
class LoopGain:
    """Small-signal constants of the loop at one operating point. c2 already holds the ring's
    capacitance on vctrl; track_rate is the tracking path's angular rate against the fine path."""
    icp: float
    kv: float
    m: int
    r1: float
    c1: float
    c2: float
    ref_hz: float
    divider_delay: float = 0.0
    track_rate: float = 0.0

    def __post_init__(self):
        for name in ("icp", "kv", "r1", "c1", "ref_hz"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ParamError(f"loop gain: {name} must be positive, is {value}")
        for name in ("c2", "divider_delay", "track_rate"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ParamError(f"loop gain: {name} must be non-negative, is {value}")
        if self.m < 1 or self.divider_delay >= 1 / self.ref_hz:
            raise ParamError("loop gain: bad ratio or divider delay")

    @property
    def bound_delay(self):
        """Delay of the continuous bound: half a reference period for the sampling, plus the divider."""
        return 0.5 / self.ref_hz + self.divider_delay

    def polynomials(self):
        """L(s) = Icp·Kv·Z(s)·(1 + ωt/s) / (M·s) as numerator and denominator in powers of s,
        highest first. Z(s) = (1 + s·R1·C1) / (s·(C1 + C2)·(1 + s·R1·C1·C2/(C1 + C2)))."""
        total = self.c1 + self.c2
        zero = self.r1 * self.c1
        pole = self.r1 * self.c1 * self.c2 / total
        gain = self.icp * self.kv / (self.m * total)
        numerator = np.array([gain * zero, gain])
        denominator = np.array([pole, 1.0, 0.0, 0.0])
        if self.track_rate > 0:
            numerator = np.polymul(numerator, [1.0, self.track_rate])
            denominator = np.polymul(denominator, [1.0, 0.0])
        return numerator, np.trim_zeros(denominator, "f")

    def transfer(self):
        return control.tf(*self.polynomials())


def impedance(freq, r1, c1, c2):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    total = c1 + c2
    return (1 + s * r1 * c1) / (s * total * (1 + s * r1 * c1 * c2 / total))


def open_loop(freq, gain, delay=None):
    """Continuous open-loop gain at freq (Hz), with a pure delay (default: the Tref/2 bound plus the
    divider delay)."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    delay = gain.bound_delay if delay is None else delay
    return gain.transfer()(s) * np.exp(-s * delay)


def margin_grid(ref_hz, low=MARGIN_LOW_HZ):
    """Frequencies (Hz) of the response data that margins are read from: MARGIN_POINTS_PER_DECADE
    from low to just under half the reference."""
    high = 0.5 * ref_hz * 0.999
    if not 0 < low < high:
        raise ParamError(f"margin grid: {low} Hz does not lie below half the reference")
    points = int(math.ceil(MARGIN_POINTS_PER_DECADE * math.log10(high / low))) + 1
    return np.geomspace(low, high, points)


def bound_response(gain, low=MARGIN_LOW_HZ):
    """L(jω)·exp(-jω(T/2 + τd)) as frequency-response data on the margin grid."""
    freq = margin_grid(gain.ref_hz, low)
    return control.frd(open_loop(freq, gain), 2 * np.pi * freq)


@dataclass(frozen=True, eq=False)
class SampledLoop:
    """Exact per-cycle loop: the pump's charge Icp·(t_fb - t_ref) lands once a reference cycle, the
    filter and ring answer continuously, and fb samples the ring's phase a divider delay before
    each edge. L(z) = Σ T·l(nT - τd)·z^-n, n ≥ 1, with l(t) the impulse response of L(s), is the
    discrete system x' = Φ·x + b·e, y = c·x with Φ = expm(A·T) and c = T·C·expm(A·(T - τd))."""
    system: control.StateSpace
    period: float

    @classmethod
    def from_gain(cls, gain):
        return cls.from_polynomials(*gain.polynomials(), gain.ref_hz, gain.divider_delay)

    @classmethod
    def from_polynomials(cls, numerator, denominator, ref_hz, delay=0.0):
        period = 1.0 / ref_hz
        if not 0 <= delay < period:
            raise ParamError("divider delay must lie within a reference period")
        a, b, c, d = control.ssdata(control.tf2ss(control.tf(numerator, denominator)))
        if np.any(d != 0):
            raise ParamError("open loop is not strictly proper")
        phi = scipy.linalg.expm(a * period)
        c_out = period * c @ scipy.linalg.expm(a * (period - delay))
        return cls(control.ss(phi, b, c_out, 0, dt=period), period)

    def response(self, freq):
        z = np.exp(2j * np.pi * np.asarray(freq, dtype=float) * self.period)
        return self.system(z)

    def step_errors(self, step, cycles):
        """fb minus ref at each reference edge after the reference moves ahead by step at edge 0."""
        closed = control.feedback(1, self.system)
        times = self.period * np.arange(cycles)
        return control.forced_response(closed, times, np.full(cycles, float(step))).outputs


def sampled_open_loop(freq, gain):
    return SampledLoop.from_gain(gain).response(freq)


def margin(response, ref_hz, low=MARGIN_LOW_HZ):
    """Crossover (Hz) and phase margin (degrees) of an open loop: a function of frequency (Hz),
    frequency-response data, or a control system. The crossover is the first fall of |L| through 1
    between low and half the reference."""
    if isinstance(response, control.LTI) and not isinstance(response, control.FrequencyResponseData):
        system = response
        if system.isdtime():
            evaluate = lambda omega: system(np.exp(1j * omega * system.dt))
        else:
            evaluate = lambda omega: system(1j * omega)
        # control warns when its gain margin search evaluates the loop at the integrators' pole
        # (z = 1); that side is read nowhere, so the warning is dropped
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", RuntimeWarning)
            _, phases, _, _, crossings, _ = control.stability_margins(system, returnall=True, method="poly")
    else:
        if isinstance(response, control.FrequencyResponseData):
            values, omega = response.frdata[0, 0], response.omega
        else:
            freq = margin_grid(ref_hz, low)
            values, omega = np.asarray(response(freq), dtype=complex), 2 * np.pi * freq
        if not np.all(np.isfinite(values)):
            raise ParamError("open loop is not finite")
        data = control.frd(values, omega, smooth=True)
        evaluate = lambda omega: data(1j * omega)
        _, phases, _, _, crossings, _ = control.stability_margins(data, returnall=True)

    if not abs(evaluate(2 * np.pi * low)) > 1:
        raise ParamError(f"open loop lies below unity at {low:.3g} Hz")
    crossings, phases = np.atleast_1d(crossings), np.atleast_1d(phases)
    index = _first_fall(crossings, evaluate, 2 * np.pi * low, np.pi * ref_hz)
    if index is None:
        raise ParamError(f"open loop does not fall through unity between {low:.3g} Hz and half the reference")
    return float(crossings[index]) / (2 * np.pi), float(phases[index])


def _first_fall(crossings, evaluate, low, high):
    """Index of the lowest crossing in (low, high) where |L| is 1 and falls. control returns every
    root of |L| = 1 that it finds, and the roots of the discrete polynomial are kept within a loose
    distance of the unit circle, so each one is tried on the response itself."""
    for index in np.argsort(crossings):
        omega = crossings[index]
        if not low < omega < high:
            continue
        before, here, after = (abs(evaluate(omega * scale)) for scale in (1 - 1e-4, 1.0, 1 + 1e-4))
        if abs(here - 1) < 1e-3 and before > 1 > after:
            return int(index)
    return None


def continuous_margin(gain):
    """Crossover and phase margin with the Tref/2 sampling bound and the divider delay."""
    return margin(bound_response(gain), gain.ref_hz)


def sampled_margin(gain):
    """Crossover and phase margin of the exact per-cycle loop."""
    return margin(SampledLoop.from_gain(gain).system, gain.ref_hz)


def step_errors(gain, step, cycles):
    """Closed-loop phase step of the exact per-cycle loop: fb minus ref at each reference edge."""
    return SampledLoop.from_gain(gain).step_errors(step, cycles)


# trim from calibration counts

def count(freq, m, window, ref_hz):
    """Prescaler pulses in a window of reference cycles, before quantisation."""
    return freq * window * PRESCALER_PULSES / (m * ref_hz)


def trim_target(lsb_r1_per_vdd=NOMINAL_LSB_R1_PER_VDD, gain_step_per_vdd=NOMINAL_GAIN_STEP_PER_VDD,
                window=GAIN_WINDOW, ref_hz=NOMINAL_REF_HZ, crossover_hz=CROSSOVER_SET_HZ):
    """TARGET register value: (8 + trim)·Δc at the set crossover. Δc = 8·W·Kv·ΔV/(M·fref) and
    (8 + trim)·ILSB·R1·Kv/(2πM) = fc give (8 + trim)·Δc = 2π·fc·8·W·ΔV/(fref·ILSB·R1). ΔV and
    ILSB·R1 both follow vdd, so the register holds one value for every corner."""
    return round(2 * math.pi * crossover_hz * PRESCALER_PULSES * window * gain_step_per_vdd
                 / (ref_hz * lsb_r1_per_vdd))


def trim_code(delta_count, target):
    """The code whose (8 + code)·Δc is nearest the target; the lower code on a tie."""
    errors = [abs((8 + code) * delta_count - target) for code in range(TRIM_CODES)]
    return int(np.argmin(errors))


def trims_from_counts(freq_low, freq_high, m, target, ref_hz, window=GAIN_WINDOW):
    """Trim codes that the controller can reach from the two gain counts, each read at either
    extreme phase of its window (floor or ceiling of the exact count)."""
    low = count(freq_low, m, window, ref_hz)
    high = count(freq_high, m, window, ref_hz)
    deltas = {int(a) - int(b) for a in (math.floor(high), math.ceil(high))
              for b in (math.floor(low), math.ceil(low))}
    return {delta: trim_code(delta, target) for delta in sorted(deltas)}


# crossover over the modes

def landing_hz(params, m):
    """Worst landing of the band search: half the larger step to either neighbour of the mode's band
    at VMID, plus one count of the search window."""
    band = params.modes[m].band
    vmid = params.presets["vmid"]
    here = float(params.band_hz(band, vmid))
    steps = [abs(here - float(params.band_hz(near, vmid))) for near in (band - 1, band + 1)
             if 0 <= near < BAND_CODES]
    return 0.5 * max(steps) + m * params.ref_hz / (PRESCALER_PULSES * SEARCH_WINDOW)


@dataclass(frozen=True)
class Case:
    m: int
    trim: int
    where: str
    pump: str
    vctrl: float
    kv: float
    crossover_hz: float
    margin_deg: float
    sampled_crossover_hz: float
    sampled_margin_deg: float


def mode_gains(params, m, target=None):
    """The loop of one mode after trim at every case, as (trim, pump, where, vctrl, LoopGain): every
    trim the counts allow, the up and down currents, and the local gain at VMID, at the lock voltage
    of the mode's band, at the worst landing either side, and at both ends of the tracker's range."""
    target = trim_target() if target is None else target
    if m not in params.modes:
        raise ParamError(f"modes: ratio {m} not measured")
    mode = params.modes[m]
    curve = mode.curve
    lock_hz = m * params.ref_hz
    vmid = params.presets["vmid"]
    f_low = float(params.band_hz(mode.band, params.presets["vgain_lo"]))
    f_high = float(params.band_hz(mode.band, params.presets["vgain_hi"]))
    trims = sorted(set(trims_from_counts(f_low, f_high, m, target, params.ref_hz).values()))

    # operating points of the fine path, as (name, vctrl, Kv at the locked frequency)
    error = landing_hz(params, m)
    points = [("vmid", vmid)]
    if curve.freq[0] <= lock_hz <= curve.freq[-1]:
        points.append(("lock", float(np.interp(lock_hz, curve.freq, curve.vctrl))))
    for sign, name in ((1, "landing_fast"), (-1, "landing_slow")):
        shift = measure.tuning_shift(curve.vctrl, curve.freq, vmid, -sign * error)
        points.append((name, vmid + shift))
    gains = [(name, volts, curve.gain(volts)) for name, volts in points]

    # with the tracker at an end of its reach the loop still locks at VMID, its fine gain over
    # frequency moved as the tracker sweep of one band shows
    if params.track.reach is None or params.track.gain_curve is None:
        raise ParamError("track: no reach or fine gain along vtrack")
    relative = curve.gain(vmid) / float(curve.at(vmid))
    for end, level in zip(("min", "max"), params.track.reach):
        gains.append((f"track_{end}", vmid, float(params.track.gain_curve.at(level)) * relative * lock_hz))

    found = []
    for trim in trims:
        for pump, currents in (("up", params.pump_up), ("dn", params.pump_dn)):
            for where, volts, kv in gains:
                if not kv > 0:
                    raise ParamError(f"mode {m}: ring gain {kv:.3g} Hz/V at {where} is not positive")
                gain = LoopGain(icp=float(currents[trim]), kv=kv, m=m, r1=params.r1, c1=params.c1,
                                c2=params.c2 + params.ring_cap, ref_hz=params.ref_hz,
                                divider_delay=params.divider_delay,
                                track_rate=params.track.rate(kv, lock_hz))
                found.append((trim, pump, where, volts, gain))
    return found


def mode_cases(params, m, target=None):
    """Crossover and margin of one mode after trim, at every case of mode_gains."""
    cases = []
    for trim, pump, where, volts, gain in mode_gains(params, m, target):
        crossover, phase = continuous_margin(gain)
        sampled_crossover, sampled_phase = sampled_margin(gain)
        cases.append(Case(m, trim, where, pump, volts, gain.kv, crossover, phase,
                          sampled_crossover, sampled_phase))
    return cases


def loop_gain(params, m, trim, vctrl, tracking=False):
    """Small-signal loop of a mode at a control voltage: the mean of the trim code's up and down
    currents, and the local gain of the mode's band there. The tracker counts only with tracking,
    since it is held in the transistor runs that the phase step is compared with."""
    if m not in params.modes:
        raise ParamError(f"modes: ratio {m} not measured")
    curve = params.band_curve(params.modes[m].band)
    if not curve.covers(vctrl):
        raise ParamError(f"mode {m}: {vctrl:.4f} V lies outside its measured curve")
    kv = curve.gain(vctrl)
    icp = 0.5 * float(params.pump_up[trim] + params.pump_dn[trim])
    rate = params.track.rate(kv, m * params.ref_hz) if tracking else 0.0
    return LoopGain(icp=icp, kv=kv, m=m, r1=params.r1, c1=params.c1, c2=params.c2 + params.ring_cap,
                    ref_hz=params.ref_hz, divider_delay=params.divider_delay, track_rate=rate)


def worst_cases(cases):
    """The cases that set each row: lowest and highest crossover, least margin of either kind."""
    cases = list(cases)
    if not cases:
        raise ParamError("no cases to judge")
    for case in cases:
        values = (case.crossover_hz, case.margin_deg, case.sampled_crossover_hz, case.sampled_margin_deg)
        if not all(math.isfinite(v) for v in values):
            raise ParamError(f"case {case} holds a non-finite figure")
    return {
        "crossover_min": min(cases, key=lambda case: case.crossover_hz),
        "crossover_max": max(cases, key=lambda case: case.crossover_hz),
        "margin": min(cases, key=lambda case: case.margin_deg),
        "sampled_margin": min(cases, key=lambda case: case.sampled_margin_deg),
    }


# closed loop and the reference

def closed_loop(open_loop):
    """H(f) = L/(1 + L) from an open loop given as a function of frequency (Hz)."""
    if not callable(open_loop):
        raise ParamError("the open loop must be a function of frequency")

    def response(freq):
        gain = np.asarray(open_loop(freq), dtype=complex)
        if gain.shape != np.shape(freq) or not np.all(np.isfinite(gain)):
            raise ParamError("open loop is not finite at every frequency")
        return gain / (1 + gain)

    return response


def _squared(closed, freq):
    if not callable(closed):
        raise ParamError("the closed loop must be a function of frequency")
    values = np.abs(np.asarray(closed(freq), dtype=complex)) ** 2
    if values.shape != np.shape(freq) or not np.all(np.isfinite(values)):
        raise ParamError("closed loop is not finite at every frequency")
    return values


def closed_loop_bandwidth(closed, ref_hz, low=MARGIN_LOW_HZ):
    """-3 dB bandwidth (Hz): the lowest frequency between low and half the reference at which |H|²
    falls through 1/2, found on the margin grid and then on H itself."""
    freq = margin_grid(ref_hz, low)
    excess = _squared(closed, freq) - 0.5
    if not excess[0] > 0:
        raise ParamError(f"closed loop lies 3 dB down or more at {low:.3g} Hz")
    falls = np.flatnonzero((excess[:-1] > 0) & (excess[1:] <= 0))
    if falls.size == 0:
        raise ParamError("closed loop does not fall 3 dB below half the reference")
    index = falls[0]
    return float(scipy.optimize.brentq(lambda f: _squared(closed, f) - 0.5, freq[index], freq[index + 1],
                                       xtol=1e-9 * freq[index], rtol=1e-12))


def closed_loop_peaking(closed, ref_hz, low=MARGIN_LOW_HZ):
    """Greatest 20·log10|H| (dB) between low and half the reference, on the margin grid and then
    about the greatest point on H itself."""
    freq = margin_grid(ref_hz, low)
    squared = _squared(closed, freq)
    index = int(np.argmax(squared))
    peak = squared[index]
    if 0 < index < freq.size - 1:
        found = scipy.optimize.minimize_scalar(lambda f: -_squared(closed, f), method="bounded",
                                               bounds=(freq[index - 1], freq[index + 1]),
                                               options={"xatol": 1e-9 * freq[index]})
        peak = max(peak, -float(found.fun))
    if not peak > 0:
        raise ParamError("closed loop passes nothing")
    return 10 * math.log10(peak)


def reference_jitter(closed, ref_hz, floor_dbc=REFERENCE_FLOOR_DBC, low=jitter.F_LOW, high=jitter.F_HIGH):
    """Rms time jitter (s) that a reference of white phase noise floor_dbc (dBc/Hz, single
    sideband) adds at the output: its phase density 2·10^(floor/10) rad²/Hz times |H|², integrated
    from low to high, over 2π·fref. The output's phase is M times that of fb, and its period M
    times shorter, so the ratio drops out."""
    if isinstance(floor_dbc, bool) or not isinstance(floor_dbc, (int, float)) or not math.isfinite(floor_dbc):
        raise ParamError(f"reference floor {floor_dbc!r} is not a level in dBc/Hz")
    if isinstance(ref_hz, bool) or not isinstance(ref_hz, (int, float)) \
            or not (math.isfinite(ref_hz) and ref_hz > 0):
        raise ParamError(f"reference frequency {ref_hz!r} is not positive")
    if not 0 < low < high <= 0.5 * ref_hz * (1 + 1e-9):
        raise ParamError(f"jitter band {low:.3g} to {high:.3g} Hz must lie below half the reference")
    freq = jitter.grid(low, high)
    density = 2 * 10 ** (floor_dbc / 10) * _squared(closed, freq)
    if not np.any(density > 0):
        raise ParamError("closed loop passes nothing")
    return math.sqrt(jitter.integrate(freq, density, low, high)) / (2 * math.pi * ref_hz)


@dataclass(frozen=True)
class ClosedCase:
    m: int
    trim: int
    where: str
    pump: str
    vctrl: float
    kv: float
    bandwidth_hz: float
    peaking_db: float
    reference_jitter_s: float


def closed_loop_cases(params, m, target=None, floor_dbc=REFERENCE_FLOOR_DBC):
    """Bandwidth, peaking and reference jitter of the exact per-cycle loop of one mode after trim,
    at every case of mode_gains."""
    cases = []
    for trim, pump, where, volts, gain in mode_gains(params, m, target):
        closed = closed_loop(SampledLoop.from_gain(gain).response)
        cases.append(ClosedCase(m, trim, where, pump, volts, gain.kv,
                                closed_loop_bandwidth(closed, gain.ref_hz),
                                closed_loop_peaking(closed, gain.ref_hz),
                                reference_jitter(closed, gain.ref_hz, floor_dbc)))
    return cases


def worst_closed_cases(cases):
    """The cases that set each closed-loop figure: least and greatest bandwidth, greatest peaking
    and greatest reference jitter."""
    cases = list(cases)
    if not cases:
        raise ParamError("no cases to judge")
    for case in cases:
        if not all(math.isfinite(v) for v in (case.bandwidth_hz, case.peaking_db, case.reference_jitter_s)):
            raise ParamError(f"case {case} holds a non-finite figure")
    return {
        "bandwidth_min": min(cases, key=lambda case: case.bandwidth_hz),
        "bandwidth_max": max(cases, key=lambda case: case.bandwidth_hz),
        "peaking": max(cases, key=lambda case: case.peaking_db),
        "reference_jitter": max(cases, key=lambda case: case.reference_jitter_s),
    }


# per-cycle time-domain loop

_FRACTIONS = {}

@dataclass
class Cycle:
    """One reference cycle of CycleLoop.step. Times are absolute, in seconds."""
    start_s: float
    ref: bool
    fb_edges_s: tuple
    up_s: float
    down_s: float
    error_s: float | None
    early: bool
    late: bool
    vctrl: float
    v1: float
    vtrack: float
    ring_hz: float
    fb_cycles: float


class CycleLoop:
    """The analog loop advanced one reference period at a time.

    State: vctrl (V, the node with C2 and the ring's capacitance), v1 (V, across C1), vtrack (V),
    the ring's phase within the divider's count (ring cycles), the detector state, the window flags
    and the time (s). The reference edge of each step lies at its start.

    step() inputs:
      band      band code 0..63 (1 bits add bank capacitance)
      trim      pump trim 0..15, Icp = pump_up_a[trim] up and pump_dn_a[trim] down
      swallow   0..8, M = 16 + swallow; a change takes effect at the next divider count
      pump_en   pump enabled; when low the pump's output is open and vctrl holds, less the ring's leak
      force     filter held at the preset selected by vsel (0 VLO, 1 VMID, 2 VHI, 3 the fourth tap),
                approached with force_tau_s
      vsel      preset select 0..3
      track_en  tracker integrates gm·(vctrl - vmid)/Ct into vtrack, held to its range
      track_pre tracker held at its preset (wins over track_en)
      ref       False leaves the reference edge out of this period (reference lost)

    step() returns a Cycle:
      start_s   time of this period's reference edge
      fb_edges_s fb rising edges inside the period (a divider delay after the ring's count)
      up_s, down_s time that up and dn were high inside the period
      error_s   fb minus ref at this reference edge, from the nearest fb edge known at the period's end
                (None before the first fb edge)
      early, late window flags: late is up still high window_s after a reference edge, early is dn still
                high window_s after an fb edge, each held until its next sample
      vctrl, v1, vtrack at the end of the period (V)
      ring_hz   mean ring frequency over the period
      fb_cycles fb cycles since the start, with the fraction (8 prescaler pulses each)
    """

    def __init__(self, params, vctrl=None, v1=None, vtrack=None, ring_phase=0.0, start_s=0.0):
        self.params = params
        self.vctrl = params.presets["vmid"] if vctrl is None else float(vctrl)
        self.v1 = self.vctrl if v1 is None else float(v1)
        self.vtrack = params.track.preset if vtrack is None else float(vtrack)
        self.ring_phase = float(ring_phase)
        self.time = float(start_s)
        self.fb_cycles = 0.0
        self.state = 0
        self.early = False
        self.late = False
        self.m_active = None
        self.pending = []
        self.last_fb = None
        self.total_cap = params.c1 + params.c2 + params.ring_cap
        c2 = params.c2 + params.ring_cap
        self.pole = params.r1 * params.c1 * c2 / self.total_cap
        self.settle = params.r1 * params.c1 / self.total_cap

    def step(self, band, trim, swallow, pump_en, force, vsel, track_en, track_pre, ref=True):
        p = self.params
        band = _band_code(band, "band")
        if not 0 <= int(trim) < TRIM_CODES or not 0 <= int(swallow) <= SWALLOW_MAX or not 0 <= int(vsel) <= 3:
            raise ParamError(f"control out of range: trim {trim}, swallow {swallow}, vsel {vsel}")
        m = 16 + int(swallow)
        if self.m_active is None:
            self.m_active = m
        start = self.time
        stop = start + p.ref_period
        up_i = float(p.pump_up[int(trim)]) if pump_en else 0.0
        dn_i = float(p.pump_dn[int(trim)]) if pump_en else 0.0
        preset = p.vsel[int(vsel)]
        if track_pre:
            self.vtrack = p.track.preset

        if ref:
            heapq.heappush(self.pending, (start, 0, "ref"))
        previous_fb = self.last_fb
        fb_edges = []
        up_time = down_time = 0.0
        ring_cycles = 0.0
        t = start
        while True:
            upcoming = self.pending[0][0] if self.pending else math.inf
            until = min(upcoming, stop)
            if until > t:
                current = (up_i if self.state > 0 else 0.0) - (dn_i if self.state < 0 else 0.0) - p.ring_leak
                reached, cycles = self._advance(t, until - t, band, current, force, preset,
                                                track_en and not track_pre, m)
                ring_cycles += cycles
                if self.state > 0:
                    up_time += reached - t
                elif self.state < 0:
                    down_time += reached - t
                t = reached
                continue

            # events at the period's end belong to the next period
            if upcoming >= stop:
                break
            when, _, kind = heapq.heappop(self.pending)
            if kind == "ref":
                self.state = min(self.state + 1, 1)
                heapq.heappush(self.pending, (when + p.window, 2, "late"))
            elif kind == "fb":
                self.state = max(self.state - 1, -1)
                fb_edges.append(when)
                self.last_fb = when
                heapq.heappush(self.pending, (when + p.window, 2, "early"))
            elif kind == "late":
                self.late = self.state > 0
            elif kind == "early":
                self.early = self.state < 0

        self.time = stop
        error = None
        if ref:
            known = fb_edges + ([previous_fb] if previous_fb is not None else [])
            if known:
                error = min(known, key=lambda edge: abs(edge - start)) - start
        return Cycle(start, bool(ref), tuple(fb_edges), up_time, down_time, error, self.early, self.late,
                     self.vctrl, self.v1, self.vtrack, ring_cycles / p.ref_period, self.fb_cycles)

    def delay_fb(self, seconds, ring_hz):
        """Moves the divider's count back by seconds of a ring at ring_hz, so that the coming fb edges
        arrive that much later: a phase step of the reference ahead of fb."""
        self.ring_phase -= seconds * ring_hz

    def _trajectory(self, times, current, force, preset):
        """vctrl and v1 at times after the segment start, with a constant current into vctrl."""
        p = self.params
        if force:
            if p.force_tau > 0:
                decay = np.exp(-times / p.force_tau)
                return preset + (self.vctrl - preset) * decay, preset + (self.v1 - preset) * decay
            return np.full_like(times, preset), np.full_like(times, preset)
        charge = (p.c2 + p.ring_cap) * self.vctrl + p.c1 * self.v1 + current * times
        final = current * self.settle
        gap = self.vctrl - self.v1
        if self.pole > 0:
            gap = final + (gap - final) * np.exp(-times / self.pole)
        else:
            gap = np.where(times > 0, final, gap)
        vctrl = (charge + p.c1 * gap) / self.total_cap
        return vctrl, vctrl - gap

    def _advance(self, t, span, band, current, force, preset, tracking, m):
        """Moves the state span seconds on, or to the divider's count if that comes first, and
        queues the fb edge. Returns the time reached and the ring cycles run."""
        p = self.params
        pieces = max(2, int(math.ceil(span / SUBSTEP_S)))
        if pieces not in _FRACTIONS:
            _FRACTIONS[pieces] = np.linspace(0.0, 1.0, pieces + 1)
        times = span * _FRACTIONS[pieces]
        vctrl, v1 = self._trajectory(times, current, force, preset)
        grid, table = p.band_table(band)
        freq = p.track.scale(self.vtrack, np.interp(vctrl, grid, table))
        cycles = np.concatenate(([0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(times))))
        needed = self.m_active - self.ring_phase
        if cycles[-1] >= needed:
            index = int(np.searchsorted(cycles, needed))
            share = (needed - cycles[index - 1]) / (cycles[index] - cycles[index - 1])
            reached = times[index - 1] + share * (times[index] - times[index - 1])
            run = needed
            self._settle(reached, current, force, preset, tracking, run, vctrl[:index + 1], times[:index + 1])
            self.ring_phase = 0.0
            self.m_active = m
            heapq.heappush(self.pending, (t + reached + p.divider_delay, 1, "fb"))
            return t + reached, run
        self._settle(span, current, force, preset, tracking, cycles[-1], vctrl, times)
        self.ring_phase += cycles[-1]
        return t + span, cycles[-1]

    def _settle(self, span, current, force, preset, tracking, cycles, vctrl_path, times):
        p = self.params
        end_vctrl, end_v1 = self._trajectory(np.array([span]), current, force, preset)
        if tracking:
            # the tracker moves by microvolts a cycle, so its own effect within the period is left out
            inside = times <= span
            path_t = np.append(times[inside], span)
            path_v = np.append(vctrl_path[inside], end_vctrl[0])
            offset = np.trapezoid(path_v - p.presets["vmid"] - p.track.offset, path_t)
            self.vtrack = float(np.clip(self.vtrack + p.track.gm / p.track.cap * offset, p.track.low, p.track.high))
        self.vctrl = float(np.clip(end_vctrl[0], 0.0, p.vdd))
        self.v1 = float(np.clip(end_v1[0], 0.0, p.vdd))
        self.fb_cycles += cycles / self.m_active
