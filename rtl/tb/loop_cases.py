"""Closed-loop cases of the logic against the loop model's plant (tt parameters)."""

import math
import statistics

import cocotb
from cocotb import Param

from closed_loop import (BAND, BYPASS, BYPASS_CODE, CONTROL, HOLD, HTRIM, DTRIM, OFFSET, STATES, TRIM, Figures,
                         Loop, last_low_trim, mean_code, parameters, placement, reach, reference_trim, spans,
                         states_visited, swap_result)
from habqdll import model

NOMINAL = model.NOMINAL_HZ
COLD_START_LIMIT = 12000
LOCK_LIMIT = 3000
SEED = 11

# the detector's timing offset alone (2.5 ps at tt) moves band 0's flip about 5% above its reach
ABOVE_REACH_MARGIN = 0.10

REGULATOR_UP, OFFSET_TRIM, BAND_SEARCH, ACQUIRE, SWAP_TRIM = 0, 1, 2, 3, 4
HALF_LINE_TRIM, DUTY_TRIM, HARMONIC_CHECK, TRACK, BYPASS_STATE = 5, 6, 7, 8, 9
COLD_SEQUENCE = [REGULATOR_UP, OFFSET_TRIM, BAND_SEARCH, ACQUIRE, SWAP_TRIM, ACQUIRE, HALF_LINE_TRIM, DUTY_TRIM,
                 ACQUIRE, HARMONIC_CHECK, TRACK]

figures = Figures()


def log(dut, text):
    dut._log.info(text)


def named(states):
    return " ".join(STATES.get(state, str(state)) for state in states)


def lock_or_error(row):
    return row["lock"] or row["error"]


def make_plant(params, frequency, **settings):
    return model.Plant(params, frequency, seed=SEED, **settings)


def probe(params, frequency, settings, code, band, mode=0, trim=model.CENTRE_TRIM, htrim=16, dtrim=16,
          updates=8):
    """The plant settled at one set of logic outputs, without comparator noise."""
    plant = model.Plant(params, frequency, seed=SEED, preset_code=code, preset_band=band, comparator_noise_v=0.0,
                        **settings)
    outputs = {"code": code, "band": band, "ldo_en": 1, "trim": trim, "mode": mode, "htrim": htrim, "dtrim": dtrim}
    for _ in range(updates):
        inputs = plant.update(outputs)
    return plant, inputs


def null_code(params, frequency, settings, band, trim):
    """Fractional code at which the settled normal-mode level crosses the threshold of a trim."""
    levels = []
    for code in range(model.CODES):
        plant, inputs = probe(params, frequency, settings, code, band, trim=trim, updates=4)
        levels.append(inputs["filter_v"] - plant.threshold(trim))
    for code in range(1, model.CODES):
        if levels[code - 1] < 0 <= levels[code]:
            return code - 1 + -levels[code - 1] / (levels[code] - levels[code - 1])
    return None


def level_at_quadrature(params, frequency, settings, band, code):
    """Normal-mode level where the 90-degree tap has no error, interpolated between two codes about it."""
    points = []
    for trial in range(max(code - 8, 0), min(code + 8, model.CODES)):
        _, inputs = probe(params, frequency, settings, trial, band, updates=4)
        points.append((trial, inputs["phase_error_ps"], inputs["filter_v"]))
    for (_, error_a, level_a), (_, error_b, level_b) in zip(points, points[1:]):
        if error_a >= 0 > error_b or error_a <= 0 < error_b:
            return level_a + (level_b - level_a) * error_a / (error_a - error_b)
    return None


async def lock_from_bypass(loop, code, band, limit=LOCK_LIMIT):
    """Bypass at a code and band, then released: acquire, harmonic check and track up to LOCK."""
    loop.write(BYPASS_CODE, code)
    loop.write(BAND, band)
    loop.write(CONTROL, BYPASS)
    await loop.flush()
    await loop.run(4)
    loop.write(CONTROL, 0)
    await loop.flush()
    return await loop.run(limit, until=lock_or_error)


def require(failures, condition, text):
    if not condition:
        failures.append(text)


def finish(dut, failures):
    for text in failures:
        dut._log.error(text)
    assert not failures, f"{len(failures)} checks failed: " + "; ".join(failures)


@cocotb.test()
async def cold_start(dut):
    """Reset to LOCK through every step; each trim within one code of the plant's prediction."""
    params = parameters()
    frequency = NOMINAL
    settings = {}
    loop = Loop(dut, make_plant(params, frequency))
    await loop.start()
    last = await loop.run(COLD_START_LIMIT, until=lock_or_error)
    rows = loop.rows
    failures = []
    visited = states_visited(rows)
    log(dut, f"states: {named(visited)}")
    require(failures, last is not None and last["lock"] and not last["error"],
            f"no LOCK within {COLD_START_LIMIT} updates")
    require(failures, visited == COLD_SEQUENCE, f"state sequence {named(visited)}")
    require(failures, all(row["ldo_en"] for row in rows), "LDO_EN low after the reset release")
    waited = sum(1 for row in rows if row["state"] == REGULATOR_UP)
    require(failures, waited == 8192, f"regulator wait of {waited} updates, not 8192")

    offset = await loop.read(OFFSET)
    trim = await loop.read(TRIM)
    htrim = await loop.read(HTRIM)
    dtrim = await loop.read(DTRIM)
    band = rows[-1]["band"]
    expected_band = params.search_band(frequency)
    accepted = next((row["band"] for row in rows if row["state"] == ACQUIRE), None)
    require(failures, accepted == expected_band, f"band search accepted band {accepted}, the plant's band is "
                                                 f"{expected_band}")
    require(failures, band == expected_band, f"locked in band {band}, the plant's band is {expected_band}")

    checks = await calibration_checks(dut, params, frequency, settings, rows, offset, trim, htrim, dtrim)
    failures += checks

    final = null_code(params, frequency, settings, band, trim)
    code = rows[-1]["code"]
    require(failures, final is not None and abs(code - final) <= 2,
            f"locked at code {code}, the null of TRIM {trim} is at {final}")
    end_of_offset = max(index for index, row in enumerate(rows) if row["state"] == OFFSET_TRIM) + 1
    updates = len(rows) - end_of_offset
    log(dut, f"LOCK {updates} updates after the offset trim ({updates * 16 / frequency * 1e6:.2f} us), code {code}, "
             f"null {final}")
    if last is not None and last["lock"]:
        figures.record("cold_start_lock_updates", updates)
    finish(dut, failures)


async def calibration_checks(dut, params, frequency, settings, rows, offset, trim, htrim, dtrim):
    """Each search of a cold start against the plant settled where the logic held the line."""
    failures = []
    plant, _ = probe(params, frequency, settings, model.FAST_GUARD, 0)

    # offset trim: both port configurations of TMODE
    normal = [row for row in rows if row["state"] == OFFSET_TRIM and row["mode"] == 5]
    swapped = [row for row in rows if row["state"] == OFFSET_TRIM and row["mode"] == 6]
    predicted = mean_code(last_low_trim(plant, normal[-1]["filter_v"]), last_low_trim(plant, swapped[-1]["filter_v"]))
    log(dut, f"offset trim {offset}, plant {predicted}")
    require(failures, abs(offset - predicted) <= 1, f"offset trim {offset}, the plant gives {predicted}")

    # swap trim at the code held: normal-mode reference, then the swap flip
    swap = [row for row in rows if row["state"] == SWAP_TRIM]
    held = swap[-1]["code"], swap[-1]["band"]
    plant, inputs = probe(params, frequency, settings, held[0], held[1], mode=0, trim=offset)
    reference = reference_trim(plant, inputs["filter_v"], offset)
    plant, inputs = probe(params, frequency, settings, held[0], held[1], mode=1, trim=offset)
    flip = last_low_trim(plant, inputs["filter_v"])
    predicted = swap_result(offset, flip, reference)
    log(dut, f"swap flip at TRIM {swap[-1]['trim']}, plant {flip} (reference {reference}); trim {trim}, "
             f"plant {predicted}")
    require(failures, [row["mode"] for row in swap[:1] + swap[-1:]] == [0, 1],
            "the swap trim does not search in normal mode and then in swap mode")
    require(failures, abs(trim - predicted) <= 1, f"swap trim {trim}, the plant gives {predicted} (flip {flip}, "
                                                  f"reference {reference})")

    # half-line trim: highest HTRIM that still reads early
    half = [row for row in rows if row["state"] == HALF_LINE_TRIM]
    held = half[-1]["code"], half[-1]["band"]
    early = []
    for code in range(32):
        plant, inputs = probe(params, frequency, settings, held[0], held[1], mode=2, trim=trim, htrim=code)
        if inputs["filter_v"] > plant.threshold(trim):
            early.append(code)
    predicted = max(early) if early else 0
    log(dut, f"half-line trim {htrim}, plant {predicted}")
    require(failures, abs(htrim - predicted) <= 1, f"half-line trim {htrim}, the plant gives {predicted}")

    # duty trim: comparator at the mean of both polarities, then DTRIM
    duty = [row for row in rows if row["state"] == DUTY_TRIM]
    held = duty[-1]["code"], duty[-1]["band"]
    phases = spans(duty, "mode", 3) + spans(duty, "mode", 4)
    if len(phases) != 3:
        return failures + [f"duty trim in {len(phases)} detector phases, not 3"]
    direct, inverted, _ = sorted(phases)
    plant, inputs = probe(params, frequency, settings, held[0], held[1], mode=3, trim=trim,
                          dtrim=duty[direct[1] - 1]["dtrim"])
    low_direct = last_low_trim(plant, inputs["filter_v"])
    plant, inputs = probe(params, frequency, settings, held[0], held[1], mode=4, trim=trim,
                          dtrim=duty[inverted[1] - 1]["dtrim"])
    low_inverted = last_low_trim(plant, inputs["filter_v"])
    reference = mean_code(low_direct, low_inverted)
    late = []
    for code in range(32):
        plant, inputs = probe(params, frequency, settings, held[0], held[1], mode=3, trim=reference, dtrim=code)
        if inputs["filter_v"] <= plant.threshold(reference):
            late.append(code)
    predicted = max(late) if late else 0
    log(dut, f"duty reference TRIM {duty[-1]['trim']}, plant {reference}; duty trim {dtrim}, plant {predicted}")
    require(failures, abs(dtrim - predicted) <= 1, f"duty trim {dtrim}, the plant gives {predicted}")
    return failures


async def cold(dut, frequency, settings, limit=COLD_START_LIMIT):
    params = parameters()
    loop = Loop(dut, make_plant(params, frequency, **settings))
    await loop.start()
    last = await loop.run(limit, until=lock_or_error)
    log(dut, f"states: {named(states_visited(loop.rows))}")
    return params, loop, last


def out_of_range_checks(rows, last, band, code=None):
    """ERROR from band search in a band, with no acquire and no LOCK on the way."""
    failures = []
    require(failures, last is not None and last["error"], "no ERROR")
    require(failures, not any(row["lock"] for row in rows), "LOCK rose")
    require(failures, not any(row["state"] in (ACQUIRE, HARMONIC_CHECK, TRACK) for row in rows),
            "the logic acquired")
    if last is not None:
        require(failures, last["state"] == BAND_SEARCH, f"ERROR in state {STATES.get(last['state'])}")
        require(failures, last["band"] == band, f"ERROR in band {last['band']}, not {band}")
        if code is not None:
            require(failures, last["code"] == code, f"ERROR at code {last['code']}, not {code}")
    return failures


@cocotb.test()
async def harmonic_escape_from_the_longest_delay(dut):
    """Band 3 from code 0 with a period of extra delay locks on a harmonic; the check moves the loop
    to band 2, which locks on the fundamental."""
    params = parameters()
    frequency = NOMINAL
    settings = {"extra_delay_s": {3: 1 / frequency}}
    loop = Loop(dut, make_plant(params, frequency, preset_code=0, preset_band=3, **settings))
    await loop.start()
    last = await lock_from_bypass(loop, 0, 3, limit=COLD_START_LIMIT)
    rows = loop.rows
    failures = []
    log(dut, f"states: {named(states_visited(rows))}")
    checks = [row for row in rows if row["state"] == HARMONIC_CHECK]
    harmonic = [row for row in checks if row["band"] == 3]
    require(failures, harmonic and all(row["s45"] and row["s135"] for row in harmonic),
            "band 3 never reached a harmonic check that read 1/1")
    if harmonic:
        after = rows[rows.index(harmonic[-1]) + 1]
        require(failures, after["state"] == ACQUIRE and after["band"] == 2 and after["code"] == model.FAST_GUARD,
                f"after the failed check: {STATES.get(after['state'])}, band {after['band']}, code {after['code']}")
        log(dut, f"harmonic lock in band 3 at code {harmonic[-1]['code']}")
    require(failures, last is not None and last["lock"] and not last["error"], "no LOCK")
    if last is not None:
        require(failures, last["band"] == 2, f"locked in band {last['band']}, not 2")
        trim = await loop.read(TRIM)
        final = null_code(params, frequency, settings, last["band"], trim)
        require(failures, final is not None and abs(last["code"] - final) <= 2,
                f"locked at code {last['code']}, the null of TRIM {trim} is at {final}")
        log(dut, f"LOCK in band {last['band']} at code {last['code']}, null {final}")
    finish(dut, failures)


async def lock_near(dut, frequency, band, settings=None, code=None):
    """LOCK in a band from bypass at the null of the centre trim, the plant settled there."""
    params = parameters()
    settings = settings or {}
    start = code if code is not None else round(null_code(params, frequency, settings, band, model.CENTRE_TRIM))
    loop = Loop(dut, make_plant(params, frequency, preset_code=start, preset_band=band, **settings))
    await loop.start()
    last = await lock_from_bypass(loop, start, band)
    if last is None or not last["lock"] or last["error"]:
        raise AssertionError(f"no LOCK from bypass at code {start} of band {band}")
    return params, loop


@cocotb.test()
async def hold_off_the_null(dut):
    """Hold for 2000 updates with the null moved 1 LSB off the held code: LOCK stays, nothing relocks."""
    frequency = NOMINAL
    band = 1
    params, loop = await lock_near(dut, frequency, band)
    await loop.run(50)
    loop.write(CONTROL, HOLD)
    await loop.flush()

    # the write lands on the next edge and reaches the integrator one edge later
    await loop.run(2)
    held = loop.rows[-1]["code"]

    # the plant again, settled at the held code, with the null one code above it
    null = null_code(params, frequency, {}, band, model.CENTRE_TRIM)
    target = held + 1
    shift = (params.delay_at_code(band, math.floor(null), frequency) * (1 - null % 1)
             + params.delay_at_code(band, math.floor(null) + 1, frequency) * (null % 1)
             - params.delay_at_code(band, target, frequency))
    settings = {"extra_delay_s": {band: shift}}
    moved = null_code(params, frequency, settings, band, model.CENTRE_TRIM)
    loop.replace_plant(make_plant(params, frequency, preset_code=held, preset_band=band, **settings))
    start = len(loop.rows)
    await loop.run(2000)
    rows = loop.rows[start:]
    failures = []
    require(failures, abs(moved - target) < 0.2, f"null placed at {moved:.2f}, not {target}")
    low = sum(1 for row in rows if not row["cmp"]) / len(rows)
    require(failures, low > 0.99, f"only {low:.3f} of the decisions read late")
    require(failures, all(row["lock"] for row in rows), "LOCK fell in hold")
    require(failures, all(row["code"] == held and row["band"] == band for row in rows), "code or band moved in hold")
    require(failures, all(row["state"] == TRACK and not row["error"] for row in rows), "state left track in hold")
    log(dut, f"held at code {held} with the null at {moved:.2f}, {low:.4f} of 2000 decisions late")

    loop.write(CONTROL, 0)
    last = await loop.run(500, until=lambda row: row["code"] >= target and row["lock"])
    require(failures, last is not None, "no LOCK at the moved null after hold")
    finish(dut, failures)


@cocotb.test()
async def bypass_entry_and_exit(dut):
    """Code and band follow their registers in bypass; leaving it acquires from the bypass code."""
    params = parameters()
    frequency = NOMINAL
    band = 1
    null = null_code(params, frequency, {}, band, model.CENTRE_TRIM)
    start = round(null) + 20
    loop = Loop(dut, make_plant(params, frequency, preset_code=start, preset_band=band))
    await loop.start()
    failures = []
    entries = [(100, 2), (start, band)]
    for code, entry_band in entries:
        loop.write(BYPASS_CODE, code)
        loop.write(BAND, entry_band)
        loop.write(CONTROL, BYPASS)
        await loop.flush()
        await loop.run(1)
        rows = [await loop.update() for _ in range(32)]
        require(failures, all(row["code"] == code and row["band"] == entry_band for row in rows),
                f"bypass at code {code}, band {entry_band} showed {rows[0]['code']}, band {rows[0]['band']}")
        require(failures, all(row["state"] == BYPASS_STATE and not row["lock"] for row in rows),
                "not in bypass, or LOCK high")

    loop.write(CONTROL, 0)
    await loop.flush()
    begin = len(loop.rows)
    last = await loop.run(LOCK_LIMIT, until=lock_or_error)
    rows = loop.rows[begin:]
    if rows and rows[0]["state"] == BYPASS_STATE:
        rows = rows[1:]
    visited = states_visited(rows)
    log(dut, f"after bypass: {named(visited)}")
    require(failures, rows[0]["state"] == ACQUIRE and abs(rows[0]["code"] - start) <= 2,
            f"first update after bypass: {STATES.get(rows[0]['state'])} at code {rows[0]['code']}")
    require(failures, visited == [ACQUIRE, HARMONIC_CHECK, TRACK], f"states after bypass: {named(visited)}")
    require(failures, last is not None and last["lock"] and last["band"] == band, "no LOCK in the bypass band")
    if last is not None:
        require(failures, abs(last["code"] - null) <= 2, f"locked at code {last['code']}, null {null:.2f}")
    finish(dut, failures)


@cocotb.test()
async def relock_after_a_frequency_step(dut):
    """3.2 to 3.35 GHz in lock: LOCK falls before the code leaves its window, then relocks in track."""
    band = 1
    params, loop = await lock_near(dut, NOMINAL, band)
    await loop.run(50)
    anchor = loop.rows[-1]["code"]
    stepped = 3.35e9
    null = null_code(params, stepped, {}, band, model.CENTRE_TRIM)
    loop.replace_plant(make_plant(params, stepped, preset_code=anchor, preset_band=band))
    begin = len(loop.rows)
    await loop.run(LOCK_LIMIT, until=lambda row: not row["lock"])
    fell = len(loop.rows)
    last = await loop.run(LOCK_LIMIT, until=lock_or_error)
    rows = loop.rows[begin:]
    failures = []
    require(failures, fell - begin < len(rows), "LOCK never fell")
    # a held LOCK allows 4 codes about an anchor that follows the code by one code a lock window
    window = 64  # the lock window register's reset value
    require(failures, all(abs(row["code"] - anchor) <= 4 + 1 + index // window
                          for index, row in enumerate(rows[:fell - begin]) if row["lock"]),
            "LOCK stayed high with the code outside its window")
    require(failures, last is not None and last["lock"] and not last["error"], "no relock")
    require(failures, not any(row["state"] in (BAND_SEARCH, ACQUIRE) for row in rows),
            "the step left track")
    if last is not None:
        require(failures, last["band"] == band and abs(last["code"] - null) <= 2,
                f"relocked at code {last['code']} of band {last['band']}, null {null:.2f} of band {band}")
        log(dut, f"code {anchor} to {last['code']}: LOCK fell after {fell - begin} updates, "
                 f"rose again after {len(rows)}")
    finish(dut, failures)


@cocotb.test()
async def below_range_exhausts_band_search(dut):
    """2.0 GHz: no band reads late at its slow guard, so band search ends in ERROR in band 3."""
    params, loop, last = await cold(dut, 2.0e9, {})
    rows = loop.rows
    failures = out_of_range_checks(rows, last, 3)
    searched = []
    for row in rows:
        if row["state"] == BAND_SEARCH and (not searched or searched[-1] != row["band"]):
            searched.append(row["band"])
    require(failures, searched == [0, 1, 2, 3], f"bands searched {searched}")
    finish(dut, failures)


@cocotb.test()
async def input_at_4p2ghz_raises_error(dut):
    """4.2 GHz, above the specified range: ERROR from band search without acquiring."""
    params, loop, last = await cold(dut, 4.2e9, {})
    log(dut, f"band 0 reaches {reach(params, 0, model.FAST_GUARD) / 1e9:.3f} GHz at code {model.FAST_GUARD}")
    if last is not None and last["lock"]:
        log(dut, f"locked in band {last['band']} at code {last['code']}")
    finish(dut, out_of_range_checks(loop.rows, last, 0, model.FAST_GUARD))


@cocotb.test()
async def input_above_the_line_raises_error(dut):
    """Above band 0's reach at its fast guard by a margin: ERROR from band search without acquiring."""
    params = parameters()
    fastest = reach(params, 0, model.FAST_GUARD)
    frequency = fastest * (1 + ABOVE_REACH_MARGIN)
    failures = []
    require(failures, params.delay_at_code(0, model.FAST_GUARD, frequency) > 0.25 / frequency,
            f"band 0 reaches a quarter period at {frequency / 1e9:.3f} GHz, so the case tests nothing")
    plant, inputs = probe(params, frequency, {}, model.FAST_GUARD, 0)
    require(failures, inputs["filter_v"] < plant.threshold(model.CENTRE_TRIM),
            f"band 0 reads early at its fast guard at {frequency / 1e9:.3f} GHz, so the case tests nothing")
    log(dut, f"band 0 reaches {fastest / 1e9:.3f} GHz at code {model.FAST_GUARD}, input {frequency / 1e9:.3f} GHz")
    figures.record("band_0_reach_ghz", fastest / 1e9)
    params, loop, last = await cold(dut, frequency, {})
    finish(dut, failures + out_of_range_checks(loop.rows, last, 0, model.FAST_GUARD))


@cocotb.test()
@cocotb.parametrize(band=[0, 1, 2, 3], null=[Param(0.5, "0p5"), Param(1.5, "1p5"), Param(126.5, "126p5")])
async def null_near_a_range_end(dut, band, null):
    """The null placed half a code from a range end or one code inside it, held 20,000 updates after LOCK."""
    params = parameters()
    frequency, extra = placement(params, band, null)
    settings = {"extra_delay_s": {band: extra}}
    placed = null_code(params, frequency, settings, band, model.CENTRE_TRIM)
    failures = []
    require(failures, placed is not None and abs(placed - null) < 0.2, f"null placed at {placed}, not {null}")
    log(dut, f"{frequency / 1e9:.4f} GHz, extra delay {extra * 1e12:.3f} ps, null at {placed:.2f}")
    params, loop = await lock_near(dut, frequency, band, settings, code=round(null))
    begin = len(loop.rows)
    await loop.run(20000)
    rows = loop.rows[begin:]
    codes = [row["code"] for row in rows]
    require(failures, all(row["lock"] for row in rows), f"LOCK fell {sum(1 for row in rows if not row['lock'])} times")
    require(failures, all(row["band"] == band and row["state"] == TRACK and not row["error"] for row in rows),
            "band or state moved")
    log(dut, f"codes {min(codes)} to {max(codes)} over 20000 updates")
    finish(dut, failures)


@cocotb.test()
@cocotb.parametrize(step=[Param(0.035, "plus_35mv"), Param(-0.035, "minus_35mv")])
async def vdd_step_in_lock(dut, step):
    """A VDD step of 35 mV in lock: LOCK holds; the tap's excursion is reported."""
    frequency = NOMINAL
    band = 1
    at = 1500
    params, loop = await lock_near(dut, frequency, band,
                                   {"vdd_step": (at * model.CYCLES_PER_UPDATE / frequency, step)})
    failures = []
    locked = len(loop.rows)
    require(failures, locked + 64 <= at, f"LOCK after {locked} updates, too late for the step at {at}")

    # row k covers plant update k + 1, so row at is the first with the step
    await loop.run(at + 3000 - locked)
    rows = loop.rows
    reference = statistics.fmean(value for row in rows[at - 64:at] for value in row["cycle_errors_ps"])
    excursion = max(abs(value - reference) for row in rows[at:] for value in row["cycle_errors_ps"])
    require(failures, all(row["lock"] for row in rows[locked:]), "LOCK fell")
    codes = [row["code"] for row in rows[at:]]
    log(dut, f"VDD step {step * 1e3:+.0f} mV: tap excursion {excursion:.3f} ps, codes {min(codes)} to {max(codes)} "
             f"from {rows[at - 1]['code']}")
    figures.record(f"vdd_step_{'plus' if step > 0 else 'minus'}_excursion_ps", excursion)
    finish(dut, failures)


@cocotb.test()
async def dither_at_4ghz(dut):
    """Cold start at 4 GHz, then 200 updates in lock: every code within 2 LSB of the median."""
    params, loop, last = await cold(dut, 4.0e9, {})
    failures = []
    require(failures, last is not None and last["lock"] and not last["error"], "no LOCK at 4 GHz")
    await loop.run(64)
    begin = len(loop.rows)
    await loop.run(200)
    rows = loop.rows[begin:]
    codes = [row["code"] for row in rows]
    middle = statistics.median(codes)
    require(failures, all(row["lock"] for row in rows), "LOCK fell")
    require(failures, all(abs(code - middle) <= 2 for code in codes), f"codes {min(codes)} to {max(codes)}")
    log(dut, f"4 GHz: codes {min(codes)} to {max(codes)} over 200 updates in band {rows[-1]['band']}")
    if not failures:
        figures.record("dither_spread_lsb", max(codes) - min(codes))
    finish(dut, failures)


@cocotb.test()
@cocotb.parametrize(timing=[Param(4e-12, "plus_4ps"), Param(-4e-12, "minus_4ps")])
async def swap_trim_on_a_timing_offset(dut, timing):
    """Timing offsets of +-4 ps: the swap trim puts the normal null within one trim step of 90 degrees."""
    settings = {"timing_offset_s": timing}
    frequency = NOMINAL
    params, loop, last = await cold(dut, frequency, settings)
    failures = []
    require(failures, last is not None and last["lock"] and not last["error"], "no LOCK")
    if last is not None and last["lock"]:
        offset = await loop.read(OFFSET)
        trim = await loop.read(TRIM)
        swap = [row for row in loop.rows if row["state"] == SWAP_TRIM and row["mode"] == 1]
        flip = swap[-1]["trim"]
        require(failures, (flip - offset) * timing > 0, f"swap flip {flip} on the wrong side of {offset}")
        plant, _ = probe(params, frequency, settings, last["code"], last["band"])
        level = level_at_quadrature(params, frequency, settings, last["band"], last["code"])
        distance = (level - plant.threshold(trim)) / params.trim_step_v
        require(failures, abs(distance) <= 1, f"normal null {distance:+.2f} trim steps from 90 degrees")
        log(dut, f"offset {offset}, swap flip {flip}, trim {trim}: null {distance:+.2f} trim steps from 90 degrees")

        # where the steps of the arithmetic lose their fractions
        held, band = swap[-1]["code"], swap[-1]["band"]
        exact = {}
        for mode in (0, 1):
            plant, inputs = probe(params, frequency, settings, held, band, mode=mode, trim=offset)
            level_above = inputs["filter_v"] - plant.threshold(model.CENTRE_TRIM)
            exact[mode] = model.CENTRE_TRIM - level_above / params.trim_step_v
        centre = null_code(params, frequency, settings, band, offset)
        exact_trim = (level - plant.threshold(model.CENTRE_TRIM)) / -params.trim_step_v + model.CENTRE_TRIM
        log(dut, f"swap search held code {held}, null of the offset trim at {centre:.2f}; normal flip {exact[0]:.2f} "
                 f"and swap flip {exact[1]:.2f} there, trim for 90 degrees {exact_trim:.2f}")
        figures.record(f"swap_null_steps_{'plus' if timing > 0 else 'minus'}_4ps", distance)
    finish(dut, failures)


@cocotb.test()
async def swap_trim_that_cannot_succeed(dut):
    """A 15 ps timing offset puts the swap flip past the trim range: ERROR in the swap trim."""
    params, loop, last = await cold(dut, NOMINAL, {"timing_offset_s": 15e-12})
    failures = []
    require(failures, last is not None and last["error"], "no ERROR")
    require(failures, not any(row["lock"] for row in loop.rows), "LOCK rose")
    if last is not None:
        require(failures, last["state"] == SWAP_TRIM, f"ERROR in state {STATES.get(last['state'])}")
        swap = [row["trim"] for row in loop.rows if row["state"] == SWAP_TRIM and not row["error"]]
        log(dut, f"ERROR in {STATES.get(last['state'])}, last swap trial {swap[-1] if swap else None}")
    finish(dut, failures)
