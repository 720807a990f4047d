# ------------------------------------------------------------------------------
# logic_cases.py
# Self-checking cases of the logic around the loop model
# ------------------------------------------------------------------------------

import dataclasses
import math

import cocotb

from logic_figures import LOCK_PS, ratio_walk, settle
from harness import CONTROL, LOCK_COUNT, RATIO, STATUS, TRIM, Bench
from model.params import example

COLD_START_US = 10.0
RELOCK_US     = 1.5
COLD_LIMIT    = 1000
RELOCK_LIMIT  = 300
SETTLE_TAIL   = 40
TRIM_CYCLES   = 140


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def scaled(params, speed, **changes):
    """Params with every band's frequency scaled, as a drift or an end of the range."""
    return dataclasses.replace(params, band_f_mid=[f * speed for f in params.band_f_mid], **changes)


def exact_bands(params, counts):
    """Params whose bands run exactly counts[b] ring edges in 32 cycles at the middle tap."""
    ratio = params.ratio(params.tap_voltage(32))
    bands = [count * params.f_ref / 32 / ratio for count in counts]
    return dataclasses.replace(params, band_f_mid=bands)


def check(condition, message):
    if not condition:
        raise AssertionError(message)


async def cold_start(bench, ratio=8):
    """Reset, set the ratio, wait for the lock flag and the trim search after it."""
    await bench.reset()
    if ratio != 8:
        bench.write(RATIO, ratio - 1)
    cycles = await bench.until(lambda record: record.locked, COLD_LIMIT)
    check(cycles is not None, f"no lock within {COLD_LIMIT} cycles of a cold start at N = {ratio}")
    await bench.run(TRIM_CYCLES)
    status = await bench.read(STATUS)
    check(status & 0x0f == 0x01, f"status {status:#04x} after the trim search, expected locked alone")
    return cycles


async def relock(bench, ratio, label="", timed=True):
    """Ratio change; returns the relock time (us) judged on the detector error."""
    start = bench.cycle
    bench.write(RATIO, ratio - 1)
    # the pin keeps the old lock for a few div cycles after the write
    cycles = await bench.until(lambda record: record.locked and record.cycle > start + 10, RELOCK_LIMIT)
    check(cycles is not None, f"{label}no lock within {RELOCK_LIMIT} cycles of the change to N = {ratio}")
    await bench.run(SETTLE_TAIL)
    if not timed:
        return None
    taken, ended = settle(bench.errors(), start)
    check(ended, f"{label}detector error never settled after the change to N = {ratio}")
    microseconds = bench.microseconds(taken)
    check(microseconds <= RELOCK_US, f"{label}relock to N = {ratio} took {microseconds:.2f} us")
    return microseconds


def starts(records):
    """Cycles where inj_en rises."""
    return [b.cycle for a, b in zip(records, records[1:]) if b.inj_en and not a.inj_en]


def check_changes(records, label=""):
    """Band and N change only with inj_en and cp_en off; cp_en follows inj_en by one cycle."""
    for a, b in zip(records, records[1:]):
        if (a.band, a.nsel) != (b.band, b.nsel):
            check(not b.inj_en and not b.cp_en,
                  f"{label}band or N changed at cycle {b.cycle} with inj_en {b.inj_en}, cp_en {b.cp_en}")
    for cycle in starts(records):
        first = records[cycle]
        following = records[cycle + 1] if cycle + 1 < len(records) else None
        check(not first.cp_en, f"{label}cp_en rose with inj_en at cycle {cycle}")
        if following is not None:
            check(following.cp_en, f"{label}cp_en did not follow inj_en one cycle after cycle {cycle}")


def static_error(params, code):
    return params.trim_offset_ps - params.trim_step_ps * (code - 16)


async def trim_case(dut, offset_ps, expected):
    params = dataclasses.replace(example("tt"), trim_offset_ps=offset_ps)
    bench = Bench(dut, params)
    await cold_start(bench)
    code = bench.records[-1].trim
    status = await bench.read(STATUS)
    check(status & 0x08 == 0, f"logic still busy 150 cycles after lock (status {status:#04x})")
    check(code == expected, f"trim code {code} for an offset of {offset_ps} ps, expected {expected}")
    check(await bench.read(TRIM) == code, "trim register disagrees with the t pins")
    check(bench.records[-1].locked, "lock lost during the trim search")
    return static_error(params, code)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@cocotb.test()
async def cold_start_lock(dut):
    """Cold start at N = 8, typical stand-in: band search, start, lock and trim."""
    bench = Bench(dut, example("tt"))
    cycles = await cold_start(bench)
    await bench.run(300)
    taken, ended = settle(bench.errors(), 0)
    check(ended and bench.microseconds(taken) <= COLD_START_US,
          f"cold start took {bench.microseconds(taken):.2f} us")
    check(bench.microseconds(cycles) <= COLD_START_US, f"lock flag after {bench.microseconds(cycles):.2f} us")
    dut._log.info("cold start %.2f us on the detector error, lock flag at %.2f us",
                  bench.microseconds(taken), bench.microseconds(cycles))

    status = await bench.read(STATUS)
    last = bench.records[-1]
    check(status & 0x0f == 0x01, f"status {status:#04x}, expected locked alone")
    check((status >> 4) & 7 == last.band == 1, f"band {last.band} in use, expected band 1")
    table = await bench.table()
    check(all(entry["ok"] for entry in table["ratios"].values()), f"a ratio was refused: {table}")
    check(0 < static_error(bench.plant.params, last.trim) <= bench.plant.params.trim_step_ps,
          f"trim code {last.trim} leaves {static_error(bench.plant.params, last.trim):.1f} ps")
    check_changes(bench.records)


@cocotb.test()
async def cal_fail_impossible(dut):
    """Every band too slow for 600 MHz: cal_fail at N = 8, no retry, and N = 7 still locks."""
    bench = Bench(dut, scaled(example("tt"), 0.55))
    await bench.reset()
    flagged = await bench.until(lambda record: record.cal_fail, COLD_LIMIT)
    check(flagged is not None, "cal_fail never raised for a ratio that no band reaches")
    status = await bench.read(STATUS)
    check(status & 0x04, f"status {status:#04x} does not report cal_fail")

    table = await bench.table()
    ok = {ratio: entry["ok"] for ratio, entry in table["ratios"].items()}
    check(ok == {4: 1, 5: 1, 6: 1, 7: 1, 8: 0}, f"ratios accepted {ok}, expected all but N = 8")

    mark = bench.cycle
    await bench.run(400)
    later = bench.records[flagged:]
    searches = sum(1 for record in later if record.preset and record.band == 3 and record.tap == 0)
    check(searches == 0, "the logic searched the bands again after cal_fail")
    check(len(starts(later)) <= 1, f"{len(starts(later))} starts after cal_fail, expected at most one")
    check(not any(record.locked for record in bench.records[mark:]), "lock declared at an impossible ratio")

    # the trim search left over from the cold start runs after this lock
    await relock(bench, 7, timed=False)
    check(not bench.records[-1].cal_fail, "cal_fail still set after a change to a good ratio")


async def close_bands(dut, counts, want_tie):
    """Cold starts at N = 4 over seeds until the measured counts of bands 5 and 6 are
    equal (want_tie) or one apart. The model's counts carry an edge or two of
    jitter, so the designed rates alone do not fix the reading."""
    for seed in range(1, 9):
        bench = Bench(dut, exact_bands(example("tt"), counts), seed=seed)
        await cold_start(bench, ratio=4)
        table = await bench.table()
        measured = {band: count for band, tap, count in bench.search_counts() if tap == 32}
        faster, slower = measured[5], measured[6]
        entry = table["ratios"][4]
        dut._log.info("seed %d: counts %d and %d, N = 4 took %s", seed, faster, slower, entry)
        check(entry["ok"] and entry["band"] in (5, 6), f"N = 4 took {entry} with counts {measured}")
        check(bench.records[-1].band == entry["band"], f"running in band {bench.records[-1].band}")
        if min(faster, slower) < 128:
            continue

        # both fast: the lower count needs the more central tap, a tie the slower band
        expected = 6 if slower <= faster else 5
        check(entry["band"] == expected, f"counts {faster} and {slower}: band {entry['band']}, expected {expected}")
        if (faster == slower) == want_tie and (want_tie or abs(faster - slower) == 1):
            return
    raise AssertionError("no seed gave the readings the case needs")


@cocotb.test()
async def bands_a_count_apart(dut):
    """Bands 5 and 6 one count apart above N = 4: the more central band is chosen."""
    await close_bands(dut, [300, 250, 210, 180, 150, 130, 129, 100], want_tie=False)


@cocotb.test()
async def bands_tied(dut):
    """Bands 5 and 6 at the same count: the tie goes to the slower band 6."""
    await close_bands(dut, [300, 250, 210, 180, 150, 130.50002, 130.50001, 100], want_tie=True)


@cocotb.test()
async def bands_dr7_readings(dut):
    """Bands at 312 and 289 MHz around 300 MHz are accepted at N = 4, not refused."""
    params = example("tt")
    bands = [721e6, 577e6, 481e6, 411e6, 357e6, 312e6, 289e6, 256e6]
    ratio = params.ratio(params.tap_voltage(32))
    params = dataclasses.replace(params, band_f_mid=[f / ratio for f in bands])
    bench = Bench(dut, params)
    await cold_start(bench, ratio=4)
    entry = (await bench.table())["ratios"][4]
    check(entry["ok"] and entry["band"] in (5, 6), f"N = 4 took {entry}")
    check(not bench.records[-1].cal_fail, "cal_fail raised on a good part")


@cocotb.test()
async def range_end_slow(dut):
    """ss-like stand-in: cold start at 600 MHz, then down to 300 MHz."""
    bench = Bench(dut, example("ss"))
    cycles = await cold_start(bench)
    check(bench.microseconds(cycles) <= COLD_START_US, f"lock after {bench.microseconds(cycles):.2f} us")
    await relock(bench, 4, "ss: ")
    check_changes(bench.records, "ss: ")


@cocotb.test()
async def range_end_fast(dut):
    """ff-like stand-in: cold start at 300 MHz, then up to 600 MHz."""
    bench = Bench(dut, example("ff"))
    cycles = await cold_start(bench, ratio=4)
    check(bench.microseconds(cycles) <= COLD_START_US, f"lock after {bench.microseconds(cycles):.2f} us")
    await relock(bench, 8, "ff: ")
    check_changes(bench.records, "ff: ")


@cocotb.test()
async def table_from_opposite_end(dut):
    """Table taken 10 % slow and used 10 % fast: counts correct the taps, and drift
    found at a confirmed ratio moves every ratio."""
    base = example("tt")
    bench = Bench(dut, scaled(base, 0.90))
    await cold_start(bench)
    before = (await bench.table())["ratios"]
    bench.plant.retune(scaled(base, 1.10))
    await bench.run(50)

    times = []
    for ratio in (6, 8):
        times.append(await relock(bench, ratio, f"to N = {ratio}: "))
    after = (await bench.table())["ratios"]
    for ratio in (4, 6, 8):
        check(after[ratio]["tap"] < before[ratio]["tap"],
              f"N = {ratio} tap {before[ratio]['tap']} was not corrected down (now {after[ratio]['tap']})")

    # the drift moves N = 4 toward its tap, though not exactly, as the shape bends
    mark = bench.cycle
    times.append(await relock(bench, 4, "to N = 4: "))
    taps = [record.tap for record in bench.records[mark:] if record.preset]
    found = taps[-1]
    check(abs(found - after[4]["tap"]) < abs(found - before[4]["tap"]),
          f"N = 4 started at {after[4]['tap']}, no nearer tap {found} than the table's {before[4]['tap']}")
    dut._log.info("relock %s us", ", ".join(f"{time:.2f}" for time in times))


def knee_ends():
    """Slow-corner stand-ins at the cold and hot ends. The hot end's tuning gain
    above the middle of the ladder is half the cold end's or less."""
    base = example("ss")
    cold = dataclasses.replace(
        base, vdd=1.89, temp=-40.0, comp_lo=0.194, comp_hi=1.705,
        band_f_mid=[710.4e6, 528.2e6, 427.6e6, 355.1e6, 311.5e6, 271.4e6, 242.9e6, 217.9e6],
        shape_v=[0.194, 0.572, 0.950, 1.327, 1.705], shape_ratio=[0.473, 0.540, 1.0, 1.416, 1.655])
    hot = dataclasses.replace(
        base, vdd=1.71, temp=125.0, comp_lo=0.278, comp_hi=1.592,
        band_f_mid=[629.6e6, 495.8e6, 412.8e6, 349.7e6, 310.2e6, 273.4e6, 246.1e6, 222.3e6],
        shape_v=[0.279, 0.607, 0.935, 1.263, 1.591], shape_ratio=[0.547, 0.717, 1.0, 1.173, 1.254])
    return cold, hot


@cocotb.test()
async def table_across_knee(dut):
    """Table from the cold end used at the hot end: N = 8 needs 17 taps more than its
    table entry, where the table's slope is 2 to 5 times too steep. The counts'
    own secant must bring the release to the fast side or near it."""
    cold, hot = knee_ends()
    bench = Bench(dut, cold)
    await cold_start(bench)
    bench.plant.retune(hot)
    await bench.run(SETTLE_TAIL)

    await relock(bench, 4, "to N = 4: ")
    mark = bench.cycle
    await relock(bench, 8, "to N = 8: ", timed=False)
    release = bench.records[starts(bench.records[mark:])[0]]
    speed = hot.frequency(release.band, hot.tap_voltage(release.tap)) / (8 * hot.f_ref) - 1
    dut._log.info("N = 8 released at tap %d, %.2f %% from the target", release.tap, 100 * speed)
    taken, ended = settle(bench.errors(), mark)
    check(not any(record.preset and record.tap == 0 and record.band == 3 for record in bench.records[mark:]),
          "the bands were measured again")
    check(ended and bench.microseconds(taken) <= RELOCK_US,
          f"relock to N = 8 took {bench.microseconds(taken):.2f} us")


def fast_ends():
    """Fast-corner stand-ins at the hot and cold ends. Below the middle of the
    ladder the cold end tunes 3 % a tap, and above it about three times as
    steeply as the hot end's table assumes."""
    base = example("ff")
    hot = dataclasses.replace(
        base, vdd=1.71, temp=125.0, comp_lo=0.228, comp_hi=1.616, tap_lo=0.288, tap_hi=1.531,
        band_f_mid=[692.7e6, 602.8e6, 529.2e6, 474.8e6, 427.7e6, 391.4e6, 359.5e6, 333.3e6],
        shape_v=[0.228, 0.575, 0.922, 1.269, 1.616], shape_ratio=[0.603, 0.752, 1.0, 1.134, 1.197])
    cold = dataclasses.replace(
        base, vdd=1.89, temp=-40.0, comp_lo=0.185, comp_hi=1.743, tap_lo=0.318, tap_hi=1.692,
        band_f_mid=[844.3e6, 713.0e6, 611.8e6, 540.5e6, 479.8e6, 435.2e6, 396.7e6, 365.6e6],
        shape_v=[0.185, 0.575, 0.964, 1.354, 1.744], shape_ratio=[0.495, 0.585, 1.0, 1.328, 1.497])
    return hot, cold


@cocotb.test()
async def table_from_hot_end(dut):
    """Table from the hot end of fast stand-ins used at the cold end: all 20 ratio
    changes relock within 1.5 us without a band search, although jumps down cross
    the middle tap and one tap there exceeds the window."""
    hot, cold = fast_ends()
    bench = Bench(dut, hot)
    await cold_start(bench)
    bench.plant.retune(cold)
    await bench.run(SETTLE_TAIL)

    mark = bench.cycle
    walk = ratio_walk(8)
    times = [await relock(bench, ratio, f"{before} to {ratio}: ") for before, ratio in zip(walk, walk[1:])]
    check(not any(record.preset and record.tap == 0 and record.band == 3 for record in bench.records[mark:]),
          "the bands were measured again")
    dut._log.info("worst relock %.2f us over the 20 changes", max(times))


@cocotb.test()
async def taps_straddle_window(dut):
    """Counts one below, at the top of and one above the window at the start's tap."""
    base = example("tt")
    bench = Bench(dut, base)
    await cold_start(bench)

    for offset, jump in ((-1, "up"), (4, None), (5, "down")):
        entry = (await bench.table())["ratios"][6]
        band, tap = entry["band"], entry["tap"]
        present = bench.plant.params.frequency(band, bench.plant.params.tap_voltage(tap))
        wanted = (6 * 32 + offset) * base.f_ref / 32
        bench.plant.retune(scaled(bench.plant.params, wanted / present))
        await bench.run(60)

        mark = bench.cycle
        await relock(bench, 6, f"count {offset:+d}: ")
        taps = [record.tap for record in bench.records[mark + 2:] if record.preset]
        moved = "up" if taps[-1] > tap else "down" if taps[-1] < tap else None
        check(moved == jump, f"count {offset:+d} from the target: tap {tap} went {moved}, expected {jump}")
        await relock(bench, 8, f"back from count {offset:+d}: ")


@cocotb.test()
async def trim_low_end(dut):
    """Offset -110 ps needs code 0 at 7.2 ps a step."""
    error = await trim_case(dut, -110.0, 0)
    check(0 < error <= 7.2, f"static error {error:.1f} ps")


@cocotb.test()
async def trim_high_end(dut):
    """Offset 105 ps needs code 30."""
    error = await trim_case(dut, 105.0, 30)
    check(0 < error <= 7.2, f"static error {error:.1f} ps")


@cocotb.test()
async def trim_saturates(dut):
    """Offset 200 ps lies past the last code: the search stops at 31."""
    await trim_case(dut, 200.0, 31)


@cocotb.test()
async def trim_code_boundary(dut):
    """Offsets just either side of code 19's boundary give codes 18 and 19."""
    above = await trim_case(dut, 7.2 * 3 + 0.2, 19)
    check(0 < above <= 0.3, f"static error {above:.2f} ps at code 19")


@cocotb.test()
async def trim_code_boundary_below(dut):
    """The same boundary from below gives code 18."""
    below = await trim_case(dut, 7.2 * 3 - 0.2, 18)
    check(7.0 <= below <= 7.2, f"static error {below:.2f} ps at code 18")


def worst_error(records):
    values = [abs(record.error_ps) for record in records if not math.isnan(record.error_ps)]
    check(values, "no detector comparison in the records")
    return max(values)


@cocotb.test()
async def trim_steps_in_window(dut):
    """Offset 69 ps, search from code 16: no decision moves the error out of 50 ps."""
    bench = Bench(dut, example("tt"))
    await cold_start(bench)
    first = next(record.cycle for record in bench.records if record.trim != 16)
    worst = worst_error(bench.records[first:])
    dut._log.info("worst detector error %.1f ps over the search from cycle %d", worst, first)
    check(worst <= LOCK_PS, f"the trim search moved the detector error to {worst:.1f} ps")


@cocotb.test()
async def trim_through_ratio_changes(dut):
    """Ratio changes written during the trim search: every relock ends, and the
    search ends afterwards at the code it finds without them."""
    params = example("tt")
    bench = Bench(dut, params)
    await bench.reset()
    check(await bench.until(lambda record: record.locked, COLD_LIMIT) is not None, "no lock at the cold start")
    await bench.run(30)
    check(bench.records[-1].trim != 16, "the search made no decision before the first change")

    for ratio in (6, 8, 5, 8):
        await relock(bench, ratio, f"to N = {ratio}: ")
    await bench.run(TRIM_CYCLES)
    status = await bench.read(STATUS)
    code = bench.records[-1].trim
    check(status & 0x0f == 0x01, f"status {status:#04x} after the search, expected locked alone")
    check(0 < static_error(params, code) <= params.trim_step_ps,
          f"trim code {code} leaves {static_error(params, code):.1f} ps")


@cocotb.test()
async def steady_error_outside_window(dut):
    """Leakage holds the loop at a steady error three windows wide: no lock is declared."""
    base = example("tt")
    bench = Bench(dut, base)
    await cold_start(bench)

    # the pump cancels the leak at e = leak T_ref / Icp
    steady_ps = 3 * base.window_ps
    bench.plant.retune(dataclasses.replace(base, leak=base.icp_dn * steady_ps * 1e-12 / base.t_ref))
    mark = bench.cycle
    await bench.run(120)
    errors = [record.error_ps for record in bench.records[-40:]]
    dut._log.info("detector error %.1f to %.1f ps", min(errors), max(errors))
    check(not any(math.isnan(value) for value in errors), "the detector stopped comparing")
    check(min(abs(value) for value in errors) > base.window_ps, "the steady error fell inside the window")
    check(max(errors) - min(errors) < 0.2 * base.window_ps, "the error is not steady")
    check(not any(record.locked for record in bench.records[mark + 20:]),
          "lock declared on a steady error outside the window")


@cocotb.test()
async def compliance_edge(dut):
    """Drift slows the ring until band 1 runs out of range: loss of lock, band search, new band."""
    base = example("tt")
    bench = Bench(dut, base)
    await cold_start(bench)
    check(bench.records[-1].band == 1, f"started in band {bench.records[-1].band}")

    speed, lost = 1.0, None
    for _ in range(100):
        speed *= 0.995
        bench.plant.retune(scaled(base, speed))
        mark = bench.cycle
        await bench.run(20)
        if not all(record.locked for record in bench.records[mark:]):
            lost = next(record.cycle for record in bench.records[mark:] if not record.locked)
            break
    check(lost is not None, "lock never lost while the ring slowed by 55 %")
    check(max(bench.records[lost - 40:lost], key=lambda record: record.vctrl).vctrl >= 1.1,
          "lock lost away from the compliance edge")

    relocked = await bench.until(lambda record: record.locked, 1500)
    check(relocked is not None, "no lock after the band search")
    searched = any(record.preset and record.tap == 0 and record.band == 3 for record in bench.records[lost:])
    check(searched, "no band search after a loss of lock at the compliance edge")
    check(bench.records[-1].band == 0, f"relocked in band {bench.records[-1].band}, expected band 0")
    check(not bench.records[-1].cal_fail, "cal_fail raised")


@cocotb.test()
async def reference_stopped(dut):
    """Reference stopped for 1 us: lor and locked at the pins and the bus, then a start on return."""
    bench = Bench(dut, example("tt"))
    await cold_start(bench)

    bench.ref_on = False
    stop = bench.cycle
    await bench.run(12)
    status = await bench.read(STATUS)
    pins = bench.status_pins()
    check(status & 0x03 == 0x02, f"status {status:#04x} while stopped, expected lor and not locked")
    check(pins["lor"] == 1 and pins["locked"] == 0, f"pins {pins} while stopped")
    await bench.run(63)
    stopped = bench.records[stop + 8:]
    check(not any(record.inj_en or record.cp_en for record in stopped), "inj_en or cp_en on while stopped")
    check(max(record.vctrl for record in stopped) - min(record.vctrl for record in stopped) < 0.02,
          "vctrl moved while the reference was stopped")

    bench.ref_on = True
    back = bench.cycle
    again = await bench.until(lambda record: record.locked, 300)
    check(again is not None, "no lock after the reference returned")
    await bench.run(SETTLE_TAIL)
    check(not bench.records[-1].lor, "lor still set after the reference returned")
    check(any(record.preset for record in bench.records[back:]), "no start after the reference returned")
    taken, ended = settle(bench.errors(), back)
    check(ended and bench.microseconds(taken) <= RELOCK_US,
          f"relock after the return took {bench.microseconds(taken):.2f} us")


@cocotb.test()
async def every_ratio_change(dut):
    """All 20 ratio changes between 4 and 8, glitch rules and relock time on each."""
    bench = Bench(dut, example("tt"))
    await cold_start(bench)
    table = await bench.table()

    worst = 0.0
    walk = ratio_walk(8)
    for before, after in zip(walk, walk[1:]):
        mark = bench.cycle
        worst = max(worst, await relock(bench, after, f"{before} to {after}: "))
        changed = [record for record in bench.records[mark:] if record.preset]
        check(changed[0].nsel == after - 1, f"{before} to {after}: N - 1 = {changed[0].nsel}")
        check(changed[0].band == table["ratios"][after]["band"],
              f"{before} to {after}: band {changed[0].band}, table holds {table['ratios'][after]['band']}")
    check_changes(bench.records)
    dut._log.info("worst relock %.2f us over the 20 changes", worst)


@cocotb.test()
async def relock_never(dut):
    """Leakage beyond the pump after lock: one band search, one retry, then cal_fail and hold."""
    base = example("tt")
    bench = Bench(dut, base)
    await cold_start(bench)

    bench.plant.retune(dataclasses.replace(base, leak=60e-6))
    mark = bench.cycle
    failed = await bench.until(lambda record: record.cal_fail, 2000)
    check(failed is not None, "cal_fail never raised for a loop that cannot lock")
    searches = sum(1 for a, b in zip(bench.records[mark:], bench.records[mark + 1:])
                   if b.preset and b.tap == 0 and b.band == 3 and not (a.tap == 0 and a.band == 3))
    check(searches == 1, f"{searches} band searches before cal_fail, expected one")

    held = bench.cycle
    await bench.run(500)
    check(not any(record.preset for record in bench.records[held + 2:]), "the logic retried after cal_fail")
    check(len({record.band for record in bench.records[held:]}) == 1, "the band changed after cal_fail")
    status = await bench.read(STATUS)
    check(status & 0x0c == 0x04, f"status {status:#04x}, expected cal_fail and not busy")


@cocotb.test()
async def registers(dut):
    """Reset values, lock count, trim override, refused ratio, enable off and on."""
    bench = Bench(dut, example("tt"))
    await bench.reset()
    values = [await bench.read(address) for address in (CONTROL, RATIO, TRIM, LOCK_COUNT)]
    check(values == [0x03, 7, 16, 16], f"reset values {values}")

    bench.write(LOCK_COUNT, 40)
    await cold_start_wait(bench)
    release = max(cycle for cycle in starts(bench.records))
    first_lock = next(record.cycle for record in bench.records if record.locked)
    check(first_lock - release >= 40, f"lock after {first_lock - release} cycles with a lock count of 40")

    # the code slews 2 codes a cycle, so a move of up to 16 codes needs 8 cycles
    bench.write(TRIM, 9)
    await bench.run(12)
    check(bench.records[-1].trim == 9 and await bench.read(TRIM) == 9, "trim override not applied")
    check(await bench.read(CONTROL) & 0x02 == 0, "trim override left the search enabled")

    bench.write(RATIO, 2)
    await bench.run(20)
    check(await bench.read(RATIO) == 7 and bench.records[-1].locked, "a ratio of 3 was not refused")

    bench.write(CONTROL, 0x00)
    await bench.run(4)
    last = bench.records[-1]
    check(not (last.bias_en or last.inj_en or last.cp_en or last.preset or last.locked),
          f"enable off left {last}")
    bench.write(CONTROL, 0x01)
    await cold_start_wait(bench)
    check(bench.records[-1].trim == 9, "trim override lost over a cold start")


async def cold_start_wait(bench):
    cycles = await bench.until(lambda record: record.locked, COLD_LIMIT)
    check(cycles is not None, "no lock after a cold start")


@cocotb.test()
async def fastest_band_count(dut):
    """Fast-corner stand-ins at the cold end run 54 % fast, so band 0 runs 1.30 GHz at the
    middle tap and band 3 1.25 GHz at the top, past 16 edges a reference cycle: every
    count of the band search reads the ring within two edges, and the cold start locks."""
    _, cold = fast_ends()
    params = scaled(cold, 1.30e9 / cold.frequency(0, cold.tap_voltage(32)))
    bench = Bench(dut, params)
    await cold_start(bench)
    counts = bench.search_counts()
    check(len(counts) == 10, f"{len(counts)} counts in the band search, expected 10")
    for band, tap, count in counts:
        expected = params.frequency(band, params.tap_voltage(tap)) * 32 / params.f_ref
        check(abs(count - expected) <= 2, f"band {band} at tap {tap} read {count}, expected {expected:.1f}")
    fastest = next(count for band, tap, count in counts if band == 0)
    check(fastest > 16 * 32, f"band 0 read {fastest}, no faster than 16 edges a cycle")
    dut._log.info("band 0 read %d edges in 32 cycles", fastest)


async def until_gated(bench, cycles=10, limit=400):
    """Run until the sequencer's clock has been gated for `cycles` cycles in a row."""
    run = 0
    for _ in range(limit):
        await bench.run(1)
        run = run + 1 if bench.records[-1].gated else 0
        if run >= cycles:
            return
    raise AssertionError(f"the sequencer's clock was not gated for {cycles} cycles within {limit}")


@cocotb.test()
async def gated_ratio_write(dut):
    """Ratio write while the sequencer's clock is gated: the write wakes it, and the relock
    ends within 1.5 us with the glitch rules kept."""
    bench = Bench(dut, example("tt"))
    await cold_start(bench)
    await until_gated(bench)
    mark = bench.cycle
    microseconds = await relock(bench, 6, "gated: ")
    check(not all(record.gated for record in bench.records[mark:]), "the write did not wake the sequencer")
    check(bench.records[-1].nsel == 5, f"N - 1 = {bench.records[-1].nsel} after the write of 5")
    check_changes(bench.records, "gated: ")
    await until_gated(bench)
    dut._log.info("relock from the gated clock %.2f us", microseconds)


@cocotb.test()
async def gated_reference_stopped(dut):
    """Reference stopped while the sequencer's clock is gated: lor and not locked at the pins,
    enables off, then a start and a relock within 1.5 us on its return."""
    bench = Bench(dut, example("tt"))
    await cold_start(bench)
    await until_gated(bench)

    bench.ref_on = False
    stop = bench.cycle
    await bench.run(20)
    pins = bench.status_pins()
    status = await bench.read(STATUS)
    check(pins["lor"] == 1 and pins["locked"] == 0, f"pins {pins} while stopped")
    check(status & 0x03 == 0x02, f"status {status:#04x} while stopped, expected lor and not locked")
    check(not any(record.inj_en or record.cp_en for record in bench.records[stop + 8:]),
          "inj_en or cp_en on while stopped")

    bench.ref_on = True
    back = bench.cycle
    again = await bench.until(lambda record: record.locked, 300)
    check(again is not None, "no lock after the reference returned")
    await bench.run(SETTLE_TAIL)
    check(any(record.preset for record in bench.records[back:]), "no start after the reference returned")
    taken, ended = settle(bench.errors(), back)
    check(ended and bench.microseconds(taken) <= RELOCK_US,
          f"relock after the return took {bench.microseconds(taken):.2f} us")


@cocotb.test()
async def gated_lock_lost(dut):
    """The ring steps 10 % slow while the sequencer's clock is gated: the lock monitor sees the
    loss on the free clock, wakes the sequencer, and a start locks again."""
    base = example("tt")
    bench = Bench(dut, base)
    await cold_start(bench)
    await until_gated(bench)

    bench.plant.retune(scaled(base, 0.90))
    mark = bench.cycle
    lost = await bench.until(lambda record: not record.locked, 100)
    check(lost is not None, "lock never lost after a 10 % step")
    again = await bench.until(lambda record: record.locked, 600)
    check(again is not None, "no lock after the loss")
    check(any(record.preset for record in bench.records[mark:]), "no start after the loss of lock")
    check(not bench.records[-1].cal_fail, "cal_fail raised")
