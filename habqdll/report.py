"""Report of the loop model at one input frequency and corner (habqdll-model report)."""

import argparse
import math
import sys
from dataclasses import dataclass

from habqdll import jitter, model

PROGRAM = "habqdll-model"


@dataclass
class Row:
    key: str
    label: str
    value: float
    unit: str
    source: str
    digits: int = 3
    # "<" or ">" where the value is only a bound, as for a -3 dB point outside its search span
    relation: str = "="

    def text(self):
        number = f"{self.value:.{self.digits}f}" if isinstance(self.value, float) else str(self.value)
        return number if self.relation == "=" else f"{self.relation} {number}"


@dataclass
class Report:
    corner: str
    frequency_hz: float
    generators: dict
    rows: list
    estimate: jitter.Estimate

    def value(self, key):
        for row in self.rows:
            if row.key == key:
                return row.value
        raise KeyError(key)


def check_frequency(frequency_hz):
    if not isinstance(frequency_hz, (int, float)) or not math.isfinite(frequency_hz):
        raise model.ModelError(f"input frequency {frequency_hz!r} is not a number of Hz")
    if not model.SLOW_HZ <= frequency_hz <= model.FAST_HZ:
        raise model.ModelError(f"input frequency {frequency_hz:g} Hz is outside {model.SLOW_HZ / 1e9:g} to "
                               f"{model.FAST_HZ / 1e9:g} GHz, the input range that the fit covers")
    return float(frequency_hz)


def make_report(corner, frequency_hz, seed=1):
    """Every figure of the model at one input frequency and corner, from the committed fit and estimate."""
    frequency = check_frequency(frequency_hz)
    params = model.load_corner(corner)
    estimate = jitter.load_corner(corner)
    generators = {"fit": model.fit_generator(model.corner_path(corner)),
                  "estimate": estimate.generator}
    rows = []

    def add(key, label, value, unit, source="fit", digits=3):
        rows.append(Row(key, label, value, unit, source, digits))

    # line at the quarter period
    band, code = model.settled_start(params, frequency)
    quarter = params.lock_code(band, frequency)
    add("search_band", "band taken by band search (noiseless)", band, "")
    add("quarter_code", "code at a quarter period in that band", quarter, "code", digits=2)
    add("line_gain_ps_per_code", "L to P2 delay per code there", params.gain_s_per_code(band, code, frequency) * 1e12,
        "ps", digits=4)
    add("vreg_v", "VREG at that code", params.vreg(band, code, frequency), "V", digits=4)

    # closed loop
    seconds, record = model.lock_time(params, frequency, seed=seed)
    add("lock_band", "band at LOCK", record["band"][-1], "")
    add("lock_code", "code at LOCK", record["code"][-1], "code")
    add("lock_time_us", "lock time, end of offset trim to LOCK", seconds * 1e6, "us")
    add("lock_updates", "CKDIV updates from the offset trim to LOCK", record["updates"], "")
    add("offset_trim", "offset trim code found", record["trims"]["offset"], "code")
    hz, relation = model.tracking_bound(params, frequency, seed=seed)
    add("tracking_bw_mhz", "tracking bandwidth, noiseless comparator (upper bound)", hz / 1e6, "MHz", digits=4)
    rows[-1].relation = relation
    held = []
    for size in (model.VDD_STEP_V, -model.VDD_STEP_V):
        excursion, lock, _ = model.vdd_step(params, frequency, size, seed=seed)
        sign = "up" if size > 0 else "down"
        add(f"vdd_step_{sign}_ps", f"tap excursion after a {size * 1e3:+.0f} mV VDD step", excursion * 1e12, "ps")
        held.append(lock)
    add("vdd_step_lock", "LOCK held through both VDD steps", min(held), "")

    # fitted blocks
    vref = params.vref_v
    add("dac_lsb_mv", "DAC step, mean over the window", (vref[-1] - vref[0]) / (model.CODES - 1) * 1e3, "mV", digits=4)
    add("vref_low_v", "VREF at code 0", vref[0], "V", digits=4)
    add("vref_high_v", "VREF at code 127", vref[-1], "V", digits=4)
    add("reference_tau_us", "reference filter time constant", params.reference_tau_s * 1e6, "us")
    add("regulator_fn_mhz", "regulator natural frequency under the line",
        params.regulator_wn_rad_s / (2 * math.pi) / 1e6, "MHz", digits=1)
    add("regulator_zeta", "regulator damping", params.regulator_zeta, "")
    add("detector_gain_mv_per_ps", "detector gain at the lock VREG", params.detector_gain_v_per_s * 1e-9, "mV/ps")
    add("comparator_noise_mv", "comparator input noise (estimate)", params.comparator_noise_v * 1e3, "mV rms")
    add("trim_step_mv", "comparator trim step", params.trim_step_v * 1e3, "mV", digits=4)

    # random jitter
    for name, value, budget in estimate.budget():
        label = "random jitter, total (rss)" if name == "total" else f"random jitter from {name}"
        add(f"rj_{name}_ps", label, value, "ps rms", "estimate", 4)
    return Report(corner, frequency, generators, rows, estimate)


def render(report):
    point = report.estimate.point
    lines = [f"habqdll loop model at {report.corner}, input {report.frequency_hz / 1e9:.4g} GHz", ""]
    lines += [f"{name:<9} {line}" for name, line in report.generators.items()]
    lines += ["", f"{'quantity':<56} {'value':>10}  {'unit':<7} source"]
    for row in report.rows:
        if row.source != "estimate":
            lines.append(f"{row.label:<56} {row.text():>10}  {row.unit:<7} {row.source}")
    lines += ["", f"Random jitter is an {jitter.KIND}, made at {point['frequency_hz'] / 1e9:g} GHz in band "
                  f"{point['band']} at code {point['code']}, interpolator code {point['interpolator_code']}, "
                  f"integrated from {point['low_hz'] / 1e6:g} MHz to {point['high_hz'] / 1e9:g} GHz, whatever "
                  "the input frequency above.", "",
              f"{'part':<14} {'estimate':>9} {'budget':>8}  unit    source"]
    for name, value, budget in report.estimate.budget():
        name = "VREG" if name == "vreg" else name
        lines.append(f"{name:<14} {value:>9.4f} {budget:>8.3f}  ps rms  estimate")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Figures of the habqdll loop model at one input "
                                     "frequency and corner, from the committed fits.")
    parser.add_argument("command", nargs="?", default="report", choices=["report"])
    parser.add_argument("--frequency", required=True, type=float, help="input clock frequency in Hz")
    parser.add_argument("--corner", required=True, help=f"corner of the fit ({', '.join(model.CORNERS)})")
    parser.add_argument("--seed", type=int, default=1, help="seed of the comparator noise (default 1)")
    args = parser.parse_args(argv)
    try:
        report = make_report(args.corner, args.frequency, args.seed)
    except model.ModelError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(render(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
