"""cocotb tests of the logic bench that go beyond a plain bring-up."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge

from moori import decode, rtl_sim
from moori.rtl_sim import (CAL_SHORT_FORCE, CDR_CONTROL, CDR_FREEZE, CDR_OVERRIDE, CDR_STATUS,
                           CLEAR, CODE_OVERRIDE, CODES, CONTROL, COARSE, EDGE_TRIM_LOAD, H1,
                           INVERT, OVERRIDE, PRBS31, SKIP_CALIBRATION, SLICERS, START, STATUS,
                           SYNC_ERRORS, TRIM, Harness, pack, unpack)

OUTPUTS = ("code_pe", "code_me", "code_po", "code_mo", "code_ed", "cal_short", "ck_word",
           "reg_read_data", "done", "calibrated", "cal_fail", "wait_timeout", "h1_fail",
           "lock_timeout", "pi_data_select", "pi_data_thermometer", "pi_edge_select",
           "pi_edge_thermometer", "cdr_locked", "cdr_timeout",
           *(f"dac_{s}_{side}" for s in (*SLICERS, "ed") for side in "pn"),
           "pi_data_select_b", "pi_data_thermometer_b", "pi_edge_select_b",
           "pi_edge_thermometer_b")
ERROR_SPACING_WORDS = 5


def unknown_bits(handle):
    return sum(ch not in "01" for ch in str(handle.value))


@cocotb.test()
async def reset_outputs(dut):
    """Every output bit known in reset and after it, with d left floating."""
    found = {}
    dut.rst_n.value = 0
    dut.reg_write.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    Clock(dut.ck2, rtl_sim.CK2_PS, unit="ps", impl="gpi").start()
    await ClockCycles(dut.ck2, 8)
    found["in_reset"] = {name: unknown_bits(getattr(dut, name)) for name in OUTPUTS}

    dut.rst_n.value = 1
    await ClockCycles(dut.ck2, 64)
    found["after_reset"] = {name: unknown_bits(getattr(dut, name)) for name in OUTPUTS}

    registers = {}
    for address in range(16):
        dut.reg_address.value = address
        await ClockCycles(dut.ck_word, 2)
        registers[address] = unknown_bits(dut.reg_read_data)
    found["registers"] = registers
    found["unknown_bits"] = (sum(found["in_reset"].values()) + sum(found["after_reset"].values())
                             + sum(registers.values()))
    rtl_sim.save_result(found)


@cocotb.test()
async def registers(dut):
    """Reset values, read-back, overrides and a start that skips calibration."""
    bench = Harness(dut)
    await bench.reset()
    checks = []

    def check(name, got, want):
        checks.append({"name": name, "ok": got == want, "got": got, "want": want})

    async def pins():
        await bench.words(3)
        return {s: getattr(dut, f"code_{s}").value.to_signed() for s in SLICERS}

    for address in range(16):
        check(f"reset value of register {address}", await bench.read(address), 0)

    trims = {"pe": 5, "me": -7, "po": 60, "mo": -60}
    h1 = {"pe": 10, "me": -20, "po": 10, "mo": -10}
    await bench.write(TRIM, pack(trims))
    await bench.write(H1, pack(h1))
    check("trim read-back", unpack(await bench.read(TRIM)), trims)
    check("h1 read-back", unpack(await bench.read(H1)), h1)
    summed = {"pe": 15, "me": -27, "po": 63, "mo": -64}
    check("saturating sum on the pins", await pins(), summed)
    check("saturating sum in CODES", unpack(await bench.read(CODES)), summed)

    forced = {"pe": 1, "me": -2, "po": 3, "mo": -4}
    await bench.write(OVERRIDE, pack(forced))
    check("override read-back", unpack(await bench.read(OVERRIDE)), forced)
    await bench.write(CONTROL, CODE_OVERRIDE)
    check("override on the pins", await pins(), forced)
    await bench.write(CONTROL, 0)
    check("override released", await pins(), summed)

    await bench.write(CONTROL, CAL_SHORT_FORCE | PRBS31 | INVERT)
    await bench.words(3)
    check("control read-back", await bench.read(CONTROL), CAL_SHORT_FORCE | PRBS31 | INVERT)
    check("cal_short forced", int(dut.cal_short.value), 1)
    await bench.write(CONTROL, CLEAR)
    await bench.words(3)
    check("control bits cleared", await bench.read(CONTROL), 0)
    check("cal_short released", int(dut.cal_short.value), 0)

    def flags(status):
        return {"done": status & 1, "cal_fail": status >> 1 & 1, "h1_fail": status >> 16 & 15,
                "lock_timeout": status >> 3 & 1, "coarse_fail": status >> 6 & 1,
                "calibrated": status >> 7 & 1, "wait_timeout": status >> 20 & 1}

    def pins_flags():
        return {name: int(getattr(dut, name).value)
                for name in ("done", "calibrated", "cal_fail", "wait_timeout", "h1_fail",
                             "lock_timeout")}

    # With d held at 0 there is no transition, so this start ends on the wait's time-out
    await bench.write(CONTROL, START | SKIP_CALIBRATION)
    await bench.words(4)
    check("skip goes straight to the wait", (await bench.read(STATUS)) >> 8 & 15, 2)
    check("no short while skipping calibration", int(dut.cal_short.value), 0)
    check("wait codes 8 above the trims", await pins(),
          {"pe": 13, "me": 1, "po": 63, "mo": -52})
    waited = await bench.wait_done(20000)
    check("done after the wait's time-out", waited is not None, True)
    status = await bench.read(STATUS)
    check("status flags", flags(status),
          {"done": 1, "cal_fail": 0, "h1_fail": 0, "lock_timeout": 0, "coarse_fail": 0,
           "calibrated": 0, "wait_timeout": 1})
    check("status pins", pins_flags(), {"done": 1, "calibrated": 0, "cal_fail": 0,
                                        "wait_timeout": 1, "h1_fail": 0, "lock_timeout": 0})
    check("state after the wait's time-out", status >> 8 & 15, 9)
    check("trims kept", unpack(await bench.read(TRIM)), trims)
    check("h1 codes kept", unpack(await bench.read(H1)), h1)
    check("coarse code untouched", await bench.read(COARSE), 0)

    # With d at 0 every trim runs to a rail, but calibration finishes and says so
    await bench.write(CONTROL, START)
    waited = 0
    while (await bench.read(STATUS)) >> 8 & 15 in (0, 1, 9) and waited < 2500:
        await bench.words(16)
        waited += 16
    status = await bench.read(STATUS)
    check("calibration finished", {"state": status >> 8 & 15, "calibrated": status >> 7 & 1,
                                   "wait_timeout": status >> 20 & 1},
          {"state": 2, "calibrated": 1, "wait_timeout": 0})
    check("calibrated pin", int(dut.calibrated.value), 1)
    await bench.write(TRIM, pack(trims))
    check("a trim write clears calibrated", (await bench.read(STATUS)) >> 7 & 1, 0)
    rtl_sim.save_result({"checks": checks})


@cocotb.test()
async def injected_errors(dut):
    """Bring-up on PRBS31, then single-bit errors flipped into d at known places."""
    config = rtl_sim.load_config()
    bench = Harness(dut, rtl_sim.analog_side(config), **rtl_sim.harness_delays(config))
    await bench.reset()
    words = await rtl_sim.start_bring_up(bench, "prbs31")
    result = await bench.snapshot()
    result["words_to_done"] = words

    await bench.write(CONTROL, CLEAR | PRBS31)
    await bench.words(64)
    result["before"] = await bench.counters()

    # One flip every five 8-bit words, so no two errors share a 31-bit check span
    errors = int(config["errors"])
    first = bench.count + 40
    for i in range(errors):
        bench.flips[first + ERROR_SPACING_WORDS * i] = 1 << (3 * i % 8)
    await ClockCycles(dut.ck2, 40 + ERROR_SPACING_WORDS * errors + 8)
    await bench.words(64)
    result["after"] = await bench.counters()
    result["injected"] = dict(bench.injected)
    result["flips_left"] = len(bench.flips)
    rtl_sim.save_result(result)


@cocotb.test()
async def clock_recovery(dut):
    """Decode of every code, the data-code offset, override, freeze and the loop's delay."""
    bench = Harness(dut)
    await bench.reset()
    checks = []

    def check(name, got, want):
        checks.append({"name": name, "ok": got == want, "got": got, "want": want})

    def lines():
        return ((int(dut.pi_data_select.value), int(dut.pi_data_thermometer.value)),
                (int(dut.pi_edge_select.value), int(dut.pi_edge_thermometer.value)))

    # Every code through the override, with its edge code a quarter period on
    wrong = []
    for code in range(rtl_sim.PI_CODES):
        await bench.write(CDR_CONTROL, CDR_OVERRIDE | code)
        await bench.words(2)
        want = (rtl_sim.code_lines(code), rtl_sim.code_lines((code + 16) % rtl_sim.PI_CODES))
        if lines() != want or (await bench.read(CDR_STATUS)) & 63 != code:
            wrong.append(code)
    check("codes whose lines or read-back are wrong", wrong, [])

    await bench.write(CDR_CONTROL, CDR_OVERRIDE | 1 | (-3 & 15) << 12)
    await bench.words(2)
    check("offset -3 at code 1", lines(), (rtl_sim.code_lines(62), rtl_sim.code_lines(17)))
    status = await bench.read(CDR_STATUS)
    check("status code and data code", (status & 63, status >> 8 & 63), (1, 62))
    check("control read-back", (await bench.read(CDR_CONTROL)) & 0xFFFF,
          CDR_OVERRIDE | 1 | (-3 & 15) << 12)

    # Edge trim load, and a write without the load bit keeps it
    await bench.write(CDR_CONTROL, EDGE_TRIM_LOAD | (-5 & 0x7F) << 16)
    check("edge trim read-back", (await bench.read(CDR_CONTROL)) >> 16 & 0xFF, -5 & 0xFF)
    await bench.words(2)
    check("edge trim on the pin", dut.code_ed.value.to_signed(), -5)
    await bench.write(CDR_CONTROL, CDR_OVERRIDE | 10)
    check("edge trim kept", dut.code_ed.value.to_signed(), -5)

    # Every pair sends an early vote: d[2k] = 1, d[2k + 1] = 0 and each edge sample still 1
    votes = {"edges": 0xF}

    async def drive():
        while True:
            await RisingEdge(dut.ck2)
            dut.d.value = 0x55
            dut.e.value = votes["edges"]

    cocotb.start_soon(drive())
    await bench.write(CONTROL, START | SKIP_CALIBRATION)
    await bench.words(4)
    await bench.write(CDR_CONTROL, CDR_FREEZE | 10)
    await bench.words(8)
    check("frozen code", (await bench.read(CDR_STATUS)) & 63, 10)
    await bench.write(CDR_CONTROL, 0)
    await bench.words(8)
    moved = ((await bench.read(CDR_STATUS)) & 63) - 10
    check("early votes move the code up by about a code a word", 8 <= moved <= 14, True)

    # Late votes, then early ones from each of the four ck2 edges of a word: words from the
    # first early sample to a later code
    turns = []
    for shift in range(4):
        votes["edges"] = 0x0
        await bench.words(8)
        for _ in range(shift):
            await RisingEdge(dut.ck2)
        turns.append(await loop_delay(dut, votes))
    check("every alignment turns the code", None in turns, False)
    turned = max(turns) if None not in turns else None

    # The same with the analog side's delays: a sample path_ps before its capture edge, and the
    # code in place apply_ps after its word clock edge. The delays of the harness without delays
    # of its own give the ck2 periods counted above.
    delays = rtl_sim.harness_delays(rtl_sim.load_config())
    path = rtl_sim.UNDELAYED_PS if delays["path_ps"] is None else delays["path_ps"]
    apply = rtl_sim.UNDELAYED_PS if delays["apply_ps"] is None else delays["apply_ps"]
    loop = None if turned is None else (
        turned * rtl_sim.WORD_PS - 2 * rtl_sim.UNDELAYED_PS + path + apply) / rtl_sim.WORD_PS
    check("words from a sample at the slicer to the code that it moves, at most 4",
          loop is not None and loop <= 4, True)
    rtl_sim.save_result({"checks": checks, "delay_words": turned, "loop_delay_words": loop,
                         "alignments": turns, "path_ps": path, "apply_ps": apply})


def dac_pins(dut, slicer):
    p = int(getattr(dut, f"dac_{slicer}_p").value)
    n = int(getattr(dut, f"dac_{slicer}_n").value)
    lines = {name: p >> k & 1 for k, name in enumerate(decode.DAC_P_LINES)}
    lines.update({name: n >> k & 1 for k, name in enumerate(decode.DAC_N_LINES)})
    return lines


def phase_pins(dut, side):
    select = int(getattr(dut, f"pi_{side}_select").value)
    select_b = int(getattr(dut, f"pi_{side}_select_b").value)
    thermometer = int(getattr(dut, f"pi_{side}_thermometer").value)
    thermometer_b = int(getattr(dut, f"pi_{side}_thermometer_b").value)
    lines = {"s0": select & 1, "s0b": select_b & 1, "s1": select >> 1 & 1, "s1b": select_b >> 1 & 1}
    lines.update({f"t{k}": thermometer >> (k - 1) & 1 for k in range(1, 17)})
    lines.update({f"t{k}b": thermometer_b >> (k - 1) & 1 for k in range(1, 17)})
    return lines


def wrapped(code):
    return (code + 64) % 128 - 64


@cocotb.test()
async def control_lines(dut):
    """Every DAC and interpolator line against moori.decode, over every code.

    The slicer codes go through the trims, which the idle sequencer drives, and then through the
    override. The edge trim and the interpolator override share one write. On two words of each
    step the DAC lines must also match code_* on the same word. A config may force one port to a
    value, to show that the check finds it.
    """
    from cocotb.handle import Force

    config = rtl_sim.load_config()
    bench = Harness(dut)
    await bench.reset()
    if config.get("force"):
        name, value = config["force"]
        getattr(dut, name).value = Force(int(value))
    wrong = {"dac": [], "phase": [], "same_word": []}
    seen = {"dac": set(), "phase": set(), "edge_dac": set()}

    def slicer_codes(code):
        return {"pe": code, "me": -1 - code, "po": wrapped(code + 32), "mo": wrapped(code - 32)}

    def compare(codes, edge_code, phase):
        for s, code in codes.items():
            if dac_pins(dut, s) != decode.dac_lines(code):
                wrong["dac"].append([s, code])
            seen["dac"].add((s, code))
        if edge_code is not None:
            if dac_pins(dut, "ed") != decode.dac_lines(edge_code):
                wrong["dac"].append(["ed", edge_code])
            seen["edge_dac"].add(edge_code)
        if phase is not None:
            for side, code in (("data", phase), ("edge", (phase + 16) % 64)):
                if phase_pins(dut, side) != decode.phase_lines(code):
                    wrong["phase"].append([side, code])
            seen["phase"].add(phase)

    def same_word():
        for s in (*SLICERS, "ed"):
            code = getattr(dut, f"code_{s}").value.to_signed()
            if dac_pins(dut, s) != decode.dac_lines(code):
                wrong["same_word"].append([s, code])

    # Trims in order over both rails, then jumps across zero and from rail to rail, with the edge
    # trim and the interpolator code on the same steps. The phase code runs 0 to 63 twice, so it
    # wraps from 63 to 0 once.
    sweep = list(range(-64, 64)) + [-1, 1, -1, 0, 63, -64, 63, 0, -64]
    for step, code in enumerate(sweep):
        edge_code = wrapped(code + 17)
        phase = step % 64
        await bench.write(TRIM, pack(slicer_codes(code)))
        await bench.write(CDR_CONTROL, EDGE_TRIM_LOAD | (edge_code & 0x7F) << 16
                          | CDR_OVERRIDE | phase)
        await bench.words(1)
        same_word()
        await bench.words(1)
        compare(slicer_codes(code), edge_code, phase)
        same_word()

    # The override, and its release back to the trims
    last = slicer_codes(sweep[-1])
    await bench.write(CONTROL, CODE_OVERRIDE)
    for code in (-64, -1, 0, 1, 63, 40, -40):
        await bench.write(OVERRIDE, pack(slicer_codes(code)))
        await bench.words(2)
        compare(slicer_codes(code), None, None)
        same_word()
    await bench.write(CONTROL, 0)
    await bench.words(2)
    compare(last, None, None)
    same_word()

    rtl_sim.save_result({
        "wrong": wrong,
        "dac_codes": len(seen["dac"]),
        "edge_dac_codes": len(seen["edge_dac"]),
        "phase_codes": len(seen["phase"]),
        "steps": len(sweep),
    })


async def loop_delay(dut, votes, limit=64):
    """ck2 periods from the first early sample to the first code above the lowest, in words.

    The code is read where the harness reads it for the analog side, on the first ck2 edge after
    the word clock rises.
    """
    edge = RisingEdge(dut.ck2)
    await edge
    votes["edges"] = 0xF
    lowest = None
    was_high = int(dut.ck_word.value) == 1
    for count in range(1, limit):
        await edge
        high = int(dut.ck_word.value) == 1
        if high and not was_high:
            code = rtl_sim.line_code(int(dut.pi_data_select.value),
                                     int(dut.pi_data_thermometer.value))
            if lowest is not None and (code - lowest) % rtl_sim.PI_CODES in range(1, 8):
                return count / 4
            lowest = code if lowest is None or (lowest - code) % rtl_sim.PI_CODES in range(1, 8) \
                else lowest
        was_high = high
    return None


async def sync_errors(bench, words):
    """Errors of the self-synchronising check over the next words, from cleared counters.

    Every bit error gives at least one. The clear and the read take two words each, and the
    count ends two words early so that the next change of the jitter comes at the end of the
    words and not a period later.
    """
    await bench.write(CONTROL, CLEAR | PRBS31 * (bench.analog.pattern == "prbs31"))
    await bench.words(max(words - 6, 1))
    return await bench.read(SYNC_ERRORS)


@cocotb.test()
async def jitter_tolerance(dut):
    """Bring-up, then for each frequency the mask held, and the amplitude raised to an error.

    Each amplitude starts at an upward zero crossing of the jitter and is held for whole jitter
    periods (hold_words). The frequencies run from high to low, and after the first error the
    jitter is turned off and the link must run clean again before the next frequency, else it is
    brought up again. The run ends at the last frequency's first error.
    """
    config = rtl_sim.load_config()
    bench = Harness(dut, rtl_sim.analog_side(config), seed=config.get("seed", 1),
                    **rtl_sim.harness_delays(config))
    await bench.reset()
    pattern = config.get("pattern", "prbs7")
    words = await rtl_sim.start_bring_up(bench, pattern)
    result = await bench.snapshot()
    result["words_to_done"] = words
    result["frequencies"] = []
    if words is None:
        rtl_sim.save_result(result)
        return

    for index, point in enumerate(config["points"]):
        hz, hold = point["hz"], int(point["hold_words"])
        found = {"hz": hz, "mask_uipp": point["mask_uipp"], "steps": [], "brought_up_again": False}
        for uipp in [point["mask_uipp"], *point["amplitudes"]]:
            bench.set_jitter(uipp, hz)
            if await bench.jitter_applied(hold + 8) is None:
                raise rtl_sim.RtlSimError(f"jitter of {uipp} UIpp at {hz} Hz was never applied")
            errors = await sync_errors(bench, hold)
            found["steps"].append({"uipp": uipp, "sync_errors": errors})
            if errors:
                break
        result["frequencies"].append(found)
        if index == len(config["points"]) - 1:
            break
        bench.set_jitter(0.0, hz)
        if await bench.jitter_applied(hold + 8) is None:
            raise rtl_sim.RtlSimError(f"jitter at {hz} Hz was never turned off")
        await bench.words(64)
        if await sync_errors(bench, 64):
            found["brought_up_again"] = True
            await rtl_sim.start_bring_up(bench, pattern)
    rtl_sim.save_result(result)


@cocotb.test()
async def garbled_thermometer(dut):
    """The harness's decode of a thermometer with a hole in it, forced on the pins."""
    from cocotb.handle import Force

    bench = Harness(dut)
    await bench.reset()
    dut.pi_data_thermometer.value = Force(0b1011)
    await bench.words(1)
    try:
        bench._outputs()
    except rtl_sim.RtlSimError as exc:
        rtl_sim.save_result({"raised": True, "message": str(exc)})
        return
    rtl_sim.save_result({"raised": False, "message": ""})


@cocotb.test()
async def far_end_change(dut):
    """Bring-up, then the far end changes its pattern or its polarity and the link runs on.

    The sampling phase of every word after the change is kept, with the phases of the words
    just before it as the reference. The self-synchronising check counts the errors from
    settle_words after the last change to the end of hold_words.
    """
    config = rtl_sim.load_config()
    bench = Harness(dut, rtl_sim.analog_side(config), seed=config.get("seed", 1),
                    **rtl_sim.harness_delays(config))
    await bench.reset()
    words = await rtl_sim.start_bring_up(bench, "prbs7")
    result = await bench.snapshot()
    result["words_to_done"] = words
    if words is None:
        rtl_sim.save_result(result)
        return

    before = int(config["before_words"])
    await bench.write(CONTROL, CLEAR)
    await bench.words(before)
    result["before"] = await bench.counters()
    start = len(bench.phase_trace)
    result["reference_phases"] = bench.phase_trace[start - before:start]

    change, control = config["change"], 0
    if change == "prbs31":
        bench.analog.switch_pattern("prbs31")
        control = PRBS31
        await bench.write(CONTROL, control)
    elif change == "restart":
        bench.analog.switch_pattern("prbs7", shift=int(config["shift_bits"]))
    elif change == "swap":
        # The far end turns its polarity, and the polarity bit follows once the errors are seen
        bench.analog.swapped = not bench.analog.swapped
        await bench.words(int(config["polarity_after_words"]))
        control = INVERT
        await bench.write(CONTROL, control)
    else:
        raise rtl_sim.RtlSimError(f"no far-end change named {change!r}")

    await bench.words(int(config["settle_words"]))
    await bench.write(CONTROL, CLEAR | control)
    remaining = int(config["hold_words"]) - (len(bench.phase_trace) - start)
    await bench.words(max(remaining, 1))
    result["after"] = await bench.counters()
    result.update(await bench.cdr())
    result["cdr_locked"] = bool(dut.cdr_locked.value)
    result["phases"] = bench.phase_trace[start:]
    rtl_sim.save_result(result)
