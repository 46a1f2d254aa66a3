#!/usr/bin/env python3
"""Regulator PSRR bench: VREG ripple for a 30 mV peak-to-peak, 100 MHz sine on VDD, line as load."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from habqdll import measure, ngspice  # noqa: E402
import band  # noqa: E402
import rdac  # noqa: E402

RIPPLE_HZ = 100e6
CLOCK_HZ = 3.2e9
CODES = {"top": 127, "mid": 64, "bottom": 0}

# the first 12 ns hold the clock start and the regulator's recovery from it; two ripple periods follow
SKIP = 12e-9
PERIODS = 2

LINE = ngspice.ROOT / "spice" / "dline.sp"

# receiver and line at 3.2 GHz, band 0, draw about 2.8 mA from VREG, which sets the starting state
LINE_OHMS = 171


def line_present():
    return LINE.exists()


def start_ohms():
    return LINE_OHMS if line_present() else rdac.LOAD_OHMS


def load_description():
    if line_present():
        return "receiver and line at 3.2 GHz, band 0, a gate pair on every tap"
    return f"{rdac.LOAD_OHMS} ohm resistor in place of the line"


def tone_pk_pk(t, v, frequency, start, periods, others=()):
    """Peak-to-peak amplitude of the frequency component of v over whole periods from start.

    A least-squares fit on a uniform grid of offset, slope, the tone with its second to fourth
    harmonics, and any other frequencies given (the clock and its harmonics), so that none of
    them leaks into the tone through the slope term.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size != v.size or t.size < 4 or not np.all(np.isfinite(v)) or np.any(np.diff(t) < 0):
        raise measure.MeasureError("tone fit needs matching finite arrays with rising time")
    if periods < 1 or periods != int(periods) or frequency <= 0:
        raise measure.MeasureError("tone fit needs a positive frequency and a whole number of periods")
    end = start + periods / frequency
    if start < t[0] or end > t[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"window {start:.3e} to {end:.3e} s lies outside the waveform")
    count = 4096 * int(periods)
    grid = start + (end - start) * np.arange(count) / count
    values = np.interp(grid, t, v)
    columns = [np.ones(count), (grid - start) / (end - start)]
    for f in [frequency * k for k in (1, 2, 3, 4)] + list(others):
        phase = 2 * np.pi * f * (grid - start)
        columns += [np.sin(phase), np.cos(phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return 2 * float(np.hypot(coefficients[2], coefficients[3]))


def psrr_figures(ripple):
    """Ripple in mV per position and the worst rejection in dB from {position: (vdd_pk_pk, vreg_pk_pk)}."""
    if set(ripple) != set(CODES):
        raise measure.MeasureError(f"ripple needed at {', '.join(CODES)}, got {', '.join(ripple) or 'none'}")
    figures = {}
    rejection = []
    for position, (vdd, vreg) in ripple.items():
        if not (vdd > 0 and vreg > 0 and np.isfinite(vdd) and np.isfinite(vreg)):
            raise measure.MeasureError(f"ripple at {position} is not a positive number")
        figures[f"vreg_ripple_mv_{position}"] = 1e3 * vreg
        rejection.append(20 * np.log10(vdd / vreg))
    figures["psrr_db_worst"] = float(min(rejection))
    return figures


def transient_start(state):
    """Lines that start a transient: the line's latches have no reliable operating point, so a deck
    with the line starts from the block states and complementary tap levels with uic, and the
    clock sets the rest of the line."""
    if line_present():
        taps = band.tap_start(state["VREG"])
        return [rdac.start_line(state, initial=True),
                ".ic " + " ".join(f"v({net})={value:.6g}" for net, value in taps.items())], " uic"
    return [rdac.start_line(state)], ""


def ac_deck(folder, code, state, ohms, frequency=RIPPLE_HZ):
    """DAC and regulator at a code into a resistor, a unit AC source on VDD, VREG and VREF printed."""
    lines = [f"* vreg ripple transfer, code {code}"] + ngspice.header(folder)
    lines += ["Vdd VDD 0 dc {vdd} ac 1"] + rdac.core_lines() + rdac.load_lines(ohms) + rdac.static_select_lines(code)
    lines += [rdac.start_line(state), ".control", "op", "let dc_vreg = v(vreg)", "echo ripple_dc_vreg $&dc_vreg",
              f"ac lin 1 {frequency:g} {frequency:g}",
              "let gain_vreg = mag(v(vreg))", "let gain_vref = mag(v(vref))",
              "echo ripple_gain_vreg $&gain_vreg", "echo ripple_gain_vref $&gain_vref",
              "echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines)


def ac_values(log):
    """VREG at the operating point and the VREG and VREF ripple per volt of VDD ripple from an AC log."""
    values = dict(re.findall(r"^ripple_(\w+) (\S+)", log, re.M))
    names = ("dc_vreg", "gain_vreg", "gain_vref")
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"the AC run printed no {', '.join(missing)}")
    try:
        result = {name: float(values[name]) for name in names}
    except ValueError:
        raise measure.MeasureError("the AC run printed a value that is not a number") from None
    if not all(np.isfinite(value) and value > 0 for value in result.values()):
        raise measure.MeasureError(f"the AC run gave {result}")
    return result


def ac_ripple(folder, codes, ohms, frequency=RIPPLE_HZ):
    """VREG ripple per volt of VDD ripple at each code, with the running line replaced by the
    resistance that draws its current (ohms, one per code), and the CPU seconds."""
    if len(ohms) != len(codes) or not all(value > 0 for value in ohms):
        raise measure.MeasureError("every code needs a positive load resistance")
    result, total = {}, 0.0
    for code, load in zip(codes, ohms):
        state, cpu_op = rdac.joint_state(folder, code, load)
        _, cpu = ngspice.run(ac_deck(folder, code, state, load, frequency), folder, f"ripple_ac{code}", minutes=5)
        result[code] = ac_values((folder / f"ripple_ac{code}.log").read_text())
        total += cpu_op + cpu
    return result, total


def main():
    folder = ngspice.workdir("psrr")
    stop = SKIP + PERIODS / RIPPLE_HZ
    ripple = {}
    total = 0.0
    print(f"psrr: load is the {load_description()}", file=sys.stderr)
    try:
        for position, code in CODES.items():
            state, cpu_op = rdac.joint_state(folder, code, start_ohms())
            start, _ = transient_start(state)
            _, cpu = ngspice.run_deck("psrr", folder, {"code": code, "tstop": stop}, f"code{code}",
                                      {"start.inc": "\n".join(start)}, minutes=30)
            wave = measure.read_wrdata(folder / "ripple.txt", ["vdd", "vreg", "vref"])
            clock = [k * CLOCK_HZ for k in (1, 2, 3, 4)]
            vdd, vreg, vref = (tone_pk_pk(*wave[name], RIPPLE_HZ, SKIP, PERIODS, clock)
                               for name in ("vdd", "vreg", "vref"))
            ripple[position] = (vdd, vreg)
            total += cpu + cpu_op
            print(f"psrr: code {code}: VDD {1e3 * vdd:.2f} mV, VREF {1e3 * vref:.3f} mV, VREG {1e3 * vreg:.3f} mV "
                  f"peak to peak, cpu {cpu + cpu_op:.1f} s", file=sys.stderr)
        figures = psrr_figures(ripple)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"psrr bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"psrr_cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
