"""The logic under Verilator with the loop model's plant closed around it, one plant update a CKDIV cycle."""

import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import cocotb  # noqa: E402
from cocotb.clock import Clock  # noqa: E402
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, Timer  # noqa: E402

from habqdll import model  # noqa: E402

PERIOD_NS = 5

# registers
BAND, TRIM, CONTROL, BYPASS_CODE, STATE = 0x1, 0x2, 0x6, 0x7, 0x9
HTRIM, DTRIM, OFFSET = 0xD, 0xE, 0xF
HOLD, BYPASS = 0x01, 0x02

# sequencer states as STATE[3:0] reads them
STATES = {0: "regulator_up", 1: "offset_trim", 2: "band_search", 3: "acquire", 4: "swap_trim",
          5: "half_line_trim", 6: "duty_trim", 7: "harmonic_check", 8: "track", 9: "bypass"}

# detector mode from the selector pins (LS, RS, DM, TMODE), as rtl/detect_decode.sv drives them
MODES = {(0b001, 0b010, 0, 0): 0, (0b010, 0b001, 0, 0): 1, (0b010, 0b100, 0, 0): 2, (0b001, 0b010, 1, 0): 3,
         (0b100, 0b010, 1, 0): 4, (0b001, 0b010, 0, 1): 5, (0b010, 0b001, 0, 1): 6}

BANDS = {0b000: 0, 0b001: 1, 0b011: 2, 0b111: 3}


class BenchError(AssertionError):
    pass


def band_from_bt(bt):
    if bt not in BANDS:
        raise BenchError(f"band loads BT = {bt:03b} are not a thermometer code")
    return BANDS[bt]


def mode_from_selects(ls, rs, dm, tmode):
    key = (ls, rs, dm, tmode)
    if key not in MODES:
        raise BenchError(f"detector selects LS {ls:03b} RS {rs:03b} DM {dm} TMODE {tmode} name no mode")
    return MODES[key]


def parameters():
    path = os.environ.get("HABQDLL_MODEL_PARAMS")
    if not path:
        raise BenchError("HABQDLL_MODEL_PARAMS does not name a parameter file")
    return model.Params.load(path)


def detector_gain(params, vreg, frequency):
    """Mixer and filter gain in V/s at a line supply, scaled as the plant scales it."""
    return params.detector_gain_v_per_s * (vreg / params.detector_vreg_v) * (frequency / model.NOMINAL_HZ)


def last_low_trim(plant, level):
    """Highest TRIM whose threshold the settled level does not exceed: where a 7-bit search ends."""
    codes = [code for code in range(model.CODES) if level <= plant.threshold(code)]
    return max(codes) if codes else 0


def mean_code(first, second):
    return (first + second + 1) // 2


def reference_trim(plant, level, offset):
    """Where the 2-bit search of the swap trim's reference ends: the highest code from offset - 2 to
    offset + 1 whose threshold the normal-mode level does not exceed, or offset - 2."""
    base = min(max(offset - 2, 0), model.CODES - 4)
    codes = [code for code in range(base, base + 4) if level <= plant.threshold(code)]
    return max(codes) if codes else base


def swap_result(offset, flip, reference):
    return offset - int((flip - reference) / 2)


def null_delay(plant, trim, vreg):
    """Line delay at which the normal-mode level meets the comparator threshold of a trim code."""
    gain = detector_gain(plant.params, vreg, plant.frequency)
    return plant.period / 4 + plant.settings["timing_offset_s"] - plant.threshold(trim) / gain


def reach(params, band, code, low=1e9, high=6e9):
    """Input frequency at which a band's delay at a code is a quarter period, by bisection.

    The delay less a quarter period rises with the frequency, so one crossing lies between low and high
    or the band does not reach a quarter period in the plant's frequency range.
    """
    def late(frequency):
        delay = params.delay_at_code(band, code, frequency)
        if not math.isfinite(delay):
            raise BenchError(f"band {band} has no finite delay at code {code} and {frequency / 1e9:.3f} GHz")
        return delay - 0.25 / frequency

    if late(low) >= 0 or late(high) <= 0:
        raise BenchError(f"band {band} at code {code} meets a quarter period nowhere from {low / 1e9:g} to "
                         f"{high / 1e9:g} GHz")
    for _ in range(60):
        middle = (low + high) / 2
        if late(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def placement(params, band, code, trim=model.CENTRE_TRIM):
    """Input frequency and a small extra delay that put the loop's null at a fractional code of a band.

    The frequency puts a quarter period on the band's delay at that code; the extra delay then
    takes up what the detector's own offset and the frequency's pull on the line leave.
    """
    low, high = math.floor(code), math.ceil(code)
    frequency = model.NOMINAL_HZ
    for _ in range(30):
        delay = params.delay_at_code(band, low, frequency) + (code - low) * (
            params.delay_at_code(band, high, frequency) - params.delay_at_code(band, low, frequency))
        frequency = 0.25 / delay
    probe = model.Plant(params, frequency, preset_code=low, preset_band=band)
    vreg = params.vreg(band, round(code), frequency)
    extra = null_delay(probe, trim, vreg) - delay
    return frequency, extra


class Loop:
    """Drives the logic's inputs from the plant and records both sides, one entry an update."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.writes = []
        self.rows = []
        self.inputs = None

    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.RST_N.value = 0
        dut.CMP.value = 0
        dut.S45.value = 0
        dut.S135.value = 0
        dut.REG_ADDR.value = STATE
        dut.REG_WDATA.value = 0
        dut.REG_WE.value = 0
        cocotb.start_soon(Clock(dut.CKDIV, PERIOD_NS, unit="ns").start())
        await ClockCycles(dut.CKDIV, reset_cycles)
        await FallingEdge(dut.CKDIV)
        dut.RST_N.value = 1

    def write(self, address, data):
        """Queues a register write for the next free update."""
        self.writes.append((address, data))

    def outputs(self):
        dut = self.dut
        return {"code": int(dut.DAC.value), "band": band_from_bt(int(dut.BT.value)),
                "ldo_en": int(dut.LDO_EN.value), "trim": int(dut.TRIM.value),
                "mode": mode_from_selects(int(dut.LS.value), int(dut.RS.value), int(dut.DM.value),
                                          int(dut.TMODE.value)),
                "htrim": int(dut.HTRIM.value), "dtrim": int(dut.DTRIM.value)}

    async def update(self):
        """One CKDIV cycle: the outputs of the last rising edge go to the plant, whose decision and
        sampler bits are driven on the falling edge for the next rising edge."""
        dut = self.dut
        await FallingEdge(dut.CKDIV)
        dut.REG_WE.value = 0
        dut.REG_ADDR.value = STATE
        await ReadOnly()
        outputs = self.outputs()
        state = int(dut.REG_RDATA.value)
        row = dict(outputs, lock=int(dut.LOCK.value), error=int(dut.ERROR.value), state=state & 0xF,
                   restarted=state >> 7 & 1)
        await Timer(1, unit="ps")

        inputs = self.plant.update(outputs)
        dut.CMP.value = inputs["cmp"]
        dut.S45.value = inputs["s45"]
        dut.S135.value = inputs["s135"]
        row.update(cmp=inputs["cmp"], s45=inputs["s45"], s135=inputs["s135"],
                   phase_error_ps=inputs["phase_error_ps"], filter_v=inputs["filter_v"], vreg_v=inputs["vreg_v"],
                   cycle_errors_ps=inputs["cycle_errors_ps"])
        self.rows.append(row)
        self.inputs = inputs

        if self.writes:
            address, data = self.writes.pop(0)
            dut.REG_ADDR.value = address
            dut.REG_WDATA.value = data
            dut.REG_WE.value = 1
        return row

    async def read(self, address):
        """Register read between updates; the port is parked at STATE again afterwards."""
        if self.writes or int(self.dut.REG_WE.value):
            await self.update()
        self.dut.REG_ADDR.value = address
        await ReadOnly()
        value = int(self.dut.REG_RDATA.value)
        await Timer(1, unit="ps")
        self.dut.REG_ADDR.value = STATE
        return value

    async def run(self, count, until=None):
        """Up to count updates, stopping after the first row for which until(row) holds; returns that row
        or None."""
        for _ in range(count):
            row = await self.update()
            if until is not None and until(row):
                return row
        return None

    async def flush(self):
        while self.writes:
            await self.update()

    def replace_plant(self, plant):
        self.plant = plant


def states_visited(rows):
    """States in the order entered, each run of equal states once."""
    visited = []
    for row in rows:
        if not visited or visited[-1] != row["state"]:
            visited.append(row["state"])
    return visited


def spans(rows, key, value):
    """Index ranges [start, end) of consecutive rows with rows[k][key] == value."""
    found, start = [], None
    for index, row in enumerate(rows):
        if row[key] == value and start is None:
            start = index
        elif row[key] != value and start is not None:
            found.append((start, index))
            start = None
    if start is not None:
        found.append((start, len(rows)))
    return found


class Figures:
    """Figures of the cases, kept in a JSON file that the rtl bench prints."""

    def __init__(self):
        self.path = os.environ.get("HABQDLL_RTL_FIGURES")

    def record(self, name, value):
        if not self.path:
            return
        path = Path(self.path)
        values = json.loads(path.read_text()) if path.exists() else {}
        values[name] = float(value)
        path.write_text(json.dumps(values, indent=1, sort_keys=True) + "\n")
