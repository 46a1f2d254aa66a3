"""Short closed-loop runs of the logic against the loop model's plant (tt parameters), recorded as traces
for the timing diagrams of doc/logic.rst."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, Timer

from closed_loop import BAND, BYPASS, BYPASS_CODE, CONTROL, HOLD, PERIOD_NS, STATE, Loop, parameters, reach
from loop_cases import COLD_START_LIMIT, LOCK_LIMIT, lock_from_bypass, lock_or_error, make_plant, null_code
from habqdll import model

ROOT = Path(__file__).resolve().parents[2]
NOMINAL = model.NOMINAL_HZ
SIGNALS = ("rst_n", "state", "mode", "band", "code", "cmp", "trim", "htrim", "dtrim", "ldo_en", "lock", "error",
           "control")

# updates recorded after the event that ends a case
TAIL = 40


class Recorder(Loop):
    """Loop that also records the reset cycles, the CONTROL bits in force and marked events."""

    def __init__(self, dut, plant):
        super().__init__(dut, plant)
        self.control = 0
        self.marks = []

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
        for _ in range(reset_cycles):
            await FallingEdge(dut.CKDIV)
            await ReadOnly()
            row = dict(self.outputs(), lock=int(dut.LOCK.value), error=int(dut.ERROR.value),
                       state=int(dut.REG_RDATA.value) & 0xF, cmp=0, rst_n=0, control=0)
            self.rows.append(row)
            await Timer(1, unit="ps")
        dut.RST_N.value = 1

    async def update(self):
        # a CONTROL write is sampled on the next rising edge, so it shows from the next row on
        queued = list(self.writes)
        row = await super().update()
        row.update(rst_n=1, control=self.control)
        if len(self.writes) < len(queued) and queued[0][0] == CONTROL:
            self.control = queued[0][1]
        return row

    def mark(self, text):
        """An event that takes effect on the next row."""
        self.marks.append({"index": len(self.rows), "text": text})

    def save(self, name, frequency, **extra):
        folder = os.environ.get("HABQDLL_TRACE_DIR")
        if not folder:
            raise AssertionError("HABQDLL_TRACE_DIR does not name a folder for the traces")
        plant = Path(os.environ["HABQDLL_MODEL_PARAMS"]).resolve()
        trace = {"case": name, "simulator": "verilator",
                 "plant": str(plant.relative_to(ROOT)) if plant.is_relative_to(ROOT) else str(plant),
                 "frequency_hz": frequency, "updates": len(self.rows),
                 "signals": {signal: [int(row[signal]) for row in self.rows] for signal in SIGNALS},
                 "marks": self.marks}
        trace.update(extra)
        path = Path(folder) / f"{name}.json"
        path.write_text(json.dumps(trace, separators=(",", ":")) + "\n")


async def locked(dut, frequency, band):
    """LOCK from bypass at the null of the centre trim in a band, the plant settled there."""
    params = parameters()
    start = round(null_code(params, frequency, {}, band, model.CENTRE_TRIM))
    loop = Recorder(dut, make_plant(params, frequency, preset_code=start, preset_band=band))
    await loop.start()
    last = await lock_from_bypass(loop, start, band)
    assert last is not None and last["lock"] and not last["error"], f"no LOCK from code {start} of band {band}"
    return params, loop


def frequency_for_shift(params, band, code, shift):
    """Input frequency at which the null of the centre trim lies shift codes above code, by bisection.

    The null rises with the frequency, and band 1 holds it from code 6 at 3.2 GHz to beyond 17 at 3.35 GHz.
    """
    low, high = NOMINAL, 1.06 * NOMINAL
    target = code + shift
    for _ in range(30):
        middle = (low + high) / 2
        null = null_code(params, middle, {}, band, model.CENTRE_TRIM)
        if null is None:
            raise AssertionError(f"no null in band {band} at {middle / 1e9:.3f} GHz")
        if null < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@cocotb.test()
async def startup(dut):
    """Cold start at 3.2 GHz from reset to LOCK."""
    params = parameters()
    loop = Recorder(dut, make_plant(params, NOMINAL))
    await loop.start()
    last = await loop.run(COLD_START_LIMIT, until=lock_or_error)
    assert last is not None and last["lock"] and not last["error"], "no LOCK"
    await loop.run(TAIL)
    loop.save("startup", NOMINAL)


@cocotb.test()
async def hold(dut):
    """Hold in lock while the null moves 6 codes up, then released: the code follows, LOCK falls and rises."""
    band = 1
    params, loop = await locked(dut, NOMINAL, band)
    begin = len(loop.rows)
    await loop.run(TAIL)
    loop.write(CONTROL, HOLD)
    await loop.flush()
    loop.mark("hold set")
    await loop.run(2)
    held = loop.rows[-1]["code"]
    frequency = frequency_for_shift(params, band, held, 6)
    loop.mark(f"input to {frequency / 1e9:.3f} GHz")
    loop.replace_plant(make_plant(params, frequency, preset_code=held, preset_band=band))
    await loop.run(150)
    assert all(row["code"] == held and row["lock"] for row in loop.rows[-150:]), "code moved or LOCK fell in hold"
    loop.write(CONTROL, 0)
    await loop.flush()
    loop.mark("hold cleared")
    await loop.run(LOCK_LIMIT, until=lambda row: not row["lock"])
    last = await loop.run(LOCK_LIMIT, until=lock_or_error)
    assert last is not None and last["lock"] and not last["error"], "no LOCK after hold"
    await loop.run(TAIL)
    loop.save("hold", NOMINAL, view=[begin, len(loop.rows)])


@cocotb.test()
async def bypass(dut):
    """Bypass from lock at code 100 of band 2, then at 20 codes above the null of band 1, then cleared."""
    band = 1
    params, loop = await locked(dut, NOMINAL, band)
    begin = len(loop.rows)
    await loop.run(TAIL)
    start = round(null_code(params, NOMINAL, {}, band, model.CENTRE_TRIM)) + 20
    for code, entry_band in ((100, 2), (start, band)):
        loop.write(BYPASS_CODE, code)
        loop.write(BAND, entry_band)
        if code == 100:
            loop.write(CONTROL, BYPASS)
        await loop.flush()
        loop.mark(f"{'bypass set, ' if code == 100 else ''}BYPASS_CODE {code}, BAND {entry_band}")
        await loop.run(40)
        assert loop.rows[-1]["code"] == code and loop.rows[-1]["band"] == entry_band, "bypass not in force"
    loop.write(CONTROL, 0)
    await loop.flush()
    loop.mark("bypass cleared")
    last = await loop.run(LOCK_LIMIT, until=lock_or_error)
    assert last is not None and last["lock"] and last["band"] == band, "no LOCK in the bypass band"
    await loop.run(TAIL)
    loop.save("bypass", NOMINAL, view=[begin, len(loop.rows)])


@cocotb.test()
async def relock(dut):
    """Input step from 3.2 to 3.35 GHz in lock: LOCK falls and rises again in track."""
    band = 1
    stepped = 3.35e9
    params, loop = await locked(dut, NOMINAL, band)
    begin = len(loop.rows)
    await loop.run(TAIL)
    loop.mark("input to 3.35 GHz")
    loop.replace_plant(make_plant(params, stepped, preset_code=loop.rows[-1]["code"], preset_band=band))
    await loop.run(LOCK_LIMIT, until=lambda row: not row["lock"])
    last = await loop.run(LOCK_LIMIT, until=lock_or_error)
    assert last is not None and last["lock"] and not last["error"], "no relock"
    await loop.run(TAIL)
    loop.save("relock", NOMINAL, view=[begin, len(loop.rows)])


@cocotb.test()
async def handover(dut):
    """Input step from 3.2 to 3.1 GHz in lock near the bottom of band 1: the code runs out at 0 and band 2
    takes over at code 121."""
    params = parameters()
    band = 1
    stepped = 3.1e9
    assert null_code(params, stepped, {}, band, model.CENTRE_TRIM) is None, "band 1 holds the null at 3.1 GHz"
    assert null_code(params, stepped, {}, band + 1, model.CENTRE_TRIM) is not None, "band 2 holds no null at 3.1 GHz"
    _, loop = await locked(dut, NOMINAL, band)
    begin = len(loop.rows)
    await loop.run(TAIL)
    loop.mark("input to 3.1 GHz")
    loop.replace_plant(make_plant(params, stepped, preset_code=loop.rows[-1]["code"], preset_band=band))
    last = await loop.run(LOCK_LIMIT, until=lambda row: row["band"] == band + 1)
    assert last is not None, "no hand-over to band 2"
    last = await loop.run(LOCK_LIMIT, until=lock_or_error)
    assert last is not None and last["lock"] and last["band"] == band + 1, "no LOCK in band 2"
    await loop.run(TAIL)
    loop.save("handover", NOMINAL, view=[begin, len(loop.rows)])


@cocotb.test()
async def error(dut):
    """Cold start 10% above band 0's reach at its fast guard: ERROR from band search."""
    params = parameters()
    frequency = reach(params, 0, model.FAST_GUARD) * 1.10
    loop = Recorder(dut, make_plant(params, frequency))
    await loop.start()
    last = await loop.run(COLD_START_LIMIT, until=lock_or_error)
    assert last is not None and last["error"], "no ERROR"
    await loop.run(TAIL)
    loop.save("error", frequency)
