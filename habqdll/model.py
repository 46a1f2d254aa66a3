"""Sampled loop model of habqdll: the plant one CKDIV update at a time, and the logic's rules in Python."""

import bisect
import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

CODES = 128
BANDS = 4
CENTRE_TRIM = 64
CENTRE_FINE_TRIM = 16
FAST_GUARD = 121
SLOW_GUARD = 6
NOMINAL_HZ = 3.2e9
# input range of the specification, where the fit's line runs and period slopes were taken
SLOW_HZ = 2.5e9
FAST_HZ = 4.0e9
CYCLES_PER_UPDATE = 16
VREG_CENTRE = 0.48
# below this supply the line stops and the detector sees no edges
VREG_RUNNING = 0.30

MODES = {"normal": 0, "swap": 1, "half_line": 2, "duty_l": 3, "duty_p4": 4, "offset": 5, "offset_swap": 6}


LOCK_DISTANCE = 2
LOSS_DISTANCE = 4
HANDOVER_UPDATES = 16
PINNED_UPDATES = 32

VDD_STEP_V = 0.035
LOCK_FREQUENCIES = (SLOW_HZ, NOMINAL_HZ, FAST_HZ)
STEP_FREQUENCIES = (SLOW_HZ, NOMINAL_HZ, FAST_HZ)
COLD_START_FREQUENCIES = (SLOW_HZ, FAST_HZ)
RIPPLE_PHASES = 16

CORNERS = ("tt", "ss", "ff")
PARAMS_FOLDER = Path(__file__).resolve().parent / "params"

class ModelError(ValueError):
    pass


def interp(x, xp, fp):
    """np.interp for one value, to the bit, without numpy's per-call cost on the plant's every cycle."""
    x = float(x)
    last = len(xp) - 1
    if x != x or last < 1:
        return float(np.interp(x, xp, fp))
    if x >= xp[last]:
        return float(fp[last])
    if x < xp[0]:
        return float(fp[0])
    j = bisect.bisect_right(xp, x) - 1
    if xp[j] == x:
        return float(fp[j])
    low, high = float(fp[j]), float(fp[j + 1])
    slope = (high - low) / (float(xp[j + 1]) - float(xp[j]))
    value = slope * (x - float(xp[j])) + low
    if value != value:
        value = slope * (x - float(xp[j + 1])) + high
        if value != value and low == high:
            value = low
    return value


def clip(value, low, high):
    """np.clip for one value (a NaN stays NaN)."""
    return float(min(max(value, low), high))


@dataclass
class Params:
    corner: str
    vref_v: list
    reference_tau_s: float
    reference_vdd_gain: float
    regulator_wn_rad_s: float
    regulator_zeta: float
    regulator_vdd_dc: float
    regulator_vdd_ripple: list
    drop_v: list
    line_s: list
    line_frequency_hz: list
    line_period_slope: list
    line_period_vreg: list
    detector_gain_v_per_s: float
    detector_vreg_v: float
    detector_limit_v: float
    filter_taus_s: list
    detector_offset_v: float
    timing_offset_s: float
    tmode_feedthrough_v: float
    # the test mode's own offset: its output less the normal modes' DC offset, as both port
    # configurations read it alike
    tmode_offset_v: float
    trim_step_v: float
    comparator_noise_v: float
    duty_gain_v_per_s: float
    duty_buffer_v: float
    duty_error_s: float
    duty_step_s: float
    line_duty_drift_s: float
    half_line_error_s: float
    half_line_step_s: float
    receiver_vdd_s_per_v: float
    output_path_ratio: float
    latency_updates: int = 0
    # a fit for one frequency measures bands 0 to bands_measured - 1 at their own frequency only: the
    # other bands' rows and the period slopes are then NaN, and any use of them is an error
    bands_measured: int = BANDS
    sources: dict = field(default_factory=dict)

    LINE_FIELDS = ("line_s", "drop_v", "line_frequency_hz", "line_period_slope", "line_period_vreg")
    # A fit for one frequency (the loop bench's) also leaves these NaN: the loop's trajectory runs
    # without comparator noise, duty mode or a VDD change, and the plant refuses any use of them.
    LEAN_FIELDS = ("comparator_noise_v", "duty_gain_v_per_s", "duty_buffer_v", "receiver_vdd_s_per_v")

    def check(self):
        vref = np.asarray(self.vref_v, float)
        if vref.shape != (CODES,) or not np.all(np.isfinite(vref)) or not np.all(np.diff(vref) > 0):
            raise ModelError("vref_v needs 128 finite values rising with the code")
        if not isinstance(self.bands_measured, int) or not 1 <= self.bands_measured <= BANDS:
            raise ModelError(f"bands_measured must be 1 to {BANDS}")
        measured = self.bands_measured
        if len(self.line_s) != BANDS or any(len(row) != 3 for row in self.line_s):
            raise ModelError("line_s needs three coefficients for each of four bands")
        if len(self.drop_v) != BANDS or any(len(row) != 2 for row in self.drop_v):
            raise ModelError("drop_v needs an offset and a slope for each of four bands")
        if len(self.line_frequency_hz) != BANDS:
            raise ModelError("line_frequency_hz needs a frequency for each of four bands")
        for name in ("line_s", "drop_v", "line_frequency_hz"):
            rows = np.asarray(getattr(self, name), float).reshape(BANDS, -1)
            if not np.all(np.isfinite(rows[:measured])):
                raise ModelError(f"{name} is not finite for a measured band")
            if not np.all(np.isnan(rows[measured:])):
                raise ModelError(f"{name} has values for a band the fit did not measure")
        if not min(self.line_frequency_hz[:measured]) > 0:
            raise ModelError("line_frequency_hz needs a positive frequency for each measured band")
        slopes = np.asarray(self.line_period_slope, float)
        supplies = np.asarray(self.line_period_vreg, float)
        if slopes.shape != (2,) or supplies.shape != (2,):
            raise ModelError("two period slopes at two rising line supplies are needed")
        unmeasured = measured < BANDS and np.all(np.isnan(slopes)) and np.all(np.isnan(supplies))
        if not unmeasured and not (np.all(np.isfinite(slopes)) and np.all(np.isfinite(supplies))
                                   and supplies[0] < supplies[1]):
            raise ModelError("two period slopes at two rising line supplies are needed")
        if len(self.filter_taus_s) != 2 or len(self.regulator_vdd_ripple) != 3:
            raise ModelError("two filter time constants and three ripple gains are needed")
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in ("corner", "sources") + self.LINE_FIELDS:
                continue
            if item.name in self.LEAN_FIELDS and measured < BANDS and np.isnan(value):
                continue
            numbers = np.asarray(value, float).ravel()
            if not np.all(np.isfinite(numbers)):
                raise ModelError(f"{item.name} is not finite")
        positive = ("reference_tau_s", "regulator_wn_rad_s", "regulator_zeta", "detector_gain_v_per_s",
                    "detector_vreg_v", "detector_limit_v", "trim_step_v", "duty_gain_v_per_s")
        for name in positive:
            if name in self.LEAN_FIELDS and np.isnan(getattr(self, name)):
                continue
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive")
        if min(self.filter_taus_s) <= 0 or self.comparator_noise_v < 0 or self.latency_updates < 0:
            raise ModelError("filter time constants must be positive, noise and latency not negative")
        return self

    def to_json(self, generator=None):
        values = asdict(self)
        if generator:
            values["generator"] = generator
        return json.dumps(values, indent=1, sort_keys=True)

    def save(self, path, generator=None):
        Path(path).write_text(self.to_json(generator) + "\n")

    @classmethod
    def from_dict(cls, values):
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls)
                    if item.name not in ("latency_updates", "bands_measured", "sources")}
        missing = required - set(values)
        if missing:
            raise ModelError(f"parameters missing: {', '.join(sorted(missing))}")
        unknown = set(values) - names - {"generator"}
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(sorted(unknown))}")
        try:
            params = cls(**{name: values[name] for name in names if name in values})
            return params.check()
        except (TypeError, ValueError) as error:
            raise ModelError(f"garbled parameters: {error}") from None

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.exists():
            raise ModelError(f"{path} is missing")
        try:
            values = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path} is garbled: {error}") from None
        if not isinstance(values, dict):
            raise ModelError(f"{path} holds no parameter table")
        return cls.from_dict(values)

    # static curves

    def vref(self, code):
        return self.vref_v[int(code)]

    def _measured(self, band):
        if not 0 <= band < self.bands_measured:
            raise ModelError(f"band {band} was not measured in this fit (bands 0 to {self.bands_measured - 1})")

    def drop(self, band, vref, frequency):
        """VREG less VREF under the running line, which draws a current in proportion to the frequency."""
        self._measured(band)
        offset, slope = self.drop_v[band]
        return (offset + slope * (vref - VREG_CENTRE)) * frequency / self.line_frequency_hz[band]

    def vreg(self, band, code, frequency):
        vref = self.vref(code)
        return vref + self.drop(band, vref, frequency)

    def line_delay(self, band, vreg, frequency):
        """L to P2 delay of a band at a line supply: a quadratic in VREG at the band's own measuring
        frequency, and a period term whose slope falls from the bottom of the window to the top."""
        self._measured(band)
        x = vreg - VREG_CENTRE
        c0, c1, c2 = self.line_s[band]
        delay = c0 + c1 * x + c2 * x * x
        if frequency == self.line_frequency_hz[band]:
            return delay
        if not all(math.isfinite(value) for value in self.line_period_slope):
            raise ModelError(f"band {band} at {frequency:g} Hz needs the period slopes, which this fit did not measure")
        slope = interp(vreg, self.line_period_vreg, self.line_period_slope)
        return delay + slope * (1 / frequency - 1 / self.line_frequency_hz[band])

    def delay_at_code(self, band, code, frequency):
        return self.line_delay(band, self.vreg(band, code, frequency), frequency)

    def gain_s_per_code(self, band, code, frequency):
        low, high = max(code - 1, 0), min(code + 1, CODES - 1)
        return (self.delay_at_code(band, low, frequency) - self.delay_at_code(band, high, frequency)) / (high - low)

    def lock_code(self, band, frequency):
        """Fractional code at which the band's delay meets a quarter period, or None outside the DAC range."""
        quarter = 0.25 / frequency
        delays = np.array([self.delay_at_code(band, code, frequency) for code in range(CODES)])
        if not delays[0] >= quarter >= delays[-1]:
            return None
        k = int(np.nonzero(delays <= quarter)[0][0])
        if k == 0:
            return 0.0
        return k - 1 + (delays[k - 1] - quarter) / (delays[k - 1] - delays[k])

    def search_band(self, frequency):
        """Band that band search accepts without noise: the first whose slow guard is late."""
        quarter = 0.25 / frequency
        for band in range(BANDS):
            if self.delay_at_code(band, SLOW_GUARD, frequency) > quarter:
                return band
        return None

    def ripple_gain(self, code):
        """VREG ripple per volt of VDD ripple at 100 MHz, interpolated between codes 0, 64 and 127."""
        return interp(code, (0, 64, 127), self.regulator_vdd_ripple)

    def tap_s_per_v(self, band, vreg, frequency):
        """Change of the 90-degree tap delay per volt of VREG (negative: a higher supply is faster)."""
        step = 1e-3
        return (self.line_delay(band, vreg + step, frequency) - self.line_delay(band, vreg - step, frequency)) / (2 * step)


def triangle(delay, period, offset, gain, limit):
    """Mixer output of two square waves: gain times the distance of the delay from quadrature, folded
    every period, so it nulls at 90 degrees (stable) and 270 degrees, and clipped at limit."""
    folded = (delay - offset + period / 2) % period - period / 2
    return clip(gain * (period / 4 - abs(folded)), -limit, limit)


class Plant:
    """The analog loop sampled once an input cycle; update() covers one CKDIV period."""

    DISTURBANCES = {"detector_offset_v", "timing_offset_s", "tmode_feedthrough_v", "tmode_offset_v",
                    "comparator_noise_v", "duty_error_s", "duty_buffer_v", "line_duty_drift_s", "half_line_error_s",
                    "extra_delay_s", "delay_wander", "vdd_step", "vdd_ripple", "preset_code", "preset_band"}

    def __init__(self, params, frequency_hz, seed=1, **disturbances):
        unknown = set(disturbances) - self.DISTURBANCES
        if unknown:
            raise ModelError(f"unknown disturbances: {', '.join(sorted(unknown))}")
        if not 1e9 <= frequency_hz <= 6e9:
            raise ModelError(f"input frequency {frequency_hz!r} Hz is outside the model's range")
        self.params = params.check()
        self.frequency = float(frequency_hz)
        self.period = 1 / self.frequency
        self.rng = np.random.default_rng(seed)
        settings = {name: getattr(params, name) for name in self.DISTURBANCES if hasattr(params, name)}
        settings.update(extra_delay_s=0.0, delay_wander=None, vdd_step=None, vdd_ripple=None)
        settings.update(disturbances)
        self.settings = settings
        extra = settings["extra_delay_s"]
        self.extra_delay = dict(extra) if isinstance(extra, dict) else {band: float(extra) for band in range(BANDS)}

        # reference, regulator and filter, discretised exactly over one input cycle
        dt = self.period
        self.reference_decay = math.exp(-dt / params.reference_tau_s)
        wn, zeta = params.regulator_wn_rad_s, params.regulator_zeta
        self.regulator_a, self.regulator_b = second_order(wn, zeta, dt)
        self.regulator_decay = math.exp(-dt * zeta * wn)
        self.filter_decay = [math.exp(-dt / tau) for tau in params.filter_taus_s]

        self.time = 0.0
        self.updates = 0
        self.cmp = 0
        self.string_top = 0.0
        self.regulator = np.zeros(2)
        self.supply_slow = 0.0
        self.filter = [0.0, 0.0]
        self.delay = float("nan")
        self.vreg = 0.0
        self.pending = [(FAST_GUARD, 0, 0)] * params.latency_updates
        if settings.get("preset_code") is not None:
            code, band = int(settings["preset_code"]), int(settings.get("preset_band") or 0)
            self.string_top = 1.0
            vref = params.vref(code)
            self.regulator[:] = (vref + params.drop(band, vref, self.frequency), 0.0)
            self.vreg = self.regulator[0]
            self.delay = self._line(band, self.vreg)
            start = self._mixer(0, self.delay, CENTRE_FINE_TRIM, CENTRE_FINE_TRIM)
            self.filter = [start, start]
            self.pending = [(code, band, 1)] * params.latency_updates

    # supply and disturbances

    def supply(self, time):
        change = 0.0
        step = self.settings["vdd_step"]
        if step is not None and time >= step[0]:
            change += step[1]
        ripple = self.settings["vdd_ripple"]
        if ripple is not None:
            pk_pk, frequency = ripple[0], ripple[1]
            phase = ripple[2] if len(ripple) > 2 else 0.0
            change += 0.5 * pk_pk * math.sin(2 * math.pi * frequency * time + phase)
        return change

    def wander(self, time):
        wander = self.settings["delay_wander"]
        if wander is None:
            return 0.0
        amplitude, frequency = wander[0], wander[1]
        phase = wander[2] if len(wander) > 2 else 0.0
        return amplitude * math.sin(2 * math.pi * frequency * time + phase)

    def _line(self, band, vreg):
        if vreg < VREG_RUNNING:
            return float("nan")
        return (self.params.line_delay(band, vreg, self.frequency) + self.extra_delay.get(band, 0.0)
                + self.wander(self.time))

    # detector

    def _mixer(self, mode, delay, htrim, dtrim):
        p = self.params
        s = self.settings
        if not math.isfinite(delay):
            return 0.0
        scale = (self.vreg / p.detector_vreg_v) * (self.frequency / NOMINAL_HZ)
        gain = p.detector_gain_v_per_s * scale
        duty_gain = p.duty_gain_v_per_s * scale
        limit = p.detector_limit_v * self.vreg / p.detector_vreg_v
        offset = s["timing_offset_s"]
        if mode == MODES["normal"]:
            return triangle(delay, self.period, offset, gain, limit)
        if mode == MODES["swap"]:
            return triangle(delay, self.period, -offset, gain, limit)
        if mode == MODES["half_line"]:
            half = delay + s["half_line_error_s"] + p.half_line_step_s * (htrim - CENTRE_FINE_TRIM)
            return triangle(half, self.period, offset, gain, limit)
        duty = s["duty_error_s"] + p.duty_step_s * (dtrim - CENTRE_FINE_TRIM)
        if mode in (MODES["duty_l"], MODES["duty_p4"]) and not (np.isfinite(duty_gain)
                                                                and np.isfinite(s["duty_buffer_v"])):
            raise ModelError("duty mode needs the duty gain and buffer term, which this fit did not measure")
        if mode == MODES["duty_l"]:
            return clip(duty_gain * duty + s["duty_buffer_v"], -limit, limit)
        if mode == MODES["duty_p4"]:
            return clip(-duty_gain * (duty + s["line_duty_drift_s"]) + s["duty_buffer_v"], -limit, limit)
        if mode == MODES["offset"]:
            return s["tmode_feedthrough_v"] + s["tmode_offset_v"]
        if mode == MODES["offset_swap"]:
            return -s["tmode_feedthrough_v"] + s["tmode_offset_v"]
        raise ModelError(f"detector mode {mode} is not defined")

    def threshold(self, trim):
        """Comparator threshold of a trim code, less the detector's own offset; it falls as the code rises."""
        return -self.params.trim_step_v * (trim - CENTRE_TRIM) - self.settings["detector_offset_v"]

    # one input cycle

    def _cycle(self, code, band, regulator_on, mode, htrim, dtrim):
        p = self.params
        self.time += self.period
        supply = self.supply(self.time)

        target = (1 + p.reference_vdd_gain * supply) if regulator_on else 0.0
        self.string_top = target + (self.string_top - target) * self.reference_decay
        vref = p.vref(code) * self.string_top
        drive = vref + p.drop(band, vref, self.frequency) if regulator_on else 0.0
        self.regulator = self.regulator_a @ self.regulator + self.regulator_b * drive

        # the pass device passes VDD at once, the regulator's loop takes it back to its DC rejection
        self.supply_slow = supply + (self.supply_slow - supply) * self.regulator_decay
        ripple = p.ripple_gain(code)
        direct = ripple * supply - (ripple - p.regulator_vdd_dc) * self.supply_slow
        self.vreg = float(self.regulator[0] + (direct if regulator_on else 0.0))
        self.delay = self._line(band, self.vreg)
        self.supply_change = supply

        level = self._mixer(mode, self.delay, htrim, dtrim)
        first, second = self.filter_decay
        self.filter[0] = level + (self.filter[0] - level) * first
        self.filter[1] = self.filter[0] + (self.filter[1] - self.filter[0]) * second

    def update(self, outputs):
        """One CKDIV period with the logic's outputs; returns what the logic samples at the next rising edge."""
        code, band, regulator_on, trim, mode, htrim, dtrim = read_outputs(outputs)
        self.pending.append((code, band, regulator_on))
        code, band, regulator_on = self.pending.pop(0)

        # the comparator evaluates on the falling edge of CKDIV and holds its decision for the logic
        half = CYCLES_PER_UPDATE // 2
        errors = []
        for _ in range(half):
            self._cycle(code, band, regulator_on, mode, htrim, dtrim)
            errors.append(self.delay - self.period / 4)
        if np.isnan(self.settings["comparator_noise_v"]):
            raise ModelError("the comparator noise was not measured in this fit; give comparator_noise_v")
        noise = self.rng.normal(0.0, self.settings["comparator_noise_v"]) if self.settings["comparator_noise_v"] else 0.0
        self.cmp = int(self.filter[1] + noise > self.threshold(trim))
        for _ in range(CYCLES_PER_UPDATE - half):
            self._cycle(code, band, regulator_on, mode, htrim, dtrim)
            errors.append(self.delay - self.period / 4)
        self.updates += 1

        s45, s135 = self.sampler(band, htrim)
        error = self.delay - self.period / 4
        receiver = self.params.receiver_vdd_s_per_v
        if np.isnan(receiver):
            if self.supply_change:
                raise ModelError("a VDD change needs the receiver's VDD sensitivity, which this fit did not measure")
            receiver = 0.0
        output = receiver * self.supply_change + self.params.output_path_ratio * error
        return {"cmp": self.cmp, "s45": s45, "s135": s135, "phase_error_ps": error * 1e12,
                "cycle_errors_ps": [value * 1e12 for value in errors], "output_error_ps": output * 1e12,
                "vreg_v": self.vreg, "filter_v": self.filter[1], "time_s": self.time,
                "running": int(np.isfinite(self.delay))}

    def sampler(self, band, htrim):
        """S45 and S135: P1 and P3 sampled on L's rising edge (0/0 at lock, 1/1 a period late)."""
        if not np.isfinite(self.delay):
            return 0, 0
        half = self.delay + self.settings["half_line_error_s"] + self.params.half_line_step_s * (htrim - CENTRE_FINE_TRIM)
        p1 = self.delay / 2
        p3 = self.delay + half / 2

        def high(delay):
            return int((-delay) % self.period < self.period / 2)

        return high(p1), high(p3)


def second_order(wn, zeta, dt):
    """Exact discretisation over dt of x'' = wn^2 (u - x) - 2 zeta wn x' with u held, in the state
    (x, x' / wn): state[k+1] = A state[k] + B u."""
    m = wn * dt * np.array([[0.0, 1.0], [-1.0, -2 * zeta]])
    # matrix exponential by scaling and squaring of a Taylor series
    squarings = max(0, int(math.ceil(math.log2(max(np.abs(m).sum(), 1e-30)))) + 4)
    scaled = m / 2 ** squarings
    result, term = np.eye(2), np.eye(2)
    for k in range(1, 16):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result, (np.eye(2) - result) @ np.array([1.0, 0.0])


def read_outputs(outputs):
    try:
        values = (int(outputs["code"]), int(outputs["band"]), int(outputs["ldo_en"]), int(outputs["trim"]),
                  int(outputs["mode"]), int(outputs["htrim"]), int(outputs["dtrim"]))
    except KeyError as error:
        raise ModelError(f"logic output {error} is missing") from None
    except (TypeError, ValueError) as error:
        raise ModelError(f"logic output is not an integer: {error}") from None
    code, band, regulator_on, trim, mode, htrim, dtrim = values
    ranges = ((code, CODES), (band, BANDS), (regulator_on, 2), (trim, CODES), (mode, 7), (htrim, 32), (dtrim, 32))
    if any(not 0 <= value < size for value, size in ranges):
        raise ModelError(f"logic output out of range: {outputs}")
    return values


# decisions ignored before a vote, counted from the first one evaluated after the change
SETTLE_TRIM = 1
SETTLE_LINE = 3
SETTLE_MODE = 4
SETTLE_CODE = 4

VOTES = 8

# a set of sampler readings, taken every SAMPLER_PERIOD updates, passes with SAMPLER_PASS clean ones
SAMPLER_COUNT = 8
SAMPLER_PASS = 5
SAMPLER_PERIOD = 10


@dataclass
class Registers:
    step_count: int = 8
    slew_count: int = 32
    lock_window: int = 64
    start_wait: int = 8192
    acquire_first_step: int = 2
    acquire_limit: int = 512
    harmonic_check: bool = True
    skip_offset: bool = False
    skip_swap: bool = False
    skip_half_line: bool = False
    skip_duty: bool = False
    hold: bool = False


class Logic:
    """The sequencer's rules, one call of step() a CKDIV rising edge, as a generator that yields outputs."""

    def __init__(self, registers=None, start="reset", code=FAST_GUARD, band=0, trim=CENTRE_TRIM,
                 htrim=CENTRE_FINE_TRIM, dtrim=CENTRE_FINE_TRIM):
        self.registers = registers or Registers()
        self.code, self.band = code, band
        self.trim, self.htrim, self.dtrim = trim, htrim, dtrim
        self.offset = trim
        self.owed, self.escaping = "swap", False
        self.mode = MODES["normal"]
        self.regulator_on = 0 if start == "reset" else 1
        self.lock = 0
        self.error = 0
        self.state = start
        self.tracking = 0
        self.last, self.streak, self.tally = 0, 0, 0
        self.trims_found = {}
        self._program = self._sequence(start)
        self._inputs = None
        next(self._program)

    def outputs(self):
        return {"code": self.code, "band": self.band, "ldo_en": self.regulator_on, "trim": self.trim,
                "mode": self.mode, "htrim": self.htrim, "dtrim": self.dtrim,
                "lock": self.lock if self.state == "track" else 0,
                "error": self.error, "state": self.state}

    def step(self, inputs):
        if not self.registers.hold and not self.error:
            self._program.send(inputs)
        return self.outputs()

    def _sample(self):
        inputs = yield
        return inputs

    def _wait(self, count):
        for _ in range(count):
            yield from self._sample()

    def _majority(self, count):
        ones = 0
        for _ in range(count):
            inputs = yield from self._sample()
            ones += int(inputs["cmp"])
        return 2 * ones > count

    def _vote(self, count, ignored):
        """Majority of count decisions after ignored ones, a tie low; the decision on the edge that takes
        the result is not counted either."""
        yield from self._wait(ignored)
        high = yield from self._majority(count)
        yield from self._wait(1)
        return high

    def _search(self, name, bits, count, keep_when_high, settle, origin=0):
        """Successive search of a trim field from origin, most significant bit first. The first trial
        follows a mode change; the result shows for one update before it is taken."""
        value = 0
        ignored = SETTLE_MODE
        for bit in reversed(range(bits)):
            setattr(self, name, origin + (value | (1 << bit)))
            high = yield from self._vote(count, ignored)
            ignored = settle
            if high == keep_when_high:
                value |= 1 << bit
        setattr(self, name, origin + value)
        yield from self._wait(1)
        return origin + value

    def _fail(self, reason):
        self.error = 1
        self.lock = 0
        self.state = "error"
        self.reason = reason
        raise StopLogic

    def _sequence(self, start):
        try:
            if start == "reset":
                self.state = "regulator_up"
                yield from self._wait(1)
                self.regulator_on = 1
                yield from self._wait(self.registers.start_wait)
                start = "offset"
            if start == "offset":
                if not self.registers.skip_offset:
                    yield from self._offset_trim()
                start = "band_search"
            if start == "band_search":
                yield from self._band_search()
                yield from self._load(SLOW_GUARD, self.band)
            elif start == "acquire":
                yield from self._acquire(loaded=False)
            yield from self._lock_loop()
        except StopLogic:
            while True:
                yield

    def _offset_trim(self):
        self.state = "offset"
        codes = []
        for mode in ("offset", "offset_swap"):
            self.mode = MODES[mode]
            code = yield from self._search("trim", 7, VOTES, False, SETTLE_TRIM)
            if code in (0, CODES - 1):
                self._fail(f"offset trim search in {mode} mode ended at a range end")
            codes.append(code)
        self.trim = self.offset = (codes[0] + codes[1] + 1) // 2
        self.trims_found["offset"] = self.offset
        self.mode = MODES["normal"]

    def _band_search(self):
        """First band, fastest first, that reads early at its fast guard and late at its slow guard. A
        band late at its fast guard is passed over, except band 0, where it means above range."""
        self.state = "band_search"
        self.mode = MODES["normal"]
        self.lock, self.tracking = 0, 0
        self.owed, self.escaping = "swap", False
        if not self.registers.skip_swap:
            self.trim = self.offset
        for band in range(BANDS):
            self.band, self.code = band, FAST_GUARD
            early = yield from self._vote(VOTES, SETTLE_CODE)
            if not early and band == 0:
                self._fail("above range")
            if early:
                self.code = SLOW_GUARD
                early = yield from self._vote(VOTES, SETTLE_CODE)
                if not early:
                    return
        self._fail("below range")

    def _load(self, code, band):
        """Acquire from a code loaded into the integrator, which takes no decision on the load edge."""
        self.state = "acquire"
        self.code, self.band = code, band
        self.lock, self.tracking = 0, 0
        yield from self._wait(1)
        yield from self._acquire(loaded=True)

    def _acquire(self, loaded):
        """Steps every update, larger while no reversal has come, until four reversals. A range end with
        16 outward decisions hands over to the neighbouring band, which keeps the update count, and
        32 with no neighbour go back to band search. After the update limit, which counts the load edge
        when there was one, the acquire restarts once from its first code and band."""
        self.state = "acquire"
        self.mode = MODES["normal"]
        self.tracking = 0
        self.lock = 0
        first_code, first_band = self.code, self.band
        restarted = False
        limit = self.registers.acquire_limit
        count = int(loaded)
        reversals, last, outward, decisions, coarse = 0, None, 0, 0, True
        while True:
            count += 1
            inputs = yield from self._sample()
            cmp = int(inputs["cmp"])
            decisions += 1
            reversal = last is not None and cmp != last
            if reversal:
                reversals += 1
            # a reversal within the first two decisions reads the filter from before the load
            if reversal and decisions > 2:
                coarse = False
            outward = outward + 1 if self._outward(cmp) else 0
            if outward >= HANDOVER_UPDATES and self._hand_over(cmp):
                # the load edge takes no decision but counts as an update
                yield from self._wait(1)
                count += 1
                reversals, last, outward, decisions, coarse = 0, None, 0, 0, True
            elif outward >= PINNED_UPDATES:
                self.lock = 0
                yield from self._band_search()
                yield from self._load(SLOW_GUARD, self.band)
                return
            else:
                size = self.registers.acquire_first_step if coarse else 1
                self._move(cmp, size)
                last = cmp
            if count >= limit:
                if restarted:
                    self._fail("acquire found no four reversals")
                restarted = True
                self.code, self.band = first_code, first_band
                yield from self._wait(1)
                count = 1
                reversals, last, outward, decisions, coarse = 0, None, 0, 0, True
            elif reversals >= 4:
                self.last, self.streak, self.tally = cmp, 1, 0
                return

    def _outward(self, cmp):
        return (self.code == CODES - 1 and cmp == 0) or (self.code == 0 and cmp == 1)

    def _hand_over(self, cmp):
        """Neighbouring band from its far guard: faster from code 6 when pinned at the top, slower from
        code 121 at the bottom. False where no neighbour exists."""
        neighbour = self.band - 1 if cmp == 0 else self.band + 1
        if not 0 <= neighbour < BANDS:
            return False
        if self.escaping and neighbour > self.band:
            self._fail("the band below a harmonic lock handed over to the slower band")
        self.band = neighbour
        self.code = SLOW_GUARD if cmp == 0 else FAST_GUARD
        self.lock = 0
        return True

    def _move(self, cmp, size=1):
        self.code = int(np.clip(self.code - size if cmp else self.code + size, 0, CODES - 1))

    def _calibrate(self):
        """The calibration owed after an acquire, ending in a reacquire at the held code; False when none
        is owed."""
        registers = self.registers
        if self.owed == "swap" and not registers.skip_swap:
            yield from self._swap_trim()
            self.owed = "lines"
        elif self.owed != "none" and not (registers.skip_half_line and registers.skip_duty):
            if not registers.skip_half_line:
                self.state = "half_line"
                self.mode = MODES["half_line"]
                yield from self._search("htrim", 5, VOTES, True, SETTLE_LINE)
            if not registers.skip_duty:
                yield from self._duty_trim()
            self.owed = "none"
        else:
            self.owed = "none"
            return False
        self.mode = MODES["normal"]
        self.trims_found.update(trim=self.trim, htrim=self.htrim, dtrim=self.dtrim)
        yield from self._load(self.code, self.band)
        return True

    def _swap_trim(self):
        """Normal-mode flip Vn at the held code, searched from V0 - 2 to V0 + 1, then the swap flip Vs;
        TRIM becomes V0 - (Vs - Vn) / 2 with the half truncated toward zero."""
        self.state = "swap"
        self.mode = MODES["normal"]
        origin = min(max(self.offset - 2, 0), CODES - 4)
        normal = yield from self._search("trim", 2, VOTES, False, SETTLE_TRIM, origin)
        self.mode = MODES["swap"]
        flip = yield from self._search("trim", 7, VOTES, False, SETTLE_TRIM)
        trim = self.offset - int((flip - normal) / 2)
        if flip in (0, CODES - 1):
            self._fail("swap trim search ended at a range end")
        if not 0 <= trim < CODES:
            self._fail("swap trim outside the code range")
        self.trim = trim
        self.trims_found.update(swap_reference=normal, swap_flip=flip)

    def _duty_trim(self):
        """TRIM searched on L and on P4/P0, DTRIM searched on L with TRIM at their mean, TRIM restored."""
        self.state = "duty"
        held = self.trim
        codes = []
        for mode in ("duty_l", "duty_p4"):
            self.mode = MODES[mode]
            code = yield from self._search("trim", 7, VOTES, False, SETTLE_TRIM)
            codes.append(code)
        self.trim = (codes[0] + codes[1] + 1) // 2
        self.mode = MODES["duty_l"]
        yield from self._search("dtrim", 5, VOTES, False, SETTLE_LINE)
        self.trim = held

    @staticmethod
    def _follow(tracker, inputs):
        """One update of the integrator in track; how it left, or None while it stays."""
        try:
            tracker.send(inputs)
        except StopIteration as stop:
            return stop.value
        return None

    @staticmethod
    def _clean(inputs):
        return int(not inputs["s45"] and not inputs["s135"])

    def _lock_loop(self):
        """From the end of each acquire: the calibration owed, else the harmonic check and track. The
        integrator runs in track from the acquire's last edge on, through the harmonic check."""
        while True:
            tracker = self._track()
            next(tracker)
            self.state = "acquire"
            inputs = yield
            outcome = self._follow(tracker, inputs)
            if outcome is None:
                calibrated = yield from self._calibrate()
                if calibrated:
                    continue
                outcome = yield from self._check(tracker, inputs)
            if outcome == "handover":
                yield from self._load(self.code, self.band)
            elif outcome == "preset":
                yield from self._band_search()
                yield from self._load(SLOW_GUARD, self.band)
            else:
                if self.band == 0:
                    self._fail("harmonic lock in band 0")
                self.owed, self.escaping = "swap", True
                if not self.registers.skip_swap:
                    self.trim = self.offset
                yield from self._load(FAST_GUARD, self.band - 1)

    def _check(self, tracker, inputs):
        """Harmonic check, then track, with the sampler read in sets through a two-flop synchroniser: a
        set taken SAMPLER_PERIOD updates after the last counts the first SAMPLER_COUNT readings of them.
        Returns "harmonic" for a failed check, else how track left."""
        checking = self.registers.harmonic_check
        self.state = "harmonic" if checking else "track"
        readings = [self._clean(inputs)]
        while True:
            inputs = yield
            outcome = self._follow(tracker, inputs)
            if outcome is not None:
                return outcome
            readings.append(self._clean(inputs))
            if len(readings) <= SAMPLER_PERIOD:
                continue
            passed = sum(readings[:SAMPLER_COUNT]) >= SAMPLER_PASS
            readings = readings[SAMPLER_PERIOD:]
            if self.state == "harmonic":
                if not passed:
                    return "harmonic"
                self.state, self.escaping = "track", False
            elif checking and not passed:
                return "preset"

    def _track(self):
        """Integrator in track: a step after STEP equal decisions, every update after SLEW; returns how it left."""
        registers = self.registers
        self.state = "track"
        self.tracking = 1
        anchor, window, outward = self.code, 0, 0
        while True:
            inputs = yield from self._sample()
            cmp = int(inputs["cmp"])
            outward = outward + 1 if self._outward(cmp) else 0
            reversal = cmp != self.last
            self.streak = 1 if reversal else min(self.streak + 1, 255)
            tally = 1 if reversal else min(self.tally + 1, 15)
            step = tally >= registers.step_count or self.streak >= registers.slew_count
            self.tally = 0 if step else tally
            self.last = cmp
            if step:
                self._move(cmp)

            # a held LOCK falls only beyond 4 LSB, as in the RTL
            if abs(self.code - anchor) > (LOSS_DISTANCE if self.lock else LOCK_DISTANCE):
                self.lock, anchor, window = 0, self.code, 0
            elif window + 1 >= registers.lock_window:
                # a held lock moves its anchor one step a window toward the code, as in the RTL
                if self.lock:
                    anchor += (self.code > anchor) - (self.code < anchor)
                else:
                    anchor = self.code
                self.lock, window = 1, 0
            else:
                window += 1

            # hand-over and range-end watch, on the code the decision was taken at
            if outward >= HANDOVER_UPDATES and self._hand_over(cmp):
                return "handover"
            if outward >= PINNED_UPDATES:
                self.lock = 0
                return "preset"


class StopLogic(Exception):
    pass


def run_loop(plant, logic, updates, until_lock=False):
    """Closes the loop for a number of updates; a record per update, ending at LOCK when asked."""
    record = {"code": [], "band": [], "lock": [], "error_ps": [], "cycle_errors_ps": [], "state": [],
              "output_error_ps": [], "vreg_v": []}
    outputs = logic.outputs()
    for _ in range(updates):
        inputs = plant.update(outputs)
        outputs = logic.step(inputs)
        record["code"].append(outputs["code"])
        record["band"].append(outputs["band"])
        record["lock"].append(outputs["lock"])
        record["state"].append(outputs["state"])
        record["error_ps"].append(inputs["phase_error_ps"])
        record["cycle_errors_ps"].extend(inputs["cycle_errors_ps"])
        record["output_error_ps"].append(inputs["output_error_ps"])
        record["vreg_v"].append(inputs["vreg_v"])
        if outputs["error"] or (until_lock and outputs["lock"]):
            break
    record["error"] = logic.error
    record["updates"] = len(record["code"])
    return record


# figures of the model

def lock_time(params, frequency, seed=1, registers=None, updates=20000, **disturbances):
    """Time from the end of the offset trim to LOCK, in seconds, with the logic's own calibrations.

    The plant starts at band 0, code 121, with the regulator up, and the logic at its offset trim. The
    comparator carries the fit's noise, drawn from seed. Returns (seconds, record), where record is
    run_loop's record up to LOCK (``record["band"][-1]`` and ``record["code"][-1]`` are the band and
    code at LOCK), with ``offset_updates`` and ``trims``, the trim codes that the logic found.
    """
    registers = registers or Registers()
    plant = Plant(params, frequency, seed=seed, preset_code=FAST_GUARD, preset_band=0, **disturbances)
    logic = Logic(registers, start="offset")
    record = run_loop(plant, logic, updates, until_lock=True)
    if record["error"] or not record["lock"] or not record["lock"][-1]:
        raise ModelError(f"no LOCK at {frequency / 1e9:.3f} GHz within {record['updates']} updates "
                         f"({getattr(logic, 'reason', 'still ' + logic.state)})")
    trimmed = record["state"].index("band_search") + 1 if "band_search" in record["state"] else 0
    record["offset_updates"] = trimmed
    record["trims"] = dict(logic.trims_found)
    return (record["updates"] - trimmed) * CYCLES_PER_UPDATE / frequency, record


def cold_start(params, frequency, seed=1, registers=None, updates=20000):
    """Reset to LOCK with the plant cold: the reference, the regulator and the line start from 0 V when
    LDO_EN rises, and band search reads whatever the reference has reached when the wait ends.

    The logic starts at reset with the registers given (the reset values by default) and the comparator
    carries the fit's noise, drawn from seed. Returns a dict with ``locked`` (1 or 0), ``band`` and
    ``code`` at the last update (at LOCK when locked), ``updates`` taken, ``seconds``, ``wait`` (the
    regulator wait in updates) and ``reason``, the logic's reason for ERROR or the state it was still
    in after the wait and ``updates`` more.
    """
    registers = registers or Registers()
    plant = Plant(params, frequency, seed=seed)
    logic = Logic(registers, start="reset")
    limit = registers.start_wait + 1 + updates
    record = run_loop(plant, logic, limit, until_lock=True)
    locked = int(not record["error"] and record["lock"][-1] == 1)
    if locked:
        reason = ""
    elif record["error"]:
        reason = logic.reason
    else:
        reason = f"no LOCK within {limit} updates, still in {logic.state}"
    return {"frequency_hz": float(frequency), "locked": locked, "band": record["band"][-1],
            "code": record["code"][-1], "updates": record["updates"],
            "seconds": record["updates"] * CYCLES_PER_UPDATE / frequency, "wait": registers.start_wait,
            "reason": reason}


def cold_start_lock(params, registers=None, seed=1):
    """1 when a cold start locks at both ends of the input range, else 0, and the case of each end."""
    cases = [cold_start(params, frequency, seed=seed, registers=registers) for frequency in COLD_START_FREQUENCIES]
    return min(case["locked"] for case in cases), cases


def band_edge_frequencies(params, low=2.5e9, high=4.0e9):
    """Input frequencies whose lock point lies next to a guard code of each band, inside [low, high]."""
    result = []
    for band in range(BANDS):
        for code in (SLOW_GUARD + 1, FAST_GUARD - 1):
            # the delay depends on the frequency a little, so the quarter period is found by iteration
            frequency = NOMINAL_HZ
            for _ in range(20):
                frequency = 0.25 / params.delay_at_code(band, code, frequency)
            if low <= frequency <= high:
                result.append((band, code, frequency))
    return result


def trajectory(params, preset_code, band, frequency_hz, threshold_mv, updates, window=16, seed=1, held_cmp=None,
               line_offset_s=0.0):
    """Codes and 90-degree tap errors per update from a settled preset, as the transistor loop run starts:
    acquire, harmonic check, track with the given lock window, no comparator noise.

    threshold_mv is the comparator's threshold at the run's trim in mV at the filter output, as the
    comparator table of a detector run gives it (table[trim], the comparator's own offset at code 64
    included); the loop settles that much over the gain earlier. line_offset_s is added to the line
    delay of every band.

    held_cmp is the decision that the comparator's latch holds when the reset is released. The logic
    takes it on its first edge, before the first update, so the record starts one decision later, as the
    transistor run's record does. Without it the first decision is the plant's own.
    """
    plant = Plant(params, frequency_hz, seed=seed, preset_code=preset_code, preset_band=band,
                  detector_offset_v=params.detector_offset_v - threshold_mv * 1e-3, comparator_noise_v=0.0,
                  extra_delay_s=line_offset_s)
    registers = Registers(lock_window=window, harmonic_check=True, skip_swap=True, skip_half_line=True,
                          skip_duty=True)
    logic = Logic(registers, start="acquire", code=preset_code, band=band)
    if held_cmp is not None:
        if held_cmp not in (0, 1):
            raise ModelError(f"held decision {held_cmp!r} is neither 0 nor 1")
        logic.step({"cmp": int(held_cmp), "s45": 0, "s135": 0})
    record = run_loop(plant, logic, updates)
    record["updates_s"] = [(k + 1) * CYCLES_PER_UPDATE / frequency_hz for k in range(record["updates"])]
    return record


def model_error_pct(transistor_errors, model_errors, initial_error):
    """Largest difference of two phase trajectories during settling, in percent of the initial error."""
    transistor = np.asarray(transistor_errors, float)
    model = np.asarray(model_errors, float)
    if transistor.ndim != 1 or transistor.shape != model.shape or transistor.size < 2:
        raise ModelError("two trajectories of equal length, two points or more, are needed")
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(model)):
        raise ModelError("a trajectory holds a value that is not finite")
    if not np.isfinite(initial_error) or initial_error == 0:
        raise ModelError("the initial error must be finite and not zero")
    return float(100 * np.max(np.abs(transistor - model)) / abs(initial_error))


def tone(times, values, frequency):
    """Amplitude and phase of the frequency component of values, by least squares with an offset."""
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    if times.shape != values.shape or times.size < 4 or not np.all(np.isfinite(values)):
        raise ModelError("a tone fit needs matching finite arrays of four points or more")
    if not frequency > 0:
        raise ModelError("a tone fit needs a positive frequency")
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.ones_like(times), np.sin(phase), np.cos(phase)])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(solution[1], solution[2])), float(np.arctan2(solution[2], solution[1]))


def bandwidth(response, low, high, steps=14):
    """Frequency at which response(f) falls through 1/sqrt(2), by bisection on a log scale.

    The response must be above the level at low and below it at high.
    """
    level = 1 / math.sqrt(2)
    upper, lower = response(low), response(high)
    if not upper > level:
        raise ModelError(f"response {upper:.3f} at {low:.4g} Hz is already below -3 dB")
    if not lower < level:
        raise ModelError(f"response {lower:.3f} at {high:.4g} Hz is still above -3 dB")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if response(middle) > level:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def tracking_response(params, frequency, wander_hz, periods=8, seed=1, settle_updates=3000):
    """Code response to a delay wander of one code at wander_hz after lock, in codes per code."""
    band = params.search_band(frequency)
    if band is None:
        raise ModelError(f"no band at {frequency / 1e9:.3f} GHz")
    code = params.lock_code(band, frequency)
    if code is None:
        raise ModelError(f"band {band} has no lock code at {frequency / 1e9:.3f} GHz")
    start = int(round(code))
    update = CYCLES_PER_UPDATE / frequency
    lead = settle_updates * update
    # The comparator's measured noise (about 2 mV rms) is as large as a one-code wander at the filter
    # (about 2.2 mV), so with it the answer stays near 0.8 at every frequency and has no -3 dB point.
    # The noiseless loop follows a wander at least as fast as the noisy one, so its bandwidth bounds
    # the product's from above, which is the side the limit judges.
    plant = Plant(params, frequency, seed=seed, preset_code=start, preset_band=band, comparator_noise_v=0.0)
    logic = Logic(Registers(skip_swap=True, skip_half_line=True, skip_duty=True), start="acquire",
                  code=start, band=band)
    settled = run_loop(plant, logic, settle_updates)
    # the detector's offsets move the settled code away from the line's own quarter-period code (18
    # codes at ss, 4 GHz), where the line gain differs, so the wander is one code where the loop sits
    held = int(round(float(np.median(settled["code"][-64:]))))
    amplitude = params.gain_s_per_code(band, held, frequency)
    plant.settings["delay_wander"] = (amplitude, wander_hz, -2 * math.pi * wander_hz * lead)
    count = int(math.ceil(periods / (wander_hz * update)))
    record = run_loop(plant, logic, count)
    if record["error"]:
        raise ModelError("the logic raised ERROR while tracking")
    times = lead + update * np.arange(1, count + 1)
    codes, _ = tone(times, np.asarray(record["code"], float), wander_hz)
    return codes


def tracking_bandwidth(params, frequency=4.0e9, low=2e6, high=100e6, seed=1, periods=16):
    """-3 dB frequency in Hz of the code's answer to a one-code delay wander, after lock at frequency.

    The comparator is noiseless here (see tracking_response), so the figure bounds the product's
    tracking bandwidth from above.
    """
    return bandwidth(lambda f: tracking_response(params, frequency, f, periods=periods, seed=seed), low, high,
                     steps=10)


def tracking_bound(params, frequency, low=2e6, high=None, seed=1, periods=16):
    """tracking_bandwidth, or the end of its search span where the -3 dB point lies outside it.

    Returns (hz, relation): relation is "=" for a -3 dB point found from low to high, "<" when the
    response is already below -3 dB at low, and ">" when it is still above at high. Where the point is
    found, hz is tracking_bandwidth's answer to the bit.

    The code is read once an update, so a wander near half the update rate aliases (100 MHz is exactly
    half of it at 3.2 GHz). Without a given high the span ends at 100 MHz or at 0.4 of the update rate,
    whichever is lower; at 4 GHz the two are equal.
    """
    if high is None:
        high = min(100e6, frequency / (2.5 * CYCLES_PER_UPDATE))
    responses = {}

    def response(wander_hz):
        if wander_hz not in responses:
            responses[wander_hz] = tracking_response(params, frequency, wander_hz, periods=periods, seed=seed)
        return responses[wander_hz]

    level = 1 / math.sqrt(2)
    if not response(low) > level:
        return low, "<"
    if not response(high) < level:
        return high, ">"
    return bandwidth(response, low, high, steps=10), "="


def vdd_step(params, frequency, size_v, seed=1, settle_updates=600, after_updates=3000):
    """Largest tap excursion (s) after a VDD step taken in lock, and whether LOCK held throughout.

    The loop starts settled at the quarter-period code with the fit's comparator noise, and the step
    of size_v volts comes half an update after settle_updates. Returns (excursion, held, record), with
    the excursion taken against the mean tap error of the 64 updates before the step and record the
    run_loop record of the after_updates that follow it.
    """
    band = params.search_band(frequency)
    if band is None:
        raise ModelError(f"no band at {frequency / 1e9:.3f} GHz")
    code = params.lock_code(band, frequency)
    start = int(round(code))
    update = CYCLES_PER_UPDATE / frequency
    plant = Plant(params, frequency, seed=seed, preset_code=start, preset_band=band)
    logic = Logic(Registers(skip_swap=True, skip_half_line=True, skip_duty=True), start="acquire",
                  code=start, band=band)
    before = run_loop(plant, logic, settle_updates)
    if not before["lock"][-1]:
        raise ModelError("no LOCK before the VDD step")
    reference = float(np.mean(before["cycle_errors_ps"][-64 * CYCLES_PER_UPDATE:]))
    plant.settings["vdd_step"] = (plant.time + 0.5 * update, size_v)
    after = run_loop(plant, logic, after_updates)
    excursion = float(np.max(np.abs(np.asarray(after["cycle_errors_ps"]) - reference))) * 1e-12
    held = int(not after["error"] and all(after["lock"]))
    return excursion, held, after


def settled_start(params, frequency):
    """Band that band search takes at frequency and the whole code nearest its quarter-period point."""
    band = params.search_band(frequency)
    if band is None:
        raise ModelError(f"no band at {frequency / 1e9:.3f} GHz")
    code = params.lock_code(band, frequency)
    if code is None:
        raise ModelError(f"band {band} has no lock code at {frequency / 1e9:.3f} GHz")
    return band, int(round(code))


def phase_step(params, frequency, step_s, seed=1, settle_updates=600, after_updates=600, **disturbances):
    """Tap error and code per update after a step of the line delay, taken in lock.

    A step of the input phase moves L and the 90-degree tap together and leaves the detector's null in
    place, so the loop meets a phase step as a step of the line delay against a quarter period. The
    loop starts settled at the quarter-period code with the fit's comparator noise (unless a
    disturbance says otherwise), runs settle_updates, and then step_s is added to the delay of every
    band. Returns the record of the updates after the step (run_loop's keys) with ``updates_s``, the
    time of each update from the step, ``reference_ps``, the mean tap error over the last 64 updates
    before it, and ``code_before``, the median code over those updates.
    """
    if not math.isfinite(step_s):
        raise ModelError(f"phase step {step_s!r} s is not finite")
    band, start = settled_start(params, frequency)
    plant = Plant(params, frequency, seed=seed, preset_code=start, preset_band=band, **disturbances)
    logic = Logic(Registers(skip_swap=True, skip_half_line=True, skip_duty=True), start="acquire",
                  code=start, band=band)
    before = run_loop(plant, logic, settle_updates)
    if not before["lock"][-1]:
        raise ModelError("no LOCK before the phase step")
    tail = 64 * CYCLES_PER_UPDATE
    reference = float(np.mean(before["cycle_errors_ps"][-tail:]))
    held = float(np.median(before["code"][-64:]))
    plant.extra_delay = {key: value + step_s for key, value in plant.extra_delay.items()}
    after = run_loop(plant, logic, after_updates)
    if after["error"]:
        raise ModelError("the logic raised ERROR after the phase step")
    update = CYCLES_PER_UPDATE / frequency
    after["updates_s"] = [(k + 1) * update for k in range(after["updates"])]
    after["reference_ps"] = reference
    after["code_before"] = held
    return after


def ripple_jitter(params, frequency, phase_rad, pk_pk_v=0.030, ripple_hz=100e6, periods=3, settle_s=5e-9,
                  seed=1, settle_updates=600):
    """Peak-to-peak error (s) of the 90-degree tap over whole periods of a VDD ripple that starts in lock at
    phase_rad, and whether LOCK held. The comparator's noise is off, as in the transistor ripple run."""
    band = params.search_band(frequency)
    if band is None:
        raise ModelError(f"no band at {frequency / 1e9:.3f} GHz")
    start = int(round(params.lock_code(band, frequency)))
    plant = Plant(params, frequency, seed=seed, preset_code=start, preset_band=band, comparator_noise_v=0.0)
    logic = Logic(Registers(skip_swap=True, skip_half_line=True, skip_duty=True), start="acquire",
                  code=start, band=band)
    before = run_loop(plant, logic, settle_updates)
    if not before["lock"][-1]:
        raise ModelError("no LOCK before the ripple")
    plant.settings["vdd_ripple"] = (pk_pk_v, ripple_hz, phase_rad - 2 * math.pi * ripple_hz * plant.time)
    skip = math.ceil(settle_s * frequency)
    window = int(round(periods * frequency / ripple_hz))
    after = run_loop(plant, logic, math.ceil((skip + window) / CYCLES_PER_UPDATE) + 1)
    errors = after["cycle_errors_ps"][skip:skip + window]
    if len(errors) < window:
        raise ModelError("the ripple run ended before its window")
    held = int(not after["error"] and all(after["lock"]))
    return (max(errors) - min(errors)) * 1e-12, held


def ripple_phase_spread(params, frequency, phases=4, **options):
    """Supply jitter of the tap at equally spaced ripple phases: (spread in percent of the largest, the
    jitters in s, LOCK held at every phase)."""
    results = [ripple_jitter(params, frequency, 2 * math.pi * k / phases, **options) for k in range(phases)]
    jitters = [jitter for jitter, _ in results]
    largest = max(jitters)
    if not largest > 0:
        raise ModelError("the ripple moved the tap by nothing")
    return 100 * (largest - min(jitters)) / largest, jitters, min(held for _, held in results)


# corner figures

def corner_figures(params):
    """The model bench's rows at the fit's corner: the worst lock time over the range ends, 3.2 GHz and
    every band edge, the tracking bandwidth at 4 GHz, the VDD steps of +-35 mV at 2.5, 3.2 and 4
    GHz, a cold start from reset at 2.5 and 4 GHz, and the spread of the tap's ripple jitter over 16
    ripple phases at 3.2 GHz. A lock time or bandwidth that the model cannot give (an input that does
    not lock) is left out with its reason in ``failures``; the other rows are still given. ``lock``,
    ``steps`` and ``cold_start`` hold every case, a lock case that did not lock with its ``reason``."""
    results = {"failures": {}, "lock": [], "steps": []}
    cases = [(None, None, frequency) for frequency in LOCK_FREQUENCIES]
    cases += band_edge_frequencies(params, SLOW_HZ, FAST_HZ)
    for band, code, frequency in cases:
        case = {"frequency_hz": frequency, "edge_band": band, "edge_code": code}
        try:
            seconds, record = lock_time(params, frequency)
        except ModelError as error:
            results["lock"].append(case | {"reason": str(error)})
            continue
        results["lock"].append(case | {"seconds": seconds, "band": record["band"][-1], "code": record["code"][-1],
                                       "updates": record["updates"]})
    missed = [case["reason"] for case in results["lock"] if "reason" in case]
    if missed:
        results["failures"]["lock_time_us"] = "; ".join(missed)
    else:
        results["lock_time_us"] = max(case["seconds"] for case in results["lock"]) * 1e6
    results["lock_cases"] = len(results["lock"])

    try:
        results["tracking_bw_mhz"] = tracking_bandwidth(params, FAST_HZ) / 1e6
    except ModelError as error:
        results["failures"]["tracking_bw_mhz"] = str(error)

    for frequency in STEP_FREQUENCIES:
        for size in (VDD_STEP_V, -VDD_STEP_V):
            excursion, held, _ = vdd_step(params, frequency, size)
            results["steps"].append({"frequency_hz": frequency, "size_v": size, "excursion_s": excursion,
                                     "held": held})
    results["vdd_step_excursion_ps"] = max(step["excursion_s"] for step in results["steps"]) * 1e12
    results["vdd_step_lock"] = min(step["held"] for step in results["steps"])

    results["cold_start_lock"], results["cold_start"] = cold_start_lock(params)

    # at 3.2 GHz the 200 MHz updates are locked to a 100 MHz ripple, so its phase could matter
    spread, jitters, held = ripple_phase_spread(params, NOMINAL_HZ, phases=RIPPLE_PHASES)
    results["ripple"] = {"jitters_s": jitters, "held": held}
    if held:
        results["ripple_phase_spread_pct"] = spread
    else:
        results["failures"]["ripple_phase_spread_pct"] = "LOCK fell during the ripple"
    return results


# committed fits

def corner_path(corner):
    if corner not in CORNERS:
        raise ModelError(f"unknown corner {corner!r}; the committed fits are {', '.join(CORNERS)}")
    return PARAMS_FOLDER / f"{corner}.json"


def load_corner(corner):
    """The parameters that ``make model-params`` fitted at a corner (tt, ss or ff), from the package.

    Every parameter comes from a transistor-level run at that corner; ``params.sources`` names the
    run of each. A lean fit (bands_measured below 4) is refused.
    """
    path = corner_path(corner)
    params = Params.load(path)
    if params.corner != corner:
        raise ModelError(f"{path.name} holds the {params.corner} fit, not {corner}")
    if params.bands_measured != BANDS:
        raise ModelError(f"{path.name} is a fit for one frequency ({params.bands_measured} bands measured)")
    return params


def fit_generator(path):
    """The generator line of a parameter or estimate file, which names the command that made it."""
    path = Path(path)
    try:
        values = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{path.name} cannot be read: {error}") from None
    line = values.get("generator") if isinstance(values, dict) else None
    if not isinstance(line, str) or not line.strip():
        raise ModelError(f"{path.name} names no generator")
    return line


# fits

def fit_polynomial(x, y, degree):
    """Least-squares polynomial, lowest order first, with the worst residual."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1 or x.size < degree + 1:
        raise ModelError(f"{x.size} points cannot fix a polynomial of degree {degree}")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise ModelError("a point that is not finite")
    if np.unique(x).size < degree + 1:
        raise ModelError("too few distinct abscissae")
    coefficients = np.polyfit(x, y, degree)[::-1]
    residual = float(np.max(np.abs(np.polyval(coefficients[::-1], x) - y)))
    return [float(c) for c in coefficients], residual


def step_waveform(t, start, end):
    t = np.asarray(t, float)
    if not start < end:
        raise ModelError("the step window is empty")
    return (t >= start) & (t <= end)


def step_record(t, v, start, end):
    """Checked arrays of a step response, the points from start to end and the last value before start."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.size < 8 or not np.all(np.isfinite(v)):
        raise ModelError("a step fit needs matching finite arrays")
    inside = step_waveform(t, start, end)
    before = v[t < start]
    if np.count_nonzero(inside) < 8 or before.size == 0:
        raise ModelError("too few points around the step")
    return t, v, inside, float(before[-1])


def fit_first_order(t, v, start, end):
    """Time constant and size of a first-order step from start: final value and amplitude by least
    squares at each time constant of a log grid, refined around the best."""
    t, v, inside, initial = step_record(t, v, start, end)
    times, values = t[inside] - start, v[inside]
    if np.ptp(values) <= 1e-9 * max(abs(initial), 1.0):
        raise ModelError("the step has no size")

    def error(tau):
        basis = np.column_stack([np.ones_like(times), np.exp(-times / tau)])
        solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return float(np.sum((basis @ solution - values) ** 2)), float(solution[0])

    duration = times[-1]
    grid = np.geomspace(duration / 1000, duration * 10, 301)
    best = min(grid, key=lambda tau: error(tau)[0])
    factor = grid[1] / grid[0]
    for _ in range(40):
        factor = math.sqrt(factor)
        best = min((best / factor, best, best * factor), key=lambda tau: error(tau)[0])
    if best >= duration * 10 * 0.999:
        raise ModelError("the waveform does not approach a final value within the record")
    return float(best), error(best)[1] - initial


def second_order_step(times, wn, zeta):
    """Unit step response of wn^2 / (s^2 + 2 zeta wn s + wn^2)."""
    times = np.asarray(times, float)
    if zeta < 1:
        wd = wn * math.sqrt(1 - zeta * zeta)
        decay = np.exp(-zeta * wn * times)
        return 1 - decay * (np.cos(wd * times) + zeta / math.sqrt(1 - zeta * zeta) * np.sin(wd * times))
    if zeta == 1:
        return 1 - (1 + wn * times) * np.exp(-wn * times)
    root = math.sqrt(zeta * zeta - 1)
    p1, p2 = wn * (zeta - root), wn * (zeta + root)
    return 1 - (p2 * np.exp(-p1 * times) - p1 * np.exp(-p2 * times)) / (p2 - p1)


def fit_second_order(t, v, start, end):
    """Natural frequency, damping and size of a step response from start: the size by least squares
    at each point of a log grid in wn and zeta, then a shrinking pattern search. Returns the rms error
    as a fraction of the size as well."""
    t, v, inside, initial = step_record(t, v, start, end)
    times, rise = t[inside] - start, v[inside] - initial
    if np.ptp(rise) <= 1e-9 * max(abs(initial), 1.0):
        raise ModelError("the step has no size")

    def fit(wn, zeta):
        shape = second_order_step(times, wn, zeta)
        size = float(shape @ rise / (shape @ shape))
        return float(np.sum((size * shape - rise) ** 2)), size

    duration = times[-1]
    best = min(((wn, zeta) for wn in np.geomspace(0.5 / duration, 200 / duration, 161)
                for zeta in np.geomspace(0.1, 10, 81)), key=lambda point: fit(*point)[0])
    error = fit(*best)[0]
    factor = 1.06
    for _ in range(24):
        factor = math.sqrt(factor)
        for _ in range(50):
            wn, zeta = best
            moves = [(wn * a, zeta * b) for a in (1 / factor, 1, factor) for b in (1 / factor, 1, factor)]
            trial = min(moves, key=lambda move: fit(*move)[0])
            value = fit(*trial)[0]
            if value >= error:
                break
            error, best = value, trial
    wn, zeta = best
    size = fit(wn, zeta)[1]
    return float(wn), float(zeta), size, math.sqrt(error / times.size) / abs(size)
